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
