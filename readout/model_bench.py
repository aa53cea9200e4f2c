# ---------------------------------------------------------------------------
# model_bench.py  channel model against a transistor read
# ---------------------------------------------------------------------------
"""Parameters of the real-number channel model from block simulations, and
its gain and linearity against one transistor read at the same corner.

The model's gain comes from the capacitances, the OTA gain table, the loop
response and the switch charges; the transistor read is only compared with.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from readout import hierarchy, measure, runlog
from readout.loop_post import margins

ROOT = Path(os.path.abspath(__file__)).parent.parent
MODEL = [ROOT / "model" / "channel_model.sv", ROOT / "model" / "model_tb.sv", ROOT / "rtl" / "sequencer.sv"]
LOOP_DECK = ROOT / "benches" / "loop.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CHANNEL = """
xdut col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top samp_rst
+ amp hold_track hold_rst vdd vddpix 0 channel
xadc_p hold_p 0 cparasitic c=20f
xadc_n hold_n 0 cparasitic c=20f
"""
CORE = "xcore inp inn outp outn vcm ota_rst vdd 0 cm cm ota_core\n"
GATES = ("g6a", "g6b", "g7a", "g7b")

# Differential outputs of the gain table and of the hold charge, V
TABLE_OUTPUTS = [round(-0.5 + 0.05 * index, 3) for index in range(21)]
HOLD_OUTPUTS = [-0.45, -0.2, 0.0, 0.2, 0.45]

# Staircase of the gain table: each output is read after the same time
# as the hold opens after amplify starts
STAIRCASE_START = 340e-9
STAIRCASE_STEP = 200e-9
STAIRCASE_PULSE = 5e-9
CAPACITANCE_HZ = 1e6

# Column steps of the linearity reads, V
INL_STEPS = [round(0.02 * index, 3) for index in range(23)]
MIN_INL_READS = 21

# Transistor read: a dummy row, then a dark and a full-scale row
ROW_START = 3e-6
ROW_PERIOD = 1e-6
READ_END = 6e-6


PHASES = ("ota_rst", "samp_sig_top", "samp_sig", "samp_rst_top", "samp_rst", "amp", "hold_track", "hold_rst")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def parse_reads(text):
    """{row: (signal level, reset level, held output)} of the model's read lines."""
    reads = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("read"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] != "read":
            raise ValueError(f"line {number} is not a read: {line!r}")
        try:
            row = int(fields[1])
            values = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"line {number} holds a field that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number} holds a non-finite value: {line!r}")
        if row in reads:
            raise ValueError(f"row {row} is read twice")
        reads[row] = values
    if not reads:
        raise ValueError("the model printed no read")
    return reads


def inl_pct(steps, outputs):
    """Largest distance from the end-point line, in percent of the span between the end points."""
    if len(steps) != len(outputs):
        raise ValueError(f"{len(steps)} steps against {len(outputs)} outputs")
    if len(steps) < MIN_INL_READS:
        raise ValueError(f"{len(steps)} reads, at least {MIN_INL_READS} are needed")
    for value in list(steps) + list(outputs):
        if not math.isfinite(value):
            raise ValueError("a step or an output is not finite")
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise ValueError("the steps do not rise")
    span = outputs[-1] - outputs[0]
    if span == 0:
        raise ValueError("the end points have the same output")
    slope = span / (steps[-1] - steps[0])
    worst = max(abs(out - (outputs[0] + slope * (step - steps[0]))) for step, out in zip(steps, outputs))
    return 100.0 * worst / abs(span)


def gain_diff_pct(model_gain, transistor_gain):
    for name, value in (("model gain", model_gain), ("transistor gain", transistor_gain)):
        if not math.isfinite(value):
            raise ValueError(f"the {name} is not finite")
    if transistor_gain == 0:
        raise ValueError("the transistor gain is zero")
    return 100.0 * abs(model_gain - transistor_gain) / abs(transistor_gain)


