* noise: reset network as ota_rst opens, levels and charge probe
* ---------------------------------------------------------------------------
* reset.sp  levels at the end of reset and noise of the islands' charges
* ---------------------------------------------------------------------------
* Run once plain, it prints the levels of the islands and of their
* neighbours. Run again with -D weighted and the probe weights as -D
* variables (w_<node>, in volts of held output for each volt of the node),
* it gives the noise of the held output that the charges frozen on the
* islands will make, and the transfer of each test site to that probe.

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/column_line.spice
.include $ROOT/benches/lib/noise_channel.spice
.include $ROOT/benches/lib/noise_sites.spice
.param on_ota_rst=1 on_samp_sig_top=0 on_samp_sig=0 on_samp_rst_top=0 on_samp_rst=1
+      on_amp=0 on_hold_track=0 on_hold_rst=0
.option sparse

* ---------------------------------------------------------------------------
* Column and floating plates
* ---------------------------------------------------------------------------
* An inductor holds a floating node at its level and is open above 1 Hz.
vcol       col_src  0         {vddpix-1.3}
rcol       col_src  line_far  5k
xline      line_far col       0  column_line
lhold_tp   xdut.xnetwork.top_p  vcm  1e15
lhold_tn   xdut.xnetwork.top_n  vcm  1e15
lhold_bp   xdut.xnetwork.bot_p  col  1e15
lhold_hp   hold_p               vcm  1e15
lhold_hn   hold_n               vcm  1e15

* ---------------------------------------------------------------------------
* Charge probe
* ---------------------------------------------------------------------------
.param w_inp=0 w_inn=0 w_g6a=0 w_g6b=0 w_g7a=0 w_g7b=0 w_xda=0 w_xdb=0
+      w_outp=0 w_outn=0 w_cos_p=0 w_cos_n=0 w_top_p=0 w_top_n=0
+      w_cmfbn=0 w_cmfbp=0 w_vb6=0 w_vb7=0 w_vbn=0
+      w_d2a=0 w_d2b=0 w_d3a=0 w_d3b=0 w_tn=0 w_tp=0
+      w_cm=0 w_xd=0 w_xu=0 w_yd=0 w_kick=0 w_tap7=0 w_vbp=0
+      w_ota_rst=0 w_rst_b=0 w_clear_on=0 w_clear_off=0 w_amp_on=0 w_amp_off=0
bcharge charge 0 v = {w_inp}*v(xdut.inp) + {w_inn}*v(xdut.inn)
+ + {w_g6a}*v(xdut.xamp.x1_g6a) + {w_g6b}*v(xdut.xamp.x1_g6b)
+ + {w_g7a}*v(xdut.xamp.x1_g7a) + {w_g7b}*v(xdut.xamp.x1_g7b)
+ + {w_xda}*v(xdut.xamp.x1_xda) + {w_xdb}*v(xdut.xamp.x1_xdb)
+ + {w_outp}*v(xdut.outp) + {w_outn}*v(xdut.outn)
+ + {w_cos_p}*v(xdut.xnetwork.cos_p) + {w_cos_n}*v(xdut.xnetwork.cos_n)
+ + {w_top_p}*v(xdut.xnetwork.top_p) + {w_top_n}*v(xdut.xnetwork.top_n)
+ + {w_cmfbn}*v(xdut.xamp.cmfbn) + {w_cmfbp}*v(xdut.xamp.cmfbp)
+ + {w_vb6}*v(xdut.xamp.vb6) + {w_vb7}*v(xdut.xamp.vb7) + {w_vbn}*v(xdut.xamp.vbn)
+ + {w_d2a}*v(xdut.xamp.x1_d2a) + {w_d2b}*v(xdut.xamp.x1_d2b)
+ + {w_d3a}*v(xdut.xamp.x1_d3a) + {w_d3b}*v(xdut.xamp.x1_d3b)
+ + {w_tn}*v(xdut.xamp.x1_tn) + {w_tp}*v(xdut.xamp.x1_tp)
+ + {w_cm}*v(xdut.cm) + {w_xd}*v(xdut.xamp.x2_xd) + {w_xu}*v(xdut.xamp.x2_xu)
+ + {w_yd}*v(xdut.xamp.x2_yd) + {w_kick}*v(xdut.xamp.x3_kick)
+ + {w_tap7}*v(xdut.xamp.x3_tap7) + {w_vbp}*v(xdut.xamp.x3_vbp)
+ + {w_ota_rst}*v(ota_rst) + {w_rst_b}*v(xdut.xamp.x1_rst_b)
+ + {w_clear_on}*v(xdut.xnetwork.clear_on) + {w_clear_off}*v(xdut.xnetwork.clear_off)
+ + {w_amp_on}*v(xdut.xnetwork.amp_on) + {w_amp_off}*v(xdut.xnetwork.amp_off)

