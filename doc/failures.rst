=======================
Design failures met
=======================

Each note gives what failed, its cause and the fix. Figures are from the
schematic unless a note says otherwise.

1. Netlists without kit devices
===============================

Every netlist came out with its kit devices marked IS MISSING and xschem
exited with status 10. The machine's environment sets PDK to another kit,
which the Makefile's conditional assignment kept, so the kit's xschem
set-up stopped before it added its symbol library. The Makefile now
overrides PDK, and the netlist rule fails on any IS MISSING line.

2. Column sink compliance
=========================

With 2 um mirror units and a cascode tap at one tenth of the reference
string, the sink lost 1% of its current at 0.25 V at tt and 0.32 V at
ff_hot, against 0.3 V. The mirror overdrive at 85 C and the tap were too
high. Doubling the unit widths and an eleven-segment string brought the
knee to 0.215 V and 0.267 V (bench pixel_op, schematic).

3. Floating plates at the operating point
=========================================

With every switch open at t = 0 the capacitor plates float, the operating
point is singular, and ngspice silently falls back to a transient operating
point, after which the measures failed. The shifter bench now starts with
its phases high. The channel bench starts from a power-up (uic) with the
rails ramped in 100 ns, because its plates float while rst_n is low.

4. vcm shorted to ground by the COS switches
============================================

The vcm and ground switches of each COS capacitor were driven from one
phase, so on every amp edge both conducted for about 1.4 ns and shorted vcm
to ground. Break-before-make logic now drives the ground switches; the gap
between one switch opening and the other closing is 34 to 340 ps on all
four edges (schematic, tt).

5. Thin-oxide overshoot in the level shifter
============================================

The break-before-make logic first raised the largest transient voltage
across an sg13_lv device to 1.417 V at ff_hot. Two 20 fF capacitors and
resizing brought it to 1.35 V, which is the overshoot of a plain inverter
at a 1.32 V rail with a 100 ps input edge. It is still above 1.32 V in
transient at ff_hot and stays open as the row shifter_thin_oxide.

Two more attempts were run on a copy with the shifter bench at ff_hot.
Doubling C15 and C16 to 40 fF took the kick off the ground-switch nodes
(1.344 V), and the largest stress moved to the amp_b inverter (M1). A
further 20 fF on amp_b brought it to 1.337 V, and the largest stress moved
to the input inverter of the ota_rst shifter. Each step only hands the
overshoot to the next inverter: any inverter on the 1.32 V rail whose input
rises in 100 ps pushes its output above the rail through its gate-drain
capacitance, as the kit's standard cells do too. Neither change was kept,
because neither meets the row and both slow the edges that the
break-before-make logic times.

6. Row driver overshoot
=======================

With only one pixel as load, the gate overlap of the row driver's output
stage kicked rst_b 0.33 V above the pixel rail. A 200 fF wire-load
estimate of the row line brought the overshoot to 36 mV.

7. On-resistance read at one point
==================================

The switch bench read the channel conductances without saving them, so
only the last point of the sweep counted. With the vectors saved, the worst
column-side on-resistance rose from 1.70 kOhm to 1.88 kOhm at tt.

8. Pixels that started below their reset level
==============================================

The channel bench first set each photodiode to the pixel rail with an
initial condition. Under the power-up start the rail was still at 0 V, so
the reset device's junction discharged the photodiode, and the first
signal samples sat 1.3 V below the reset level, far outside the output
span. The bench now resets every pixel through its row driver once the
rails are up.

9. Slow start of the filtered column sink
=========================================

The first noise estimate put the pixel follower and column sink at about
240 uV over two samples, most of it the reference diode's noise mirrored
ten times into the column. A 450 kOhm and 1 pF filter on the mirror gate
brought the line to 150 uV at tt, but the sink then takes about 3 us to
reach its current after power-up, because the 1 uA reference must charge
the filter capacitor. The benches that start from a power-up begin their
first row at 3 us. The pixel line is still above its budget share.

