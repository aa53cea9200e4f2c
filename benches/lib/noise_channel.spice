* ---------------------------------------------------------------------------
* noise_channel.spice  channel, supplies and static phases of the noise decks
* ---------------------------------------------------------------------------
* The including deck sets one .param of 0 or 1 for each phase (on_ota_rst
* and so on). vcm carries the unit AC input that .noise needs; the bench
* reads only output densities.

vvdd           vdd               0    {vdd}
vvddpix        vddpix            0    {vddpix}
vvcm           vcm_src           0    {vcm} ac 1
rvcm           vcm_src           vcm  100

vota_rst       ota_rst_src       0    {on_ota_rst*vdd}
vsamp_sig_top  samp_sig_top_src  0    {on_samp_sig_top*vdd}
vsamp_sig      samp_sig_src      0    {on_samp_sig*vdd}
vsamp_rst_top  samp_rst_top_src  0    {on_samp_rst_top*vdd}
vsamp_rst      samp_rst_src      0    {on_samp_rst*vdd}
vamp           amp_src           0    {on_amp*vdd}
vhold_track    hold_track_src    0    {on_hold_track*vdd}
vhold_rst      hold_rst_src      0    {on_hold_rst*vdd}
rota_rst       ota_rst_src       ota_rst       1k
rsamp_sig_top  samp_sig_top_src  samp_sig_top  1k
rsamp_sig      samp_sig_src      samp_sig      1k
rsamp_rst_top  samp_rst_top_src  samp_rst_top  1k
rsamp_rst      samp_rst_src      samp_rst      1k
ramp           amp_src           amp           1k
rhold_track    hold_track_src    hold_track    1k
rhold_rst      hold_rst_src      hold_rst      1k

xdut      col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top samp_rst
+         amp hold_track hold_rst vdd vddpix 0 channel
xadc_p    hold_p  0  cparasitic c=20f
xadc_n    hold_n  0  cparasitic c=20f
