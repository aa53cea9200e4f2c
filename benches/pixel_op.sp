* pixel_op: pixel, column line and sink at reset and at full scale
* ---------------------------------------------------------------------------
* pixel_op.sp  pixel, column line and sink operating points
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/row_driver.spice
.include $ROOT/benches/lib/column_line.spice

* Supplies
vdd    vdd    0 {vdd}
vddpix vddpix 0 {vddpix}

* Row control through the row driver
vsel  sel_src 0 {vdd}
vrst  rst_src 0 {vdd}
rsel  sel_src sel_in 1k
rrst  rst_src rst_in 1k
xdrv  sel_in rst_in sel rst_b vdd vddpix 0 row_driver

* Photodiode, 30 fF junction
* With reset released, pd floats, so vforce holds it through 10 MOhm. During
* reset it sits at vddpix and draws no current from the reset switch.
iph    pd    0 0
cpd    pd    0 30f
vforce force 0 {vddpix}
rforce force pd 10meg

* Pixel, line and sink
xpix  pd rst_b sel far vddpix 0 pixel
xline far col 0 column_line
xsink col vddpix 0 column_sink

.control
* Results live in the const plot, because each op starts a plot of its own
let vmax_hv = 0
let vmax_lv = 0
let sink_compliance_mv = 1e6
let point = 0
let pd_reset = 0
let pd_full = 0
let col_reset_v = 0
let col_full_v = 0
let sink_ua = 0
let ref_ua = 0
let sink_power_uw = 0

* Reset level, then full scale with reset released
repeat 2
  if const.point = 1
    alter vrst dc = 0
    alter vforce dc = const.pd_reset - 0.47
  end
  op

  if const.point = 0
    let const.pd_reset = v(pd)
    let const.col_reset_v = v(col)
    let const.sink_ua = @n.xsink.xm4.nsg13_hv_nmos[ids] * 1e6
    let const.ref_ua = @n.xsink.xm2.nsg13_hv_nmos[ids] * 1e6
    let const.sink_power_uw = v(vddpix) * (const.sink_ua + const.ref_ua)
  else
    let const.col_full_v = v(col)
    let const.pd_full = v(pd)
  end

  * Sink saturation margins
  foreach dev n.xsink.xm3.nsg13_hv_nmos n.xsink.xm4.nsg13_hv_nmos
    let margin = (@{$dev}[vds] - @{$dev}[vdss]) * 1000
    if margin < const.sink_compliance_mv
      let const.sink_compliance_mv = margin
    end
  end

  * Largest voltage between any two terminals, thick and thin oxide
  foreach dev n.xpix.xm1.nsg13_hv_pmos n.xpix.xm2.nsg13_hv_nmos n.xpix.xm3.nsg13_hv_nmos n.xsink.xm1.nsg13_hv_nmos n.xsink.xm2.nsg13_hv_nmos n.xsink.xm3.nsg13_hv_nmos n.xsink.xm4.nsg13_hv_nmos n.xdrv.xmup.nsg13_hv_pmos n.xdrv.xmdn.nsg13_hv_nmos n.xdrv.xsel.xm3.nsg13_hv_nmos n.xdrv.xsel.xm4.nsg13_hv_nmos n.xdrv.xsel.xm5.nsg13_hv_pmos n.xdrv.xsel.xm6.nsg13_hv_pmos n.xdrv.xsel.xm7.nsg13_hv_nmos n.xdrv.xsel.xm8.nsg13_hv_pmos n.xdrv.xsel.xm9.nsg13_hv_nmos n.xdrv.xsel.xm10.nsg13_hv_pmos n.xdrv.xrst.xm3.nsg13_hv_nmos n.xdrv.xrst.xm4.nsg13_hv_nmos n.xdrv.xrst.xm5.nsg13_hv_pmos n.xdrv.xrst.xm6.nsg13_hv_pmos n.xdrv.xrst.xm7.nsg13_hv_nmos n.xdrv.xrst.xm8.nsg13_hv_pmos n.xdrv.xrst.xm9.nsg13_hv_nmos n.xdrv.xrst.xm10.nsg13_hv_pmos
    let vds = @{$dev}[vds]
    let vgs = @{$dev}[vgs]
    let vsb = @{$dev}[vsb]
    let stress = abs(vds)
    let pairs = abs(vgs)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vsb)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vgs - vds)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vds + vsb)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vgs + vsb)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    if stress > const.vmax_hv
      let const.vmax_hv = stress
    end
  end
  foreach dev n.xdrv.xsel.xm1.nsg13_lv_nmos n.xdrv.xsel.xm2.nsg13_lv_pmos n.xdrv.xrst.xm1.nsg13_lv_nmos n.xdrv.xrst.xm2.nsg13_lv_pmos
    let vds = @{$dev}[vds]
    let vgs = @{$dev}[vgs]
    let vsb = @{$dev}[vsb]
    let stress = abs(vds)
    let pairs = abs(vgs)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vsb)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vgs - vds)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vds + vsb)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    let pairs = abs(vgs + vsb)
    let stress = stress * (stress ge pairs) + pairs * (pairs gt stress)
    if stress > const.vmax_lv
      let const.vmax_lv = stress
    end
  end
  let const.point = const.point + 1
end

* Sink compliance, the column voltage where its current has fallen by 1 %
* The line carries the sink current alone at DC, so its last section serves as the sense resistor.
dc vforce $&const.pd_full 0.5 -0.005
let isink = (v(xline.n4) - v(col)) / 1.2k
let target = 0.99 * isink[0]
meas dc sink_knee_v find v(col) when isink=target

setplot const
let col_step_v = col_reset_v - col_full_v
let pd_step_v = pd_reset - pd_full
echo "col_reset_v = $&col_reset_v"
echo "col_full_v = $&col_full_v"
echo "col_step_v = $&col_step_v"
echo "pd_step_v = $&pd_step_v"
echo "sink_ua = $&sink_ua"
echo "ref_ua = $&ref_ua"
echo "sink_power_uw = $&sink_power_uw"
echo "sink_compliance_mv = $&sink_compliance_mv"
echo "vmax_hv = $&vmax_hv"
echo "vmax_lv = $&vmax_lv"
.endc
.end
