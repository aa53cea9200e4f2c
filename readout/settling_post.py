# ---------------------------------------------------------------------------
# settling_post.py  settling time of the held output
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from readout import measure, runlog

# Rows in time order, of which the dummy row is not weighed
ROWS = ("dummy", "dark", "full")
WEIGHED = ("dark", "full")


def rising_edges(time, logic, threshold):
    above = logic > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    return [np.interp(threshold, logic[i:i + 2], time[i:i + 2]) for i in index]


def falling_edges(time, logic, threshold):
    return rising_edges(time, -logic, -threshold)


def settle_times(time, held, amp):
    """Settling of each weighed row, from the amp edge to the end of its phase."""
    threshold = (amp.max() + amp.min()) / 2
    starts, ends = rising_edges(time, amp, threshold), falling_edges(time, amp, threshold)
    if len(starts) != len(ROWS) or len(ends) != len(ROWS):
        raise ValueError(f"expected {len(ROWS)} amplify phases, found {len(starts)} rising and {len(ends)} falling edges")
    times = {}
    for name, start, end in zip(ROWS, starts, ends):
        if name not in WEIGHED:
            continue
        first = max(int(np.searchsorted(time, start)) - 1, 0)
        last = int(np.searchsorted(time, end))
        times[name] = measure.settling_time(time[first:last], held[first:last], start)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        folder = options.folder or runlog.run_folder()
        time, held, _, amp = measure.read_columns(folder / "settle.txt", 4)
        times = settle_times(time, held, amp)
    except ValueError as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"settle_{name}_ns = {value * 1e9:.4g}")
    print(f"settle_ns = {max(times.values()) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
