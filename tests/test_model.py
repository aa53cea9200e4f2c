# ---------------------------------------------------------------------------
# test_model.py  channel model bench: figures, tables and the model itself
# ---------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import pytest

from readout import model_bench as bench

ROOT = Path(__file__).parent.parent


# ---------------------------------------------------------------------------
# parse_reads
# ---------------------------------------------------------------------------

def test_parse_reads_known_lines():
    text = ("model_tb: vcm 0.5500 V\n"
            "read 0 1.900000000 1.900000000 -0.396000000\n"
            "read 1 1.500000000 1.900000000 0.404000000\n"
            "model_tb: 2 rows read\n")
    assert bench.parse_reads(text) == {0: (1.9, 1.9, -0.396), 1: (1.5, 1.9, 0.404)}


@pytest.mark.parametrize("text", [
    "",
    "model_tb: 0 rows read\n",
    "read 0 1.9 1.9\n",
    "read 0 1.9 1.9 -0.39 7\n",
    "read zero 1.9 1.9 -0.39\n",
    "read 0 1.9 1.9 nan\n",
    "read 0 1.9 1.9 x\n",
    "read 0 1.9 1.9 -0.39\nread 0 1.9 1.9 -0.39\n",
    "reading 0 1.9 1.9 -0.39\n",
])
def test_parse_reads_fails(text):
    with pytest.raises(ValueError):
        bench.parse_reads(text)


# ---------------------------------------------------------------------------
# inl_pct
# ---------------------------------------------------------------------------

STEPS = [0.02 * index for index in range(21)]


def test_inl_straight_line_is_zero():
    outputs = [-0.4 + 2 * step for step in STEPS]
    assert bench.inl_pct(STEPS, outputs) == pytest.approx(0, abs=1e-12)


def test_inl_known_bow():
    # A parabola through both end points bows by a quarter of its coefficient
    # times the square of the span at the middle
    outputs = [-0.4 + 2 * step + 0.01 * step * (step - 0.4) for step in STEPS]
    span = outputs[-1] - outputs[0]
    assert bench.inl_pct(STEPS, outputs) == pytest.approx(100 * 0.01 * 0.2 * 0.2 / span)


def test_inl_picks_the_largest_either_sign():
    outputs = [-0.4 + 2 * step for step in STEPS]
    outputs[5] += 0.0004
    outputs[15] -= 0.0008
    assert bench.inl_pct(STEPS, outputs) == pytest.approx(100 * 0.0008 / 0.8)
    outputs[5] += 0.0008
    assert bench.inl_pct(STEPS, outputs) == pytest.approx(100 * 0.0012 / 0.8)


def test_inl_falling_output_gives_the_same_share():
    outputs = [0.4 - 2 * step for step in STEPS]
    outputs[10] += 0.0008
    assert bench.inl_pct(STEPS, outputs) == pytest.approx(0.1)


@pytest.mark.parametrize("steps, outputs", [
    (STEPS[:20], [2 * step for step in STEPS[:20]]),
    (STEPS, [2 * step for step in STEPS[:20]]),
    (list(reversed(STEPS)), [2 * step for step in STEPS]),
    (STEPS[:10] + STEPS[9:19], [2 * step for step in STEPS[:20]] + [1.0]),
    (STEPS, [0.1] * 21),
    (STEPS, [2 * step for step in STEPS[:20]] + [math.nan]),
])
def test_inl_fails(steps, outputs):
    with pytest.raises(ValueError):
        bench.inl_pct(steps, outputs)


# ---------------------------------------------------------------------------
# gain_diff_pct
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("model, transistor, want", [
    (2.002, 2.0, 0.1),
    (1.994, 2.0, 0.3),
    (2.0, 1.994, 0.6 / 1.994),
])
def test_gain_diff_known(model, transistor, want):
    assert bench.gain_diff_pct(model, transistor) == pytest.approx(want)


