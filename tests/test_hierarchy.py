# ---------------------------------------------------------------------------
# test_hierarchy.py  known-answer tests of the netlist flattening
# ---------------------------------------------------------------------------
import pytest

from readout import hierarchy

LIBRARY = """
* two levels of the project's own cells
.subckt stage in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=1 m=1
XC1 in out cap_cmim w=5u l=5u m=1 ; Miller capacitor
r1 out tap 1k
.ends stage

.subckt pair a b vdd vss
x1 a mid vdd vss stage
x2 mid b vdd vss stage
XCW1 mid vss cparasitic C=3f
.ends pair
"""


def flat(top="xtop in out vdd 0 pair"):
    return hierarchy.devices([top], hierarchy.subcircuits(LIBRARY))


def test_devices_paths_and_nets():
    devices = flat()
    assert [device.path for device in devices] == [
        "xtop.x1.xm1", "xtop.x1.xm2", "xtop.x1.xc1", "xtop.x1.r1",
        "xtop.x2.xm1", "xtop.x2.xm2", "xtop.x2.xc1", "xtop.x2.r1", "xtop.xcw1"]
    by_path = {device.path: device for device in devices}
    second = by_path["xtop.x2.xm2"]
    assert second.model == "sg13_lv_pmos"
    assert second.nets == ("out", "xtop.mid", "vdd", "vdd")
    assert second.values["l"] == "0.13u"
    assert by_path["xtop.x1.r1"].nets == ("xtop.mid", "xtop.x1.tap")
    assert by_path["xtop.xcw1"].nets == ("xtop.mid", "0")


def test_capacitors_at():
    found = hierarchy.capacitors_at("xtop.mid", flat())
    assert sorted((device.path, other) for device, other in found) == [
        ("xtop.x1.xc1", "in"), ("xtop.x2.xc1", "out"), ("xtop.xcw1", "0")]


def test_first_definition_wins():
    library = hierarchy.subcircuits(LIBRARY, ".subckt stage in out vdd vss\nr9 in out 1\n.ends\n")
    assert len(library["stage"][1]) == 4


@pytest.mark.parametrize("text", [
    ".subckt open a b\nr1 a b 1\n",
    ".ends\n",
    ".subckt outer a\n.subckt inner b\n.ends\n.ends\n",
    "+ continued\n",
])
def test_subcircuits_rejects(text):
    with pytest.raises(ValueError):
        hierarchy.subcircuits(text)


def test_devices_rejects_wrong_port_count():
    with pytest.raises(ValueError):
        flat("xtop in out 0 pair")
