* ---------------------------------------------------------------------------
* channel.spice  column readout channel above the leaf cells
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells come from their xschem schematics.

.subckt channel col vcm hold_p hold_n
+ ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp hold_track hold_rst
+ vdd vddpix vss

* Column sink
xsink     col vddpix vss                                       column_sink

* Charge redistribution
xnetwork  col vcm inp inn outp outn ota_rst samp_sig_top samp_sig
+         samp_rst_top samp_rst amp vdd vddpix vss             cr_network

* Amplifier with common-mode feedback, the two halves of its averaging
* node joined on cm
xamp      inp inn outp outn vcm ota_rst vdd vss cm cm          ota_core

* Sample and hold
xhold     outp outn hold_p hold_n hold_track hold_rst ota_rst vcm vdd vddpix
+         vss                                                  sample_hold

* Wire-load estimates between the blocks, the kit's ideal cparasitic
xwire_inp   inp   vss  cparasitic  c=2f
xwire_inn   inn   vss  cparasitic  c=2f
xwire_outp  outp  vss  cparasitic  c=4f
xwire_outn  outn  vss  cparasitic  c=4f

.ends channel
