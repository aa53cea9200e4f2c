#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  copies the sign-off figures into the datasheet
# ---------------------------------------------------------------------------
"""Write the electrical characteristics of doc/datasheet.rst from the
values.csv that `signoff run` leaves in build/signoff/channel/spec/, between
the characteristics markers, and the noise and model tables from the
command logs of the benches noise and model in the same run folder, each
with the run named above it."""

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

from results import source_of

ROOT = Path(os.path.abspath(__file__)).parent.parent
START, END = ".. characteristics start", ".. characteristics end"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "channel" / "spec"

# Figures of the noise bench at 85 C, and of the model bench, by corner
NOISE = [
    ("ktc_uv",              "kT/C of the two samples on CS", 1),
    ("pixel_uv",            "Pixel, column line and sink, two samples", 1),
    ("amplifier_uv",        "OTA, network switches and hold, reset and hold instants", 1),
    ("noise_uv",            "Total (row noise, at most 300)", 1),
]
MODEL = [
    ("cs",                  "CS, fF", 1e15),
    ("cf",                  "CF, fF", 1e15),
    ("cos",                 "COS, fF", 1e15),
    ("c_ota",               "OTA input capacitance, fF", 1e15),
    ("hold_c",              "Hold capacitor, fF", 1e15),
    ("table_gain_10",       "OTA gain at about +25 mV differential output", 1),
    ("crossover_hz",        "Loop crossover, MHz", 1e-6),
    ("phase_margin_deg",    "Loop phase margin, deg", 1),
    ("slew_v_per_s",        "Slew rate, V/us", 1e-6),
    ("transistor_gain",     "Gain, transistor read", 1),
    ("model_gain",          "Gain, model", 1),
    ("gain_diff_pct",       "Model against transistor gain, % (row model_agreement, at most 0.3)", 1),
    ("inl_pct",             "INL of the model, % of full scale (row inl, at most 0.1)", 1),
]
LINE = re.compile(r"^(\w+) = (\S+)$")

# Rows of the datasheet in order; what each figure was simulated on comes
# from its bench, as in the README's table (tools/results.py)
ROWS = [
    "function",
    "gain_error",
    "gain_error_low_supply",
    "read_after_idle",
    "settling",
    "settling_low_supply",
    "phase_margin_temps",
    "loop_crossover_temps",
    "phase_margin_reset_temps",
    "cm_phase_margin_temps",
    "cm_phase_margin_reset_temps",
    "startup",
    "noise",
    "power",
    "model_agreement",
    "inl",
    "gain_mismatch",
    "ota_gain",
    "ota_saturation",
    "ota_gain_supply",
    "ota_saturation_supply",
    "column_headroom",
    "sink_compliance",
    "column_settled",
    "switch_on_resistance",
    "shifter_delay",
    "shifter_thin_oxide",
    "refresh_injection",
    "refresh_time",
]


def limits():
    """{row: (about, min, max, unit)} from the configuration and its includes."""
    found, pending = {}, [ROOT / "signoff" / "channel.toml"]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            found[spec["name"]] = (spec.get("about", spec["name"]), spec.get("min"), spec.get("max"),
                                   spec.get("unit", ""), spec["figure"])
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
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 30 10 9 9 9 9 6 18", "",
             "   * - Characteristic", "     - Limit", "     - Typical (tt)", "     - ss_cold", "     - ff_hot",
             "     - Worst", "     - Unit", "     - Simulated on"]
    for name in ROWS:
        if name not in rows:
            raise ValueError(f"no row {name} in the configuration")
        about, low, high, unit, figure = rows[name]
        source = source_of(figure)
        low_is_bad = low is not None
        limit = f"at least {low:g}" if low_is_bad else f"at most {high:g}"
        corners = values.get(name, {})
        cells, met, figures = [], True, []
        for corner in CORNERS:
            if corner in corners:
                figure = worst(corners[corner], low_is_bad)
                figures.append(figure)
                cells.append(number(figure))
                met &= figure >= low if low_is_bad else figure <= high
            else:
                cells.append("")
        cells.append(number(worst(figures, low_is_bad)) if figures else "")
        if not corners:
            about += " (not measured)"
        elif not met:
            about += " (missed)"
        if unit == "" and name == "gain_mismatch":
            unit = "ratio"
        lines += [f"   * - {about}", f"     - {limit}"] + [f"     - {cell}" for cell in cells] + \
                 [f"     - {unit}", f"     - {source}"]
    return "\n".join(lines)


def bench_figures(bench, folder_name):
    """{corner: {name: value}} from each corner's command.log of a bench."""
    found = {}
    for corner in CORNERS:
        log = RUNS / bench / folder_name.format(corner=corner) / "command.log"
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        figures = {}
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
        found[corner] = figures
    return found


def figure_table(run, bench, figures, rows, widths):
    lines = [f"The table below was written by tools/datasheet.py from the command logs of the bench {bench} "
             f"in {run}.", "", ".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", "",
             "   * - Figure"] + [f"     - {corner}" for corner in CORNERS]
    for name, label, scale in rows:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise ValueError(f"the bench {bench} printed no {name} at {corner}")
            cells.append(number(figures[corner][name] * scale))
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


def replace_block(text, start, end, body):
    if start not in text or end not in text:
        raise ValueError(f"doc/datasheet.rst has no markers {start!r} and {end!r}")
    block = f"{start}\n\n{body}\n\n{end}"
    return re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)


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
        text = replace_block(text, START, END, table(values_path, options.run))
        noise = bench_figures("noise", "{corner}_temp_85")
        text = replace_block(text, ".. noise start", ".. noise end",
                             figure_table(options.run, "noise at 85 C (uV rms, referred to the column)", noise,
                                          NOISE, "52 16 16 16"))
        model = bench_figures("model", "{corner}")
        text = replace_block(text, ".. model start", ".. model end",
                             figure_table(options.run, "model", model, MODEL,
                                          "52 16 16 16"))
    except (KeyError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
