* ---------------------------------------------------------------------------
* ota_bias.cir  constant-gm reference and cascode refresh levels
* ---------------------------------------------------------------------------
.cell ota_bias vcm vbn vb6 vb7 vdd vss

* Constant-gm reference
M1   vbn  vbn  vss  vss  sg13_lv_nmos w=6u l=0.3u ng=4    ; reference diode at the current density of the input M2a, so that the two share gm over the corners
M2   vbp  vbn  src  vss  sg13_lv_nmos w=24u l=0.3u ng=16  ; four units of M1, so gm of M1 is set by Rs alone
R1   src  vss  vss  rppd w=1u l=60u                       ; Rs, 15 kOhm for 3.6 uA at tt; rppd drifts far less than rhigh with temperature
M3   vbp  vbp  vdd  vdd  sg13_lv_pmos w=2u l=2u ng=4      ; mirror diode, long for output resistance
M4   vbn  vbp  vdd  vdd  sg13_lv_pmos w=2u l=2u ng=4      ; mirror output, twin of M3

* Start-up
M5   vbp  kick vss  vss  sg13_lv_nmos w=0.3u l=1u         ; pulls vbp down while the reference is off
M6   kick vss  vdd  vdd  sg13_lv_pmos w=0.15u l=20u       ; tens of nA, so that M7 wins once vbn is up
M7   kick vbn  vss  vss  sg13_lv_nmos w=4u l=0.5u         ; releases the kick above about 0.2 V on vbn

* Folding node levels
* Each folding node is best placed midway between its rail and the output's
* extreme, vcm - 0.2 V or vcm + 0.2 V, so that the folding source and the
* cascode share the window. The taps are referred to vcm, not to the rails,
* and the two dividers draw from vcm in opposite directions.
R2   vcm   tap6  vss rhigh w=0.5u l=43.3u                 ; tap6 near 0.17 V
R3   tap6  vss   vss rhigh w=0.5u l=18u                   ; lower leg of the tap6 divider
R4   vdd   tap7  vss rhigh w=0.5u l=16.8u                 ; with the replica current of M11, tap7 sits near 0.36 of vdd - vcm below vdd
R5   tap7  vcm   vss rhigh w=0.5u l=41.2u                 ; lower leg of the tap7 divider

* NMOS cascode level
* M12 returns the replica current to vss, so that it does not lift tap6.
* The replica current is large for a start-up hazard: the rail ramp couples
* the cascode gates below ground through Cff, the refresh switches drag vb6
* with them, and M6 stays off until vb6 has recharged the gates.
M8   vb6  vbp  vdd  vdd  sg13_lv_pmos w=1u l=2u ng=2      ; two units of M3, half the reference current
M9   vb6  vb6  tap6 vss  sg13_lv_nmos w=4u l=1u ng=2      ; two fingers of M6 near its current density, so vb6 - VGS6 = tap6
M12  tap6 vbn  vss  vss  sg13_lv_nmos w=3u l=0.3u ng=2    ; two units of M1, sinks what M8 sources

* PMOS cascode level
M10  vb7  vbn  vss  vss  sg13_lv_nmos w=1.5u l=0.3u       ; one unit of M1
M11  vb7  vb7  tap7 vdd  sg13_lv_pmos w=2u l=0.3u         ; M7 at its current density, so vb7 + VSG7 = tap7
