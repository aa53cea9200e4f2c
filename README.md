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

Every figure below comes from the schematic netlists (xschem cells and the
hand-written channel above them) simulated in ngspice at the three corners
of the specification: tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 2.97 V,
-40 C, worst-case passives) and ff_hot (1.32 V, 3.63 V, 85 C, best-case
passives). No figure comes from an extracted layout yet, because ota_core
is not drawn, and the real-number model is not built. The noise figure is
an estimate from .noise and the kT/C of the netlist's capacitors, since
ngspice has no periodic noise analysis. Items that miss are listed, with
their reasons, in `signoff/pending`.

<!-- results start -->
<!-- results end -->

## 2. Set-up and use

The project needs the tools of its machine image: ngspice 45 with XSPICE
and the Icarus d_cosim bridge, xschem, Icarus Verilog, Yosys, OpenROAD with
its flow scripts, Magic, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the sign-off command that judges every row of the specification.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | Builds the netlists and the sequencer, runs the whole-channel read at typical, prints its figures and writes `doc/channel_read.png` |
| `make check` | The test command: pytest, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the packages that it uses, builds everything from source
and runs `make check`, then prints `signoff/pending`. The schematics in
`xschem/` are generated: edit `xschem/src/NAME.cir` and run
`python3 tools/schematic.py NAME`.

The benches that run the channel start from a power-up with the rails
ramped in 100 ns and read their first row at 3 us, because the column
sink's filtered mirror takes about 3 us to reach its current. The
sequencer runs in ngspice through d_cosim on Icarus, and every phase
reaches the analog cells through kit standard cells and the channel's own
level shifters.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, typed out by `tools/schematic.py` from `xschem/src/*.cir` |
| `spice/` | The channel above the leaf cells, hand-written SPICE |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration |
| `readout/` | Python measurement code, bench scripts and the published OTA equations |
| `rtl/`, `tb/` | The sequencer and its testbenches |
| `flow/` | The sequencer through the kit's stock OpenROAD flow, slow and fast corners |
| `tests/` | pytest tests of the measurement code, self-written cases and the planted faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, error budget, design review and failure notes |
