===========================
Error budget of the channel
===========================

1. Gain error
=============

The double-sampled gain must stay within 2% of 2.00 at every corner, with no
trim. The split below leaves 0.3% of margin. The figure beside each line
is from the CI run of commit 8dafa07 where a bench measures that part on
its own, at tt, ss_cold and ff_hot, with the drawn OTA core extracted
unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Contributor
     - Budget
     - Figure
   * - Finite OTA gain, 1/(beta A0) with beta near 0.25 and A0 of at least
       60 dB at vcm plus or minus 0.2 V
     - 0.8%
     - A0 of 58.5 dB (ss_cold) to 59.6 dB (tt) at vcm plus and minus 0.2 V (bench ota_op on the extracted core), about 0.5% with beta of 0.24; every corner misses the 60 dB line of ota_gain, which is listed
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
     - 0.62% at tt, 0.62% at ss_cold, 0.83% at ff_hot (bench channel); with
       the core rail at 1.08 V, 0.57% to 1.19% (bench gain, worst at ff_hot)

2. Settling
===========

The output must settle to 0.1% of its final value within 200 ns of the
amplify edge. At ss_cold the time is split into 40 ns of slewing, 150 ns of
linear settling and 10 ns for the switches. The hold capacitors are shorted
in cycle 31, so every amplify phase starts from zero and never from the
previous row, and they are tied to vcm in idle, so the common mode that it
starts from does not depend on how long the channel idled. Linear settling
to 0.1% at 60 degrees of margin takes about 15% longer than a single pole
predicts, so the loop targets 70 degrees and a crossover of at least
8.5 MHz at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Part
     - Budget
     - Figure
   * - Slewing
     - 40 ns
     - Not measured on its own; the model's slew estimate, the core's current over CF and the hold capacitor, is 76 V/us at ss_cold (bench model)
   * - Linear settling, loop crossover and margin
     - 150 ns
     - Crossover 16.4 MHz at 97.5 degrees at ss_cold, 10.5 MHz at ss and 85 C (bench loop)
   * - Switches
     - 10 ns
     - Worst R_on C at 0.24 of a tenth of its phase (bench switches)
   * - Whole, settling bench
     - 200 ns (row)
     - 152.6 ns at tt, 138.3 ns at ss_cold, 166.3 ns at ff_hot, and 195.4 ns at ff_hot with a 1.08 V core rail (bench settling, the rows after its dummy row, CI run of commit 7b72d70)

3. Noise
========

The channel noise at 85 C, referred to the column line and without the
photodiode's reset noise, must stay below 300 uV rms at every corner. The
budget splits it into the lines of the table in section 3.5, which sum to
235 uV in quadrature. ngspice has no periodic noise analysis, so the noise
bench estimates each line from .noise of the configuration that the channel
is in at each sampling instant, weights each source by the transfer that
the row's timing gives it, and adds the kT/C of the sampling capacitors.
The decks are plain decks in benches/noise, run after the corner's header
and netlist, and Python only weighs what they print. The capacitances are
read electrically: each floating node and each of its neighbours is pinned
by a source at its level at the end of reset, with every switch open, and a
1 MHz unit on one source at a time gives the charge that each floating node
takes for a volt on that node.

3.1 Sampling instants
---------------------

Four instants of the row set the noise. The table below gives them with the
sequencer's timing of the datasheet, section 4 (Row timing).

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Instant
     - Time
     - What is frozen
   * - Signal sample, samp_sig_top falls
     - 340 ns
     - Charge on the top plate of CS+
   * - Reset sample, samp_rst_top falls
     - 600 ns
     - Charge on the top plate of CS-
   * - Reset instant t1, ota_rst falls
     - 620 ns
     - Charge on the OTA inputs and on the OTA's cascode gates
   * - Hold instant t2, hold_track falls
     - 840 ns
     - The held output

The column is therefore seen twice, T = 340 ns apart, and the OTA twice,
T = 220 ns apart.

3.2 Transfers
-------------

**Pixel and sink.** The pixel follower, the select switch, the column line
and the sink reach the column at both samples, and the output takes their
difference. A source of density S(f) at the bottom plate of CS therefore
enters as S(f) 2 (1 - cos 2 pi f T) with T = 340 ns, which takes out its
low-frequency part.

