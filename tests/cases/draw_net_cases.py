#!/usr/bin/env python3
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET3 = (70, 20)


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


def paint(layout, cell, layer, shape):
    cell.shapes(layout.layer(*layer)).insert(shape)


def label(layout, cell, layer, name, x0, y0, x1, y1, pin=True):
    cell.shapes(layout.layer(layer[0], 5)).insert(db.DText(name, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))
    if pin:
        cell.shapes(layout.layer(layer[0], 16)).insert(box(x0, y0, x1, y1))


# a tap with its contact stack up to metal1
def tie(layout, cell, outline, contact):
    for layer in (TAP, LI1, MET1):
        paint(layout, cell, layer, outline)
    for layer in (LICON, MCON):
        paint(layout, cell, layer, contact)


def ring(layout, cell):
    scale = layout.dbu
    outer = db.Region(db.Box(0, 0, round(20 / scale), round(20 / scale)))
    hole = db.Region(db.Box(round(2 / scale), round(2 / scale), round(18 / scale), round(18 / scale)))
    tie(layout, cell, outer - hole, box(0.5, 0.5, 0.67, 0.67))


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    if case != "no_tap":
        ring(layout, cell)
        tie(layout, cell, box(8, 8, 12, 12), box(9, 9, 9.17, 9.17))
    else:
        paint(layout, cell, MET1, box(0, 8, 2, 12))
    if case in ("joined", "covered", "own_cover", "no_pin", "beside", "one_step_over", "ntap_joined",
                "ntap_unjoined", "no_ntap"):
        paint(layout, cell, MET1, box(11, 9.5, 19, 10.5))

    # an n-well with its tap, and the vdd pin beside it, joined to the tap in metal1 or not
    if case in ("ntap_joined", "ntap_unjoined", "no_ntap"):
        paint(layout, cell, NWELL, box(3, 13, 7, 17))
        if case != "no_ntap":
            tie(layout, cell, box(4, 14, 6, 16), box(4.9, 14.9, 5.07, 15.07))
        if case == "ntap_joined":
            paint(layout, cell, MET1, box(5.5, 14.8, 13, 15.2))
        paint(layout, cell, MET1, box(12.5, 14, 14.5, 16))
        label(layout, cell, MET1, "vdd", 12.5, 14, 14.5, 16)

    # the centre tap's metal1 reaches the ring only through a transistor's source and drain
    if case == "through_channel":
        paint(layout, cell, DIFF, box(13, 9, 16, 11))
        paint(layout, cell, POLY, box(14, 8.5, 15, 11.5))
        for x0, x1 in ((11, 13.9), (15.1, 19)):
            strip = box(max(x0, 13.1), 9.1, min(x1, 15.9), 10.9)
            paint(layout, cell, LI1, strip)
            contact = strip.center()
            cut = box(contact.x - 0.085, contact.y - 0.085, contact.x + 0.085, contact.y + 0.085)
            for layer in (LICON, MCON):
                paint(layout, cell, layer, cut)
            paint(layout, cell, MET1, box(x0, 9.5, x1, 10.5))
    # a label without a pin shape on the centre tap's metal, drawn ahead of the pin's
    if case == "island":
        label(layout, cell, MET1, "vss", 9.5, 9.5, 10.5, 10.5, pin=False)
    label(layout, cell, MET1, "vss", 0, 9, 2, 11, pin=(case != "no_pin"))
    if case == "covered":
        paint(layout, cell, MET3, box(0.5, 0, 1.5, 20))
        label(layout, cell, MET3, "e1", 0.5, 19, 1.5, 20)
    if case in ("beside", "one_step_over"):
        edge = 2.0 if case == "beside" else 1.995
        paint(layout, cell, MET3, box(edge, 0, edge + 1, 20))
        label(layout, cell, MET3, "e1", edge, 19, edge + 1, 20)
    if case == "own_cover":
        paint(layout, cell, VIA, box(0.5, 12, 0.7, 12.2))
        paint(layout, cell, MET2, box(0, 8, 2, 16))
    if case == "twice":
        label(layout, cell, MET1, "vss", 9.5, 9.5, 10.5, 10.5)
    return layout


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in arguments[1:]:
        draw(case).write(os.path.join(folder, case + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
