# ---------------------------------------------------------------------------
# equations_bench.py  published OTA expressions against ngspice .ac
# ---------------------------------------------------------------------------
"""Compare the OTA's .ac gain and unity-gain frequency with equations 1 and 4.

The .op of the OTA core gives the small-signal parameters of M2, M3, M5 to
M8 in both halves. Each NMOS and its PMOS twin are averaged, as the published
symmetric analysis assumes, and go into the published expressions with the
coupling ratio k of the cascode gates. The same deck runs the open-loop .ac
with 1.45 pF of the kit's MIM capacitance on each output, the load budgeted
for the amplify phase.

Ceq1 is built as the expressions define it, from the load capacitor's value
at the operating point and the .op capacitances of the cascodes, never from
the .ac that it is checked against. Cff comes from lone copies of the
coupling capacitors on each gate. The output admittance at 3 MHz is printed
beside it, for comparison only.

The core is the one that signoff supplies, normally extracted. Each device
is the sum of its fingers, found by their terminals; wiring capacitance is
in the .ac but in none of the device parameters.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from readout import core_devices, hierarchy
from readout import equations as eq
from readout.measure import read_columns

ROOT = Path(os.path.abspath(__file__)).parent.parent
INSTANCE = "xdut"
LOAD_SIDE = "31.1u"        # 1.45 pF square of cap_cmim, the amplify-phase load of one side
DEVICES = {"m2": ("xm2a", "xm2b"), "m3": ("xm3a", "xm3b"), "m5": ("xm5a", "xm5b"),
           "m8": ("xm8a", "xm8b"), "m6": ("xm6a", "xm6b"), "m7": ("xm7a", "xm7b")}
QUANTITIES = ("gm", "gds", "gmb", "cgs", "cgd", "cgsol", "cgdol", "csb", "cjs", "cdb", "cjd")
ADMITTANCE_HZ = 3e6
LOAD_PROBE = "@c.xload_p.c1[capacitance]"


class BenchError(Exception):
    pass


def env_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    path = Path(value)
    if not path.exists():
        raise BenchError(f"${name} names a missing file: {path}")
    return path


def coupling_capacitors(leaves, gate_net):
    """(w, l) of every cap_cmim on the given cascode-gate net."""
    found = [(device.values["w"], device.values["l"])
             for device, _ in hierarchy.capacitors_at(gate_net, leaves, kinds=("cap_cmim",))]
    if not found:
        raise BenchError(f"no cap_cmim on {gate_net}")
    return found


def deck_text(header, netlist, probes, cff6, cff7):
    copies = []
    for gate, caps in (("6", cff6), ("7", cff7)):
        for index, (w, l) in enumerate(caps):
            copies.append(f"vref{gate}_{index}  ref{gate}_{index}  0  dc 0 ac 1")
            copies.append(f"xref{gate}_{index}  ref{gate}_{index}  0  cap_cmim w={w} l={l}")
    currents = {gate: " + ".join(f"i(vref{gate}_{index})" for index in range(len(caps))) for gate, caps in (("6", cff6), ("7", cff7))}
    saved = " ".join(f"i(vref{gate}_{index})" for gate, caps in (("6", cff6), ("7", cff7)) for index in range(len(caps)))
    saves = "\n".join(f"save {' '.join(probes[start:start + 8])}" for start in range(0, len(probes), 8))
    prints = "\n".join(f"print {name}" for name in probes + [LOAD_PROBE])
    return f"""* equations bench: open-loop OTA core, outputs at vcm, amplify load
.include "{header}"
.include "{netlist}"

vvdd      vdd_src    0        {{vdd}}
rvdd      vdd_src    vdd      1
vvcm      vcm_src    0        {{vcm}}
rvcm      vcm_src    vcm      100
vota_rst  ota_rst    0        0

xdut      inp inn outp outn vcm ota_rst vdd 0  ota_core
xload_p   outp 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}
xload_n   outn 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}

* DC loop through inductors, open for AC; gates held at their refresh levels
lbias_p   outn       inp      1e12
lbias_n   outp       inn      1e12
lhold_6a  xdut.x1.g6a  xdut.vb6  1e12
lhold_6b  xdut.x1.g6b  xdut.vb6  1e12
lhold_7a  xdut.x1.g7a  xdut.vb7  1e12
lhold_7b  xdut.x1.g7b  xdut.vb7  1e12
.option rshunt=1e12

