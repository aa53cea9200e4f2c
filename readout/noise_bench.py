# ---------------------------------------------------------------------------
# noise_bench.py  column-referred noise estimate of the channel
# ---------------------------------------------------------------------------
"""Noise of the channel, referred to the column line.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: .noise of each configuration at
the instant that a sample is taken, each source weighted by the transfer
that the row's timing gives it, plus the kT/C of the sampling capacitors.
The derivation is in the Error budget of the channel, section 3.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from readout import hierarchy, noise, runlog

BOLTZMANN = 1.380649e-23
ROOT = Path(os.path.abspath(__file__)).parent.parent

# Row timing: signal and reset samples of the column, opening of ota_rst
# and opening of the hold
SIGNAL_TO_RESET = 340e-9
RESET_TO_HOLD = 220e-9

# Devices of the pixel and sink line, and of the OTA core
PIXEL_LINE = ("xpix.", "xdut.xsink.", "xline.")
OTA = "xdut.xamp."

# Nodes that ota_rst drives and that float from its opening to the hold:
# the OTA inputs (CF switches) and the OTA's own held nodes (cascode gate
# refresh and reset load). Each keeps the charge that reset leaves on it.
INPUTS = ("xdut.inp", "xdut.inn")
HELD = ("xdut.xamp.x1.g6a", "xdut.xamp.x1.g6b", "xdut.xamp.x1.g7a", "xdut.xamp.x1.g7b",
        "xdut.xamp.x1.xda", "xdut.xamp.x1.xdb")
ISLANDS = INPUTS + HELD

# Gates of the switches round the islands. An extracted core couples them to
# the islands through its wiring, and they must keep their levels of the
# deck, never be pinned at those of reset, which close the switches.
SWITCH_CONTROLS = ("xdut.xamp.x1.rst_b",)

# Capacitors of cr_network, by the nets that each joins
NETWORK = {
    "cs_p": ("xdut.xnetwork.top_p", "xdut.xnetwork.bot_p"),
    "cs_n": ("xdut.xnetwork.top_n", "xdut.xnetwork.bot_n"),
    "cf_p": ("xdut.inp", "xdut.outn"),
    "cf_n": ("xdut.inn", "xdut.outp"),
    "cos_p": ("xdut.inp", "xdut.xnetwork.cos_p"),
    "cos_n": ("xdut.inn", "xdut.xnetwork.cos_n"),
}

# Shot noise of gate and junction leakage. In amplify it flows into the
# floating nodes, where .noise integrates it from 1 Hz up, while the circuit
# collects it only between the opening of ota_rst and the hold.
LEAKAGE = ("igs", "igd", "ibs", "ibd")

# Top of the .noise sweeps. Above about 1 GHz the kit's PSP models give
# induced gate noise (igig) quasi-statically, so it keeps rising past each
# device's transit frequency (0.1 to 1 GHz for the OTA, sink and pixel
# devices) instead of levelling off. The fastest pole of the sampled
# networks, a switch with CS, lies near 265 MHz.
NOISE_TOP = 1e9

# The kit's poly resistors (r3_cmc, known by their body thermal noise) stop
# being physical at high frequency: the output density of each rhigh
# segment of the common-mode sense rises by six orders from 250 MHz to
# 1 GHz at ff, 85 C, 1.08 V, while every MOS device keeps falling. Their
# generators are counted up to this frequency, where each resistor is long
# filtered by the capacitance of its own nodes, and ngspice's totals for
# them, which hold the rise, are not compared.
RESISTOR = "body thermal noise"
RESISTOR_LIMIT = 100e6

# Inductor that holds a floating node at its operating voltage; above 1 Hz
# it is an open circuit of more than 6e15 Ohm and adds no noise
HOLDING = "1e15"

# Frequencies of the capacitance and charge probes. CHARGE_HZ lies above
# the leakage corners of the floating nodes and below the loop's dynamics.
CAPACITANCE_HZ = 1e6
CHARGE_HZ = 3e4

# Devices listed for each configuration, and OTA devices whose signs at the
# two instants are measured
LISTED = 6
SIGNED = 12


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

PHASES = ("ota_rst", "samp_sig_top", "samp_sig", "samp_rst_top", "samp_rst", "amp", "hold_track", "hold_rst")

SUPPLIES = """
vvdd      vdd      0  {vdd}
vvddpix   vddpix   0  {vddpix}
vvcm      vcm_src  0  {vcm} ac 1
rvcm      vcm_src  vcm 100
"""

CHANNEL = """
xdut col vcm hold_p hold_n ota_rst samp_sig_top samp_sig samp_rst_top samp_rst
+ amp hold_track hold_rst vdd vddpix 0 channel
xadc_p hold_p 0 cparasitic c=20f
xadc_n hold_n 0 cparasitic c=20f
"""

COLUMN_SOURCE = """
vcol col_src 0 {vddpix-1.3}
rcol col_src line_far 5k
xline line_far col 0 column_line
"""

# The photodiode is held by a source because its reset noise is not part
# of the figure
PIXEL = """
vsel sel 0 {vddpix}
vrstb rst_b 0 {vddpix}
vpd pd 0 {vddpix-0.2}
xpix pd rst_b sel line_far vddpix 0 pixel
xline line_far col 0 column_line
"""

HELD_OUTPUT = "v(hold_p)-v(hold_n)"


def phase_sources(high):
    lines = []
    for name in PHASES:
        level = "{vdd}" if name in high else "0"
        lines.append(f"v{name} {name}_src 0 {level}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines) + "\n"


def holding(pairs):
    """An inductor from each floating node to the node that sets its level."""
    return "".join(f"lhold_{index} {node} {level} {HOLDING}\n" for index, (node, level) in enumerate(pairs))


def held_at(levels, prefix="held"):
    """Inductors that hold nodes at fixed levels."""
    lines = []
    for index, (node, volts) in enumerate(levels.items()):
        lines.append(f"v{prefix}_{index} {prefix}_{index} 0 {volts:.9g}")
        lines.append(f"l{prefix}_{index} {node} {prefix}_{index} {HOLDING}")
    return "\n".join(lines) + "\n"


def forced_at(levels):
    """Ideal sources that pin nodes for a capacitance probe."""
    return "".join(f"vforce_{index} {node} 0 {volts:.9g}\n" for index, (node, volts) in enumerate(levels.items()))


def plates(*names):
    """Sampling capacitor plates of cr_network: top plates to vcm, bottom plates to the column."""
    return [(f"xdut.xnetwork.{name}", "vcm" if name.startswith("top") else "col") for name in names]


HOLD_TO_VCM = [("hold_p", "vcm"), ("hold_n", "vcm")]


def header(title):
    return f"""* {title}
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {ROOT}/spice/channel.spice
.include {ROOT}/benches/lib/column_line.spice
.option sparse
{SUPPLIES}"""


def noise_deck(name, title, body, output):
    return f"""{header(title)}
{body}
.noise {output} vvcm dec 20 1 {NOISE_TOP:g} 1
.control
set num_threads=1
set filetype=ascii
run
setplot noise1
write {name}_density.raw
setplot noise2
write {name}_total.raw
print onoise_total
.endc
.end
"""


def op_deck(title, body, quantities):
    probes = "\n".join(f"let node_{index} = {quantity}\nprint node_{index}" for index, quantity in enumerate(quantities))
    return f"""{header(title)}
{body}
.control
set num_threads=1
op
{probes}
.endc
.end
"""


def sweep_deck(title, body, sources, measure, frequency):
    """One .ac point for each source in turn, the others at zero.

    measure(index) gives the let lines that read the result of source index.
    """
    steps = ["alter vvcm acmag = 0"]
    for index, source in enumerate(sources):
        steps.append(f"alter {source} acmag = 1")
        steps.append(f"ac lin 1 {frequency:g} {frequency:g}")
        steps += measure(index)
        steps.append(f"alter {source} acmag = 0")
    return f"""{header(title)}
{body}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def capacitance_measure(source, node):
    def lines(index):
        ratio = f"i({source[index]}) / v({node[index]})"
        return [f"let c_{index} = -imag({ratio}) / (2 * pi * {CAPACITANCE_HZ:g})",
                f"let loss_{index} = abs(real({ratio})) / abs(imag({ratio}))",
                f"print c_{index}", f"print loss_{index}"]
    return lines


