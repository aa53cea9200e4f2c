#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py  substrate tie distance and wide-metal spacing of a GDS
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"

# LU.b, SG13G2 Layout Rules section 7.2.2
TIE_LIMIT_UM = 20.0
CIRCLE_SIDES = 256

# ---------------------------------------------------------------------------
# Wide-line rules, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
# ---------------------------------------------------------------------------
# layer        width_um  run_um  space_um
WIDE_RULES = [
    ("Metal1",     0.30,    1.0,    0.22),
    ("Metal1",    10.00,   10.0,    0.60),
    ("Metal2",     0.39,    1.0,    0.24),
    ("Metal2",    10.00,   10.0,    0.60),
    ("Metal3",     0.39,    1.0,    0.24),
    ("Metal3",    10.00,   10.0,    0.60),
    ("Metal4",     0.39,    1.0,    0.24),
    ("Metal4",    10.00,   10.0,    0.60),
    ("Metal5",     0.39,    1.0,    0.24),
    ("Metal5",    10.00,   10.0,    0.60),
    ("TopMetal2",  5.00,   50.0,    5.00),
]

# Least space beside a wide line is looked for out to this distance
SEARCH_UM = {"TopMetal2": 20.0}
SEARCH_DEFAULT_UM = 5.0

FRONT_LAYERS = ["Activ", "GatPoly", "Cont", "NWell", "pSD", "Metal1"]


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit layer map
# ---------------------------------------------------------------------------

def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return Path(root) / KIT / LAYER_MAP


def read_layer_map(path):
    """Return {"Activ.drawing": (1, 0), ...} from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layer map not found: {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} is not readable: {error}") from None

    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        numbers = source.split("@")[0].strip().split("/")
        try:
            layers[name.strip()] = (int(numbers[0]), int(numbers[1]))
        except (IndexError, ValueError):
            continue
    return layers


def needed_layers(layer_map):
    names = [f"{layer}.drawing" for layer in FRONT_LAYERS]
    names += ["nSD.block"]
    names += sorted({f"{rule[0]}.drawing" for rule in WIDE_RULES})
    missing = [name for name in names if name not in layer_map]
    if missing:
        raise RuleError("layer map lacks " + ", ".join(missing))
    return {name: layer_map[name] for name in names}


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layout not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"layout {path} is not readable: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"layout {path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"layout {path} needs --top, its top cells are: {names}")
        top = tops[0]
    return layout, top


def check_netlist(path, top):
    """Fail unless the netlist defines the top cell, so both views are of one circuit."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"netlist not found: {path}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"),
                       re.IGNORECASE | re.MULTILINE)
    if top.name.lower() not in (name.lower() for name in names):
        raise RuleError(f"netlist {path} does not define {top.name}")


def flat_region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ---------------------------------------------------------------------------
# LU.b, N+ active to substrate tie
# ---------------------------------------------------------------------------

def circle(radius):
    """Polygon inscribed in a circle, so a dilation by it never reaches too far."""
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def dilated(region, radius):
    return region.minkowski_sum(circle(radius)).merged()


