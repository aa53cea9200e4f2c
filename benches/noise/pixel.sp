* noise: pixel follower, column line and sink at the signal sample
* ---------------------------------------------------------------------------
* pixel.sp  noise across CS+ with its plates on the column and vcm
* ---------------------------------------------------------------------------
* The photodiode is held by a source because its reset noise is not part
* of the figure. The bench weights each device by the double sampling.

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/column_line.spice
.include $ROOT/benches/lib/noise_channel.spice
.param on_ota_rst=1 on_samp_sig_top=1 on_samp_sig=1 on_samp_rst_top=0 on_samp_rst=0
+      on_amp=0 on_hold_track=0 on_hold_rst=0
.option sparse

vsel       sel      0  {vddpix}
vrstb      rst_b    0  {vddpix}
vpd        pd       0  {vddpix-0.2}
xpix       pd rst_b sel line_far vddpix 0  pixel
xline      line_far col 0  column_line

* An inductor holds a floating node at its level and is open above 1 Hz
lhold_tn   xdut.xnetwork.top_n  vcm  1e15
lhold_bn   xdut.xnetwork.bot_n  col  1e15
lhold_hp   hold_p               vcm  1e15
lhold_hn   hold_n               vcm  1e15

.control
set num_threads=1
set filetype=ascii
noise v(xdut.xnetwork.bot_p,xdut.xnetwork.top_p) vvcm dec 20 1 20g 1
setplot noise1
write pixel_density.raw
setplot noise2
write pixel_total.raw
.endc
.end
