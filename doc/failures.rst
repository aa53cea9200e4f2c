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
