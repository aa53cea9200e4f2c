# ---------------------------------------------------------------------------
# test_noise.py  known-answer tests of the noise weighting
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from readout import noise

CASES = Path(__file__).parent / "cases"
INTERVAL = 260e-9


def band(low, high, count=400):
    return np.geomspace(low, high, count)


# ---------------------------------------------------------------------------
# read_raw
# ---------------------------------------------------------------------------

def test_read_raw():
    names, table = noise.read_raw(CASES / "noise_raw.txt")
    assert names == ["frequency", "onoise_spectrum", "onoise_r1_thermal"]
    assert np.allclose(table[:, 0], [1, 10, 100])
    assert np.allclose(table[:, 2], [2e-9, 3e-9, 4e-9])


@pytest.mark.parametrize("name", [
    "missing.txt",
    "noise_raw_novalues.txt",
    "noise_raw_garbled.txt",
    "noise_raw_short.txt",
    "noise_raw_complex.txt",
    "wrdata_tran.txt",
])
def test_read_raw_rejects(name):
    with pytest.raises(ValueError):
        noise.read_raw(CASES / name)


# ---------------------------------------------------------------------------
# Devices and generators
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vector, path", [
    ("onoise_n.xdut.xsink.xm3.nsg13_hv_nmos", "xdut.xsink.xm3"),
    ("onoise_n.xdut.xsink.xr1.nr1", "xdut.xsink.xr1"),
    ("onoise_r.xline.r3", "xline.r3"),
    ("onoise_rvcm", "rvcm"),
])
def test_device_name(vector, path):
    assert noise.device_name(vector, "onoise_") == path


def plot(columns):
    names = list(columns)
    return names, np.column_stack([columns[name] for name in names])


def test_generator_spectra_owners():
    gate = np.array([3.0, 1.0])
    flicker = np.array([4.0, 0.0])
    resistor = np.array([1.0, 2.0])
    switch = np.array([2.0, 2.0])
    devices = {
        "onoise_n.x1.xm1.nsg13_lv_nmos": np.hypot(gate, flicker),
        "onoise_n.x1.xm1.nsg13_lv_nmos_igig": gate,
        "onoise_n.x1.xm1.nsg13_lv_nmos_flicker": flicker,
        "onoise_rsamp": resistor,
        "onoise_rsamp_thermal": resistor,
        "onoise_rsamp_top": switch,
        "onoise_rsamp_top_thermal": switch,
    }
    whole = np.sqrt(gate ** 2 + flicker ** 2 + resistor ** 2 + switch ** 2)
    names, table = plot({"onoise_spectrum": whole, **devices})
    spectra = noise.generator_spectra(names, table, "onoise_", "onoise_spectrum")
    assert set(spectra) == {"x1.xm1", "rsamp", "rsamp_top"}
    assert set(spectra["rsamp"]) == {"thermal"}
    assert np.allclose(spectra["rsamp_top"]["thermal"], switch)
    totals = noise.device_spectra(names, table, "onoise_", "onoise_spectrum")
    assert np.allclose(totals["x1.xm1"], [5.0, 1.0])
    kept = noise.device_spectra(names, table, "onoise_", "onoise_spectrum", leave_out=("igig",))
    assert np.allclose(kept["x1.xm1"], flicker)


def test_generator_spectra_must_add_up():
    names, table = plot({"onoise_spectrum": np.array([2.0]), "onoise_r1": np.array([1.0]),
                         "onoise_r1_thermal": np.array([1.0])})
    with pytest.raises(ValueError):
        noise.generator_spectra(names, table, "onoise_", "onoise_spectrum")


def test_generator_spectra_rejects_negative():
    names, table = plot({"onoise_spectrum": np.array([1.0]), "onoise_r1": np.array([1.0]),
                         "onoise_r1_thermal": np.array([-1.0])})
    with pytest.raises(ValueError):
        noise.generator_spectra(names, table, "onoise_", "onoise_spectrum")


def test_generator_spectra_needs_total():
    names, table = plot({"onoise_r1": np.array([1.0]), "onoise_r1_thermal": np.array([1.0])})
    with pytest.raises(ValueError):
        noise.generator_spectra(names, table, "onoise_", "onoise_spectrum")


# ---------------------------------------------------------------------------
# Integrals
# ---------------------------------------------------------------------------

def test_single_white_and_flicker():
    frequency = band(1, 1e6)
    assert noise.single(frequency, np.full(frequency.size, 1e-8)) == pytest.approx(1e-8 * math.sqrt(1e6 - 1), rel=1e-3)
    flicker = 1e-6 / np.sqrt(frequency)
    assert noise.single(frequency, flicker) == pytest.approx(1e-6 * math.sqrt(math.log(1e6)), rel=1e-3)


