# ---------------------------------------------------------------------------
# noise_plot.py  noise spectra of a noise bench run
# ---------------------------------------------------------------------------
"""Plot the column-referred noise densities of the reset, amplify and pixel
runs of a noise bench run, and its largest weighted contributions.

Usage: python3 -m readout.noise_plot FOLDER TARGET.png
"""

import re
import sys
from pathlib import Path

import numpy as np

from readout import noise, runlog

SHOWN = 10
LISTING = re.compile(r"^(pixel|amplifier)_(\S+)_uv = (\S+)$")


def total_density(path):
    """Frequency and total output density of one .noise run."""
    names, table = noise.read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ValueError(f"{path} holds no output noise spectrum")
    return table[:, 0], table[:, names.index("onoise_spectrum")]


def contributions(log):
    """Weighted contributions of the bench's listing, largest first."""
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = LISTING.match(line.strip())
        if match and not match.group(2).endswith("unweighted"):
            found.append((f"{match.group(1)}: {match.group(2)}", float(match.group(3))))
    if not found:
        raise ValueError(f"{log} lists no contributions")
    return sorted(found, key=lambda item: item[1], reverse=True)


def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log = folder / "command.log"
    found = runlog.values(log)
    gain, ktc, total = runlog.require(found, ["gain", "ktc_uv", "noise_uv"], str(log))
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), gridspec_kw={"width_ratios": [1, 1.2]})
    for run, label, scale in (("reset", "OTA network, reset instant", gain),
                              ("amplify", "OTA network, hold instant", gain),
                              ("pixel", "pixel and column line", 1.0)):
        frequency, density = total_density(folder / f"{run}_density.raw")
        shown = frequency >= 1e3
        left.loglog(frequency[shown], density[shown] / scale * 1e9, label=label)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("density at the column (nV/rtHz)")
    left.set_title("Densities before the sampling weights", fontsize="medium")
    left.legend(fontsize="small")
    left.grid(True, which="major", linewidth=0.3)

    largest = [("kT/C of the two samples on CS", ktc)] + contributions(log)[:SHOWN]
    names = [name.replace("xdut_", "").replace("_", " ") for name, _ in largest]
    right.barh(range(len(largest)), [value for _, value in largest], color="tab:gray")
    right.set_yticks(range(len(largest)), names, fontsize="x-small")
    right.invert_yaxis()
    right.set_xlabel("weighted contribution (uV rms)")
    right.set_title(f"Largest contributions, total {total:.0f} uV rms", fontsize="medium")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m readout.noise_plot FOLDER TARGET.png", file=sys.stderr)
        return 2
    try:
        plot(Path(argv[0]), Path(argv[1]))
    except (KeyError, ValueError, OSError) as error:
        print(f"noise_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
