#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py  copies the sign-off table into the README
# ---------------------------------------------------------------------------
"""Put the table that `signoff run` leaves in build/signoff/NAME/spec/table.md
into README.md, between the results markers, with the run named above it and
a column that says what each row's figure was simulated on.

Sign-off calls a row "on the schematic" whenever its bench holds any
schematic cell, so the column is taken from the row's bench instead: the
benches that include the channel or the OTA core through the sign-off
netlist simulate the extracted core."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parent.parent
START, END = "<!-- results start -->", "<!-- results end -->"

EXTRACTED = "extracted OTA core, other cells schematic"
SOURCES = {
    "channel":   EXTRACTED,
    "settling":  EXTRACTED,
    "gain":      EXTRACTED,
    "idle":      EXTRACTED,
    "loop":      EXTRACTED,
    "startup":   EXTRACTED,
    "noise":     EXTRACTED,
    "refresh":   EXTRACTED,
    "ota_op":    "extracted OTA core",
    "equations": "extracted OTA core",
    "cmloop":    EXTRACTED,
    "switches":  "schematic",
    "shifter":   "schematic",
    "pixel_op":  "schematic",
    "sequencer": "RTL in Icarus, with the model",
    "flow":      "sequencer after the OpenROAD flow",
}
FIGURES = {
    "model.gain_diff_pct": "model against a transistor read, extracted OTA core",
    "model.inl_pct":       "model, parameters from the extracted OTA core",
    "sequencer.unknown_outputs": "RTL in Icarus",
}


def source_of(figure):
    """What a figure 'bench.name' was simulated on."""
    source = FIGURES.get(figure) or SOURCES.get(figure.split(".")[0])
    if source is None:
        raise ValueError(f"no source is known for the figure {figure}")
    return source


def sources(config):
    """{row description: what its figure was simulated on} of a configuration
    and its includes."""
    found, pending = {}, [ROOT / "signoff" / f"{config}.toml"]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            source = source_of(spec["figure"])
            about = spec.get("about", spec["name"])
            if found.get(about, source) != source:
                raise ValueError(f"two rows described as {about!r} come from different sources")
            found[about] = source
    return found


def with_sources(table, found):
    """The sign-off table with a last column for each row's source."""
    lines = table.splitlines()
    if len(lines) < 2 or not lines[1].startswith("|---"):
        raise ValueError("the table has no header rule")
    out = [lines[0] + " Simulated on |", lines[1] + "---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] not in found:
            raise ValueError(f"the row {cells[0]!r} is not in the configuration")
        out.append(line + f" {found[cells[0]]} |")
    return "\n".join(out)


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
    try:
        table = with_sources(table, sources(options.config))
    except (KeyError, ValueError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    block = (f"{START}\nThe table below was copied by tools/results.py from the table that "
             f"{options.run} left in build/signoff/{options.config}/spec/table.md. The last column, "
             "added by the same script from each row's bench, says what the figure was simulated on; "
             "the Status column is sign-off's own, which says \"on the schematic\" whenever a bench "
             f"holds any schematic cell.\n\n{table}\n{END}")
    readme.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())