**Top-plate switches.** Each top-plate switch leaves its plate with a charge
of rms sqrt(kT Ctop), where Ctop is the capacitance on the top plate with
the bottom plate on the column (CS and the plate's parasitics). Amplify
moves that charge onto the OTA input, so it reads as sqrt(kT Ctop) Gin / G
on the column, where Gin is the held output for each coulomb on the input
(about 1/CF, measured below) and G the transistor gain.
The bottom-plate switch opens afterwards with the top plate already
floating, so its noise leaves no charge on the top plate.

**Summing node of the OTA.** When the CF switch opens at t1, each OTA input
keeps the charge Q1 = (CF + COS + Cin) vin - CF vout - COS vcos, where Cin
is all other capacitance on the input (gate and switch capacitance). In
amplify CS joins the node, and charge conservation gives at t2::

    vout(t2) = b vin(t2) - Q1 / CF

An input-referred OTA noise e sets vin = -e at both instants, so it reaches
the held output as b e(t2) - a e(t1), with::

    a = (COS + Cin) / CF,    b = 1 + (CS + COS + Cin) / CF

Because the CS top plates were sampled to vcm and not to the OTA input, the
two coefficients differ by 1 + CS/CF = 3, and the OTA's low-frequency noise
does not cancel. The capacitances below are the bench's at tt and 85 C
(CS from bench model at tt).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Source
   * - CS
     - 503 fF
     - Four cap_cmim units of cr_network
   * - CF
     - 251.7 fF
     - Two cap_cmim units
   * - COS
     - 90.2 fF
     - One cap_cmim
   * - Cin
     - 142.3 fF
     - Input node with its neighbours pinned, less CF and COS
   * - Ctop
     - 508.9 fF
     - Top plate with the bottom plate on the column
   * - a
     - 0.92
     - (COS + Cin) / CF
   * - b
     - 3.95
     - 1 + (Ctop + COS + Cin) / CF

**Cascode gates.** The gates of M6 and M7 are refreshed during ota_rst and
float from t1 on, coupled through Cff to the folding nodes of the other
half. Any voltage that an OTA source puts on a folding node during reset is
stored on Cff at t1 and released in amplify, so the summing-node charge
alone does not give the reset instant's share. The bench therefore treats
every node that ota_rst drives and that floats afterwards as an island s
with charge Qs, and measures the held output Gs for each coulomb left on
it (an AC current into the island in the amplify configuration at 30 kHz,
where the island integrates). The reset instant's share is then::

    x1 = sum over s of Gs Qs(t1)

with Qs written from the island's charge for a volt on each pinned node
(islands.sp). The deck that pins them is checked against the netlist: every
capacitor and every gate on an island must end on a pinned node or a rail.
At tt Gs is 3.96 V/pC for each OTA input (1/CF within 0.5%), 0.54 V/pC for
the M7 gates, 0.02 V/pC for the M6 gates and nothing for the reset load. A transient at ff_hot checks x1: a 100 nA current
across M2a's channel during reset only moves the held output by -0.111 mV,
x1 predicts -0.106 mV, and the summing-node charge alone -0.160 mV. The
same current in amplify only gives +0.490 mV against the amplify deck's
+0.488 mV.

**Hold switch.** The amplify deck integrates the track switch's noise on
the hold capacitors, so the kT/C of the hold instant is in the amplify
figure. The hold_rst and amp switches close but do not open before t2.

3.3 Weighting of each source
----------------------------

The reset deck gives each device's density A1 at the probe x1, and the
amplify deck its density A2 at the held output. A device that reaches the
output at both instants enters as::

    |A2 + s A1 exp(-j 2 pi f T)|^2,    T = 220 ns

where s is -1 when its two transfers have opposite signs at low frequency
and +1 when they have the same sign. The bench finds s on eighteen test
sites (the OTA's M1 to M8, the reset load M18 and the CF shorting switches)
by a current between the two channel nets of each site at 30 kHz in both
decks, and every device whose channel joins those two nets takes that
site's sign. Any other device that reaches the output at both instants
takes the worse of the two signs. Output-referred figures are divided by
the transistor gain at the same corner, read by the gain bench's own deck
(1.986 at ff_hot and 85 C, against 1.997 for CS/CF of the netlist).

Three generators need care in .noise:

- The shot noise of gate and junction leakage (igs, igd, ibs, ibd) flows in
  amplify into the floating nodes, where .noise integrates it down to 1 Hz
  and reads up to 1.1 mV. The circuit collects it only from t1 to t2, so
  the bench weights it by 2 (1 - cos 2 pi f T) with T = 220 ns.
- The kit's PSP models give induced gate noise (igig) quasi-statically, so
  it keeps rising above each device's transit frequency (0.1 to 1 GHz
  here). It alone is dropped above 1 GHz, and every transistor's other
  generators are integrated to 20 GHz. The bench prints the part dropped
  for each configuration: at ff_hot and 85 C, 91.8 uV of the reset
  configuration's, 2.0 uV of the pixel's and 1.1 uV of amplify's.
- The kit's poly resistors (rhigh and rppd) rise above a few hundred MHz,
  up to 11.7 times their density at 100 MHz at ff_hot, where a resistor
  filtered by the capacitance of its own nodes can only fall. Their
  generators are counted to 100 MHz, and the part dropped is at most
  4.6 uV in any configuration.
- In ngspice's integrated plot (noise2) the total that it gives for each
  compiled device is wrong; the bench adds that device's generators
  instead, and checks its own integral of every device against them
  within 3%.

The bench also checks that rhigh and rppd give kT/C on 1 pF within 5%,
that a closed top-plate switch of cr_network on a cap_cmim of about CS
gives kT/C within 2% through the bench's own integration (row
noise_integration, 0.996 at ff_hot and 85 C), that every .noise run uses
the Sparse solver (KLU stops .noise), and that
the devices of each run add up to its total. Floating nodes are held by a
1e15 H inductor to the node that sets their level (the OTA inputs to the
opposite output, so CF starts discharged; the cascode gates and the reset
load to their reset levels; the sampling plates to vcm or the column),
which is open above 1 Hz and adds no noise. No node has a shunt resistor.

