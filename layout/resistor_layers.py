# ---------------------------------------------------------------------------
# resistor_layers.py  adds EXTBlock and nSD to Magic's poly resistors
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. Both
# take the outline of the resistor's pSD, which already encloses its poly by
# the 0.18 um that the rules ask of each.
ADDED = {"rhigh_": (EXTBLOCK, NSD), "rppd_": (EXTBLOCK,)}


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        for prefix, layers in ADDED.items():
            if cell.name.startswith(prefix):
                outline = db.Region(cell.shapes(psd))
                if outline.is_empty():
                    sys.exit(f"{cell.name} has no pSD to copy")
                for layer in layers:
                    cell.shapes(layout.layer(*layer)).insert(outline)
                marked += 1
    layout.write(target)
    print(f"{marked} resistor cells marked in {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
