* ---------------------------------------------------------------------------
* cmfb.cir  output common-mode sense and level shifters
* ---------------------------------------------------------------------------
.cell cmfb outp outn vcm cmfbn cmfbp vdd vss

* Averaging
* Each resistor's body is the output it hangs from, so that its distributed
* capacitance bootstraps instead of loading cm. Tied to vss, more than half
* of a common-mode step reaches cm only through 2.5 MOhm, and 1 us after the
* rail ramp the output common mode is 22 mV off at ss, -40 C instead of
* 11 mV. The layout must give each resistor a shield tied to that output.
R1   outp cm    outp rhigh w=0.5u l=1700u                  ; 5 MOhm; each still takes about 1 dB off the gain, larger costs area
R2   outn cm    outn rhigh w=0.5u l=1700u                  ; twin of R1
C1   cm   outp  cap_cmim w=8u l=8u                         ; Ca, 0.1 pF; with the bootstrapped resistor halves, three quarters of a fast step reach cm
C2   cm   outn  cap_cmim w=8u l=8u                         ; twin of C1

* Reference
R3   vdd  vbn   vss  rppd w=0.5u l=420u                    ; 0.22 MOhm for 4 uA; rppd drifts far less than rhigh with corner and temperature
M1   vbn  vbn   vss  vss  sg13_lv_nmos w=4u l=1u           ; reference diode

* Up shifter, cmfbp rises with the output common mode
M2   su   vbn   vss  vss  sg13_lv_nmos w=16u l=1u ng=4     ; 16 uA tail, so that the cmfbp diode can drive the Miller load of M8
M3   xu   cm    su   vss  sg13_lv_nmos w=4u l=1u           ; sense input, moderate inversion for a moderate loop gain
M4   cmfbp vcm  su   vss  sg13_lv_nmos w=4u l=1u           ; reference input
M5   xu   xu    vdd  vdd  sg13_lv_pmos w=12u l=0.3u ng=4   ; load, twin of M6 so that both drains sit alike
M6   cmfbp cmfbp vdd vdd  sg13_lv_pmos w=12u l=0.3u ng=4   ; cmfbp diode, 3 um fingers as M4 and M8 of the amplifier

* Down shifter, cmfbn rises with the output common mode
M7   sd   vbn   vss  vss  sg13_lv_nmos w=8u l=1u ng=2      ; 8 uA tail
M8   xd   cm    sd   vss  sg13_lv_nmos w=12u l=1u          ; sense input
M9   yd   vcm   sd   vss  sg13_lv_nmos w=12u l=1u          ; reference input
M10  xd   xd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u         ; load
M11  yd   yd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u         ; load, twin of M10
M12  cmfbn xd   vdd  vdd  sg13_lv_pmos w=3u l=0.5u         ; mirror, 0.75 of M10, centres the output common mode over the corners
M13  cmfbn cmfbn vss vss  sg13_lv_nmos w=8u l=0.5u ng=4    ; cmfbn diode, 2 um fingers as M1 and M5 of the amplifier

* Wire-load estimates
CW1  cm   vss   cparasitic C=3f                            ; wire-load estimate, sense node