10. Cascode replica latched at ss_cold
======================================

The replica currents of the cascode gate bias came from cmfbn and cmfbp. At
start-up a kick of the folding node through Cff lifted vb7 above vdd while
its sink was starved, so M7 stayed off and the outputs stuck at 0.36 V. The
replica currents now come from long devices gated by the rails.

11. Slow common-mode sense
==========================

The body capacitance of the rhigh averaging resistors sat on the sense
node, so the output common mode was still 35 mV from vcm 1 us after the
rail ramp at ss_cold. A lag capacitor made it worse (379 mV). Each
resistor's body is now tied to its own output. The layout must draw a
shield under each resistor tied to its output for the same reason.

12. Common-mode Miller pole
===========================

M8's gate-drain capacitance sees the large common-mode swing of the PMOS
folding node, which put a pole near 3 MHz in the common-mode loop and left
31 degrees in reset. M8 now runs at twice the density and the cmfbp diode
at twice the current.

13. Common-mode reset margin lost to the refresh switches
=========================================================

Strong refresh switches tied the cascode gates to the 50 kOhm replica node
around 2 MHz, inside both reset loops, and the common-mode margin in reset
was 42 degrees. The switches are now weak (0.25 to 0.5 MOhm), which gives
51 to 54 degrees and still refreshes every gate within one reset phase.

14. First dark row latched
==========================

The first dark row of the channel bench read 38% wrong. M5 (6 uA) was
smaller than the PMOS tail M4 (7.6 uA), so a slewing PMOS pair drove the
NMOS folding nodes to the rail and Cff pushed the PMOS cascode gates above
vdd. M5 now carries more than all of M4's current at every corner.

15. Backward leak of the dummy-load switch
==========================================

The reset dummy load is switched on the ground side. Open, its plate
follows the output to 0.2 V below ground, where the 4 um switch conducted
backwards (0.18 uA at ff_hot) and dragged the output 2 mV during amplify,
so settling took 580 ns. The switch is now 0.5 um wide (about 20 nA).

16. Mirror errors from unequal fingers
======================================

Unequal finger widths mismatched the bias mirrors by 10 to 15%. Every
mirror now uses unit fingers. M1's drain moves against its diode's over the
corners, which leaves about 11 mV of common-mode error after centring.

17. Operating point of the loop and noise decks
===============================================

In the amplify configuration the cascode gates and the sampling plates have
no DC path, and the reset operating point did not converge at ss and 85 C
even without the OTA. The AC decks tie each floating gate to its reset
value with a 1e12 H inductor (open at every analysed frequency), and the
loop and noise decks add a 10 GOhm shunt on every node (rshunt).

18. Noise of the shunt resistors
================================

The amplify and reset .noise decks gave their floating nodes a DC path
through a 10 GOhm shunt on every node. Below about 30 Hz each shunt
delivered its node's whole kT/C, which the time weighting then counted as
low-frequency noise of the circuit. The noise decks now hold each
floating node with a 1e15 H inductor to the node that sets its level, which
is open above 1 Hz and noiseless, and have no shunt.

19. Leakage integrated on the floating nodes
============================================

Without the shunts the amplify deck read 1.13 mV at ff_hot. The shot noise
of gate leakage in M3a and M7a (igs, igd) flowed into the OTA inputs and
the cascode gates, which float in amplify, and .noise integrated it from
1 Hz up, rising as 1/f below 1 MHz. The circuit collects that charge only
from the opening of ota_rst to the hold, so the bench now weights the
leakage generators by 2 (1 - cos 2 pi f 220 ns), which gives the integral
over that window.

20. State of the cascode gates at the reset instant
===================================================

