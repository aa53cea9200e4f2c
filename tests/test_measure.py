# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement package
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from readout import measure

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# read_columns
# ---------------------------------------------------------------------------

def test_read_columns_transient():
    time, clock, time_again, out = measure.read_columns(CASES / "wrdata_tran.txt", 4)
    assert np.allclose(time, [0, 1e-9, 2e-9, 3e-9])
    assert np.array_equal(time, time_again)
    assert np.allclose(clock, [0, 1.2, 1.2, 0])
    assert np.allclose(out, [0.55, 0.56, 0.58, 0.59])


def test_read_columns_complex():
    freq, real, imag = measure.read_columns(CASES / "wrdata_ac.txt", 3)
    assert np.allclose(freq, [1e3, 1e6, 1e9])
    assert np.allclose(real, [300, 1.5, -2e-3])
    assert np.allclose(imag, [-1, -2.5, -1e-3])


@pytest.mark.parametrize("name, count", [
    ("missing.txt", 4),
    ("wrdata_garbled.txt", 4),
    ("wrdata_ragged.txt", 4),
    ("wrdata_nan.txt", 2),
    ("wrdata_empty.txt", 4),
    ("wrdata_tran.txt", 2),
    ("wrdata_tran.txt", 6),
    ("wrdata_tran.txt", 0),
])
def test_read_columns_rejects(name, count):
    with pytest.raises(ValueError):
        measure.read_columns(CASES / name, count)


# ---------------------------------------------------------------------------
# settling_time
# ---------------------------------------------------------------------------

TAU = 20e-9
T_STEP = 100e-9


def first_order(rising=True, start=0.55, size=0.4, length=30 * TAU, points=60001):
    t = np.linspace(0, T_STEP + length, points)
    grow = np.where(t > T_STEP, 1 - np.exp(-(t - T_STEP) / TAU), 0)
    sign = 1 if rising else -1
    return t, start + sign * size * grow


@pytest.mark.parametrize("rising", [True, False])
def test_settling_first_order(rising):
    t, v = first_order(rising)
    settle = measure.settling_time(t, v, T_STEP)
    assert settle == pytest.approx(TAU * math.log(1000), rel=2e-3)


def test_settling_tolerance_scales():
    t, v = first_order()
    settle = measure.settling_time(t, v, T_STEP, tolerance=1e-2)
    assert settle == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_settling_ignores_before_start():
    t, v = first_order()
    v = np.where((t > 20e-9) & (t < 40e-9), v + 0.3, v)
    settle = measure.settling_time(t, v, T_STEP)
    assert settle == pytest.approx(TAU * math.log(1000), rel=2e-3)


def test_settling_takes_last_exit():
    t, v = first_order()
    late = T_STEP + 15 * TAU
    v = np.where((t > late) & (t < late + 5e-9), v + 0.01, v)
    settle = measure.settling_time(t, v, T_STEP)
    assert settle == pytest.approx(late + 5e-9 - T_STEP, abs=0.1e-9)


def test_settling_band_from_start_value():
    t, v = first_order()
    settle = measure.settling_time(t, v, T_STEP + TAU)
    assert settle == pytest.approx(TAU * math.log(1000), rel=2e-3)


def test_settling_rejects_short_record():
    t, v = first_order(length=5 * TAU)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, T_STEP)


def test_settling_rejects_ramp():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        measure.settling_time(t, 0.55 + 0.1 * t / 1e-6, 0.1e-6)


def test_settling_rejects_flat_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.full_like(t, 0.55), 0.5e-6)


@pytest.mark.parametrize("change", ["nan", "length", "start", "empty", "text"])
def test_settling_rejects_bad_input(change):
    t, v = first_order()
    t_start = T_STEP
    if change == "nan":
        v[100] = np.nan
    elif change == "length":
        v = v[:-1]
    elif change == "start":
        t_start = t[-1] + 1e-9
    elif change == "empty":
        t, v = [], []
    elif change == "text":
        v = ["a"] * len(t)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, t_start)


# ---------------------------------------------------------------------------
# phase_margin
# ---------------------------------------------------------------------------

FREQ = np.logspace(2, 11, 9 * 200 + 1)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQ
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_answer(a0, p1, p2):
    w1, w2 = 2 * np.pi * p1, 2 * np.pi * p2
    b = 1 / w1 ** 2 + 1 / w2 ** 2
    c = 1 - a0 ** 2
    a = 1 / (w1 * w2) ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2))
    return margin, w / (2 * np.pi)


@pytest.mark.parametrize("a0, p1, p2", [
    (1000, 1e4, 20e6),
    (1000, 1e4, 5e6),
    (300, 1e5, 60e6),
])
def test_margin_two_pole(a0, p1, p2):
    margin, crossover = measure.phase_margin(FREQ, two_pole(a0, p1, p2))
    want_margin, want_crossover = two_pole_answer(a0, p1, p2)
    assert margin == pytest.approx(want_margin, abs=0.1)
    assert crossover == pytest.approx(want_crossover, rel=5e-3)


