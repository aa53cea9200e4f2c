# ---------------------------------------------------------------------------
# test_settling_post.py  settling time of the held output
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from readout import measure, settling_post

STEP = 0.25e-9
END = 6.0e-6
LOGIC = 1.2
RAMP = 1e-9
HOLD_JUMP = 0.05

# Amplify phases of 1 us (dummy, dark, full), edges at the middle of each ramp
PHASES = ((0.1e-6, 1.1e-6), (2.1e-6, 3.1e-6), (4.1e-6, 5.1e-6))


def amp_logic(time, phases=PHASES):
    knots, levels = [0.0], [0.0]
    for rise, fall in phases:
        knots += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        levels += [0.0, LOGIC, LOGIC, 0.0]
    knots.append(END)
    levels.append(levels[-1])
    return np.interp(time, knots, levels)


def held_output(time, targets, taus, phases=PHASES, before=0.0):
    """First-order step to each target from the amp edge; a jump at the hold."""
    held = np.full_like(time, before)
    level = before
    for (rise, fall), target, tau in zip(phases, targets, taus):
        inside = (time >= rise) & (time < fall)
        held[inside] = target + (level - target) * np.exp(-(time[inside] - rise) / tau)
        level = target + HOLD_JUMP
        held[time >= fall] = level
    return held


# The dummy row starts from a discharged hold and settles far too slowly
DUMMY_TARGET = -0.4
DUMMY_TAU = 400e-9


def record(targets=(-0.4, 0.4), taus=(20e-9, 35e-9)):
    time = np.arange(0, END + STEP / 2, STEP)
    held = held_output(time, (DUMMY_TARGET,) + tuple(targets), (DUMMY_TAU,) + tuple(taus))
    return time, held, amp_logic(time)


def write_settle(folder, time, held, amp):
    np.savetxt(folder / "settle.txt", np.column_stack([time, held, time, amp]), fmt="%.9e")


def printed(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# ---------------------------------------------------------------------------
# settle_times
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("targets", [(-0.4, 0.4), (0.4, -0.4)])
@pytest.mark.parametrize("taus", [(35e-9, 20e-9), (20e-9, 35e-9)])
def test_settle_times_first_order(targets, taus):
    times = settling_post.settle_times(*record(targets, taus))
    assert list(times) == ["dark", "full"]
    assert times["dark"] == pytest.approx(taus[0] * math.log(1000), rel=2e-3)
    assert times["full"] == pytest.approx(taus[1] * math.log(1000), rel=2e-3)


def test_settle_times_skip_dummy_row():
    # The dummy row alone fails the record check
    time, held, amp = record()
    dummy = (time >= PHASES[0][0]) & (time < PHASES[0][1])
    with pytest.raises(ValueError):
        measure.settling_time(time[dummy], held[dummy], PHASES[0][0])
    assert set(settling_post.settle_times(time, held, amp)) == {"dark", "full"}


def test_settle_times_small_step():
    # Band scales with the step
    times = settling_post.settle_times(*record(targets=(0.001, 0.4)))
    assert times["dark"] == pytest.approx(20e-9 * math.log(1000), rel=2e-3)


def test_settle_times_rejects_slow_row():
    # 200 ns needs 1.38 us, longer than the 1 us amplify phase
    with pytest.raises(ValueError):
        settling_post.settle_times(*record(taus=(20e-9, 200e-9)))


@pytest.mark.parametrize("phases", [
    PHASES[:2],
    PHASES[1:],
    PHASES + ((5.5e-6, 5.9e-6),),
    (),
])
def test_settle_times_rejects_phase_count(phases):
    time, held, _ = record()
    with pytest.raises(ValueError, match="amplify phases"):
        settling_post.settle_times(time, held, amp_logic(time, phases))


def test_settle_times_rejects_inverted_amp():
    # Two edges of each kind, but each fall comes before its rise
    time, held, amp = record()
    with pytest.raises(ValueError):
        settling_post.settle_times(time, held, LOGIC - amp)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(35e-9, 20e-9), (20e-9, 35e-9)])
def test_main_prints_worst(tmp_path, capsys, taus):
    write_settle(tmp_path, *record(taus=taus))
    assert settling_post.main(["--folder", str(tmp_path)]) == 0
    want = [tau * math.log(1000) * 1e9 for tau in taus]
    assert printed(capsys.readouterr().out) == {
        "settle_dark_ns": pytest.approx(want[0], rel=2e-3),
        "settle_full_ns": pytest.approx(want[1], rel=2e-3),
        "settle_ns": pytest.approx(max(want), rel=2e-3),
    }


def test_main_folder_from_environment(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling_post.main([]) == 0
    assert printed(capsys.readouterr().out)["settle_ns"] == pytest.approx(
        35 * math.log(1000), rel=2e-3)


@pytest.mark.parametrize("text", [
    None,
    "",
    "0.0 0.0 0.0\n1e-9 0.1 1e-9\n",
    "0.0 0.0 0.0 0.0\n1e-9 O.1 1e-9 1.2\n",
    "0.0 0.0 0.0 0.0\n1e-9 nan 1e-9 1.2\n",
])
def test_main_rejects_bad_file(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "settle.txt").write_text(text)
    assert settling_post.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("settling_post: ")


def test_main_rejects_unsettled_record(tmp_path):
    write_settle(tmp_path, *record(taus=(200e-9, 20e-9)))
    assert settling_post.main(["--folder", str(tmp_path)]) == 1


def test_main_rejects_unset_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling_post.main([]) == 1
