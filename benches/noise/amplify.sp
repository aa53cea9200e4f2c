* noise: amplify network as the hold opens, charge gains and sites
* ---------------------------------------------------------------------------
* amplify.sp  noise of the held output and transfers from the islands
* ---------------------------------------------------------------------------
* The cascode gates and the reset load keep the levels that reset left
* (-D level_<node>); the OTA inputs start with CF discharged. The run gives
* the density at the held output, the held output for a current into each
* island at 30 kHz, where the island integrates it (gain_re_<island>,
* gain_im_<island>), and the transfer of each test site (site_<name>).

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/column_line.spice
.include $ROOT/benches/lib/noise_channel.spice
.include $ROOT/benches/lib/noise_sites.spice
.param on_ota_rst=0 on_samp_sig_top=0 on_samp_sig=0 on_samp_rst_top=0 on_samp_rst=0
+      on_amp=1 on_hold_track=1 on_hold_rst=0
.option sparse

* ---------------------------------------------------------------------------
* Column, plates and islands
* ---------------------------------------------------------------------------
* An inductor holds a floating node at its level and is open above 1 Hz.
vcol       col_src  0         {vddpix-1.3}
rcol       col_src  line_far  5k
xline      line_far col       0  column_line
lhold_bp   xdut.xnetwork.bot_p  col        1e15
lhold_bn   xdut.xnetwork.bot_n  col        1e15
lhold_inp  xdut.inp             xdut.outn  1e15
lhold_inn  xdut.inn             xdut.outp  1e15

vheld_g6a  held_g6a  0  dc 0
vheld_g6b  held_g6b  0  dc 0
vheld_g7a  held_g7a  0  dc 0
vheld_g7b  held_g7b  0  dc 0
vheld_xda  held_xda  0  dc 0
vheld_xdb  held_xdb  0  dc 0
lheld_g6a  xdut.xamp.x1_g6a  held_g6a  1e15
lheld_g6b  xdut.xamp.x1_g6b  held_g6b  1e15
lheld_g7a  xdut.xamp.x1_g7a  held_g7a  1e15
lheld_g7b  xdut.xamp.x1_g7b  held_g7b  1e15
lheld_xda  xdut.xamp.x1_xda  held_xda  1e15
lheld_xdb  xdut.xamp.x1_xdb  held_xdb  1e15

icharge_inp  0  xdut.inp          dc 0 ac 0
icharge_inn  0  xdut.inn          dc 0 ac 0
icharge_g6a  0  xdut.xamp.x1_g6a  dc 0 ac 0
icharge_g6b  0  xdut.xamp.x1_g6b  dc 0 ac 0
icharge_g7a  0  xdut.xamp.x1_g7a  dc 0 ac 0
icharge_g7b  0  xdut.xamp.x1_g7b  dc 0 ac 0
icharge_xda  0  xdut.xamp.x1_xda  dc 0 ac 0
icharge_xdb  0  xdut.xamp.x1_xdb  dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
alter vheld_g6a dc = $level_g6a
alter vheld_g6b dc = $level_g6b
alter vheld_g7a dc = $level_g7a
alter vheld_g7b dc = $level_g7b
alter vheld_xda dc = $level_xda
alter vheld_xdb dc = $level_xdb

* Noise of the held output, up to 20 GHz
noise v(hold_p,hold_n) vvcm dec 20 1 20g 1
setplot noise1
write amplify_density.raw
setplot noise2
write amplify_total.raw

* Held output for a current into each island
alter vvcm acmag = 0
foreach island inp inn g6a g6b g7a g7b xda xdb
  alter icharge_$island acmag = 1
  ac lin 1 30k 30k
  let gain_re_$island = real(v(hold_p) - v(hold_n))
  let gain_im_$island = imag(v(hold_p) - v(hold_n))
  print gain_re_$island gain_im_$island
  alter icharge_$island acmag = 0
end

* Transfer of each test site to the held output
foreach site m1 m2a m2b m3a m3b m4 m5a m5b m6a m6b m7a m7b m8a m8b m18a m18b cf_p cf_n
  alter isite_$site acmag = 1
  ac lin 1 30k 30k
  let site_$site = real(v(hold_p) - v(hold_n))
  print site_$site
  alter isite_$site acmag = 0
end
.endc
.end
