"""Add EXTBlock (111/0) over every rppd body in a GDS written by Magic, in place."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for at least 0.18 um around the poly, heads included
MARGIN_UM = 0.2


def main(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    for cell in layout.each_cell():
        markers = db.Region(cell.shapes(polyres))
        if markers.is_empty():
            continue
        bodies = db.Region(cell.shapes(gatpoly)).interacting(markers)
        cell.shapes(extblock).insert((bodies.sized(margin) + markers.sized(margin)).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
