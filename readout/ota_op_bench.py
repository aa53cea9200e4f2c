# ---------------------------------------------------------------------------
# ota_op_bench.py  OTA gain and cascode saturation on the core in use
# ---------------------------------------------------------------------------
"""Run benches/ota_op.sp on the core that signoff supplies, with the vds
and vdss of every finger of M5 to M8 printed after each operating point.

A device's margin is its VDS less the model's vdss, the least over its
fingers. The kit's PSP model gives both for the source and drain that the
bias makes, so a finger drawn the other way round reads the same.
"""

import os
import re
import sys
from pathlib import Path

from readout import core_devices, runlog
from readout.equations_bench import BenchError, env_path, run_deck

ROOT = Path(os.path.abspath(__file__)).parent.parent
DECK = ROOT / "benches" / "ota_op.sp"
INSTANCE = "xdut"
DEVICES = ("xm5a", "xm5b", "xm6a", "xm6b", "xm7a", "xm7b", "xm8a", "xm8b")
POINTS = 2
GAINS = ("gain_db_high", "gain_db_low", "out_diff_high", "out_diff_low", "gain_db_min")
MARKER = "operating_point"


def deck_text(header, netlist, body, probes):
    """The deck on the given netlist, its probes saved and printed after
    each op under a numbered marker."""
    lines = [f"* ota_op on {netlist.name}", f".include {header}", f".include {netlist}"]
    point = 0
    for line in body.split("\n"):
        lines.append(line)
        word = line.strip().lower()
        if word == ".control":
            lines += [f"save {' '.join(probes[start:start + 8])}" for start in range(0, len(probes), 8)]
        elif word == "op":
            point += 1
            lines.append(f'echo "{MARKER} = {point}"')
            lines += [f"print {probe}" for probe in probes]
    if point != POINTS:
        raise BenchError(f"{DECK.name} has {point} op lines, where the bench reads {POINTS}")
    return "\n".join(lines)


def operating_points(text):
    """[{vector: value}] of the probes printed after each marker."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if re.fullmatch(rf"{MARKER} = \d+", line):
            found.append({})
        elif (match := re.fullmatch(r"(@\S+)\s*=\s*(\S+)", line)) and found:
            found[-1][match[1].lower()] = float(match[2])
    return found


def margin(values, fingers):
    """Least VDS - vdss over the fingers of one device, V."""
    least = None
    for finger in fingers:
        vds, vdss = (core_devices.probe(finger, quantity).lower() for quantity in ("vds", "vdss"))
        if vds not in values or vdss not in values:
            raise BenchError(f"the op printed no vds or vdss of {finger.path}")
        here = abs(values[vds]) - abs(values[vdss])
        least = here if least is None else min(least, here)
    return least


def main():
    folder = env_path("SIGNOFF_DIR")
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    leaves = core_devices.flatten(INSTANCE, netlist.read_text())
    wanted = core_devices.schematic(INSTANCE)
    devices = {name: core_devices.fingers(f"{INSTANCE}.x1.{name}", wanted, leaves) for name in DEVICES}
    probes = [core_devices.probe(finger, quantity)
              for fingers in devices.values() for finger in fingers for quantity in ("vds", "vdss")]

    body = core_devices.with_nets(DECK.read_text().split("\n", 1)[1], INSTANCE, leaves)
    output = run_deck(folder, deck_text(header, netlist, body, probes), "ota_op")
    (folder / "ota_op.out").write_text(output)
    found = runlog.values(folder / "ota_op.out")
    runlog.require(found, GAINS, "ota_op.out")
    points = operating_points(output)
    if len(points) != POINTS:
        raise BenchError(f"ota_op.log holds {len(points)} operating points, not {POINTS}")

    margins = {name: min(margin(values, fingers) for values in points) for name, fingers in devices.items()}
    for name in GAINS:
        print(f"{name} = {found[name]:.6g}")
    for name, value in margins.items():
        print(f"sat_margin_{name[1:]}_mv = {value * 1e3:.4f}")
    print(f"sat_margin_mv_min = {min(margins.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"ota_op_bench: {error}", file=sys.stderr)
        sys.exit(1)
