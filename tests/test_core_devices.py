# ---------------------------------------------------------------------------
# test_core_devices.py  core devices found by their terminals
# ---------------------------------------------------------------------------
import pytest

from readout import core_devices, hierarchy, ota_op_bench
from readout.equations_bench import BenchError

SCHEMATIC = """
.subckt ota_core inp inn outp outn vcm ota_rst vdd vss
x1 inp outp vdd vss amp
x2 outp vcm vdd vss sense
.ends
.subckt amp in out vdd vss
XM1 out in mid vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM2 mid in vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XC1 out mid cap_cmim w=10u l=10u m=1
.ends
.subckt sense a vcm vdd vss
XR1 a s vss rhigh w=0.5u l=10u m=1 b=0
XC2 s a cap_cmim w=5u l=5u m=1
.ends
"""

# Fingers renumbered, one drawn the other way round, a shorted dummy and wiring
EXTRACTED = """* ota_core, extracted by Magic
.subckt ota_core inp inn outp outn vcm ota_rst vdd vss
X10 outp inp x1_mid vss sg13_lv_nmos ad=0.4p as=0.5p w=2u l=0.5u
X11 x1_mid inp outp vss sg13_lv_nmos ad=0.5p as=0.4p w=2u l=0.5u
X12 x1_mid inp vss vss sg13_lv_nmos w=2u l=1u
X13 outp x1_mid cap_cmim l=10u w=10u
X14 outp net_3 vss rhigh l=10u w=0.5u
X15 net_3 outp cap_cmim l=5u w=5u
X16 outp outp outp vss sg13_lv_nmos w=1u l=0.5u
Cw0 outp vss 1.5e-15
Cw1 outp x1_mid 2e-16
.ends ota_core
"""


def leaves(text=EXTRACTED):
    return core_devices.flatten("xdut", text)


def wanted():
    return core_devices.flatten("xdut", SCHEMATIC)


def test_fingers_either_way_round():
    found = core_devices.fingers("xdut.x1.xm1", wanted(), leaves())
    assert [finger.path for finger in found] == ["xdut.x10", "xdut.x11"]
    assert [finger.path for finger in core_devices.fingers("xdut.x1.xm2", wanted(), leaves())] == ["xdut.x12"]
    assert [finger.path for finger in core_devices.fingers("xdut.x1.xc1", wanted(), leaves())] == ["xdut.x13"]


def test_fingers_of_the_schematic_itself():
    found = core_devices.fingers("xdut.x1.xm1", wanted(), wanted())
    assert [finger.path for finger in found] == ["xdut.x1.xm1"]


@pytest.mark.parametrize("garbled", [
    EXTRACTED.replace("X11 x1_mid inp outp", "X11 x1_mid vdd outp"),
    EXTRACTED.replace("X11 x1_mid inp outp vss sg13_lv_nmos ad=0.5p as=0.4p w=2u", "X11 x1_mid inp outp vss sg13_lv_nmos w=1u"),
    EXTRACTED.replace("X10 outp inp x1_mid vss sg13_lv_nmos ad=0.4p as=0.5p w=2u l=0.5u", "X10 outp inp x1_mid vss sg13_lv_pmos w=2u l=0.5u"),
    EXTRACTED.replace("x1_mid", "x1_middle"),
])
def test_fingers_missing_fail(garbled):
    with pytest.raises(ValueError):
        core_devices.fingers("xdut.x1.xm1", wanted(), leaves(garbled))


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        core_devices.fingers("xdut.x1.xm9", wanted(), leaves())
    with pytest.raises(ValueError):
        core_devices.fingers("xdut.x2.xr1", wanted(), leaves())


def test_probe_names_the_kit_device():
    finger = hierarchy.find("xdut.x11", leaves())
    assert core_devices.probe(finger, "vdss") == "@n.xdut.x11.nsg13_lv_nmos[vdss]"
    with pytest.raises(ValueError):
        core_devices.probe(hierarchy.find("xdut.x13", leaves()), "vds")


def test_nets_written_as_the_netlist_names_them():
    deck = "lhold xdut.x1.mid 0 1e12\nsave v(xdut.x1.mid) @n.xdut.x11.nsg13_lv_nmos[vds]"
    written = core_devices.with_nets(deck, "xdut", leaves())
    assert written == "lhold xdut.x1_mid 0 1e12\nsave v(xdut.x1_mid) @n.xdut.x11.nsg13_lv_nmos[vds]"
    assert core_devices.with_nets(deck, "xdut", wanted()) == deck


