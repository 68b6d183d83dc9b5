#!/usr/bin/env python3
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
MET1 = (68, 20)
MET2 = (69, 20)
MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)

# as Magic writes an instance's name
NAME_PROPERTY = 61


def paint(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def place(parent, child, x, y, name):
    instance = parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    if name is not None:
        instance.set_property(NAME_PROPERTY, name)


# a block 78 um by 41 um: a row of units under a metal2 line, beside a capacitor on metal3, capm and
# metal4. Two units are named, one carries an id as Magic makes one up and one carries none
def block(named):
    def draw(layout, cell):
        unit = layout.create_cell("nfet_unit")
        paint(unit, DIFF, 0, 0, 10, 6)
        paint(unit, POLY, 4, -1, 6, 7)
        paint(unit, MET1, 0, 0, 2, 6)
        names = ("pair_1", "pair_2") if named else ("nfet_unit_3", "nfet_unit_4")
        for x, name in zip((0, 14, 28, 42), names + ("nfet_unit_0", None)):
            place(cell, unit, x, 0, name)
        paint(cell, MET2, 0, 8, 78, 9)
        paint(cell, MET3, 40, 12, 78, 40)
        paint(cell, CAPM, 42, 14, 76, 38)
        paint(cell, MET4, 43, 15, 75, 37)
    return draw


# the picture's width is taken from the widest layer, whichever it is
def wide(low, high):
    def draw(layout, cell):
        paint(cell, low, 0, 0, 78, 2)
        paint(cell, high, 30, 0, 40, 40)
    return draw


CASES = {
    "whole": block(True),
    "unnamed": block(False),
    "wide_diffusion": wide(DIFF, MET4),
    "wide_metal4": wide(MET4, DIFF),
    "wide_in": lambda layout, cell: paint(cell, MET1, 0, 0, 78.0, 40),
    "wide_out": lambda layout, cell: paint(cell, MET1, 0, 0, 78.001, 40),
    "undrawn_layers": lambda layout, cell: paint(cell, NWELL, 0, 0, 78, 40),
}


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in arguments[1:]:
        layout = db.Layout()
        layout.dbu = 0.001
        CASES[case](layout, layout.create_cell("block"))
        layout.write(os.path.join(folder, case + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
