# ---------------------------------------------------------------------------
# noise_bench.py  column-referred noise estimate of the channel
# ---------------------------------------------------------------------------
"""Noise of the channel, referred to the column line.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: .noise of each configuration at
the instant that a sample is taken, each source weighted by the transfer
that the row's timing gives it, plus the kT/C of the sampling capacitors.
The derivation is in the Error budget of the channel, section 3. The decks
are the plain decks of benches/noise, run after the corner's header and
netlist; numbers that one deck needs from another reach it as ngspice
variables (-D).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from readout import channel_post, hierarchy, noise, runlog

BOLTZMANN = 1.380649e-23
ROOT = Path(os.path.abspath(__file__)).parent.parent
DECKS = ROOT / "benches/noise"
LIBRARY = ROOT / "benches/lib"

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
ISLANDS = ("inp", "inn", "g6a", "g6b", "g7a", "g7b", "xda", "xdb")
HELD = ISLANDS[2:]

# Switch controls, pinned at their open levels by islands.sp
CONTROLS = ("ota_rst", "rst_b", "clear_on", "clear_off", "amp_on", "amp_off")
RAILS = ("0", "vdd", "vddpix")

# Shot noise of gate and junction leakage. In amplify it flows into the
# floating nodes, where .noise integrates it from 1 Hz up, while the circuit
# collects it only between the opening of ota_rst and the hold.
LEAKAGE = ("igs", "igd", "ibs", "ibd")

# Top of the .noise sweeps, set in the decks. A switch's channel noise into
# a few hundred fF is still a few nV/rtHz at 1 GHz, so a lower top loses 5
# to 15 % of a kT/C term.
NOISE_TOP = 20e9

# The kit's PSP models give induced gate noise (igig) quasi-statically, so
# it keeps rising past each device's transit frequency (0.1 to 1 GHz for
# the OTA, sink and pixel devices) instead of levelling off. It alone of
# the transistors' generators is cut at 1 GHz, and the part above is printed.
IGIG = "igig"
IGIG_LIMIT = 1e9

# The kit's poly resistors (r3_cmc, known by their body thermal noise) stop
# being physical at high frequency: the output density of each rhigh
# segment of the common-mode sense rises by orders from a few hundred MHz
# up, while every MOS device keeps falling. Their generators are counted up
# to this frequency, where each resistor is long filtered by the
# capacitance of its own nodes; the run prints the rise and the part cut.
RESISTOR = "body thermal noise"
RESISTOR_LIMIT = 100e6

LIMITS = {IGIG: IGIG_LIMIT, RESISTOR: RESISTOR_LIMIT}

# Frequency of the charge and sign probes, above the leakage corners of the
# floating nodes and below the loop's dynamics
CHARGE_HZ = 3e4

# Devices listed for each configuration
LISTED = 6

PROBE = re.compile(r"^\s*v\(([^)]+)\)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(folder, deck, name, variables=None, netlist=True, noise_run=False):
    """Runs a plain deck after the corner's header (and netlist) in folder.

    variables become ngspice variables (-D name=value). Returns the log.
    """
    command = ["ngspice", "-b"]
    for key, value in (variables or {}).items():
        command += ["-D", f"{key}={value:.12g}" if isinstance(value, float) else f"{key}={value}"]
    command.append(os.environ["SIGNOFF_HEADER"])
    if netlist:
        command.append(os.environ["SIGNOFF_NETLIST"])
    command.append(str(deck))
    environment = {**os.environ, "ROOT": str(ROOT), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise ValueError(f"ngspice failed on {deck.name}; see {log}")
    if noise_run and "Using SPARSE" not in output:
        raise ValueError(f"{deck.name} did not run on the Sparse solver, which .noise needs; see {log}")
    return log


def probes(path):
    """Every 'v(node) = number' line of a log, by node."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = PROBE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def sources(path, prefix):
    """{name: (net, net)} of the sources of a deck named prefix<name>."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^{prefix}(\w+)\s+(\S+)\s+(\S+)\s", line)
        if match:
            found[match[1]] = (match[2].lower(), match[3].lower())
    if not found:
        raise ValueError(f"{path.name} holds no source named {prefix}")
    return found


def pinned_nodes():
    """{name: node} of every source that islands.sp pins, islands first."""
    nodes = {name: nets[0] for name, nets in sources(DECKS / "islands.sp", "vpin_").items()}
    missing = [name for name in ISLANDS + CONTROLS if name not in nodes]
    if missing:
        raise ValueError(f"islands.sp pins no {', '.join(missing)}")
    return nodes


def sites():
    """{name: (net, net)} of the test currents of noise_sites.spice."""
    return sources(LIBRARY / "noise_sites.spice", "isite_")


def leaves():
    """Devices of the channel, the pixel and the line, flat."""
    texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (ROOT / "spice/channel.spice").read_text(),
             (LIBRARY / "column_line.spice").read_text()]
    tops = []
    for path in (LIBRARY / "noise_channel.spice", DECKS / "pixel.sp"):
        tops += [line for line in path.read_text().splitlines() if line.startswith(("x", "+"))]
    return hierarchy.devices(tops, hierarchy.subcircuits(*texts))


def pinned_in_full(nodes, devices):
    """Fails unless every pinned node and test site is a net of the netlist,
    and every capacitor and gate on an island ends on a pinned node or a rail."""
    nets = {net for device in devices for net in device.nets}
    named = set(nodes.values()) | {net for pair in sites().values() for net in pair}
    stale = sorted(named - nets - set(RAILS))
    if stale:
        raise ValueError(f"the noise decks name {', '.join(stale)}, which the netlist does not hold")
    allowed = set(nodes.values()) | set(RAILS)
    for name in ISLANDS:
        island = nodes[name]
        others = {other for _, other in hierarchy.capacitors_at(island, devices)}
        for device in devices:
            if device.model.startswith("sg13_") and device.nets[1] == island:
                others |= set(device.nets)
        loose = sorted(others - allowed)
        if loose:
            raise ValueError(f"islands.sp does not pin {', '.join(loose)}, a neighbour of {island}")


# ---------------------------------------------------------------------------
# Spectra of a run
# ---------------------------------------------------------------------------

def spectra(folder, name, leave_out=()):
    """Densities and totals of one .noise run, by device.

    Returns (frequency, density, totals, left, limited): density is what
    the weighting uses, with induced gate noise dropped above IGIG_LIMIT
    and the kit's resistors above RESISTOR_LIMIT; totals are our integrals
    of those densities over the whole sweep; generators named in leave_out
    are in neither and come back in left as densities of their own;
    limited holds, by generator and device, the whole densities of the
    generators that LIMITS cuts, so that what was dropped can be printed.
    """
    names, table = noise.read_raw(folder / f"{name}_density.raw")
    if names[0] != "frequency":
        raise ValueError(f"{name}_density.raw does not start with frequency")
    frequency = table[:, 0]
    if frequency[-1] < 0.99 * NOISE_TOP:
        raise ValueError(f"{name}_density.raw ends at {frequency[-1]:.3g} Hz, short of {NOISE_TOP:.3g} Hz")
    generators = noise.generator_spectra(names, table, "onoise_", "onoise_spectrum")

    # ngspice writes the scalars of the integrated plot as v(name)
    names, table = noise.read_raw(folder / f"{name}_total.raw")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    integrated = noise.generator_spectra(names, table, "onoise_total_", "onoise_total")
    if set(generators) != set(integrated):
        raise ValueError(f"{name}: the density and total plots list different devices")

    # Over the whole sweep and with nothing cut, our integral must agree
    # with ngspice's own for every transistor that counts, that is above
    # 1% of the largest one
    whole = {device: math.sqrt(sum(float(value[0]) ** 2 for generator, value in integrated[device].items()
                                   if generator not in leave_out))
             for device in generators}
    counts = max(1e-7, 0.01 * max(whole.values(), default=0.0))

    density, totals, left = {}, {}, {}
    limited = {generator: {} for generator in LIMITS}
    for device, parts in generators.items():
        kept = {generator: values for generator, values in parts.items() if generator not in leave_out}
        if RESISTOR not in parts and whole[device] > counts:
            own = noise.single(frequency, np.sqrt(sum(values ** 2 for values in kept.values())))
            if abs(own - whole[device]) > 0.03 * whole[device]:
                raise ValueError(f"{name}: {device} integrates to {own:.4g}, ngspice gives {whole[device]:.4g}")
        density[device], _ = noise.band_limited(frequency, kept, LIMITS)
        totals[device] = noise.single(frequency, density[device])
        for generator in LIMITS:
            if generator in kept:
                limited[generator][device] = kept[generator]
        dropped = [values for generator, values in parts.items() if generator in leave_out]
        if dropped:
            left[device] = np.sqrt(sum(values ** 2 for values in dropped))
    return frequency, density, totals, left, limited


def cut_size(frequency, densities, limit):
    """rms of the densities above limit, where the weighting drops them."""
    above = frequency >= limit
    return root_sum(noise.single(frequency[above], values[above]) for values in densities.values())


def resistor_rise(frequency, densities):
    """Largest rise of a resistor's density above RESISTOR_LIMIT over its density there.

    A resistor filtered by the capacitance of its own nodes can only fall
    above the limit, so any rise is the model's and the reason for the cut.
    """
    at_limit = int(np.searchsorted(frequency, RESISTOR_LIMIT))
    if at_limit + 1 >= len(frequency):
        raise ValueError("the sweep ends below the resistor limit")
    rises = [float(np.max(values[at_limit + 1:]) / values[at_limit])
             for values in densities.values() if values[at_limit] > 0]
    return max(rises, default=0.0)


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

def integration_check(folder, kt):
    """Ratio to kT/C of each kit resistor on 1 pF and of a closed switch on about CS.

    The resistors are integrated by ngspice; the switch by this bench's own
    spectra and limits, so that it tests the integration that the channel's
    figures use.
    """
    found = runlog.values(simulate(folder, DECKS / "checks.sp", "checks", netlist=False, noise_run=True))
    large, small, rhigh, rppd = runlog.require(found, ["farad_large", "farad_cs", "rhigh_total", "rppd_total"],
                                              "checks.log")
    ratios = {"rhigh": rhigh / math.sqrt(kt / large), "rppd": rppd / math.sqrt(kt / large)}
    for kind in ("rhigh", "rppd"):
        if abs(ratios[kind] - 1) > 0.05:
            raise ValueError(f"{kind} gives {ratios[kind]:.3f} of its kT/C, so .noise cannot be trusted")
    _, _, totals, _, _ = spectra(folder, "switch")
    ratios["switch"] = root_sum(totals.values()) / math.sqrt(kt / small)
    return ratios


def reset_levels(folder, nodes):
    """Levels of the islands and of their neighbours at the end of reset."""
    found = probes(simulate(folder, DECKS / "reset.sp", "reset_levels"))
    levels = {}
    for name, node in nodes.items():
        if name in CONTROLS:
            continue
        if node not in found:
            raise ValueError(f"reset_levels.log lacks v({node})")
        levels[name] = found[node]
    return levels


def island_charges(folder, nodes, levels):
    """{island: {name: farad}}, the charge on each island for a volt on each pinned node."""
    variables = {f"level_{name}": value for name, value in levels.items()}
    found = runlog.values(simulate(folder, DECKS / "islands.sp", "islands", variables))
    currents = runlog.require(found, [f"control_{name}" for name in CONTROLS], "islands.log")
    if max(abs(value) for value in currents) > 1e-6:
        raise ValueError("a switch control of islands.sp is held away from its own level")
    charges = {}
    for island in ISLANDS:
        names = list(nodes)
        charges[island] = dict(zip(names, runlog.require(found, [f"q_{island}_{name}" for name in names],
                                                          "islands.log")))
        total = charges[island][island]
        loss = abs(runlog.require(found, [f"loss_{island}_{island}"], "islands.log")[0])
        if not total > 0 or loss > 0.1 * total:
            raise ValueError(f"{nodes[island]} does not read as a capacitance ({total:.4g} F, loss {loss:.3g})")
    return charges


def charge_gains(found):
    """Held output in volts for each coulomb on each island, from the amplify run.

    A charge settles to a step at the output, so the transfer from a
    current is that of an integrator, -j G / omega.
    """
    real = runlog.require(found, [f"gain_re_{island}" for island in ISLANDS], "amplify.log")
    imaginary = runlog.require(found, [f"gain_im_{island}" for island in ISLANDS], "amplify.log")
    largest = max(abs(value) for value in imaginary)
    gains = {}
    for island, re_part, im_part in zip(ISLANDS, real, imaginary):
        if abs(re_part) > 0.1 * abs(im_part) and abs(re_part) > 1e-3 * largest:
            raise ValueError(f"{island} does not integrate at {CHARGE_HZ:g} Hz")
        gains[island] = -im_part * 2 * math.pi * CHARGE_HZ
    return gains


def probe_weights(charges, gains, nodes):
    """Weight of each pinned node in the held output that the islands' charges give."""
    return {name: sum(gains[island] * charges[island][name] for island in ISLANDS) for name in nodes}


