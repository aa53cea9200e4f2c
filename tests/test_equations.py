# ---------------------------------------------------------------------------
# test_equations.py  published OTA expressions and their benches
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from readout import equations as eq
from readout import equations_post, loop_post

# Table 1 of the published design (S, F)
M1 = eq.Device(gm=5.30e-3, gds=212e-6, gmb=679e-6, cgs=54e-15, cgd=9e-15, csb=17e-15, cdb=15e-15)
M2 = eq.Device(gm=3.10e-3, gds=71e-6, gmb=341e-6, cgs=37e-15, cgd=7e-15, csb=11e-15, cdb=8e-15)
M5 = eq.Device(gm=4.36e-3, gds=114e-6, gmb=554e-6, cgs=41e-15, cgd=7e-15, csb=13e-15, cdb=10e-15)
M6 = eq.Device(gm=1.88e-3, gds=121e-6, gmb=184e-6, cgs=25e-15, cgd=5e-15, csb=6e-15, cdb=6e-15)
C_LOAD = 4e-12


# ---------------------------------------------------------------------------
# Differential mode
# ---------------------------------------------------------------------------

def test_table_1_gain_is_55_db():
    assert eq.db(eq.dc_gain(M2, M5, M6)) == pytest.approx(55.0, abs=0.3)


def test_table_1_unity_gain_frequency_near_reported():
    # The reported 197 MHz comes from the whole circuit with its parasitics.
    ugf = eq.hertz(eq.unity_gain_frequency(M2, M5, M6, C_LOAD))
    assert 197e6 < ugf < 1.25 * 197e6


def test_gain_of_plain_cascode_without_coupling():
    expected = (1 + M6.gmb / M6.gds) * M2.gm / (M2.gds + M5.gds)
    assert eq.dc_gain(M2, M5, M6, k=0) == pytest.approx(expected)


def test_coupling_enters_as_two_k_gm6_over_gds6():
    k = 0.9
    expected = (1 + 2 * k * M6.gm / M6.gds + M6.gmb / M6.gds) * M2.gm / (M2.gds + M5.gds)
    assert eq.dc_gain(M2, M5, M6, k) == pytest.approx(expected)
    assert eq.dc_gain(M2, M5, M6, 0.5) < eq.dc_gain(M2, M5, M6, 0.9) < eq.dc_gain(M2, M5, M6, 1.0)


def test_transfer_at_dc_is_the_dc_gain():
    for k in (0.0, 0.5, 1.0):
        assert eq.dm_transfer(0, M2, M5, M6, C_LOAD, k).real == pytest.approx(eq.dc_gain(M2, M5, M6, k))


def test_gain_bandwidth_is_twice_gm2_over_ceq1():
    expected = 2 * M2.gm / eq.c_eq1(M6, C_LOAD)
    assert eq.gain_bandwidth(M2, M5, M6, C_LOAD) == pytest.approx(expected, rel=0.05)


def test_poles_bracket_the_unity_gain_frequency():
    low = eq.dominant_pole(M2, M5, M6, C_LOAD)
    high = eq.nondominant_pole(M2, M5, M6, C_LOAD)
    ugf = eq.unity_gain_frequency(M2, M5, M6, C_LOAD)
    assert low < ugf < high
    assert abs(eq.dm_transfer(1j * ugf, M2, M5, M6, C_LOAD)) == pytest.approx(1, rel=1e-6)


def test_doubling_gm2_doubles_gain_and_gbw():
    stronger = eq.Device(**{**M2.__dict__, "gm": 2 * M2.gm})
    assert eq.dc_gain(stronger, M5, M6) == pytest.approx(2 * eq.dc_gain(M2, M5, M6))
    assert eq.gain_bandwidth(stronger, M5, M6, C_LOAD) == pytest.approx(2 * eq.gain_bandwidth(M2, M5, M6, C_LOAD), rel=1e-6)


def test_load_moves_the_dominant_pole_only():
    ratio = eq.dominant_pole(M2, M5, M6, C_LOAD) / eq.dominant_pole(M2, M5, M6, 2 * C_LOAD)
    assert ratio == pytest.approx(2, rel=0.01)
    assert eq.nondominant_pole(M2, M5, M6, 2 * C_LOAD) == pytest.approx(eq.nondominant_pole(M2, M5, M6, C_LOAD), rel=0.01)