def transfer_measure(output):
    def lines(index):
        return [f"let re_{index} = real({output})", f"let im_{index} = imag({output})",
                f"print re_{index}", f"print im_{index}"]
    return lines


def resistor_deck(kind, length):
    """A kit resistor on 1 pF: if it makes thermal noise, its total is kT/C."""
    return f"""* {kind} noise check
.include {os.environ["SIGNOFF_HEADER"]}
.option sparse
vin in 0 0 ac 1
xr in out 0 {kind} w=0.5u l={length} m=1 b=0
xc out 0 cap_cmim w=25.7u l=25.7u m=1
.noise v(out) vin dec 20 1 100g
.control
set num_threads=1
run
setplot noise2
print onoise_total
.endc
.end
"""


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


def simulate(folder, name, text, noise_run=False):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise ValueError(f"ngspice failed on {path.name}; see {log}")
    if noise_run and "Using SPARSE" not in output:
        raise ValueError(f"{path.name} did not run on the Sparse solver, which .noise needs; see {log}")
    return runlog.values(log)


def indexed(found, prefix, count, where):
    return runlog.require(found, [f"{prefix}_{index}" for index in range(count)], where)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def leaves():
    texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (ROOT / "spice/channel.spice").read_text(),
             (ROOT / "benches/lib/column_line.spice").read_text()]
    return hierarchy.devices(CHANNEL.strip().splitlines(), hierarchy.subcircuits(*texts))