.control
set num_threads=1
set filetype=ascii

* Levels at the end of reset
op
print v(xdut.inp) v(xdut.inn) v(xdut.xamp.x1_g6a) v(xdut.xamp.x1_g6b)
+ v(xdut.xamp.x1_g7a) v(xdut.xamp.x1_g7b) v(xdut.xamp.x1_xda) v(xdut.xamp.x1_xdb)
+ v(xdut.outp) v(xdut.outn) v(xdut.xnetwork.cos_p) v(xdut.xnetwork.cos_n)
+ v(xdut.xnetwork.top_p) v(xdut.xnetwork.top_n) v(xdut.xamp.cmfbn) v(xdut.xamp.cmfbp)
+ v(xdut.xamp.vb6) v(xdut.xamp.vb7) v(xdut.xamp.vbn)
+ v(xdut.xamp.x1_d2a) v(xdut.xamp.x1_d2b) v(xdut.xamp.x1_d3a) v(xdut.xamp.x1_d3b)
+ v(xdut.xamp.x1_tn) v(xdut.xamp.x1_tp) v(xdut.cm) v(xdut.xamp.x2_xd)
+ v(xdut.xamp.x2_xu) v(xdut.xamp.x2_yd) v(xdut.xamp.x3_kick) v(xdut.xamp.x3_tap7)
+ v(xdut.xamp.x3_vbp)

if $?weighted
  alterparam w_inp = $w_inp
  alterparam w_inn = $w_inn
  alterparam w_g6a = $w_g6a
  alterparam w_g6b = $w_g6b
  alterparam w_g7a = $w_g7a
  alterparam w_g7b = $w_g7b
  alterparam w_xda = $w_xda
  alterparam w_xdb = $w_xdb
  alterparam w_outp = $w_outp
  alterparam w_outn = $w_outn
  alterparam w_cos_p = $w_cos_p
  alterparam w_cos_n = $w_cos_n
  alterparam w_top_p = $w_top_p
  alterparam w_top_n = $w_top_n
  alterparam w_cmfbn = $w_cmfbn
  alterparam w_cmfbp = $w_cmfbp
  alterparam w_vb6 = $w_vb6
  alterparam w_vb7 = $w_vb7
  alterparam w_vbn = $w_vbn
  alterparam w_d2a = $w_d2a
  alterparam w_d2b = $w_d2b
  alterparam w_d3a = $w_d3a
  alterparam w_d3b = $w_d3b
  alterparam w_tn = $w_tn
  alterparam w_tp = $w_tp
  alterparam w_cm = $w_cm
  alterparam w_xd = $w_xd
  alterparam w_xu = $w_xu
  alterparam w_yd = $w_yd
  alterparam w_kick = $w_kick
  alterparam w_tap7 = $w_tap7
  alterparam w_vbp = $w_vbp
  alterparam w_ota_rst = $w_ota_rst
  alterparam w_rst_b = $w_rst_b
  alterparam w_clear_on = $w_clear_on
  alterparam w_clear_off = $w_clear_off
  alterparam w_amp_on = $w_amp_on
  alterparam w_amp_off = $w_amp_off
  reset

  * Noise of the probe, up to 20 GHz
  noise v(charge) vvcm dec 20 1 20g 1
  setplot noise1
  write reset_density.raw
  setplot noise2
  write reset_total.raw

  * Transfer of each test site to the probe
  alter vvcm acmag = 0
  foreach site m1 m2a m2b m3a m3b m4 m5a m5b m6a m6b m7a m7b m8a m8b m18a m18b cf_p cf_n
    alter isite_$site acmag = 1
    ac lin 1 30k 30k
    let site_$site = real(v(charge))
    print site_$site
    alter isite_$site acmag = 0
  end
end
.endc
.end
