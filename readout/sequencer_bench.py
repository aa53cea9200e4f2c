# ---------------------------------------------------------------------------
# sequencer_bench.py  Icarus benches of the sequencer
# ---------------------------------------------------------------------------
"""Build and run the sequencer testbenches in Icarus; the self-checking
bench runs the sequencer with the real-number channel model.

Usage: python3 -m readout.sequencer_bench [FOLDER]

The benches are built in FOLDER, or in $SIGNOFF_DIR when no folder is
given. The exit status is non-zero when a tool is missing, a build fails or
a bench does not print its figure.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "channel_model.sv"

# bench, its figure, the sources it runs with besides the design
BENCHES = [
    ("sequencer_tb",       "failures",        [MODEL]),
    ("sequencer_reset_tb", "unknown_outputs", []),
]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(name, figure, sources, folder):
    image = folder / name
    for source in sources:
        if not source.exists():
            raise BenchError(f"missing {source}")
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image),
         str(DESIGN)] + [str(source) for source in sources] + [str(ROOT / "tb" / f"{name}.sv")],
        capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"{name} does not build:\n{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)

    values = re.findall(rf"^{figure} = (\S+)\s*$", run.stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} lines of {figure}")
    try:
        value = int(values[0])
    except ValueError:
        raise BenchError(f"{name}: cannot read {figure} = {values[0]}") from None

    # The bench stops with $fatal only after printing a non-zero count.
    if value < 0 or (run.returncode != 0) != (value != 0):
        raise BenchError(f"{name} exited with {run.returncode} "
                         f"after {figure} = {value}")
    return value


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m readout.sequencer_bench [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for name, figure, sources in BENCHES:
            print(f"{figure} = {run_bench(name, figure, sources, folder)}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
