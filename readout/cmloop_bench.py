# ---------------------------------------------------------------------------
# cmloop_bench.py  common-mode loop margins of the core in use
# ---------------------------------------------------------------------------
"""Run benches/cmloop.sp on the core that signoff supplies, cut at the
amplifier outputs, and print the margins of its return ratios.

The devices of the ota subcell on outp and outn (the output cascodes and
the reset plates) are found by their terminals and moved to the new ports
outp_core and outn_core. The output wiring stays on the outer side,
because its coupling to the sense (to cm, beside C1 and C2) is a
common-mode path: on the amplifier side it would bypass the cut and
overstate the margin.
"""

import os
import sys
from pathlib import Path

from readout import core_devices, hierarchy, loop_post
from readout.equations_bench import BenchError, env_path, run_deck

ROOT = Path(os.path.abspath(__file__)).parent.parent
DECK = ROOT / "benches" / "cmloop.sp"
INSTANCE = "xcore"
CUT = "ota_core_cut"
NETS = ("outp", "outn")
AMPLIFIER = "x1"
FILES = ("reset", "amp_0", "amp_1", "amp_2")


def cut_core(netlist):
    """Text of the cut core, and its leaves under INSTANCE."""
    leaves = core_devices.flatten(INSTANCE, netlist.read_text())
    text = core_devices.cut(INSTANCE, leaves, core_devices.schematic(INSTANCE), NETS, AMPLIFIER, CUT)
    ports = [*core_devices.PORTS, *(f"{net}_core" for net in NETS)]
    return text, hierarchy.devices([f"{INSTANCE} {' '.join(ports)} {CUT}"], hierarchy.subcircuits(text))


def main():
    folder = env_path("SIGNOFF_DIR")
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    text, leaves = cut_core(netlist)
    (folder / f"{CUT}.spice").write_text(text)

    body = core_devices.with_nets(DECK.read_text().split("\n", 1)[1], INSTANCE, leaves)
    run_deck(folder, f"* cmloop on {netlist.name}, cut at the outputs\n.include {header}\n"
             f".include {netlist}\n.include {CUT}.spice\n{body}", "cmloop")
    for name in FILES:
        if not (folder / f"cmloop_{name}.txt").is_file():
            raise BenchError(f"the deck wrote no cmloop_{name}.txt")
    return loop_post.main(["--prefix", "cmloop", "--folder", str(folder)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"cmloop_bench: {error}", file=sys.stderr)
        sys.exit(1)
