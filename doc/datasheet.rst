=======================================
etacolumnreadout column readout channel
=======================================

1. Description
==============

The channel reads one column of a scintillator-covered 3T pixel array on
IHP SG13G2 and delivers a differential voltage at a gain of 2.00 for the
column ADC that follows. The selected pixel's signal level is sampled on
CS+, the pixel is reset through its sg13_hv PMOS, and its reset level is
sampled on CS-. During the amplify phase the two column-side plates are
joined, so the difference of the samples moves onto the feedback capacitors
of a fully differential OTA at a gain of CS/CF = 2. A pair of COS
capacitors shifts the output range, so a dark read lands near -0.4 V and a
full-scale read near +0.4 V differential. The sample-and-hold tracks the
OTA during the amplify phase and holds the result on 1 pF per side, and
ties both held nodes to vcm while the channel idles.

The OTA is an inverter-based folded cascode on sg13_lv whose cascode gates
are driven in feedforward from the opposite half's folding nodes (the
published circuit, CMOS Fully Differential Feedforward-Regulated Folded
Cascode Amplifier, section 3.1). Each cascode gate is coupled through a
cap_cmim capacitor and its DC level is refreshed from a replica while the
OTA is in reset, which widens the output window beyond that of the direct
connection. Its bias comes from the common-mode feedback, whose level
shifters compare the averaged output with vcm, and a constant-gm reference
sets the cascode levels.

The blocks of the channel are shown below. The pixel, the column line and
the row driver belong to the array and are supplied by the benches.

.. code-block:: text

     vddpix                                      vdd (core)
       |                                           |
    pd-[pixel]--col--+--[cr_network]--inp/inn--[ota_core]--outp/outn--[sample_hold]--hold_p/hold_n
       rst_b sel     |   CS, CF, COS      ^      ota, cmfb,    |           1 pF each
                [column_sink]             |      ota_bias      |
                   10 uA                  +------- CF ---------+
                                phases (1.2 V, shifted to vddpix inside the cells)
               clk 50 MHz, row_start --[sequencer]-- row_next, pix_rst to the row driver

2. Pins
=======

The channel subcircuit ``channel`` (spice/channel.spice) has the pins below.
Phases are core-rail logic levels, active high.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Type
     - Function
   * - col
     - analog in
     - Column line, channel end
   * - vcm
     - analog in
     - Common-mode reference, 0.55 V
   * - hold_p, hold_n
     - analog out
     - Held differential output, 1 pF per side
   * - ota_rst
     - logic in
     - OTA in unity-gain reset, CF shorted, cascode gates refreshed
   * - samp_sig_top, samp_sig
     - logic in
     - CS+ top plate to vcm, CS+ bottom plate to col
   * - samp_rst_top, samp_rst
     - logic in
     - CS- top plate to vcm, CS- bottom plate to col
   * - amp
     - logic in
     - CS to the OTA, crowbar, COS switched
   * - hold_track, hold_rst
     - logic in
     - Hold tracks the OTA. Hold capacitors shorted, and both tied to vcm
       while ota_rst is high as well
   * - vdd
     - supply
     - Core rail, 1.08 to 1.32 V
   * - vddpix
     - supply
     - Pixel rail, 2.97 to 3.63 V
   * - vss
     - supply
     - Ground

3. Operating conditions
=======================

The characteristics of section 5 are taken over the ranges below; the rows
marked missed there, and section 9, say where the channel falls short.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Core rail vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Pixel rail vddpix
     - 2.97
     - 3.30
     - 3.63
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Common-mode reference vcm
     -
     - 0.55
     -
     - V
   * - Column full scale (reset minus signal)
     -
     - 400
     -
     - mV

Note that sg13_hv devices see up to 3.63 V at the top of the pixel rail
range, 10% above the kit's stated 3.3 V maximum. A saturated photodiode puts
the whole rail across the pixel's source follower, so this cannot be
designed out. The channel's own drivers add no higher stress.

4. Row timing
=============

