* ---------------------------------------------------------------------------
* row_phases.spice  fixed row phases through kit logic drivers
* ---------------------------------------------------------------------------
* Benches that do not run the sequencer take the phases of its row table
* from pulse sources, one row every period, each phase buffered by a kit
* cell. amp_cycles and hold_cycles stretch the amplify phase.

.subckt row_phases ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp
+ hold_track hold_rst vlogic vss
+ start=20n period=2u cycle=20n amp_cycles=11 hold_cycles=10 edge=100p

* Row table, first and last cycle of each phase
vota1   ota1_src  vss  pulse(0 {vdd} {start-edge}             {edge} {edge} {31*cycle-edge}          {period})
vota2   ota2_src  vss  pulse(0 {vdd} {start+(33+amp_cycles)*cycle} {edge} {edge} {period-(33+amp_cycles)*cycle-edge} {period})
vsst    sst_src   vss  pulse(0 {vdd} {start+1*cycle}          {edge} {edge} {12*cycle-edge}          {period})
vss_    ss_src    vss  pulse(0 {vdd} {start+1*cycle}          {edge} {edge} {13*cycle-edge}          {period})
vsrt    srt_src   vss  pulse(0 {vdd} {start+15*cycle}         {edge} {edge} {15*cycle-edge}          {period})
vsr     sr_src    vss  pulse(0 {vdd} {start+15*cycle}         {edge} {edge} {16*cycle-edge}          {period})
vhr     hr_src    vss  pulse(0 {vdd} {start+31*cycle}         {edge} {edge} {1*cycle-edge}           {period})
vamp    amp_src   vss  pulse(0 {vdd} {start+32*cycle}         {edge} {edge} {amp_cycles*cycle-edge}  {period})
vht     ht_src    vss  pulse(0 {vdd} {start+32*cycle}         {edge} {edge} {hold_cycles*cycle-edge} {period})

* ota_rst is high in two spans of the row
xor     ota_rst  ota1_src ota2_src vlogic vss  sg13g2_or2_2
xsst    samp_sig_top  sst_src  vlogic vss      sg13g2_buf_2
xss     samp_sig      ss_src   vlogic vss      sg13g2_buf_2
xsrt    samp_rst_top  srt_src  vlogic vss      sg13g2_buf_2
xsr     samp_rst      sr_src   vlogic vss      sg13g2_buf_2
xhr     hold_rst      hr_src   vlogic vss      sg13g2_buf_2
xamp    amp           amp_src  vlogic vss      sg13g2_buf_2
xht     hold_track    ht_src   vlogic vss      sg13g2_buf_2

.ends row_phases
