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

# pnp unit in um from the corner of its cell, stepped as the kit's array. The marker and the collector
# ring stop 0.07 um short of the cell's shared edge, so that a unit moved by up to 0.14 um stays apart
PITCH = 6.44
SIZE = 6.70
MARKER = (0.2, 6.5)
EMITTER = (1.65, 5.05)

# slot letters as in design/pnp_array.tcl, with c a dummy whose emitter tie is cut, v a Q2 unit
# without its via2, s a dummy with a smaller emitter and . an empty slot
MAP = ["ddddd", "d222d", "d212d", "d222d", "ddddd"]

# guard rings, the gap from the devices and the width of each side, no two sides alike
PNP_RING = {"left": (1.0, 0.6), "bottom": (1.1, 0.7), "right": (1.2, 0.8), "top": (1.3, 0.9)}
ROW_RING = {"left": (1.0, 0.6), "bottom": (4.3, 0.8), "right": (1.1, 0.7), "top": (4.4, 0.9)}

# contact rows along each ring side
CUT = 0.17
CUT_PITCH = 0.34

# resistor segments, vertical, in a row to the right of the array: R2a from vref to va, R2b from
# vref to vb and R1 from vb to ve2, each of two segments
ROW_X = 45.0
STEP = 3.0
SEGMENT = (1.0, 12.0)
HEAD = 2.0
ROW = ["d", "a1", "b1", "r1", "r2", "b2", "a2", "d"]
HEADS = {
    "a1": ("vref", "am"),
    "a2": ("va", "am"),
    "b1": ("vref", "bm"),
    "b2": ("vb", "bm"),
    "r1": ("vb", "rm"),
    "r2": ("ve2", "rm"),
}
PINS = ("vref", "va", "vb", "ve2")
TRACK_WIDTH = 0.5

# cases that move one piece of the row, in um along the row
MOVES = {
    "res_centroid_in": {6: 0.10},
    "res_centroid_out": {6: 0.11},
    "res_break_in": {index: 9.0 for index in range(4, 8)},
    "res_break_out": {index: 9.005 for index in range(4, 8)},
    "res_spacing_in": {index: 1.5 for index in range(4, 8)},
    "res_spacing_out": {index: 1.505 for index in range(4, 8)},
}

# cases that change the left dummy's width and length
DUMMIES = {
    "res_dummy_short": (1.0, 6.0),
    "res_dummy_narrow": (0.5, 12.0),
    "res_dummy_long_in": (1.0, 12.01),
    "res_dummy_long_out": (1.0, 12.015),
    "res_dummy_wide_in": (1.01, 12.0),
    "res_dummy_wide_out": (1.015, 12.0),
}

# cases that move pnp units, in um along x
SHIFTS = {
    "pnp_q1_offset_in": {(2, 2): 0.05},
    "pnp_q1_offset_out": {(2, 2): 0.055},
    "pnp_q2_offset_in": {(1, 2): 0.1, (1, 3): 0.1, (2, 3): 0.1, (3, 3): 0.1},
    "pnp_q2_offset_out": {(1, 2): 0.11, (1, 3): 0.11, (2, 3): 0.11, (3, 3): 0.11},
}

# cases that change a dummy's emitter, in um on each edge
EMITTERS = {
    "pnp_dummy_small": -0.5,
    "pnp_dummy_size_in": 0.005,
    "pnp_dummy_size_out": 0.0075,
}


def paint(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def frame(cell, layers, x0, y0, x1, y1, width):
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for side in sides:
        for layer in layers:
            paint(cell, layer, *side)


def label(cell, layer, name, x0, y0, x1, y1, pin=True):
    layout = cell.layout()
    text = db.DText(name, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2)))
    cell.shapes(layout.layer(layer[0], 5)).insert(text)
    if pin:
        cell.shapes(layout.layer(layer[0], 16)).insert(db.DBox(x0, y0, x1, y1))


def contact(cell, layers, x, y):
    for layer in layers:
        paint(cell, layer, x, y, x + 0.17, y + 0.17)


