* ota_op: OTA core gain and cascode saturation with each output at vcm +/- 0.2 V
* ---------------------------------------------------------------------------
* ota_op.sp  DC gain and saturation margin at the two output extremes
* ---------------------------------------------------------------------------
* Inductors close a unity DC loop from each output to the opposite input
* through a 0.2 V offset, so the outputs sit at vcm +/- 0.2 V, and leave
* the loop open for the AC measurement. The cascode gates are held at their
* refresh levels the same way, which is the state that reset leaves. Below
* about 1 kHz the gates lose their coupled signal to gate leakage, which a
* 1 us refresh never sees, so the gain is read on the plateau above that.
* The margins of M5 to M8 (VDS less the model's vdss) are read by
* readout.ota_op_bench, which runs this deck on the extracted core and
* prints the vds and vdss of every finger of those devices after each op.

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
xdut      inp inn outp outn vcm ota_rst vdd 0  ota_core

lbias_p   outn       shift_p  1e12
vshift_p  shift_p    inp      dc -0.2
lbias_n   outp       shift_n  1e12
vshift_n  shift_n    inn      dc 0.2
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
save v(outp) v(outn) v(inp) v(inn)

* outp at vcm + 0.2 V, outn at vcm - 0.2 V
op
let out_diff = v(outp) - v(outn)
set diff_high = $&out_diff
ac dec 20 100 100k
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db_high max gain from=1k to=30k
set gain_high = $&gain_db_high

* The other way round
alter vshift_p dc = 0.2
alter vshift_n dc = -0.2
op
let out_diff = v(outp) - v(outn)
set diff_low = $&out_diff
ac dec 20 100 100k
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db_low max gain from=1k to=30k
set gain_low = $&gain_db_low

let gains = vector(2)
let gains[0] = $gain_high
let gains[1] = $gain_low
echo "gain_db_high = $gain_high"
echo "gain_db_low = $gain_low"
echo "out_diff_high = $diff_high"
echo "out_diff_low = $diff_low"
let gain_min = vecmin(gains)
echo "gain_db_min = $&gain_min"
.endc
.end
