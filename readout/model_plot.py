# ---------------------------------------------------------------------------
# model_plot.py  INL of the channel model against column step
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("step_v", "output_v", "deviation_pct")


def read_inl(path):
    """(steps in mV, deviations in percent of full scale) of a model_inl.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {', '.join(COLUMNS)}")
    steps, deviations = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            step, _, deviation = (float(field) for field in row)
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
        if not (math.isfinite(step) and math.isfinite(deviation)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        steps.append(1000 * step)
        deviations.append(deviation)
    if len(steps) < 2:
        raise ValueError(f"{path} holds fewer than two reads")
    return steps, deviations


def plot(steps, deviations, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(steps, deviations, marker="o", markersize=3, color="tab:blue")
    axes.axhline(0, color="tab:gray", linewidth=0.8)
    axes.set_xlabel("column step (mV)")
    axes.set_ylabel("INL (% of full scale)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the model's INL against column step.")
    parser.add_argument("inl", type=Path, help="model_inl.csv of a model bench run")
    parser.add_argument("target", type=Path, help="PNG to write")
    parser.add_argument("--title", default="Channel model, INL from the end-point line")
    options = parser.parse_args(argv)
    try:
        steps, deviations = read_inl(options.inl)
        plot(steps, deviations, options.target, options.title)
    except (ValueError, OSError) as error:
        print(f"model_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
