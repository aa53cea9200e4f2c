===========================
Error budget of the channel
===========================

1. Gain error
=============

The double-sampled gain must stay within 2% of 2.00 at every corner, with no
trim. The split below leaves 0.3% of margin. The first-cut figure is given
beside each line where a bench measures that part on its own.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Contributor
     - Budget
     - First cut
   * - Finite OTA gain, 1/(beta A0) with beta near 0.25 and A0 of at least
       60 dB at vcm plus or minus 0.2 V
     - 0.8%
     - @OTA_GAIN@
   * - Incomplete settling at the hold instant
     - 0.1%
     - @SETTLING@
   * - CS/CF ratio, unit capacitors of one geometry
     - 0.3%
     - Ratio exact in the schematic (4 units against 2), mismatch in the
       gain run
   * - Signal-dependent injection of the sampling switches
     - 0.3%
     - Included in the channel read below
   * - Injection and droop of the sample-and-hold
     - 0.2%
     - Included in the channel read below
   * - Whole channel, slope of the dark and full-scale reads
     - 2% (row)
     - @GAIN_ERROR@

2. Settling
===========

The output must settle to 0.1% of its final value within 200 ns of the
amplify edge. At ss_cold the time is split into 40 ns of slewing, 150 ns of
linear settling and 10 ns for the switches. The hold capacitors are shorted
in cycle 31, so every amplify phase starts from zero and never from the
previous row. Linear settling to 0.1% at 60 degrees of margin takes about
15% longer than a single pole predicts, so the loop targets 70 degrees and
a crossover of at least 8.5 MHz at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Part
     - Budget
     - First cut
   * - Slewing
     - 40 ns
     - Not measured on its own
   * - Linear settling, loop crossover and margin
     - 150 ns
     - @LOOP@
   * - Switches
     - 10 ns
     - @SWITCHES@
   * - Whole, settling bench
     - 200 ns (row)
     - @SETTLE@

3. Noise
========

The channel noise at 85 C, referred to the column line and without the
photodiode's reset noise, must stay below 300 uV rms. The lines below sum to
235 uV in quadrature. The noise bench estimates each line from .noise and
from the kT/C of the netlist's sampling capacitors, because ngspice has no
periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Contributor
     - Budget (uV)
     - First cut (uV)
   * - kT/C of the two samples on CS (0.5 pF each)
     - 141
     - @KTC@
   * - OTA and hold capacitor during amplify
     - 120
     - @AMPLIFY@
   * - Pixel source follower and column sink, two samples
     - 80
     - @PIXEL@
   * - OTA reset and COS sampling
     - 120
     - @RESET@
   * - Total
     - 235
     - @NOISE@

4. Power
========

Power at nominal supplies and 27 C must stay below 250 uW.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Consumer
     - Budget (uW)
     - First cut
   * - OTA and its level shifters, core rail
     - 120
     - @POWER_CORE@
   * - Column sink and its reference, pixel rail
     - 50
     - @POWER_PIXEL@
   * - Switch drivers, level shifters, sample-and-hold
     - 30
     - Included in the total
   * - Total, channel bench
     - 200
     - @POWER@
