=====================================
etacolumnreadout column readout channel
=====================================

1. Description
==============

The channel reads one column of a scintillator-covered 3T pixel array on
IHP SG13G2. The selected pixel's signal level is sampled on CS+, the pixel
is reset through its sg13_hv PMOS and its reset level is sampled on CS-.
During the amplify phase the two column-side plates are joined, so the
difference of the samples moves onto the feedback capacitors of a fully
differential OTA at a gain of CS/CF = 2. A pair of COS capacitors shifts
the output range, so a dark read lands near -0.4 V and a full-scale read
near +0.4 V differential. The sample-and-hold tracks the OTA during the
amplify phase and holds the result on 1 pF per side.

The OTA is an inverter-based folded cascode on sg13_lv whose cascode gates
are driven in feedforward from the opposite half's folding nodes (the
published circuit, CMOS Fully Differential Feedforward-Regulated Folded
Cascode Amplifier, section 3.1). Each cascode gate is coupled through a
cap_cmim capacitor and its DC level is refreshed from a replica while the
OTA is in reset, which widens the output window beyond that of the direct
connection. Its bias comes from the common-mode feedback alone, whose
level shifters compare the averaged output with vcm.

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
     - Hold tracks the OTA; hold capacitors shorted differentially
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

The channel holds its figures over the ranges below.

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

A row lasts 50 cycles of the 50 MHz clock. The sequencer counts cycles
from the row_start pulse (cycle 0) and asserts each phase during the cycles
below. Without a row_start it waits in an idle state with only ota_rst high.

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
     - 31
     - Hold capacitors shorted
   * - amp
     - 32 to 42
     - Amplify
   * - hold_track
     - 32 to 41
     - Hold tracks, opens 200 ns after amp starts

5. Characteristics
==================

The figures below are from the CI run of ``signoff run
signoff/channel.toml`` on the benches named, at the three corners of the
specification and the temperatures and rails of each row. They are the
worst over the corners, with the corner named. Every bench that holds the
OTA core simulates its extracted netlist; the other cells are schematics.
The OTA gain comes from the schematic subcells of the core. The noise is an
estimate from .noise and the sampled kT/C of the netlist, at 85 C.

.. list-table::
   :header-rows: 1
   :widths: 38 14 16 12 20

   * - Characteristic
     - Limit
     - Worst
     - Unit
     - Bench
   * - Read error of three rows, share of the 0.8 V span
     - 2
     - 1.38 (ff_hot)
     - %
     - channel
   * - Double-sampled gain error, 400 mV step, extracted core
     - 2
     - 0.83 (ff_hot)
     - %
     - channel
   * - Settling to 0.1% after the amplify edge, extracted core
     - 200
     - 166.2 (ff_hot)
     - ns
     - settling
   * - Same, core rail at 1.08 V (missed)
     - 200
     - 335.7 (ff_hot)
     - ns
     - settling
   * - Differential loop phase margin, gain 2
     - 60 min
     - 93.9 (ff, -40 C)
     - deg
     - loop
   * - Differential loop crossover, gain 2
     - 8.5 min
     - 10.5 (ss, 85 C)
     - MHz
     - loop
   * - Common-mode loop phase margin
     - 45 min
     - 53.4 (ff, -40 C)
     - deg
     - cmloop
   * - Output common mode 1 us after a 10 us rail ramp
     - 20
     - 14.4 (ss_cold)
     - mV
     - startup
   * - Channel noise, column referred, 85 C
     - 300
     - 299 (ff_hot)
     - uV
     - noise
   * - Channel power, tt
     - 250
     - 183
     - uW
     - channel
   * - OTA DC gain, outputs at vcm plus and minus 0.2 V (missed)
     - 60 min
     - 58.4 (ss_cold)
     - dB
     - ota_op
   * - Column at full scale
     - 1.2 min
     - 1.39 (ss_cold)
     - V
     - pixel_op
   * - Column-to-column gain mismatch, 30 samples at tt
     - 0.2
     - 0.076
     - %
     - gain
   * - Level shifter delay, pixel rail 2.97 and 3.63 V
     - 5
     - 1.86 (ff_hot)
     - ns
     - shifter

The full list of rows, with every corner, is the results table of the
README, which is copied from a whole sign-off run.

6. Area and layout
==================

The OTA core is drawn in Magic by one script (``layout/ota_core.tcl``,
``make layout``) as a strip 39.6 um wide and 405 um long, the width of the
channel's 40 um strip. It passes the kit's DRC deck and LVS in
``signoff run signoff/ota_core.toml``, which also measures the area below.
The input pairs are common-centroid quads with dummies, the folding sources
are interdigitated, the coupling capacitors are mirrored about the centre
line, and the two averaging resistors are one interleaved array of 100
rhigh segments. The other blocks are not drawn yet. Their areas are
estimates: the sum of their capacitor plates, resistor bodies and
transistor footprints from the netlists, scaled by the ratio of the drawn
core's area to the same sum for the core (0.73).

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
   * - sample_hold with its two level shifters
     - 1100
     - Estimate
   * - Channel
     - 24300
     - About 610 um of the 40 um strip

The drawn core is shown below (``make layout-image``), with its long axis
horizontal: the array of averaging resistors at the left, the device rows
in the middle, and the coupling and reset-load capacitors at the right.

.. image:: ota_core_layout.png

7. Curves
=========

The whole-channel read at typical is shown below (schematic, bench
channel, ``make channel``).

.. image:: channel_read.png
