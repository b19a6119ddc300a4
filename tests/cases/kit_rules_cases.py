# Writes the known-answer layouts of layout/kit_rules.py: python3 tests/cases/kit_rules_cases.py FOLDER
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, left, bottom, contacted=True):
    """A 1 um ptap: Activ under pSD, with one contact."""
    box(cell, layout, ACTIV, left, bottom, left + 1, bottom + 1)
    box(cell, layout, PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
    if contacted:
        box(cell, layout, CONT, left + 0.41, bottom + 0.41, left + 0.59, bottom + 0.59)


def nplus(cell, layout, left, bottom, size=1.0):
    box(cell, layout, ACTIV, left, bottom, left + size, bottom + size)


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("kit_rules_case")
    draw(cell, layout)
    layout.write(os.path.join(folder, name + ".gds"))


def substrate_pair(cell, layout):
    tie(cell, layout, -100, -100)
    nplus(cell, layout, -98, -100)


def wide_pair(cell, layout, layer, width, run, space, x):
    """Two lines WIDTH wide and RUN long, SPACE apart, from x onwards."""
    box(cell, layout, layer, x, 0, x + width, run)
    box(cell, layout, layer, x + width + space, 0, x + 2 * width + space, run)


# LU.b: the farthest N+ point, from the tie's right edge at x = 0
CASES = {
    "lu_b_near": lambda c, l: (tie(c, l, -1, 0), nplus(c, l, 15, 0)),
    "lu_b_far": lambda c, l: (tie(c, l, -1, 0), nplus(c, l, 24, 0)),
    "lu_b_far_first": lambda c, l: (tie(c, l, -1, 0), nplus(c, l, 17, 0), nplus(c, l, 11, 0)),
    "lu_b_far_last": lambda c, l: (tie(c, l, -1, 0), nplus(c, l, 11, 0), nplus(c, l, 17, 0)),
    "lu_b_uncontacted": lambda c, l: (tie(c, l, -1, 0, contacted=False), nplus(c, l, 5, 0)),
    "lu_b_no_nplus": lambda c, l: tie(c, l, -1, 0),
}

# WIDE LINES, each case with a passing substrate pair
WIDE = {
    "metal2_wide_pass": lambda c, l: wide_pair(c, l, METAL2, 1.0, 5.0, 0.30, 0),
    "metal2_wide_fail": lambda c, l: wide_pair(c, l, METAL2, 1.0, 5.0, 0.20, 0),
    "metal2_wide_least_first": lambda c, l: (wide_pair(c, l, METAL2, 1.0, 5.0, 0.26, 0),
                                             wide_pair(c, l, METAL2, 1.0, 5.0, 0.30, 20)),
    "metal2_wide_least_last": lambda c, l: (wide_pair(c, l, METAL2, 1.0, 5.0, 0.30, 0),
                                            wide_pair(c, l, METAL2, 1.0, 5.0, 0.26, 20)),
    "metal2_narrow": lambda c, l: wide_pair(c, l, METAL2, 0.3, 5.0, 0.21, 0),
    "metal2_short_run": lambda c, l: wide_pair(c, l, METAL2, 1.0, 0.8, 0.20, 0),
    "metal2_very_wide": lambda c, l: wide_pair(c, l, METAL2, 12.0, 12.0, 0.5, 0),
    "metal1_wide_fail": lambda c, l: wide_pair(c, l, METAL1, 0.5, 5.0, 0.20, 0),
    "topmetal2_wide_pass": lambda c, l: wide_pair(c, l, TOPMETAL2, 6.0, 60.0, 5.5, 0),
    "topmetal2_wide_fail": lambda c, l: wide_pair(c, l, TOPMETAL2, 6.0, 60.0, 4.0, 0),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        write(folder, name, draw)
    for name, draw in WIDE.items():
        write(folder, name, lambda c, l, draw=draw: (substrate_pair(c, l), draw(c, l)))
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58not a stream file")


if __name__ == "__main__":
    main(sys.argv[1])