A probe of the summing-node charge alone predicted -0.160 mV at the held
output for a 100 nA current across M2a during reset, against -0.111 mV in
transient. The cascode gates float from the opening of ota_rst and hold,
on Cff, the folding-node voltages of the reset phase; at 0.72 V/pC the M7
gates reach the output a fifth as strongly as the inputs. The reset probe
now adds the charge of every island, weighted by its measured charge gain,
and predicts -0.106 mV. A first transient check disagreed by a factor of
twelve, because the floating sampling plates took different operating
points in the two runs; the check now holds the plates with 1 GOhm.

21. Device totals of the integrated noise plot
==============================================

The per-device totals of ngspice's noise2 plot did not add up to its own
total (0.97 mV against 0.25 mV in the pixel deck), while each generator's
total matched the integral of its density within 0.1%. The device total is
wrong for the kit's compiled (OSDI) models. The bench adds each device's
generators instead and checks its own integral of every device against
them.

22. Induced gate noise above the transit frequency
==================================================

The reset figure at ff_hot was 210 uV over a 20 GHz band, and 128 uV of it
was induced gate noise, mostly of M3a and M3b, whose transit frequency is
near 100 MHz. Below 1 GHz that noise was 39 uV. The kit's PSP model computes that noise
quasi-statically, so it rises without bound above the transit frequency.
The bench counts igig up to 1 GHz and every other generator up to 20 GHz.

23. Input capacitance with the crowbar closed
=============================================

Driven one side at a time in the amplify configuration, the OTA input
read 782 fF at ss_cold instead of about 1060 fF, because the crowbar puts
CS+ in series with CS-. The hold-instant coefficient b now comes from the
island capacitance of the input and the top-plate capacitance.

24. Pixel and sink line over its share
======================================

The line was 213 uV at ff_hot against 80 uV. The mirror's gate filter gave
151 uV: the gate node carries about kT/C of its 1 pF over the two samples
whatever the filter resistor is, unless the corner lies far below
1/(2 pi 260 ns). The rhigh reference string spread the sink current over
5.8 to 17.2 uA, and the 17.2 uA at ff_hot took the knee that the mirror
needed to lower its gm. The filter capacitor is now 3 pF at the same
0.45 us (150 kOhm), the string is rppd at 2.4 uA with a mirror ratio of 4
(7.4 to 12.1 uA over the corners), the mirror runs at a lower gm/Id with a
wider cascode, the select switch is 4.5 um and the follower 3 um. The line
is 123 uV at ff_hot with the knee at 0.269 V. What is left is the mirror's
own noise, bounded by the knee, the column line's resistance and the
follower (Error budget of the channel, section 3.4).

25. Constant-gm reference that did not hold the OTA's gm
========================================================

The first constant-gm reference had its diode at 4u/1u, four times the
current density of the input M2a. The OTA's input gm still fell to 0.66 of
its typical value at ss_cold (bench ota_op, schematic), because the two
devices sat at different inversion levels. With the diode at the input
pair's density (6u/0.3u in 1.5 um units) gm of M2a holds within 0.58 to
0.66 mS over the three corners and four crossings. Shortening the level
shifter tails to the diode's 0.3 um, so that they mirror it exactly, halved
gm at ss_cold again (0.27 mS), because the tails then lose current to
drain-induced barrier lowering at their 0.17 V. The tails keep 1 um.

26. Refresh levels that tracked the saturation voltage
======================================================

Replica diodes at a higher current density than the cascodes put the NMOS
folding node at 0.11 V at ss_cold and 0.25 V at ff_hot, so M5 ran at 10 mV
of margin at ss_cold and M6 at -36 mV at ff_hot (bench ota_op). Both
devices of a folding stack share a fixed window below the output's
extreme, so the level that suits both is the middle of that window, near
0.17 V at every corner. The levels now come from taps referred to vcm.

27. Start-up margin lost to a larger Ca
=======================================

With the averaging resistors on the substrate, a Ca of 0.3 pF per side gave
44.5 mV of common-mode error at ss_cold on the start-up bench against
19.6 mV at 0.1 pF. During the rail ramp the sense node cm lags the outputs
by the resistors' RC times the ramp's slope, and a larger Ca lengthens
that RC. Ca is now 50 fF, which gives 8.1 mV and also raised the
common-mode margin by about 6 degrees.