def latchup(layers, layout, top):
    def get(name):
        return flat_region(layout, top, layers[name])

    active = get("Activ.drawing")
    nwell = get("NWell.drawing")
    psd = get("pSD.drawing")
    nsd_block = get("nSD.block")
    contact = get("Cont.drawing")
    metal1 = get("Metal1.drawing")
    poly = get("GatPoly.drawing")

    # N+ and P+ active on the substrate
    # Unimplanted Activ is N+ unless pSD or the nSD block covers it (section 5.11).
    nplus = active - psd - nsd_block - nwell
    pplus = (active & psd) - nwell

    # Ties
    tie_contacts = contact.inside(pplus - poly).inside(metal1)
    ties = pplus.interacting(tie_contacts)

    dbu = layout.dbu
    figures = {"lub_nplus_shapes": nplus.count(), "lub_ties": ties.count()}
    if nplus.is_empty():
        figures.update(lub_max_um=0.0, lub_violations=0)
        return figures
    if ties.is_empty():
        figures.update(lub_max_um=math.inf, lub_violations=nplus.count())
        return figures

    limit = round(TIE_LIMIT_UM / dbu)
    outside = nplus - dilated(ties, limit)
    figures["lub_violations"] = nplus.interacting(outside).count()

    # Bisection on the covering radius, in database units
    span = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(span.width(), span.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - dilated(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    figures["lub_max_um"] = high * dbu
    return figures


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def wide_part(metal, width):
    """Parts of metal strictly wider than width (an opening by width / 2)."""
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def facing_pairs(metal, wide, space, run):
    """Edge pairs closer than space between a wide line and any metal, over a run above run.

    Shielding is off because every edge of the wide part lies on an edge of
    the metal itself, which would otherwise hide the neighbour behind it.
    """
    return metal.separation_check(
        wide, space, False, db.Region.Projection, None, run + 1, None, False)


def wide_spacing(layers, layout, top):
    dbu = layout.dbu

    def units(value):
        return round(value / dbu)

    figures = {}
    total = 0
    for layer in dict.fromkeys(rule[0] for rule in WIDE_RULES):
        key = layer.lower()
        metal = flat_region(layout, top, layers[f"{layer}.drawing"])
        rules = [rule for rule in WIDE_RULES if rule[0] == layer]

        markers = db.Region()
        for _, width, run, space in rules:
            wide = wide_part(metal, units(width))
            markers += facing_pairs(metal, wide, units(space), units(run)).polygons()
        markers.merge()

        # Least space beside the narrowest wide rule
        _, width, run, _ = min(rules, key=lambda rule: rule[1])
        wide = wide_part(metal, units(width))
        search = units(SEARCH_UM.get(layer, SEARCH_DEFAULT_UM))
        nearby = facing_pairs(metal, wide, search, units(run))

        figures[f"{key}_wide_lines"] = wide.count()
        figures[f"{key}_wide_violations"] = markers.count()
        if not nearby.is_empty():
            least = min(pair.distance() for pair in nearby.each())
            figures[f"{key}_wide_space_um"] = least * dbu
        total += markers.count()

    figures["wide_space_violations"] = total
    return figures


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def coverage(path, top):
    searched = ", ".join(f"{SEARCH_UM.get(layer, SEARCH_DEFAULT_UM):g} um on {layer}"
                         for layer in dict.fromkeys(rule[0] for rule in WIDE_RULES))
    return [
        f"layout {path}, top cell {top.name}",
        "LU.b covers N+ active outside NWell against P+ active outside NWell "
        "that holds a contact under Metal1. The tie's net is not traced.",
        "Wide-line spacing covers the drawing layers of Metal1 to Metal5 and "
        "TopMetal2. TopMetal1 is not covered because the layout rules give it "
        "no wide-line space (section 5.22). TopMetal2 is checked inside IND too.",
        "Wells over nBuLay are not told apart from the substrate. Where N+ active "
        "has no tie at all, lub_max_um is printed as inf.",
        f"The least space beside a wide line is searched up to {searched}, "
        "and is not printed where no line lies that near.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="top cell, where the file has several")
    parser.add_argument("--layer-map", help="KLayout layer properties (default: the kit's)")
    parser.add_argument("--netlist", help="SPICE netlist that must define the top cell")
    arguments = parser.parse_args(argv)

    try:
        layer_map = Path(arguments.layer_map) if arguments.layer_map else default_layer_map()
        layers = needed_layers(read_layer_map(layer_map))
        layout, top = read_layout(arguments.layout, arguments.top)
        if arguments.netlist:
            check_netlist(arguments.netlist, top)
        figures = latchup(layers, layout, top)
        figures.update(wide_spacing(layers, layout, top))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    for line in coverage(arguments.layout, top):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {round(value, 6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