def site_signs(reset_found, amplify_found, devices):
    """+1 or -1 for each device on a test site: whether it reaches the held
    output with the same or the opposite sign at the reset and hold instants."""
    signs = {}
    for name, nets in sites().items():
        early, late = runlog.require(reset_found, [f"site_{name}"], "reset.log")[0], \
            runlog.require(amplify_found, [f"site_{name}"], "amplify.log")[0]
        sign = -1 if early * late < 0 else 1
        for device in devices:
            if device.model.startswith("sg13_") and {device.nets[0], device.nets[2]} == set(nets):
                signs[device.path] = sign
    return signs


def transistor_gain(folder):
    """Double-sampled gain of the channel, read by the gain bench's own deck.

    The deck runs as it is, after the corner's header and netlist, so that
    the noise is referred to the column by the gain of the same netlist.
    """
    found = runlog.values(simulate(folder, ROOT / "benches/gain.sp", "gain"))
    return channel_post.figures(found, reads=2, power=False)["gain"]


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        folder = runlog.run_folder()
        kt = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
        ratios = integration_check(folder, kt)
        gain = transistor_gain(folder)

        # Islands, their neighbours and what each coulomb on them gives
        nodes = pinned_nodes()
        devices = leaves()
        pinned_in_full(nodes, devices)
        levels = reset_levels(folder, nodes)
        charges = island_charges(folder, nodes, levels)
        held = {f"level_{name}": levels[name] for name in HELD}
        amplify_found = runlog.values(simulate(folder, DECKS / "amplify.sp", "amplify", held, noise_run=True))
        gains = charge_gains(amplify_found)

        # Reset: the held output that the charges left on the islands will give
        weights = {f"w_{name}": value for name, value in probe_weights(charges, gains, nodes).items()}
        reset_found = runlog.values(simulate(folder, DECKS / "reset.sp", "reset", {"weighted": "1", **weights},
                                             noise_run=True))
        signed = site_signs(reset_found, amplify_found, devices)

        # Top plates as their switches open
        found = runlog.values(simulate(folder, DECKS / "top_plates.sp", "top_plates"))
        top_farad = runlog.require(found, ["top_p", "top_n"], "top_plates.log")
        if max(runlog.require(found, ["top_loss_p", "top_loss_n"], "top_plates.log")) > 0.1:
            raise ValueError("a top plate does not read as a capacitance")

        # kT/C of the two top-plate samples, as charge on the summing nodes
        # referred to the column
        ktc = math.sqrt(kt * top_farad[0] * gains["inp"] ** 2 + kt * top_farad[1] * gains["inn"] ** 2) / gain

        # Pixel and sink line, seen at the signal and reset samples
        simulate(folder, DECKS / "pixel.sp", "pixel", noise_run=True)
        frequency, density, totals, _, pixel_cut = spectra(folder, "pixel")
        pixel = {device: (noise.double_sampled(frequency, values, SIGNAL_TO_RESET), totals[device])
                 for device, values in density.items() if device.startswith(PIXEL_LINE)}
        if not any(device.startswith("xpix.") for device in pixel):
            raise ValueError("the pixel deck shows no pixel device")

        reset_frequency, reset_density, reset_totals, _, reset_cut = spectra(folder, "reset")
        amplify_frequency, amplify_density, amplify_totals, leakage, amplify_cut = spectra(folder, "amplify",
                                                                                            LEAKAGE)
        if not np.array_equal(reset_frequency, amplify_frequency):
            raise ValueError("the reset and amplify runs have different frequencies")

        # A device off the test sites takes the worse of the two signs.
        # Leakage into the floating nodes counts only from the opening of
        # ota_rst to the hold.
        silent = np.zeros_like(reset_frequency)
        amplifier = {}
        for device in set(reset_density) | set(amplify_density):
            first = reset_density.get(device, silent)
            second = amplify_density.get(device, silent)
            if device not in reset_density or device not in amplify_density:
                weighted = noise.two_instant(reset_frequency, first, second, RESET_TO_HOLD, 0)
            elif device in signed:
                weighted = noise.two_instant(reset_frequency, first, second, RESET_TO_HOLD, signed[device])
            else:
                weighted = max(noise.two_instant(reset_frequency, first, second, RESET_TO_HOLD, sign)
                               for sign in (-1, 1))
            if device in leakage:
                weighted = math.hypot(weighted, noise.double_sampled(reset_frequency, leakage[device], RESET_TO_HOLD))
            unweighted = math.hypot(reset_totals.get(device, 0.0), amplify_totals.get(device, 0.0))
            amplifier[device] = (weighted / gain, unweighted / gain)

        # Coefficients of the summing node alone, for the record
        feedback = -(charges["inp"]["outn"] + charges["inn"]["outp"]) / 2
        offset = -(charges["inp"]["cos_p"] + charges["inn"]["cos_n"]) / 2
        open_farad = (charges["inp"]["inp"] + charges["inn"]["inn"]) / 2
        reset_coefficient, hold_coefficient = noise.charge_coefficients(
            open_farad, open_farad + sum(top_farad) / 2, feedback)

        # What the limits dropped, referred to the column
        dropped = {}
        runs = (("pixel", frequency, pixel_cut, 1.0), ("reset", reset_frequency, reset_cut, gain),
                ("amplify", amplify_frequency, amplify_cut, gain))
        for label, run_frequency, cut, scale in runs:
            dropped[f"{label}_igig_cut_uv"] = cut_size(run_frequency, cut[IGIG], IGIG_LIMIT) / scale * 1e6
            dropped[f"{label}_resistor_cut_uv"] = cut_size(run_frequency, cut[RESISTOR], RESISTOR_LIMIT) / scale * 1e6
        rise = max(resistor_rise(run_frequency, cut[RESISTOR]) for _, run_frequency, cut, _ in runs)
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
        f"switch_ktc_ratio = {ratios['switch']:.4g}",
        f"gain = {gain:.5g}",
        f"cf_ff = {feedback * 1e15:.4g}",
        f"cos_ff = {offset * 1e15:.4g}",
        f"cin_ff = {(open_farad - feedback - offset) * 1e15:.4g}",
        f"ctop_ff = {sum(top_farad) / 2 * 1e15:.4g}",
        f"coefficient_a = {reset_coefficient:.4g}",
        f"coefficient_b = {hold_coefficient:.4g}",
    ]
    for island in ISLANDS:
        lines.append(f"island_{island}_ff = {charges[island][island] * 1e15:.4g}")
        lines.append(f"island_{island}_v_per_pc = {gains[island] * 1e-12:.4g}")
    lines += [f"{name} = {value:.4g}" for name, value in dropped.items()]
    lines.append(f"resistor_rise = {rise:.4g}")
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