# ---------------------------------------------------------------------------
# Common mode
# ---------------------------------------------------------------------------

def test_cm_gain_matches_transfer_at_dc_and_is_inverting():
    gain = eq.cm_dc_gain(M1, M2, M5, M6)
    assert gain < 0
    assert eq.cm_transfer(0, M1, M2, M5, M6, C_LOAD).real == pytest.approx(gain)


def test_cm_gain_by_hand():
    geq1 = 2 * (M2.gm + M2.gmb + M2.gds)
    geq2 = 2 * (M6.gmb + M6.gds)
    expected = -geq2 * (2 * M5.gm * (geq1 + M1.gds) + M1.gm * geq1) / (
        4 * M6.gds * (M5.gds * (geq1 + M1.gds) + M1.gds * M2.gds))
    assert eq.cm_dc_gain(M1, M2, M5, M6) == pytest.approx(expected)


def test_uncoupled_cascode_share_raises_cm_gain():
    assert abs(eq.cm_dc_gain(M1, M2, M5, M6, k=0.9)) > abs(eq.cm_dc_gain(M1, M2, M5, M6, k=1.0))


def test_cm_poles_are_ordered():
    assert eq.cm_dominant_pole(M1, M2, M5, M6, C_LOAD) < eq.cm_nondominant_pole(M1, M2, M5, M6)


# ---------------------------------------------------------------------------
# Helpers and sizing
# ---------------------------------------------------------------------------

def test_average_of_twins():
    pair = eq.average(eq.Device(gm=1.0, gds=2.0, cgs=4.0), eq.Device(gm=3.0, gds=4.0, cgs=0.0))
    assert (pair.gm, pair.gds, pair.cgs) == (2.0, 3.0, 2.0)


def test_coupling_ratio_of_ten_times_cgg():
    assert eq.coupling_ratio(10e-15, 1e-15) == pytest.approx(10 / 11)
    assert eq.coupling_capacitor_for(10 / 11, 1e-15) == pytest.approx(10e-15)


def test_input_stage_sizing_round_trip():
    gm2 = eq.input_gm_for(60e6, 1.5e-12)
    assert 2 * gm2 / (2 * math.pi * 1.5e-12) == pytest.approx(60e6)
    i_n, i_p = eq.input_currents(gm2, 25.0, 20.0, 0.75)
    assert i_n * 25 + i_p * 20 == pytest.approx(2 * gm2)
    assert i_n * 25 == pytest.approx(3 * i_p * 20)


def test_cascode_gain_needed_meets_the_gain():
    need = eq.cascode_gain_for(1000, M2, M5, 0.95, gmb_over_gm=0.1)
    cascode = eq.Device(gm=need * 1e-6, gds=1e-6, gmb=0.1 * need * 1e-6)
    assert eq.dc_gain(M2, M5, cascode, 0.95) == pytest.approx(1000)


@pytest.mark.parametrize("call", [
    lambda: eq.Device(gm=-1e-3, gds=1e-6),
    lambda: eq.Device(gm=float("nan"), gds=1e-6),
    lambda: eq.dc_gain(M2, M5, M6, k=1.5),
    lambda: eq.dc_gain(M2, M5, M6, k=-0.1),
    lambda: eq.coupling_ratio(0.0, 0.0),
    lambda: eq.input_currents(1e-3, 25.0, 20.0, 1.0),
    lambda: eq.db(0.0),
    lambda: eq.unity_gain_frequency(eq.Device(gm=1e-6, gds=1e-3), M5, M6, C_LOAD),
])
def test_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()


# ---------------------------------------------------------------------------
# Equations bench and loop post readers
# ---------------------------------------------------------------------------