def spice_number(text):
    """A plain SPICE value, as an extracted netlist writes it (4.4e-17, 12f)."""
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", text.lower())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(found.group(1)) * scale[found.group(2)]


class Capacitors:
    """Values of the netlist's capacitors, each geometry simulated once."""

    def __init__(self, folder):
        self.folder = folder
        self.values = {}

    def value(self, device):
        if device.model == "c":
            return spice_number(device.values["value"])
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
            found = simulate(self.folder, f"cap_{len(self.values)}", capacitor_deck(device.model, parameters))
            self.values[key] = runlog.require(found, ["farad"])[0]
        return self.values[key]

    def between(self, devices, first, second):
        found = [device for device, other in hierarchy.capacitors_at(first, devices) if other == second]
        if not found:
            raise ValueError(f"no capacitor between {first} and {second}")
        return sum(self.value(device) for device in found)


# ---------------------------------------------------------------------------
# Spectra of a run
# ---------------------------------------------------------------------------

def spectra(folder, name, leave_out=()):
    """Densities and totals of one .noise run, by device.

    Returns (frequency, density, totals, left): density is what the
    weighting uses, totals are ngspice's own integrals over the whole band
    (for the kit's resistors, our own up to RESISTOR_LIMIT), and generators
    named in leave_out are in neither and come back in left as densities of
    their own.
    """
    names, table = noise.read_raw(folder / f"{name}_density.raw")
    if names[0] != "frequency":
        raise ValueError(f"{name}_density.raw does not start with frequency")
    frequency = table[:, 0]
    generators = noise.generator_spectra(names, table, "onoise_", "onoise_spectrum")

    # ngspice writes the scalars of the integrated plot as v(name)
    names, table = noise.read_raw(folder / f"{name}_total.raw")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    integrated = noise.generator_spectra(names, table, "onoise_total_", "onoise_total")
    if set(generators) != set(integrated):
        raise ValueError(f"{name}: the density and total plots list different devices")

    density, totals, left = {}, {}, {}
    for device in generators:
        totals[device] = math.sqrt(sum(float(value[0]) ** 2 for generator, value in integrated[device].items()
                                       if generator not in leave_out))

    # Our integral must agree with ngspice's own for every transistor that
    # counts, that is above 1% of the largest one
    counts = max(1e-7, 0.01 * max(totals.values(), default=0.0))
    above = frequency > RESISTOR_LIMIT
    for device, parts in generators.items():
        kept = {generator: values for generator, values in parts.items() if generator not in leave_out}
        full = np.sqrt(sum(values ** 2 for values in kept.values())) if kept else np.zeros_like(frequency)
        if RESISTOR in parts:
            kept = {generator: np.where(above, 0.0, values) for generator, values in kept.items()}
            totals[device] = noise.single(frequency, np.sqrt(sum(values ** 2 for values in kept.values())))
        else:
            own = noise.single(frequency, full)
            if totals[device] > counts and abs(own - totals[device]) > 0.03 * totals[device]:
                raise ValueError(f"{name}: {device} integrates to {own:.4g}, ngspice gives {totals[device]:.4g}")

        density[device] = np.sqrt(sum(values ** 2 for values in kept.values())) if kept else np.zeros_like(frequency)
        dropped = [values for generator, values in parts.items() if generator in leave_out]
        if dropped:
            left[device] = np.sqrt(sum(values ** 2 for values in dropped))
    return frequency, density, totals, left


