* ---------------------------------------------------------------------------
* ota.cir  feedforward-regulated folded cascode, inverter-based input
* ---------------------------------------------------------------------------
.cell ota inp inn outp outn cmfbn cmfbp vb6 vb7 ota_rst vdd vss

* Half a takes inp and drives outn, half b takes inn and drives outp.

* Input pairs
M1   tn   cmfbn vss  vss  sg13_lv_nmos w=110u l=0.5u ng=55 ; 45 uA at tt, 2 um fingers as in the cmfbn diode so that the mirror ratio holds
M2a  d2a  inp   tn   vss  sg13_lv_nmos w=24u l=0.3u ng=4   ; 23 uA in moderate inversion, most of the input gm; wider adds more input capacitance than gm
M2b  d2b  inn   tn   vss  sg13_lv_nmos w=24u l=0.3u ng=4   ; twin of M2a
M4   tp   cmfbp vdd  vdd  sg13_lv_pmos w=9u l=0.8u ng=3    ; 5.7 uA, 3 um fingers and 0.8 um as the cmfbp diode; kept below M5 so that a slewing pair cannot starve M6
M3a  d3a  inp   tp   tp   sg13_lv_pmos w=40u l=0.5u ng=4   ; 2.9 uA at low density, so that VSG leaves M4 its 0.1 V at ss, -40 C; body on its source
M3b  d3b  inn   tp   tp   sg13_lv_pmos w=40u l=0.5u ng=4   ; twin of M3a

* Folding sources
M5a  d3a  cmfbn vss  vss  sg13_lv_nmos w=20u l=0.5u ng=10  ; 7.4 uA, above all of M4 at every corner; the small PMOS input current keeps this node's gds low
M5b  d3b  cmfbn vss  vss  sg13_lv_nmos w=20u l=0.5u ng=10  ; twin of M5a
M8a  d2a  cmfbp vdd  vdd  sg13_lv_pmos w=45u l=0.8u ng=15  ; 27 uA; 0.8 um for about half the flicker noise of 0.3 um, the largest OTA line of the noise budget at 85 C; no wider, because its Cgd sees the common-mode swing of d2a and slows cmfbp
M8b  d2b  cmfbp vdd  vdd  sg13_lv_pmos w=45u l=0.8u ng=15  ; twin of M8a

* Cascodes
M6a  outn g6a   d3a  vss  sg13_lv_nmos w=12u l=1u ng=6     ; 4.5 uA; 1 um for gm/gds at VDS near 0.17 V, its slow node carries only the PMOS input current
M6b  outp g6b   d3b  vss  sg13_lv_nmos w=12u l=1u ng=6     ; twin of M6a
M7a  outn g7a   d2a  vdd  sg13_lv_pmos w=9u l=0.3u ng=3    ; 4.5 uA; short, since d2a carries most of the signal and sets the nondominant pole
M7b  outp g7b   d2b  vdd  sg13_lv_pmos w=9u l=0.3u ng=3    ; twin of M7a

* Feedforward coupling from the other half
* d2 swings five times as much as d3, because it carries the NMOS input's
* larger current. Coupled from d2 alone, as the published circuit ties it,
* M6 is overdriven: the gain rises to 65 to 68 dB but gm is lost in d3, the
* unity-gain frequency falls by a fifth, and the published gain expression
* is off by up to three times. Half of Cff6 from each node keeps the gain
* above 58 dB and the expression within 30 percent.
Cf6a g6a  d3b   cap_cmim w=17.3u l=17.3u                   ; 0.45 pF, half of Cff6
Cf6c g6a  d2b   cap_cmim w=17.3u l=17.3u                   ; 0.45 pF; together 20 times Cgg of M6, k = 0.95
Cf6b g6b  d3a   cap_cmim w=17.3u l=17.3u                   ; twin of Cf6a
Cf6d g6b  d2a   cap_cmim w=17.3u l=17.3u                   ; twin of Cf6c
Cf7a g7a  d3b   cap_cmim w=15.5u l=15.5u                   ; 0.36 pF, 20 times Cgg of M7
Cf7b g7b  d3a   cap_cmim w=15.5u l=15.5u                   ; twin of Cf7a

* Cascode gate refresh
* The switches are kept weak on purpose. A strong switch ties each gate to the
* 50 kOhm replica node around 2 MHz, inside both reset loops, and costs
* about 10 degrees of common-mode margin. These give a gate a time constant
* of 0.2 to 0.45 us, enough since only leakage and injection drift need
* correcting from one row to the next.
M9n  rst_b ota_rst vss vss sg13_lv_nmos w=0.5u l=0.13u     ; reset inverter, drives four small gates
M9p  rst_b ota_rst vdd vdd sg13_lv_pmos w=1u l=0.13u       ; twice the NMOS
M10a g6a  ota_rst vb6  vss  sg13_lv_nmos w=0.3u l=8u       ; refresh, 0.25 to 0.5 MOhm over the corners, 4 fC of channel charge
M11a g6a  rst_b   vb6  vdd  sg13_lv_pmos w=0.3u l=8u       ; complement, cancels part of the injection
M10b g6b  ota_rst vb6  vss  sg13_lv_nmos w=0.3u l=8u       ; twin of M10a
M11b g6b  rst_b   vb6  vdd  sg13_lv_pmos w=0.3u l=8u       ; twin of M11a
M12a g7a  ota_rst vb7  vss  sg13_lv_nmos w=0.3u l=8u       ; as M10a for the PMOS cascode
M13a g7a  rst_b   vb7  vdd  sg13_lv_pmos w=0.3u l=8u       ; as M11a
M12b g7b  ota_rst vb7  vss  sg13_lv_nmos w=0.3u l=8u       ; twin of M12a
M13b g7b  rst_b   vb7  vdd  sg13_lv_pmos w=0.3u l=8u       ; twin of M13a

* Reset load
* Switched onto the outputs only while ota_rst is high, where the loops run at
* unity feedback without the hold capacitor. The switch sits on the ground
* side so that it has full gate drive; open, it leaves the plate floating.
* In amplify the plate then follows its output down to 0.2 V below ground,
* where the switch conducts backwards. At W = 4 um that leak of 0.18 uA at
* ff, 85 C dragged the output by 2 mV over the amplify phase.
Cda  outn xda   cap_cmim w=38u l=38u                       ; 2.2 pF, keeps both reset margins above 60 degrees
Cdb  outp xdb   cap_cmim w=38u l=38u                       ; twin of Cda
M18a xda  ota_rst vss vss  sg13_lv_nmos w=0.5u l=0.13u     ; 1.6 kOhm, its zero helps both reset margins, and the backward leak is near 20 nA
M18b xdb  ota_rst vss vss  sg13_lv_nmos w=0.5u l=0.13u     ; twin of M18a
