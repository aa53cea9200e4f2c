* channel: whole channel reads a dark, a full-scale and a mid row
* ---------------------------------------------------------------------------
* channel.sp  whole-channel read of three pixel rows
* ---------------------------------------------------------------------------

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/row_driver.spice
.include $ROOT/benches/lib/column_line.spice

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The channel's rails are measured apart from the logic and the row drivers.
* The run starts from a power-up (uic) because the sampling plates float
* while rst_n is low and no operating point exists; rails rise in 100 ns.
* Rows start at 5 us, and the first is a dummy read of pixel 1 whose result
* is not used: its sampling plates start from ground after the power-up,
* which the later rows never do. The column sink's filtered mirror is
* within 3% of its current at ss_cold by the first measured row at 6 us,
* and within 0.2% at tt and ff_hot.
vvdd      vdd_src    0        pwl(0 0 100n {vdd})
rvdd      vdd_src    vdd      1
vvddpix   vpix_src   0        pwl(0 0 100n {vddpix})
rvddpix   vpix_src   vddpix   1
vlogic    vlogic_src 0        pwl(0 0 100n {vdd})
rlogic    vlogic_src vlogic   1
vrow      vrow_src   0        pwl(0 0 100n {vddpix})
rrow      vrow_src   vrow     1
vvcm      vcm_src    0        pwl(0 0 100n {vcm})
rvcm      vcm_src    vcm      100

* ---------------------------------------------------------------------------
* Clock, reset and row start
* ---------------------------------------------------------------------------
vclk      clk_src    0        pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk      clk_src    clk      50
vrstn     rstn_src   0        pwl(0 0 200n 0 200.2n {vdd})
rrstn     rstn_src   rst_n    50
vstart    start_src  0        pulse(0 {vdd} 5000.1n 0.2n 0.2n 19.6n 1u)
rstart    start_src  row_start 50

xseq      clk rst_n row_start ota_rst samp_sig_top samp_sig pix_rst
+         samp_rst_top samp_rst row_next hold_rst amp hold_track vlogic 0
+         sequencer_io

* ---------------------------------------------------------------------------
* Row pointer of the array
* ---------------------------------------------------------------------------
* One-hot ring that row_next advances; row k reads pixel k.
arowin    [row_next pix_rst] [row_next_d pix_rst_d]            logic_in
aptr1     sel3_d row_next_d null null sel1_d sel1_b             pointer_on
aptr2     sel1_d row_next_d null null sel2_d sel2_b             pointer_off
aptr3     sel2_d row_next_d null null sel3_d sel3_b             pointer_off
arst1     [pix_rst_d sel1_d] row_rst1_d                         gate_and
arst2     [pix_rst_d sel2_d] row_rst2_d                         gate_and
arst3     [pix_rst_d sel3_d] row_rst3_d                         gate_and

* Frame reset of every pixel once the rails are up, so that integration
* starts from the hard-reset level
vframe    frame_src  0        pwl(0 0 150n 0 150.2n {vdd} 300n {vdd} 300.2n 0)
aframein  [frame_src] [frame_d]                                 logic_in
aframe1   [row_rst1_d frame_d] rst1_d                           gate_or
aframe2   [row_rst2_d frame_d] rst2_d                           gate_or
aframe3   [row_rst3_d frame_d] rst3_d                           gate_or
arowout   [sel1_d sel2_d sel3_d rst1_d rst2_d rst3_d]
+         [sel1_in sel2_in sel3_in rst1_in rst2_in rst3_in]    logic_out
.model logic_in    adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out   dac_bridge  out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model pointer_on  d_dff       ic=1 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=50p fall_delay=50p
.model pointer_off d_dff       ic=0 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=50p fall_delay=50p
.model gate_and    d_and       rise_delay=50p fall_delay=50p
.model gate_or     d_or        rise_delay=50p fall_delay=50p

xrow1     sel1_in rst1_in sel1 rst1_b vlogic vrow 0             row_driver
xrow2     sel2_in rst2_in sel2 rst2_b vlogic vrow 0             row_driver
xrow3     sel3_in rst3_in sel3 rst3_b vlogic vrow 0             row_driver

