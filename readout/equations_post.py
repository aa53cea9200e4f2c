# ---------------------------------------------------------------------------
# equations_post.py  published OTA expressions against ngspice .ac
# ---------------------------------------------------------------------------
"""Compare the OTA's .ac gain and unity-gain frequency with equations 1 and 4.

benches/equations.sp prints the .op parameters of the replicas of M2, M3
and M5 to M8 in both halves and writes the open-loop .ac into the run
folder. Each NMOS and its PMOS twin are averaged, as the published
symmetric analysis assumes, and go into the published expressions with the
coupling ratio k of the cascode gates.

Ceq1 is built as the expressions define it, from the load capacitor's value
at the operating point and the .op capacitances of the cascodes, never from
the .ac that it is checked against. Cff comes from lone copies of the
coupling capacitors on each gate.
"""

import math
import sys

import numpy as np

from readout import equations as eq
from readout import runlog
from readout.measure import read_columns

DEVICES = {"m2": ("m2a", "m2b"), "m3": ("m3a", "m3b"), "m5": ("m5a", "m5b"),
           "m8": ("m8a", "m8b"), "m6": ("m6a", "m6b"), "m7": ("m7a", "m7b")}
QUANTITIES = ("gm", "gds", "gmb", "cgs", "cgd", "cgsol", "cgdol", "csb", "cjs", "cdb", "cjd")
CAPACITANCES = ("c_load", "c_out", "c_ff6", "c_ff7")


class BenchError(Exception):
    pass


def device(values, name):
    """eq.Device of one replica from the printed .op values."""
    names = [f"{name}_{quantity}" for quantity in QUANTITIES]
    get = dict(zip(QUANTITIES, (abs(value) for value in runlog.require(values, names))))
    return eq.Device(gm=get["gm"], gds=get["gds"], gmb=get["gmb"],
                     cgs=get["cgs"] + get["cgsol"], cgd=get["cgd"] + get["cgdol"],
                     csb=get["csb"] + get["cjs"], cdb=get["cdb"] + get["cjd"])


def plateau_and_crossing(path):
    freq, real, imag = read_columns(path, 3)
    magnitude = np.abs(real + 1j * imag)
    band = (freq >= 1e3) & (freq <= 30e3)
    if not band.any():
        raise BenchError("the .ac holds no point between 1 kHz and 30 kHz")
    plateau = float(magnitude[band].max())
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise BenchError("the open-loop gain never falls through 1")
    k = falling[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossing = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
    return plateau, crossing


def main():
    folder = runlog.run_folder()
    values = runlog.values(folder / "run.log")
    for name, value in zip(CAPACITANCES, runlog.require(values, CAPACITANCES)):
        if not value > 0:
            raise BenchError(f"the deck gave no positive {name}")

    single = {name: eq.average(*(device(values, half) for half in pair)) for name, pair in DEVICES.items()}
    m2 = eq.average(single["m2"], single["m3"])
    m5 = eq.average(single["m5"], single["m8"])
    m6 = eq.average(single["m6"], single["m7"])
    k = (eq.coupling_ratio(values["c_ff6"], single["m6"].cgg) + eq.coupling_ratio(values["c_ff7"], single["m7"].cgg)) / 2
    c_load = values["c_load"]

    gain_eq = eq.dc_gain(m2, m5, m6, k)
    ugf_eq = eq.hertz(eq.unity_gain_frequency(m2, m5, m6, c_load, k))
    gain_ac, ugf_ac = plateau_and_crossing(folder / "open_loop.txt")

    print(f"k = {k:.4f}")
    print(f"c_load_pf = {c_load * 1e12:.4f}")
    print(f"c_eq1_pf = {eq.c_eq1(m6, c_load) * 1e12:.4f}")
    print(f"c_out_ac_pf = {values['c_out'] * 1e12:.4f}")
    print(f"eq_gain_db = {eq.db(gain_eq):.2f}")
    print(f"ac_gain_db = {eq.db(gain_ac):.2f}")
    print(f"eq_ugf_mhz = {ugf_eq / 1e6:.3f}")
    print(f"ac_ugf_mhz = {ugf_ac / 1e6:.3f}")
    print(f"eq_pole_nd_mhz = {eq.hertz(eq.nondominant_pole(m2, m5, m6, c_load, k)) / 1e6:.2f}")
    print(f"gain_ratio = {gain_ac / gain_eq:.4f}")
    print(f"ugf_ratio = {ugf_ac / ugf_eq:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"equations_post: {error}", file=sys.stderr)
        sys.exit(1)
