# Measures LU.b and the wide-metal spacing rules of SG13G2 on a drawn GDS.
# Python, because the klayout module is the only GDS reader on this machine.
import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_UM = 20.0
DISK_POINTS = 128

# name, layer, width above, parallel run above, least space (um)
SPACING = [
    ("m1_wide", "Metal1", 0.3, 1.0, 0.22),
    ("m2_wide", "Metal2", 0.39, 1.0, 0.24),
    ("m3_wide", "Metal3", 0.39, 1.0, 0.24),
    ("m4_wide", "Metal4", 0.39, 1.0, 0.24),
    ("m5_wide", "Metal5", 0.39, 1.0, 0.24),
    ("m1_very_wide", "Metal1", 10.0, 10.0, 0.6),
    ("m2_very_wide", "Metal2", 10.0, 10.0, 0.6),
    ("m3_very_wide", "Metal3", 10.0, 10.0, 0.6),
    ("m4_very_wide", "Metal4", 10.0, 10.0, 0.6),
    ("m5_very_wide", "Metal5", 10.0, 10.0, 0.6),
    ("tm2_wide", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is not readable GDS: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def regions(layout, top, unused):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        present = index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty()
        if name in unused:
            if present:
                raise RuleError(f"{name} ({layer}/{datatype}) is drawn but was declared unused")
            # a block without PMOS (the sampler) draws no NWell, and has no N+ inside one
            found[name] = db.Region()
            continue
        if not present:
            raise RuleError(f"layer {name} ({layer}/{datatype}) is missing")
        found[name] = db.Region(top.begin_shapes_rec(index)).merged()
    return found


def microns(layout, value):
    return int(round(value / layout.dbu))


def reach(layout, ties, distance_um):
    """Everything within distance_um of a tie. The disk is a polygon inside the
    true circle, so the reach is never overstated (by at most 0.03 %); plain
    sizing would square the corners and pass points 41 % too far away."""
    radius = microns(layout, distance_um)
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])
    return ties.minkowski_sum(disk)


def latchup(layout, layers):
    """Worst distance from any part of an N+ area outside a well to a substrate tie."""
    active, implant, well, contact = (layers[name] for name in ("Activ", "pSD", "NWell", "Cont"))
    nplus = (active - implant) - well
    ties = ((active & implant) - well).interacting(contact)
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return float("inf"), nplus.count()

    def covered(distance_um):
        return (nplus - reach(layout, ties, distance_um)).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e4:
            return float("inf"), nplus.count()
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    outside = nplus - reach(layout, ties, LATCHUP_UM)
    return high, nplus.interacting(outside).count()


def wide_spacing(layout, metal, width, run, space):
    """Edge pairs closer than space beside a line wider than width, over a parallel run above run."""
    half = microns(layout, width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.space_check(microns(layout, space), False, db.Region.Projection, None,
                              microns(layout, run) + 1, None)
    edges_of_wide = wide.edges()
    count = 0
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not sides.interacting(edges_of_wide).is_empty() or not sides.interacting(wide).is_empty():
            count += 1
    return count


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--unused", action="append", default=[], choices=sorted(LAYERS),
                        help="a layer the design does not draw")
    options = parser.parse_args(argv)
    try:
        layout, top = load(options.gds, options.cell)
        layers = regions(layout, top, options.unused)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    worst, latchup_count = latchup(layout, layers)
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"lu_b_violations = {latchup_count}")
    spacing_count = 0
    for name, layer, width, run, space in SPACING:
        if layer in options.unused:
            print(f"{name}_checked = 0")
            continue
        count = wide_spacing(layout, layers[layer], width, run, space)
        print(f"{name}_violations = {count}")
        spacing_count += count
    print(f"wide_space_violations = {spacing_count}")
    return 1 if latchup_count or spacing_count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