def unit(cell, x, y, role, grow=0.0):
    paint(cell, PNP, x + MARKER[0], y + MARKER[0], x + MARKER[1], y + MARKER[1])
    paint(cell, NWELL, x + 0.765, y + 0.765, x + 5.935, y + 5.935)

    # emitter
    low = EMITTER[0] - grow
    high = EMITTER[1] + grow
    paint(cell, DIFF, x + low, y + low, x + high, y + high)
    paint(cell, LI1, x + low, y + low, x + high, y + high)
    contact(cell, (LICON, MCON), x + 3.0, y + 3.0)

    # base and collector rings, under a metal1 frame that meets the next unit's
    frame(cell, (TAP, LI1), x + 0.945, y + 0.945, x + 5.755, y + 5.755, 0.36)
    frame(cell, (TAP, LI1), x + MARKER[0], y + MARKER[0], x + MARKER[1], y + MARKER[1], 0.43)
    frame(cell, (MET1,), x + 0.13, y + 0.13, x + 6.57, y + 6.57, 1.175)
    for cx in (0.3, 1.04, 5.49):
        contact(cell, (LICON, MCON), x + cx, y + 3.0)

    if role in "ds":
        paint(cell, MET1, x + 1.2, y + 1.2, x + 5.5, y + 5.5)
        return
    paint(cell, MET1, x + 1.825, y + 1.825, x + 4.875, y + 4.875)
    if role in "12v":
        paint(cell, VIA, x + 3.0, y + 3.0, x + 3.2, y + 3.2)
        paint(cell, MET2, x + 1.825, y + 1.825, x + 4.875, y + 4.875)
        paint(cell, MET3, x + 1.95, y + 1.95, x + 2.45, y + 2.45)
    if role in "12":
        paint(cell, VIA2, x + 2.1, y + 2.1, x + 2.3, y + 2.3)


# a row of square cuts along a box, with a stretch of a given length left free from a given place
def cut_row(cell, layer, box, along_x, free=None):
    x0, y0, x1, y1 = box
    start, end = (x0, x1) if along_x else (y0, y1)
    across = ((y0 + y1) if along_x else (x0 + x1)) / 2 - CUT / 2
    places = []
    position = start + 0.1
    while position + CUT <= end - 0.1:
        places.append(position)
        position += CUT_PITCH
    if free is not None:
        at, length = free
        places = [place for place in places if place + CUT < at - CUT or place > at + length + CUT]
        places += [at - CUT, at + length]
    for place in places:
        if along_x:
            paint(cell, layer, place, across, place + CUT, across + CUT)
        else:
            paint(cell, layer, across, place, across + CUT, place + CUT)


def ring_sides(inner, spec):
    x0, y0, x1, y1 = inner
    left, bottom, right, top = (spec[side][1] for side in ("left", "bottom", "right", "top"))
    outer = (x0 - left, y0 - bottom, x1 + right, y1 + top)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], y0),
        "top": (outer[0], y1, outer[2], outer[3]),
        "left": (outer[0], outer[1], x0, outer[3]),
        "right": (x1, outer[1], outer[2], outer[3]),
    }
    return outer, sides


# a guard ring on tap, li1 and metal1 with licon and mcon rows, changed on one side as the case says
def ring(cell, inner, spec, case, kind):
    outer, sides = ring_sides(inner, spec)
    if case in ("res_reach_in", "res_reach_out") and kind == "res":
        reach = 6.0 if case == "res_reach_in" else 6.005
        sides["bottom"] = (outer[0], outer[1], inner[2], inner[1])
        sides["top"] = (outer[0], inner[3], inner[2], outer[3])
        x = inner[2] - spec["right"][0] + reach
        sides["right"] = (x, outer[1], x + spec["right"][1], outer[3])
    for name, box in sides.items():
        this = f"{kind}_{name}"
        if case == "pnp_ring_side" and this == "pnp_left":
            continue
        layers = [TAP]
        if (case, this) not in (("pnp_ring_bare", "pnp_right"), ("res_ring_bare", "res_top")):
            layers += [LI1, MET1]
        cuts = [LICON, MCON] if len(layers) > 1 else []
        if case == "pnp_ring_unjoined" and kind == "pnp":
            cuts = [LICON]
        if case == "res_ring_no_contacts" and this == "res_left":
            cuts = []
        if case == "pnp_ring_no_mcon" and this == "pnp_bottom":
            cuts = [LICON]

        for layer in layers:
            x0, y0, x1, y1 = box
            if layer == TAP and case == f"{kind}_ring_step" and this in ("pnp_left", "res_right"):
                cut = 20.0 if kind == "pnp" else 6.0
                paint(cell, layer, x0, y0, x1, cut)
                paint(cell, layer, x0, cut + 0.005, x1, y1)
            elif layer == MET1 and case in ("res_ring_metal_cut", "res_ring_metal_step") and this == "res_right":
                length = 1.0 if case == "res_ring_metal_cut" else 0.005
                paint(cell, layer, x0, y0, x1, 6.0)
                paint(cell, layer, x0, 6.0 + length, x1, y1)
            elif layer == MET1 and case == "res_ring_notch" and this == "res_right":
                paint(cell, layer, x0, y0, x1, 6.0)
                paint(cell, layer, (x0 + x1) / 2, 6.0, x1, 7.0)
                paint(cell, layer, x0, 7.0, x1, y1)
            else:
                paint(cell, layer, *box)
        for layer in cuts:
            free = None
            if case in ("res_ring_contacts_in", "res_ring_contacts_out") and this == "res_top" and layer == LICON:
                free = (55.0, 1.0 if case == "res_ring_contacts_in" else 1.005)
            if layer == MCON and case in ("res_ring_metal_cut", "res_ring_metal_step") and this == "res_right":
                free = (5.8, 1.4 if case == "res_ring_metal_cut" else 0.405)
            cut_row(cell, layer, box, name in ("bottom", "top"), free)
    return outer, sides


