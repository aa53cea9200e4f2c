# ---------------------------------------------------------------------------
# equations.py  published gain and pole expressions of the OTA
# ---------------------------------------------------------------------------
"""Small-signal expressions of the feedforward-regulated folded cascode.

The expressions are those of "CMOS Fully Differential Feedforward-Regulated
Folded Cascode Amplifier" (Santin, Figueiredo, Goes, Oliveira), section 3.2,
equations 1 to 8, for the symmetric half circuit. Device names follow its
Table 1: M1 NMOS tail, M2 input, M5 folding source, M6 cascode (their PMOS
twins M4, M3, M8, M7 are taken as equal to them).

Here each cascode gate is driven from the opposite folding node through a
coupling capacitor, so only the share k = Cff / (Cff + Cgg6) of that node's
swing reaches the gate. The published circuit ties the gate directly, k = 1.

Units are SI throughout (S, F, rad/s). A transistor is a Device; every
function takes the devices that its equation names.
"""

import math
from dataclasses import dataclass, fields

import numpy as np


@dataclass(frozen=True)
class Device:
    """Small-signal parameters of one transistor (Fig. 3 (b) of the paper)."""

    gm: float
    gds: float
    gmb: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    csb: float = 0.0
    cdb: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{item.name} must be a finite, non-negative number: {value!r}")

    @property
    def cgg(self):
        return self.cgs + self.cgd


def average(first, second):
    """The symmetric device that stands for an NMOS and its PMOS twin."""
    return Device(**{item.name: (getattr(first, item.name) + getattr(second, item.name)) / 2 for item in fields(Device)})


def coupling_ratio(cff, cgg6):
    """k = Cff / (Cff + Cgg6), the share of the folding-node swing at the cascode gate."""
    if cff < 0 or cgg6 < 0 or cff + cgg6 <= 0:
        raise ValueError("Cff and Cgg6 must be non-negative and not both zero")
    return cff / (cff + cgg6)


def _check_k(k):
    if not 0 <= k <= 1:
        raise ValueError(f"k must lie in [0, 1]: {k!r}")


# ---------------------------------------------------------------------------
# Differential mode, equations 1 to 4
# ---------------------------------------------------------------------------

def g_eq1(m6, k=1.0):
    """geq1 = 2 k gm6 + gmb6 + gds6."""
    _check_k(k)
    return 2 * k * m6.gm + m6.gmb + m6.gds


def c_eq1(m6, c_load):
    """Ceq1 = CL + 2 Cgd6 + 2 Cdb6, the whole output node."""
    return c_load + 2 * m6.cgd + 2 * m6.cdb


def c_eq2(m2, m5, m6):
    """Ceq2 = Cgd2 + Cdb2 + Cgd5 + Cdb5 + 2 Cgs6 + Csb6, the folding node."""
    return m2.cgd + m2.cdb + m5.cgd + m5.cdb + 2 * m6.cgs + m6.csb


def dm_transfer(s, m2, m5, m6, c_load, k=1.0):
    """Equation 1, Vod / Vid at complex frequency s (an array is accepted)."""
    s = np.asarray(s, dtype=complex)
    geq1 = g_eq1(m6, k)
    ceq1, ceq2 = c_eq1(m6, c_load), c_eq2(m2, m5, m6)
    numerator = 2 * (s * m2.cgd - m2.gm) * (s * m6.cgd - geq1)
    denominator = (ceq1 * ceq2 * s**2
                   + (ceq1 * (geq1 + m2.gds + m5.gds) + 2 * m6.gds * (ceq2 + m6.cgd)) * s
                   + 2 * m6.gds * (m2.gds + m5.gds))
    return numerator / denominator


def dominant_pole(m2, m5, m6, c_load, k=1.0):
    """Equation 2, the dominant pole in rad/s, without its approximation."""
    geq1 = g_eq1(m6, k)
    ceq1, ceq2 = c_eq1(m6, c_load), c_eq2(m2, m5, m6)
    return 2 * m6.gds * (m2.gds + m5.gds) / (ceq1 * (geq1 + m2.gds + m5.gds) + 2 * m6.gds * (ceq2 + m6.cgd))


def nondominant_pole(m2, m5, m6, c_load, k=1.0):
    """Equation 3, the nondominant pole in rad/s, without its approximation."""
    geq1 = g_eq1(m6, k)
    ceq1, ceq2 = c_eq1(m6, c_load), c_eq2(m2, m5, m6)
    return (ceq1 * (geq1 + m2.gds + m5.gds) + 2 * m6.gds * (ceq2 + m6.cgd)) / (ceq1 * ceq2)


