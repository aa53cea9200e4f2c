* ---------------------------------------------------------------------------
* pixel.cir  3T pixel with hard reset
* ---------------------------------------------------------------------------
.cell pixel pd rst_b sel col vddpix vss

M1   pd     rst_b vddpix vddpix sg13_hv_pmos w=0.5u l=0.4u   ; hard reset, settles pd within a few ns at 1.65 V of gate drive
M2   vddpix pd    follow vss    sg13_hv_nmos w=1.5u l=0.5u   ; source follower, under 2 fF of gate load on the 30 fF photodiode
M3   follow sel   col    vss    sg13_hv_nmos w=1.5u l=0.45u  ; row select, as wide as the follower so that it stays in triode with 70 mV across it
