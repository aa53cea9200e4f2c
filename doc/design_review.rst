=============================
Design review of the channel
=============================

1. Findings
===========

The plan was reviewed before design by working concrete cases through it at
the worst corner. A second reading of the plan and the specification added
cases 10 to 13. Each failing case is listed below with its severity, the
fix taken (or the reason for none) and the bench or test that covers it.
Rows named in the last column are rows of ``signoff/channel.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the cascode gate tied to the opposite folding node the output
       window is VGS6 less two saturation voltages, 0.29 V at tt and
       0.15 V at ff_hot against the 0.4 V that each side swings.
     - high
     - Cascode gates driven through cap_cmim coupling capacitors with their
       DC refreshed from a replica during ota_rst.
     - Bench ota_op (gain and saturation margin with the outputs at
       vcm plus and minus 0.2 V, every corner); the reads of the channel
       bench.
   * - 2
     - sg13_lv switches at 0.55 V do not conduct at ss_cold with a 1.08 V
       gate drive.
     - high
     - Every switch near vcm is an sg13_hv transmission gate driven from
       vddpix. Only the COS switch to ground stays sg13_lv.
     - Bench switches (R_on C against a tenth of each phase, every
       corner); settling bench at ss_cold.
   * - 3
     - sg13_lv pull-downs under an sg13_hv latch hold the whole pixel rail.
     - high
     - Only the input inverter of the level shifter is sg13_lv.
     - Row shifter_thin_oxide (largest voltage across an sg13_lv device of
       the level shifter in transient, at both pixel rail ends); device
       voltages of bench pixel_op at its operating point. A report over
       the whole channel transient is not built.
   * - 4
     - A soft reset leaves the column at 0.6 V at ss_cold, below the
       sink's compliance at full scale.
     - medium
     - Hard reset through an sg13_hv PMOS whose gate swings between vddpix
       and vdd.
     - Bench pixel_op (column at full scale, sink compliance).
   * - 5
     - The settling split assumed one pole and a step no larger than the
       output.
     - medium
     - The hold is shorted in cycle 31. The loop targets 70 degrees and
       8.5 MHz at ss_cold.
     - Settling bench in both directions; crossover printed by bench loop.
   * - 6
     - Both loops were checked with the amplify load only. In reset beta is
       1 and the hold is absent.
     - medium
     - Reset-phase margins of both loops are rows of their own (at least
       45 degrees).
     - Benches loop and cmloop in the reset configuration; bench startup.
   * - 7
     - The column cannot fall 400 mV before the signal sample at ss_cold
       when row select moves at row_start.
     - medium
     - The sequencer gives row_next in cycle 31, leaving about 700 ns.
     - Channel bench, whose full-scale row follows the dark row.
   * - 8
     - The OTA noise line left out the folding sources.
     - medium
     - The OTA line of the noise budget is 120 uV.
     - Noise bench, which prints each budget line and the largest devices
       of each configuration.
   * - 9
     - sg13_hv devices see 3.63 V at the top of the pixel rail against a
       3.3 V rating.
     - medium
     - None without easing the rail range. The datasheet states the
       exposure and the drivers add none.
     - Device voltage figures of bench pixel_op at ff_hot.
   * - 10
     - A level shifter that flips at 1.08 V with 2.97 V can stick at slow,
       -40 C, 1.08 V with 3.63 V, because its PMOS is driven from the pixel
       rail.
     - high
     - The shifter is sized at 1.08 V with 3.63 V, slow and -40 C.
     - Bench shifter at vddpix 3.63 V and 2.97 V at every corner.
   * - 11
     - Gain error and settling could be signed off on the schematic OTA,
       while the specification asks for the extracted core.
     - high
     - Open. The configuration of kind models judges both rows on the
       schematic ota_core, and a met row cannot stand in the pending list,
       so the gap is kept under the key extracted_rows until ota_core is
       drawn and its extracted netlist is simulated in the same run.
     - signoff/pending (extracted_rows).
   * - 12
     - Error rows with only an upper limit pass a large negative error.
     - high
     - read_error_pct, gain_error_pct and cm_error_mv are magnitudes.
     - tests/test_measure.py, with negative errors that must count.
   * - 13
     - A free-running count after reset reaches pix_rst before the first
       row_start and erases the first row.
     - high
     - The sequencer waits in an idle state with ota_rst high, entered at
       reset and after cycle 49, and left only on row_start. From the
       idle's cycle 31 on, hold_rst is high too.
     - Sequencer testbench (no pix_rst or row_next without row_start).

