* loop: differential loop gain of the OTA core in its amplify and reset networks
* ---------------------------------------------------------------------------
* loop.sp  differential return ratio, amplify and reset configurations
* ---------------------------------------------------------------------------
* The loop is cut between the core outputs and everything that they drive,
* and measured by double injection (Middlebrook), which keeps the load of
* the cut. loop_post prints the margins from the return ratios written here.

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vvdd      vdd_src    0        {vdd}
rvdd      vdd_src    vdd      1
vvddpix   vpix_src   0        {vddpix}
rvddpix   vpix_src   vddpix   1
vvcm      vcm_src    0        {vcm}
rvcm      vcm_src    vcm      100

* ---------------------------------------------------------------------------
* Static phases, reset configuration first
* ---------------------------------------------------------------------------
vota_rst      ota_rst_src      0  {vdd}
vsamp_sig_top samp_sig_top_src 0  0
vsamp_sig     samp_sig_src     0  0
vsamp_rst_top samp_rst_top_src 0  0
vsamp_rst     samp_rst_src     0  0
vamp          amp_src          0  0
vhold_track   hold_track_src   0  0
vhold_rst     hold_rst_src     0  0
rota_rst      ota_rst_src      ota_rst      1k
rsamp_sig_top samp_sig_top_src samp_sig_top 1k
rsamp_sig     samp_sig_src     samp_sig     1k
rsamp_rst_top samp_rst_top_src samp_rst_top 1k
rsamp_rst     samp_rst_src     samp_rst     1k
ramp          amp_src          amp          1k
rhold_track   hold_track_src   hold_track   1k
rhold_rst     hold_rst_src     hold_rst     1k

* ---------------------------------------------------------------------------
* Column at the common-mode level through the line's resistance
* ---------------------------------------------------------------------------
vcol      col_src    0        {vcm}
xrcol     col_src    col      0   rppd w=2u l=46u m=1 b=0

* ---------------------------------------------------------------------------
* Network, core and hold, cut at the core outputs
* ---------------------------------------------------------------------------
xnetwork  col vcm inp inn outp outn ota_rst samp_sig_top samp_sig
+         samp_rst_top samp_rst amp vdd vddpix 0                 cr_network
xcore     inp inn outp_core outn_core vcm ota_rst vdd 0 cm cm    ota_core
xhold     outp outn hold_p hold_n hold_track hold_rst ota_rst vcm vdd vddpix 0
+                                                              sample_hold
xwire_inp   inp   0  cparasitic  c=2f
xwire_inn   inn   0  cparasitic  c=2f
xwire_outp  outp  0  cparasitic  c=4f
xwire_outn  outn  0  cparasitic  c=4f
xadc_p      hold_p 0 cparasitic  c=20f
xadc_n      hold_n 0 cparasitic  c=20f

* Double-injection probes, voltage in series and current into the core side
vprobe_p  outp_core  outp     dc 0 ac 0.5
vprobe_n  outn_core  outn     dc 0 ac -0.5
iprobe_p  0          outp_core dc 0 ac 0
iprobe_n  0          outn_core dc 0 ac 0

* ---------------------------------------------------------------------------
* Charge state left by the reset phase
* ---------------------------------------------------------------------------
* The amplify network and the cascode gates hold charge with no DC path, so
* these inductors give the operating point that reset leaves (CF discharged,
* gates at their refresh levels). At 1 kHz each is above 1e15 Ohm. In reset
* they only parallel the closed switches.
lfix_p    outn           fix_p          1e12
lfix_n    outp           fix_n          1e12
vfix_p    fix_p          inp            dc 0
vfix_n    fix_n          inn            dc 0
lfix_6a   xcore.x1.g6a   xcore.vb6   1e12
lfix_6b   xcore.x1.g6b   xcore.vb6   1e12
lfix_7a   xcore.x1.g7a   xcore.vb7   1e12
lfix_7b   xcore.x1.g7b   xcore.vb7   1e12

* Plates that an open switch isolates have no DC path either
.option rshunt=1e10

.control
save v(outp_core) v(outn_core) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(vdd_src)
op
set logic_high = $&v(vdd_src)

* Reset: CF shorted, hold disconnected; voltage, then current injection
ac dec 20 1k 3g
let tv = -(v(outp_core) - v(outn_core)) / (v(outp) - v(outn))
set voltage_run = $curplot
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = -0.5
ac dec 20 1k 3g
let iy = i(vprobe_p) - i(vprobe_n)
let ti = -(iy - 1) / iy
let t_reset = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
wrdata loop_reset.txt t_reset

* Amplify, CF discharged (0) and charged to outp at vcm + 0.2 V (1) and
* at vcm - 0.2 V (2)
alter vota_rst dc = 0
alter vamp dc = $logic_high
alter vhold_track dc = $logic_high
foreach point 0 1 2
  let shift = 0.2 * ($point eq 1) - 0.2 * ($point eq 2)
  let opposite = -shift
  alter vfix_p dc = $&opposite
  alter vfix_n dc = $&shift
  alter vprobe_p acmag = 0.5
  alter vprobe_n acmag = -0.5
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  ac dec 20 1k 3g
  let tv = -(v(outp_core) - v(outn_core)) / (v(outp) - v(outn))
  set voltage_run = $curplot
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 0.5
  alter iprobe_n acmag = -0.5
  ac dec 20 1k 3g
  let iy = i(vprobe_p) - i(vprobe_n)
  let ti = -(iy - 1) / iy
  let t_amp = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  wrdata loop_amp_{$point}.txt t_amp
end
.endc
.end
