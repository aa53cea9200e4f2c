* refresh: cascode-gate step when ota_rst opens, and refresh after amplify
* ---------------------------------------------------------------------------
* refresh.sp  cascode-gate refresh of the OTA core in transient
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
* Phases, three rows of 1.5 us, from 3 us
* ---------------------------------------------------------------------------
* The rows are stretched by 0.5 us, which moves the next row's first
* sampling edge to 640 ns after amplify ends, so that no sampling kick falls
* into the refresh that is timed. ota_rst is held high from power-up into
* the first row, as the sequencer holds it in reset, so that the gates enter
* the rows already refreshed.
xphases   ota_rst_row samp_sig_top samp_sig samp_rst_top samp_rst amp
+         hold_track hold_rst vlogic 0 row_phases start=3u period=1.5u
vpowerup  powerup    0        pwl(0 0 100n {vdd} 3.1u {vdd} 3.1001u 0)
xpowerup  ota_rst    ota_rst_row powerup vlogic 0  sg13g2_or2_2

* ---------------------------------------------------------------------------
* Column: a dark row, a row 400 mV below its reset level, a dark row
* ---------------------------------------------------------------------------
* The source resistor stands for the pixel follower's output resistance.
.param col_reset={vddpix-1.3}
vcol      col_src    0        pwl(0 {col_reset} 3.7u {col_reset} 3.72u {col_reset-0.4}
+                             4.90u {col_reset-0.4} 4.92u {col_reset} 6.7u {col_reset})
rcol      col_src    line_far 5k
xline     line_far   col      0   column_line

xdut      col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top
+         samp_rst amp hold_track hold_rst vdd vddpix 0         channel
xadc_p    hold_p     0        cparasitic c=20f
xadc_n    hold_n     0        cparasitic c=20f

.tran 0.5n 6.65u uic
.csparam logic_half={vdd/2}

.control
set num_threads=1
save v(ota_rst) v(samp_sig_top)
+ v(xdut.xamp.x1_g6a) v(xdut.xamp.x1_g6b) v(xdut.xamp.x1_g7a) v(xdut.xamp.x1_g7b)
+ v(xdut.xamp.x1_d2a) v(xdut.xamp.x1_d2b) v(xdut.xamp.x1_d3a) v(xdut.xamp.x1_d3b)
+ v(xdut.xamp.vb6) v(xdut.xamp.vb7)
run

* Nodes by their extracted names
* signoff maps a schematic path such as xamp.x1.g6a only where the drawn cell
* is placed in the deck itself. Here it sits inside the channel, so the
* probes carry the extraction's names and the bench needs the layout.
let g6a = v(xdut.xamp.x1_g6a)
let g6b = v(xdut.xamp.x1_g6b)
let g7a = v(xdut.xamp.x1_g7a)
let g7b = v(xdut.xamp.x1_g7b)
let d2a = v(xdut.xamp.x1_d2a)
let d2b = v(xdut.xamp.x1_d2b)
let d3a = v(xdut.xamp.x1_d3a)
let d3b = v(xdut.xamp.x1_d3b)

* Phase edges
* Falls 1 to 3 end the refresh of the dark, full-scale and dark rows. The
* first rise after each of the first two falls ends its amplify phase.
meas tran t_open1 when v(ota_rst)=$&logic_half fall=1
meas tran t_open2 when v(ota_rst)=$&logic_half fall=2
meas tran t_open3 when v(ota_rst)=$&logic_half fall=3
meas tran t_close1 when v(ota_rst)=$&logic_half rise=1 from=$&t_open1
meas tran t_close2 when v(ota_rst)=$&logic_half rise=1 from=$&t_open2
meas tran t_sample1 when v(samp_sig_top)=$&logic_half rise=1 from=$&t_close1
meas tran t_sample2 when v(samp_sig_top)=$&logic_half rise=1 from=$&t_close2