2. Findings on the first channel on transistors
===============================================

The first whole channel was reviewed by reading every cell, bench and
measurement, and by rerunning single benches at single corners. The table
below lists each finding with its fix. Figures in the fix column are from
the schematic unless they name the extracted core, and come from
``signoff sim`` on the bench named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The CMFB averaging resistors had their body on the output that each
       hangs from, which the kit's LVS cannot draw. With the body on the
       substrate the start-up row read 20.5 mV at ss_cold, and an n-well
       per resistor cost about 25 ns of settling.
     - high
     - Each resistor is fifty rhigh segments on the substrate, drawn
       interleaved with its twin. The sense node cm then lags the outputs
       by R C times the rail slope during a ramp, so Ca was cut from
       0.1 pF to 50 fF. The start-up row reads 8.1 mV at ss_cold.
     - Row startup at every corner; LVS of ota_core.
   * - S2
     - The OTA bias was (vdd - VGS) over an rppd resistor, so power fell
       from 161 uW at tt to 84 uW at ss_cold and settling took 173.3 ns.
     - high
     - A constant-gm reference (new cell ota_bias) whose diode runs at the
       current density of the input M2a. gm of M2a stays within 0.58 to
       0.66 mS over seven corners and crossings; the loop crossover at
       ss_cold rose from 10.3 to 16.9 MHz and settling to 131.6 ns.
     - Rows loop_crossover, loop_crossover_temps and settling.
   * - S3
     - The cascode refresh levels were fractions of vdd, so at ff, 85 C,
       1.08 V the folding source M5a entered triode.
     - medium
     - The levels are referred to vcm: each folding node is placed midway
       between its rail and the output's extreme, d3 near 0.17 V and d2
       near 0.36 (vdd - vcm) below vdd, from replicas of M6 and M7 at their
       own current density. At 85 C and at 1.08 V no level gives 50 mV to
       both devices of a stack, see signoff/pending.
     - Rows ota_gain_supply and ota_saturation_supply (vdd 1.08 and
       1.32 V at every corner); the crossings record.
   * - S4
     - The noise decks biased floating nodes through 1e10 Ohm shunts,
       whose thermal noise is each node's kT/C below 30 Hz, and weighted
       the OTA as if its low-frequency noise cancelled between the reset
       and hold instants.
     - high
     - Floating nodes are held by 1e15 H inductors. Each source is
       referred to the held output by the transfer derived in the error
       budget (Error budget of the channel, section 3): the pixel line
       through the double sampling, the OTA through its charge gains at
       the two instants, each switch as the charge that it leaves. The
       bench prints weighted and unweighted lines and the largest devices
       of each configuration; fingers of the extracted core are joined
       into devices by their nets.
     - Row noise at 85 C at every corner; tests/test_noise.py and
       tests/test_hierarchy.py.
   * - S5
     - The pixel and sink line was 193.5 uV at ff_hot against its 80 uV
       share, and the noise row missed at 317.4 uV.
     - high
     - The sink's reference string is rppd (7.4 to 12.1 uA over the
       corners) with a 3 pF gate filter, the follower is 3 um and the
       select 4.5 um, and the OTA's PMOS mirror is 0.8 um long, which
       halved the flicker of M8. The line is 125 uV and the total 299.0 uV
       at ff_hot, 85 C, on the extracted core. The line stays over its
       share, held by the sink mirror at the compliance knee and by the
       column line itself.
     - Row noise; row sink_compliance (0.269 V at ff_hot).
   * - S6
     - Common-mode margin of 44.97 degrees at ff, -40 C, and 8.4 MHz of
       crossover at ss, 85 C, 1.08 V.
     - medium
     - The constant-gm bias (S2) and the smaller Ca (S1). At the
       crossings the worst figures are 53.4 degrees at ff, -40 C and
       11.6 MHz at ss, 85 C, 1.08 V (schematic).
     - Rows loop_crossover_temps, phase_margin_temps, cm_phase_margin_temps
       and the reset rows at -40 and 85 C on every corner.
   * - S7
     - The loops were judged only with the outputs at vcm.
     - medium
     - The loop and cmloop benches also run with CF charged to put the
       outputs at vcm plus and minus 0.2 V, and the rows take the worst of
       the three points. The margins move by less than 0.5 degree.
     - Rows phase_margin_swing, cm_phase_margin_swing and the -40 and 85 C
       rows.
   * - S8
     - The column still rose 1.3 to 2.8 mV in the last 20 ns before the
       reset sample.
     - medium
     - pix_rst moved to cycles 15 and 16, so the reset sample comes 300 ns
       after its start, and the follower is 3 um wide. The channel bench
       reads a dummy row after power-up.
     - Row column_settled (at most 0.4 mV, every corner).
   * - S9
     - The equations bench took Ceq1 from the .ac that it checks.
     - low
     - Ceq1 is the load capacitor's value at the operating point plus the
       cascodes' .op capacitances.
     - Rows equations_gain and equations_ugf.