28. First read wrong after power-up
===================================

After the bias change the first row of the channel bench read -0.327 V in
place of about -0.411 V at tt, while the later rows were right. The rail
ramp couples the NMOS cascode gates below ground through Cff, the refresh
switches drag vb6 down with them, and a replica current of 0.23 uA needed
several microseconds to recharge about 2 pF, so M6 stayed off and the
outputs sat near 0.78 V. The replica now carries half the reference
current (1.8 uA at tt), and M12 returns that current to vss so that it does
not lift the divider tap. The core is settled about 3.3 us after power-up
at ss_cold.

29. Spurious noise of the poly resistors at high frequency
===========================================================

The noise bench stopped on its own consistency check at ss_cold, and at
ff, 85 C, 1.08 V it gave 56 mV. The kit's r3_cmc model of each rhigh
segment of the common-mode sense makes the output density rise by six
orders between 250 MHz and 1 GHz there (from about 1.2 GHz at tt), while
every MOS device keeps falling. The sweeps now end at 1 GHz, where the
induced gate noise of the MOS models stops being physical as well, and the
kit's resistors are counted to 100 MHz, far above the filtering of their
own nodes. Their figure at the three corners moved by less than 0.1 uV.

30. Column still moving at the reset sample
===========================================

With the first row table the column still rose 1.3 to 2.8 mV in the last
20 ns before the reset sample, because the 1.5 um follower settles the
column with a time constant near 54 ns and had only 220 ns after the start
of pix_rst. The signal sample keeps less time (640 ns after row_next is
ample for the falling edge, 0.05 mV at ss_cold), so pix_rst moved to
cycles 15 and 16 with the reset sample still at the end of cycle 29, and
the follower is 3 um wide. The first read after power-up then still moved
0.44 mV at tt and ff_hot, because its sampling plates start from ground and
pull the column down by about 290 mV when samp_sig closes. The channel
bench now reads a dummy row first, as a sensor does after power-up. The
column moves 0.21 mV at tt, 0.35 mV at ss_cold and 0.18 mV at ff_hot
(bench channel, schematic core).

31. Slow tail of the dark read at 85 C
======================================

At 85 C, and most at ff with a 1.08 V core rail, the dark row reaches about
0.5 mV of its final value within 100 ns and then drifts onto it over
several hundred nanoseconds. In amplify the reset-load plates (Cda, Cdb)
float and follow the outputs; the plate of the falling output goes 0.2 V
below ground, where its switch M18 conducts backwards, and at 1.08 V the
PMOS cascode of the high output is in triode as well. Resetting the plates
to vcm instead of ground removed the tail on the schematic (settling at
ff_hot from 147 to 126 ns), but with the switch's source at 0.55 V a lone
NMOS leaves 49 degrees of reset margin at ss_cold. The fix, a transmission
gate to vcm, changes the drawn core and is not built yet; settling at
ff_hot is 166 ns on the extracted core, within its 200 ns, and the 1.08 V
case is listed under row settling_low_supply.

32. PMOS stack at a 1.08 V core rail
====================================

With the core rail at 1.08 V and 85 C the PMOS stack of the high output has
0.34 V between vdd and the output at vcm + 0.2 V. At ff_hot the folding
source M8b takes 0.209 V against a saturation voltage of 0.168 V and the
cascode M7b 0.131 V against 0.150 V, so M7b runs in triode (gain 50.9 dB,
margin -18.8 mV on ota_op). The two saturation voltages and 50 mV for each
device need 0.418 V, about 80 mV more than the rail leaves, so the rows
ota_gain_supply and ota_saturation_supply cannot be met at ff_hot with
1.08 V. Two more attempts were run with ota_op at all three corners.
Doubling M7 lowered its saturation voltage by only a few millivolts and cut
its coupling ratio (50.5 dB, -17.8 mV). Raising the PMOS refresh level
shares the room between M7b and M8b instead: with the tap7 divider at 13.8
and 44.2 um instead of 16.8 and 41.2 um, ff_hot at 1.08 V gives 53.5 dB and
+9.8 mV, but the least margin at ss_cold falls from 28.8 to 1.9 mV and at
tt from 55.7 to 47.7 mV, and note 33 gives its cost in noise. Neither was
kept.