def grouped(contributions, devices):
    """Contributions with an extracted core's fingers joined into devices.

    Magic names each finger X<n>, so fingers of one kind that share their
    gate and their two channel nets are one device of the schematic. They
    are independent sources and add in power; the name says the kind and
    the gate, drain and source nets.
    """
    by_path = {device.path: device for device in devices}
    joined = {}
    for path, (weighted, unweighted) in contributions.items():
        device = by_path.get(path)
        if device is not None and re.fullmatch(r".*\.x\d+", path) and device.model.startswith("sg13_"):
            parent = path.rsplit(".", 1)[0]
            nets = [net.removeprefix(parent + ".") for net in device.nets]
            kind = device.model.split("_")[-1]
            first, second = sorted((nets[0], nets[2]))
            path = f"{parent}.{kind}_{nets[1]}_{first}_{second}"
        old_weighted, old_unweighted = joined.get(path, (0.0, None if unweighted is None else 0.0))
        joined[path] = (math.hypot(old_weighted, weighted),
                        None if unweighted is None else math.hypot(old_unweighted, unweighted))
    return joined


def listing(prefix, contributions):
    """name = number lines of the largest contributions, in uV."""
    ranked = sorted(contributions.items(), key=lambda item: item[1][0], reverse=True)
    lines = []
    for device, (weighted, unweighted) in ranked[:LISTED]:
        label = f"{prefix}_{device.replace('.', '_')}"
        lines.append(f"{label}_uv = {weighted * 1e6:.4g}")
        if unweighted is not None:
            lines.append(f"{label}_unweighted_uv = {unweighted * 1e6:.4g}")
    return lines


def root_sum(values):
    return math.sqrt(sum(value ** 2 for value in values))


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def resistor_check(folder, kt):
    """Ratio of each kit resistor's noise on 1 pF to kT/C."""
    capacitor = runlog.require(simulate(folder, "cap_check", capacitor_deck("cap_cmim", "w=25.7u l=25.7u")),
                               ["farad"])[0]
    ratios = {}
    for kind, length in (("rhigh", "20u"), ("rppd", "100u")):
        found = simulate(folder, f"resistor_{kind}", resistor_deck(kind, length), noise_run=True)
        ratios[kind] = runlog.require(found, ["onoise_total"])[0] / math.sqrt(kt / capacitor)
        if abs(ratios[kind] - 1) > 0.05:
            raise ValueError(f"{kind} gives {ratios[kind]:.3f} of its kT/C, so .noise cannot be trusted")
    return ratios


