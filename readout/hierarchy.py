# ---------------------------------------------------------------------------
# hierarchy.py  nets and devices of a flattened SPICE hierarchy
# ---------------------------------------------------------------------------
"""Instances of a SPICE netlist, named as ngspice names them when flat.

Every function raises ValueError on a netlist that it cannot read, or on a
name that the hierarchy does not hold.
"""

import re
from dataclasses import dataclass


@dataclass
class Device:
    path: str        # ngspice name, e.g. xdut.xamp.x1.xm2a
    model: str       # subcircuit or model that it instantiates
    nets: tuple      # its terminals as flat node names
    values: dict     # its name=value parameters, lower case


def _lines(text):
    """Logical lines, continuations joined, comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def subcircuits(*texts):
    """{name: (ports, [instance lines])} of every .subckt in the texts.

    A subcircuit defined twice keeps its first definition, as ngspice does.
    """
    found = {}
    for text in texts:
        current = None
        for line in _lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"nested .subckt {words[1]}")
                if len(words) < 2:
                    raise ValueError("a .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None and not words[0].startswith("."):
                current[2].append(line)
        if current is not None:
            raise ValueError(f".subckt {current[0]} has no .ends")
    return found


def _split(line):
    words = line.split()
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain, values


def devices(top_lines, library):
    """Every leaf instance under the top-level X lines, with flat node names.

    library is what subcircuits returns. An instance of a subcircuit in the
    library is expanded; anything else (a kit device, or an R, C or L line)
    is a leaf. Ground is 0.
    """
    found = []

    def flat(net, mapping, prefix):
        if net in mapping:
            return mapping[net]
        if net in ("0", "gnd"):
            return "0"
        return prefix + net

    def expand(line, mapping, prefix):
        name, plain, values = _split(line)
        path = prefix + name
        if not name.startswith("x"):
            if len(plain) < 3:
                raise ValueError(f"cannot read element {line!r}")
            nets = tuple(flat(net, mapping, prefix) for net in plain[:2])
            found.append(Device(path, name[0], nets, {"value": plain[2], **values}))
            return
        if len(plain) < 2:
            raise ValueError(f"cannot read instance {line!r}")
        model = plain[-1]
        nets = [flat(net, mapping, prefix) for net in plain[:-1]]
        if model not in library:
            found.append(Device(path, model, tuple(nets), values))
            return
        ports, body = library[model]
        if len(ports) != len(nets):
            raise ValueError(f"{path} gives {len(nets)} nets to {model}, which has {len(ports)}")
        inner = dict(zip(ports, nets))
        for child in body:
            expand(child, inner, path + ".")

    for line in _lines("\n".join(top_lines)):
        if line.startswith("x"):
            expand(line, {}, "")
    return found


def capacitors_at(node, leaves, kinds=("cap_cmim", "cparasitic", "c")):
    """[(value parameters, other node)] of every capacitor with a terminal on node."""
    found = []
    for device in leaves:
        if device.model in kinds and len(device.nets) >= 2 and node in device.nets[:2]:
            other = device.nets[1] if device.nets[0] == node else device.nets[0]
            found.append((device, other))
    return found


def resolve(node, leaves):
    """node as the netlist names it: a node inside a flattened subcircuit of
    an extracted netlist is written with an underscore (xamp.x1_g6a for
    xamp.x1.g6a)."""
    nets = {net for device in leaves for net in device.nets}
    if node in nets:
        return node
    parent, _, leaf = node.rpartition(".")
    grand, _, child = parent.rpartition(".")
    flattened = f"{grand}.{child}_{leaf}" if grand else f"{child}_{leaf}"
    if child and flattened in nets:
        return flattened
    raise ValueError(f"no node {node} in the netlist")


def spice_number(text):
    """A plain SPICE value, as an extracted netlist writes it (4.4e-17, 12f)."""
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", text.lower())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(found.group(1)) * scale[found.group(2)]
