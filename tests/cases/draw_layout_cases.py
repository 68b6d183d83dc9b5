#!/usr/bin/env python3
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
URPM = (79, 20)
PNP = (82, 44)

# pnp unit as the kit draws it, in um from the corner of its 6.70 um cell
PITCH = 6.44
SIZE = 6.70

# slot letters as in design/pnp_array.tcl, with c a dummy whose emitter tie is cut and . an empty slot
MAP = ["ddddd", "d222d", "d212d", "d222d", "ddddd"]

# guard rings 1 um outside their devices, 0.6 um wide
GAP = 1.0
WIDTH = 0.6

# resistor segments, vertical, in a row to the right of the array
ROW_X = 45.0
SEGMENT_STEP = 3.0
SEGMENT = (1.0, 12.0)
HEAD = 2.0
ROW = ["d", "r", "r", "r", "r", "d"]


def paint(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def frame(cell, layers, x0, y0, x1, y1, width, skip=()):
    sides = {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1),
        "right": (x1 - width, y0, x1, y1),
    }
    for name, side in sides.items():
        if name in skip:
            continue
        for layer in layers:
            paint(cell, layer, *side)
    return sides


def label(cell, layer, name, x0, y0, x1, y1):
    layout = cell.layout()
    text = db.DText(name, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2)))
    cell.shapes(layout.layer(layer[0], 5)).insert(text)
    cell.shapes(layout.layer(layer[0], 16)).insert(db.DBox(x0, y0, x1, y1))


def contact(cell, layers, x, y):
    for layer in layers:
        paint(cell, layer, x, y, x + 0.17, y + 0.17)


def unit(cell, x, y, role):
    paint(cell, PNP, x + 0.135, y + 0.135, x + 6.565, y + 6.565)
    paint(cell, NWELL, x + 0.765, y + 0.765, x + 5.935, y + 5.935)

    # emitter
    paint(cell, DIFF, x + 1.65, y + 1.65, x + 5.05, y + 5.05)
    paint(cell, LI1, x + 1.65, y + 1.65, x + 5.05, y + 5.05)
    contact(cell, (LICON, MCON), x + 3.0, y + 3.0)

    # base and collector rings, each under the metal1 frame
    frame(cell, (TAP, LI1), x + 0.945, y + 0.945, x + 5.755, y + 5.755, 0.36)
    frame(cell, (TAP, LI1), x + 0.13, y + 0.13, x + 6.57, y + 6.57, 0.495)
    frame(cell, (MET1,), x + 0.13, y + 0.13, x + 6.57, y + 6.57, 1.175)
    for cx in (0.3, 1.04, 5.49):
        contact(cell, (LICON, MCON), x + cx, y + 3.0)

    if role == "d":
        paint(cell, MET1, x + 1.2, y + 1.2, x + 5.5, y + 5.5)
    else:
        paint(cell, MET1, x + 1.825, y + 1.825, x + 4.875, y + 4.875)
    if role in "12":
        paint(cell, VIA, x + 3.0, y + 3.0, x + 3.2, y + 3.2)
        paint(cell, MET2, x + 1.825, y + 1.825, x + 4.875, y + 4.875)
    if role == "1":
        paint(cell, VIA2, x + 3.0, y + 3.0, x + 3.2, y + 3.2)


def ring(cell, x0, y0, x1, y1, case, kind):
    skip = ("left",) if case == f"{kind}_ring_side" else ()
    sides = frame(cell, (LI1, MET1), x0, y0, x1, y1, WIDTH, skip)
    for name, (a, b, c, d) in sides.items():
        if name in skip:
            continue
        contacts = (LICON,) if case == f"{kind}_ring_unjoined" else (LICON, MCON)
        for layer in contacts:
            paint(cell, layer, a + 0.165, b + 0.165, c - 0.165, d - 0.165)

    # the tap, cut one 5 nm grid step across the left or the right side
    for name, (a, b, c, d) in sides.items():
        if name in skip:
            continue
        if case == f"{kind}_ring_step" and name == ("left" if kind == "pnp" else "right"):
            cut = 20.0 if kind == "pnp" else 6.0
            paint(cell, TAP, a, b, c, cut)
            paint(cell, TAP, a, cut + 0.005, c, d)
        else:
            paint(cell, TAP, a, b, c, d)


