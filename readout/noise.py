# ---------------------------------------------------------------------------
# noise.py  noise spectra weighted at their sampling instants
# ---------------------------------------------------------------------------
"""Noise of a sampled circuit from ngspice .noise results.

Every function raises ValueError when its input is missing, empty, garbled
or not finite, or when a spectrum does not add up to its own total.
"""

import bisect
import math
import re
from pathlib import Path

import numpy as np

# Points of the integration grid, per decade and per period of the weight
POINTS_PER_DECADE = 50
POINTS_PER_PERIOD = 16

# Elements that the kit's wrappers put inside each device
KIT_INNER = re.compile(r"^(nsg13_\w+|nr1)$")


# ---------------------------------------------------------------------------
# ngspice raw files
# ---------------------------------------------------------------------------

def read_raw(path):
    """Names and values of an ASCII raw file of real vectors.

    Returns (names, table) with one column of the table for each name, in
    the file's order. Names may repeat (ngspice lists some generators twice).
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise ValueError(f"{path} has no Values section")
    fields = {}
    lines = head.splitlines()
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} lacks its variable or point count") from None
    if fields.get("Flags", "") != "real":
        raise ValueError(f"{path} is not a file of real vectors")
    if count < 2 or points < 1:
        raise ValueError(f"{path} holds no data")

    try:
        start = lines.index("Variables:") + 1
    except ValueError:
        raise ValueError(f"{path} has no Variables section") from None
    names = []
    for line in lines[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 3 or parts[1].strip() != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(parts[2])
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} of {count} variables")

    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a non-numeric value") from None
    if values.size != points * (count + 1):
        raise ValueError(f"{path} holds {values.size} numbers, "
                         f"expected {points * (count + 1)}")
    table = values.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path} has garbled point indices")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    return names, table


def device_name(vector, prefix):
    """Netlist path of the device behind an ngspice noise vector.

    The vector is prefix plus the instance name, which starts with the
    device type (n. for the kit's compiled models, r. for resistors inside
    subcircuits). The model instance inside a kit MOS or resistor wrapper
    is dropped, so that n.xdut.xsink.xm3.nsg13_hv_nmos reads xdut.xsink.xm3.
    """
    name = vector[len(prefix):]
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and KIT_INNER.match(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def generator_spectra(names, table, prefix, total):
    """Noise of each generator of each device, by netlist path.

    names and table are as read_raw returns them; prefix is onoise_ for the
    density plot and onoise_total_ for the integrated one, and total is the
    name of the whole (onoise_spectrum, onoise_total). A device is a vector
    that has generators of its own (the device's name, an underscore and
    the generator). Returns {device: {generator: values}}, where a generator
    listed twice is added in power. The vector that ngspice gives for the
    device itself is not used, because in the integrated plot it is wrong
    for compiled (OSDI) models. The generators must add up, in power, to
    the total.
    """
    if total not in names:
        raise ValueError(f"no vector {total}")
    whole = table[:, names.index(total)]
    vectors = sorted({name for name in names if name.startswith(prefix) and name != total})
    devices = set()
    for name in vectors:
        following = bisect.bisect_left(vectors, name + "_")
        if following < len(vectors) and vectors[following].startswith(name + "_"):
            devices.add(name)
    if not devices:
        raise ValueError(f"no device vectors under {prefix}")

    # Each generator belongs to the longest device name that it extends
    power = {}
    for column, name in enumerate(names):
        if not name.startswith(prefix) or name == total or name in devices:
            continue
        owner = None
        cut = name.rfind("_")
        while cut > len(prefix):
            if name[:cut] in devices:
                owner = name[:cut]
                break
            cut = name.rfind("_", 0, cut)
        if owner is None:
            raise ValueError(f"{name} belongs to no device")
        values = table[:, column]
        if np.any(values < 0):
            raise ValueError(f"{name} is negative")
        generators = power.setdefault(owner, {})
        generator = name[len(owner) + 1:]
        generators[generator] = generators.get(generator, 0.0) + values ** 2

    spectra = {}
    for vector, generators in power.items():
        path = device_name(vector, prefix)
        if path in spectra:
            raise ValueError(f"two vectors read as device {path}")
        spectra[path] = {generator: np.sqrt(added) for generator, added in generators.items()}

    added = np.sqrt(sum(values ** 2 for generators in spectra.values() for values in generators.values()))
    scale = max(float(np.max(whole)), 1e-30)
    if np.any(np.abs(added - whole) > 1e-3 * np.maximum(whole, 1e-6 * scale)):
        raise ValueError(f"devices under {prefix} do not add up to {total}")
    return spectra


def device_spectra(names, table, prefix, total, leave_out=()):
    """Contribution of each device, the root sum square of its generators.

    Generators named in leave_out are not counted.
    """
    spectra = {}
    for device, generators in generator_spectra(names, table, prefix, total).items():
        kept = [values for generator, values in generators.items() if generator not in leave_out]
        spectra[device] = np.sqrt(sum(values ** 2 for values in kept)) if kept else np.zeros(table.shape[0])
    return spectra


def band_limited(frequency, generators, limits):
    """A device's density with some generators dropped above their limits.

    generators is {generator: density}; limits is {generator: frequency},
    above which that generator no longer counts. Returns the kept density
    and the density that was cut, each the root sum square of its parts.
    """
    frequency = np.asarray(frequency, dtype=float)
    kept = np.zeros_like(frequency)
    cut = np.zeros_like(frequency)
    for generator, values in generators.items():
        values = np.asarray(values, dtype=float)
        if values.shape != frequency.shape:
            raise ValueError(f"{generator} has {values.size} points, frequency {frequency.size}")
        above = frequency > limits[generator] if generator in limits else np.zeros(frequency.shape, bool)
        kept += np.where(above, 0.0, values) ** 2
        cut += np.where(above, values, 0.0) ** 2
    return np.sqrt(kept), np.sqrt(cut)


# ---------------------------------------------------------------------------
# Weighted integrals
# ---------------------------------------------------------------------------

def _spectrum(frequency, density, name="density"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 10:
        raise ValueError("a noise spectrum needs at least 10 frequencies")
    if density.shape != frequency.shape:
        raise ValueError(f"{name} has {density.size} points, frequency {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{name} or frequency holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(density < 0):
        raise ValueError(f"{name} is negative")
    return frequency, density


def _grid(frequency, interval):
    """Log spacing at low frequency, and finer than the weight's period above."""
    low, high = frequency[0], frequency[-1]
    decades = math.log10(high / low)
    grid = np.geomspace(low, high, int(decades * POINTS_PER_DECADE) + 2)
    if interval:
        step = 1 / (POINTS_PER_PERIOD * interval)
        grid = np.union1d(grid, np.arange(step, high, step))
        grid = grid[(grid >= low) & (grid <= high)]
    return grid