def gate_devices(island, devices):
    """Kit MOS devices whose gate is on island."""
    return [device for device in devices if device.model.startswith("sg13_") and device.nets[1] == island]


GATE_CAPACITANCES = ("cgs", "cgd", "cgb", "cgsol", "cgdol")


def amplify_network(levels):
    """The amplify configuration, the OTA's held nodes at the levels that reset left."""
    return (phase_sources({"amp", "hold_track"}) + COLUMN_SOURCE + CHANNEL
            + held_at({node: levels[node] for node in HELD})
            + holding([("xdut.inp", "xdut.outn"), ("xdut.inn", "xdut.outp")] + plates("bot_p", "bot_n")))


def island_charges(folder, devices, capacitors, reset_body):
    """Each floating node's capacitors, total capacitance and charge gain.

    Returns the node levels at the end of reset and {island: (total farad,
    [(farad, other node)], gain)}, where the gain is the held output, in
    volts, for each coulomb left on the island. The capacitors are those of
    the netlist and the gate capacitances of the devices whose gate is on
    the island; the rest of the island's capacitance goes to ground.
    """
    neighbours = {}
    gates = {}
    for island in ISLANDS:
        neighbours[island] = [(capacitors.value(device), other)
                              for device, other in hierarchy.capacitors_at(island, devices)]
        gates[island] = gate_devices(island, devices)
        if not neighbours[island] and not gates[island]:
            raise ValueError(f"no capacitor on {island}")

    # Levels and gate capacitances at the end of reset
    probes = [f"@n.{device.path}.n{device.model}[{name}]"
              for island in ISLANDS for device in gates[island] for name in GATE_CAPACITANCES]
    terminals = {net for island in ISLANDS for device in gates[island] for net in device.nets}
    controls = set(PHASES) | {hierarchy.resolve(node, devices) for node in SWITCH_CONTROLS}
    others = sorted(({other for pairs in neighbours.values() for _, other in pairs} | terminals)
                    - set(ISLANDS) - {"0", "vdd", "vddpix"} - controls)
    nodes = list(ISLANDS) + others
    found = simulate(folder, "reset_op", op_deck("operating point at the end of reset", reset_body,
                                                 [f"v({node})" for node in nodes] + probes))
    values = indexed(found, "node", len(nodes) + len(probes), "reset_op.log")
    levels = dict(zip(nodes, values[:len(nodes)]))
    farads = iter(values[len(nodes):])
    for island in ISLANDS:
        for device in gates[island]:
            cgs, cgd, cgb, source_overlap, drain_overlap = (next(farads) for _ in GATE_CAPACITANCES)
            drain, _, source, bulk = device.nets
            neighbours[island] += [(cgs + source_overlap, source), (cgd + drain_overlap, drain), (cgb, bulk)]

    # Capacitance of each island with everything round it pinned
    drives = [f"vdrive_{index}" for index in range(len(ISLANDS))]
    body = (phase_sources(set()) + COLUMN_SOURCE + CHANNEL
            + "".join(f"{drive} {island} 0 dc {levels[island]:.9g} ac 0\n" for drive, island in zip(drives, ISLANDS))
            + forced_at({node: levels[node] for node in others})
            + holding(plates("top_p", "top_n", "bot_p", "bot_n") + HOLD_TO_VCM))
    found = simulate(folder, "island_capacitance", sweep_deck(
        "capacitance of the floating nodes", body, drives, capacitance_measure(drives, ISLANDS), CAPACITANCE_HZ))
    totals = indexed(found, "c", len(ISLANDS), "island_capacitance.log")
    losses = indexed(found, "loss", len(ISLANDS), "island_capacitance.log")
    for island, total, loss in zip(ISLANDS, totals, losses):
        if loss > 0.1 or total < sum(farad for farad, _ in neighbours[island]) * 0.99:
            raise ValueError(f"{island} does not read as a capacitance ({total:.4g} F, loss {loss:.3g})")

    # Held output for a charge on each island, in amplify
    sources = [f"iisland_{index}" for index in range(len(ISLANDS))]
    body = amplify_network(levels) + "".join(f"{source} 0 {island} dc 0 ac 0\n"
                                             for source, island in zip(sources, ISLANDS))
    found = simulate(folder, "island_gain", sweep_deck(
        "held output for a charge on each floating node", body, sources, transfer_measure(HELD_OUTPUT), CHARGE_HZ))
    real = indexed(found, "re", len(ISLANDS), "island_gain.log")
    imaginary = indexed(found, "im", len(ISLANDS), "island_gain.log")

    charges = {}
    largest = max(abs(value) for value in imaginary)
    for island, total, re_part, im_part in zip(ISLANDS, totals, real, imaginary):
        # A charge settles to a step at the output, so the transfer from a
        # current is that of an integrator, -j G / omega
        if abs(re_part) > 0.1 * abs(im_part) and abs(re_part) > 1e-3 * largest:
            raise ValueError(f"{island} does not integrate at {CHARGE_HZ:g} Hz")
        charges[island] = (total, neighbours[island], -im_part * 2 * math.pi * CHARGE_HZ)
    return levels, charges