3. Findings on the bias, refresh and timing changes
===================================================

The changes that answer S1 to S3 and S8 (a constant-gm reference, refresh
levels from replicas, the resistor bodies on the substrate, a new row
table and the drawn strip) were reviewed by reading and by single-device
runs before they were built. The findings and what was done with each are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A constant-gm reference alone lowers the current at ss_cold (0.68
       of tt against 0.72 for the first cut), and about a quarter of the
       first cut's loss lay after the reference.
     - high
     - The reference diode runs at the input pair's current density and
       the level-shifter tails keep 1 um, which together hold gm of M2a
       within 0.58 to 0.66 mS over the corners (Design failures met,
       note 25). The loss after the reference came from M8 in triode,
       which the centred refresh levels removed.
     - Rows loop_crossover and settling; bench ota_op.
   * - C2
     - Replicas that track the saturation voltage move the folding nodes
       off the middle of their window: 0.124 V at ss_cold, 0.221 V at
       ff_hot.
     - high
     - The levels are taps referred to vcm, midway between each rail and
       the output's extreme, with replicas of M6 and M7 at their own
       current density.
     - Rows ota_saturation and ota_saturation_supply.
   * - C3
     - No refresh level gives 50 mV to both devices of a folding stack at
       85 C, nor on the PMOS side at 1.08 V.
     - medium
     - None possible at these sizes. The rows stay listed with this
       arithmetic.
     - signoff/pending.
   * - C4
     - A larger Ca would make the start-up row worse, because the sense
       node lags the outputs by the resistors' RC during the ramp.
     - medium
     - Ca is 50 fF, smaller than before.
     - Row startup.
   * - C5
     - The proposed row table would not show the reset sample within
       0.4 mV, because the column's rise follows the start of pix_rst.
     - medium
     - pix_rst moved four cycles earlier, not two, and the follower is
       3 um wide.
     - Row column_settled.
   * - C6
     - The row table lives in the sequencer, its testbench and the fixed
       phases of the benches.
     - low
     - All three changed together; the flow runs again in CI.
     - Rows sequencer_bench and flow_setup.

4. Findings on the channel with its drawn core
==============================================

