# ---------------------------------------------------------------------------
# channel_post.py  read error, gain and power of the channel bench
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from readout import measure, runlog



def figures(found, reads=3, power=True):
    """Read 1 is dark and read 2 full scale; the gain is their slope."""
    if reads < 2:
        raise ValueError(f"the gain needs two reads, not {reads}")
    steps = runlog.require(found, [f"step{row}" for row in range(1, reads + 1)])
    outputs = runlog.require(found, [f"out{row}" for row in range(1, reads + 1)])
    gain = measure.gain_from_reads(steps[0], outputs[0], steps[1], outputs[1])
    results = {
        "read_error_pct": measure.read_error_pct(steps, outputs),
        "gain": gain,
        "gain_error_pct": measure.gain_error_pct(gain),
    }
    if power:
        results["power_uw"] = runlog.require(found, ["power_uw"])[0]
    return results


def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, column, _, held, _, outp, _, outn = measure.read_columns(folder / "read.txt", 8)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time * 1e6, column, color="tab:blue")
    top.set_ylabel("column (V)")
    bottom.plot(time * 1e6, outp - outn, color="tab:gray", label="OTA output")
    bottom.plot(time * 1e6, held, color="tab:red", label="held output")
    bottom.set_ylabel("differential (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize="small")
    top.set_title("Dark, full-scale and mid rows at typical, schematic")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", type=Path, help="write a PNG of the read here")
    parser.add_argument("--reads", type=int, default=3, help="reads in the run")
    parser.add_argument("--no-power", action="store_true", help="the run measures no power")
    options = parser.parse_args(argv)
    try:
        folder = options.folder or runlog.run_folder()
        results = figures(runlog.values(folder / "run.log"), options.reads, not options.no_power)
        if options.plot:
            plot(folder, options.plot)
    except ValueError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
