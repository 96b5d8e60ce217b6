"""Small layouts for the rule script's tests"""

import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y):
    """Draw a contacted p+ substrate tie of 1 um at (x, y)."""
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, layout, CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)


def nplus(cell, layout, x, y):
    """Draw a 2 um by 1 um N+ area at (x, y)."""
    box(cell, layout, ACTIV, x, y, x + 2, y + 1)


def tie_at(distance):
    """N+ whose far end lies distance um from a tie, in a straight line."""
    def draw(cell, layout):
        tie(cell, layout, 0, 0)
        nplus(cell, layout, distance - 1, 0)
    return draw


def no_tie(cell, layout):
    nplus(cell, layout, 0, 0)


def nplus_in_well(cell, layout):
    tie(cell, layout, 0, 0)
    box(cell, layout, NWELL, 40, -5, 60, 5)
    nplus(cell, layout, 45, 0)


def lines(layer, width, other_width, space, run):
    """A line of width beside a line of other_width, space apart over run um, beside a tied N+ area."""
    def draw(cell, layout):
        tie(cell, layout, -10, -10)
        nplus(cell, layout, -6, -10)
        box(cell, layout, layer, 0, 0, run, width)
        box(cell, layout, layer, 0, width + space, run, width + space + other_width)
    return draw


CASES = {
    "tie_17": tie_at(17),
    "tie_27": tie_at(27),
    "no_tie": no_tie,
    "nplus_in_well": nplus_in_well,
    "metal1_wide_close": lines(METAL1, 0.5, 0.16, 0.2, 5),
    "metal1_wide_clear": lines(METAL1, 0.5, 0.16, 0.25, 5),
    "metal1_short_run": lines(METAL1, 0.5, 0.16, 0.2, 0.8),
    "metal1_narrow_close": lines(METAL1, 0.2, 0.2, 0.2, 5),
    "metal3_ten_close": lines(METAL3, 12, 12, 0.5, 12),
    "metal3_ten_clear": lines(METAL3, 12, 12, 0.7, 12),
    "topmetal2_close": lines(TOPMETAL2, 6, 6, 4, 60),
    "topmetal2_short_run": lines(TOPMETAL2, 6, 6, 4, 40),
}


def main():
    name, path = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    CASES[name](cell, layout)
    layout.write(path)
    print(f"wrote {name} to {path}")


if __name__ == "__main__":
    main()
