* equations: open-loop OTA core with its outputs at vcm and the amplify load
* ---------------------------------------------------------------------------
* equations.sp  small-signal parameters and .ac of the OTA core
* ---------------------------------------------------------------------------
* equations_post puts the .op parameters of M2, M3 and M5 to M8 into the
* published expressions and compares them with the .ac written here. Each
* output carries 1.45 pF of the kit's MIM capacitance, the load budgeted
* for the amplify phase. The output admittance at 3 MHz is printed for
* comparison only, and lone copies of the coupling capacitors give Cff.

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vvdd      vdd_src    0        {vdd}
rvdd      vdd_src    vdd      1
vvcm      vcm_src    0        {vcm}
rvcm      vcm_src    vcm      100
vota_rst  ota_rst    0        0

* ---------------------------------------------------------------------------
* Core, load and bias loop
* ---------------------------------------------------------------------------
xdut      inp inn outp outn vcm ota_rst vdd 0 cm cm  ota_core
xload_p   outp       0        cap_cmim w=31.1u l=31.1u
xload_n   outn       0        cap_cmim w=31.1u l=31.1u

* DC loop through inductors, open for AC; gates held at their refresh levels
lbias_p   outn       inp      1e12
lbias_n   outp       inn      1e12
lhold_6a  xdut.x1.g6a  xdut.vb6  1e12
lhold_6b  xdut.x1.g6b  xdut.vb6  1e12
lhold_7a  xdut.x1.g7a  xdut.vb7  1e12
lhold_7b  xdut.x1.g7b  xdut.vb7  1e12
.option rshunt=1e12

cin_p     inp        drive_p  1
cin_n     inn        drive_n  1
vdrive_p  drive_p    vcm_src  dc 0 ac 0.5
vdrive_n  drive_n    vcm_src  dc 0 ac -0.5
iout_p    0          outp     dc 0 ac 0
iout_n    0          outn     dc 0 ac 0

* ---------------------------------------------------------------------------
* Replicas of M2, M3 and M5 to M8, and of the coupling capacitors
* ---------------------------------------------------------------------------
* Each transistor replica is a kit device of its schematic device's size,
* on unity-gain copies of that device's nets in the core. It loads nothing
* and takes the same bias, so its .op parameters are those of the drawn
* device, less the layout's own effects (junction areas, and the fingers
* into which the extraction splits it). Wiring capacitance is in the .ac
* and in none of these parameters. A test holds the sizes to the schematic.
ecopy_inp     copy_inp     0  inp           0  1
ecopy_inn     copy_inn     0  inn           0  1
ecopy_outp    copy_outp    0  outp          0  1
ecopy_outn    copy_outn    0  outn          0  1
ecopy_vdd     copy_vdd     0  vdd           0  1
ecopy_cmfbn   copy_cmfbn   0  xdut.cmfbn    0  1
ecopy_cmfbp   copy_cmfbp   0  xdut.cmfbp    0  1
ecopy_tn      copy_tn      0  xdut.x1.tn    0  1
ecopy_tp      copy_tp      0  xdut.x1.tp    0  1
ecopy_d2a     copy_d2a     0  xdut.x1.d2a   0  1
ecopy_d2b     copy_d2b     0  xdut.x1.d2b   0  1
ecopy_d3a     copy_d3a     0  xdut.x1.d3a   0  1
ecopy_d3b     copy_d3b     0  xdut.x1.d3b   0  1
ecopy_g6a     copy_g6a     0  xdut.x1.g6a   0  1
ecopy_g6b     copy_g6b     0  xdut.x1.g6b   0  1
ecopy_g7a     copy_g7a     0  xdut.x1.g7a   0  1
ecopy_g7b     copy_g7b     0  xdut.x1.g7b   0  1