def test_margin_negative_past_wrap():
    s = 2j * np.pi * FREQ
    p = 2 * np.pi * 1e6
    loop = 100 / (1 + s / p) ** 3
    w = p * math.sqrt(100 ** (2 / 3) - 1)
    want = 180 - 3 * math.degrees(math.atan(w / p))
    margin, crossover = measure.phase_margin(FREQ, loop)
    assert want < 0
    assert margin == pytest.approx(want, abs=0.1)
    assert crossover == pytest.approx(w / (2 * np.pi), rel=5e-3)


def two_crossings(first_phase, second_phase):
    # |T| falls through 1 at 1 MHz and 100 MHz and rises at 10 MHz, with
    # the phase fixed near each crossing, so the margins are exact.
    freq = np.array([1e3, 0.5e6, 2e6, 5e6, 20e6, 50e6, 200e6, 1e9])
    log_mag = np.array([2, 0.3, -0.3, -0.3, 0.3, 0.3, -0.3, -1])
    phase = np.array([0, first_phase, first_phase, -90, -90,
                      second_phase, second_phase, -170])
    return freq, 10 ** log_mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, want, where", [
    (-120, -140, 40, 100e6),
    (-140, -120, 40, 1e6),
])
def test_margin_smallest_of_several(first, second, want, where):
    freq, loop = two_crossings(first, second)
    margin, crossover = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(want, abs=1e-9)
    assert crossover == pytest.approx(where, rel=1e-9)


def test_margin_rejects_inverted_loop():
    with pytest.raises(ValueError):
        measure.phase_margin(FREQ, -two_pole(1000, 1e4, 20e6))


def test_margin_rejects_no_crossing():
    with pytest.raises(ValueError):
        measure.phase_margin(FREQ, two_pole(0.5, 1e4, 20e6))


@pytest.mark.parametrize("change", ["nan", "length", "order", "empty", "text"])
def test_margin_rejects_bad_input(change):
    freq, loop = FREQ.copy(), two_pole(1000, 1e4, 20e6)
    if change == "nan":
        loop[5] = np.nan
    elif change == "length":
        freq = freq[:-1]
    elif change == "order":
        freq = freq[::-1]
    elif change == "empty":
        freq, loop = [], []
    elif change == "text":
        loop = ["x"] * len(freq)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop)


# ---------------------------------------------------------------------------
# Gain and read errors
# ---------------------------------------------------------------------------

def test_gain_from_reads():
    assert measure.gain_from_reads(0.0, -0.4, 0.4, 0.392) == pytest.approx(1.98)
    assert measure.gain_from_reads(0.4, 0.392, 0.0, -0.4) == pytest.approx(1.98)
    assert measure.gain_from_reads(0.0, 0.4, 0.4, -0.4) == pytest.approx(-2.0)


@pytest.mark.parametrize("args", [
    (0.4, 0.0, 0.4, 0.8),
    (0.0, float("nan"), 0.4, 0.8),
    (0.0, None, 0.4, 0.8),
    ("a", 0.0, 0.4, 0.8),
])
def test_gain_from_reads_rejects(args):
    with pytest.raises(ValueError):
        measure.gain_from_reads(*args)


def test_gain_error_magnitude():
    assert measure.gain_error_pct(1.96) == pytest.approx(2.0)
    assert measure.gain_error_pct(2.04) == pytest.approx(2.0)
    assert measure.gain_error_pct(2.01) == pytest.approx(0.5)
    assert measure.gain_error_pct(1.01, nominal=1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("gain, nominal", [
    (float("inf"), 2.0), (2.0, 0.0), (None, 2.0), ("x", 2.0)])
def test_gain_error_rejects(gain, nominal):
    with pytest.raises(ValueError):
        measure.gain_error_pct(gain, nominal)


def test_read_error_worst_either_order():
    steps = [0.0, 0.2, 0.4]
    ideal = [-0.4, 0.0, 0.4]
    low_first = [ideal[0] - 0.008, ideal[1] + 0.004, ideal[2]]
    low_last = [ideal[0], ideal[1] + 0.004, ideal[2] - 0.008]
    assert measure.read_error_pct(steps, low_first) == pytest.approx(1.0)
    assert measure.read_error_pct(steps, low_last) == pytest.approx(1.0)
    high_first = [ideal[0] + 0.008, ideal[1] - 0.004, ideal[2]]
    assert measure.read_error_pct(steps, high_first) == pytest.approx(1.0)


def test_read_error_settings():
    steps = [0.0, 0.4]
    outputs = [0.1, 0.9]
    assert measure.read_error_pct(steps, outputs, gain=2.0, shift=0.1) == 0
    assert measure.read_error_pct(steps, outputs, span=0.4) == pytest.approx(125)


@pytest.mark.parametrize("steps, outputs", [
    ([], []),
    ([0.0, 0.4], [0.0]),
    ([0.0, float("nan")], [0.0, 0.4]),
    (["a"], [0.0]),
])
def test_read_error_rejects(steps, outputs):
    with pytest.raises(ValueError):
        measure.read_error_pct(steps, outputs)


def test_read_error_rejects_span():
    with pytest.raises(ValueError):
        measure.read_error_pct([0.0], [-0.4], span=0)
