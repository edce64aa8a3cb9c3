# Adds the layers that Magic's GDS leaves off its poly resistors: EXTBlock
# (111/0) on rhigh and rppd cells, and nSD (7/0) on rhigh cells. Python, because
# only the klayout module edits GDS here.
import re
import sys

import klayout.db as db

GROW_NM = 180

# A block script may put its own prefix before the generator's cell name
# (bias_rppd_PJ8G56_3).
RESISTOR_CELL = re.compile(r"^(?:\w+_)?(rhigh|rppd)_[A-Z0-9]+_\d+$")


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(5, 0)
    psd = layout.find_layer(14, 0)
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    counts = {"rhigh": 0, "rppd": 0}
    for cell in layout.each_cell():
        match = RESISTOR_CELL.match(cell.name)
        if not match:
            continue
        kind = match.group(1)
        if poly is None or psd is None:
            sys.exit(f"{path}: {cell.name} has no poly or pSD")
        body = db.Region(cell.shapes(poly)).merged()
        grow = int(round(GROW_NM / (layout.dbu * 1000)))
        cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
        # rppd is told from rhigh by the absence of nSD
        if kind == "rhigh":
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
        counts[kind] += 1
    layout.write(path)
    print(f"{path}: EXTBlock and nSD added to {counts['rhigh']} rhigh cells, EXTBlock to {counts['rppd']} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mark_resistors.py GDS")
    mark(sys.argv[1])