def polynomial_fit(levels, charges, order=2):
    """Least-squares coefficients (c0, c1, ...) of charge against level."""
    if len(levels) != len(charges) or len(levels) <= order:
        raise ValueError(f"{len(levels)} points cannot give {order + 1} coefficients")
    size = order + 1
    normal = [[sum(level ** (row + column) for level in levels) for column in range(size)] for row in range(size)]
    right = [sum(charge * level ** row for level, charge in zip(levels, charges)) for row in range(size)]

    # Gaussian elimination with partial pivoting
    scale = max(abs(value) for row in normal for value in row)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) <= 1e-12 * scale:
            raise ValueError("the levels do not fix the fit")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(column + 1, size):
            share = normal[row][column] / normal[column][column]
            for index in range(column, size):
                normal[row][index] -= share * normal[column][index]
            right[row] -= share * right[column]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        known = sum(normal[row][index] * coefficients[index] for index in range(row + 1, size))
        coefficients[row] = (right[row] - known) / normal[row][row]
    return coefficients


def interpolate(x, points):
    """Linear interpolation in [(x, y)] sorted by x; x must lie inside."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} lies outside {points[0][0]} to {points[-1][0]}")


def gain_table(curve):
    """[(output, gain)] at the midpoints of a static curve [(output, input)]
    whose outputs rise, the gain being the slope between neighbours."""
    if len(curve) < 3:
        raise ValueError(f"{len(curve)} points are too few for a gain table")
    table = []
    for (out_a, in_a), (out_b, in_b) in zip(curve, curve[1:]):
        if not out_b > out_a:
            raise ValueError("the outputs of the curve do not rise")
        if not in_b > in_a:
            raise ValueError(f"the input does not rise between outputs {out_a:.4g} and {out_b:.4g} V")
        table.append(((out_a + out_b) / 2, (out_b - out_a) / (in_b - in_a)))
    return table


PARAMETER_NAME = re.compile(r"[a-z][a-z0-9_]*")


def parameter_text(parameters, table):
    """Parameter file of the model: one 'name value' a line.

    table is [(differential output, gain)], rising in output.
    """
    if len(table) < 2:
        raise ValueError("the gain table needs two points")
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise ValueError("the gain table does not rise in output")
    lines = []
    entries = list(parameters.items()) + [("gain_points", len(table))]
    for index, (out, gain) in enumerate(table):
        entries += [(f"gain_out_{index}", out), (f"gain_{index}", gain)]
    for name, value in entries:
        if not PARAMETER_NAME.fullmatch(name):
            raise ValueError(f"{name!r} is not a parameter name")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} is not a finite number: {value!r}")
        lines.append(f"{name:<18} {value:.9g}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


def start(folder, name, text):
    """ngspice on a deck, in the background, on one thread; its output goes
    to NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})


def finish(folder, name, process, needed=()):
    try:
        returncode = process.wait(timeout=3600)
    except subprocess.TimeoutExpired:
        process.kill()
        raise
    log = folder / f"{name}.log"
    text = log.read_text()
    failed = FAILED.search(text)
    if returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name}.sp ({returncode}): "
                         f"{failed.group(0).strip() if failed else 'no message'}; see {log}")
    found = runlog.values(log)
    runlog.require(found, list(needed), log.name)
    return found


def simulate(folder, name, text, needed=()):
    return finish(folder, name, start(folder, name, text), needed)


def capacitor_deck(model, parameters):
    return f"""* capacitor value
.include {os.environ["SIGNOFF_HEADER"]}
vin in 0 dc 0 ac 1
xc in 0 {model} {parameters}
.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let farad = mag(i(vin)) / (2 * pi * 1e6)
print farad
.endc
.end
"""


class Capacitors:
    """Values of the netlist's capacitors, each geometry simulated once."""

    def __init__(self, folder):
        self.folder = folder
        self.values = {}

    def value(self, device):
        if device.model == "c":
            return hierarchy.spice_number(device.values["value"])
        if device.model == "cap_cmim":
            keys = ("w", "l")
        elif device.model == "cparasitic":
            keys = ("c",)
        else:
            raise ValueError(f"{device.path} is a {device.model}, not a capacitor the bench can read")
        if device.values.get("m", "1") != "1" or any(key not in device.values for key in keys):
            raise ValueError(f"cannot read the size of {device.path}")
        parameters = " ".join(f"{key}={device.values[key]}" for key in keys)
        key = (device.model, parameters)
        if key not in self.values:
            name = f"cap_{len(self.values)}"
            self.values[key] = simulate(self.folder, name, capacitor_deck(device.model, parameters), ["farad"])["farad"]
        return self.values[key]

    def between(self, devices, first, second):
        found = [device for device, other in hierarchy.capacitors_at(first, devices) if other == second]
        if not found:
            raise ValueError(f"no capacitor between {first} and {second}")
        return sum(self.value(device) for device in found)


