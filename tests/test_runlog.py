# ---------------------------------------------------------------------------
# test_runlog.py  named values from run logs
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from readout import runlog

CASES = Path(__file__).parent / "cases"


def log_values(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return runlog.values(path)


# ---------------------------------------------------------------------------
# values
# ---------------------------------------------------------------------------

def test_values_channel_log():
    found = runlog.values(CASES / "runlog_channel.log")
    assert found == {
        "col_sig1": pytest.approx(0.912),
        "out1": pytest.approx(-0.394),
        "out2": pytest.approx(0.398),
        "step1": pytest.approx(6e-3),
        "step2": pytest.approx(0.405),
        "power_uw": pytest.approx(42.5),
    }


@pytest.mark.parametrize("line, want", [
    ("x = 1", 1.0),
    ("x = -.5", -0.5),
    ("x = +2.", 2.0),
    ("x = 4.0E-01", 0.4),
    ("x=-3e2", -300.0),
    ("\tx\t=\t7.5e+00\t", 7.5),
    ("X = 3", 3.0),
])
def test_values_number_forms(tmp_path, line, want):
    assert log_values(tmp_path, line + "\n") == {"x": want}


@pytest.mark.parametrize("line", [
    "x = 1.0 V",
    "x = nan",
    "x = inf",
    "x = 1 2",
    "x == 1",
    "x = 1e",
    "* x = 1",
    "1x = 1",
    "x = failed",
    "t_x = 1e-06 targ= 1e-06 trig= 0",
])
def test_values_skips_other_lines(tmp_path, line):
    assert log_values(tmp_path, line + "\n") == {}


def test_values_last_wins_either_order(tmp_path):
    assert log_values(tmp_path, "x = 1\nx = -2\n") == {"x": -2.0}
    assert log_values(tmp_path, "x = -2\nx = 1\n") == {"x": 1.0}


@pytest.mark.parametrize("name", ["missing.log", "."])
def test_values_rejects_missing_file(name):
    with pytest.raises(ValueError):
        runlog.values(CASES / name)


@pytest.mark.parametrize("name", ["runlog_empty.log", "runlog_garbled.log"])
def test_values_empty_or_garbled_read_nothing(name):
    found = runlog.values(CASES / name)
    assert found == {}
    with pytest.raises(ValueError):
        runlog.require(found, ["step1"])


def test_values_tolerates_bad_bytes(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(b"\xff\xfe\x00\nout1 = -0.25\n")
    assert runlog.values(path) == {"out1": -0.25}


# ---------------------------------------------------------------------------
# require
# ---------------------------------------------------------------------------

def test_require_keeps_order():
    found = {"a": 1.0, "b": -2.0, "c": 3.0}
    assert runlog.require(found, ["c", "a", "b"]) == [3.0, 1.0, -2.0]
    assert runlog.require(found, []) == []


def test_require_names_missing():
    with pytest.raises(ValueError, match=r"bench\.log lacks b, d"):
        runlog.require({"a": 1.0, "c": 3.0}, ["a", "b", "c", "d"], where="bench.log")


def test_require_rejects_overflowed_value():
    found = runlog.values(CASES / "runlog_infinite.log")
    assert runlog.require(found, ["step1"]) == [5e-3]
    with pytest.raises(ValueError, match="non-finite step2"):
        runlog.require(found, ["step1", "step2"])


@pytest.mark.parametrize("value", [float("nan"), float("-inf")])
def test_require_rejects_non_finite(value):
    with pytest.raises(ValueError):
        runlog.require({"x": value}, ["x"])


# ---------------------------------------------------------------------------
# run_folder
# ---------------------------------------------------------------------------

def test_run_folder_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.run_folder() == tmp_path


@pytest.mark.parametrize("value", [None, ""])
def test_run_folder_rejects_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    with pytest.raises(ValueError):
        runlog.run_folder()
