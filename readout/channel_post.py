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


# Ideal held level of a read: gain 2 less the range shift
IDEAL_GAIN = 2.0
RANGE_SHIFT = 0.4

# Rows of the run in time order, and the read that each one is
ROW_READS = {1: None, 2: 2, 3: 3, 4: 1}


def falling_edges(time, logic):
    """Times at which a logic waveform falls through half its swing."""
    half = (logic.max() + logic.min()) / 2
    above = logic > half
    return time[1:][above[:-1] & ~above[1:]]


def spans(time, logic):
    """(start, end) of every high span of a logic waveform."""
    half = (logic.max() + logic.min()) / 2
    above = logic > half
    rises = list(time[1:][~above[:-1] & above[1:]])
    falls = list(time[1:][above[:-1] & ~above[1:]])
    if falls and rises and falls[0] < rises[0]:
        falls = falls[1:]
    return list(zip(rises, falls))


def plot(folder, target, steps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    columns = measure.read_columns(folder / "read.txt", 16)
    time = columns[0]
    column, held, outp, outn = columns[1], columns[3], columns[5], columns[7]
    sample_signal, sample_reset, amplify, track = columns[9], columns[11], columns[13], columns[15]
    first = 4.9e-6
    shown = time >= first
    micro = time * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.8))
    for axis in (top, bottom):
        for phase, colour in ((sample_signal, "tab:green"), (sample_reset, "tab:orange"), (amplify, "tab:purple")):
            for begin, end in spans(time, phase):
                if end > first:
                    axis.axvspan(begin * 1e6, end * 1e6, color=colour, alpha=0.12, linewidth=0)
    top.plot(micro[shown], column[shown], color="tab:blue")
    top.set_ylabel("column (V)")
    bottom.plot(micro[shown], (outp - outn)[shown], color="tab:gray", label="OTA output")
    bottom.plot(micro[shown], held[shown], color="tab:red", label="held output")

    for row, edge in enumerate(falling_edges(time, track), start=1):
        read = ROW_READS.get(row)
        if read is None:
            continue
        level = IDEAL_GAIN * steps[read - 1] - RANGE_SHIFT
        bottom.hlines(level, edge * 1e6, edge * 1e6 + 0.6, colors="black", linestyles="dashed", linewidth=1)
    bottom.plot([], [], color="black", linestyle="dashed", linewidth=1, label="2 x step - 0.4 V")
    top.set_title("Dummy, full-scale, mid and dark rows at typical\n"
                  "(green signal sample, orange reset sample, purple amplify)", fontsize="medium")
    bottom.set_ylabel("differential (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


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
            steps = runlog.require(runlog.values(folder / "run.log"), ["step1", "step2", "step3"])
            plot(folder, options.plot, steps)
    except ValueError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