def write_response(path, freq, response):
    rows = [f"{f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(freq, response)]
    path.write_text("\n".join(rows) + "\n")


def test_plateau_and_crossing_of_a_single_pole(tmp_path):
    freq = np.logspace(2, 9, 281)
    gain, pole = 2000.0, 20e3
    write_response(tmp_path / "open_loop.txt", freq, gain / (1 + 1j * freq / pole))
    plateau, crossing = equations_post.plateau_and_crossing(tmp_path / "open_loop.txt")
    assert plateau == pytest.approx(gain / abs(1 + 1j * 1e3 / pole), rel=1e-3)
    assert crossing == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=5e-3)


def test_plateau_rejects_a_response_that_never_falls(tmp_path):
    freq = np.logspace(2, 9, 141)
    write_response(tmp_path / "flat.txt", freq, np.full(freq.size, 10 + 0j))
    with pytest.raises(equations_post.BenchError):
        equations_post.plateau_and_crossing(tmp_path / "flat.txt")


def test_device_is_read_from_the_printed_values():
    names = equations_post.QUANTITIES
    values = {f"m2a_{name}": 1e-15 * (index + 1) for index, name in enumerate(names)}
    values["m2a_gm"], values["m2a_gds"] = 5e-4, -2e-5
    device = equations_post.device(values, "m2a")
    assert device.gm == pytest.approx(5e-4)
    assert device.gds == pytest.approx(2e-5)
    assert device.cgs == pytest.approx(1e-15 * (4 + 6))
    assert device.cdb == pytest.approx(1e-15 * (10 + 11))
    del values["m2a_cjd"]
    with pytest.raises(ValueError):
        equations_post.device(values, "m2a")


def loop_files(folder, margins_amp, margin_reset, crossings_amp=(10e6, 10e6, 10e6)):
    """Return ratios of two poles, the second placed for the given margins.

    The amplify files are the outputs at vcm, at outp high and at outp low.
    """
    freq = np.logspace(3, 9.5, 261)
    cases = [(f"amp_{point}", margin, cross)
             for point, (margin, cross) in enumerate(zip(margins_amp, crossings_amp))]
    for name, margin, cross in cases + [("reset", margin_reset, 10e6)]:
        second = cross / math.tan(math.radians(90 - margin))
        shape = 1 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / second))
        gain = 1 / abs(1 / ((1 + 1j * cross / 1e3) * (1 + 1j * cross / second)))
        write_response(folder / f"loop_{name}.txt", freq, gain * shape)


def printed_loop(tmp_path, capsys):
    assert loop_post.main(["--folder", str(tmp_path)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_loop_post_prints_both_margins(tmp_path, capsys):
    loop_files(tmp_path, (75.0, 75.0, 75.0), 50.0)
    printed = printed_loop(tmp_path, capsys)
    assert float(printed["pm_deg"]) == pytest.approx(75.0, abs=0.5)
    assert float(printed["pm_reset_deg"]) == pytest.approx(50.0, abs=0.5)
    assert float(printed["ugf_mhz"]) == pytest.approx(10.0, rel=0.02)


@pytest.mark.parametrize("margins, crossings", [
    ((75.0, 62.0, 70.0), (10e6, 12e6, 8e6)),
    ((75.0, 70.0, 62.0), (10e6, 8e6, 12e6)),
])
def test_loop_post_takes_the_worst_output_point(tmp_path, capsys, margins, crossings):
    loop_files(tmp_path, margins, 50.0, crossings)
    printed = printed_loop(tmp_path, capsys)
    assert float(printed["pm_deg"]) == pytest.approx(75.0, abs=0.5)
    assert float(printed["pm_worst_deg"]) == pytest.approx(62.0, abs=0.5)
    assert float(printed["ugf_worst_mhz"]) == pytest.approx(8.0, rel=0.02)


def test_loop_post_fails_without_an_output_point(tmp_path):
    loop_files(tmp_path, (75.0, 70.0, 72.0), 50.0)
    (tmp_path / "loop_amp_2.txt").unlink()
    with pytest.raises(ValueError):
        loop_post.main(["--folder", str(tmp_path)])


def test_loop_post_fails_without_its_files(tmp_path):
    loop_files(tmp_path, (75.0, 75.0, 75.0), 50.0)
    (tmp_path / "loop_reset.txt").unlink()
    with pytest.raises(ValueError):
        loop_post.main(["--folder", str(tmp_path)])