The channel with its drawn and extracted core was reviewed by reading and
by runs on the extracted core. The findings that a bench now covers are
listed below with what was done. T4, T6 and T7 concern the model, the hold
and the open beam and are not yet answered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The noise row was met at 299.0 uV at ff_hot only because the sweeps
       ended at 1 GHz. The output was referred by CS/CF, and devices whose
       sign was not measured counted as independent.
     - high
     - Every generator is integrated to 20 GHz except igig, cut at 1 GHz,
       and the part cut is printed. The figures are referred by the
       transistor gain from the gain bench's deck, and a device off the
       eighteen test sites takes the worse sign. The decks are plain decks
       in benches/noise. The sound figure is 304.8 uV at ff_hot and
       290.9 uV at tt (Design failures met, note 36).
     - Row noise_integration (a closed switch on cap_cmim within 2% of
       kT/C); row noise, listed in signoff/pending until the plan of
       section 5 is built; tests/test_noise.py and
       tests/test_noise_bench.py.
   * - T2
     - At ff, 85 C and 1.08 V the PMOS stack leaves M7b in triode, the OTA
       gain falls to 50.9 dB, and the only lever tried costs noise.
     - high
     - Planned in section 5 and reviewed there; not yet built.
     - Rows ota_gain_supply, ota_saturation_supply and noise, listed in
       signoff/pending; rows settling_low_supply and gain_error_low_supply
       (settling and gain benches at vdd 1.08 V, every corner).
   * - T3
     - From the switch sizes alone, the refresh switches M10 to M13 would
       put about 13 mV on g7 when ota_rst opens, and the g6 island would
       refresh with a time constant of 0.23 to 0.46 us against a 620 ns
       window. Bench ota_op holds the gates with inductors, so neither was
       measured.
     - medium
     - None yet; the refresh switches are unchanged. On the extracted core
       the gates fall 39.0 to 70.0 mV with the folding nodes when ota_rst
       opens, and take 190.1 to 282.0 ns to come within 1 mV after
       amplify (Design failures met, note 37).
     - Bench refresh; rows refresh_injection and refresh_time at every
       corner, refresh_injection_low_supply and refresh_time_low_supply
       at vdd 1.08 V; signoff/pending.
   * - T5
     - Benches ota_op, equations and cmloop built the core from its
       schematic subcells, so the OTA's gain and saturation rows and the
       thinnest common-mode margin (53.4 degrees at ff, -40 C) never saw
       the layout, and the channel was never read at ff_hot with 1.08 V.
     - medium
     - The layout labels the core's inner nets. ota_op and equations read
       device operating points on replicas whose terminals copy the
       labelled nets, and cmloop cuts the loop between the two new ports
       cm_sense and cm_input of the drawn core, which the channel joins.
       The thinnest common-mode margin on the extracted core is 48.8
       degrees at ff_hot, -40 C. The crossings have not been run again on
       the extracted core.
     - Rows ota_gain, ota_saturation and their supply rows, equations_gain,
       equations_ugf and the cm_phase_margin rows on the extracted core;
       row gain_error_low_supply; tests/test_replicas.py.
   * - T8
     - The settling bench weighed its power-up row, whose hold starts
       discharged, so settling_low_supply read 335.7 ns.
     - medium
     - A dummy row first. Full scale then settles in 195.4 ns at ff_hot,
       1.08 V.
     - Rows settling and settling_low_supply.
   * - T9
     - Floating held nodes drifted up in idle, and the first rows after it
       read up to 400 mV off.
     - high
     - Idle parks at cycle 31 with hold_rst high. Parked, sample_hold ties
       both held nodes to vcm.
     - Rows read_after_idle and idle_lift.

5. Plan for the OTA's current and the capacitor scale
=====================================================

The figures in this section are estimates by hand from the bench noise at
tt and ff_hot, 85 C (extracted core, runs outside CI of the bench as
committed with this plan) and from the operating points of bench ota_op
(schematic subcells). Nothing in it is built yet.

5.1 Where the noise is
----------------------