33. Settling tail at a 1.08 V core rail
=======================================

Note 31 put the slow tail at ff_hot with 1.08 V on the floating reset-load
plates. Three attempts with the settling bench at ff_hot showed otherwise.
Returning the plates to vcm through a 2 um NMOS, on the schematic core,
mended the tail at 1.32 V (147 to 126 ns) but not at 1.08 V (360 to
372 ns), and cost reset margin (49.1 degrees differential and 45.9 degrees
common mode at ss_cold). A 1 um by 0.5 um switch to ground, to cut its
backward leak, made both cases worse (620 and 645 ns), because the plate
no longer reset within the row. Raising the PMOS refresh level (note 32)
took the tail away, so the cause at 1.08 V is the PMOS cascode in triode.
On the drawn and extracted core the 14.3 um divider gave 201.5 ns and the
13.8 um divider 192.7 ns at ff_hot with 1.08 V, and 140.3 and 166.2 ns at
ss_cold and tt. The 13.8 um divider, however, moves the PMOS folding node
about 30 mV closer to vdd at 1.32 V as well, where M8 then shields its
cascode less: the noise at ff_hot rose from 299.0 to 307.2 uV, with M7a and
M7b at 74 uV each, and the noise row is the specification's. The divider
is a ratio of vdd - vcm, so it cannot give M7 more room at 1.08 V without
taking it from M8 at 1.32 V. The drawn core keeps the 16.8 um divider, and
the row settling_low_supply was listed with these figures until note 40.

34. Model bench reset with every switch closed
==============================================

The model bench first started its staircase and top-plate runs from an
operating point with ota_rst and every sampling switch closed. At ff_hot
ngspice found no operating point for that state, so the bench stopped
before the model ran. The runs now ramp the rails from zero with uic and
hold the reset for 1.5 us before their first edge, as the channel does at
power-up.

35. Feedback capacitance read from one side
===========================================

The model bench first read CS, CF and COS from the plus side of the network
only. A slip on the minus side alone (a feedback unit drawn at the size of
COS, the planted fault feedback_unit_slip) would then move the transistor
gain by about 8 % and leave the model's gain where it was, so the model
would have disagreed with the circuit instead of following it. The bench
now reads both sides and gives the model the mean CS and the harmonic mean
of the two CF, which is what the mean of the two sides' CS/CF comes to
while the two CS are equal. The bench model was run once at tt, outside CI,
on a copy with the fault's patch: CF read 251.3 fF on the plus side and
215.8 fF on the minus side (harmonic mean 232.2 fF against 251.3 fF
without the slip), the model's gain rose to 2.152 and the transistor read's
to 2.144, so the model followed the slip to within 0.39 %. That is past the
0.3 % of model_agreement: a one-sided model does not hold every term of a
network whose two halves differ, which the drawn network's do not.

36. Noise integrated only to 1 GHz
===========================
The noise row was met at 299.0 uV at ff_hot, 85 C, because the noise bench
ended every .noise sweep at 1 GHz, while the error budget said that only
induced gate noise was cut there. A switch's channel noise into a few
hundred fF is still a few nV/rtHz at 1 GHz, so the cut lost 5 to 15 % of
each kT/C term: the CF shorting switches M17 and M19 read 79.0 and 81.3 uV
to 1 GHz and 91.8 and 94.0 uV to 20 GHz. Two smaller choices leaned the
same way: the output was referred to the column by CS/CF of the netlist
(1.997) where the transistors give 1.986, and devices whose sign at the
two instants was not measured counted as independent. The sweeps now run
to 20 GHz, only igig is dropped above 1 GHz (and the kit's resistors above
100 MHz, where their density rises), and the part dropped is printed for
each configuration. The gain is read by the gain bench's deck at the same
corner, and a device off the test sites takes the worse sign. A closed
top-plate switch on a cap_cmim of about CS now gives 0.996 of kT/C through
the bench's own integration at ff_hot, 85 C (row noise_integration). The
sound figure at ff_hot, 85 C, is 304.8 uV (bench noise run outside CI,
extracted core), and the row is listed until the OTA's current plan
changes.
=======
37. Cascode-gate step and refresh time
======================================

