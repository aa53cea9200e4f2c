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
     - The sequencer waits in an idle state with only ota_rst high, entered
       at reset and after cycle 49, and left only on row_start.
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
listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T3
     - From the switch sizes alone, the refresh switches M10 to M13 would
       put about 13 mV on g7 when ota_rst opens, and the g6 island would
       refresh with a time constant of 0.23 to 0.46 us against a 620 ns
       window. Bench ota_op holds the gates with inductors, so neither was
       measured.
     - medium
     - None yet; the refresh switches are unchanged. On the extracted core
       the gates fall 38.8 to 70.0 mV with the folding nodes when ota_rst
       opens, and take 191.6 to 283.7 ns to come within 1 mV after
       amplify (Design failures met, note 36).
     - Bench refresh; rows refresh_injection and refresh_time at every
       corner, refresh_injection_low_supply and refresh_time_low_supply
       at vdd 1.08 V; signoff/pending.
