"""Adds the resistor marker layers that Magic leaves out of its GDS."""
import sys

import klayout.db as db

POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = round(GROW_UM / layout.dbu)
    body_layer = layout.find_layer(*POLYRES)
    added = 0
    # Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, by which the kit's
    # LVS tells rhigh from rppd. Both go in as the PolyRes body grown by 0.18 um.
    for cell in layout.each_cell():
        if body_layer is None or not cell.name.startswith(("rhigh", "rppd")):
            continue
        body = db.Region(cell.shapes(body_layer))
        if body.is_empty():
            continue
        # Closing the gaps between neighbouring bars avoids EXTB.b (0.31 um)
        close = round(0.2 / layout.dbu)
        marker = body.sized(grow + close).sized(-close).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(marker)
        if cell.name.startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(marker)
        added += 1
    if added == 0:
        sys.exit(f"{path}: no resistor body found")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
