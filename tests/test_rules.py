# ---------------------------------------------------------------------------
# test_rules.py  known-answer tests of the layout rule script
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"

# SG13G2 layer numbers, typed in from the kit's layer table
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_gds(path, shapes, top="top", extra_top=None):
    """Write boxes given as (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, left, bottom, right, upper in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, upper))
    if extra_top:
        layout.create_cell(extra_top)
    layout.write(str(path))
    return path


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def measure(tmp_path, shapes):
    return figures(run(write_gds(tmp_path / "case.gds", shapes)))


def tie(x, y):
    """Substrate tie of 1 um by 1 um with its lower left corner at x, y."""
    return [
        ("Activ", x, y, x + 1, y + 1),
        ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
        ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58),
        ("Metal1", x + 0.2, y + 0.2, x + 0.8, y + 0.8),
    ]


def nplus(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size)]


def lines(layer, width, gap, run, x=0.0, y=0.0):
    """Two parallel lines of one width, gap apart, side by side over run."""
    return [
        (layer, x, y, x + run, y + width),
        (layer, x, y + width + gap, x + run, y + 2 * width + gap),
    ]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_lub_far_area_fails(tmp_path):
    values = measure(tmp_path, tie(0, 0) + nplus(25, 0))
    assert values["lub_max_um"] == pytest.approx(25.0, abs=0.005)
    assert values["lub_violations"] == 1
    assert values["lub_nplus_shapes"] == 1
    assert values["lub_ties"] == 1


def test_lub_near_area_passes(tmp_path):
    values = measure(tmp_path, tie(0, 0) + nplus(15, 0))
    assert values["lub_max_um"] == pytest.approx(15.0, abs=0.005)
    assert values["lub_violations"] == 0


def test_lub_distance_is_euclidean(tmp_path):
    values = measure(tmp_path, tie(0, 0) + nplus(15, 15))
    assert values["lub_max_um"] == pytest.approx(15 * math.sqrt(2), abs=0.005)
    assert values["lub_violations"] == 1


def test_lub_nearest_tie_counts(tmp_path):
    values = measure(tmp_path, tie(0, 0) + tie(40, 0) + nplus(23, 0))
    assert values["lub_max_um"] == pytest.approx(17.0, abs=0.005)
    assert values["lub_ties"] == 2


@pytest.mark.parametrize("decoy", [
    "in_well",
    "no_contact",
    "no_metal",
    "no_implant",
])
def test_lub_ignores_false_ties(tmp_path, decoy):
    near = tie(20, 0)
    if decoy == "in_well":
        near.append(("NWell", 19, -1, 22, 2))
    elif decoy == "no_contact":
        near = [shape for shape in near if shape[0] != "Cont"]
    elif decoy == "no_metal":
        near = [shape for shape in near if shape[0] != "Metal1"]
    else:
        near = [shape for shape in near if shape[0] != "pSD"]
    values = measure(tmp_path, tie(0, 0) + nplus(25, 0) + near)
    assert values["lub_max_um"] == pytest.approx(25.0, abs=0.005)
    assert values["lub_violations"] == 1


def test_lub_skips_area_in_well(tmp_path):
    well_area = nplus(60, 0) + [("NWell", 59, -1, 62, 2)]
    values = measure(tmp_path, tie(0, 0) + nplus(15, 0) + well_area)
    assert values["lub_nplus_shapes"] == 1
    assert values["lub_max_um"] == pytest.approx(15.0, abs=0.005)


def test_lub_without_tie_has_no_finite_distance(tmp_path):
    result = run(write_gds(tmp_path / "case.gds", nplus(0, 0)))
    assert result.returncode == 0
    assert "lub_max_um = inf" in result.stdout
    assert figures(result)["lub_violations"] == 1


def test_lub_without_area_says_so(tmp_path):
    values = measure(tmp_path, tie(0, 0))
    assert values["lub_nplus_shapes"] == 0


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def test_wide_metal2_too_close(tmp_path):
    values = measure(tmp_path, lines("Metal2", 0.5, 0.2, 2.0))
    assert values["metal2_wide_violations"] == 1
    assert values["wide_space_violations"] == 1
    assert values["metal2_wide_space_um"] == pytest.approx(0.2, abs=1e-6)


def test_wide_metal2_far_enough(tmp_path):
    values = measure(tmp_path, lines("Metal2", 0.5, 0.3, 2.0))
    assert values["metal2_wide_violations"] == 0
    assert values["wide_space_violations"] == 0
    assert values["metal2_wide_space_um"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("layer, gap, expected", [
    ("Metal1", 0.21, 1),
    ("Metal1", 0.23, 0),
    ("Metal2", 0.23, 1),
    ("Metal3", 0.23, 1),
    ("Metal3", 0.24, 0),
])
def test_wide_space_by_layer(tmp_path, layer, gap, expected):
    values = measure(tmp_path, lines(layer, 0.5, gap, 2.0))
    assert values[f"{layer.lower()}_wide_violations"] == expected
    assert values["wide_space_violations"] == expected


@pytest.mark.parametrize("width, run, expected", [
    (0.39, 2.0, 0),
    (0.40, 2.0, 1),
    (0.50, 1.0, 0),
    (0.50, 1.1, 1),
])
def test_wide_space_needs_width_and_run(tmp_path, width, run, expected):
    values = measure(tmp_path, lines("Metal2", width, 0.22, run))
    assert values["metal2_wide_violations"] == expected


def test_wide_line_beside_narrow_line(tmp_path):
    shapes = [("Metal2", 0, 0, 3, 0.5), ("Metal2", 0, 0.72, 3, 0.92)]
    values = measure(tmp_path, shapes)
    assert values["metal2_wide_violations"] == 1


@pytest.mark.parametrize("gap, run, expected", [
    (0.5, 12.0, 1),
    (0.7, 12.0, 0),
    (0.5, 9.0, 0),
])
def test_very_wide_lines(tmp_path, gap, run, expected):
    values = measure(tmp_path, lines("Metal3", 12.0, gap, run))
    assert values["metal3_wide_violations"] == expected


@pytest.mark.parametrize("layer, gap, run, expected", [
    ("TopMetal2", 4.0, 60.0, 1),
    ("TopMetal2", 5.0, 60.0, 0),
    ("TopMetal2", 4.0, 40.0, 0),
    ("TopMetal1", 4.0, 60.0, 0),
])
def test_top_metal(tmp_path, layer, gap, run, expected):
    values = measure(tmp_path, lines(layer, 6.0, gap, run))
    assert values["topmetal2_wide_violations"] == expected
    assert values["wide_space_violations"] == expected


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 20)
    result = run(path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_layer_map_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0) + nplus(15, 0))
    result = run(path, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_unset_kit_root_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0) + nplus(15, 0))
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert run(path, env=environment).returncode != 0


def test_two_top_cells_need_a_choice(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0) + nplus(15, 0), extra_top="spare")
    assert run(path).returncode != 0
    assert figures(run(path, "--top", "top"))["lub_violations"] == 0


def test_netlist_of_another_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0) + nplus(15, 0))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert run(path, "--netlist", netlist).returncode != 0
    netlist.write_text("* netlist\n.subckt top a b\n.ends\n")
    assert figures(run(path, "--netlist", netlist))["lub_violations"] == 0
    assert run(path, "--netlist", tmp_path / "absent.spice").returncode != 0
