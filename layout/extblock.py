"""Add the EXTBlock layer that Magic leaves out around each poly resistor of a GDS file."""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)

# Magic's own output rule grows the resistor and its heads by 0.18 um.
MARGIN_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        raise SystemExit(f"{source}: no poly resistor")
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        for resistor in (bodies + heads).merged().each():
            cell.shapes(extblock).insert(resistor.bbox().enlarged(margin, margin))
            count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py SOURCE_GDS TARGET_GDS")
    print(f"EXTBlock on {add_extblock(sys.argv[1], sys.argv[2])} resistor(s)")
