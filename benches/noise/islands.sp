* noise: capacitance of each island to its neighbours, switches open
* ---------------------------------------------------------------------------
* islands.sp  charge of each island for a volt on each neighbour
* ---------------------------------------------------------------------------
* Every island and every neighbour is pinned by a source: the islands and
* the core's nets at the levels that reset leaves (-D level_<node>), the
* switch controls at their open levels. A 1 MHz unit on one source at a
* time gives, at each island's source, the charge that island takes for a
* volt on that node, q_<island>_<node>, in farad.

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/column_line.spice
.include $ROOT/benches/lib/noise_channel.spice
.param on_ota_rst=0 on_samp_sig_top=0 on_samp_sig=0 on_samp_rst_top=0 on_samp_rst=0
+      on_amp=0 on_hold_track=0 on_hold_rst=0
.option sparse
.csparam hertz={1e6}

vcol       col_src  0         {vddpix-1.3}
rcol       col_src  line_far  5k
xline      line_far col       0  column_line
lhold_bp   xdut.xnetwork.bot_p  col  1e15
lhold_bn   xdut.xnetwork.bot_n  col  1e15
lhold_hp   hold_p               vcm  1e15
lhold_hn   hold_n               vcm  1e15

* ---------------------------------------------------------------------------
* Islands
* ---------------------------------------------------------------------------
vpin_inp      xdut.inp              0  dc 0 ac 0
vpin_inn      xdut.inn              0  dc 0 ac 0
vpin_g6a      xdut.xamp.x1_g6a      0  dc 0 ac 0
vpin_g6b      xdut.xamp.x1_g6b      0  dc 0 ac 0
vpin_g7a      xdut.xamp.x1_g7a      0  dc 0 ac 0
vpin_g7b      xdut.xamp.x1_g7b      0  dc 0 ac 0
vpin_xda      xdut.xamp.x1_xda      0  dc 0 ac 0
vpin_xdb      xdut.xamp.x1_xdb      0  dc 0 ac 0

* ---------------------------------------------------------------------------
* Neighbours at their reset levels
* ---------------------------------------------------------------------------
vpin_outp     xdut.outp             0  dc 0 ac 0
vpin_outn     xdut.outn             0  dc 0 ac 0
vpin_cos_p    xdut.xnetwork.cos_p   0  dc 0 ac 0
vpin_cos_n    xdut.xnetwork.cos_n   0  dc 0 ac 0
vpin_top_p    xdut.xnetwork.top_p   0  dc 0 ac 0
vpin_top_n    xdut.xnetwork.top_n   0  dc 0 ac 0
vpin_cmfbn    xdut.xamp.cmfbn       0  dc 0 ac 0
vpin_cmfbp    xdut.xamp.cmfbp       0  dc 0 ac 0
vpin_vb6      xdut.xamp.vb6         0  dc 0 ac 0
vpin_vb7      xdut.xamp.vb7         0  dc 0 ac 0
vpin_vbn      xdut.xamp.vbn         0  dc 0 ac 0
vpin_d2a      xdut.xamp.x1_d2a      0  dc 0 ac 0
vpin_d2b      xdut.xamp.x1_d2b      0  dc 0 ac 0
vpin_d3a      xdut.xamp.x1_d3a      0  dc 0 ac 0
vpin_d3b      xdut.xamp.x1_d3b      0  dc 0 ac 0
vpin_tn       xdut.xamp.x1_tn       0  dc 0 ac 0
vpin_tp       xdut.xamp.x1_tp       0  dc 0 ac 0
vpin_cm       xdut.cm       0  dc 0 ac 0
vpin_xd       xdut.xamp.x2_xd       0  dc 0 ac 0
vpin_xu       xdut.xamp.x2_xu       0  dc 0 ac 0
vpin_yd       xdut.xamp.x2_yd       0  dc 0 ac 0
vpin_kick     xdut.xamp.x3_kick     0  dc 0 ac 0
vpin_tap7     xdut.xamp.x3_tap7     0  dc 0 ac 0
vpin_vbp      xdut.xamp.x3_vbp      0  dc 0 ac 0

* ---------------------------------------------------------------------------
* Switch controls at their open levels
* ---------------------------------------------------------------------------
vpin_ota_rst   ota_rst                  0  dc 0         ac 0
vpin_rst_b     xdut.xamp.x1_rst_b       0  dc {vdd}     ac 0
vpin_clear_on  xdut.xnetwork.clear_on   0  dc 0         ac 0
vpin_clear_off xdut.xnetwork.clear_off  0  dc {vddpix}  ac 0
vpin_amp_on    xdut.xnetwork.amp_on     0  dc 0         ac 0
vpin_amp_off   xdut.xnetwork.amp_off    0  dc {vddpix}  ac 0

.control
set num_threads=1
alter vvcm acmag = 0
alter vpin_inp dc = $level_inp
alter vpin_inn dc = $level_inn
alter vpin_g6a dc = $level_g6a
alter vpin_g6b dc = $level_g6b
alter vpin_g7a dc = $level_g7a
alter vpin_g7b dc = $level_g7b
alter vpin_xda dc = $level_xda
alter vpin_xdb dc = $level_xdb
alter vpin_outp dc = $level_outp
alter vpin_outn dc = $level_outn
alter vpin_cos_p dc = $level_cos_p
alter vpin_cos_n dc = $level_cos_n
alter vpin_top_p dc = $level_top_p
alter vpin_top_n dc = $level_top_n
alter vpin_cmfbn dc = $level_cmfbn
alter vpin_cmfbp dc = $level_cmfbp
alter vpin_vb6 dc = $level_vb6
alter vpin_vb7 dc = $level_vb7
alter vpin_vbn dc = $level_vbn
alter vpin_d2a dc = $level_d2a
alter vpin_d2b dc = $level_d2b
alter vpin_d3a dc = $level_d3a
alter vpin_d3b dc = $level_d3b
alter vpin_tn dc = $level_tn
alter vpin_tp dc = $level_tp
alter vpin_cm dc = $level_cm
alter vpin_xd dc = $level_xd
alter vpin_xu dc = $level_xu
alter vpin_yd dc = $level_yd
alter vpin_kick dc = $level_kick
alter vpin_tap7 dc = $level_tap7
alter vpin_vbp dc = $level_vbp

* A control held away from its own level would show as a large current
op
let control_ota_rst = i(vpin_ota_rst)
let control_rst_b = i(vpin_rst_b)
let control_clear_on = i(vpin_clear_on)
let control_clear_off = i(vpin_clear_off)
let control_amp_on = i(vpin_amp_on)
let control_amp_off = i(vpin_amp_off)
print control_ota_rst control_rst_b control_clear_on control_clear_off control_amp_on control_amp_off

foreach node inp inn g6a g6b g7a g7b xda xdb outp outn cos_p cos_n top_p top_n cmfbn cmfbp vb6 vb7 vbn d2a d2b d3a d3b tn tp cm xd xu yd kick tap7 vbp ota_rst rst_b clear_on clear_off amp_on amp_off
  alter vpin_$node acmag = 1
  ac lin 1 $&hertz $&hertz
  foreach island inp inn g6a g6b g7a g7b xda xdb
    let q_{$island}_$node = -imag(i(vpin_$island)) / (2 * pi * $&hertz)
    let loss_{$island}_$node = real(i(vpin_$island)) / (2 * pi * $&hertz)
    print q_{$island}_$node loss_{$island}_$node
  end
  alter vpin_$node acmag = 0
end
.endc
.end
