* startup: output common mode of the OTA core after a 10 us ramp of both rails
* ---------------------------------------------------------------------------
* startup.sp  rail ramp from zero with the OTA held in reset
* ---------------------------------------------------------------------------
* Both rails and vcm rise together from 0 in 10 us, ota_rst and hold_rst
* follow the core rail as the sequencer's reset holds them, and every other
* phase stays low. The core has a supply of its own so that its current can
* be read, across its 1 Ohm, at the end of the run.

* ---------------------------------------------------------------------------
* Rails, references and phases
* ---------------------------------------------------------------------------
vvdd      vdd_src    0        pwl(0 0 10u {vdd})
rvdd      vdd_src    vdd      1
vvdd_core core_src   0        pwl(0 0 10u {vdd})
rvdd_core core_src   vdd_core 1
vvddpix   vpix_src   0        pwl(0 0 10u {vddpix})
rvddpix   vpix_src   vddpix   1
vvcm      vcm_src    0        pwl(0 0 10u {vcm})
rvcm      vcm_src    vcm      100

rota_rst      vdd_src  ota_rst      1k
rsamp_sig_top 0        samp_sig_top 1k
rsamp_sig     0        samp_sig     1k
rsamp_rst_top 0        samp_rst_top 1k
rsamp_rst     0        samp_rst     1k
ramp          0        amp          1k
rhold_track   0        hold_track   1k
rhold_rst     vdd_src  hold_rst     1k

* Column at the common-mode level through the line's resistance
xrcol     vcm_src    col      0   rppd w=2u l=46u m=1 b=0

* ---------------------------------------------------------------------------
* Network, core and hold
* ---------------------------------------------------------------------------
xnetwork  col vcm inp inn outp outn ota_rst samp_sig_top samp_sig
+         samp_rst_top samp_rst amp vdd vddpix 0                 cr_network
xcore     inp inn outp outn vcm ota_rst vdd_core 0 cm cm         ota_core
xhold     outp outn hold_p hold_n hold_track hold_rst ota_rst vcm vdd vddpix 0
+                                                              sample_hold
xwire_inp   inp    0  cparasitic  c=2f
xwire_inn   inn    0  cparasitic  c=2f
xwire_outp  outp   0  cparasitic  c=4f
xwire_outn  outn   0  cparasitic  c=4f
xadc_p      hold_p 0  cparasitic  c=20f
xadc_n      hold_n 0  cparasitic  c=20f

.tran 5n 11.2u

.control
save v(outp) v(outn) v(vcm) v(core_src) v(vdd_core)
run
meas tran outp_end find v(outp) at=11u
meas tran outn_end find v(outn) at=11u
meas tran vcm_end find v(vcm) at=11u
let core_drop_v = v(core_src) - v(vdd_core)
meas tran core_drop avg core_drop_v from=10.6u to=11u
let cm_error = 1000 * abs((outp_end + outn_end) / 2 - vcm_end)
let core_ua = 1e6 * core_drop
echo "cm_error_mv = $&cm_error"
echo "core_current_ua = $&core_ua"
.endc
.end
