#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  copies the sign-off figures into the datasheet
# ---------------------------------------------------------------------------
"""Write the electrical characteristics of doc/datasheet.rst from the
values.csv that `signoff run` leaves in build/signoff/channel/spec/, between
the characteristics markers, with the run named above the table."""

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parent.parent
START, END = ".. characteristics start", ".. characteristics end"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Rows of the datasheet in order, with what the figure was simulated on
ROWS = [
    ("function",            "extracted core"),
    ("gain_error",          "extracted core"),
    ("settling",            "extracted core"),
    ("settling_low_supply", "extracted core"),
    ("phase_margin_temps",  "extracted core"),
    ("loop_crossover_temps", "extracted core"),
    ("phase_margin_reset_temps", "extracted core"),
    ("cm_phase_margin_temps", "extracted core"),
    ("cm_phase_margin_reset_temps", "extracted core"),
    ("startup",             "extracted core"),
    ("noise",               "extracted core"),
    ("power",               "extracted core"),
    ("model_agreement",     "model and extracted core"),
    ("inl",                 "model"),
    ("gain_mismatch",       "schematic"),
    ("ota_gain",            "schematic"),
    ("ota_saturation",      "schematic"),
    ("ota_gain_supply",     "schematic"),
    ("ota_saturation_supply", "schematic"),
    ("column_headroom",     "schematic"),
    ("sink_compliance",     "schematic"),
    ("column_settled",      "extracted core"),
    ("switch_on_resistance", "schematic"),
    ("shifter_delay",       "schematic"),
    ("shifter_thin_oxide",  "schematic"),
]


def limits():
    """{row: (about, min, max, unit)} from the configuration and its includes."""
    found, pending = {}, [ROOT / "signoff" / "channel.toml"]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            found[spec["name"]] = (spec.get("about", spec["name"]), spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return found


def worst(values, low_is_bad):
    return min(values) if low_is_bad else max(values)


def number(value):
    return f"{value:.4g}"


def table(values_path, run):
    rows = limits()
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)

    lines = [f"The table below was written by tools/datasheet.py from the figures that {run} left in "
             "build/signoff/channel/spec/values.csv. Each corner's column is the worst over the temperatures "
             "and rails that the row runs at that corner. A row marked missed is listed in signoff/pending.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 10 9 9 9 7 22", "",
             "   * - Characteristic", "     - Limit", "     - tt", "     - ss_cold", "     - ff_hot",
             "     - Unit", "     - Simulated on"]
    for name, source in ROWS:
        if name not in rows:
            raise ValueError(f"no row {name} in the configuration")
        about, low, high, unit = rows[name]
        low_is_bad = low is not None
        limit = f"at least {low:g}" if low_is_bad else f"at most {high:g}"
        corners = values.get(name, {})
        cells, met = [], True
        for corner in CORNERS:
            if corner in corners:
                figure = worst(corners[corner], low_is_bad)
                cells.append(number(figure))
                met &= figure >= low if low_is_bad else figure <= high
            else:
                cells.append("")
        if not corners:
            about += " (not measured)"
        elif not met:
            about += " (missed)"
        if unit == "" and name == "gain_mismatch":
            unit = "ratio"
        lines += [f"   * - {about}", f"     - {limit}"] + [f"     - {cell}" for cell in cells] + \
                 [f"     - {unit}", f"     - {source}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="words that name the run, for the datasheet")
    options = parser.parse_args(argv)
    values_path = ROOT / "build" / "signoff" / "channel" / "spec" / "values.csv"
    if not values_path.is_file():
        print(f"datasheet: {values_path} is missing; run signoff first", file=sys.stderr)
        return 1
    sheet = ROOT / "doc" / "datasheet.rst"
    text = sheet.read_text()
    if START not in text or END not in text:
        print("datasheet: doc/datasheet.rst has no characteristics markers", file=sys.stderr)
        return 1
    try:
        block = f"{START}\n\n{table(values_path, options.run)}\n\n{END}"
    except (KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    sheet.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())
