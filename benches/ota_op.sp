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
* The margin of M5 to M8 is VDS less the model's vdss, read on replicas of
* those devices, because the extracted core has no device names.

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

* ---------------------------------------------------------------------------
* Replicas of M5 to M8
* ---------------------------------------------------------------------------
* Each replica is a kit device of its schematic device's size, on
* unity-gain copies of that device's nets in the core. It loads nothing
* and takes the same bias, so its vds and vdss are those of the drawn
* device, less the layout's own effects (junction areas, and the fingers
* into which the extraction splits it). A test holds the sizes to the
* schematic.
ecopy_outp    copy_outp    0  outp          0  1
ecopy_outn    copy_outn    0  outn          0  1
ecopy_vdd     copy_vdd     0  vdd           0  1
ecopy_cmfbn   copy_cmfbn   0  xdut.cmfbn    0  1
ecopy_cmfbp   copy_cmfbp   0  xdut.cmfbp    0  1
ecopy_d2a     copy_d2a     0  xdut.x1.d2a   0  1
ecopy_d2b     copy_d2b     0  xdut.x1.d2b   0  1
ecopy_d3a     copy_d3a     0  xdut.x1.d3a   0  1
ecopy_d3b     copy_d3b     0  xdut.x1.d3b   0  1
ecopy_g6a     copy_g6a     0  xdut.x1.g6a   0  1
ecopy_g6b     copy_g6b     0  xdut.x1.g6b   0  1
ecopy_g7a     copy_g7a     0  xdut.x1.g7a   0  1
ecopy_g7b     copy_g7b     0  xdut.x1.g7b   0  1

xreplica_m5a  copy_d3a   copy_cmfbn  0         0         sg13_lv_nmos w=20u l=0.5u ng=10 m=1
xreplica_m5b  copy_d3b   copy_cmfbn  0         0         sg13_lv_nmos w=20u l=0.5u ng=10 m=1
xreplica_m6a  copy_outn  copy_g6a    copy_d3a  0         sg13_lv_nmos w=12u l=1u   ng=6  m=1
xreplica_m6b  copy_outp  copy_g6b    copy_d3b  0         sg13_lv_nmos w=12u l=1u   ng=6  m=1
xreplica_m7a  copy_outn  copy_g7a    copy_d2a  copy_vdd  sg13_lv_pmos w=9u  l=0.3u ng=3  m=1
xreplica_m7b  copy_outp  copy_g7b    copy_d2b  copy_vdd  sg13_lv_pmos w=9u  l=0.3u ng=3  m=1
xreplica_m8a  copy_d2a   copy_cmfbp  copy_vdd  copy_vdd  sg13_lv_pmos w=45u l=0.8u ng=15 m=1
xreplica_m8b  copy_d2b   copy_cmfbp  copy_vdd  copy_vdd  sg13_lv_pmos w=45u l=0.8u ng=15 m=1

.control
save v(outp) v(outn) v(inp) v(inn)
let high = vector(8)
let low = vector(8)

* outp at vcm + 0.2 V, outn at vcm - 0.2 V
op
let index = 0
foreach device m5a m5b m6a m6b
  let high[index] = abs(@n.xreplica_{$device}.nsg13_lv_nmos[vds]) - abs(@n.xreplica_{$device}.nsg13_lv_nmos[vdss])
  let index = index + 1
end
foreach device m7a m7b m8a m8b
  let high[index] = abs(@n.xreplica_{$device}.nsg13_lv_pmos[vds]) - abs(@n.xreplica_{$device}.nsg13_lv_pmos[vdss])
  let index = index + 1
end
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
let index = 0
foreach device m5a m5b m6a m6b
  let low[index] = abs(@n.xreplica_{$device}.nsg13_lv_nmos[vds]) - abs(@n.xreplica_{$device}.nsg13_lv_nmos[vdss])
  let index = index + 1
end
foreach device m7a m7b m8a m8b
  let low[index] = abs(@n.xreplica_{$device}.nsg13_lv_pmos[vds]) - abs(@n.xreplica_{$device}.nsg13_lv_pmos[vdss])
  let index = index + 1
end
let out_diff = v(outp) - v(outn)
set diff_low = $&out_diff
ac dec 20 100 100k
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db_low max gain from=1k to=30k
set gain_low = $&gain_db_low

* Figures
let gains = vector(2)
let gains[0] = $gain_high
let gains[1] = $gain_low
echo "gain_db_high = $gain_high"
echo "gain_db_low = $gain_low"
echo "out_diff_high = $diff_high"
echo "out_diff_low = $diff_low"
let gain_min = vecmin(gains)
echo "gain_db_min = $&gain_min"
let index = 0
foreach device m5a m5b m6a m6b m7a m7b m8a m8b
  let worst = 1000 * (high[index] - (high[index] - low[index]) * (low[index] lt high[index]))
  echo "sat_margin_{$device}_mv = $&worst"
  let index = index + 1
end
let margins = vector(2)
let margins[0] = vecmin(high)
let margins[1] = vecmin(low)
let margin_min = 1000 * vecmin(margins)
echo "sat_margin_mv_min = $&margin_min"
.endc
.end
