* noise: kT/C of kit resistors and of a closed switch
* ---------------------------------------------------------------------------
* checks.sp  kit resistors and a top-plate switch on cap_cmim
* ---------------------------------------------------------------------------
* Each circuit should give kT/C at its output. The resistors are integrated
* by ngspice to 100 GHz; the switch's density is written for the bench's
* own integration, the one that the channel's figures use.

.option sparse
.csparam hertz={1e6}

* Resistors on 1 pF
vres       res_in   0  0 ac 0
xrhigh     res_in   out_rhigh  0  rhigh w=0.5u l=20u m=1 b=0
xc_rhigh   out_rhigh  0  cap_cmim w=25.7u l=25.7u m=1
xrppd      res_in   out_rppd   0  rppd w=0.5u l=100u m=1 b=0
xc_rppd    out_rppd   0  cap_cmim w=25.7u l=25.7u m=1

* Top-plate switch of cr_network, closed, on about CS
vsw        sw_in    0  {vcm} ac 0
vgate_n    gate_n   0  {vddpix}
vgate_p    gate_p   0  0
vbulk_p    bulk_p   0  {vddpix}
xsw_n      sw_in gate_n out_switch 0       sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw_p      sw_in gate_p out_switch bulk_p  sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xc_switch  out_switch  0  cap_cmim w=18.2u l=18.2u m=1

* Capacitor values
vcap_large cap_large 0  dc 0 ac 0
xc_large   cap_large 0  cap_cmim w=25.7u l=25.7u m=1
vcap_cs    cap_cs    0  dc 0 ac 0
xc_cs      cap_cs    0  cap_cmim w=18.2u l=18.2u m=1

.control
set num_threads=1
set filetype=ascii

alter vcap_large acmag = 1
alter vcap_cs acmag = 1
ac lin 1 $&hertz $&hertz
let farad_large = mag(i(vcap_large)) / (2 * pi * $&hertz)
let farad_cs = mag(i(vcap_cs)) / (2 * pi * $&hertz)
print farad_large farad_cs

alter vres acmag = 1
noise v(out_rhigh) vres dec 20 1 100g 1
let rhigh_total = onoise_total
print rhigh_total
noise v(out_rppd) vres dec 20 1 100g 1
let rppd_total = onoise_total
print rppd_total

alter vsw acmag = 1
noise v(out_switch) vsw dec 20 1 20g 1
setplot noise5
write switch_density.raw
setplot noise6
write switch_total.raw
.endc
.end