@pytest.mark.parametrize("model, transistor", [(2.0, 0.0), (math.nan, 2.0), (2.0, math.inf)])
def test_gain_diff_fails(model, transistor):
    with pytest.raises(ValueError):
        bench.gain_diff_pct(model, transistor)


# ---------------------------------------------------------------------------
# polynomial_fit and interpolate
# ---------------------------------------------------------------------------

def test_fit_recovers_a_quadratic():
    levels = [-0.25, -0.1, 0.0, 0.1, 0.25]
    charges = [1e-15 + 2e-15 * level - 3e-16 * level ** 2 for level in levels]
    assert bench.polynomial_fit(levels, charges) == pytest.approx([1e-15, 2e-15, -3e-16], rel=1e-9)


def test_fit_straight_line():
    assert bench.polynomial_fit([1.5, 1.9], [2e-15, 3e-15], order=1) == pytest.approx([-1.75e-15, 2.5e-15])


@pytest.mark.parametrize("levels, charges", [([0.0, 0.1], [1.0, 2.0]), ([0.1, 0.1, 0.1], [1.0, 2.0, 3.0]),
                                             ([0.0, 0.1, 0.2], [1.0, 2.0])])
def test_fit_fails(levels, charges):
    with pytest.raises(ValueError):
        bench.polynomial_fit(levels, charges)


def test_interpolate_inside_and_outside():
    points = [(-0.5, -1e-3), (0.0, 1e-5), (0.5, 1e-3)]
    assert bench.interpolate(0.25, points) == pytest.approx(0.505e-3)
    with pytest.raises(ValueError):
        bench.interpolate(0.6, points)


# ---------------------------------------------------------------------------
# gain_table and staircase_charges
# ---------------------------------------------------------------------------

def test_gain_table_known_curve():
    curve = [(-0.1, -1e-4), (0.0, 0.0), (0.1, 2e-4)]
    table = bench.gain_table(curve)
    assert [out for out, _ in table] == pytest.approx([-0.05, 0.05])
    assert [gain for _, gain in table] == pytest.approx([1000, 500])


@pytest.mark.parametrize("curve", [
    [(-0.1, -1e-4), (0.0, 0.0)],
    [(-0.1, -1e-4), (0.1, 2e-4), (0.0, 0.0)],
    [(-0.1, -1e-4), (0.0, 0.0), (0.1, -2e-4)],
])
def test_gain_table_fails(curve):
    with pytest.raises(ValueError):
        bench.gain_table(curve)


def test_staircase_charges_walk_the_table():
    charges = bench.staircase_charges(-0.4, [-0.5, -0.45, -0.4], 0.25e-12)
    assert charges == pytest.approx([-12.5e-15, 6.25e-15, 6.25e-15])


# ---------------------------------------------------------------------------
# parameter_text
# ---------------------------------------------------------------------------

def test_parameter_text_lines():
    text = bench.parameter_text({"cs": 5e-13, "cf": 2.5e-13}, [(-0.4, 800.0), (0.4, 900.0)])
    assert [line.split() for line in text.splitlines()] == [
        ["cs", "5e-13"], ["cf", "2.5e-13"], ["gain_points", "2"],
        ["gain_out_0", "-0.4"], ["gain_0", "800"], ["gain_out_1", "0.4"], ["gain_1", "900"]]


@pytest.mark.parametrize("parameters, table", [
    ({"cs": math.nan}, [(-0.4, 800.0), (0.4, 900.0)]),
    ({"Cs": 5e-13}, [(-0.4, 800.0), (0.4, 900.0)]),
    ({"cs value": 5e-13}, [(-0.4, 800.0), (0.4, 900.0)]),
    ({"cs": "5e-13"}, [(-0.4, 800.0), (0.4, 900.0)]),
    ({"cs": 5e-13}, [(0.4, 800.0), (-0.4, 900.0)]),
    ({"cs": 5e-13}, [(0.4, 800.0)]),
])
def test_parameter_text_fails(parameters, table):
    with pytest.raises(ValueError):
        bench.parameter_text(parameters, table)


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path)] + [str(source) for source in bench.MODEL],
                   check=True)
    return path