def includes(title, header, netlist, cells=False):
    text = f"* {title}\n.include {header}\n.include {netlist}\n"
    text += f".include {ROOT}/spice/channel.spice\n.include {ROOT}/benches/lib/column_line.spice\n"
    if cells:
        text += f".include {os.path.expandvars(STDCELLS)}\n.include {ROOT}/benches/lib/row_phases.spice\n"
    return text


def gate_holders(prefix, devices, henry="1e12"):
    """Inductors that hold the floating cascode gates at their refresh levels
    at DC, the state that reset leaves, and leave them free above 1 Hz."""
    lines = []
    for gate in GATES:
        node = hierarchy.resolve(f"{prefix}.x1.{gate}", devices)
        level = hierarchy.resolve(f"{prefix}.vb{gate[1]}", devices)
        lines.append(f"lhold_{gate} {node} {level} {henry}")
    return "\n".join(lines) + "\n"


SUPPLIES = """vvdd     vdd_src  0  {vdd}
rvdd     vdd_src  vdd 1
vvddpix  vddpix   0  {vddpix}
vvcm     vcm_src  0  {vcm}
rvcm     vcm_src  vcm 100
"""


# Decks that start in reset with every switch closed find no operating
# point at ff_hot, so they ramp the rails from zero (uic) and hold the reset
# for POWER_UP before their first edge
POWER_UP = 1.5e-6
RAMP = 100e-9

RAMPED_SUPPLIES = f"""vvdd     vdd_src  0  pwl(0 0 {RAMP:g} {{vdd}})
rvdd     vdd_src  vdd 1
vvddpix  vddpix   0  pwl(0 0 {RAMP:g} {{vddpix}})
vvcm     vcm_src  0  pwl(0 0 {RAMP:g} {{vcm}})
rvcm     vcm_src  vcm 100
"""


def falls_at(moment):
    """A phase high from power-up that falls at moment after POWER_UP."""
    edge = POWER_UP + moment
    return f"pwl(0 0 {RAMP:g} {{vdd}} {edge:.6g} {{vdd}} {edge + 0.1e-9:.6g} 0)"


def rises_at(moment):
    edge = POWER_UP + moment
    return f"pwl(0 0 {edge:.6g} 0 {edge + 0.1e-9:.6g} {{vdd}})"


def summing_node_decks(header, netlist, channel_devices, core_devices):
    """Differential capacitance of one summing node in amplify, whole
    network and OTA core alone, outputs held and inputs driven; for the
    core also the coupling from each output with the inputs held."""
    omega = f"(2 * pi * {CAPACITANCE_HZ:g})"
    probe = f"""
.option rshunt=1e12
.control
set num_threads=1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let c_node = -imag(i(vdrive_p) - i(vdrive_n)) / {omega}
print c_node
.endc
.end
"""
    # Charge that each output couples into the summing nodes, through the
    # layout and through the input devices' drains, with the inputs held
    transfer = f"""
.option rshunt=1e12
.control
set num_threads=1
alter vdrive_p acmag = 0
alter vdrive_n acmag = 0
alter vout_n acmag = 1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let c_feed_p = imag(i(vdrive_p)) / {omega}
let c_cross_n = imag(i(vdrive_n)) / {omega}
print c_feed_p c_cross_n
alter vout_n acmag = 0
alter vout_p acmag = 1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let c_feed_n = imag(i(vdrive_n)) / {omega}
let c_cross_p = imag(i(vdrive_p)) / {omega}
print c_feed_n c_cross_p
alter vout_p acmag = 0
alter vdrive_p acmag = 0.5
alter vdrive_n acmag = -0.5
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let c_node = -imag(i(vdrive_p) - i(vdrive_n)) / {omega}
print c_node
.endc
.end
"""
    network = (includes("summing node capacitance in amplify", header, netlist) + SUPPLIES
               + phases({"amp": "{vdd}", "hold_track": "{vdd}"}) + "vcol col 0 {vddpix-1.3}\n" + CHANNEL
               + "vout_p xdut.outp 0 {vcm}\nvout_n xdut.outn 0 {vcm}\n"
               + "vdrive_p xdut.inp 0 dc {vcm} ac 0.5\nvdrive_n xdut.inn 0 dc {vcm} ac -0.5\n"
               + gate_holders("xdut.xamp", channel_devices) + probe)
    core = (includes("OTA input capacitance", header, netlist) + SUPPLIES + "vota_rst ota_rst 0 0\n" + CORE
            + "vout_p outp 0 dc {vcm} ac 0\nvout_n outn 0 dc {vcm} ac 0\n"
            + "vdrive_p inp 0 dc {vcm} ac 0.5\nvdrive_n inn 0 dc {vcm} ac -0.5\n"
            + gate_holders("xcore", core_devices) + transfer)
    return network, core


