* ---------------------------------------------------------------------------
* sample_hold.cir  differential track and hold on 1 pF
* ---------------------------------------------------------------------------
.cell sample_hold in_p in_n hold_p hold_n hold_track hold_rst vdd vddpix vss

* Gate drive
X1   hold_track track_on track_off vdd vddpix vss level_shifter   ; track phase at pixel-rail swing
X2   hold_rst   clear_on clear_off vdd vddpix vss level_shifter   ; clear phase at pixel-rail swing

* Track switches
M1   in_p   track_on  hold_p vss    sg13_hv_nmos w=1u l=0.45u     ; at most 2.5 kOhm, so 1 pF tracks at 2.5 ns inside the 20 ns loop, and small for low injection
M2   in_p   track_off hold_p vddpix sg13_hv_pmos w=0.5u l=0.4u    ; complement, nearly off near vcm with its body at vddpix
M3   in_n   track_on  hold_n vss    sg13_hv_nmos w=1u l=0.45u     ; mirror of M1
M4   in_n   track_off hold_n vddpix sg13_hv_pmos w=0.5u l=0.4u    ; mirror of M2

* Clear switch
M5   hold_p clear_on  hold_n vss    sg13_hv_nmos w=2u l=0.45u   ; equalises the pair well within its single 20 ns cycle, injection lands equally on both sides
M6   hold_p clear_off hold_n vddpix sg13_hv_pmos w=0.5u l=0.4u  ; complement

* Hold capacitors
C1   hold_p vss cap_cmim w=25.8u l=25.8u                        ; 1 pF
C2   hold_n vss cap_cmim w=25.8u l=25.8u                        ; 1 pF

* Wire-load estimates
CW1  track_on  vss cparasitic C=3f                              ; wire-load estimate, gate line
CW2  track_off vss cparasitic C=3f                              ; wire-load estimate, gate line
