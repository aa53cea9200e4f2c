* settling: amplify phase held for 1 us, dummy, dark and full-scale rows
* ---------------------------------------------------------------------------
* settling.sp  settling of the held output after the amplify edge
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
* Phases, three rows of 2 us with a 1 us amplify phase, from 3 us
* ---------------------------------------------------------------------------
* The first row is the dummy row that every read starts with; only the
* second and third rows are weighed.
xphases   ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp hold_track
+         hold_rst vlogic 0 row_phases start=3u period=2u amp_cycles=50 hold_cycles=50

* ---------------------------------------------------------------------------
* Column: two dark rows, then a row 400 mV below its reset level
* ---------------------------------------------------------------------------
* The source resistor stands for the pixel follower's output resistance.
.param col_reset={vddpix-1.3}
vcol      col_src    0        pwl(0 {col_reset} 6.5u {col_reset} 6.52u {col_reset-0.4}
+                             7.40u {col_reset-0.4} 7.42u {col_reset} 9.1u {col_reset})
rcol      col_src    line_far 5k
xline     line_far   col      0   column_line

xdut      col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top
+         samp_rst amp hold_track hold_rst vdd vddpix 0         channel
xadc_p    hold_p     0        cparasitic c=20f
xadc_n    hold_n     0        cparasitic c=20f

.tran 0.2n 9.0u uic

.control
save v(hold_p) v(hold_n) v(amp)
run
let hold_diff = v(hold_p) - v(hold_n)
wrdata settle.txt hold_diff v(amp)
.endc
.end