def staircase_charges(start, outputs, feedback):
    """Charge per side for each step of the staircase, from the output at
    amplify onto each output of the table in turn: first down to the lowest,
    then up."""
    levels = [start] + list(outputs)
    return [feedback * (later - earlier) / 2 for earlier, later in zip(levels, levels[1:])]


def gain_table_deck(header, netlist, charges):
    """The amplify network, released from reset as in a row, walked through
    the table's outputs by charge steps on the summing nodes.

    Each step is a 5 ns current pulse into one summing node and out of the
    other. The floating cascode gates keep the charge that the opening of
    ota_rst leaves on them, which sets the OTA's operating point in amplify.
    """
    times = [POWER_UP + STAIRCASE_START + index * STAIRCASE_STEP for index in range(len(charges))]
    points = ["0 0"]
    for moment, charge in zip(times, charges):
        current = charge / STAIRCASE_PULSE
        points += [f"{moment:.6g} 0", f"{moment + 0.1e-9:.6g} {current:.6g}",
                   f"{moment + STAIRCASE_PULSE - 0.1e-9:.6g} {current:.6g}", f"{moment + STAIRCASE_PULSE:.6g} 0"]
    wave = " ".join(points)
    reads = []
    for index in range(len(charges) + 1):
        moment = POWER_UP + STAIRCASE_START + index * STAIRCASE_STEP - 1e-9
        reads += [f"meas tran out_{index} find vout at={moment:.6g}",
                  f"meas tran in_{index} find vin at={moment:.6g}"]
    end = POWER_UP + STAIRCASE_START + len(charges) * STAIRCASE_STEP
    return (includes("OTA gain against differential output in amplify", header, netlist) + RAMPED_SUPPLIES
            + phases({"ota_rst": falls_at(100e-9),
                      "samp_sig_top": falls_at(40e-9), "samp_rst_top": falls_at(40e-9),
                      "samp_sig": falls_at(60e-9), "samp_rst": falls_at(60e-9),
                      "hold_rst": falls_at(110e-9),
                      "amp": rises_at(140e-9), "hold_track": rises_at(140e-9)})
            + "vcol col_src 0 {vddpix-1.3}\nrcol col_src line_far 5k\nxline line_far col 0 column_line\n" + CHANNEL
            + f"istep_p 0 xdut.inp pwl({wave})\nistep_n xdut.inn 0 pwl({wave})\n"
            + f".control\nset num_threads=1\nsave v(xdut.inp) v(xdut.inn) v(xdut.outp) v(xdut.outn)\n"
            + f"tran 0.5n {end:.6g} uic\nlet vout = v(xdut.outp) - v(xdut.outn)\nlet vin = v(xdut.inp) - v(xdut.inn)\n"
            + "\n".join(reads) + "\n.endc\n.end\n")


def supply_deck(header, netlist, core_devices):
    """Current of the OTA core in amplify with its outputs at vcm."""
    return (includes("OTA core supply current", header, netlist) + SUPPLIES + "vota_rst ota_rst 0 0\n" + CORE
            + "vout_p outp 0 {vcm}\nvout_n outn 0 {vcm}\nvin_p inp 0 {vcm}\nvin_n inn 0 {vcm}\n"
            + gate_holders("xcore", core_devices)
            + ".option rshunt=1e12\n.control\nset num_threads=1\nop\nlet supply = -i(vvdd)\nprint supply\n.endc\n.end\n")


def loop_deck(header, netlist, loop_devices):
    """benches/loop.sp with the gate names of the netlist in use."""
    body = LOOP_DECK.read_text().split("\n", 1)[1]
    body = re.sub(r"xcore\.(x1\.\w+|vb\d)", lambda match: hierarchy.resolve(match.group(0), loop_devices), body)
    return f"* loop gain of the amplify network\n.include {header}\n.include {netlist}\n" + body