def _power_on(grid, frequency, density):
    """Density squared, interpolated as a power law between the points."""
    floor = 1e-150
    log_power = np.interp(np.log(grid), np.log(frequency),
                          2 * np.log(np.maximum(density, floor)))
    power = np.exp(log_power)
    power[power < 4 * floor ** 2] = 0.0
    return power


def two_instant(frequency, first, second, interval, sign):
    """rms of a source seen at two instants, interval apart, and added.

    first and second are the amplitude densities with which the source
    reaches the result at the earlier and at the later instant (V/sqrt(Hz)).
    sign is -1 when the two transfers have opposite signs at low frequency
    (a difference, as in double sampling), +1 when they have the same sign,
    and 0 for sources that are independent at the two instants. The weight
    |second + sign first exp(-j 2 pi f T)|^2 is written in a form that keeps
    its low-frequency value exact.
    """
    frequency, first = _spectrum(frequency, first, "first density")
    _, second = _spectrum(frequency, second, "second density")
    interval = float(interval)
    if not interval > 0 or not math.isfinite(interval):
        raise ValueError(f"interval must be positive: {interval}")
    if sign not in (-1, 0, 1):
        raise ValueError(f"sign must be -1, 0 or 1: {sign}")

    grid = _grid(frequency, interval)
    early = np.sqrt(_power_on(grid, frequency, first))
    late = np.sqrt(_power_on(grid, frequency, second))
    if sign == 0:
        power = early ** 2 + late ** 2
    else:
        half_turn = np.sin(np.pi * grid * interval) ** 2
        power = (late + sign * early) ** 2 - sign * 4 * early * late * half_turn
    return math.sqrt(max(float(np.trapezoid(power, grid)), 0.0))


def double_sampled(frequency, density, interval):
    """rms of a source sampled twice, interval apart, and differenced.

    The weight is 2 (1 - cos(2 pi f T)), which takes out the low-frequency
    part that both samples share.
    """
    return two_instant(frequency, density, density, interval, -1)


def single(frequency, density):
    """rms of a density over the whole band, seen at one instant."""
    frequency, density = _spectrum(frequency, density)
    grid = _grid(frequency, None)
    return math.sqrt(float(np.trapezoid(_power_on(grid, frequency, density), grid)))


# ---------------------------------------------------------------------------
# Charge coefficients of the amplifier
# ---------------------------------------------------------------------------

def charge_coefficients(open_farad, amplify_farad, feedback_farad):
    """(a, b) of the OTA noise at the reset and hold instants.

    open_farad is all capacitance on an OTA input once the CF switch has
    opened (CF, COS, Cin), amplify_farad the same with CS joined (CF, CS,
    COS, Cin). The input noise reaches the held output as b e(t2) - a e(t1)
    with a = (COS + Cin) / CF and b = 1 + (CS + COS + Cin) / CF.
    """
    values = {"open": open_farad, "amplify": amplify_farad, "feedback": feedback_farad}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} capacitance must be positive: {value!r}")
    if not feedback_farad < open_farad < amplify_farad:
        raise ValueError("capacitances must rise from CF to the open input to the amplify input")
    return open_farad / feedback_farad - 1, amplify_farad / feedback_farad