* Step when the refresh opens
* Read 15 ns after the edge, 5 ns before amp rises. The step holds the
* switches' own charge together with what the folding nodes couple in
* through Cff. The folding nodes ring in common mode once the reset opens,
* so the figure depends on the instant, and their own steps are printed
* beside it. Each node counts its largest row. A step is printed only once
* all three rows were read, because ngspice keeps going past a failed line.
let before1 = t_open1 - 2n
let before2 = t_open2 - 2n
let before3 = t_open3 - 2n
let after1 = t_open1 + 15n
let after2 = t_open2 + 15n
let after3 = t_open3 + 15n
foreach node g6a g6b g7a g7b d2a d2b d3a d3b
  meas tran {$node}_before1 find $node at=$&before1
  meas tran {$node}_after1 find $node at=$&after1
  meas tran {$node}_before2 find $node at=$&before2
  meas tran {$node}_after2 find $node at=$&after2
  meas tran {$node}_before3 find $node at=$&before3
  meas tran {$node}_after3 find $node at=$&after3
  unlet step1 step2 step3 step checked
  let step1 = 1000 * ({$node}_after1 - {$node}_before1)
  let step2 = 1000 * ({$node}_after2 - {$node}_before2)
  let step3 = 1000 * ({$node}_after3 - {$node}_before3)
  let step = step1
  if abs(step2) > abs(step)
    let step = step2
  end
  if abs(step3) > abs(step)
    let step = step3
  end
  let checked = step + 0 * (step1 + step2 + step3)
  let {$node}_step = checked
  echo "refresh_step_{$node}_mv = $&checked"
end
let step_worst = max(max(abs(g6a_step), abs(g6b_step)), max(abs(g7a_step), abs(g7b_step)))
let fold_worst = max(max(abs(d2a_step), abs(d2b_step)), max(abs(d3a_step), abs(d3b_step)))
echo "refresh_step_mv = $&step_worst"
echo "refresh_fold_step_mv = $&fold_worst"

* Refresh after amplify
* The settled level is a node's level at the end of the next refresh window.
* The last exit from the 1 mV band is searched up to the next row's first
* sampling edge, whose kick the gates follow through Cff. A node still
* outside the band at that edge is searched over the whole window instead,
* and a node whose largest error stays inside the band has settled at once.
* The folding nodes and the replica levels are timed beside the gates. As
* with the steps, a time is printed only once every read behind it worked.
let end1 = t_open2 - 2n
let end2 = t_open3 - 2n
let vb6 = v(xdut.xamp.vb6)
let vb7 = v(xdut.xamp.vb7)
foreach node g6a g6b g7a g7b d2a d2b d3a d3b vb6 vb7
  unlet error1 error2
  meas tran {$node}_end1 find $node at=$&end1
  meas tran {$node}_end2 find $node at=$&end2
  let error1 = abs($node - {$node}_end1)
  let error2 = abs($node - {$node}_end2)
  meas tran {$node}_late1 find error1 at=$&t_sample1
  meas tran {$node}_late2 find error2 at=$&t_sample2
  unlet late1 late2
  let late1 = {$node}_late1
  let late2 = {$node}_late2
  let limit1 = t_sample1
  let limit2 = t_sample2
  if late1 > 1e-3
    let limit1 = end1
  end
  if late2 > 1e-3
    let limit2 = end2
  end
  meas tran {$node}_peak1 max error1 from=$&t_close1 to=$&limit1
  meas tran {$node}_peak2 max error2 from=$&t_close2 to=$&limit2
  unlet peak1 peak2 in1 in2 settle1 settle2 settle
  let peak1 = {$node}_peak1
  let peak2 = {$node}_peak2
  if peak1 > 1e-3
    meas tran in1 when error1=1m cross=last from=$&t_close1 to=$&limit1
    let settle1 = in1 - t_close1
  else
    let settle1 = 0
  end
  if peak2 > 1e-3
    meas tran in2 when error2=1m cross=last from=$&t_close2 to=$&limit2
    let settle2 = in2 - t_close2
  else
    let settle2 = 0
  end
  let settle = 1e9 * max(settle1, settle2) + 0 * (late1 + late2 + peak1 + peak2)
  let {$node}_settle = settle
  echo "refresh_settle_{$node}_ns = $&settle"
end
let settle_worst = max(max(g6a_settle, g6b_settle), max(g7a_settle, g7b_settle))
let fold_settle = max(max(d2a_settle, d2b_settle), max(d3a_settle, d3b_settle))
let replica_settle = max(vb6_settle, vb7_settle)
echo "refresh_settle_ns = $&settle_worst"
echo "refresh_fold_settle_ns = $&fold_settle"
echo "refresh_replica_settle_ns = $&replica_settle"
.endc
.end