def charge_probe(charges):
    """A B source whose voltage is the held output that the islands' charges will give."""
    weights = {}
    for island, (total, pairs, gain) in charges.items():
        weights[island] = weights.get(island, 0.0) + gain * total
        for farad, other in pairs:
            if other != "0":
                weights[other] = weights.get(other, 0.0) - gain * farad
    terms = " + ".join(f"({weight:.9e})*v({hierarchy.node_pattern(node)})" for node, weight in sorted(weights.items()))
    return f"bcharge charge 0 v = {terms}\n"


def signs(folder, devices, candidates, reset_body, amplify_body):
    """+1 or -1 for each device: whether it reaches the held output with the
    same or the opposite sign through the reset state and through amplify.

    A current across the device's channel (drain to source, or end to end)
    stands for its noise, probed at CHARGE_HZ.
    """
    sources, lines = [], []
    for index, path in enumerate(candidates):
        device = hierarchy.find(path, devices)
        ends = (device.nets[0], device.nets[2]) if device.model.startswith("sg13_") else device.nets[:2]
        sources.append(f"iinject_{index}")
        lines.append(f"iinject_{index} {ends[0]} {ends[1]} dc 0 ac 0\n")
    parts = {}
    for label, body, output in (("reset", reset_body, "v(charge)"), ("amplify", amplify_body, HELD_OUTPUT)):
        found = simulate(folder, f"sign_{label}", sweep_deck(
            f"device transfers in {label}", body + "".join(lines), sources, transfer_measure(output), CHARGE_HZ))
        parts[label] = indexed(found, "re", len(sources), f"sign_{label}.log")
    return {path: (-1 if early * late < 0 else 1)
            for path, early, late in zip(candidates, parts["reset"], parts["amplify"])}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        folder = runlog.run_folder()
        kt = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
        ratios = resistor_check(folder, kt)

        # Capacitors of the netlist; an extracted core names its inner nodes
        # flat
        devices = leaves()
        global HELD, ISLANDS
        HELD = tuple(hierarchy.resolve(node, devices) for node in HELD)
        ISLANDS = INPUTS + HELD
        capacitors = Capacitors(folder)
        network = {name: capacitors.between(devices, *nets) for name, nets in NETWORK.items()}
        gain = (network["cs_p"] + network["cs_n"]) / (network["cf_p"] + network["cf_n"])

        # Configurations at the opening of ota_rst and of the hold
        reset_body = (phase_sources({"ota_rst", "samp_rst"}) + COLUMN_SOURCE + CHANNEL
                      + holding(plates("top_p", "top_n", "bot_p") + HOLD_TO_VCM))
        levels, charges = island_charges(folder, devices, capacitors, reset_body)
        amplify_body = amplify_network(levels)

        # Capacitance on each top plate as its switch opens, bottom plate on the column
        tops = ("xdut.xnetwork.top_p", "xdut.xnetwork.top_n")
        drives = ["vdrive_p", "vdrive_n"]
        body = (phase_sources({"ota_rst", "samp_sig", "samp_rst"}) + "vcolumn col 0 {vddpix-1.3}\n" + CHANNEL
                + "".join(f"{drive} {top} 0 dc {{vcm}} ac 0\n" for drive, top in zip(drives, tops))
                + holding(HOLD_TO_VCM))
        found = simulate(folder, "top_capacitance", sweep_deck(
            "top plate capacitance", body, drives, capacitance_measure(drives, tops), CAPACITANCE_HZ))
        top_farad = indexed(found, "c", 2, "top_capacitance.log")
        if max(indexed(found, "loss", 2, "top_capacitance.log")) > 0.1:
            raise ValueError("a top plate does not read as a capacitance")

        # kT/C of the two top-plate samples, as charge on CS referred to the column
        ktc = math.sqrt(kt * top_farad[0] / network["cs_p"] ** 2 + kt * top_farad[1] / network["cs_n"] ** 2)

        # Pixel and sink line, seen at the signal and reset samples
        body = (phase_sources({"ota_rst", "samp_sig", "samp_sig_top"}) + PIXEL + CHANNEL
                + holding(plates("top_n", "bot_n") + HOLD_TO_VCM))
        simulate(folder, "pixel", noise_deck("pixel", "pixel and column noise", body,
                                             "v(xdut.xnetwork.bot_p,xdut.xnetwork.top_p)"), noise_run=True)
        frequency, density, totals, _ = spectra(folder, "pixel")
        pixel = {device: (noise.double_sampled(frequency, values, SIGNAL_TO_RESET), totals[device])
                 for device, values in density.items() if device.startswith(PIXEL_LINE)}
        if not any(device.startswith("xpix.") for device in pixel):
            raise ValueError("the pixel deck shows no pixel device")

        # Reset: the held output that the charges left on the islands will give
        probe = charge_probe(charges)
        simulate(folder, "reset", noise_deck("reset", "reset network noise", reset_body + probe, "v(charge)"),
                 noise_run=True)
        reset_frequency, reset_density, reset_totals, _ = spectra(folder, "reset")

        # Amplify: OTA and hold at the opening of hold_track
        simulate(folder, "amplify", noise_deck("amplify", "amplify network noise", amplify_body, "v(hold_p,hold_n)"),
                 noise_run=True)
        amplify_frequency, amplify_density, amplify_totals, leakage = spectra(folder, "amplify", LEAKAGE)
        if not np.array_equal(reset_frequency, amplify_frequency):
            raise ValueError("the reset and amplify runs have different frequencies")

        # Signs of the OTA devices that reach the output at both instants
        both = [device for device in set(reset_density) & set(amplify_density) if device.startswith(OTA)]
        strength = {device: min(noise.single(reset_frequency, reset_density[device]),
                                noise.single(reset_frequency, amplify_density[device])) for device in both}
        candidates = sorted(both, key=strength.get, reverse=True)[:SIGNED]
        signed = signs(folder, devices, candidates, reset_body + probe, amplify_body)

        # Devices whose sign was not measured count as independent at the two
        # instants. Leakage into the floating nodes counts only from the
        # opening of ota_rst to the hold.
        silent = np.zeros_like(reset_frequency)
        amplifier = {}
        for device in set(reset_density) | set(amplify_density):
            first = reset_density.get(device, silent)
            second = amplify_density.get(device, silent)
            weighted = noise.two_instant(reset_frequency, first, second, RESET_TO_HOLD, signed.get(device, 0))
            if device in leakage:
                weighted = math.hypot(weighted, noise.double_sampled(reset_frequency, leakage[device], RESET_TO_HOLD))
            unweighted = math.hypot(reset_totals.get(device, 0.0), amplify_totals.get(device, 0.0))
            amplifier[device] = (weighted / gain, unweighted / gain)

        # Coefficients of the summing node alone, for the record
        feedback = (network["cf_p"] + network["cf_n"]) / 2
        open_farad = (charges["xdut.inp"][0] + charges["xdut.inn"][0]) / 2
        reset_coefficient, hold_coefficient = noise.charge_coefficients(
            open_farad, open_farad + sum(top_farad) / 2, feedback)
    except (KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1

    pixel_uv = root_sum(weighted for weighted, _ in pixel.values()) * 1e6
    pixel_unweighted_uv = root_sum(unweighted for _, unweighted in pixel.values()) * 1e6
    reset_uv = root_sum(reset_totals.values()) / gain * 1e6
    amplify_uv = root_sum(amplify_totals.values()) / gain * 1e6
    amplifier_uv = root_sum(weighted for weighted, _ in amplifier.values()) * 1e6
    ktc_uv = ktc * 1e6
    total = math.sqrt(ktc_uv ** 2 + pixel_uv ** 2 + amplifier_uv ** 2)
    unweighted_total = math.sqrt(ktc_uv ** 2 + pixel_unweighted_uv ** 2 + reset_uv ** 2 + amplify_uv ** 2)

    lines = [
        f"resistor_noise_ratio = {ratios['rhigh']:.4g}",
        f"rppd_noise_ratio = {ratios['rppd']:.4g}",
        f"cs_ff = {(network['cs_p'] + network['cs_n']) / 2 * 1e15:.4g}",
        f"cf_ff = {feedback * 1e15:.4g}",
        f"cos_ff = {(network['cos_p'] + network['cos_n']) / 2 * 1e15:.4g}",
        f"cin_ff = {(open_farad - feedback - (network['cos_p'] + network['cos_n']) / 2) * 1e15:.4g}",
        f"ctop_ff = {sum(top_farad) / 2 * 1e15:.4g}",
        f"gain = {gain:.4g}",
        f"coefficient_a = {reset_coefficient:.4g}",
        f"coefficient_b = {hold_coefficient:.4g}",
    ]
    for island, (total_farad, _, charge_gain) in charges.items():
        label = island.split(".")[-1]
        lines.append(f"island_{label}_ff = {total_farad * 1e15:.4g}")
        lines.append(f"island_{label}_v_per_pc = {charge_gain * 1e-12:.4g}")
    lines += [f"sign_{device.replace('.', '_')} = {sign}" for device, sign in sorted(signed.items())]
    lines += [
        f"ktc_uv = {ktc_uv:.4g}",
        f"pixel_uv = {pixel_uv:.4g}",
        f"pixel_unweighted_uv = {pixel_unweighted_uv:.4g}",
        f"reset_uv = {reset_uv:.4g}",
        f"amplify_uv = {amplify_uv:.4g}",
        f"amplifier_uv = {amplifier_uv:.4g}",
        f"noise_unweighted_uv = {unweighted_total:.4g}",
        f"noise_uv = {total:.4g}",
    ]
    lines += listing("pixel", pixel)
    lines += listing("amplifier", grouped(amplifier, devices))
    lines += listing("reset", grouped({device: (value / gain, None) for device, value in reset_totals.items()}, devices))
    lines += listing("amplify", grouped({device: (value / gain, None) for device, value in amplify_totals.items()}, devices))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