def test_double_sampled_white():
    # 2 (1 - cos) integrates to 2 (F - f0) - (sin 2 pi F T - sin 2 pi f0 T) / (pi T)
    low, high, level = 1.0, 1e8, 1e-8
    frequency = band(low, high)
    expected = level * math.sqrt(2 * (high - low) - (math.sin(2 * math.pi * high * INTERVAL)
                                                     - math.sin(2 * math.pi * low * INTERVAL)) / (math.pi * INTERVAL))
    assert noise.double_sampled(frequency, np.full(frequency.size, level), INTERVAL) == pytest.approx(expected, rel=1e-3)


def test_double_sampled_cancels_low_frequency():
    frequency = band(1, 1e3)
    density = np.full(frequency.size, 1e-6)
    plain = noise.single(frequency, density)
    assert noise.double_sampled(frequency, density, INTERVAL) < 1e-3 * plain


@pytest.mark.parametrize("sign", [-1, 0, 1])
def test_two_instant_sign(sign):
    # Up to a quarter period of the interval the cross term is large, so a
    # swapped sign moves the result by a factor of about two
    low, high = 1e3, 1 / (4 * INTERVAL)
    early, late = 2e-9, 5e-9
    frequency = band(low, high)
    cross = (math.sin(2 * math.pi * high * INTERVAL) - math.sin(2 * math.pi * low * INTERVAL)) / (2 * math.pi * INTERVAL)
    expected = math.sqrt((early ** 2 + late ** 2) * (high - low) + 2 * sign * early * late * cross)
    found = noise.two_instant(frequency, np.full(frequency.size, early), np.full(frequency.size, late), INTERVAL, sign)
    assert found == pytest.approx(expected, rel=1e-3)


def test_two_instant_difference_at_low_frequency():
    frequency = band(1, 1e3)
    found = noise.two_instant(frequency, np.full(frequency.size, 1e-6), np.full(frequency.size, 3e-6), INTERVAL, -1)
    assert found == pytest.approx(2e-6 * math.sqrt(1e3 - 1), rel=1e-3)


@pytest.mark.parametrize("frequency, density, interval, sign", [
    (band(1, 1e6), np.full(400, -1e-9), INTERVAL, -1),
    (band(1, 1e6)[::-1], np.full(400, 1e-9), INTERVAL, -1),
    (band(1, 1e6, 5), np.full(5, 1e-9), INTERVAL, -1),
    (band(1, 1e6), np.full(399, 1e-9), INTERVAL, -1),
    (band(1, 1e6), np.full(400, np.nan), INTERVAL, -1),
    (band(1, 1e6), np.full(400, 1e-9), 0.0, -1),
    (band(1, 1e6), np.full(400, 1e-9), INTERVAL, 2),
])
def test_two_instant_rejects(frequency, density, interval, sign):
    with pytest.raises(ValueError):
        noise.two_instant(frequency, density, np.abs(density), interval, sign)


# ---------------------------------------------------------------------------
# Charge coefficients
# ---------------------------------------------------------------------------

def test_charge_coefficients():
    # CF 0.25 pF, COS and Cin 0.25 pF, CS 0.5 pF
    reset, hold = noise.charge_coefficients(0.5e-12, 1.0e-12, 0.25e-12)
    assert reset == pytest.approx(1.0)
    assert hold == pytest.approx(4.0)
    assert hold - reset == pytest.approx(1 + 0.5 / 0.25)


@pytest.mark.parametrize("values", [
    (0.5e-12, 1.0e-12, -0.25e-12),
    (0.5e-12, float("nan"), 0.25e-12),
    (1.0e-12, 0.5e-12, 0.25e-12),
    (0.2e-12, 1.0e-12, 0.25e-12),
    ("0.5p", 1.0e-12, 0.25e-12),
])
def test_charge_coefficients_rejects(values):
    with pytest.raises(ValueError):
        noise.charge_coefficients(*values)


# ---------------------------------------------------------------------------
# Band limits
# ---------------------------------------------------------------------------

def test_band_limited_cuts_one_generator_above_its_limit():
    frequency = np.array([1e8, 5e8, 2e9, 1e10])
    gate = np.array([1.0, 2.0, 3.0, 4.0])
    channel = np.array([2.0, 2.0, 2.0, 2.0])
    kept, cut = noise.band_limited(frequency, {"igig": gate, "idid": channel}, {"igig": 1e9})
    assert np.allclose(kept, [math.hypot(1, 2), math.hypot(2, 2), 2.0, 2.0])
    assert np.allclose(cut, [0.0, 0.0, 3.0, 4.0])


def test_band_limited_keeps_all_without_limits():
    frequency = np.array([1.0, 10.0])
    kept, cut = noise.band_limited(frequency, {"thermal": np.array([3.0, 4.0])}, {})
    assert np.allclose(kept, [3.0, 4.0])
    assert np.allclose(cut, 0.0)


def test_band_limited_rejects_ragged():
    with pytest.raises(ValueError):
        noise.band_limited(np.array([1.0, 10.0]), {"thermal": np.array([3.0])}, {})
