* ---------------------------------------------------------------------------
* pixel.cir  3T pixel with hard reset
* ---------------------------------------------------------------------------
.cell pixel pd rst_b sel col vddpix vss

M1   pd     rst_b vddpix vddpix sg13_hv_pmos w=0.5u l=0.4u   ; hard reset, settles pd within a few ns at 1.65 V of gate drive
M2   vddpix pd    follow vss    sg13_hv_nmos w=3u l=0.5u     ; source follower, 2 fF of gate load on the 30 fF photodiode; wider lowers its noise and the column's impedance
M3   follow sel   col    vss    sg13_hv_nmos w=4.5u l=0.45u  ; row select, 5 kOhm at tt with 40 mV across it, half of what 1.5 um gave
