* shifter: level shifter flip, delay and swing inside the network
* ---------------------------------------------------------------------------
* shifter.sp  level shifter flip, delay and swing inside the network
* ---------------------------------------------------------------------------
* All six phases of the network switch together, so each shifter drives its
* own switch gates. The amp shifter carries the heaviest load.

* Supplies
vdd    vdd    0 {vdd}
vddpix vddpix 0 {vddpix}

* Network bias
vcm_src vcm_src 0 {vcm}
vcol    col_src 0 1.6
rcol    col_src col  1k
rvcm    vcm_src vcm  100
rinp    vcm_src inp  10k
rinn    vcm_src inn  10k
routp   vcm_src outp 10k
routn   vcm_src outn 10k

* Phases, 1.2 V logic with 100 ps edges through its source impedance
* They start high, so that every switch is closed at the operating point
* and no capacitor plate floats.
vphase phase 0 pulse({vdd} 0 20n 0.1n 0.1n 40n 100n)
rss    phase samp_sig     500
rsst   phase samp_sig_top 500
rsr    phase samp_rst     500
rsrt   phase samp_rst_top 500
rclr   phase ota_rst      500
ramp   phase amp          500

xcr col vcm inp inn outp outn ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp vdd vddpix 0 cr_network

.control
save v(amp) v(samp_sig) v(samp_sig_top) v(vdd) v(vddpix) v(xcr.amp_on) v(xcr.amp_off) v(xcr.sig_on) v(xcr.sig_top_on)
save @n.xcr.xm1.nsg13_lv_nmos[vds] @n.xcr.xm1.nsg13_lv_nmos[vgs] @n.xcr.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.xm2.nsg13_lv_pmos[vds] @n.xcr.xm2.nsg13_lv_pmos[vgs] @n.xcr.xm2.nsg13_lv_pmos[vsb]
save @n.xcr.xm23.nsg13_lv_nmos[vds] @n.xcr.xm23.nsg13_lv_nmos[vgs] @n.xcr.xm23.nsg13_lv_nmos[vsb]
save @n.xcr.xm26.nsg13_lv_nmos[vds] @n.xcr.xm26.nsg13_lv_nmos[vgs] @n.xcr.xm26.nsg13_lv_nmos[vsb]
save @n.xcr.xm27.nsg13_lv_pmos[vds] @n.xcr.xm27.nsg13_lv_pmos[vgs] @n.xcr.xm27.nsg13_lv_pmos[vsb]
save @n.xcr.xm28.nsg13_lv_nmos[vds] @n.xcr.xm28.nsg13_lv_nmos[vgs] @n.xcr.xm28.nsg13_lv_nmos[vsb]
save @n.xcr.xm30.nsg13_lv_pmos[vds] @n.xcr.xm30.nsg13_lv_pmos[vgs] @n.xcr.xm30.nsg13_lv_pmos[vsb]
save @n.xcr.xm31.nsg13_lv_nmos[vds] @n.xcr.xm31.nsg13_lv_nmos[vgs] @n.xcr.xm31.nsg13_lv_nmos[vsb]
save @n.xcr.x1.xm1.nsg13_lv_nmos[vds] @n.xcr.x1.xm1.nsg13_lv_nmos[vgs] @n.xcr.x1.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.x1.xm2.nsg13_lv_pmos[vds] @n.xcr.x1.xm2.nsg13_lv_pmos[vgs] @n.xcr.x1.xm2.nsg13_lv_pmos[vsb]
save @n.xcr.x2.xm1.nsg13_lv_nmos[vds] @n.xcr.x2.xm1.nsg13_lv_nmos[vgs] @n.xcr.x2.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.x2.xm2.nsg13_lv_pmos[vds] @n.xcr.x2.xm2.nsg13_lv_pmos[vgs] @n.xcr.x2.xm2.nsg13_lv_pmos[vsb]
save @n.xcr.x3.xm1.nsg13_lv_nmos[vds] @n.xcr.x3.xm1.nsg13_lv_nmos[vgs] @n.xcr.x3.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.x3.xm2.nsg13_lv_pmos[vds] @n.xcr.x3.xm2.nsg13_lv_pmos[vgs] @n.xcr.x3.xm2.nsg13_lv_pmos[vsb]
save @n.xcr.x4.xm1.nsg13_lv_nmos[vds] @n.xcr.x4.xm1.nsg13_lv_nmos[vgs] @n.xcr.x4.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.x4.xm2.nsg13_lv_pmos[vds] @n.xcr.x4.xm2.nsg13_lv_pmos[vgs] @n.xcr.x4.xm2.nsg13_lv_pmos[vsb]
save @n.xcr.x5.xm1.nsg13_lv_nmos[vds] @n.xcr.x5.xm1.nsg13_lv_nmos[vgs] @n.xcr.x5.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.x5.xm2.nsg13_lv_pmos[vds] @n.xcr.x5.xm2.nsg13_lv_pmos[vgs] @n.xcr.x5.xm2.nsg13_lv_pmos[vsb]
save @n.xcr.x6.xm1.nsg13_lv_nmos[vds] @n.xcr.x6.xm1.nsg13_lv_nmos[vgs] @n.xcr.x6.xm1.nsg13_lv_nmos[vsb]
save @n.xcr.x6.xm2.nsg13_lv_pmos[vds] @n.xcr.x6.xm2.nsg13_lv_pmos[vgs] @n.xcr.x6.xm2.nsg13_lv_pmos[vsb]
tran 5p 100n
let logic_mid = v(vdd)[0] / 2
let pixel_mid = v(vddpix)[0] / 2