def dc_gain(m2, m5, m6, k=1.0):
    """Equation 4, A = (1 + 2 k gm6/gds6 + gmb6/gds6) gm2 / (gds2 + gds5)."""
    _check_k(k)
    return (1 + 2 * k * m6.gm / m6.gds + m6.gmb / m6.gds) * m2.gm / (m2.gds + m5.gds)


def gain_bandwidth(m2, m5, m6, c_load, k=1.0):
    """The product of equations 2 and 4 in rad/s, near 2 gm2 / Ceq1."""
    return dc_gain(m2, m5, m6, k) * dominant_pole(m2, m5, m6, c_load, k)


def unity_gain_frequency(m2, m5, m6, c_load, k=1.0):
    """Angular frequency at which |equation 1| falls through 1."""
    if dc_gain(m2, m5, m6, k) <= 1:
        raise ValueError("the DC gain is not above 1, so there is no unity crossing")
    low = dominant_pole(m2, m5, m6, c_load, k)
    high = 100 * max(gain_bandwidth(m2, m5, m6, c_load, k), nondominant_pole(m2, m5, m6, c_load, k))

    def magnitude(omega):
        return abs(dm_transfer(1j * omega, m2, m5, m6, c_load, k))

    if magnitude(low) <= 1 or magnitude(high) >= 1:
        raise ValueError("no unity crossing between the dominant pole and a hundred times the GBW")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


# ---------------------------------------------------------------------------
# Common mode, equations 5 to 8
# ---------------------------------------------------------------------------

def cm_g_eq1(m2):
    """geq1 = 2 (gm2 + gmb2 + gds2), the input pair seen from the tail."""
    return 2 * (m2.gm + m2.gmb + m2.gds)


def cm_g_eq2(m6, k=1.0):
    """geq2 = 2 ((1 - k) gm6 + gmb6 + gds6).

    Gate and source of the cascode move together in common mode, so gm6
    cancels when the gate is tied (k = 1, the published form) and only its
    uncoupled share remains otherwise.
    """
    _check_k(k)
    return 2 * ((1 - k) * m6.gm + m6.gmb + m6.gds)


def cm_c_eq1(m6, c_load):
    """Ceq1 = 2 CL + 4 Cdb6."""
    return 2 * c_load + 4 * m6.cdb


def cm_c_eq2(m2, m5, m6):
    """Ceq2 = 2 (Cgd2 + Cdb2 + Cgd5 + Cdb5 + Cgd6 + Csb6)."""
    return 2 * (m2.cgd + m2.cdb + m5.cgd + m5.cdb + m6.cgd + m6.csb)


def cm_c_eq3(m1, m2):
    """Ceq3 = Cgd1 + Cdb1 + 2 (Cgs2 + Csb2), the tail node."""
    return m1.cgd + m1.cdb + 2 * (m2.cgs + m2.csb)


def cm_transfer(s, m1, m2, m5, m6, c_load, k=1.0):
    """Equation 5, Vcmo / Vcmfb at complex frequency s."""
    s = np.asarray(s, dtype=complex)
    geq1, geq2 = cm_g_eq1(m2), cm_g_eq2(m6, k)
    ceq1, ceq2, ceq3 = cm_c_eq1(m6, c_load), cm_c_eq2(m2, m5, m6), cm_c_eq3(m1, m2)
    numerator = 2 * (2 * m6.cgd * s + geq2) * (
        2 * m5.cgd * ceq3 * s**2
        + ((m1.cgd + 2 * m5.cgd) * geq1 + 2 * (m5.cgd * m1.gds - m5.gm * ceq3)) * s
        - 2 * m5.gm * (geq1 + m1.gds) - m1.gm * geq1)
    denominator = (ceq1 * ceq2 * ceq3 * s**3
                   + ((geq2 + 2 * m2.gds + 2 * m5.gds) * ceq3 + (geq1 + m1.gds) * ceq2) * ceq1 * s**2
                   + (geq2 + 2 * m5.gds) * (geq1 + m1.gds) * ceq1 * s
                   + 8 * m6.gds * (m5.gds * (geq1 + m1.gds) + m1.gds * m2.gds))
    return numerator / denominator


def cm_dominant_pole(m1, m2, m5, m6, c_load, k=1.0):
    """Equation 6, the common-mode dominant pole in rad/s."""
    geq1, geq2 = cm_g_eq1(m2), cm_g_eq2(m6, k)
    return (8 * m6.gds * (m5.gds * (geq1 + m1.gds) + m1.gds * m2.gds)
            / ((geq2 + 2 * m5.gds) * (geq1 + m1.gds) * cm_c_eq1(m6, c_load)))


