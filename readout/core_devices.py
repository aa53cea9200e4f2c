# ---------------------------------------------------------------------------
# core_devices.py  OTA core devices found by their terminals
# ---------------------------------------------------------------------------
"""Devices and inner nets of the OTA core, named as in its schematic, in
whichever netlist of the core a bench simulates.

Magic numbers the fingers of an extracted netlist afresh at every
extraction, so a device of the schematic is found by what it joins: the
fingers of its model and length on its gate and body, between its drain
and source nets either way round, whose widths add up to its own. Every
function raises ValueError when a device or a net is not there.
"""

import os
import re
from pathlib import Path

from readout import hierarchy
from readout.noise_bench import spice_number

ROOT = Path(os.path.abspath(__file__)).parent.parent
SCHEMATIC = ROOT / "build" / "netlists" / "ota_core.spice"
CELL = "ota_core"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ota_rst", "vdd", "vss")

# Elements that the extraction adds for the wiring
WIRING = ("c", "r")


def flatten(instance, *texts):
    """Leaves of one instance of the core, its ports on nets of their own names."""
    return hierarchy.devices([f"{instance} {' '.join(PORTS)} {CELL}"], hierarchy.subcircuits(*texts))


def schematic(instance):
    if not SCHEMATIC.is_file():
        raise ValueError(f"{SCHEMATIC} is missing; run make netlists")
    return flatten(instance, SCHEMATIC.read_text())


def node(path, leaves):
    """A net written as in the schematic (xdut.x1.g6a) as the netlist names it."""
    return hierarchy.resolve(path, leaves)


def with_nets(text, instance, leaves):
    """Deck text with every net under instance written as the netlist names it."""
    return re.sub(rf"(?<![\w.@]){re.escape(instance)}(?:\.\w+)+",
                  lambda match: node(match.group(0).lower(), leaves), text, flags=re.I)


def _size(device, key):
    if key not in device.values:
        raise ValueError(f"{device.path} has no {key}")
    return spice_number(device.values[key])


def _count(device):
    return spice_number(device.values.get("m", "1"))


def _same(first, second):
    return abs(first - second) <= 0.01 * max(abs(first), abs(second))


def fingers(path, wanted, leaves):
    """The leaves that make up the device at path of the schematic leaves wanted."""
    device = hierarchy.find(path, wanted)
    nets = [node(net, leaves) for net in device.nets]
    if re.fullmatch(r"sg13_\w+_[np]mos", device.model):
        drain, gate, source, body = nets
        found = [leaf for leaf in leaves if leaf.model == device.model and len(leaf.nets) == 4
                 and leaf.nets[1] == gate and leaf.nets[3] == body
                 and {leaf.nets[0], leaf.nets[2]} == {drain, source}
                 and _same(_size(leaf, "l"), _size(device, "l"))]
        total = sum(_size(leaf, "w") * _count(leaf) for leaf in found)
        if not found or not _same(total, _size(device, "w") * _count(device)):
            raise ValueError(f"{path} ({device.model} on {' '.join(nets)}) has {total * 1e6:.4g} um of "
                             f"its {_size(device, 'w') * _count(device) * 1e6:.4g} um in the netlist")
    elif device.model == "cap_cmim":
        found = [leaf for leaf in leaves if leaf.model == device.model and set(leaf.nets[:2]) == set(nets[:2])
                 and _same(_size(leaf, "w"), _size(device, "w")) and _same(_size(leaf, "l"), _size(device, "l"))]
        if sum(_count(leaf) for leaf in found) != _count(device):
            raise ValueError(f"{path} (cap_cmim on {' '.join(nets[:2])}) is {len(found)} capacitors in the netlist")
    else:
        raise ValueError(f"{path} is a {device.model}, which is not found by its terminals")
    return found


def probe(leaf, quantity):
    """The ngspice vector of a kit MOS device's operating-point quantity."""
    if not re.fullmatch(r"sg13_\w+_[np]mos", leaf.model):
        raise ValueError(f"{leaf.path} is a {leaf.model}, not a kit MOS device")
    return f"@n.{leaf.path}.n{leaf.model}[{quantity}]"


# ---------------------------------------------------------------------------
# Core cut at nets
# ---------------------------------------------------------------------------

def _element(leaf, instance, nets):
    relative = leaf.path.removeprefix(instance + ".").split(".")
    name = "_".join([relative[-1], *relative[:-1]])
    values = dict(leaf.values)
    words = [name, *nets, values.pop("value") if name[0] != "x" else leaf.model]
    return " ".join(words + [f"{key}={value}" for key, value in values.items()])


def dummy(leaf):
    """A MOS device whose drain, gate and source are one net."""
    return bool(re.fullmatch(r"sg13_\w+_[np]mos", leaf.model)) and len(set(leaf.nets[:3])) == 1


def cut(instance, leaves, wanted, nets, subcell, name):
    """A flat subcircuit of the core in which the devices of subcell on each
    of nets hold a new port NET_core instead, and everything else keeps the
    net. Inner nets are written as the extraction writes them (x1_g6a).

    The devices that stay on a net must be those of the schematic's other
    subcells there, by model and number, besides the wiring and shorted
    dummies, which are loads on either side of the cut.
    """
    prefix = instance + "."
    moved = {}
    for net in nets:
        own = [device for device in wanted if net in device.nets]
        if not own:
            raise ValueError(f"no device of the schematic is on {net}")
        for device in own:
            if device.path.startswith(f"{prefix}{subcell}."):
                for leaf in fingers(device.path, wanted, leaves):
                    moved[leaf.path] = net
        staying = sorted(device.model for device in own if not device.path.startswith(f"{prefix}{subcell}."))
        left = sorted(leaf.model for leaf in leaves
                      if net in leaf.nets and leaf.path not in moved and leaf.model not in WIRING and not dummy(leaf))
        if left != staying:
            raise ValueError(f"{net} keeps {', '.join(left) or 'nothing'} outside {subcell}, "
                             f"where the schematic has {', '.join(staying) or 'nothing'}")

    def written(net, leaf):
        if net == moved.get(leaf.path):
            return f"{net}_core"
        if net in PORTS:
            return net
        if net == "0":
            return "0"
        if not net.startswith(prefix):
            raise ValueError(f"{leaf.path} is on {net}, outside the core")
        return net.removeprefix(prefix).replace(".", "_")

    lines = [_element(leaf, instance, [written(net, leaf) for net in leaf.nets]) for leaf in leaves]
    ports = " ".join([*PORTS, *(f"{net}_core" for net in nets)])
    return "\n".join([f".subckt {name} {ports}", *lines, f".ends {name}", ""])