* Delays of the amp shifter, both outputs, both edges
meas tran on_rise  trig v(amp) val=$&logic_mid rise=1 targ v(xcr.amp_on)  val=$&pixel_mid rise=1
meas tran on_fall  trig v(amp) val=$&logic_mid fall=1 targ v(xcr.amp_on)  val=$&pixel_mid fall=1
meas tran off_fall trig v(amp) val=$&logic_mid rise=1 targ v(xcr.amp_off) val=$&pixel_mid fall=1
meas tran off_rise trig v(amp) val=$&logic_mid fall=1 targ v(xcr.amp_off) val=$&pixel_mid rise=1

* Opening edges of the two CS+ switches, which must keep their one-clock spacing
meas tran top_open trig v(samp_sig_top) val=$&logic_mid fall=1 targ v(xcr.sig_top_on) val=$&pixel_mid fall=1
meas tran col_open trig v(samp_sig)     val=$&logic_mid fall=1 targ v(xcr.sig_on)     val=$&pixel_mid fall=1

let worst = on_rise
if on_fall > worst
  let worst = on_fall
end
if off_fall > worst
  let worst = off_fall
end
if off_rise > worst
  let worst = off_rise
end
let shift_delay_ns = worst * 1e9
let shift_skew_ns = abs(top_open - col_open) * 1e9

* Swing after each edge settles, within 10 % of both rails
meas tran on_low   find v(xcr.amp_on)  at=55n
meas tran on_high  find v(xcr.amp_on)  at=95n
meas tran off_high find v(xcr.amp_off) at=55n
meas tran off_low  find v(xcr.amp_off) at=95n
let high = 0.9 * v(vddpix)[0]
let low = 0.1 * v(vddpix)[0]
let shift_swing_ok = 0
if on_high > high
  if off_high > high
    if on_low < low
      if off_low < low
        let shift_swing_ok = 1
      end
    end
  end
end

* Largest voltage between any two terminals of a thin-oxide device, over the run
let shift_vmax_lv = 0
foreach dev n.xcr.xm1.nsg13_lv_nmos n.xcr.xm2.nsg13_lv_pmos n.xcr.xm23.nsg13_lv_nmos n.xcr.xm26.nsg13_lv_nmos n.xcr.xm27.nsg13_lv_pmos n.xcr.xm28.nsg13_lv_nmos n.xcr.xm30.nsg13_lv_pmos n.xcr.xm31.nsg13_lv_nmos n.xcr.x1.xm1.nsg13_lv_nmos n.xcr.x1.xm2.nsg13_lv_pmos n.xcr.x2.xm1.nsg13_lv_nmos n.xcr.x2.xm2.nsg13_lv_pmos n.xcr.x3.xm1.nsg13_lv_nmos n.xcr.x3.xm2.nsg13_lv_pmos n.xcr.x4.xm1.nsg13_lv_nmos n.xcr.x4.xm2.nsg13_lv_pmos n.xcr.x5.xm1.nsg13_lv_nmos n.xcr.x5.xm2.nsg13_lv_pmos n.xcr.x6.xm1.nsg13_lv_nmos n.xcr.x6.xm2.nsg13_lv_pmos
  let vds = @{$dev}[vds]
  let vgs = @{$dev}[vgs]
  let vsb = @{$dev}[vsb]
  let stress = vecmax(abs(vds))
  let pairs = vecmax(abs(vgs))
  let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
  let pairs = vecmax(abs(vsb))
  let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
  let pairs = vecmax(abs(vgs - vds))
  let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
  let pairs = vecmax(abs(vds + vsb))
  let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
  let pairs = vecmax(abs(vgs + vsb))
  let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
  if stress > shift_vmax_lv
    let shift_vmax_lv = stress
    set worst_device = $dev
  end
end
echo "largest thin-oxide stress in $worst_device"

echo "shift_delay_ns = $&shift_delay_ns"
echo "shift_skew_ns = $&shift_skew_ns"
echo "shift_swing_ok = $&shift_swing_ok"
echo "shift_vmax_lv = $&shift_vmax_lv"
.endc
.end