A row lasts 50 cycles of the 50 MHz clock. The sequencer counts cycles from
the row_start pulse (cycle 0) and asserts each phase during the cycles
below. Without a row_start it waits in an idle state with ota_rst high. The
count runs on in idle to cycle 31 and parks there with hold_rst high as
well, so the last row is held as long as any other, and sample_hold then
ties both held nodes to vcm for as long as the idle lasts. Reset enters the
parked state. A row_start restarts the count at any cycle: a sample in
progress is then dropped, both of its switches opening on the same edge,
and taken again in the new row. Every phase is a flop on the clock, and no
two phases that short a node to two levels are high in the same cycle; the
sequencer's self-checking bench checks both, with the real-number model on
its phases.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Phase
     - Cycles
     - Use
   * - ota_rst
     - 0 to 30, 44 to 49
     - OTA reset
   * - samp_sig_top
     - 1 to 12
     - CS+ top plate to vcm
   * - samp_sig
     - 1 to 13
     - CS+ bottom plate to col
   * - pix_rst
     - 15 to 16
     - Pixel reset
   * - samp_rst_top
     - 15 to 29
     - CS- top plate to vcm
   * - samp_rst
     - 15 to 30
     - CS- bottom plate to col
   * - row_next
     - 31
     - Row select moves on
   * - hold_rst
     - 31, and parked idle
     - Hold capacitors shorted, and with ota_rst (parked idle) tied to vcm
   * - amp
     - 32 to 42
     - Amplify
   * - hold_track
     - 32 to 41
     - Hold tracks, opens 200 ns after amp starts

5. Electrical characteristics
=============================

The figures below come from ngspice at the three corners of the
specification: tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 2.97 V, -40 C,
worst-case passives) and ff_hot (1.32 V, 3.63 V, 85 C, best-case passives).
Rows that run at other rails or temperatures take the worst of those runs
in each corner's column, and the Worst column is the worst of the three
corners. "Extracted OTA core, other cells schematic" means that the drawn
OTA core was simulated from its extracted netlist while the other cells of
the bench were simulated as schematics. The OTA's saturation rows and the
equations rows read the operating point of its devices on replicas, kit
devices of the schematic's size whose terminals copy the device's nets in
the extracted core. The replicas load nothing, so they take the drawn
devices' bias, without the layout's junction areas and finger split. The
common-mode loop rows cut the loop between the two halves of the averaging
node (cm_sense and cm_input). That cut breaks every path through the sense,
while the path from the outputs through CF, or through the reset switches,
into the input pairs stays closed. Runs of signoff sim cmloop on the
extracted core read 2.2 to 4.0 degrees more in amplify and 5.0 to 7.6
degrees more in reset with this cut than with the cut at the amplifier
drains of commit e4fca2e, which broke every path. The noise is an estimate from .noise
and the sampled kT/C of the channel's capacitors, because ngspice has no
periodic noise analysis. Every generator is integrated to 20 GHz except
the models' induced gate noise, which is cut at 1 GHz, and the figure is
referred to the column by the transistor gain at the same corner.

.. characteristics start

