# ---------------------------------------------------------------------------
# measure.py  settling, loop margin and gain from simulated data
# ---------------------------------------------------------------------------
"""Measurements on ngspice results.

Every function raises ValueError when its input is missing, empty, garbled
or not finite, when a record is too short, or when the event it measures
does not happen.
"""

import math
from pathlib import Path

import numpy as np

TAIL_SHARE = 0.1


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _real_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _real_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} points, "
                         f"{second_name} has {second.size}")


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------

def read_columns(path, count):
    """Return the `count` columns of a wrdata file as numpy arrays.

    wrdata writes the scale and the value of each vector side by side (scale,
    real and imaginary part for a complex vector), so `count` is the number
    of columns in the file, not the number of vectors.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"column count must be a positive integer: {count!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, "
                             f"expected {count}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in "
                             f"{line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path} holds no data")
    table = np.array(rows)
    return [table[:, index].copy() for index in range(count)]


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_time(t, v, t_start, tolerance=1e-3):
    """Time from t_start after which v stays within the settling band.

    The band is tolerance times the step, centred on the last value of the
    record. The last tenth of the record after t_start must lie inside it,
    otherwise the record is taken as too short to show settling.
    """
    t = _real_array("time", t)
    v = _real_array("value", v)
    _same_length("time", t, "value", v)
    t_start = _real_number("t_start", t_start)
    tolerance = _real_number("tolerance", tolerance)
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1: {tolerance}")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start} lies outside the record "
                         f"{t[0]} to {t[-1]}")

    after = t > t_start
    if np.count_nonzero(after) < 3:
        raise ValueError("record too short after t_start")
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[after]))

    final = values[-1]
    step = abs(final - values[0])
    if step == 0:
        raise ValueError("no step after t_start")
    band = tolerance * step
    outside = np.abs(values - final) > band

    tail_start = t_start + (1 - TAIL_SHARE) * (times[-1] - t_start)
    if np.any(outside[times >= tail_start]):
        raise ValueError("not settled in the last tenth of the record")

    last = np.flatnonzero(outside)[-1]
    edge = final + math.copysign(band, values[last] - final)
    v0, v1 = values[last], values[last + 1]
    share = (v0 - edge) / (v0 - v1) if v0 != v1 else 1.0
    crossing = times[last] + share * (times[last + 1] - times[last])
    return crossing - t_start


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def phase_margin(freq_hz, loop_gain):
    """Return (margin in degrees, crossover in Hz) of a return ratio T.

    T is taken with the closed loop as A/(1+T), so it is positive and real
    at low frequency. Each fall of |T| through 1 is a crossover, found by
    interpolation in log frequency, and the smallest margin is returned.
    """
    freq = _real_array("frequency", freq_hz)
    try:
        gain = np.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"loop gain is not numeric: {error}") from None
    if gain.ndim != 1 or gain.size == 0:
        raise ValueError("loop gain must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain holds a non-finite value")
    _same_length("frequency", freq, "loop gain", gain)
    if gain.size < 2:
        raise ValueError("record too short for a crossover")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    # A negative real T at the lowest frequency is positive feedback, or a
    # loop broken with the wrong sign, and would read as a 180 degree margin.
    if gain[0].real <= 0 or abs(np.angle(gain[0])) >= math.pi / 2:
        raise ValueError("loop gain is not positive at the lowest frequency")

    log_freq = np.log10(freq)
    log_mag = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossings = np.flatnonzero((log_mag[:-1] >= 0) & (log_mag[1:] < 0))
    if crossings.size == 0:
        raise ValueError("|T| never falls through 1")

    best = None
    for k in crossings:
        share = log_mag[k] / (log_mag[k] - log_mag[k + 1])
        log_cross = log_freq[k] + share * (log_freq[k + 1] - log_freq[k])
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if best is None or margin < best[0]:
            best = (float(margin), float(10 ** log_cross))
    return best


# ---------------------------------------------------------------------------
# Gain and read errors
# ---------------------------------------------------------------------------

def gain_from_reads(step_a, out_a, step_b, out_b):
    """Slope of the output between two reads."""
    step_a = _real_number("step_a", step_a)
    out_a = _real_number("out_a", out_a)
    step_b = _real_number("step_b", step_b)
    out_b = _real_number("out_b", out_b)
    if step_a == step_b:
        raise ValueError("both reads have the same step")
    return (out_b - out_a) / (step_b - step_a)


def gain_error_pct(gain, nominal=2.0):
    """Magnitude of the relative gain error in percent."""
    gain = _real_number("gain", gain)
    nominal = _real_number("nominal", nominal)
    if nominal == 0:
        raise ValueError("nominal gain is zero")
    return abs(gain / nominal - 1) * 100


def read_error_pct(steps, outputs, gain=2.0, shift=-0.4, span=0.8):
    """Largest read error against gain x step + shift, in percent of span."""
    steps = _real_array("steps", steps)
    outputs = _real_array("outputs", outputs)
    _same_length("steps", steps, "outputs", outputs)
    gain = _real_number("gain", gain)
    shift = _real_number("shift", shift)
    span = _real_number("span", span)
    if span <= 0:
        raise ValueError(f"span must be positive: {span}")
    errors = np.abs(outputs - (gain * steps + shift))
    return float(np.max(errors)) / span * 100