At ff_hot and 85 C the row is 304.8 uV: the top-plate kT/C gives 148.7 uV,
the pixel line 125.5 uV and the amplifier line 234.6 uV. Of the amplifier
line, the CF shorting switches (the summing node's kT/C) give 131 uV and
the OTA's own devices about 195 uV. At tt the OTA's devices split as
below (pairs added in power).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Devices
     - uV at tt, 85 C
     - Operating point at ff_hot, 1.32 V (per half)
   * - NMOS inputs M2a, M2b
     - 101.8
     - 29.5 uA, gm 0.578 mS
   * - PMOS folding sources M8a, M8b
     - 100.3
     - 35.0 uA, gm 0.428 mS, gm/ID 12.2
   * - PMOS cascodes M7a, M7b
     - 68.0
     - 5.5 uA
   * - NMOS folding sources M5a, M5b
     - 59.2
     - 9.2 uA, gm 0.192 mS
   * - Reset-load switches M18a, M18b
     - 44.9
     -
   * - PMOS inputs M3a, M3b
     - 43.1
     - 3.6 uA, gm 0.081 mS
   * - NMOS cascodes M6a, M6b
     - 32.7
     - 5.6 uA

The input pair is complementary in name only: the NMOS tail M1 carries
58.7 uA and the PMOS tail M4 7.2 uA, so M8 carries the NMOS pair's whole
current at low gm/ID and is both the largest noise source after the inputs
and the device that takes the PMOS stack's headroom at 1.08 V (VDsat 0.168
V at ff, 85 C, against 0.148 V for M7).

5.2 Plan
--------

- P1. Balanced input. M1 and M4 carry the same current from the
  constant-gm reference, so each input device carries about 16 uA at
  ff_hot for the same 77 uA from vdd. The input gm stays near 0.69 mS
  (0.32 mS NMOS, 0.37 mS PMOS), and M5 and M8 carry about 22 uA each.
- P2. Folding sources at lower gm/ID (about 10), with M8 kept 0.8 um long
  for its flicker noise. M8's saturation voltage falls with its current,
  which gives M7 about 25 mV more at ff, 85 C and 1.08 V, where it was
  19 mV in triode.
- P3. Refresh levels from replicas of M5 and M8 at the folding sources'
  current density, referred to the rail that each stack hangs from (vb7
  from vdd, vb6 from ground), so the margin follows VDsat and not vcm.
- P4. Capacitor scale 1.25 on CS, CF and COS (unit cells of 10.2 um
  against 9.1 um, same counts); the hold capacitors stay at the
  specification's 1 pF.
- P5. The refresh switches cancel their charge with half-size dummies
  driven from the opposite phase (T3), and the reset-load switch M18 is
  revisited, since its noise (44.9 uV at tt) is larger than a switch of
  that size was expected to give.

Estimate at ff_hot and 85 C: the inputs and folding sources scale with
gm over the square of the input gm (M2 66, M3 92, M5 63, M8 65 uV), the
cascodes and M18 stay (67, 33 and 47 uV), so the OTA falls from 195 to
about 170 uV; the 1.25 scale lowers it to about 152 uV and the kT/C terms
from 198 to 177 uV, giving about 265 uV with the pixel line unchanged.
The load rises by the same 1.25, so the crossover at ss_cold needs about
20% more current (about +19 uW at tt, about 202 uW in all against 250).

Known conflicts for the reviewer: the PMOS input and its tail at ss_cold
and 1.08 V (M4 already sits at VDS 0.099 V against VDsat 0.121 V at the
present 5.4 uA), the input capacitance that larger PMOS inputs add (beta),
and the margin of the common-mode loop on the extracted core (46.6
degrees at ff, -40 C).

5.3 Review of the plan
----------------------