cin_p     inp        drive_p  1
cin_n     inn        drive_n  1
vdrive_p  drive_p    vcm_src  dc 0 ac 0.5
vdrive_n  drive_n    vcm_src  dc 0 ac -0.5
iout_p    0          outp     dc 0 ac 0
iout_n    0          outn     dc 0 ac 0

* Lone copies of the coupling capacitors
{chr(10).join(copies)}

.control
save v(outp) v(outn) v(inp) v(inn) {saved} {LOAD_PROBE}
{saves}
op
{prints}
ac dec 40 100 3g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata open_loop.txt gain
alter vdrive_p acmag = 0
alter vdrive_n acmag = 0
alter iout_p acmag = 0.5
alter iout_n acmag = -0.5
ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}
let y_out = 0.5 / v(outp)
let c_out = imag(y_out) / (2 * pi * {ADMITTANCE_HZ:g})
let c_ff6 = -imag({currents["6"]}) / (2 * pi * {ADMITTANCE_HZ:g})
let c_ff7 = -imag({currents["7"]}) / (2 * pi * {ADMITTANCE_HZ:g})
print c_out c_ff6 c_ff7
.endc
.end
"""


def run_deck(folder, text, name="equations"):
    """ngspice on one deck; returns its standard output, which is kept apart
    from its notes, since a note can fall inside a printed line."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed ({done.returncode}): {errors[:2]}")
    return done.stdout


def printed_values(text):
    values = {}
    for name, number in re.findall(r"^\s*(\S+)\s*=\s*([-+\d.eE]+)\s*$", text, re.M):
        values[name.lower()] = float(number)
    return values


def device(values, fingers):
    """The sum of a device's fingers."""
    def get(quantity):
        total = 0.0
        for finger in fingers:
            key = core_devices.probe(finger, quantity).lower()
            if key not in values:
                raise BenchError(f"the .op printed no {key}")
            total += abs(values[key])
        return total

    return eq.Device(gm=get("gm"), gds=get("gds"), gmb=get("gmb"),
                     cgs=get("cgs") + get("cgsol"), cgd=get("cgd") + get("cgdol"),
                     csb=get("csb") + get("cjs"), cdb=get("cdb") + get("cjd"))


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
    folder = env_path("SIGNOFF_DIR")
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    leaves = core_devices.flatten(INSTANCE, netlist.read_text())
    wanted = core_devices.schematic(INSTANCE)
    halves = {name: [core_devices.fingers(f"{INSTANCE}.x1.{instance}", wanted, leaves) for instance in pair]
              for name, pair in DEVICES.items()}
    probes = [core_devices.probe(finger, quantity) for pair in halves.values() for fingers in pair
              for finger in fingers for quantity in QUANTITIES]
    cff6 = coupling_capacitors(leaves, core_devices.node(f"{INSTANCE}.x1.g6a", leaves))
    cff7 = coupling_capacitors(leaves, core_devices.node(f"{INSTANCE}.x1.g7a", leaves))

    text = core_devices.with_nets(deck_text(header, netlist, probes, cff6, cff7), INSTANCE, leaves)
    values = printed_values(run_deck(folder, text))
    for name in ("c_out", "c_ff6", "c_ff7", LOAD_PROBE):
        if name not in values or not values[name] > 0:
            raise BenchError(f"the .ac gave no positive {name}")

    single = {name: eq.average(*(device(values, fingers) for fingers in pair)) for name, pair in halves.items()}
    m2 = eq.average(single["m2"], single["m3"])
    m5 = eq.average(single["m5"], single["m8"])
    m6 = eq.average(single["m6"], single["m7"])
    k = (eq.coupling_ratio(values["c_ff6"], single["m6"].cgg) + eq.coupling_ratio(values["c_ff7"], single["m7"].cgg)) / 2
    c_load = values[LOAD_PROBE]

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
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"equations_bench: {error}", file=sys.stderr)
        sys.exit(1)
