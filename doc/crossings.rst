==========================
Crossings of the ranges
==========================

1. Runs
=======

Besides the three signed-off corners, the ranges of the specification allow
corners where the process, the supplies, the temperature and the passives
meet in other combinations. Each block's shortest bench was run once at
each of them, outside CI, with ``make -j10 crossings``. The target runs
``signoff sim`` on ``signoff/crossings/crossings.toml``, which adds the six
corners below to the channel configuration, and leaves one log for each
bench under ``build/crossings/``. The runs used the schematic netlists of
every cell, the OTA core included, at the commit that fixed the OTA's PMOS
mirror at 0.8 um. The noise bench at ff_hot_low was run again after its
resistor limit was added (Design failures met, note 29).

The crossings are listed in the table below. Passives are ``wcs`` with
slow transistors and ``bcs`` with fast ones, except in the last two rows.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 10 10

   * - Corner
     - Process
     - vdd (V)
     - vddpix (V)
     - Temp (C)
     - Passives
   * - ss_cold_high
     - ss
     - 1.32
     - 3.63
     - -40
     - wcs
   * - ss_hot_low
     - ss
     - 1.08
     - 2.97
     - 85
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 2.97
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - 3.63
     - -40
     - bcs
   * - ss_cold_passives_fast
     - ss
     - 1.08
     - 2.97
     - -40
     - bcs
   * - ff_hot_passives_slow
     - ff
     - 1.32
     - 3.63
     - 85
     - wcs

2. Results
==========

The figures of each crossing are listed below, in the units of the rows
that judge them. The noise bench runs at 85 C at every corner, as its row
does. A figure in bold misses the limit of its row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure (limit)
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold
     - ss_cold, fast passives
     - ff_hot, slow passives
   * - Loop margin, amplify (at least 60 deg)
     - 100.0
     - 102.7
     - 101.1
     - 98.0
     - 100.7
     - 99.9
   * - Loop crossover, amplify (at least 8.5 MHz)
     - 22.0
     - 11.6
     - 15.0
     - 26.4
     - 22.4
     - 13.7
   * - Loop margin, reset (at least 45 deg)
     - 116.6
     - 120.4
     - 114.6
     - 111.2
     - 111.5
     - 112.1
   * - Common-mode margin, amplify (at least 45 deg)
     - 58.4
     - 66.6
     - 61.7
     - 53.4
     - 64.9
     - 55.4
   * - Common-mode margin, reset (at least 45 deg)
     - 72.8
     - 79.2
     - 73.4
     - 66.8
     - 80.6
     - 67.9
   * - Start-up common-mode error (at most 20 mV)
     - 12.4
     - 1.8
     - 9.6
     - 1.8
     - 11.6
     - 10.1
   * - OTA gain at the output extremes (at least 60 dB)
     - 63.2
     - **53.6**
     - **50.9**
     - 61.5
     - **56.6**
     - 61.1
   * - Saturation margin, M5 to M8 (at least 50 mV)
     - 69.8
     - **-2.9**
     - **-18.8**
     - 72.1
     - **18.7**
     - **20.1**
   * - Gain, .ac over the expression (0.5 to 2)
     - 0.95
     - 1.21
     - 0.89
     - 0.77
     - 0.80
     - 1.17
   * - Noise at 85 C (at most 300 uV)
     - 247.9
     - 243.9
     - 286.6
     - 289.8
     - 274.5
     - 261.9
   * - Settling (at most 200 ns)
     - 102.9
     - 183.0
     - **362.9**
     - 94.5
     - 104.7
     - 183.1
   * - Switch R_on C over a tenth of its phase (at most 1)
     - 0.17
     - 0.36
     - 0.31
     - 0.15
     - 0.21
     - 0.24
   * - Sink knee (at most 0.3 V)
     - 0.215
     - 0.236
     - 0.246
     - 0.225
     - 0.201
     - 0.255
   * - Column at full scale (at least 1.2 V)
     - 1.94
     - 1.40
     - 1.49
     - 2.04
     - 1.37
     - 2.06
   * - Level shifter delay, worst pixel rail (at most 5 ns)
     - 1.52
     - 2.41
     - 1.93
     - 1.24
     - 1.64
     - 1.87
   * - Largest sg13_lv voltage of the level shifter (at most 1.32 V)
     - **1.370**
     - 1.142
     - 1.109
     - **1.350**
     - 1.166
     - **1.348**

3. Failing cases
================

Every case that failed is kept as a row of ``signoff/channel.toml`` whose
``at`` key runs it at every corner, or is covered by a row that already
does, and each is listed in ``signoff/pending`` with its reason.

- OTA gain and saturation margin at 85 C or at 1.08 V. Rows
  ota_gain_supply and ota_saturation_supply run the ota_op bench at 1.08
  and 1.32 V at every corner. At 85 C the two saturation voltages of a
  folding stack reach their floor of about 4.2 UT each, and with 50 mV for
  each device the stack needs more than the 0.35 V below the low output
  (and, at 1.08 V, the 0.33 V above the high output) that the range leaves.
- Settling at ff, 85 C, 1.08 V. Row settling_low_supply runs the settling
  bench at 1.08 V at every corner. In the crossing run the dark row reached
  0.5 mV of its final value within 100 ns and then drifted onto it over
  about 400 ns. That row was the first after power-up, which the settling
  bench now reads as a dummy row and does not weigh (Design failures met,
  note 40), and the crossing has not been run again with it.
- The level shifter's overshoot above 1.32 V at a 1.32 V core rail, which
  row shifter_thin_oxide already judges at both pixel rails.
