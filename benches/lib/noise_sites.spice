* ---------------------------------------------------------------------------
* noise_sites.spice  test currents across the main channels of the core
* ---------------------------------------------------------------------------
* Each source stands for the channel noise of the devices between its two
* nets (the OTA's M1 to M8, the reset load M18 and the CF shorting switches
* of cr_network). The noise bench sets one at a time to 1 A at 30 kHz and
* compares the sign of its transfer at the reset and the hold instants.
* Nets are those of the extracted core.

isite_m1   xdut.xamp.x1_tn   0                 dc 0 ac 0
isite_m2a  xdut.xamp.x1_d2a  xdut.xamp.x1_tn   dc 0 ac 0
isite_m2b  xdut.xamp.x1_d2b  xdut.xamp.x1_tn   dc 0 ac 0
isite_m3a  xdut.xamp.x1_d3a  xdut.xamp.x1_tp   dc 0 ac 0
isite_m3b  xdut.xamp.x1_d3b  xdut.xamp.x1_tp   dc 0 ac 0
isite_m4   xdut.xamp.x1_tp   vdd               dc 0 ac 0
isite_m5a  xdut.xamp.x1_d3a  0                 dc 0 ac 0
isite_m5b  xdut.xamp.x1_d3b  0                 dc 0 ac 0
isite_m6a  xdut.outn         xdut.xamp.x1_d3a  dc 0 ac 0
isite_m6b  xdut.outp         xdut.xamp.x1_d3b  dc 0 ac 0
isite_m7a  xdut.outn         xdut.xamp.x1_d2a  dc 0 ac 0
isite_m7b  xdut.outp         xdut.xamp.x1_d2b  dc 0 ac 0
isite_m8a  xdut.xamp.x1_d2a  vdd               dc 0 ac 0
isite_m8b  xdut.xamp.x1_d2b  vdd               dc 0 ac 0
isite_m18a xdut.xamp.x1_xda  0                 dc 0 ac 0
isite_m18b xdut.xamp.x1_xdb  0                 dc 0 ac 0
isite_cf_p xdut.inp          xdut.outn         dc 0 ac 0
isite_cf_n xdut.inn          xdut.outp         dc 0 ac 0