* ---------------------------------------------------------------------------
* Pixels, photodiodes and column line
* ---------------------------------------------------------------------------
* Photodiode model of the bench: 30 fF junction and a photocurrent. The
* exposure runs from 0.36 us to 0.96 us, after the frame reset and before
* the first read, and gives column steps near 0, 400 and 200 mV, so the
* full-scale row follows a dark row.
cpd1      pd1        0        30f
cpd2      pd2        0        30f
cpd3      pd3        0        30f
ipd1      pd1        0        0
ipd2      pd2        0        pwl(0 0 0.35u 0 0.36u 29n 0.95u 29n 0.96u 0)
ipd3      pd3        0        pwl(0 0 0.35u 0 0.36u 14n 0.95u 14n 0.96u 0)

xpix1     pd1 rst1_b sel1 line_far vddpix 0                     pixel
xpix2     pd2 rst2_b sel2 line_far vddpix 0                     pixel
xpix3     pd3 rst3_b sel3 line_far vddpix 0                     pixel
xline     line_far col 0                                        column_line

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
.tran 0.5n 9.02u uic
.csparam logic_half={vdd/2}

.control
save v(col) v(hold_p) v(hold_n) v(samp_sig_top) v(samp_rst_top) v(amp)
+ v(hold_track) v(ota_rst) i(vvdd) i(vvddpix) v(vdd_src) v(vpix_src)
+ v(xdut.outp) v(xdut.outn) v(xdut.inp) v(xdut.inn) v(pd1) v(pd2) v(pd3)
run

* Column at the two sampling instants of each measured row. Reads 1 to 3
* are the dark, full-scale and mid rows, the fourth, second and third of
* the run.
meas tran t_sig1 when v(samp_sig_top)=$&logic_half fall=4
meas tran t_sig2 when v(samp_sig_top)=$&logic_half fall=2
meas tran t_sig3 when v(samp_sig_top)=$&logic_half fall=3
meas tran t_rst1 when v(samp_rst_top)=$&logic_half fall=4
meas tran t_rst2 when v(samp_rst_top)=$&logic_half fall=2
meas tran t_rst3 when v(samp_rst_top)=$&logic_half fall=3
meas tran col_sig1 find v(col) at=t_sig1
meas tran col_sig2 find v(col) at=t_sig2
meas tran col_sig3 find v(col) at=t_sig3
meas tran col_rst1 find v(col) at=t_rst1
meas tran col_rst2 find v(col) at=t_rst2
meas tran col_rst3 find v(col) at=t_rst3

* Column movement over the last 20 ns before each sampling instant
let moves = vector(6)
let edges = vector(6)
let edges[0] = t_sig1
let edges[1] = t_sig2
let edges[2] = t_sig3
let edges[3] = t_rst1
let edges[4] = t_rst2
let edges[5] = t_rst3
let index = 0
dowhile index < 6
  let edge = edges[index]
  let early = edge - 20e-9
  meas tran col_edge find v(col) at=$&edge
  meas tran col_early find v(col) at=$&early
  let moves[index] = abs(col_edge - col_early)
  let index = index + 1
end
let col_move_mv = 1000 * vecmax(moves)

* Held output, 60 ns after the hold opens
meas tran t_hold1 when v(hold_track)=$&logic_half fall=4
meas tran t_hold2 when v(hold_track)=$&logic_half fall=2
meas tran t_hold3 when v(hold_track)=$&logic_half fall=3
let hold_diff = v(hold_p) - v(hold_n)
let t_out1 = t_hold1 + 60e-9
let t_out2 = t_hold2 + 60e-9
let t_out3 = t_hold3 + 60e-9
meas tran out1 find hold_diff at=$&t_out1
meas tran out2 find hold_diff at=$&t_out2
meas tran out3 find hold_diff at=$&t_out3
let hold_cm = (v(hold_p) + v(hold_n)) / 2
meas tran hold_cm3 find hold_cm at=$&t_out3

* Power of the channel over the full-scale row
let power = -(v(vdd_src) * i(vvdd) + v(vpix_src) * i(vvddpix))
meas tran power_avg avg power from=6.01u to=7.01u

let step1 = col_rst1 - col_sig1
let step2 = col_rst2 - col_sig2
let step3 = col_rst3 - col_sig3
let power_uw = power_avg * 1e6
print step1 step2 step3 out1 out2 out3 hold_cm3 power_uw col_move_mv
wrdata read.txt v(col) hold_diff v(xdut.outp) v(xdut.outn) v(samp_sig_top)
+ v(samp_rst_top) v(amp) v(hold_track)
.endc
.end
