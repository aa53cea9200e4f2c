* ---------------------------------------------------------------------------
* level_shifter.cir  core-rail logic to pixel-rail gate drive
* ---------------------------------------------------------------------------
.cell level_shifter in out out_b vdd vddpix vss

* Input inverter
M1   in_b in   vss vss  sg13_lv_nmos w=0.5u l=0.13u        ; drives the 13 fF gate of M4
M2   in_b in   vdd vdd  sg13_lv_pmos w=1u l=0.13u          ; twice the NMOS for a mid-rail threshold

* Ratioed latch
M3   node_a in   vss vss  sg13_hv_nmos w=6u l=0.45u ng=2    ; with only vdd on its gate it still carries 7.5 times the current of M5 at ss, -40 C, 1.08 V against 3.63 V
M4   node_b in_b vss vss  sg13_hv_nmos w=6u l=0.45u ng=2    ; mirror of M3
M5   node_a node_b vddpix vddpix sg13_hv_pmos w=0.3u l=1.5u ; weak pull-up, long so that the pull-down wins at the worst rail pair
M6   node_b node_a vddpix vddpix sg13_hv_pmos w=0.3u l=1.5u ; mirror of M5

* Output inverters
M7   out   node_a vss vss       sg13_hv_nmos w=1u l=0.45u   ; drives the heaviest load, the switch gates of the amp phase, within 0.3 ns
M8   out   node_a vddpix vddpix sg13_hv_pmos w=2u l=0.4u    ; PMOS twice the NMOS for a balanced edge
M9   out_b node_b vss vss       sg13_hv_nmos w=1u l=0.45u   ; mirror of M7
M10  out_b node_b vddpix vddpix sg13_hv_pmos w=2u l=0.4u    ; mirror of M8
