# Draws the small GDS cases of the kit rule checks into a folder.
# Python, because the klayout module is the only GDS writer on this machine.
import math
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


class Case:
    def __init__(self, skip=()):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        # one stack of every layer, far from the rest, so that no layer is missing;
        # its active area lies in the well, so it is neither N+ nor a tie
        for name in LAYERS:
            if name not in skip:
                self.box(name, -500, -500, -490, -490)

    def box(self, name, x0, y0, x1, y1):
        layer = self.layout.layer(*LAYERS[name])
        self.top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)
        self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.box("Cont", x0 + 0.1, y0 + 0.1, x0 + 0.26, y0 + 0.26)

    def nplus(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)

    def lines(self, name, width, space, run, length=None):
        # two parallel lines along y, the second beside the first over run
        length = length or run
        self.box(name, 0, 0, width, length)
        self.box(name, width + space, 0, width + space + width, run)

    def save(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def build(folder):
    os.makedirs(folder, exist_ok=True)

    # LU.b: far edge of the N+ area 19 and 21 um from the tie
    for name, far in (("lub_19", 19.0), ("lub_21", 21.0)):
        case = Case()
        case.tie(0, 0, 1, 1)
        case.nplus(1 + far - 1.5, 0, 1 + far, 1)
        case.save(folder, name)

    # LU.b: a small N+ area off the tie's corner, 19 and 21 um away on the diagonal
    for name, far in (("lub_corner_19", 19.0), ("lub_corner_21", 21.0)):
        case = Case()
        case.tie(0, 0, 1, 1)
        offset = far / math.sqrt(2)
        case.nplus(1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)
        case.save(folder, name)

    # LU.b: one area on each side of the tie, the far one drawn first and then last
    for name, order in (("lub_far_first", (18.0, 8.0)), ("lub_far_last", (8.0, 18.0))):
        case = Case()
        case.tie(0, 0, 1, 1)
        right, left = order
        case.nplus(1 + right - 1.0, 0, 1 + right, 1)
        case.nplus(-left, 0, -left + 1.0, 1)
        case.save(folder, name)

    # LU.b: an N+ area in a well needs no tie
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(40, 0, 42, 2)
    case.box("NWell", 39, -1, 43, 3)
    case.save(folder, "lub_in_well")

    # Metal2 lines of 0.5 um over 2 um
    for name, space in (("m2_0p25", 0.25), ("m2_0p23", 0.23)):
        case = Case()
        case.lines("Metal2", 0.5, space, 2.0)
        case.save(folder, name)

    # narrow Metal2 at 0.23 um, and wide Metal2 at 0.23 um over a run of 0.8 um
    case = Case()
    case.lines("Metal2", 0.3, 0.23, 2.0)
    case.save(folder, "m2_narrow_0p23")
    case = Case()
    case.lines("Metal2", 0.5, 0.23, 0.8, length=2.0)
    case.save(folder, "m2_short_run_0p23")

    # Metal1 lines of 0.4 um over 2 um
    for name, space in (("m1_0p23", 0.23), ("m1_0p21", 0.21)):
        case = Case()
        case.lines("Metal1", 0.4, space, 2.0)
        case.save(folder, name)

    # Metal3 line of 12 um beside another over 12 um
    for name, space in (("m3_0p65", 0.65), ("m3_0p55", 0.55)):
        case = Case()
        case.box("Metal3", 0, 0, 12, 12)
        case.box("Metal3", 12 + space, 0, 12 + space + 1, 12)
        case.save(folder, name)

    # TopMetal2 lines of 6 um over 60 um
    for name, space in (("tm2_5p5", 5.5), ("tm2_4p5", 4.5)):
        case = Case()
        case.lines("TopMetal2", 6.0, space, 60.0)
        case.save(folder, name)

    # no Metal3 at all, and a file that is no GDS
    case = Case(skip=("Metal3",))
    case.tie(0, 0, 1, 1)
    case.save(folder, "no_metal3")
    with open(os.path.join(folder, "garbled.gds"), "w") as garbled:
        garbled.write("this is not a GDS stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    build(sys.argv[1])
