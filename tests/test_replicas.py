# ---------------------------------------------------------------------------
# test_replicas.py  bench replicas held to the schematic netlists
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from readout import hierarchy
from readout.hierarchy import spice_number

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
SCHEMATIC = ROOT / "build" / "netlists" / "ota_core.spice"
CELL = "ota_core"
PREFIX = "xreplica_"
SIZES = ("w", "l", "ng", "m")


def schematic_text():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing; run make netlists"
    return SCHEMATIC.read_text()


def netlist_lines(text):
    """Logical lines outside .control, continuations joined, comments dropped, lower case."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def copies(lines):
    """{node: net} of every unity-gain E source from a net to ground."""
    found = {}
    for line in lines:
        words = line.split()
        if (words[0].startswith("e") and len(words) == 6 and words[2] == "0" and words[4] == "0"
                and spice_number(words[5]) == 1):
            found[words[1]] = words[3]
    return found


def mismatches(deck_text, netlist_text):
    """Every way in which the deck's replicas differ from the schematic
    devices whose names they carry, and the number of replicas."""
    lines = netlist_lines(deck_text)
    duts = [line for line in lines if line.startswith("x") and line.split()[-1] == CELL]
    replicas = [line for line in lines if line.startswith(PREFIX)]
    if not replicas:
        return [], 0
    if len(duts) != 1:
        return [f"{len(duts)} instances of {CELL} beside the replicas"], len(replicas)
    leaves = hierarchy.devices(duts, hierarchy.subcircuits(netlist_text))
    copied = copies(lines)

    found = []
    for line in replicas:
        name, plain, values = line.split()[0], [], {}
        for word in line.split()[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key] = value
            else:
                plain.append(word)
        nets, model = plain[:-1], plain[-1]
        wanted = [leaf for leaf in leaves if leaf.path.endswith(".x" + name.removeprefix(PREFIX))]
        if len(wanted) != 1:
            found.append(f"{name}: {len(wanted)} schematic devices carry its name")
            continue
        device = wanted[0]
        if model != device.model:
            found.append(f"{name}: {model}, where {device.path} is a {device.model}")
        for key in SIZES:
            if (key in values) != (key in device.values) or (
                    key in values and spice_number(values[key]) != spice_number(device.values[key])):
                found.append(f"{name}: {key}={values.get(key)}, where {device.path} has {device.values.get(key)}")

        # Transistor replicas sit on copies of their device's nets; capacitor
        # replicas are lone copies on sources of their own
        if re.fullmatch(r"sg13_\w+_[np]mos", model):
            held = [net if net == "0" else copied.get(net, f"{net} (no copy)") for net in nets]
            if held != list(device.nets):
                found.append(f"{name}: on {' '.join(held)}, where {device.path} is on {' '.join(device.nets)}")
    return found, len(replicas)


@pytest.mark.parametrize("deck", BENCHES, ids=[deck.name for deck in BENCHES])
def test_replicas_match_the_schematic(deck):
    found, _ = mismatches(deck.read_text(), schematic_text())
    assert not found, "\n".join(found)


def test_decks_that_read_devices_hold_replicas():
    for name, least in (("ota_op.sp", 8), ("equations.sp", 15)):
        _, count = mismatches((ROOT / "benches" / name).read_text(), schematic_text())
        assert count >= least, f"{name} holds {count} replicas"


def test_every_coupling_capacitor_has_a_replica():
    deck = (ROOT / "benches" / "equations.sp").read_text().lower()
    leaves = hierarchy.devices([f"xdut inp inn outp outn vcm ota_rst vdd 0 cm cm {CELL}"],
                               hierarchy.subcircuits(schematic_text()))
    for gate in ("xdut.x1.g6a", "xdut.x1.g7a"):
        capacitors = [device for device, _ in hierarchy.capacitors_at(gate, leaves, kinds=("cap_cmim",))]
        assert capacitors, f"no cap_cmim on {gate}"
        for device in capacitors:
            assert PREFIX + device.path.rsplit(".", 1)[1][1:] in deck, f"{device.path} has no replica"


# ---------------------------------------------------------------------------
# The comparison itself
# ---------------------------------------------------------------------------

SCHEMATIC_CASE = """
.subckt ota_core inp inn outp outn vcm ota_rst vdd vss cm_sense cm_input
x1 inp outp vdd vss amp
.ends
.subckt amp in out vdd vss
XM5a d3a in vss vss sg13_lv_nmos w=20u l=0.5u ng=10 m=1
XCf6a out d3a cap_cmim w=17.3u l=17.3u m=1
.ends
"""

DECK_CASE = """* case
xdut      inp inn outp outn vcm ota_rst vdd 0 cm cm  ota_core
ecopy_inp     copy_inp     0  inp           0  1
ecopy_d3a     copy_d3a     0  xdut.x1.d3a   0  1
xreplica_m5a  copy_d3a  copy_inp  0  0  sg13_lv_nmos w=20u l=0.5u ng=10 m=1
xreplica_cf6a ref_cf6a  0  cap_cmim w=17.3u l=17.3u m=1
.control
echo "end"
.endc
"""


def test_a_faithful_replica_passes():
    assert mismatches(DECK_CASE, SCHEMATIC_CASE) == ([], 2)


@pytest.mark.parametrize("schematic", [
    SCHEMATIC_CASE.replace("w=20u l=0.5u ng=10", "w=22u l=0.5u ng=10"),
    SCHEMATIC_CASE.replace("w=20u l=0.5u ng=10", "w=20u l=0.6u ng=10"),
    SCHEMATIC_CASE.replace("w=20u l=0.5u ng=10", "w=20u l=0.5u ng=8"),
    SCHEMATIC_CASE.replace("w=17.3u l=17.3u", "w=18u l=18u"),
    SCHEMATIC_CASE.replace("XM5a d3a in vss", "XM5a d3a vdd vss"),
    SCHEMATIC_CASE.replace("sg13_lv_nmos", "sg13_lv_pmos"),
    SCHEMATIC_CASE.replace("XM5a", "XM5c"),
])
def test_a_changed_schematic_fails(schematic):
    found, _ = mismatches(DECK_CASE, schematic)
    assert found


def test_a_replica_off_its_copies_fails():
    found, _ = mismatches(DECK_CASE.replace("copy_d3a  copy_inp  0", "copy_d3a  inp  0"), SCHEMATIC_CASE)
    assert found


def test_a_copy_with_gain_fails():
    found, _ = mismatches(DECK_CASE.replace("xdut.x1.d3a   0  1", "xdut.x1.d3a   0  2"), SCHEMATIC_CASE)
    assert found
