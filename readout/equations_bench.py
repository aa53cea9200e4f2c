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

The core is built from the schematic netlists of its subcells, because the
extracted ota_core that the other benches simulate has no device names.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from readout import equations as eq
from readout.measure import read_columns

ROOT = Path(os.path.abspath(__file__)).parent.parent
SCHEMATIC = [ROOT / "build" / "netlists" / f"{cell}.spice" for cell in ("ota", "cmfb", "ota_bias")]
WRAPPER = ROOT / "benches" / "lib" / "ota_core_schematic.spice"
LOAD_SIDE = "31.1u"        # 1.45 pF square of cap_cmim, the amplify-phase load of one side
DEVICES = {"m2": ("xm2a", "xm2b", "nmos"), "m3": ("xm3a", "xm3b", "pmos"),
           "m5": ("xm5a", "xm5b", "nmos"), "m8": ("xm8a", "xm8b", "pmos"),
           "m6": ("xm6a", "xm6b", "nmos"), "m7": ("xm7a", "xm7b", "pmos")}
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


def coupling_capacitors(netlist_text, gate_net):
    """(w, l) of every cap_cmim on the given cascode-gate net of the ota subcircuit."""
    body = re.search(r"(?ims)^\.subckt\s+ota\s.*?^\.ends", netlist_text)
    if not body:
        raise BenchError("the netlist holds no .subckt ota")
    found = []
    for line in body.group(0).replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 3 and "cap_cmim" in (word.lower() for word in words) and gate_net in (word.lower() for word in words[1:3]):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((params["w"], params["l"]))
    if not found:
        raise BenchError(f"no cap_cmim on {gate_net} in the ota subcircuit")
    return found


def probe(device, quantity):
    instance, kind = device
    return f"@n.xdut.x1.{instance}.nsg13_lv_{kind}[{quantity}]"


def deck_text(header, netlist, cff6, cff7):
    copies = []
    for gate, caps in (("6", cff6), ("7", cff7)):
        for index, (w, l) in enumerate(caps):
            copies.append(f"vref{gate}_{index}  ref{gate}_{index}  0  dc 0 ac 1")
            copies.append(f"xref{gate}_{index}  ref{gate}_{index}  0  cap_cmim w={w} l={l}")
    currents = {gate: " + ".join(f"i(vref{gate}_{index})" for index in range(len(caps))) for gate, caps in (("6", cff6), ("7", cff7))}
    saved = " ".join(f"i(vref{gate}_{index})" for gate, caps in (("6", cff6), ("7", cff7)) for index in range(len(caps)))
    saves = [probe((instance, kind), quantity)
             for instance_a, instance_b, kind in DEVICES.values()
             for instance in (instance_a, instance_b) for quantity in QUANTITIES]
    prints = "\n".join(f"print {name}" for name in saves + [LOAD_PROBE])
    schematic = "\n".join(f'.include "{path}"' for path in SCHEMATIC + [WRAPPER])
    return f"""* equations bench: open-loop OTA core, outputs at vcm, amplify load
.include "{header}"
.include "{netlist}"
{schematic}

vvdd      vdd_src    0        {{vdd}}
rvdd      vdd_src    vdd      1
vvcm      vcm_src    0        {{vcm}}
rvcm      vcm_src    vcm      100
vota_rst  ota_rst    0        0

xdut      inp inn outp outn vcm ota_rst vdd 0  ota_core_schematic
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
save v(outp) v(outn) v(inp) v(inn) {saved} {" ".join(saves)}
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


def run_deck(folder, text):
    deck = folder / "equations.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "equations.log").write_text(done.stdout + done.stderr)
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


def device(values, instance, kind):
    def get(quantity):
        key = probe((instance, kind), quantity).lower()
        if key not in values:
            raise BenchError(f"the .op printed no {key}")
        return abs(values[key])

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
    for path in SCHEMATIC + [WRAPPER]:
        if not path.exists():
            raise BenchError(f"missing {path}; run make netlists")
    text = SCHEMATIC[0].read_text().lower()
    cff6 = coupling_capacitors(text, "g6a")
    cff7 = coupling_capacitors(text, "g7a")

    values = printed_values(run_deck(folder, deck_text(header, netlist, cff6, cff7)))
    for name in ("c_out", "c_ff6", "c_ff7", LOAD_PROBE):
        if name not in values or not values[name] > 0:
            raise BenchError(f"the .ac gave no positive {name}")

    halves = {name: [device(values, instance, kind) for instance in (instance_a, instance_b)]
              for name, (instance_a, instance_b, kind) in DEVICES.items()}
    single = {name: eq.average(*pair) for name, pair in halves.items()}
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