The table below was written by tools/datasheet.py from the figures that the CI run (.ci/run, make check, signoff run signoff/channel.toml) on a clean clone of commit 7b72d70 left in build/signoff/channel/spec/values.csv. Each corner's column is the worst over the temperatures and rails that the row runs at that corner. A row marked missed is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 6 18

   * - Characteristic
     - Limit
     - Typical (tt)
     - ss_cold
     - ff_hot
     - Worst
     - Unit
     - Simulated on
   * - Whole channel reads three rows
     - at most 2
     - 1.112
     - 0.9374
     - 1.379
     - 1.379
     - %
     - extracted OTA core, other cells schematic
   * - Double-sampled gain error, 400 mV column step
     - at most 2
     - 0.6208
     - 0.6076
     - 0.8353
     - 0.8353
     - %
     - extracted OTA core, other cells schematic
   * - Double-sampled gain error, 400 mV column step, core rail at 1.08 V
     - at most 2
     - 0.7381
     - 0.5987
     - 1.175
     - 1.175
     - %
     - extracted OTA core, other cells schematic
   * - First two rows after an idle that lifted the held nodes to 1.2 V, read error over the 0.8 V span
     - at most 2
     - 1.11
     - 0.9395
     - 1.383
     - 1.383
     - %
     - extracted OTA core, other cells schematic
   * - Settling to 0.1 % of the final output after the amplify edge
     - at most 200
     - 152.6
     - 138.3
     - 166.3
     - 166.3
     - ns
     - extracted OTA core, other cells schematic
   * - Settling to 0.1 % after the amplify edge with the core rail at 1.08 V
     - at most 200
     - 170.2
     - 138.3
     - 195.4
     - 195.4
     - ns
     - extracted OTA core, other cells schematic
   * - Differential loop phase margin, outputs at vcm and at both extremes, -40 and 85 C
     - at least 60
     - 95.51
     - 97.45
     - 93.9
     - 93.9
     - deg
     - extracted OTA core, other cells schematic
   * - Differential loop crossover in amplify, outputs at vcm and at both extremes, -40 and 85 C
     - at least 8.5
     - 12.98
     - 10.53
     - 15.66
     - 10.53
     - MHz
     - extracted OTA core, other cells schematic
   * - Differential loop phase margin in the reset configuration, -40 and 85 C
     - at least 45
     - 104.3
     - 109.2
     - 100.5
     - 100.5
     - deg
     - extracted OTA core, other cells schematic
   * - Common-mode loop phase margin, outputs at vcm and at both extremes, -40 and 85 C
     - at least 45
     - 52.62
     - 59.83
     - 48.82
     - 48.82
     - deg
     - extracted OTA core, other cells schematic
   * - Common-mode loop phase margin in the reset configuration, -40 and 85 C
     - at least 45
     - 71.82
     - 81.09
     - 66.83
     - 66.83
     - deg
     - extracted OTA core, other cells schematic
   * - Output common mode 1 us after a 10 us rail ramp
     - at most 20
     - 1.963
     - 14.39
     - 8.475
     - 14.39
     - mV
     - extracted OTA core, other cells schematic
   * - Column-referred noise at 85 C, .noise plus sampled kT/C (missed)
     - at most 300
     - 290.9
     - 247.5
     - 304.8
     - 304.8
     - uV
     - extracted OTA core, other cells schematic
   * - Power from both rails
     - at most 250
     - 183.3
     - 
     - 
     - 183.3
     - uW
     - extracted OTA core, other cells schematic
   * - Model gain against transistor gain
     - at most 0.3
     - 0.0611
     - 0.07669
     - 0.05742
     - 0.07669
     - %
     - model against a transistor read, extracted OTA core
   * - INL over full swing, share of full scale
     - at most 0.1
     - 0.01797
     - 0.02289
     - 0.05914
     - 0.05914
     - %
     - model, parameters from the extracted OTA core
   * - Column-to-column gain mismatch, sigma over mean
     - at most 0.002
     - 0.0006434
     - 
     - 
     - 0.0006434
     - ratio
     - extracted OTA core, other cells schematic
   * - OTA differential DC gain, outputs at vcm plus and minus 0.2 V (missed)
     - at least 60
     - 59.56
     - 58.52
     - 58.79
     - 58.52
     - dB
     - extracted OTA core
   * - Least VDS - VDsat of M5 to M8, outputs at vcm plus and minus 0.2 V (missed)
     - at least 50
     - 55.64
     - 28.93
     - 17.45
     - 17.45
     - mV
     - extracted OTA core
   * - OTA differential DC gain, outputs at vcm plus and minus 0.2 V, vdd 1.08 and 1.32 V (missed)
     - at least 60
     - 55.58
     - 58.52
     - 50.96
     - 50.96
     - dB
     - extracted OTA core
   * - Least VDS - VDsat of M5 to M8, outputs at vcm plus and minus 0.2 V, vdd 1.08 and 1.32 V (missed)
     - at least 50
     - 16.62
     - 28.93
     - -18.94
     - -18.94
     - mV
     - extracted OTA core
   * - Column at full scale with the hard reset
     - at least 1.2
     - 1.71
     - 1.388
     - 2.031
     - 1.388
     - V
     - schematic
   * - Column voltage at which the sink current falls by 1%
     - at most 0.3
     - 0.2286
     - 0.1914
     - 0.2686
     - 0.2686
     - V
     - schematic
   * - Column movement in the last 20 ns before each sampling edge
     - at most 0.4
     - 0.207
     - 0.286
     - 0.181
     - 0.286
     - mV
     - extracted OTA core, other cells schematic
   * - Worst R_on C of a switch near vcm over a tenth of its phase, 0.3 to 0.8 V
     - at most 1
     - 0.4637
     - 0.4234
     - 0.4796
     - 0.4796
     - 
     - schematic
   * - Level shifter delay, pixel rail at both ends of its range
     - at most 5
     - 1.753
     - 1.649
     - 1.86
     - 1.86
     - ns
     - schematic
   * - Largest voltage across an sg13_lv device of the level shifter in transient (missed)
     - at most 1.32
     - 1.239
     - 1.165
     - 1.351
     - 1.351
     - V
     - schematic
   * - Largest cascode-gate step from the end of the refresh to 15 ns after ota_rst opens (missed)
     - at most 5
     - 56.52
     - 38.99
     - 70.05
     - 70.05
     - mV
     - extracted OTA core, other cells schematic
   * - Time for every cascode gate to come within 1 mV of its refreshed level after amplify (missed)
     - at most 124
     - 209.5
     - 208.4
     - 282
     - 282
     - ns
     - extracted OTA core, other cells schematic