The plan was read once more by a reviewer who had no part in it, with
single-device and schematic OTA runs at the worst corners (runs outside CI,
schematic subcells, one reading of P1 and P2 as sizes: M8 14/0.8, M4
20.4/0.8, M5 3/0.5, M1 4.4/0.5 um). The findings are listed below. The
plan is not built as written; it is to be revised against them and read
again before any change to the core.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Folding sources at gm/ID of about 10 raise their saturation voltage
       at 85 C (M8 0.197 V and M5 0.19 to 0.20 V at ff against 0.168 and
       0.137 V). The PMOS stack's total margin at ff_hot and 1.08 V goes
       from +21.8 to -15.3 mV, the NMOS stack's at 1.32 V from 62.4 to
       4.9 mV, and the OTA gain from 58.9 to 55.5 dB.
     - high
     - Keep M5 and M8 near their present current density (VDsat at most
       0.156 V at ff, 85 C) and count their noise, about 83 and 79 uV.
     - Rows ota_saturation, ota_saturation_supply, ota_gain,
       ota_gain_supply; settling_low_supply.
   * - V2
     - A balanced pair has no headroom at ss_cold and 1.08 V: M3 at
       12.5 uA needs VSG 0.469 V, which leaves the PMOS tail M4 0.061 V
       against a VDsat of 0.087 to 0.161 V; M4 runs 86 mV into triode and
       carries 25.5 uA against 31.5 uA in M1.
     - high
     - None while vcm is 0.55 V at 1.08 V short of a PMOS input of about
       300 um (V3). The PMOS pair keeps about its present share, or the
       tail's triode region gets a row of its own.
     - Bench ota_op at ss_cold and 1.08 V with the tails' margins printed.
   * - V3
     - A PMOS gm of 0.37 mS at 16 uA takes 160 to 320 um of M3. At 320 um
       Cin rises from 138 fF to about 0.52 pF, beta falls to 0.20, and
       the summing-node kT/C rises from 131 to 147 uV; the total comes to
       about 330 uV.
     - high
     - Cin is a variable of the noise, beta and crossover figures; P1
       gives way.
     - Bench noise (Cin and the coefficients a and b are printed).
   * - V4
     - The 170 uV of the plan left out 75 to 81 uV of the OTA line (the
       hold switch's kT/C on 1 pF, about 50 uV, the tails, the CMFB and
       the bias).
     - medium
     - Carry the remainder: about 187 uV before any scale.
     - Bench noise's per-device list.
   * - V5
     - The capacitor scale does not lower the OTA's noise by 1/sqrt(1.25),
       because the hold stays at 1 pF: the amplify load goes from about
       1.45 to 1.49 pF, the held output's .noise from 1 MHz to 1 GHz from
       226.4 to 219.8 uV (ff_hot, 1.32 V). Only the reset share falls
       with a. The OTA falls to about 162 uV, not 152, and 270 uV would
       take a scale of about 1.6.
     - high
     - Apply the scale to the kT/C terms and the reset share only.
     - Row noise at ff_hot with the reset and amplify lines.
   * - V6
     - Refresh levels from rail-referred replicas only move the shortfall
       between the two devices of a stack: at ff_hot and 1.08 V an M8
       replica with margin m leaves M7 0.13 - m V against 0.148 V.
     - medium
     - Keep the vcm-referred taps until the stacks' saturation voltages
       fall, or state how the margin is split and what it costs.
     - Bench ota_op at ff_hot 1.08 and 1.32 V and ss_cold.
   * - V7
     - Half-size dummies cannot meet the refresh rows: with the refresh
       switches tied on the gates still fall 16 mV, the folding nodes fall
       39 to 68 mV when ota_rst opens, and the refresh time is set by the
       folding nodes (163 to 231 ns) and by vb6 and vb7 (87 to 172 ns).
     - medium
     - Find and cancel what moves the folding nodes when ota_rst opens
       (M18 and the CF switches), stiffen vb6 and vb7, and size the
       refresh path for 124 ns.
     - Bench refresh and its four rows.
   * - V8
     - A 1.25 scale of the 9.1 um units leaves COS, a single 7.7 um cell,
       at COS/CF 0.288, which moves the dark read to -0.32 V and full
       scale to +0.48 V, 0.24 V a side.
     - low
     - COS of 8.6 um (113 fF, COS/CF 0.36) if the scale is taken.
     - Channel bench, dark and 400 mV reads.

The corrected estimate with the plan's own devices is about 281 uV at
ff_hot (OTA about 179 uV, kT/C 175 uV, pixel line 125.5 uV), about 288 uV
with M5 and M8 kept at their present density, and about 330 uV with M3
widened to fit M4 at ss_cold. The power needs no more current: the load
rises by about 3%, and settling is slowest at ff_hot, not at ss_cold. The
reviewer's schematic runs found the common-mode loop at 66.5 degrees with
the balanced sizing (53.4 degrees today at ff, -40 C), and a reduced
settling deck faster with it (150.6 against 171.3 ns at ff_hot, 1.08 V);
start-up was not run.