The refresh bench reads the four cascode gates in transient on the
extracted core, through a dark, a full-scale and a dark row. When ota_rst
opens, the gates fall by 39 to 70 mV within 15 ns, against 5 mV for the row
refresh_injection and the 13 mV that the switch sizes alone suggested
(Design review of the channel, finding T3). The
folding nodes fall by as much at the same instant and then ring in common
mode through cycle 31: at tt the gates were 3 mV low 5 ns after the edge,
56 mV low at 15 ns and 45 mV low at 20 ns. With the eight refresh switches
tied on, in a run at tt on a copy of the netlist, the gates fell 16 mV and the
folding nodes 21 mV, so the opening of the refresh switches adds about
40 mV to what the opening of the reset itself moves.

After amplify the gates take 192 to 284 ns to come within 1 mV of their
refreshed level, against 124 ns. They return together with the folding
nodes, which they follow through Cff and which take 163 to 231 ns
themselves. The replica levels vb6 and vb7 are pulled too, because the
closing switches share the gates' displacement with them (at tt they rose
21 and 29 mV within 5 ns of the edge), and take 87 to 172 ns to return. In
1 us rows the next row's first sampling edge comes 140 ns after amplify
ends and kicks the gates by 2 to 3 mV, so the bench stretches its rows to
1.5 us to time the refresh alone.

The figures below are from ``signoff sim`` of the bench refresh (extracted
OTA core, other cells schematic). Each time is the slowest node of its
group over the two amplify phases.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 14 14 14

   * - Corner
     - vdd (V)
     - Gate step (mV)
     - Folding-node step (mV)
     - Gate refresh (ns)
     - Folding nodes (ns)
     - vb6, vb7 (ns)
   * - tt
     - 1.20
     - 56.3
     - 59.4
     - 210.9
     - 176.6
     - 123.3
   * - tt
     - 1.08
     - 47.1
     - 49.2
     - 191.6
     - 162.8
     - 123.3
   * - ss_cold
     - 1.08
     - 38.8
     - 39.1
     - 208.9
     - 230.7
     - 171.5
   * - ff_hot
     - 1.32
     - 70.0
     - 68.1
     - 283.7
     - 229.5
     - 131.2
   * - ff_hot
     - 1.08
     - 46.6
     - 46.4
     - 253.4
     - 201.1
     - 87.0

The refresh switches are unchanged, and the four rows are listed in
signoff/pending.

38. Common-mode cut pins routed past the reset clocks
=====================================================

The averaging node of the common-mode sense was split into cm_sense and
cm_input, two ports of the drawn core that the channel joins, so that the
common-mode loop can be cut on the extracted core. Both halves were first
run on Metal3 to the right edge of the cell, past the ota_rst and rst_b
wiring, which raised the coupling from ota_rst into the node from 0.17 to
0.44 fF. Settling at tt went from 150.9 to 152.7 ns and at 1.08 V from
167.8 to 172.2 ns; with that coupling set back to its old value in a copy
of the extracted netlist, settling at 1.08 V returned to 167.7 ns. The two
pins are now labels side by side where the gate track of cm_input crosses
under the cm_sense trunk, inside the cell, and the extracted capacitances
and the settling, start-up and loop figures at tt match those before the
split (signoff sim at tt, extracted core).

39. Model bench stalled at ss_cold
==================================

