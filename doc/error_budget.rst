===========================
Error budget of the channel
===========================

1. Gain error
=============

The double-sampled gain must stay within 2% of 2.00 at every corner, with no
trim. The split below leaves 0.3% of margin. The first-cut figure is given
beside each line where a bench measures that part on its own. Every
first-cut figure is from the schematic netlists, simulated by
``signoff sim`` on the benches named, at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Contributor
     - Budget
     - First cut
   * - Finite OTA gain, 1/(beta A0) with beta near 0.25 and A0 of at least
       60 dB at vcm plus or minus 0.2 V
     - 0.8%
     - A0 of 58.7 to 60.4 dB at vcm plus and minus 0.2 V (bench ota_op), about 0.5% with beta near 0.25; ss_cold misses the 60 dB line
   * - Incomplete settling at the hold instant
     - 0.1%
     - Within the settling row, see section 2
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
     - See the gain_error row of the README table (bench channel)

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
     - Crossover 10.3 MHz at 95.8 degrees at ss_cold (bench loop)
   * - Switches
     - 10 ns
     - Worst R_on C at 0.24 of a tenth of its phase (bench switches)
   * - Whole, settling bench
     - 200 ns (row)
     - See the settling row of the README table (bench settling)

3. Noise
========

The channel noise at 85 C, referred to the column line and without the
photodiode's reset noise, must stay below 300 uV rms. The lines below sum to
235 uV in quadrature. The noise bench estimates each line from .noise and
from the kT/C of the netlist's sampling capacitors, because ngspice has no
periodic noise analysis. The pixel and amplify lines weight the .noise
spectrum by the difference of the two instants at which a source is seen
(260 ns between the signal and reset samples, 220 ns between the opening of
ota_rst and the hold), which takes out the 1/f noise that both share. The
first-cut figures below are the range over the three corners, all at 85 C
(bench noise).

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Contributor
     - Budget (uV)
     - First cut (uV)
   * - kT/C of the two samples on CS (0.5 pF each)
     - 141
     - 134 to 148
   * - OTA and hold capacitor during amplify
     - 120
     - 35 to 147
   * - Pixel source follower and column sink, two samples
     - 80
     - 122 to 194 (over its share)
   * - OTA reset and COS sampling
     - 120
     - 135 to 141 (over its share)
   * - Total
     - 235
     - 228 to 317 (ff_hot misses)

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
     - ota_core draws 96.5 uA at tt, 116 uW (bench startup)
   * - Column sink and its reference, pixel rail
     - 50
     - Sink and reference 35.8 uW at tt (bench pixel_op)
   * - Switch drivers, level shifters, sample-and-hold
     - 30
     - Included in the total
   * - Total, channel bench
     - 200
     - 161 uW at tt (bench channel)
