# ---------------------------------------------------------------------------
# flow_report.py  routing and slack figures of the sequencer flow
# ---------------------------------------------------------------------------
"""Read the sequencer's flow results and print its sign-off figures.

Usage: python3 -m readout.flow_report FLOW_FOLDER

Prints route_violations, setup_slack_ns and hold_slack_ns, the slacks being
the worst of the slow and fast corners. Any missing or unreadable report
makes the exit status non-zero.
"""

import json
import math
import re
import sys
from pathlib import Path

DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None


def count_metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is missing or not a count: {value!r}")
    return int(value)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def route_violations(logs, reports):
    metrics_path = logs / "5_2_route.json"
    metrics = read_metrics(metrics_path)
    drc = count_metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    antenna = count_metric(metrics, "detailedroute__antenna__violating__nets",
                           metrics_path)

    # The router's own list must agree with its metric.
    drc_path = reports / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type", read_text(drc_path),
                            re.MULTILINE))
    if listed != drc:
        raise ReportError(f"{drc_path} lists {listed} violations, "
                          f"the metric says {drc}")
    return drc + antenna


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def corner_slacks(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in SLACKS:
            raise ReportError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack is not finite")
        key = (fields[0], fields[1])
        if key in found:
            raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
        found[key] = value

    missing = [f"{corner} {slack}" for corner in CORNERS for slack in SLACKS
               if (corner, slack) not in found]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return {slack: min(found[(corner, slack)] for corner in CORNERS)
            for slack in SLACKS}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    results = folder / "results" / PLATFORM / DESIGN / "base"
    for built in ("6_final.odb", "6_final.gds"):
        if not (results / built).is_file():
            raise ReportError(f"the flow did not write {results / built}")

    values = {"route_violations": route_violations(logs, reports)}
    values.update(corner_slacks(reports / "corners.rpt"))
    return values


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m readout.flow_report FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    for slack in SLACKS:
        print(f"{slack} = {values[slack]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
