# ---------------------------------------------------------------------------
# test_noise_bench.py  known-answer tests of the noise bench's weighing
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from readout import hierarchy, noise_bench


def test_probes_reads_node_lines(tmp_path):
    log = tmp_path / "reset_levels.log"
    log.write_text("Circuit: * reset\nv(xdut.inp) = 5.4162964487e-01\nv(xdut.xamp.x1_g7a) = -6.4e-01\nnoise\n")
    assert noise_bench.probes(log) == {"xdut.inp": pytest.approx(0.54162964487), "xdut.xamp.x1_g7a": -0.64}


def test_probes_fails_on_missing_log(tmp_path):
    with pytest.raises(OSError):
        noise_bench.probes(tmp_path / "missing.log")


def test_decks_name_every_island_and_control():
    nodes = noise_bench.pinned_nodes()
    assert list(nodes)[:len(noise_bench.ISLANDS)] == list(noise_bench.ISLANDS)
    assert nodes["inp"] == "xdut.inp"
    assert set(noise_bench.CONTROLS) <= set(nodes)
    assert noise_bench.sites()["m2a"] == ("xdut.xamp.x1_d2a", "xdut.xamp.x1_tn")


def gain_values(real, imaginary):
    found = {}
    for island in noise_bench.ISLANDS:
        found[f"gain_re_{island}"] = real
        found[f"gain_im_{island}"] = imaginary
    return found


def test_charge_gains_of_an_integrator():
    # 1 A at 30 kHz into 250 fF of feedback: -j / (omega C) volts
    omega = 2 * math.pi * noise_bench.CHARGE_HZ
    gains = noise_bench.charge_gains(gain_values(0.0, -1 / (omega * 250e-15)))
    assert gains["inp"] == pytest.approx(1 / 250e-15)


def test_charge_gains_reject_a_resistive_transfer():
    with pytest.raises(ValueError):
        noise_bench.charge_gains(gain_values(1.0, -0.01))


def test_probe_weights_of_one_island():
    # Q = C_total v_island - C_f v_out: the island's weight is positive,
    # the neighbour's negative, both times the island's gain
    nodes = {"inp": "xdut.inp", "outn": "xdut.outn"}
    charges = {island: {"inp": 0.0, "outn": 0.0} for island in noise_bench.ISLANDS}
    charges["inp"] = {"inp": 450e-15, "outn": -250e-15}
    gains = {island: 0.0 for island in noise_bench.ISLANDS}
    gains["inp"] = 4e12
    weights = noise_bench.probe_weights(charges, gains, nodes)
    assert weights["inp"] == pytest.approx(1.8)
    assert weights["outn"] == pytest.approx(-1.0)


def test_site_signs_by_channel_nets():
    devices = [hierarchy.Device("xdut.xamp.x13", "sg13_lv_nmos", ("xdut.xamp.x1_d2a", "xdut.inp", "xdut.xamp.x1_tn", "0"), {}),
               hierarchy.Device("xdut.xamp.x14", "sg13_lv_nmos", ("xdut.xamp.x1_tn", "xdut.inp", "xdut.xamp.x1_d2a", "0"), {}),
               hierarchy.Device("xdut.xamp.x99", "sg13_lv_pmos", ("xdut.xamp.x2_xu", "xdut.xamp.x2_xu", "vdd", "vdd"), {})]
    sites = noise_bench.sites()
    reset = {f"site_{name}": 1.0 for name in sites}
    amplify = {f"site_{name}": 1.0 for name in sites}
    amplify["site_m2a"] = -2.0
    signs = noise_bench.site_signs(reset, amplify, devices)
    assert signs == {"xdut.xamp.x13": -1, "xdut.xamp.x14": -1}


def test_site_signs_need_every_site():
    with pytest.raises(ValueError):
        noise_bench.site_signs({}, {}, [])


def test_resistor_rise_and_cut():
    frequency = np.geomspace(1e6, 2e10, 200)
    falling = 1e-8 / (1 + frequency / 1e7)
    rising = falling * np.where(frequency > 3e8, (frequency / 3e8) ** 2, 1.0)
    assert noise_bench.resistor_rise(frequency, {"r1": falling}) <= 1.0
    assert noise_bench.resistor_rise(frequency, {"r1": falling, "r2": rising}) > 10
    above = noise_bench.cut_size(frequency, {"r1": falling}, noise_bench.RESISTOR_LIMIT)
    assert 0 < above < noise_bench.cut_size(frequency, {"r1": falling}, 1e6)


def test_pinned_in_full_rejects_a_stale_node():
    nodes = {name: f"xdut.{name}" for name in noise_bench.ISLANDS + noise_bench.CONTROLS}
    with pytest.raises(ValueError):
        noise_bench.pinned_in_full(nodes, [hierarchy.Device("xdut.c1", "c", ("xdut.inp", "0"), {"value": "1f"})])
