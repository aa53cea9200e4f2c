* idle: first two rows after an idle, held nodes at 1.2 V
* ---------------------------------------------------------------------------
* idle.sp  reads after an idle with the held nodes off vcm
* ---------------------------------------------------------------------------

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/column_line.spice

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The run starts from a power-up (uic) because the sampling plates float
* while rst_n is low; the rails rise in 100 ns.
vvdd      vdd_src    0        pwl(0 0 100n {vdd})
rvdd      vdd_src    vdd      1
vvddpix   vpix_src   0        pwl(0 0 100n {vddpix})
rvddpix   vpix_src   vddpix   1
vlogic    vlogic_src 0        pwl(0 0 100n {vdd})
rlogic    vlogic_src vlogic   1
vvcm      vcm_src    0        pwl(0 0 100n {vcm})
rvcm      vcm_src    vcm      200

* ---------------------------------------------------------------------------
* Clock, reset and row starts
* ---------------------------------------------------------------------------
* A dummy row at 3 us, an idle of 2 us, then a dark row at 6 us and a
* full-scale row at 7 us. Cycle 0 of a row is the clock edge 10 ns after
* its row_start.
vclk      clk_src    0        pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk      clk_src    clk      50
vrstn     rstn_src   0        pwl(0 0 200n 0 200.2n {vdd})
rrstn     rstn_src   rst_n    50
vstart    start_src  0        pwl(0 0 3000.1n 0 3000.3n {vdd} 3019.7n {vdd} 3019.9n 0
+                             6000.1n 0 6000.3n {vdd} 6019.7n {vdd} 6019.9n 0
+                             7000.1n 0 7000.3n {vdd} 7019.7n {vdd} 7019.9n 0)
rstart    start_src  row_start 50

xseq      clk rst_n row_start ota_rst samp_sig_top samp_sig pix_rst
+         samp_rst_top samp_rst row_next hold_rst amp hold_track vlogic 0
+         sequencer_io

* ---------------------------------------------------------------------------
* Column: dark rows, then a row 400 mV below its reset level
* ---------------------------------------------------------------------------
* The source resistor stands for the pixel follower's output resistance.
.param col_reset={vddpix-1.3}
vcol      col_src    0        pwl(0 {col_reset} 6.70u {col_reset} 6.72u {col_reset-0.4}
+                             7.40u {col_reset-0.4} 7.42u {col_reset} 8.1u {col_reset})
rcol      col_src    line_far 5k
xline     line_far   col      0   column_line

* ---------------------------------------------------------------------------
* Held nodes where an idle leaves them
* ---------------------------------------------------------------------------
* Leakage of the hold switches' wells lifts floating held nodes during an
* idle, past 1.1 V in about 0.1 s at ff_hot. Two kit switches put both nodes
* at 1.2 V in the first 22 cycles of the idle, after the dummy row's hold
* and before the clear cycle, where nothing in the channel drives them.
vlift     lift_src   0        1.2
rlift     lift_src   lift     100
vgate     lift_gate  0        pwl(0 0 4030n 0 4032n {vddpix} 4450n {vddpix} 4452n 0)
xlift_p   lift lift_gate hold_p 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xlift_n   lift lift_gate hold_n 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
xdut      col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top
+         samp_rst amp hold_track hold_rst vdd vddpix 0         channel

* Load of the column ADC input that follows, an estimate
xadc_p    hold_p     0        cparasitic c=20f
xadc_n    hold_n     0        cparasitic c=20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.tran 0.5n 8.0u uic
.csparam logic_half={vdd/2}

.control
save v(col) v(hold_p) v(hold_n) v(samp_sig_top) v(samp_rst_top) v(hold_track)
run

* Reads 1 and 2 are the second and third rows of the run
meas tran t_sig1 when v(samp_sig_top)=$&logic_half fall=2
meas tran t_sig2 when v(samp_sig_top)=$&logic_half fall=3
meas tran t_rst1 when v(samp_rst_top)=$&logic_half fall=2
meas tran t_rst2 when v(samp_rst_top)=$&logic_half fall=3
meas tran col_sig1 find v(col) at=t_sig1
meas tran col_sig2 find v(col) at=t_sig2
meas tran col_rst1 find v(col) at=t_rst1
meas tran col_rst2 find v(col) at=t_rst2

* Held common mode after the lift, and at cycle 30 of the next row
let hold_cm = (v(hold_p) + v(hold_n)) / 2
meas tran cm_lifted find hold_cm at=4550n
meas tran cm_row find hold_cm at=6620n

* Held output, 60 ns after the hold opens
meas tran t_hold1 when v(hold_track)=$&logic_half fall=2
meas tran t_hold2 when v(hold_track)=$&logic_half fall=3
let hold_diff = v(hold_p) - v(hold_n)
let t_out1 = t_hold1 + 60e-9
let t_out2 = t_hold2 + 60e-9
meas tran out1 find hold_diff at=$&t_out1
meas tran out2 find hold_diff at=$&t_out2
meas tran cm_out1 find hold_cm at=$&t_out1
meas tran cm_out2 find hold_cm at=$&t_out2

let step1 = col_rst1 - col_sig1
let step2 = col_rst2 - col_sig2
print step1 step2 out1 out2 cm_lifted cm_row cm_out1 cm_out2
.endc
.end