.. characteristics end

6. Noise
========

The channel's noise is referred to the column line and excludes the
photodiode's reset noise. It has three parts: the kT/C of the two samples
on CS, the pixel's source follower and the column sink with the line
between them, each sampled at the two sampling instants, and the OTA with
its switches and the hold, whose sources reach the held output at the end
of reset and at the opening of the hold. The transfers and weights are
derived in the error budget of the channel, section 3. The figures below
are from the noise bench at 85 C in the run named in section 5.

.. noise start

The table below was written by tools/datasheet.py from the command logs of the bench noise at 85 C (uV rms, referred to the column) in the CI run (.ci/run, make check, signoff run signoff/channel.toml) on a clean clone of commit 7b72d70.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - kT/C of the two samples on CS
     - 141.2
     - 134.9
     - 148.8
   * - Pixel, column line and sink, two samples
     - 114.4
     - 104.7
     - 125.5
   * - OTA, network switches and hold, reset and hold instants
     - 227.1
     - 179.2
     - 234.6
   * - Total (row noise, at most 300)
     - 290.9
     - 247.5
     - 304.8

.. noise end

The largest single sources are the CF shorting switches of the network
(M17 and M19), whose kT/C is left on the OTA's input nodes when ota_rst
opens, the PMOS folding sources M8a and M8b, the NMOS input devices M2a and
M2b, and the column sink's cascode M3. The spectra and the largest
weighted contributions at typical are shown in section 10.

7. Real-number model
====================

``model/channel_model.sv`` is a SystemVerilog real-number model of the
channel, driven by the sequencer's phases and a real column voltage. It
reads as its equations:

- Sampling: at the falling edge of each _top phase the top plate keeps
  CS (vcm - col) plus the switch charge q0 + q1 col.
- Reset: each OTA input is tied to the opposite output, so the reset output
  solves out + vin(out) = 0, with vin(out) the offset plus the integral of
  1/A(out); the summing node keeps the charge that this leaves on CF, COS
  and the OTA's input capacitance.
- Amplify: the output solves the charge balance of the summing node,
  (CF + Cfeed - Ccross) out + Ctot vin(out) + COS vcm = Q, by Newton's
  method, with A(out) the gain table of the OTA against its differential
  output, so the finite gain depends on the swing.
- Settling: slewing at the core's current over its load while the linear
  step would ask for more, then the step response of a two-pole loop with
  the measured crossover and phase margin.
- Hold: the output is tracked and, when hold_track falls, held with the
  switch charge q0 + q1 v + q2 v^2 of each side over the hold capacitor.

Each parameter comes from a block simulation at the same corner in the same
run of the bench model (``readout/model_bench.py``), on the netlists that
sign-off gives it, the extracted OTA core among them: CS, CF, COS and the
hold capacitor from the netlist's capacitors (both sides read, the
harmonic mean of the two CF), the OTA's input capacitance and its couplings
to the outputs from an .ac run of the core, the parasitic capacitance of
the summing node from an .ac run of the network, the gain table from a
staircase of charge steps through the amplify network released from reset
(21 outputs from -0.5 to +0.5 V), crossover and margin from the loop
network (benches/loop.sp), the slew rate from the core's supply current,
and the switch charges from transient runs of the top-plate switches at two
column levels and of the hold switch at five output levels. The bench then
runs one transistor read of a dark and a 400 mV row itself, which none of
the parameters is taken from, and compares the two gains
(row model_agreement). The INL is taken over 23 model reads with column
steps from 0 to 440 mV (row inl).

.. model start

The table below was written by tools/datasheet.py from the command logs of the bench model in the CI run (.ci/run, make check, signoff run signoff/channel.toml) on a clean clone of commit 7b72d70.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - CS, fF
     - 502.7
     - 552.2
     - 453.1
   * - CF, fF
     - 251.3
     - 276.1
     - 226.5
   * - COS, fF
     - 90.17
     - 99.04
     - 81.29
   * - OTA input capacitance, fF
     - 173.6
     - 163.6
     - 209.9
   * - Hold capacitor, fF
     - 1023
     - 1124
     - 920.9
   * - OTA gain at about +25 mV differential output
     - 1049
     - 1110
     - 846.3
   * - Loop crossover, MHz
     - 15.51
     - 16.37
     - 15.67
   * - Loop phase margin, deg
     - 96.22
     - 97.45
     - 95.48
   * - Slew rate, V/us
     - 88.41
     - 76.48
     - 110.6
   * - Gain, transistor read
     - 1.989
     - 1.989
     - 1.985
   * - Gain, model
     - 1.99
     - 1.99
     - 1.986
   * - Model against transistor gain, % (row model_agreement, at most 0.3)
     - 0.0611
     - 0.07669
     - 0.05742
   * - INL of the model, % of full scale (row inl, at most 0.1)
     - 0.01797
     - 0.02289
     - 0.05914

