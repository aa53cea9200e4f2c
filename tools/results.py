#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py  copies the sign-off table into the README
# ---------------------------------------------------------------------------
"""Put the table that `signoff run` leaves in build/signoff/NAME/spec/table.md
into README.md, between the results markers, with the run named above it."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parent.parent
START, END = "<!-- results start -->", "<!-- results end -->"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="channel", help="configuration name")
    parser.add_argument("--run", required=True, help="words that name the run, for the README")
    options = parser.parse_args(argv)

    table_path = ROOT / "build" / "signoff" / options.config / "spec" / "table.md"
    if not table_path.is_file():
        print(f"results: {table_path} is missing; run signoff first", file=sys.stderr)
        return 1
    table = table_path.read_text().strip()
    if not table.startswith("| Row |"):
        print(f"results: {table_path} is not a sign-off table", file=sys.stderr)
        return 1

    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        print("results: README.md has no results markers", file=sys.stderr)
        return 1
    block = (f"{START}\nThe table below was copied by tools/results.py from the table that "
             f"{options.run} left in build/signoff/{options.config}/spec/table.md.\n\n{table}\n{END}")
    readme.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())