def array(cell, case):
    slots = [list(line) for line in MAP]
    if case == "pnp_corner":
        slots[0][0] = "."
    if case == "pnp_edge":
        slots[2][4] = "."
    if case == "pnp_emitter_cut":
        slots[0][1] = "c"
    if case == "pnp_via2_missing":
        slots[1][1] = "v"
    if case in EMITTERS:
        slots[0][1] = "s"
    if case == "pnp_q1_swapped":
        slots[1][2], slots[2][2] = "1", "2"
    shifts = SHIFTS.get(case, {})
    rows = len(slots)

    def origin(row, col):
        return col * PITCH + shifts.get((row, col), 0.0), (rows - 1 - row) * PITCH

    for row, line in enumerate(slots):
        for col, role in enumerate(line):
            if role != ".":
                unit(cell, *origin(row, col), role, EMITTERS.get(case, 0.0) if role == "s" else 0.0)

    # q2 emitters joined on metal2 between neighbours, q1 out on a metal3 column
    extent = (rows - 1) * PITCH + SIZE
    outer, _ = ring(cell, (-PNP_RING["left"][0], -PNP_RING["bottom"][0], extent + PNP_RING["right"][0],
                           extent + PNP_RING["top"][0]), PNP_RING, case, "pnp")
    for row, line in enumerate(slots):
        for col, role in enumerate(line):
            x, y = origin(row, col)
            if role in "2v":
                for dr, dc in ((0, 1), (1, 0)):
                    if row + dr < rows and col + dc < len(line) and slots[row + dr][col + dc] in "2v":
                        x1, y1 = origin(row + dr, col + dc)
                        paint(cell, MET2, min(x, x1) + 2.85, min(y, y1) + 2.85, max(x, x1) + 3.85, max(y, y1) + 3.85)
            if role == "1":
                paint(cell, MET3, x + 1.95, y + 1.95, x + 3.85, y + 2.45)
                paint(cell, MET3, x + 2.85, y + 1.95, x + 3.85, outer[3] + 2.0)
                if case != "no_emitter_pin":
                    label(cell, MET3, "e1", x + 2.85, outer[3] + 1.0, x + 3.85, outer[3] + 2.0)
    x, y = origin(2, 1)
    paint(cell, MET3, outer[0] - 3.0, y + 1.95, x + 2.45, y + 2.45)
    label(cell, MET3, "e2", outer[0] - 3.0, y + 1.95, outer[0] - 2.0, y + 2.45)

    # metal1 from the frames to the ring on every side
    if case != "pnp_frame_unjoined":
        paint(cell, MET1, outer[0], outer[1], 0.2, outer[3])
        paint(cell, MET1, extent - 0.2, outer[1], outer[2], outer[3])
        paint(cell, MET1, outer[0], outer[1], outer[2], 0.2)
        paint(cell, MET1, outer[0], extent - 0.2, outer[2], outer[3])
    return outer