.. model end

8. Area and layout
==================

The OTA core is drawn in Magic by one script (``layout/ota_core.tcl``,
``make layout``) as a strip 39.6 um wide and 405 um long, the width of the
channel's 40 um strip. It passes the kit's DRC deck and LVS in
``signoff run signoff/ota_core.toml``, which also measures the area below.
The input pairs are common-centroid quads with dummies, the folding sources
are interdigitated, the coupling capacitors are mirrored about the centre
line, and the two averaging resistors are one interleaved array of 100
rhigh segments. The averaging node leaves the core as two pins side by side
on Metal3 at its edge, cm_sense (the resistors and C1, C2) and cm_input
(the sense inputs of the level shifters). The channel joins them, and the
cmloop bench cuts the common-mode loop between them. The other blocks are
not drawn yet. Their areas are estimates: the sum of their capacitor
plates, resistor bodies and transistor footprints from the netlists, scaled
by the ratio of the drawn core's area to the same sum for the core (0.73).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um2)
     - Source
   * - ota_core
     - 16055
     - Drawn, LVS check of ``signoff/ota_core.toml``
   * - column_sink
     - 5900
     - Estimate (3 pF filter, 2 mm of rppd)
   * - cr_network with its six level shifters
     - 1200
     - Estimate
   * - sample_hold with its three level shifters
     - 1200
     - Estimate
   * - Channel
     - 24400
     - About 610 um of the 40 um strip

The drawn core is shown below (``make layout-image``), with its long axis
horizontal: the array of averaging resistors at the left, the device rows
in the middle, and the coupling and reset-load capacitors at the right.

.. image:: ota_core_layout.png

9. Limits of use
================

The pixel's sg13_hv devices see up to 3.63 V at the top of the pixel rail
range, 10% above the kit's stated 3.3 V maximum. A saturated photodiode
puts the whole rail across the source follower, so this exposure cannot be
designed out, and the lifetime at 3.63 V must be taken from the kit's
reliability data before the rail is run there. The channel's own drivers
add no higher stress: the HV PMOS gates swing between vddpix and vdd.

No sg13_lv device sees more than 1.32 V between two terminals once a level
has settled. In transient, at ff_hot, the inverters of the break-before-make
logic and the level shifters' inputs overshoot the 1.32 V rail by up to
30 mV when their input rises in 100 ps (row shifter_thin_oxide, missed).

With the core rail at 1.08 V the OTA's PMOS stack has about 0.34 V above
the high output at 85 C, so its cascode M7 runs in triode at ff_hot and the
gain there falls to 50.9 dB (rows ota_gain_supply and
ota_saturation_supply, missed). The full-scale read still settles in
195.4 ns at that corner, within the 200 ns limit but with under 3% in
hand (row settling_low_supply, met), and the double-sampled gain error at
1.08 V is 1.175% at ff_hot (row gain_error_low_supply, met).

The first row after power-up is a dummy row: the sampling plates start
discharged and the column sink's filtered mirror reaches 3% of its current
only about 6 us after the rails at ss_cold. Rows are read from the second
row on, as every bench of the channel does.

10. Curves
==========

The whole-channel read at typical, extracted core (bench channel, ``make
datasheet-images``). The green, orange and purple bands are the signal
sample, the reset sample and the amplify phase; the dashed lines are twice
each row's column step less the 0.4 V range shift.

.. image:: channel_read.png

The return ratio of the differential loop in the amplify phase at typical,
extracted core (bench loop).

.. image:: loop_bode.png

The output noise densities at 85 C and typical process, before the
weights of the sampling instants, and the largest weighted contributions
(bench noise at tt, extracted core, a signoff sim run outside CI). The
reset curve's rise above 1 GHz is the models' induced gate
noise, which the figure does not count.

.. image:: noise_spectrum.png

The INL of the real-number model at typical (bench model).

.. image:: model_inl.png

The OTA amplifier's schematic, rendered from ``xschem/ota.sch`` by ``make
schematic-image``.

.. image:: ota_schematic.png
