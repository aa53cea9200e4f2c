* ota_core_gain: differential gain of the drawn OTA core with its outputs at vcm
* ---------------------------------------------------------------------------
* ota_core_gain.sp  open-loop gain of ota_core, outputs at vcm
* ---------------------------------------------------------------------------
* Inductors close a unity DC loop from each output to the opposite input, so
* that both outputs sit at vcm, and leave the loop open for the AC sweep.
* The cascode gates are held at their refresh levels the same way, which is
* the state that a reset leaves. Below about 1 kHz the gates lose their
* coupled signal to leakage, so the gain is read on the plateau above that.

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vvdd      vdd_src    0        {vdd}
rvdd      vdd_src    vdd      1
vvcm      vcm_src    0        {vcm}
rvcm      vcm_src    vcm      100
vota_rst  ota_rst    0        0

* ---------------------------------------------------------------------------
* Core and its bias loop
* ---------------------------------------------------------------------------
xdut      inp inn outp outn vcm ota_rst vdd 0 cm cm  ota_core

lbias_p   outn       inp      1e12
lbias_n   outp       inn      1e12
cin_p     inp        drive_p  1
cin_n     inn        drive_n  1
vdrive_p  drive_p    vcm_src  dc 0 ac 0.5
vdrive_n  drive_n    vcm_src  dc 0 ac -0.5

lhold_6a  xdut.x1.g6a  xdut.vb6  1e12
lhold_6b  xdut.x1.g6b  xdut.vb6  1e12
lhold_7a  xdut.x1.g7a  xdut.vb7  1e12
lhold_7b  xdut.x1.g7b  xdut.vb7  1e12
.option rshunt=1e12

.control
save v(outp) v(outn) v(inp) v(inn) v(vcm)
op
let out_cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "out_cm_mv = $&out_cm"
ac dec 20 100 100k
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac plateau max gain from=1k to=30k
echo "gain_db = $&plateau"
.endc
.end
