#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# the sibling module is imported from the source tree, so keep its bytecode cache out of it
sys.dont_write_bytecode = True
from draw_layout_cases import (  # noqa: E402
    LI1, LICON, MCON, MET1, MET2, MET3, NWELL, TAP, VIA, contact, cut_row, label, paint)

DIFF = (65, 20)
POLY = (66, 20)
VIA2 = (69, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

# mos units in um: a strip of diffusion at each end and between the fingers, each finger's gate
# L long across W of diffusion, the gate contact on a poly pad outside the diffusion
STRIP = 0.6
PAD = 0.6
WIDTH = 2.0
LENGTH = 1.0

# input pair, a quad of two-finger units in two rows about a p-tap spine, A on inp and d1, B on inn
# and d2, with five metal2 tracks on the outside of each row and metal3 columns joining the rows
PAIR_PITCH = 4.6
PAIR_ROWS = {"top": ["d", "A", "B", "d"], "bottom": ["d", "B", "A", "d"]}
PAIR_Y = {"top": 3.0, "bottom": -5.0}
PAIR_NETS = {"A": ("inp", "d1"), "B": ("inn", "d2")}
TRACKS = {
    "top": {"inp": 7.0, "inn": 8.0, "d1": 9.0, "d2": 10.0, "tail": 11.0},
    "bottom": {"inn": -7.0, "inp": -8.0, "d2": -9.0, "d1": -10.0, "tail": -11.0},
}
TRACK_SPAN = 14.4
COLUMNS = {"inp": -12.0, "d1": -13.0, "tail": -14.0, "inn": 12.0, "d2": 13.0, "tail_right": 14.0}

# load, one-finger pfet units in an n-well, P on n5 and N on n6, with the gates of all four on x1,
# and a cascode from n5 to x1 further along the row
LOAD_PITCH = 3.0
LOAD_ROW = ["d", "P", "N", "N", "P", "d"]
LOAD_Y = 16.0
LOAD_TRACKS = {"n5": 19.0, "n6": 19.8}
CASCODE_X = 12.0
NTAP = (-9.5, 21.0, 13.5, 21.6)
WELL = (-10.0, 13.5, 14.0, 22.5)

# p-tap guard ring, tap, li1 and metal1 with licon and mcon rows, and a spine between the pair's rows
RING = (-17.0, -13.0, 17.0, 24.0)
RING_WIDTH = 0.6
SPINE = (-0.3, 0.3)

# cases that change the pair's rows, a unit's place, its finger width or length, its fingers, or its markers
ROWS = {
    "amp_swapped": {"top": ["d", "B", "A", "d"]},
    "amp_unit_missing": {"top": ["d", "A", ".", "d"]},
    "amp_pair_dummy_missing": {"top": [".", "A", "B", "d"]},
}
LOAD_ROWS = {
    "amp_load_swapped": ["d", "N", "P", "N", "P", "d"],
    "amp_load_dummy_missing": ["d", "P", "N", "N", "P", "."],
}
SHIFTS = {
    "amp_centroid_in": {("top", 1): 0.10},
    "amp_centroid_out": {("top", 1): 0.11},
    "amp_dummy_far_in": {("top", 3): 2.3},
    "amp_dummy_far_out": {("top", 3): 2.305},
}
FINGER_WIDTHS = {
    "amp_width_in": {("top", 2): 2.005},
    "amp_width_out": {("top", 2): 2.006},
    "amp_width_out_inp": {("top", 1): 2.006},
    "amp_dummy_narrow": {("top", 0): 1.0},
}
FINGER_LENGTHS = {
    "amp_dummy_long_in": {("top", 0): 1.01},
    "amp_dummy_long_out": {("top", 0): 1.015},
}
FINGERS = {"amp_dummy_fingers": {("top", 0): (1, 4.0)}}
NO_LVTN = {"amp_dummy_device": ("top", 0)}
GATE_UNTIED = {"amp_dummy_gate_untied": ("top", 0), "amp_load_dummy_untied": ("load", 0)}


def mos(cell, kind, left, bottom, width, length, fingers, outside, lvtn=True):
    right = left + (fingers + 1) * STRIP + fingers * length
    top = bottom + width
    paint(cell, DIFF, left, bottom, right, top)
    paint(cell, NSDM if kind == "n" else PSDM, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    if lvtn:
        paint(cell, LVTN, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    strips = [left + STRIP / 2 + k * (STRIP + length) for k in range(fingers + 1)]
    for x in strips:
        paint(cell, LI1, x - 0.15, bottom + 0.1, x + 0.15, top - 0.1)
        contact(cell, (LICON, MCON), x - 0.085, (bottom + top) / 2 - 0.085)

    # poly on past the diffusion to a pad with its contact stack, on the outside of the row
    pad = (top + 0.2, top + 0.2 + PAD) if outside > 0 else (bottom - 0.2 - PAD, bottom - 0.2)
    gates = []
    for k in range(fingers):
        x0 = left + STRIP + k * (STRIP + length)
        x = x0 + length / 2
        gates.append(x)
        paint(cell, POLY, x0, min(bottom - 0.2, pad[0]), x0 + length, max(top + 0.2, pad[1]))
        paint(cell, LI1, x - 0.25, pad[0], x + 0.25, pad[1])
        paint(cell, MET1, x - 0.25, pad[0], x + 0.25, pad[1])
        contact(cell, (LICON, MCON), x - 0.085, (pad[0] + pad[1]) / 2 - 0.085)
    return {"strips": strips, "gates": gates, "diff": (left, bottom, right, top), "pad": pad}


def via(cell, layers, x, y):
    for layer in layers:
        paint(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# a metal1 run from a strip or pad at y0 to a track at y1, with a via onto the track
def stub(cell, x, y0, y1, track=True):
    paint(cell, MET1, x - 0.15, min(y0, y1 - 0.2), x + 0.15, max(y0, y1 + 0.2))
    if track:
        via(cell, (VIA,), x, y1)


def pair(cell, case):
    rows = dict(PAIR_ROWS, **ROWS.get(case, {}))
    for side, sign in (("top", 1), ("bottom", -1)):
        for net, y in TRACKS[side].items():
            paint(cell, MET2, -TRACK_SPAN, y - 0.2, TRACK_SPAN, y + 0.2)
        for index, role in enumerate(rows[side]):
            if role == ".":
                continue
            key = (side, index)
            fingers, finger_width = FINGERS.get(case, {}).get(key, (2, FINGER_WIDTHS.get(case, {}).get(key, WIDTH)))
            length = FINGER_LENGTHS.get(case, {}).get(key, LENGTH)
            span = (fingers + 1) * STRIP + fingers * length
            centre = (index - 1.5) * PAIR_PITCH + SHIFTS.get(case, {}).get(key, 0.0)
            bottom = PAIR_Y[side]
            unit = mos(cell, "n", centre - span / 2, bottom, finger_width, length, fingers, sign,
                       NO_LVTN.get(case) != key)
            left, _, right, top = unit["diff"]
            edge = top if sign > 0 else bottom
            inner = bottom if sign > 0 else top
            pad = unit["pad"][1] if sign > 0 else unit["pad"][0]

            # a dummy's strips and gates on one metal1 bar, tied to the ring's nearer side
            if role == "d":
                bar = (edge + sign * 1.3, edge + sign * 1.7)
                for x in unit["strips"]:
                    stub(cell, x, inner + sign * 0.1, bar[1], track=False)
                if GATE_UNTIED.get(case) != key:
                    for x in unit["gates"]:
                        stub(cell, x, pad, bar[1], track=False)
                ring_side = RING[0] if centre < 0 else RING[2]
                paint(cell, MET1, min(left, ring_side - 0.1), min(bar), max(right, ring_side + 0.1), max(bar))
                continue

            gate, drain = PAIR_NETS[role]
            for x in unit["gates"]:
                stub(cell, x, pad, TRACKS[side][gate])
            for k, x in enumerate(unit["strips"]):
                stub(cell, x, inner + sign * 0.1, TRACKS[side][drain if k % 2 else "tail"])

    # metal3 columns join the rows' tracks of each net
    for column, x in COLUMNS.items():
        net = column.split("_")[0]
        ys = (TRACKS["top"][net], TRACKS["bottom"][net])
        paint(cell, MET3, x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        for y in ys:
            via(cell, (VIA2,), x, y)
    if case != "amp_no_pair_label":
        label(cell, MET3, "inp", COLUMNS["inp"] - 0.3, -0.5, COLUMNS["inp"] + 0.3, 0.5)
    label(cell, MET3, "inn", COLUMNS["inn"] - 0.3, -0.5, COLUMNS["inn"] + 0.3, 0.5)


def load(cell, case):
    paint(cell, NWELL, *WELL)
    for layer in (TAP, LI1, MET1):
        paint(cell, layer, *NTAP)
    for layer in (LICON, MCON):
        cut_row(cell, layer, NTAP, True)
    paint(cell, NSDM, NTAP[0] - 0.2, NTAP[1] - 0.2, NTAP[2] + 0.2, NTAP[3] + 0.2)
    label(cell, MET1, "vdd", -1.0, NTAP[1], 1.0, NTAP[3])

    ntap = (NTAP[1] + NTAP[3]) / 2
    row = LOAD_ROWS.get(case, LOAD_ROW)
    gates = []
    for index, role in enumerate(row):
        if role == ".":
            continue
        centre = (index - 2.5) * LOAD_PITCH
        span = 2 * STRIP + LENGTH
        unit = mos(cell, "p", centre - span / 2, LOAD_Y, WIDTH, LENGTH, 1, -1)
        source, drain = unit["strips"]
        pad = unit["pad"]
        top = unit["diff"][3]
        stub(cell, source, LOAD_Y + 0.1, ntap, track=False)
        if role == "d":
            stub(cell, drain, LOAD_Y + 0.1, ntap, track=False)
            if GATE_UNTIED.get(case) != ("load", index):
                paint(cell, MET1, source - 0.15, pad[0], unit["gates"][0] + 0.25, pad[1])
                paint(cell, MET1, source - 0.15, pad[0], source + 0.15, top)
            continue
        stub(cell, drain, LOAD_Y + 0.1, LOAD_TRACKS["n5" if role == "P" else "n6"])
        gates.append(unit["gates"][0])

    # the load's gates joined on x1, and its cascode from n5 to x1
    pad_low = LOAD_Y - 0.2 - PAD
    paint(cell, MET1, min(gates) - 0.25, pad_low, max(gates) + 0.25, LOAD_Y - 0.2)
    span = 2 * STRIP + LENGTH
    cascode = mos(cell, "p", CASCODE_X - span / 2, LOAD_Y, WIDTH, LENGTH, 1, -1)
    n5, x1 = cascode["strips"]
    stub(cell, n5, LOAD_Y + 0.1, LOAD_TRACKS["n5"])
    paint(cell, MET1, x1 - 0.15, pad_low - 0.6, x1 + 0.15, LOAD_Y + WIDTH - 0.1)
    paint(cell, MET1, max(gates) - 0.15, pad_low - 0.6, x1 + 0.15, pad_low - 0.2)
    paint(cell, MET1, max(gates) - 0.15, pad_low - 0.6, max(gates) + 0.15, pad_low + 0.2)
    for net, y in LOAD_TRACKS.items():
        paint(cell, MET2, -LOAD_PITCH * 2 + 1.0, y - 0.2, CASCODE_X, y + 0.2)


def ring(cell, case):
    x0, y0, x1, y1 = RING
    w = RING_WIDTH
    sides = {
        "bottom": (x0 - w, y0 - w, x1 + w, y0),
        "top": (x0 - w, y1, x1 + w, y1 + w),
        "left": (x0 - w, y0 - w, x0, y1 + w),
        "right": (x1, y0 - w, x1 + w, y1 + w),
        "spine": (x0 - w, SPINE[0], x1 + w, SPINE[1]),
    }
    for name, box in sides.items():
        if case == "amp_ring_side" and name == "left":
            continue
        for layer in (TAP, LI1, MET1):
            if case == "amp_ring_gap" and name == "right" and layer == TAP:
                paint(cell, layer, box[0], box[1], box[2], 5.0)
                paint(cell, layer, box[0], 5.005, box[2], box[3])
            else:
                paint(cell, layer, *box)
        for layer in (LICON, MCON):
            cut_row(cell, layer, box, name in ("bottom", "top", "spine"))
    label(cell, MET1, "vss", -1.0, y0 - w, 1.0, y0)


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("amp")
    pair(cell, case)
    load(cell, case)
    ring(cell, case)
    return layout


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in arguments[1:]:
        draw(case).write(os.path.join(folder, case + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