3.4 Pixel and sink line
-----------------------

With the first cut's sink and pixel the line is 213 uV at ff_hot (194 uV
in the earlier estimate). Per device, the mirror gate filter resistor R12
gives 151 uV, because the gate node of the mirror
carries about kT/C of its 1 pF over the two samples, and the mirror M3
gives 98 uV, the reference diode M1 58 uV and the column line 77 uV. The
line was reduced as follows, each step with the sink_compliance and
column_headroom rows met.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - Line at ff_hot
     - Knee at ff_hot
   * - First cut
     - 213 uV
     - 0.267 V
   * - C1 from 1 to 4 pF at the same 0.45 us corner
     - 163 uV
     - 0.267 V
   * - Select switch 4.5 um, follower 3 um
     - 147 uV
     - 0.268 V
   * - rppd reference string at 2.4 uA, mirror ratio 4
     - 141 uV
     - 0.249 V
   * - M3 24/4 um, M4 80/1 um, cascode tap at 0.7 segment, C1 3 pF
     - 123 uV
     - 0.269 V

Below about 120 uV the line is held by three things. The mirror M3 gives
most of what is left (68 uV at ff_hot); its current noise is about
4kT I / Vsat, and the knee limits Vsat, so lowering it further costs about
10 mV of knee for each 2 uV of noise. The column line's own resistance
gives 77 uV at the end where it is sampled, which only more capacitance on
the column would lower, at the cost of the column's settling. The follower
gives 44 uV at 2 fF of gate load on the photodiode.

3.5 Figures
-----------

The lines of the budget and the bench's figures at 85 C are given below,
from the CI run of commit 8dafa07 (bench noise, extracted OTA core, the
other cells as schematics). The weighted figures are the row's; the
unweighted ones, in brackets, are the bench's integrals of each instant
alone.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Line
     - Budget (uV)
     - tt (uV)
     - ss_cold (uV)
     - ff_hot (uV)
   * - kT/C of the two samples on CS
     - 141
     - 141.2
     - 134.9
     - 148.7
   * - Pixel and sink, two samples (unweighted)
     - 80
     - 114.4 (105.5)
     - 104.7 (100.0)
     - 125.5 (111.5)
   * - OTA, switches and hold, reset and hold instants (unweighted reset, amplify)
     - 170
     - 227.1 (143.1, 182.6)
     - 179.2 (134.2, 124.7)
     - 234.6 (154.3, 183.4)
   * - Total (row at most 300)
     - 235
     - 290.9
     - 247.5
     - 304.8

The row is met at tt and ss_cold and missed at ff_hot by 4.8 uV, where it
is listed in signoff/pending. The pixel and sink line and the OTA line are
both over their budget lines, and the kT/C line takes what the budget gave
it. The largest devices at ff_hot are the CF shorting switches of the
network M19 and M17 (94.0 and 91.8 uV, the kT/C that the CF switch leaves
on the OTA's input node), the PMOS folding sources M8a and M8b (67.3 and
67.1 uV) and the NMOS input devices M2a and M2b (66.1 uV each). The bench
recomputes every one of these figures from the netlist that it is given,
and the datasheet, section 6, carries the same figures for each corner.
The plan that would win the margin back is in the design review, section
5, with its review.

4. Power
========

Power at nominal supplies and 27 C must stay below 250 uW.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Consumer
     - Budget (uW)
     - Figure, CI run of commit 8dafa07
   * - OTA and its level shifters, core rail
     - 120
     - ota_core draws 111.6 uA at tt, 134 uW (bench startup), over its line; the total keeps its margin
   * - Column sink and its reference, pixel rail
     - 50
     - Sink and reference 39.5 uW at tt (bench pixel_op)
   * - Switch drivers, level shifters, sample-and-hold
     - 30
     - Included in the total
   * - Total, channel bench
     - 200
     - 183.2 uW at tt (bench channel), against the row's 250 uW