def cm_nondominant_pole(m1, m2, m5, m6, k=1.0):
    """Equation 7, the common-mode nondominant pole in rad/s."""
    geq1, geq2 = cm_g_eq1(m2), cm_g_eq2(m6, k)
    ceq2, ceq3 = cm_c_eq2(m2, m5, m6), cm_c_eq3(m1, m2)
    spread = (geq2 + 2 * m2.gds + 2 * m5.gds) * ceq3 + (geq1 + m1.gds) * ceq2
    return 1.6 * (geq2 + 2 * m5.gds) * (geq1 + m1.gds) / spread - 0.045 * spread / (ceq2 * ceq3)


def cm_dc_gain(m1, m2, m5, m6, k=1.0):
    """Equation 8, the DC gain from vcmfb to the output common mode (negative)."""
    geq1, geq2 = cm_g_eq1(m2), cm_g_eq2(m6, k)
    return (-geq2 * (2 * m5.gm * (geq1 + m1.gds) + m1.gm * geq1)
            / (4 * m6.gds * (m5.gds * (geq1 + m1.gds) + m1.gds * m2.gds)))


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def input_gm_for(gbw_hz, c_node):
    """gm2 of the symmetric half circuit for a unity-gain frequency, from 2 gm2 / Ceq1."""
    if gbw_hz <= 0 or c_node <= 0:
        raise ValueError("GBW and Ceq1 must be positive")
    return math.pi * gbw_hz * c_node


def input_currents(gm2, gm_over_id_n, gm_over_id_p, nmos_share):
    """Drain currents of the NMOS and PMOS input devices.

    The inverter-based input gives each half gm2 + gm3 = 2 gm2. nmos_share
    is the part of that carried by the NMOS device, whose drain node has
    the better intrinsic gain of the PMOS folding source.
    """
    if not 0 < nmos_share < 1:
        raise ValueError(f"nmos_share must lie in (0, 1): {nmos_share!r}")
    if gm_over_id_n <= 0 or gm_over_id_p <= 0:
        raise ValueError("gm/ID must be positive")
    total = 2 * gm2
    return total * nmos_share / gm_over_id_n, total * (1 - nmos_share) / gm_over_id_p


def cascode_gain_for(gain, m2, m5, k, gmb_over_gm=0.15):
    """gm6/gds6 that equation 4 needs for a DC gain, with gmb6 a share of gm6."""
    _check_k(k)
    stage = m2.gm / (m2.gds + m5.gds)
    if gain <= stage:
        return 0.0
    return (gain / stage - 1) / (2 * k + gmb_over_gm)


def coupling_capacitor_for(k, cgg6):
    """Cff that gives the coupling ratio k with a gate capacitance Cgg6."""
    if not 0 < k < 1:
        raise ValueError(f"k must lie in (0, 1): {k!r}")
    return k * cgg6 / (1 - k)


def sizing_summary(gbw_hz=60e6, c_node=1.66e-12, gain_db=60.0, k=0.95,
                   gm_over_id_n=24.0, gm_over_id_p=25.0, nmos_share=0.84,
                   stage_gain=14.0, cgg6=45e-15):
    """First-cut numbers of the OTA from the published expressions.

    c_node is the whole output node (Ceq1) with the 1.45 pF amplify load,
    stage_gain the gm2 / (gds2 + gds5) of the averaged half circuit at the
    folding nodes' 0.17 V, and the gm/ID figures are the kit's sg13_lv near
    weak inversion at tt.
    """
    gm2 = input_gm_for(gbw_hz, c_node)
    i_n, i_p = input_currents(gm2, gm_over_id_n, gm_over_id_p, nmos_share)
    m2 = Device(gm=stage_gain, gds=0.5)
    m5 = Device(gm=0.0, gds=0.5)
    return {
        "gm2_us": gm2 * 1e6,
        "i_nmos_input_ua": i_n * 1e6,
        "i_pmos_input_ua": i_p * 1e6,
        "gm6_over_gds6": cascode_gain_for(10 ** (gain_db / 20), m2, m5, k),
        "cff_ff": coupling_capacitor_for(k, cgg6) * 1e15,
    }


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

def db(ratio):
    if ratio <= 0:
        raise ValueError(f"a gain in dB needs a positive ratio: {ratio!r}")
    return 20 * math.log10(ratio)


def hertz(omega):
    return omega / (2 * math.pi)


if __name__ == "__main__":
    for name, value in sizing_summary().items():
        print(f"{name} = {value:.4g}")