def row(cell, case):
    tokens = list(ROW)
    if case == "res_left":
        tokens[0] = "."
    if case == "res_right":
        tokens[-1] = "."
    if case == "res_gap":
        tokens[2] = "."
    if case == "res_swapped":
        tokens[5], tokens[6] = "a2", "b2"
    moves = MOVES.get(case, {})
    places = [ROW_X + index * STEP + moves.get(index, 0.0) for index in range(len(tokens))]
    width, length = SEGMENT
    last = places[-1] + width
    inner = (ROW_X - ROW_RING["left"][0], -ROW_RING["bottom"][0], last + ROW_RING["right"][0],
             length + ROW_RING["top"][0])

    # segments, each head on li1 and metal1 through a licon and an mcon
    spans = {}
    for index, (token, x) in enumerate(zip(tokens, places)):
        if token == ".":
            continue
        wide, long = DUMMIES.get(case, SEGMENT) if index == 0 else SEGMENT
        bottom = 0.0
        paint(cell, POLY, x, bottom, x + wide, bottom + long)
        paint(cell, POLYRES, x, bottom + HEAD, x + wide, bottom + long - HEAD)
        if case != "res_dummy_device" or index != 0:
            paint(cell, URPM, x - 0.2, bottom - 0.2, x + wide + 0.2, bottom + long + 0.2)
        heads = (bottom + long - HEAD, bottom)
        for y in heads:
            paint(cell, LI1, x, y + 0.1, x + wide, y + HEAD - 0.1)
            paint(cell, MET1, x, y + 0.1, x + wide, y + HEAD - 0.1)
            contact(cell, (LICON,), x + wide / 2 - 0.085, y + 0.5)
            contact(cell, (MCON,), x + wide / 2 - 0.085, y + 1.2)
        if token == "d":
            island = case == "res_dummy_island" and index == len(tokens) - 1
            if index == 0:
                x0, x1 = inner[0], x + wide
            else:
                x0, x1 = x, inner[2] - (0.5 if island else 0.0)
            for y in heads:
                if not (case == "res_head_cut" and index == 0 and y == heads[0]):
                    paint(cell, MET1, x0, y + 0.1, x1, y + HEAD - 0.1)
            if island:
                paint(cell, MET1, x1 - 0.3, heads[1] + 0.1, x1, heads[0] + HEAD - 0.1)
                label(cell, MET1, "vss", x1 - 0.3, 5.0, x1, 7.0, pin=False)
            continue
        for channel, net in zip(("top", "bottom"), HEADS[token]):
            spans.setdefault((channel, net), []).append(x + width / 2)

    # a metal2 track for each net in its channel, each head's metal1 stub up or down to it
    taken = {}
    for (channel, net), xs in sorted(spans.items(), key=lambda item: (item[0][0], min(item[1]))):
        x0 = min(xs) - 0.5
        x1 = max(xs) + 0.5
        track = 0
        while any(x0 < b + 0.5 and x1 > a - 0.5 for a, b in taken.get((channel, track), [])):
            track += 1
        taken.setdefault((channel, track), []).append((x0, x1))
        y = length + 1.0 + track if channel == "top" else -1.0 - track
        paint(cell, MET2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        for x in xs:
            pad = length - 0.5 if channel == "top" else 0.5
            paint(cell, MET1, x - 0.2, min(pad, y), x + 0.2, max(pad, y))
            paint(cell, VIA, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if net in PINS:
            label(cell, MET2, net, x0, y - TRACK_WIDTH / 2, x0 + 0.5, y + TRACK_WIDTH / 2)

    return ring(cell, inner, ROW_RING, case, "res")


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    if case == "no_devices":
        outer, _ = ring(cell, (2, 2, 18, 18), PNP_RING, case, "pnp")
        label(cell, MET1, "vss", outer[0], 9, 2, 11)
        return layout

    pnp_outer = array(cell, case)
    row_outer, _ = row(cell, case)

    # one vss net over both rings, with its pin on the left side of the pnp ring
    paint(cell, MET1, pnp_outer[2] - 0.3, 5.0, row_outer[0] + 0.3, 6.0)
    if case != "no_label":
        middle = (pnp_outer[1] + pnp_outer[3]) / 2
        label(cell, MET1, "vss", pnp_outer[0], middle - 1.0, pnp_outer[0] + PNP_RING["left"][1], middle + 1.0)
    return layout


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in arguments[1:]:
        draw(case).write(os.path.join(folder, case + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
