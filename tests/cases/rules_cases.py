#------------------------------------------------------------------------------
# rules_cases.py  Clean and violating layouts for the own rule measures
#------------------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/rules_cases.py OUTDIR
# Writes one GDS a case, top cell "case"; figures in um.

import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2 = (8, 0), (10, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(layer[0], layer[1])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # LU.b: N+ 2 x 2 um beside a 1 x 1 um tie at the origin
    write(folder, "lub_near", tie(0, 0) + [(ACTIV, 15, 0, 17, 2)])
    write(folder, "lub_far", tie(0, 0) + [(ACTIV, 20, 0, 22, 2)])
    # diagonal: corner at 19.80 um and at 20.51 um from the tie's corner
    write(folder, "lub_diag_in", tie(0, 0) + [(ACTIV, 14, 14, 15, 15)])
    write(folder, "lub_diag_out", tie(0, 0) + [(ACTIV, 14.5, 14.5, 15.5, 15.5)])
    write(folder, "lub_in_well", tie(0, 0) + [(ACTIV, 30, 0, 32, 2), (NWELL, 29, -1, 33, 3)])
    write(folder, "lub_no_tie", [(ACTIV, 0, 0, 2, 2)])

    # Metal1: a 0.5 um line and a 0.2 um neighbour over a 3 um run
    base = tie(-30, 0) + [(ACTIV, -25, 0, -24, 1)]
    write(folder, "m1_wide_close", base + [(M1, 0, 0, 3, 0.5), (M1, 0, 0.70, 3, 0.90)])
    write(folder, "m1_wide_spaced", base + [(M1, 0, 0, 3, 0.5), (M1, 0, 0.73, 3, 0.93)])
    write(folder, "m1_narrow_close", base + [(M1, 0, 0, 3, 0.2), (M1, 0, 0.40, 3, 0.60)])
    write(folder, "m1_wide_short_run", base + [(M1, 0, 0, 3, 0.5), (M1, 0, 0.70, 0.8, 0.90)])

    # Metal2: 12 um wide lines over a 12 um run
    write(folder, "m2_huge_close", base + [(M2, 0, 0, 12, 12), (M2, 0, 12.5, 12, 24.5)])
    write(folder, "m2_huge_spaced", base + [(M2, 0, 0, 12, 12), (M2, 0, 12.65, 12, 24.65)])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rules_cases.py OUTDIR")
        sys.exit(2)
    main(sys.argv[1])