def test_unnamed_net_fails():
    # The sense's inner node comes out of the extraction unnamed
    with pytest.raises(ValueError):
        core_devices.with_nets("lhold xdut.x2.s 0 1e12", "xdut", leaves())


# ---------------------------------------------------------------------------
# Cut at the outputs
# ---------------------------------------------------------------------------

def cut_lines(text=EXTRACTED):
    cut = core_devices.cut("xdut", leaves(text), wanted(), ["outp"], "x1", "ota_core_cut")
    return {line.split()[0]: line.split() for line in cut.splitlines()}


def test_cut_moves_the_amplifier_side_only():
    lines = cut_lines()
    assert lines[".subckt"][-1] == "outp_core"
    assert lines["x10"][1:4] == ["outp_core", "inp", "x1_mid"]
    assert lines["x11"][1:4] == ["x1_mid", "inp", "outp_core"]
    assert lines["x13"][1:3] == ["outp_core", "x1_mid"]
    assert lines["x14"][1:3] == ["outp", "net_3"]
    assert lines["x15"][1:3] == ["net_3", "outp"]
    assert lines["x16"][1:4] == ["outp", "outp", "outp"]
    assert lines["cw1"] == ["cw1", "outp", "x1_mid", "2e-16"]
    assert lines["x12"][1:5] == ["x1_mid", "inp", "vss", "vss"]


def test_cut_of_the_schematic_is_flat():
    cut = core_devices.cut("xdut", wanted(), wanted(), ["outp"], "x1", "ota_core_cut")
    lines = {line.split()[0]: line.split() for line in cut.splitlines()}
    assert lines["xm1_x1"][1:5] == ["outp_core", "inp", "x1_mid", "vss"]
    assert lines["xr1_x2"][1:3] == ["outp", "x2_s"]


def test_cut_fails_on_a_stray_device():
    stray = EXTRACTED.replace(".ends ota_core", "X17 outp vdd vss vss sg13_lv_pmos w=1u l=0.5u\n.ends ota_core")
    with pytest.raises(ValueError):
        cut_lines(stray)


# ---------------------------------------------------------------------------
# ota_op bench readers
# ---------------------------------------------------------------------------

LOG = """
operating_point = 1
@n.xdut.x10.nsg13_lv_nmos[vds] = 3.0e-01
@n.xdut.x10.nsg13_lv_nmos[vdss] = 2.0e-01
@n.xdut.x11.nsg13_lv_nmos[vds] = -2.9e-01
@n.xdut.x11.nsg13_lv_nmos[vdss] = 2.0e-01
operating_point = 2
@n.xdut.x10.nsg13_lv_nmos[vds] = 2.5e-01
@n.xdut.x10.nsg13_lv_nmos[vdss] = 2.1e-01
@n.xdut.x11.nsg13_lv_nmos[vds] = 2.5e-01
@n.xdut.x11.nsg13_lv_nmos[vdss] = 2.1e-01
"""


def test_margin_of_each_operating_point():
    points = ota_op_bench.operating_points(LOG)
    fingers = core_devices.fingers("xdut.x1.xm1", wanted(), leaves())
    assert len(points) == 2
    assert ota_op_bench.margin(points[0], fingers) == pytest.approx(0.09)
    assert ota_op_bench.margin(points[1], fingers) == pytest.approx(0.04)


def test_margin_fails_without_a_finger():
    points = ota_op_bench.operating_points(LOG.replace("x11.nsg13_lv_nmos[vdss]", "x12.nsg13_lv_nmos[vdss]"))
    fingers = core_devices.fingers("xdut.x1.xm1", wanted(), leaves())
    with pytest.raises(BenchError):
        ota_op_bench.margin(points[0], fingers)


def test_deck_prints_after_each_op(tmp_path):
    body = ".control\nop\nprint v(a)\nop\n.endc\n.end"
    text = ota_op_bench.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", body, ["@n.x[vds]"])
    assert text.count("print @n.x[vds]") == 2
    assert text.count("save @n.x[vds]") == 1
    assert 'echo "operating_point = 2"' in text
    with pytest.raises(BenchError):
        ota_op_bench.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", ".control\nop\n.endc", ["@n.x[vds]"])
