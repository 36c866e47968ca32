#------------------------------------------------------------------------------
# resmark.py  Marker layers Magic leaves out of poly resistors
#------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/resmark.py LAYOUT.gds
# Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without
# nSD (7/0); the kit's extraction sees no resistor without them. Both are
# drawn over each resistor's pSD, as the kit's own generators draw them.
# The rhigh areas come from LAYOUT.gds.rhigh (one box a line, in um), which
# the layout script writes: in Magic's GDS an rhigh looks like an rppd.

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.3


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    try:
        with open(path + ".rhigh") as handle:
            boxes = [list(map(float, line.split())) for line in handle if line.strip()]
    except OSError as error:
        print(f"resmark: {error}")
        return 1
    if any(len(box) != 4 for box in boxes):
        print(f"resmark: {path}.rhigh: a line is not one box")
        return 1

    def merged(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    psd = merged(PSD).interacting(merged(POLYRES))
    if psd.is_empty():
        print(f"resmark: no resistor in {path}")
        return 1
    top.shapes(layout.layer(*EXTBLOCK)).insert(psd)

    high = db.Region()
    for x0, y0, x1, y1 in boxes:
        high.insert(db.DBox(x0, y0, x1, y1).enlarged(GROW_UM, GROW_UM).to_itype(layout.dbu))
    nsd = psd & high
    if boxes and nsd.is_empty():
        print("resmark: an rhigh area holds no resistor")
        return 1
    top.shapes(layout.layer(*NSD)).insert(nsd)
    layout.write(path)
    print(f"resmark: EXTBlock over {psd.count()} resistor areas, nSD over {len(boxes)} rhigh")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: resmark.py LAYOUT.gds")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
