# ---------------------------------------------------------------------------
# loop_post.py  loop margins from the return ratios of a loop deck
# ---------------------------------------------------------------------------
"""Print the phase margin and crossover of each return ratio a loop deck wrote.

The deck writes PREFIX_reset.txt and PREFIX_amp_0.txt to PREFIX_amp_2.txt
(outputs at vcm, at outp high and at outp low) with wrdata (frequency, real
and imaginary part of T) into the run folder, $SIGNOFF_DIR.
"""

import argparse
import os
import sys
from pathlib import Path

from readout.measure import phase_margin, read_columns


def margins(path):
    freq, real, imag = read_columns(path, 3)
    return phase_margin(freq, real + 1j * imag)


def plot(path, target, title):
    """Bode plot of a return ratio with its crossover and margin marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    freq, real, imag = read_columns(path, 3)
    ratio = real + 1j * imag
    margin, crossover = phase_margin(freq, ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.semilogx(freq, 20 * np.log10(np.abs(ratio)), color="tab:blue")
    top.axhline(0, color="gray", linewidth=0.8)
    top.axvline(crossover, color="gray", linestyle="dashed", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title(title, fontsize="medium")
    bottom.semilogx(freq, phase, color="tab:red")
    bottom.axhline(-180, color="gray", linewidth=0.8)
    bottom.axvline(crossover, color="gray", linestyle="dashed", linewidth=0.8)
    bottom.annotate(f"{margin:.1f} deg at {crossover / 1e6:.1f} MHz",
                    (crossover, margin - 180), xytext=(8, 8), textcoords="offset points", fontsize="small")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prefix", default="loop", help="file prefix written by the deck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--plot", type=Path, help="write a Bode plot of the amplify-phase loop here")
    parser.add_argument("--title", default="Differential loop, amplify phase", help="title of the plot")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    pm_amp, cross_amp = margins(folder / f"{args.prefix}_amp_0.txt")
    swing = [margins(folder / f"{args.prefix}_amp_{point}.txt") for point in (1, 2)]
    pm_reset, cross_reset = margins(folder / f"{args.prefix}_reset.txt")

    print(f"pm_deg = {pm_amp:.2f}")
    print(f"ugf_mhz = {cross_amp / 1e6:.3f}")
    print(f"pm_worst_deg = {min([pm_amp] + [pm for pm, _ in swing]):.2f}")
    print(f"ugf_worst_mhz = {min([cross_amp] + [cross for _, cross in swing]) / 1e6:.3f}")
    print(f"pm_reset_deg = {pm_reset:.2f}")
    print(f"ugf_reset_mhz = {cross_reset / 1e6:.3f}")
    if args.plot:
        plot(folder / f"{args.prefix}_amp_0.txt", args.plot, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
