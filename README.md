# etacolumnreadout

etacolumnreadout is a column readout channel for an intraoral dental X-ray
sensor on IHP SG13G2. It reads a scintillator-covered 3T pixel by delta
double sampling (signal, then reset), turns the difference into a
differential charge on a charge-redistribution network, amplifies it at a
gain of 2.00 with a fully differential, self-biased, inverter-based folded
cascode OTA whose cascodes are regulated in feedforward, and holds the
result on 1 pF for the column ADC that follows. A SystemVerilog sequencer
makes the row phases from a 50 MHz clock and a row-start pulse.

```
  vddpix                                    vdd (core)
    |                                         |
 pd-[pixel]--col--+--[cr_network]--inp/inn--[ota_core]--outp/outn--[sample_hold]--hold_p/hold_n
    rst_b sel     |   CS, CF, COS      ^     ota + cmfb    |           1 pF each
                [column_sink]          |     (vcm)         |
                  10 uA                +------ CF ---------+
                                  phases (1.2 V, shifted to vddpix inside the cells)
              clk 50 MHz, row_start --[sequencer]-- row_next, pix_rst to the row driver
```

## 1. Results

The figures below come from ngspice at the three corners of the
specification: tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 2.97 V, -40 C,
worst-case passives) and ff_hot (1.32 V, 3.63 V, 85 C, best-case passives).
The OTA core (ota_core) is drawn in Magic, and every bench that holds it
simulates its extracted netlist, gain error and settling among them; the
other cells are simulated as schematics (xschem cells and the hand-written
channel above them). Sign-off calls a row met on the schematic whenever a
bench holds any schematic cell, so rows that hold the extracted core say so
too. The benches ota_op and equations read the operating point of core
devices on replicas, kit devices of the schematic's size whose terminals
copy the device's nets in the extracted core. The bench cmloop cuts the
common-mode loop between the two halves of the averaging node, which the
core brings out as the pins cm_sense and cm_input.
The real-number model (`model/channel_model.sv`)
takes its parameters from block runs at each corner, the extracted core
among them, and is compared with a transistor read by the bench model. The noise
figure is an estimate from .noise and the sampled kT/C of the channel's
capacitors, because ngspice has no periodic noise analysis; its decks are the
plain decks of `benches/noise`, integrated to 20 GHz (induced gate noise to
1 GHz) and referred to the column by the transistor gain. Items that miss
are listed, with their reasons, in `signoff/pending`. The drawn core is
signed off on its own in `signoff/ota_core.toml` (DRC, LVS, its gain and the
project's own LU.b and wide-metal spacing script).

<!-- results start -->
The table below was copied by tools/results.py from the table that the CI run (.ci/run, make check, signoff run signoff/channel.toml) on a clean clone of commit 7b72d70 left in build/signoff/channel/spec/table.md. The last column, added by the same script from each row's bench, says what the figure was simulated on; the Status column is sign-off's own, which says "on the schematic" whenever a bench holds any schematic cell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated on |
|---|---|---|---|---|---|---|---|---|
| Whole channel reads three rows, typical corner | at most 2 | 1.1123 | % | tt | 1.1123 | 1.1123 | met on the schematic | extracted OTA core, other cells schematic |
| Whole channel reads three rows | at most 2 | 1.3786 | % | ff_hot | 0.93744 | 1.3786 | met on the schematic | extracted OTA core, other cells schematic |
| Double-sampled gain error, 400 mV column step | at most 2 | 0.83526 | % | ff_hot | 0.60756 | 0.83526 | met on the schematic | extracted OTA core, other cells schematic |
| Settling to 0.1 % of the final output after the amplify edge | at most 200 | 166.3 | ns | ff_hot | 138.3 | 166.3 | met on the schematic | extracted OTA core, other cells schematic |
| Differential loop phase margin, gain 2, real load | at least 60 | 95.48 | deg | ff_hot | 95.48 | 97.45 | met on the schematic | extracted OTA core, other cells schematic |
| Output common mode 1 us after a 10 us rail ramp | at most 20 | 14.386 | mV | ss_cold | 1.963 | 14.386 | met on the schematic | extracted OTA core, other cells schematic |
| Column-referred noise at 85 C, .noise plus sampled kT/C | at most 300 | 304.8 | uV | ff_hot temp=85 | 247.5 | 304.8 | missed on the schematic | extracted OTA core, other cells schematic |
| Power from both rails | at most 250 | 183.27 | uW | tt | 183.27 | 183.27 | met on the schematic | extracted OTA core, other cells schematic |
| Column-to-column gain mismatch, sigma over mean | at most 0.002 | 0.00064345 |  | tt, sigma/mean of 30 samples | 0.00064345 | 0.00064345 | met on the schematic (stretch) | extracted OTA core, other cells schematic |
| INL over full swing, share of full scale | at most 0.1 | 0.05914 | % | ff_hot | 0.01797 | 0.05914 | met on the schematic (stretch) | model, parameters from the extracted OTA core |
| Differential DC gain, .ac over the published expression | at least 0.5, at most 2 | 0.8793 |  | ff_hot | 0.8793 | 0.9636 | met | extracted OTA core |
| Unity-gain frequency, .ac over the published expression | at least 0.5, at most 2 | 0.813 |  | ff_hot | 0.813 | 0.8364 | met | extracted OTA core |
| Common-mode loop phase margin | at least 45 | 54.57 | deg | ff_hot | 54.57 | 59.83 | met on the schematic | extracted OTA core, other cells schematic |
| Model gain against transistor gain | at most 0.3 | 0.07669 | % | ss_cold | 0.05742 | 0.07669 | met on the schematic | model against a transistor read, extracted OTA core |
| Self-checking bench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus, with the model |
| Unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | sequencer after the OpenROAD flow |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 14.575 | ns | tt | 14.575 | 14.575 | met | sequencer after the OpenROAD flow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.2228 | ns | tt | 0.2228 | 0.2228 | met | sequencer after the OpenROAD flow |
| Double-sampled gain error, 400 mV column step, core rail at 1.08 V | at most 2 | 1.1749 | % | ff_hot vdd=1.08 | 0.59866 | 1.1749 | met on the schematic | extracted OTA core, other cells schematic |
| First two rows after an idle that lifted the held nodes to 1.2 V, read error over the 0.8 V span | at most 2 | 1.3829 | % | ff_hot | 0.93946 | 1.3829 | met on the schematic | extracted OTA core, other cells schematic |
| Held common mode that the idle bench sets in the idle, before the clear cycle | at least 1.1 | 1.1942 | V | ff_hot | 1.1942 | 1.1969 | met on the schematic | extracted OTA core, other cells schematic |
| Noise bench's own integration of a closed switch on cap_cmim, share of kT/C | at least 0.98, at most 1.02 | 0.9956 |  | ff_hot temp=85 | 0.9956 | 1 | met on the schematic | extracted OTA core, other cells schematic |
| Settling to 0.1 % after the amplify edge with the core rail at 1.08 V | at most 200 | 195.4 | ns | ff_hot vdd=1.08 | 138.3 | 195.4 | met on the schematic | extracted OTA core, other cells schematic |
| OTA differential DC gain, outputs at vcm plus and minus 0.2 V | at least 60 | 58.518 | dB | ss_cold | 58.518 | 59.56 | missed | extracted OTA core |
| Least VDS - VDsat of M5 to M8, outputs at vcm plus and minus 0.2 V | at least 50 | 17.454 | mV | ff_hot | 17.454 | 55.643 | missed | extracted OTA core |
| OTA differential DC gain, outputs at vcm plus and minus 0.2 V, vdd 1.08 and 1.32 V | at least 60 | 50.96 | dB | ff_hot vdd=1.08 | 50.96 | 63.187 | missed | extracted OTA core |
| Least VDS - VDsat of M5 to M8, outputs at vcm plus and minus 0.2 V, vdd 1.08 and 1.32 V | at least 50 | -18.936 | mV | ff_hot vdd=1.08 | -18.936 | 69.825 | missed | extracted OTA core |
| Differential loop phase margin in the reset configuration | at least 45 | 100.46 | deg | ff_hot | 100.46 | 109.19 | met on the schematic | extracted OTA core, other cells schematic |
| Common-mode loop phase margin in the reset configuration | at least 45 | 71.57 | deg | ff_hot | 71.57 | 82.17 | met on the schematic | extracted OTA core, other cells schematic |
| Differential loop crossover in the amplify configuration, outputs at vcm and at vcm plus and minus 0.2 V | at least 8.5 | 15.493 | MHz | tt | 15.493 | 16.334 | met on the schematic | extracted OTA core, other cells schematic |
| Differential loop crossover in amplify, outputs at vcm and at both extremes, -40 and 85 C | at least 8.5 | 10.53 | MHz | ss_cold temp=85 | 10.53 | 23.556 | met on the schematic | extracted OTA core, other cells schematic |
| Differential loop phase margin, outputs at vcm and at vcm plus and minus 0.2 V | at least 60 | 95.48 | deg | ff_hot | 95.48 | 97.45 | met on the schematic | extracted OTA core, other cells schematic |
| Differential loop phase margin, outputs at vcm and at both extremes, -40 and 85 C | at least 60 | 93.9 | deg | ff_hot temp=-40 | 93.9 | 98.87 | met on the schematic | extracted OTA core, other cells schematic |
| Differential loop phase margin in the reset configuration, -40 and 85 C | at least 45 | 100.46 | deg | ff_hot temp=85 | 100.46 | 110.34 | met on the schematic | extracted OTA core, other cells schematic |
| Common-mode loop phase margin, outputs at vcm and at vcm plus and minus 0.2 V | at least 45 | 54.57 | deg | ff_hot | 54.57 | 59.83 | met on the schematic | extracted OTA core, other cells schematic |
| Common-mode loop phase margin, outputs at vcm and at both extremes, -40 and 85 C | at least 45 | 48.82 | deg | ff_hot temp=-40 | 48.82 | 63.4 | met on the schematic | extracted OTA core, other cells schematic |
| Common-mode loop phase margin in the reset configuration, -40 and 85 C | at least 45 | 66.83 | deg | ff_hot temp=-40 | 66.83 | 82.17 | met on the schematic | extracted OTA core, other cells schematic |
| Worst R_on C of a switch near vcm over a tenth of its phase, 0.3 to 0.8 V | at most 1 | 0.4796 |  | ff_hot | 0.42341 | 0.4796 | met on the schematic | schematic |
| Level shifter reaches both rails, pixel rail at both ends of its range | at least 1 | 1 |  | tt vddpix=2.97 | 1 | 1 | met on the schematic | schematic |
| Level shifter delay, pixel rail at both ends of its range | at most 5 | 1.8595 | ns | ff_hot vddpix=2.97 | 1.417 | 1.8595 | met on the schematic | schematic |
| Largest voltage across an sg13_lv device of the level shifter in transient | at most 1.32 | 1.3506 | V | ff_hot vddpix=2.97 | 1.1653 | 1.3506 | missed on the schematic | schematic |
| Column movement in the last 20 ns before each sampling edge | at most 0.4 | 0.286 | mV | ss_cold | 0.181 | 0.286 | met on the schematic | extracted OTA core, other cells schematic |
| Column at full scale with the hard reset | at least 1.2 | 1.3883 | V | ss_cold | 1.3883 | 2.0311 | met on the schematic | schematic |
| Column voltage at which the sink current falls by 1% | at most 0.3 | 0.26857 | V | ff_hot | 0.19137 | 0.26857 | met on the schematic | schematic |
| Largest cascode-gate step from the end of the refresh to 15 ns after ota_rst opens | at most 5 | 70.047 | mV | ff_hot | 38.986 | 70.047 | missed on the schematic | extracted OTA core, other cells schematic |
| Largest cascode-gate step after ota_rst opens, core rail at 1.08 V | at most 5 | 47.307 | mV | tt vdd=1.08 | 38.986 | 47.307 | missed on the schematic | extracted OTA core, other cells schematic |
| Time for every cascode gate to come within 1 mV of its refreshed level after amplify | at most 124 | 282.03 | ns | ff_hot | 208.39 | 282.03 | missed on the schematic | extracted OTA core, other cells schematic |
| Time for every cascode gate to come within 1 mV of its refreshed level, core rail at 1.08 V | at most 124 | 250.18 | ns | ff_hot vdd=1.08 | 190.14 | 250.18 | missed on the schematic | extracted OTA core, other cells schematic |
<!-- results end -->

The sequencer rows come from Icarus and the OpenROAD flow, not from ngspice.
The self-checking sequencer bench runs the sequencer with the real-number
model on its phases: it checks the phases against the row table at every
falling edge, their order and non-overlap after every rising edge, and each
of 13 held outputs against twice the column step less the 0.4 V range shift,
within 16 mV (the 2 % gain error limit of the 0.8 V output span). It runs
the model with its defaults (the drawn capacitor ratios and an OTA gain of
1000), since benches share no results. Every bench that holds the OTA
core, the gain error and settling benches among them, simulates its
extracted netlist. The table's last column says what each row was
simulated on in the run named above it, although sign-off's Status says
"on the schematic" because the other cells of those benches are
schematics.

## 2. Set-up and use

The project needs ngspice 45 with XSPICE and its Icarus d_cosim bridge
(ivlng), xschem 3.4, Icarus Verilog 13, Yosys, OpenROAD with its flow
scripts in `FLOW_HOME`, Magic, Netgen, KLayout with its Python module, the
IHP SG13G2 kit 0.3.0 with its ngspice models compiled, and `signoff`, the
sign-off command that judges every row of the specification. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`. On a fresh
machine that carries these tools, the steps below build and check the
project.

```sh
export PDK_ROOT=/opt/pdk            # holds ihp-sg13g2/; the Makefile sets PDK itself
python3 -m pip install pytest matplotlib scipy numpy klayout
mkdir -p "$HOME/.xschem"            # xschem writes its state there
make all                            # netlists, sequencer image, drawn OTA core
make channel                        # whole-channel read at typical, about 19 minutes
make check                          # the test command: pytest, then signoff run on each configuration
```

| Command | What it does |
|---|---|
| `make channel` | Builds the netlists and the sequencer, runs the whole-channel read at typical, prints its figures and writes `build/channel_read.png` |
| `make check` | The test command: pytest, then `signoff run` on every configuration in `signoff/` |
| `make datasheet-images` | Remakes the datasheet's read, Bode, noise and model INL pictures in `doc/` from runs at typical; the channel read among them takes about 19 minutes |
| `make layout`, `make layout-image` | Draws the OTA core into `build/layout/ota_core.gds` and renders `doc/ota_core_layout.png` |
| `make schematic-image` | Renders `doc/ota_schematic.png` from `xschem/ota.sch`; needs xvfb-run |
| `make crossings` | Runs each block's shortest bench at the six crossings of the ranges, about 10 minutes with `make -j10` |

`.ci/run` installs the packages that it uses, builds everything from source
and runs `make check`, then prints `signoff/pending`. On an 8-core machine
the whole run of commit 389f084 took 2784 s, of which the channel's rows
took 2455 s, its three planted faults 291 s (the feedback-unit slip is read
by the gain bench at 1.08 V) and the drawn core's configuration about
25 s. Its figures are the same as those of the run named above the table.

The leaf cells are drawn xschem schematics in `xschem/`, and `make
netlists` writes their SPICE netlists into `build/netlists/`. They replaced
schematics that a script had typed out from small source netlists. When
they did, the nine new netlists were compared with those of commit a1d1b74
as sorted lines without comments, and every one was the same, device for
device (pixel 3 lines, column_sink 19, level_shifter 10, cr_network 72, ota
34, cmfb 114, ota_bias 17, ota_core 168, sample_hold 22). netgen also
matched each cell uniquely.

The benches that run the channel start from a power-up with the rails
ramped in 100 ns. The whole-channel bench reads a dummy row at 5 us and its
three measured rows from 6 us, because the column sink's filtered mirror is
within 3% of its current only after about 6 us at ss_cold, and the first
row after power-up starts from discharged sampling plates. The settling
bench likewise reads a dummy row at 3 us and weighs the dark and full-scale
rows after it. The idle bench reads a dummy row, idles for 2 us, lifts both
held nodes to 1.2 V early in the idle, as well leakage would lift floating
nodes in a long idle, and then reads a dark and a full-scale row. The
sequencer runs in ngspice through d_cosim on Icarus, and every phase
reaches the analog cells through kit standard cells and the channel's own
level shifters.

The crossings are set in `signoff/crossings/crossings.toml`, and their
record is in `doc/crossings.rst`.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as drawn xschem schematics and their symbols |
| `spice/` | The channel above the leaf cells, hand-written SPICE |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration; `benches/noise` holds the noise bench's decks |
| `readout/` | Python measurement code, bench scripts and the published OTA equations |
| `rtl/`, `tb/` | The sequencer and its testbenches |
| `model/` | The real-number SystemVerilog model of the channel and its row-read testbench |
| `flow/` | The sequencer through the kit's stock OpenROAD flow, slow and fast corners |
| `layout/` | The Magic Tcl script that draws the OTA core, its GDS fix-up and render scripts, and the LU.b and wide-metal spacing script |
| `tests/` | pytest tests of the measurement code, self-written cases and the planted faults |
| `signoff/` | The sign-off configurations (channel, drawn OTA core, crossings), the locked limits and the pending list |
| `doc/` | Datasheet, error budget, design review and failure notes |
| `mk/` | Make rules included by the Makefile: layout, crossings, the sequencer flow, the datasheet's curves and the schematic picture |
| `tools/` | Scripts that copy the sign-off figures into the README and the datasheet, and render the schematic picture |
