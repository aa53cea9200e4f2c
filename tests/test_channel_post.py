# ---------------------------------------------------------------------------
# test_channel_post.py  read error, gain and power of the channel bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from readout import channel_post

# Dark, full scale and mid steps; ideal outputs 2 x step - 0.4
STEPS = (0.005, 0.405, 0.205)


def found_from(outputs, power_uw=42.5):
    found = {f"step{row}": step for row, step in enumerate(STEPS, start=1)}
    found.update({f"out{row}": out for row, out in enumerate(outputs, start=1)})
    if power_uw is not None:
        found["power_uw"] = power_uw
    return found


def write_log(folder, found):
    lines = [f"{name} = {value:.6e}" for name, value in found.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def printed(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# Ideal outputs -0.390, 0.410, 0.010
@pytest.mark.parametrize("outputs, read_error, gain, gain_error", [
    ((-0.394, 0.398, 0.014), 1.5, 1.98, 1.0),    # full scale low
    ((-0.392, 0.412, 0.000), 1.25, 2.01, 0.5),   # mid low
    ((-0.380, 0.408, 0.012), 1.25, 1.97, 1.5),   # dark high
])
def test_figures_known_reads(outputs, read_error, gain, gain_error):
    results = channel_post.figures(found_from(outputs))
    assert results["read_error_pct"] == pytest.approx(read_error, rel=1e-9)
    assert results["gain"] == pytest.approx(gain, rel=1e-9)
    assert results["gain_error_pct"] == pytest.approx(gain_error, rel=1e-6)
    assert results["power_uw"] == 42.5


def test_figures_gain_from_first_two_reads():
    # A wrong mid read moves the read error, not the gain
    results = channel_post.figures(found_from((-0.390, 0.410, 0.050)))
    assert results["gain"] == pytest.approx(2.0, rel=1e-9)
    assert results["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert results["read_error_pct"] == pytest.approx(5.0, rel=1e-9)


def test_figures_two_reads_ignore_third():
    found = found_from((-0.394, 0.398, 0.300), power_uw=None)
    results = channel_post.figures(found, reads=2, power=False)
    assert results == {
        "read_error_pct": pytest.approx(1.5, rel=1e-9),
        "gain": pytest.approx(1.98, rel=1e-9),
        "gain_error_pct": pytest.approx(1.0, rel=1e-6),
    }


@pytest.mark.parametrize("drop", ["step1", "out2", "step3", "power_uw"])
def test_figures_rejects_missing(drop):
    found = found_from((-0.390, 0.410, 0.010))
    del found[drop]
    with pytest.raises(ValueError, match=drop):
        channel_post.figures(found)


@pytest.mark.parametrize("name, value", [
    ("out1", float("nan")), ("step2", float("inf")), ("power_uw", float("nan"))])
def test_figures_rejects_non_finite(name, value):
    found = found_from((-0.390, 0.410, 0.010))
    found[name] = value
    with pytest.raises(ValueError):
        channel_post.figures(found)


def test_figures_rejects_equal_steps():
    found = found_from((-0.390, 0.410, 0.010))
    found["step2"] = found["step1"]
    with pytest.raises(ValueError):
        channel_post.figures(found)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, capsys):
    write_log(tmp_path, found_from((-0.394, 0.398, 0.014)))
    assert channel_post.main(["--folder", str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out) == {
        "read_error_pct": pytest.approx(1.5, rel=1e-5),
        "gain": pytest.approx(1.98, rel=1e-5),
        "gain_error_pct": pytest.approx(1.0, rel=1e-5),
        "power_uw": pytest.approx(42.5, rel=1e-5),
    }


def test_main_folder_from_environment(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, found_from((-0.392, 0.412, 0.000), power_uw=None))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_post.main(["--reads", "2", "--no-power"]) == 0
    assert printed(capsys.readouterr().out) == {
        "read_error_pct": pytest.approx(0.25, rel=1e-5),
        "gain": pytest.approx(2.01, rel=1e-5),
        "gain_error_pct": pytest.approx(0.5, rel=1e-5),
    }


def test_main_writes_plot(tmp_path):
    write_log(tmp_path, found_from((-0.390, 0.410, 0.010)))
    # column, held output, outputs, then the signal-sample, reset-sample,
    # amplify and track phases, each after its time column
    time = np.linspace(0, 8e-6, 81)
    pulse = lambda start: 1.2 * ((time % 1e-6 >= start) & (time % 1e-6 < start + 0.2e-6))
    columns = [time, 0.9 - 0.1 * time / 3e-6, time, 0.2 + 0 * time,
               time, 0.7 + 0 * time, time, 0.5 + 0 * time,
               time, pulse(0.0), time, pulse(0.3), time, pulse(0.6), time, pulse(0.6)]
    np.savetxt(tmp_path / "read.txt", np.column_stack(columns))
    target = tmp_path / "read.png"
    assert channel_post.main(["--folder", str(tmp_path), "--plot", str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("log", [None, "", "step1 = 5.0e-0x\nout1 = = -0.39\n"])
def test_main_rejects_bad_log(tmp_path, capsys, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    assert channel_post.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("channel_post: ")


def test_main_rejects_missing_plot_data(tmp_path, capsys):
    write_log(tmp_path, found_from((-0.390, 0.410, 0.010)))
    target = tmp_path / "read.png"
    assert channel_post.main(["--folder", str(tmp_path), "--plot", str(target)]) == 1
    assert capsys.readouterr().out == ""
    assert not target.exists()


def test_main_rejects_unset_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert channel_post.main([]) == 1


@pytest.mark.parametrize("reads", ["1", "0"])
def test_main_rejects_too_few_reads(tmp_path, reads):
    write_log(tmp_path, found_from((-0.390, 0.410, 0.010)))
    assert channel_post.main(["--folder", str(tmp_path), "--reads", reads]) == 1
