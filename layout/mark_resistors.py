# Adds the EXTBlock (111/0) and nSD (7/0) layers that Magic's GDS leaves off
# its rhigh cells. Python, because only the klayout module edits GDS here.
import sys

import klayout.db as db

GROW_NM = 180


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(5, 0)
    psd = layout.find_layer(14, 0)
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh_")]
    for cell in cells:
        if poly is None or psd is None:
            sys.exit(f"{path}: {cell.name} has no poly or pSD")
        body = db.Region(cell.shapes(poly)).merged()
        grow = int(round(GROW_NM / (layout.dbu * 1000)))
        cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)
    print(f"{path}: EXTBlock and nSD added to {len(cells)} rhigh cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mark_resistors.py GDS")
    mark(sys.argv[1])
