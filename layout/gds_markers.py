"""Add the resistor markers that Magic leaves out of an IHP SG13G2 GDS, in place.

Usage: gds_markers.py FILE.gds
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def add_layer(layout, cell, spec, region):
    """Merge region into the cell's shapes on layer spec, so a second run adds nothing."""
    index = layout.layer(*spec)
    merged = (db.Region(cell.shapes(index)) + region).merged()
    cell.shapes(index).clear()
    cell.shapes(index).insert(merged)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    marked = 0

    # Magic names every generated resistor cell after its device, and draws pSD
    # exactly over the resistor's poly grown by 0.18 um, which is what the PCells
    # put under EXTBlock and, for rhigh, under nSD.
    for cell in layout.each_cell():
        name = cell.name.lower()
        if name.startswith("rhigh"):
            kinds = (EXTBLOCK, NSD)
        elif name.startswith("rppd"):
            kinds = (EXTBLOCK,)
        else:
            continue
        body = db.Region(cell.shapes(psd)).merged()
        if body.is_empty():
            continue
        for spec in kinds:
            add_layer(layout, cell, spec, body)
        marked += 1

    layout.write(path)
    print(f"gds_markers: {marked} resistor cells marked in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_markers.py FILE.gds")
    main(sys.argv[1])
