# ---------------------------------------------------------------------------
# noise_bench.py  column-referred noise estimate of the channel
# ---------------------------------------------------------------------------
"""Noise of the channel, referred to the column line.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: .noise of each configuration that
the row passes through, integrated over frequency, plus the kT/C of the
sampling capacitors taken from the netlist's own capacitors.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from readout import measure, runlog

BOLTZMANN = 1.380649e-23
GAIN = 2.0
ROOT = Path(os.path.abspath(__file__)).parent.parent

# Nets of cr_network on the column side of each sampling capacitor
SAMPLE_NETS = ("bot_p", "bot_n")

# Time between the two instants that a noise source is seen at: the signal
# and reset samples of the column, and the opening of ota_rst and the hold
SIGNAL_TO_RESET = 260e-9
RESET_TO_HOLD = 220e-9


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

SUPPLIES = """
vvdd      vdd      0  {vdd}
vvddpix   vddpix   0  {vddpix}
vvcm      vcm_src  0  {vcm} ac 1
rvcm      vcm_src  vcm 100
"""

PHASES = ("ota_rst", "samp_sig_top", "samp_sig", "samp_rst_top", "samp_rst", "amp", "hold_track", "hold_rst")


def phase_sources(high):
    """Static phase levels, each from a source through 1 kOhm."""
    lines = []
    for name in PHASES:
        level = "{vdd}" if name in high else "0"
        lines.append(f"v{name} {name}_src 0 {level}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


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

PIXEL = """
vsel sel 0 {vddpix}
vrstb rst_b 0 {vddpix}
vpd pd 0 {vddpix-0.2}
xpix pd rst_b sel line_far vddpix 0 pixel
xline line_far col 0 column_line
"""


def deck(name, title, body, output, source):
    """A .noise deck. The plates of the open sampling capacitors float, so a
    10 GOhm shunt on every node gives the operating point a DC path."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/spice/channel.spice
.include {ROOT}/benches/lib/column_line.spice
{SUPPLIES}
{body}
.option rshunt=1e10
.noise {output} {source} dec 20 1 20g
.control
set num_threads=1
run
setplot noise1
wrdata spectrum_{name}.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
"""


def resistor_deck():
    """An rhigh resistor on 1 pF: if the kit's resistor makes thermal noise, its total is kT/C."""
    header = os.environ["SIGNOFF_HEADER"]
    return f"""* resistor noise check
.include {header}
vin in 0 0 ac 1
xr in out 0 rhigh w=0.5u l=20u m=1 b=0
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


def capacitor_deck(width, length):
    header = os.environ["SIGNOFF_HEADER"]
    return f"""* capacitor value
.include {header}
vin in 0 dc 0 ac 1
xc in 0 cap_cmim w={width} l={length} m=1
.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let farad = mag(i(vin)) / (2 * pi * 1e6)
print farad
.endc
.end
"""


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise ValueError(f"ngspice failed on {path.name}; see {log}")
    return runlog.values(log)


def double_sampled(path, interval, samples=2):
    """rms of a noise density seen at two instants, interval apart, and differenced.

    The difference weights the density by 2 (1 - cos(2 pi f T)), which takes
    out the low-frequency part (1/f noise) that both instants share. With
    samples=1 only the later instant's white noise is counted, because the
    earlier one belongs to another configuration and is counted there.
    """
    frequency, density = measure.read_columns(path, 2)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError(f"{path} is not a noise spectrum")
    weight = samples * (1 - np.cos(2 * np.pi * frequency * interval))
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


# ---------------------------------------------------------------------------
# Sampling capacitors from the netlist
# ---------------------------------------------------------------------------

def sampling_sizes(netlist):
    """{net: [(w, l), ...]} of the cap_cmim devices on each column-side net of cr_network."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+cr_network\b.*?^\.ends", text)
    if not body:
        raise ValueError("the netlist has no cr_network")
    sizes = {net: [] for net in SAMPLE_NETS}
    for line in body[0].splitlines():
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in (word.lower() for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        for net in words[1:3]:
            if net.lower() in sizes:
                sizes[net.lower()].append((values["w"], values["l"]))
    if not all(sizes.values()):
        raise ValueError(f"no sampling capacitor found on {', '.join(SAMPLE_NETS)}")
    return sizes


def sampling_capacitance(folder, netlist):
    values = {}
    totals = {}
    for net, sizes in sampling_sizes(netlist).items():
        for size in sizes:
            if size not in values:
                found = simulate(folder, f"cap_{len(values)}", capacitor_deck(*size))
                values[size] = runlog.require(found, ["farad"])[0]
        totals[net] = sum(values[size] for size in sizes)
    return totals


def main():
    try:
        folder = runlog.run_folder()
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        kt = BOLTZMANN * temperature

        # Amplify phase: OTA, switches and hold, output referred then halved
        amp = simulate(folder, "amplify", deck(
            "amplify", "amplify network noise",
            phase_sources({"amp", "hold_track"}) + COLUMN_SOURCE + CHANNEL,
            "v(hold_p,hold_n)", "vvcm"))
        runlog.require(amp, ["onoise_total"])
        amplify_uv = double_sampled(folder / "spectrum_amplify.txt", RESET_TO_HOLD, samples=1) / GAIN * 1e6

        # OTA reset: the input nodes freeze their noise when ota_rst opens
        reset = simulate(folder, "reset", deck(
            "reset", "reset network noise",
            phase_sources({"ota_rst"}) + COLUMN_SOURCE + CHANNEL,
            "v(xdut.inp,xdut.inn)", "vvcm"))
        reset_uv = runlog.require(reset, ["onoise_total"])[0] / GAIN * 1e6

        # Pixel follower and column sink, sampled twice on CS. The photodiode
        # is held by a source because its reset noise is not part of the
        # figure. The voltage across CS also holds the switches' kT/C, which
        # is counted on its own below and taken out here.
        pixel = simulate(folder, "pixel", deck(
            "pixel", "pixel and column noise",
            phase_sources({"ota_rst", "samp_sig", "samp_sig_top"}) + PIXEL + CHANNEL,
            "v(xdut.xnetwork.bot_p,xdut.xnetwork.top_p)", "vvcm"))
        runlog.require(pixel, ["onoise_total"])
        sampled_uv = double_sampled(folder / "spectrum_pixel.txt", SIGNAL_TO_RESET) * 1e6

        # kT/C of the two samples
        sample = sampling_capacitance(folder, os.environ["SIGNOFF_NETLIST"])
        ktc_uv = math.sqrt(sum(kt / value for value in sample.values())) * 1e6
        pixel_uv = math.sqrt(max(sampled_uv ** 2 - ktc_uv ** 2, 0.0))

        # The kit's rhigh must make thermal noise for the figure to hold
        check = simulate(folder, "resistor", resistor_deck())
        resistor = runlog.require(check, ["onoise_total"])[0]
        capacitor = runlog.require(simulate(folder, "cap_check", capacitor_deck("25.7u", "25.7u")), ["farad"])[0]
        resistor_ratio = resistor / math.sqrt(kt / capacitor)
    except (KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1

    total = math.sqrt(amplify_uv ** 2 + reset_uv ** 2 + pixel_uv ** 2 + ktc_uv ** 2)
    print(f"resistor_noise_ratio = {resistor_ratio:.4g}")
    print(f"ktc_uv = {ktc_uv:.4g}")
    print(f"amplify_uv = {amplify_uv:.4g}")
    print(f"reset_uv = {reset_uv:.4g}")
    print(f"pixel_uv = {pixel_uv:.4g}")
    print(f"noise_uv = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