After the common-mode cut ports were added, the model bench's hold-charge
deck found no operating point at ss_cold: ngspice reported a singular
matrix at a node of the rhigh sense strings, failed every stepping method
and ran its transient operating point until the bench's 30 minutes were
up, so model_agreement gave no value in the CI run of commit f2e31f6. The
deck now puts a 1e12 Ohm shunt on every node, which moves a 1 pF hold by
less than 1e-7 of its level over the 60 ns that it reads. Run outside CI
with signoff sim, the bench then took about 6 minutes a corner and gave
model_agreement 0.062 % at ss_cold and 0.063 % at ff_hot.

40. Settling at 1.08 V taken on the power-up row
================================================

The row settling_low_supply was listed at 335.7 ns at ff_hot with a 1.08 V
core rail, and notes 31 and 33 looked for the cause in the reset-load
plates and the PMOS cascode. The figure came from the first amplify phase
of the settling bench, which was the first row after power-up. Its hold
capacitors start discharged, and section 9 of the datasheet makes that row
a dummy. A steady read at that corner settles within 200 ns. The bench now
reads a dummy row before its dark and full-scale rows and weighs only
those two. Run with ``signoff sim settling --corner ff_hot --at vdd=1.08``
on the extracted core, the dark row settles in 191.3 ns and the
full-scale row in 195.4 ns, so the row is met with under 3% in hand. The
crossing runs (Crossings of the ranges, section 3) were taken with the old
bench and have not been repeated.

41. Held nodes adrift after an idle
===================================

In idle the sequencer held only ota_rst high, so both held nodes floated
for as long as the idle lasted, and the differential clear of cycle 31 set
no common mode. The n-wells of the sg13_hv PMOS switches M2, M4 and M6 sit
on vddpix and leak into the held nodes. An operating point of sample_hold
alone, its inputs and held nodes at 0.55 V and both phases low, gave
4.97 pA into each held node at ff_hot, 0.47 pA at tt and 85 C and
0.033 pA at tt and 27 C. On 1 pF that lifts the common mode by 0.25 V in
about 50 ms at ff_hot and in about 8 s at tt and 27 C (computed from the
leakage, not run as a transient). When hold_track closed in the next row,
that charge reached the OTA outputs as a common-mode step, the floating
cascode gates followed the folding nodes, and the row read far off. No
bench had left the sequencer idle for long or started a row with the held
nodes off vcm.

The bench idle reads a dummy row, idles for 2 us, lifts both held nodes
to 1.2 V through two kit switches in the first 22 cycles of the idle, and
then reads a dark and a full-scale row, with the sequencer in d_cosim.
On the old design (``signoff sim`` of that bench, extracted core) the two
rows read 50.7% (tt), 50.4% (ss_cold) and 50.8% (ff_hot) of the 0.8 V
span off, against 2%.

A first plan tied each held node to vcm in the clear cycle of every row.
Its review found that the clear would close on the edge at which ota_rst
opens, so a held node at 1.2 V would pull vcm up by about 140 mV while the
summing nodes still settle, an estimated 4 to 4.6% of the span at each
corner. It also found that a lift inside the resumed row tests no idle,
and that the testbench's parked vector was one bit too wide. The design
now parks instead: in idle the sequencer's count runs on to cycle 31 and
stops there with hold_rst high, as it does from reset, and sample_hold
ties each held node to vcm through a transmission gate (M7 to M10) only
while ota_rst and hold_rst are both high, which no row does. The clear of
cycle 31 stays differential, so vcm carries no charge during a row. The
last row before an idle stays held for 39 cycles, as any row does. With the
change the bench reads 1.11% (tt), 0.94% (ss_cold) and 1.38% (ff_hot),
and the held common mode is back at 0.536 to 0.542 V by cycle 30 of the
first row after the idle. With the park gates each held node takes 7.5 pA
of well leakage at ff_hot, which moves a held level by about 6 uV over the
780 ns that a row holds it.