def run_model(image, folder, parameters, rows="1.9 1.9\n1.9 1.9\n1.5 1.9\n"):
    (folder / "rows.txt").write_text(rows)
    (folder / "params.txt").write_text(parameters)
    return subprocess.run(["vvp", "-n", str(image), f"+reads={folder / 'rows.txt'}",
                           f"+model_params={folder / 'params.txt'}"], capture_output=True, text=True)


def test_model_ideal_gain_and_shift(image, tmp_path):
    # With a very large gain and no switch charge the model reads CS/CF
    # times the step, less the shift of 2 COS/CF vcm
    parameters = "cs 5e-13\ncf 2.5e-13\ncos 9e-14\nc_ota 0\nc_par 0\ngain_points 2\n" \
                 "gain_out_0 -1\ngain_0 1e9\ngain_out_1 1\ngain_1 1e9\n"
    done = run_model(image, tmp_path, parameters)
    assert done.returncode == 0, done.stdout + done.stderr
    reads = bench.parse_reads(done.stdout)
    assert reads[1][2] == pytest.approx(-2 * 0.09 / 0.25 * 0.55, abs=1e-6)
    assert reads[2][2] - reads[1][2] == pytest.approx(2 * 0.4, abs=1e-6)


def test_model_finite_gain_lowers_the_slope(image, tmp_path):
    parameters = "cs 5e-13\ncf 2.5e-13\ncos 9e-14\nc_ota 1.6e-13\nc_par 0\ngain_points 2\n" \
                 "gain_out_0 -1\ngain_0 1000\ngain_out_1 1\ngain_1 1000\n"
    reads = bench.parse_reads(run_model(image, tmp_path, parameters).stdout)
    total = 0.5 + 0.25 + 0.09 + 0.16
    assert (reads[2][2] - reads[1][2]) / 0.4 == pytest.approx(2 / (1 + total / (0.25 * 1000)), rel=1e-4)


@pytest.mark.parametrize("parameters", [
    "bogus 1\n",
    "cs 5e-13 F\n",
    "cs\n",
    "cs five\n",
    "gain_points 30.5\n",
    "gain_points 3\ngain_out_2 2\n",
    "gain_3x 900\n",
])
def test_model_rejects_bad_files(image, tmp_path, parameters):
    done = run_model(image, tmp_path, parameters)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr


def test_model_rejects_missing_file(image, tmp_path):
    done = subprocess.run(["vvp", "-n", str(image), f"+reads={tmp_path / 'rows.txt'}",
                           f"+model_params={tmp_path / 'none.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0


# ---------------------------------------------------------------------------
# model_plot
# ---------------------------------------------------------------------------

def test_plot_reads_the_bench_file(tmp_path):
    from readout import model_plot

    path = tmp_path / "model_inl.csv"
    bench.write_inl(path, [0.0, 0.2, 0.4], [-0.4, 0.0011, 0.4])
    steps, deviations = model_plot.read_inl(path)
    assert steps == pytest.approx([0, 200, 400])
    assert deviations == pytest.approx([0, 0.1375, 0], abs=1e-6)
    assert model_plot.main([str(path), str(tmp_path / "inl.png")]) == 0
    assert (tmp_path / "inl.png").stat().st_size > 0


@pytest.mark.parametrize("text", [
    "",
    "step,output,deviation\n0,0,0\n0.4,1,0\n",
    "step_v,output_v,deviation_pct\n0,0\n0.4,1,0\n",
    "step_v,output_v,deviation_pct\n0,0,x\n0.4,1,0\n",
    "step_v,output_v,deviation_pct\n0,0,nan\n0.4,1,0\n",
    "step_v,output_v,deviation_pct\n0,0,0\n",
])
def test_plot_rejects_bad_files(tmp_path, text):
    from readout import model_plot

    path = tmp_path / "model_inl.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_plot.read_inl(path)
    assert model_plot.main([str(path), str(tmp_path / "inl.png")]) == 1
