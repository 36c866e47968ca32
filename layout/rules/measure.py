#------------------------------------------------------------------------------
# measure.py  Own measures of latch-up tie distance and wide-metal space
#------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/rules/measure.py LAYOUT.gds CELL
# Prints one "name = number" line per figure and one line per violation,
# then "rules: clean" or "rules: N violations". Exit 0 when clean, 1 on a
# violation, 2 when the layout cannot be read or holds nothing to measure.

import math
import sys

import klayout.db as db

# SG13G2 GDS layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every part of an N+ area outside a well within this of a substrate tie
LU_B_UM = 20.0

# wide-line space: (layer, width above, run above, space)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"rules: cannot measure: {message}")
    sys.exit(2)


def region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius_dbu, sides=64):
    # inscribed polygon: every vertex on the circle, so the sum never reaches
    # beyond the radius and the tie distance is never overstated as met
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(db.Point(round(radius_dbu * math.cos(angle)),
                               round(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    print(f"lub_nplus_um2 = {nplus.area() * layout.dbu ** 2:.3f}")
    print(f"lub_ties = {ties.count()}")
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        reach = db.Region()
    else:
        reach = db.Region()
        shape = disk(LU_B_UM / layout.dbu)
        for tie in ties.each():
            reach.insert(tie.minkowski_sum(shape, False))
        reach.merge()
    far = nplus - reach
    count = 0
    for polygon in far.each():
        box = polygon.bbox()
        print(f"LU.b violation: N+ at ({box.left * layout.dbu:.2f}, "
              f"{box.bottom * layout.dbu:.2f}) to ({box.right * layout.dbu:.2f}, "
              f"{box.top * layout.dbu:.2f}) um is more than {LU_B_UM} um from a tie")
        count += 1
    return count


def wide_space(layout, cell):
    count = 0
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        # parts wider than the limit: an opening by just over half of it
        half = int(round(width / layout.dbu / 2)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(int(round(space / layout.dbu)), False,
                                  db.Metrics.Projection, None,
                                  int(round(run / layout.dbu)) + 1, None)
        probe = wide.sized(1)
        for pair in pairs.each():
            if not any(probe.interacting(db.Region(edge.bbox().enlarged(1, 1))).count()
                       for edge in (pair.first, pair.second)):
                continue
            box = pair.bbox()
            gap = pair.distance() * layout.dbu
            print(f"{name} wide space violation: {gap:.3f} um (at least {space} um "
                  f"beside lines wider than {width} um over a run above {run} um) at "
                  f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})")
            count += 1
    return count


def main(argv):
    if len(argv) != 3:
        fail("usage: measure.py LAYOUT.gds CELL")
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        fail(f"{argv[1]}: {error}")
    cell = layout.cell(argv[2])
    if cell is None:
        fail(f"no cell {argv[2]} in {argv[1]}")
    if region(layout, cell, ACTIV).is_empty():
        fail(f"cell {argv[2]} has no active area")

    lub = latchup(layout, cell)
    wide = wide_space(layout, cell)
    print(f"lub_violations = {lub}")
    print(f"wide_space_violations = {wide}")
    total = lub + wide
    if total:
        print(f"rules: {total} violations")
        return 1
    print("rules: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