def phases(levels):
    """Phase sources through 1 kOhm: a level, or a waveform, for each phase
    named; every other phase low."""
    lines = []
    for name in PHASES:
        lines.append(f"v{name} {name}_src 0 {levels.get(name, '0')}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines) + "\n"


def top_injection_deck(header, netlist, levels):
    """Both top-plate switches open 20 ns before their column switches, in
    reset. The step is at most 0.2 ns; the time step control refines it at
    the 0.1 ns edges."""
    steps = []
    for index, level in enumerate(levels):
        steps += [f"alter vcol dc = {level:.6g}",
                  f"tran 0.2n {POWER_UP + 60e-9:.6g} uic",
                  "let across_p = v(xdut.xnetwork.top_p) - v(xdut.xnetwork.bot_p)",
                  "let across_n = v(xdut.xnetwork.top_n) - v(xdut.xnetwork.bot_n)",
                  f"meas tran before_p_{index} find across_p at={POWER_UP + 15e-9:.6g}",
                  f"meas tran after_p_{index} find across_p at={POWER_UP + 38e-9:.6g}",
                  f"meas tran before_n_{index} find across_n at={POWER_UP + 15e-9:.6g}",
                  f"meas tran after_n_{index} find across_n at={POWER_UP + 38e-9:.6g}",
                  f"meas tran column_{index} find v(col) at={POWER_UP + 15e-9:.6g}"]
    first = falls_at(20e-9)
    second = falls_at(40e-9)
    return (includes("top-plate switch charge", header, netlist) + RAMPED_SUPPLIES
            + phases({"ota_rst": falls_at(1.0), "samp_sig_top": first, "samp_rst_top": first,
                      "samp_sig": second, "samp_rst": second})
            + "vcol col_src 0 {vddpix-1.3}\nrcol col_src line_far 5k\nxline line_far col 0 column_line\n"
            + CHANNEL + ".control\nset num_threads=1\n"
            + "save v(col) v(xdut.xnetwork.top_p) v(xdut.xnetwork.bot_p) v(xdut.xnetwork.top_n) v(xdut.xnetwork.bot_n)\n"
            + "\n".join(steps) + "\n.endc\n.end\n")


def hold_injection_deck(header, netlist, channel_devices):
    """The hold opens with the amplify network held at each output level.

    The inductors set the charge state at the operating point and stay open
    for the 60 ns of each run; at 1 H a millivolt across one for that time
    moves less than 1e-17 C, and larger values stall the time step. At
    ss_cold the operating point of the extracted core is singular at the
    rhigh strings of the common-mode sense unless every node has a shunt;
    1e12 Ohm moves a 1 pF hold by less than 1e-7 of its level in 60 ns.
    """
    steps = []
    for index, out in enumerate(HOLD_OUTPUTS):
        steps += [f"alter vfix_p dc = {-out / 2:.6g}",
                  f"alter vfix_n dc = {out / 2:.6g}",
                  "tran 20p 60n",
                  f"meas tran track_p_{index} find v(hold_p) at=15n",
                  f"meas tran track_n_{index} find v(hold_n) at=15n",
                  f"meas tran held_p_{index} find v(hold_p) at=50n",
                  f"meas tran held_n_{index} find v(hold_n) at=50n"]
    falling = "pwl(0 {vdd} 20n {vdd} 20.1n 0)"
    return (includes("hold switch charge", header, netlist) + SUPPLIES
            + phases({"amp": "{vdd}", "hold_track": falling})
            + "vcol col 0 {vddpix-1.3}\n" + CHANNEL + """
lfix_p    xdut.outn  fix_p     1
vfix_p    fix_p      xdut.inp  dc 0
lfix_n    xdut.outp  fix_n     1
vfix_n    fix_n      xdut.inn  dc 0
lbottom_p xdut.xnetwork.bot_p  col  1
lbottom_n xdut.xnetwork.bot_n  col  1
.option rshunt=1e12
""" + gate_holders("xdut.xamp", channel_devices, "1") + ".control\nset num_threads=1\n"
            + "\n".join(steps) + "\n.endc\n.end\n")


def read_deck(header, netlist):
    """A dummy row, a dark row and a row 400 mV below its reset level. The
    column source falls after the dark row's row_next and rises again after
    the next row's pixel reset; the gain is taken from the column levels
    measured at the sampling edges."""
    drop = ROW_START + 1.7e-6
    back = ROW_START + 2.4e-6
    return includes("transistor read, dark and full-scale rows", header, netlist, cells=True) + f"""
vvdd      vdd_src    0        pwl(0 0 100n {{vdd}})
rvdd      vdd_src    vdd      1
vvddpix   vpix_src   0        pwl(0 0 100n {{vddpix}})
rvddpix   vpix_src   vddpix   1
vlogic    vlogic_src 0        pwl(0 0 100n {{vdd}})
rlogic    vlogic_src vlogic   1
vvcm      vcm_src    0        pwl(0 0 100n {{vcm}})
rvcm      vcm_src    vcm      100

xphases   ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp hold_track
+         hold_rst vlogic 0 row_phases start={ROW_START:g} period={ROW_PERIOD:g}

.param col_reset={{vddpix-1.3}}
vcol      col_src    0        pwl(0 {{col_reset}} {drop:g} {{col_reset}} {drop + 20e-9:g} {{col_reset-0.4}}
+                             {back:g} {{col_reset-0.4}} {back + 20e-9:g} {{col_reset}} {READ_END:g} {{col_reset}})
rcol      col_src    line_far 5k
xline     line_far   col      0   column_line
{CHANNEL}
.tran 0.5n {READ_END:g} uic
.csparam logic_half={{vdd/2}}

.control
set num_threads=1
save v(col) v(hold_p) v(hold_n) v(samp_sig_top) v(samp_rst_top) v(hold_track)
run
meas tran t_sig_dark when v(samp_sig_top)=$&logic_half fall=2
meas tran t_sig_full when v(samp_sig_top)=$&logic_half fall=3
meas tran t_rst_dark when v(samp_rst_top)=$&logic_half fall=2
meas tran t_rst_full when v(samp_rst_top)=$&logic_half fall=3
meas tran col_sig_dark find v(col) at=t_sig_dark
meas tran col_sig_full find v(col) at=t_sig_full
meas tran col_rst_dark find v(col) at=t_rst_dark
meas tran col_rst_full find v(col) at=t_rst_full
meas tran t_hold_dark when v(hold_track)=$&logic_half fall=2
meas tran t_hold_full when v(hold_track)=$&logic_half fall=3
let hold_diff = v(hold_p) - v(hold_n)
let t_out_dark = t_hold_dark + 60e-9
let t_out_full = t_hold_full + 60e-9
meas tran out_dark find hold_diff at=$&t_out_dark
meas tran out_full find hold_diff at=$&t_out_full
.endc
.end
"""


# ---------------------------------------------------------------------------
# Parameters from the block simulations
# ---------------------------------------------------------------------------

def netlist_devices(top, netlist):
    texts = [Path(netlist).read_text(), (ROOT / "spice/channel.spice").read_text(),
             (ROOT / "benches/lib/column_line.spice").read_text()]
    return hierarchy.devices(top.strip().splitlines(), hierarchy.subcircuits(*texts))


def model_parameters(folder, header, netlist):
    """The model's parameters, its gain table, and figures of the block runs
    that the model does not take but the bench prints."""
    channel_devices = netlist_devices(CHANNEL, netlist)
    core_devices = netlist_devices(CORE, netlist)
    loop_devices = netlist_devices("xcore inp inn outp_core outn_core vcm ota_rst vdd 0 cm cm ota_core", netlist)

    # Netlist capacitors; the extracted core's couplings come from the .ac
    # runs below. Each side is read. The differential output is the mean of the two
    # sides' CS/CF, so the one-sided model takes the mean CS and the
    # harmonic mean CF (exact while the two CS are equal); COS and the hold
    # capacitor are means.
    capacitors = Capacitors(folder)
    cs_sides = [capacitors.between(channel_devices, f"xdut.xnetwork.top_{side}", f"xdut.xnetwork.bot_{side}")
                for side in "pn"]
    cf_sides = [sum(capacitors.value(device) for device, other in hierarchy.capacitors_at(summing, channel_devices)
                    if other == output and device.path.startswith("xdut.xnetwork."))
                for summing, output in (("xdut.inp", "xdut.outn"), ("xdut.inn", "xdut.outp"))]
    if not all(value > 0 for value in cf_sides):
        raise BenchError("cr_network holds no feedback capacitor on a side")
    cs = sum(cs_sides) / 2
    cf = 2 / sum(1 / value for value in cf_sides)
    cos = sum(capacitors.between(channel_devices, f"xdut.{summing}", f"xdut.xnetwork.cos_{side}")
              for summing, side in (("inp", "p"), ("inn", "n"))) / 2
    hold_c = sum(capacitors.between(channel_devices, f"hold_{side}", "0") for side in "pn") / 2

    # Summing node and OTA input in amplify; the core's couplings to the
    # outputs are part of its input capacitance with the outputs held
    network_text, core_text = summing_node_decks(header, netlist, channel_devices, core_devices)
    c_node = simulate(folder, "summing_node", network_text, ["c_node"])["c_node"]
    found = simulate(folder, "ota_input", core_text, ["c_node", "c_feed_p", "c_feed_n", "c_cross_p", "c_cross_n"])
    c_ota = found["c_node"]
    c_feed = (found["c_feed_p"] + found["c_feed_n"]) / 2
    c_cross = (found["c_cross_p"] + found["c_cross_n"]) / 2
    c_par = c_node - (cs + cf + cos + c_ota)
    if not (c_ota > 0 and c_par > 0 and cf + c_feed - c_cross > 0):
        raise BenchError(f"the summing node ({c_node:.4g} F) does not hold its capacitors and the OTA input ({c_ota:.4g} F)")

    # Gain table, from the output that the dark level gives in amplify
    vcm = float(os.environ["SIGNOFF_VCM"])
    charges = staircase_charges(-2 * cos / cf * vcm, TABLE_OUTPUTS, cf)
    names = [f"{kind}_{index}" for index in range(len(charges) + 1) for kind in ("out", "in")]
    found = simulate(folder, "gain_table", gain_table_deck(header, netlist, charges), names)
    curve = [(found[f"out_{index}"], found[f"in_{index}"]) for index in range(1, len(charges) + 1)]
    table = gain_table(curve)
    offset = interpolate(0.0, curve)

    # Loop at the outputs at vcm
    simulate(folder, "loop", loop_deck(header, netlist, loop_devices))
    margin_deg, crossover_hz = margins(folder / "loop_amp_0.txt")
    swing = [margins(folder / f"loop_amp_{point}.txt") for point in (1, 2)]

    # The slew estimate takes the core's whole current into one side's load
    supply = simulate(folder, "supply", supply_deck(header, netlist, core_devices), ["supply"])["supply"]
    slew = supply / (hold_c + cf)

    # Top-plate switches at the dark and full-scale column levels
    vddpix = float(os.environ["SIGNOFF_VDDPIX"])
    levels = [vddpix - 1.3, vddpix - 1.7]
    names = [f"{kind}_{side}_{index}" for index in range(2) for side in "pn" for kind in ("before", "after")]
    names += [f"column_{index}" for index in range(2)]
    found = simulate(folder, "top_charge", top_injection_deck(header, netlist, levels), names)
    for index in range(2):
        for side in "pn":
            if abs(found[f"before_{side}_{index}"] - (vcm - found[f"column_{index}"])) > 5e-3:
                raise BenchError("a sampling switch of the top-charge run is not closed before its edge")
    charges = [cs * (found[f"after_{side}_{index}"] - found[f"before_{side}_{index}"])
               for index in range(2) for side in "pn"]
    column = [found[f"column_{index}"] for index in range(2) for _ in "pn"]
    top_q0, top_q1 = polynomial_fit(column, charges, order=1)

    # Hold switches at five output levels, each side at its own level
    names = [f"{kind}_{side}_{index}" for index in range(len(HOLD_OUTPUTS)) for side in "pn" for kind in ("track", "held")]
    found = simulate(folder, "hold_charge", hold_injection_deck(header, netlist, channel_devices), names)
    offsets, charges = [], []
    for index in range(len(HOLD_OUTPUTS)):
        for side in "pn":
            offsets.append(found[f"track_{side}_{index}"] - vcm)
            charges.append(hold_c * (found[f"held_{side}_{index}"] - found[f"track_{side}_{index}"]))
    hold_q0, hold_q1, hold_q2 = polynomial_fit(offsets, charges, order=2)

    parameters = {
        "cs": cs, "cf": cf, "cos": cos, "c_feed": c_feed, "c_cross": c_cross, "c_ota": c_ota, "c_par": c_par,
        "hold_c": hold_c,
        "ota_offset": offset, "crossover_hz": crossover_hz, "phase_margin_deg": margin_deg, "slew_v_per_s": slew,
        "top_q0": top_q0, "top_q1": top_q1, "hold_q0": hold_q0, "hold_q1": hold_q1, "hold_q2": hold_q2,
    }
    record = {"cf_p": cf_sides[0], "cf_n": cf_sides[1], "c_node": c_node, "supply_a": supply,
              "crossover_high_hz": swing[0][1], "crossover_low_hz": swing[1][1],
              "margin_high_deg": swing[0][0], "margin_low_deg": swing[1][0]}
    return parameters, sorted(table), record


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def run_model(folder, parameter_file, rows):
    rows_file = folder / "model_rows.txt"
    rows_file.write_text("".join(f"{signal:.9f} {reset:.9f}\n" for signal, reset in rows))
    image = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(path) for path in MODEL],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameter_file}", f"+reads={rows_file}",
                           f"+vcm={os.environ['SIGNOFF_VCM']}"], capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?i)fatal|error", done.stdout + done.stderr):
        raise BenchError(f"the model run failed; see {folder / 'model.log'}")
    reads = parse_reads(done.stdout)
    if sorted(reads) != list(range(len(rows))):
        raise BenchError(f"the model read rows {sorted(reads)}, not 0 to {len(rows) - 1}")
    return reads


