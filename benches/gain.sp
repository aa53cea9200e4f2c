* gain: channel without pixel, dark and full-scale reads
* ---------------------------------------------------------------------------
* gain.sp  double-sampled gain for the mismatch run
* ---------------------------------------------------------------------------

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/column_line.spice
.include $ROOT/benches/lib/row_phases.spice

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The run starts from a power-up (uic) because the sampling plates float
* at t = 0; the rails rise in 100 ns and the first row starts at 3 us, once
* the filtered column sink is up.
vvdd      vdd_src    0        pwl(0 0 100n {vdd})
rvdd      vdd_src    vdd      1
vvddpix   vpix_src   0        pwl(0 0 100n {vddpix})
rvddpix   vpix_src   vddpix   1
vlogic    vlogic_src 0        pwl(0 0 100n {vdd})
rlogic    vlogic_src vlogic   1
vvcm      vcm_src    0        pwl(0 0 100n {vcm})
rvcm      vcm_src    vcm      100

* ---------------------------------------------------------------------------
* Phases, two rows of the normal table, from 3 us
* ---------------------------------------------------------------------------
xphases   ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp hold_track
+         hold_rst vlogic 0 row_phases start=3u period=1u

* ---------------------------------------------------------------------------
* Column: a dark row, then a row 400 mV below its reset level
* ---------------------------------------------------------------------------
* The source resistor stands for the pixel follower's output resistance.
.param col_reset={vddpix-1.3}
vcol      col_src    0        pwl(0 {col_reset} 3.7u {col_reset} 3.72u {col_reset-0.4}
+                             4.40u {col_reset-0.4} 4.42u {col_reset} 5.1u {col_reset})
rcol      col_src    line_far 5k
xline     line_far   col      0   column_line

xdut      col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top
+         samp_rst amp hold_track hold_rst vdd vddpix 0         channel
xadc_p    hold_p     0        cparasitic c=20f
xadc_n    hold_n     0        cparasitic c=20f

.tran 0.5n 5.0u uic
.csparam logic_half={vdd/2}

.control
save v(col) v(hold_p) v(hold_n) v(samp_sig_top) v(samp_rst_top) v(hold_track)
run
meas tran t_sig1 when v(samp_sig_top)=$&logic_half fall=1
meas tran t_sig2 when v(samp_sig_top)=$&logic_half fall=2
meas tran t_rst1 when v(samp_rst_top)=$&logic_half fall=1
meas tran t_rst2 when v(samp_rst_top)=$&logic_half fall=2
meas tran col_sig1 find v(col) at=t_sig1
meas tran col_sig2 find v(col) at=t_sig2
meas tran col_rst1 find v(col) at=t_rst1
meas tran col_rst2 find v(col) at=t_rst2
meas tran t_hold1 when v(hold_track)=$&logic_half fall=1
meas tran t_hold2 when v(hold_track)=$&logic_half fall=2
let hold_diff = v(hold_p) - v(hold_n)
let t_out1 = t_hold1 + 60e-9
let t_out2 = t_hold2 + 60e-9
meas tran out1 find hold_diff at=$&t_out1
meas tran out2 find hold_diff at=$&t_out2
let step1 = col_rst1 - col_sig1
let step2 = col_rst2 - col_sig2
print step1 step2 out1 out2
.endc
.end