xreplica_m2a  copy_d2a   copy_inp    copy_tn   0         sg13_lv_nmos w=24u l=0.3u ng=4  m=1
xreplica_m2b  copy_d2b   copy_inn    copy_tn   0         sg13_lv_nmos w=24u l=0.3u ng=4  m=1
xreplica_m3a  copy_d3a   copy_inp    copy_tp   copy_tp   sg13_lv_pmos w=40u l=0.5u ng=4  m=1
xreplica_m3b  copy_d3b   copy_inn    copy_tp   copy_tp   sg13_lv_pmos w=40u l=0.5u ng=4  m=1
xreplica_m5a  copy_d3a   copy_cmfbn  0         0         sg13_lv_nmos w=20u l=0.5u ng=10 m=1
xreplica_m5b  copy_d3b   copy_cmfbn  0         0         sg13_lv_nmos w=20u l=0.5u ng=10 m=1
xreplica_m6a  copy_outn  copy_g6a    copy_d3a  0         sg13_lv_nmos w=12u l=1u   ng=6  m=1
xreplica_m6b  copy_outp  copy_g6b    copy_d3b  0         sg13_lv_nmos w=12u l=1u   ng=6  m=1
xreplica_m7a  copy_outn  copy_g7a    copy_d2a  copy_vdd  sg13_lv_pmos w=9u  l=0.3u ng=3  m=1
xreplica_m7b  copy_outp  copy_g7b    copy_d2b  copy_vdd  sg13_lv_pmos w=9u  l=0.3u ng=3  m=1
xreplica_m8a  copy_d2a   copy_cmfbp  copy_vdd  copy_vdd  sg13_lv_pmos w=45u l=0.8u ng=15 m=1
xreplica_m8b  copy_d2b   copy_cmfbp  copy_vdd  copy_vdd  sg13_lv_pmos w=45u l=0.8u ng=15 m=1

* Every coupling capacitor on g6a and g7a, each alone on an AC source
vcopy_cf6a    ref_cf6a     0  dc 0 ac 1
vcopy_cf6c    ref_cf6c     0  dc 0 ac 1
vcopy_cf7a    ref_cf7a     0  dc 0 ac 1
xreplica_cf6a ref_cf6a     0  cap_cmim w=17.3u l=17.3u m=1
xreplica_cf6c ref_cf6c     0  cap_cmim w=17.3u l=17.3u m=1
xreplica_cf7a ref_cf7a     0  cap_cmim w=15.5u l=15.5u m=1

.control
save v(outp) v(outn) v(inp) v(inn) i(vcopy_cf6a) i(vcopy_cf6c) i(vcopy_cf7a)
op

* Replica parameters and the load at the operating point
foreach device m2a m2b m5a m5b m6a m6b
  foreach quantity gm gds gmb cgs cgd cgsol cgdol csb cjs cdb cjd
    let value = @n.xreplica_{$device}.nsg13_lv_nmos[{$quantity}]
    echo "{$device}_{$quantity} = $&value"
  end
end
foreach device m3a m3b m7a m7b m8a m8b
  foreach quantity gm gds gmb cgs cgd cgsol cgdol csb cjs cdb cjd
    let value = @n.xreplica_{$device}.nsg13_lv_pmos[{$quantity}]
    echo "{$device}_{$quantity} = $&value"
  end
end
let c_load = @c.xload_p.c1[capacitance]
echo "c_load = $&c_load"

* Open-loop gain
ac dec 40 100 3g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata open_loop.txt gain

* Output admittance and coupling capacitance at 3 MHz
alter vdrive_p acmag = 0
alter vdrive_n acmag = 0
alter iout_p acmag = 0.5
alter iout_n acmag = -0.5
ac lin 1 3meg 3meg
let y_out = 0.5 / v(outp)
let c_out = imag(y_out) / (2 * pi * 3e6)
let c_ff6 = -imag(i(vcopy_cf6a) + i(vcopy_cf6c)) / (2 * pi * 3e6)
let c_ff7 = -imag(i(vcopy_cf7a)) / (2 * pi * 3e6)
echo "c_out = $&c_out"
echo "c_ff6 = $&c_ff6"
echo "c_ff7 = $&c_ff7"
.endc
.end
