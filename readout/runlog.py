# ---------------------------------------------------------------------------
# runlog.py  named values from an ngspice run log
# ---------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def values(path):
    """Every 'name = number' line of a log; a name seen twice keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def require(found, names, where="run.log"):
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where} lacks {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"{where} has non-finite {', '.join(bad)}")
    return [found[name] for name in names]