def write_inl(path, steps, outputs):
    slope = (outputs[-1] - outputs[0]) / (steps[-1] - steps[0])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step_v", "output_v", "deviation_pct"])
        for step, out in zip(steps, outputs):
            deviation = out - (outputs[0] + slope * (step - steps[0]))
            writer.writerow([f"{step:.6f}", f"{out:.9f}", f"{100 * deviation / abs(outputs[-1] - outputs[0]):.6f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = runlog.run_folder()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        for path in MODEL + [LOOP_DECK]:
            if not path.exists():
                raise BenchError(f"missing {path}")

        # The transistor read runs beside the block runs; it shares nothing
        # with them
        read = start(folder, "read", read_deck(header, netlist))
        try:
            parameters, table, record = model_parameters(folder, header, netlist)
        except BaseException:
            read.kill()
            raise
        parameter_file = folder / "model_params.txt"
        parameter_file.write_text(parameter_text(parameters, table))

        # Transistor read
        names = ["col_sig_dark", "col_rst_dark", "col_sig_full", "col_rst_full", "out_dark", "out_full"]
        found = finish(folder, "read", read, names)
        dark = (found["col_sig_dark"], found["col_rst_dark"])
        full = (found["col_sig_full"], found["col_rst_full"])
        transistor_gain = measure.gain_from_reads(dark[1] - dark[0], found["out_dark"],
                                                  full[1] - full[0], found["out_full"])

        # Model: a dummy row, the two transistor rows, then the linearity rows
        reset = dark[1]
        rows = [dark, dark, full] + [(reset - step, reset) for step in INL_STEPS]
        reads = run_model(folder, parameter_file, rows)
        model_gain = measure.gain_from_reads(dark[1] - dark[0], reads[1][2], full[1] - full[0], reads[2][2])
        outputs = [reads[3 + index][2] for index in range(len(INL_STEPS))]
        write_inl(folder / "model_inl.csv", INL_STEPS, outputs)
        inl = inl_pct(INL_STEPS, outputs)
        difference = gain_diff_pct(model_gain, transistor_gain)
    except (BenchError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.6g}" for name, value in parameters.items()]
    lines += [f"{name} = {value:.6g}" for name, value in record.items()]
    lines += [f"table_gain_{index} = {gain:.6g}" for index, (_, gain) in enumerate(table)]
    lines += [f"transistor_out_dark = {found['out_dark']:.6g}", f"transistor_out_full = {found['out_full']:.6g}",
              f"model_out_dark = {reads[1][2]:.6g}", f"model_out_full = {reads[2][2]:.6g}",
              f"transistor_gain = {transistor_gain:.6g}", f"model_gain = {model_gain:.6g}",
              f"gain_diff_pct = {difference:.4g}", f"inl_pct = {inl:.4g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