def array(cell, case):
    slots = [list(line) for line in MAP]
    if case == "pnp_corner":
        slots[0][0] = "."
    if case == "pnp_edge":
        slots[2][4] = "."
    if case == "pnp_emitter_cut":
        slots[0][1] = "c"
    rows = len(slots)
    for row, line in enumerate(slots):
        for col, role in enumerate(line):
            if role != ".":
                unit(cell, col * PITCH, (rows - 1 - row) * PITCH, role)

    # q2 emitters joined on a metal2 square through their centres, q1 out on metal3
    centre = SIZE / 2
    low = PITCH + centre
    high = 3 * PITCH + centre
    frame(cell, (MET2,), low - 0.5, low - 0.5, high + 0.5, high + 0.5, 1.0)
    paint(cell, MET2, -3.0, 2 * PITCH + centre - 0.5, low, 2 * PITCH + centre + 0.5)
    middle = 2 * PITCH + centre
    extent = (rows - 1) * PITCH + SIZE
    paint(cell, MET3, middle - 0.5, middle - 0.5, middle + 0.5, extent + 3.0)

    # ring, and metal1 from the frames to the ring on every side
    outer = GAP + WIDTH
    ring(cell, -outer, -outer, extent + outer, extent + outer, case, "pnp")
    if case != "pnp_frame_unjoined":
        frame(cell, (MET1,), -outer, -outer, extent + outer, extent + outer, outer + 0.2)
    return extent


def row(cell, case):
    roles = list(ROW)
    if case == "res_left":
        roles[0] = "."
    if case == "res_right":
        roles[-1] = "."
    if case == "res_gap":
        roles[2] = "."
    width, length = SEGMENT
    ring_bottom = -GAP - WIDTH
    ring_top = length + GAP + WIDTH
    for index, role in enumerate(roles):
        if role == ".":
            continue
        x = ROW_X + index * SEGMENT_STEP
        paint(cell, POLY, x, 0, x + width, length)
        paint(cell, POLYRES, x, HEAD, x + width, length - HEAD)
        for y in (0, length - HEAD):
            paint(cell, LI1, x, y + 0.1, x + width, y + HEAD - 0.1)
            paint(cell, MET1, x, y + 0.1, x + width, y + HEAD - 0.1)
            contact(cell, (LICON,), x + 0.4, y + 0.5)
            contact(cell, (MCON,), x + 0.4, y + 1.2)
        if role == "d":
            if not (case == "res_head_cut" and index == 0):
                paint(cell, MET1, x, length - HEAD, x + width, ring_top)
            paint(cell, MET1, x, ring_bottom, x + width, HEAD)

    # series links of the active segments, top and bottom in turn
    active = [index for index, role in enumerate(roles) if role == "r"]
    for number, (first, second) in enumerate(zip(active, active[1:])):
        y = length - 1.0 if number % 2 == 0 else 1.0
        x0 = ROW_X + first * SEGMENT_STEP
        x1 = ROW_X + second * SEGMENT_STEP + width
        paint(cell, MET1, x0, y - 0.3, x1, y + 0.3)
    last = ROW_X + (len(ROW) - 1) * SEGMENT_STEP + width
    paint(cell, URPM, ROW_X - 0.2, -0.2, last + 0.2, length + 0.2)
    ring(cell, ROW_X - GAP - WIDTH, ring_bottom, last + GAP + WIDTH, ring_top, case, "res")


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    if case == "no_devices":
        ring(cell, 0, 0, 20, 20, case, "pnp")
        label(cell, MET1, "vss", 0, 9, WIDTH, 11)
        return layout

    extent = array(cell, case)
    row(cell, case)

    # one vss net over both rings
    paint(cell, MET1, extent + GAP, 5.0, ROW_X - GAP, 6.0)
    if case != "no_label":
        middle = extent / 2
        label(cell, MET1, "vss", -GAP - WIDTH, middle - 1.0, -GAP, middle + 1.0)
    return layout


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in arguments[1:]:
        draw(case).write(os.path.join(folder, case + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
