#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# the sibling modules are imported from the source tree, so keep their bytecode cache out of it
sys.dont_write_bytecode = True
import draw_amp_cases as amp  # noqa: E402
import draw_layout_cases  # noqa: E402
from draw_layout_cases import (  # noqa: E402
    HEAD, LI1, LICON, MCON, MET1, MET2, MET3, NWELL, POLY, POLYRES, TAP, URPM, VIA, VIA2, array, contact,
    cut_row, label, paint, ring_sides, row)

VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
CAPM = (89, 44)
STACK = [(MET1, None), (MET2, VIA), (MET3, VIA2), (MET4, VIA3), (MET5, VIA4)]

# the block: the PNP array and the core row as drawn by draw_layout_cases.py, the amplifier as drawn
# by draw_amp_cases.py, each a subcell, beside them a supply filter row drawn flat, level with the
# core row and close enough to it that only the two rings' sides tell the rows apart, and a pfet
# from vdd_f to vref standing for the pass device
AMP_OFFSET = (110.0, 10.0)

# filter row, two segments in parallel from vdd to vdd_f with a dummy at each end, longer than the
# core row's segments
FILTER_X = 72.0
FILTER_STEP = 3.0
FILTER_SEGMENT = (1.0, 14.0)
FILTER_ROW = ["d", "r", "r", "d"]
FILTER_RING = {"left": (1.0, 0.6), "bottom": (4.3, 0.6), "right": (1.1, 0.6), "top": (4.4, 0.6)}

# compensation row below the core row, one narrow segment with its top head on vref and a dummy
# at each end
COMPENSATION_X = 46.0
COMPENSATION_Y = -26.0
COMPENSATION_STEP = 2.0
COMPENSATION_SEGMENT = (0.5, 16.0)
COMPENSATION_RING = {"left": (1.0, 0.6), "bottom": (3.0, 0.6), "right": (1.0, 0.6), "top": (3.0, 0.6)}

# pass device, one finger, its gate on its drain
PASS = (48.0, 24.0)
PASS_WELL = (46.5, 22.5, 54.0, 28.5)
PASS_TAP = (52.3, 24.0, 53.3, 26.0)

# filter capacitor above the channels, its top plate on metal4 up to vdd_f, its bottom plate on
# metal3 down to the amplifier's ring in metal1
CAPACITOR = (80.0, 52.0, 90.0, 62.0)
BOTTOM_PLATE = (79.5, 51.5, 94.0, 62.5)
BOTTOM_TIE = 93.25

# metal5 channels, one a net, joined to each of the net's points by a metal4 drop
CHANNELS = {"va": 40.0, "vb": 42.0, "ve2": 44.0, "vref": 46.0, "vdd_f": 48.0}
TRACK = 0.5

# cases that change one part, as the case of draw_layout_cases.py or draw_amp_cases.py that draws it
PARTS = {
    "block_pnp_corner": ("pnp", "pnp_corner"),
    "block_pnp_q1_swapped": ("pnp", "pnp_q1_swapped"),
    "block_pnp_frame_unjoined": ("pnp", "pnp_frame_unjoined"),
    "block_core_swapped": ("core", "res_swapped"),
    "block_pair_swapped": ("amp", "amp_swapped"),
}

# Q1 in the bottom row of the core, so that it is the first core unit read, ahead of every Q2 unit
LOW_MAP = ["ddddd", "d222d", "d222d", "d122d", "ddddd"]


def labels(cell, layer):
    found = {}
    for shape in cell.shapes(cell.layout().layer(layer[0], 5)).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x * cell.layout().dbu, shape.text.y * cell.layout().dbu)
    return found


# vias and pads from one metal up to another at a point
def stack(cell, x, y, low, high):
    metals = [metal for metal, _ in STACK]
    for metal, cut in STACK[metals.index(low) + 1:metals.index(high) + 1]:
        paint(cell, cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        paint(cell, metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def filter_row(cell, case):
    tokens = list(FILTER_ROW)
    if case == "block_filter_dummy_missing":
        tokens[0] = "."
    actives, outer = resistor_row(cell, tokens, FILTER_X, 0.0, FILTER_STEP, FILTER_SEGMENT, FILTER_RING,
                                  case == "block_filter_ring_gap")

    # vdd_f on a metal2 track above the row, vdd below it
    length = FILTER_SEGMENT[1]
    xs = [x for (x, _), _ in actives]
    tracks = {"vdd_f": (length + 1.0, 1), "vdd": (-1.0, 0)}
    for net, (y, end) in tracks.items():
        paint(cell, MET2, min(xs) - 0.5, y - TRACK / 2, max(xs) + 0.5, y + TRACK / 2)
        for heads in actives:
            x, head = heads[end]
            paint(cell, MET1, x - 0.2, min(head, y), x + 0.2, max(head, y))
            paint(cell, VIA, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    x = min(xs) - 0.5
    y = tracks["vdd"][0]
    label(cell, MET2, "vdd", x, y - TRACK / 2, x + 0.5, y + TRACK / 2)
    return outer, (min(xs), tracks["vdd_f"][0])


# a row of segments over heads of li1 and metal1, each dummy's heads out to the ring's inner edge,
# in a guard ring. The active segments' heads, bottom first, and the ring's outer box
def resistor_row(cell, tokens, x, y, step, segment, spec, gap=False):
    width, length = segment
    last = x + (len(tokens) - 1) * step + width
    inner = (x - spec["left"][0], y - spec["bottom"][0], last + spec["right"][0], y + length + spec["top"][0])
    actives = []
    for index, token in enumerate(tokens):
        if token == ".":
            continue
        left = x + index * step
        paint(cell, POLY, left, y, left + width, y + length)
        paint(cell, POLYRES, left, y + HEAD, left + width, y + length - HEAD)
        paint(cell, URPM, left - 0.2, y - 0.2, left + width + 0.2, y + length + 0.2)
        heads = (y, y + length - HEAD)
        for bottom in heads:
            paint(cell, LI1, left, bottom + 0.1, left + width, bottom + HEAD - 0.1)
            paint(cell, MET1, left, bottom + 0.1, left + width, bottom + HEAD - 0.1)
            contact(cell, (LICON,), left + width / 2 - 0.085, bottom + 0.5)
            contact(cell, (MCON,), left + width / 2 - 0.085, bottom + 1.2)
        if token == "d":
            x0, x1 = (inner[0], left + width) if index == 0 else (left, inner[2])
            for bottom in heads:
                paint(cell, MET1, x0, bottom + 0.1, x1, bottom + HEAD - 0.1)
            continue
        actives.append([(left + width / 2, bottom + HEAD / 2) for bottom in heads])

    # its right side's tap cut by one 5 nm step where asked
    outer, sides = ring_sides(inner, spec)
    middle = (inner[1] + inner[3]) / 2
    for name, box in sides.items():
        for layer in (TAP, LI1, MET1):
            if layer == TAP and name == "right" and gap:
                paint(cell, layer, box[0], box[1], box[2], middle)
                paint(cell, layer, box[0], middle + 0.005, box[2], box[3])
            else:
                paint(cell, layer, *box)
        for layer in (LICON, MCON):
            cut_row(cell, layer, box, name in ("bottom", "top"))
    return actives, outer


def pass_device(cell):
    unit = amp.mos(cell, "p", PASS[0], PASS[1], amp.WIDTH, amp.LENGTH, 1, 1)
    source, drain = unit["strips"]
    pad = unit["pad"]
    bottom, top = unit["diff"][1], unit["diff"][3]
    paint(cell, NWELL, *PASS_WELL)
    for layer in (TAP, LI1, MET1):
        paint(cell, layer, *PASS_TAP)
    paint(cell, NSDM, PASS_TAP[0] - 0.2, PASS_TAP[1] - 0.2, PASS_TAP[2] + 0.2, PASS_TAP[3] + 0.2)
    middle = ((PASS_TAP[0] + PASS_TAP[2]) / 2, (PASS_TAP[1] + PASS_TAP[3]) / 2)
    contact(cell, (LICON, MCON), middle[0] - 0.085, middle[1] - 0.085)

    # source under the diffusion to the n-tap, drain up to the gate's pad
    paint(cell, MET1, source - 0.15, bottom - 1.0, source + 0.15, top - 0.1)
    paint(cell, MET1, source - 0.15, bottom - 1.0, middle[0] + 0.15, bottom - 0.7)
    paint(cell, MET1, middle[0] - 0.15, bottom - 1.0, middle[0] + 0.15, PASS_TAP[1] + 0.5)
    paint(cell, MET1, drain - 0.15, bottom + 0.1, drain + 0.15, pad[1])
    paint(cell, MET1, unit["gates"][0] - 0.25, pad[0], drain + 0.15, pad[1])
    return (drain, (bottom + top) / 2), middle


def capacitor(cell, ring_top):
    paint(cell, MET3, *BOTTOM_PLATE)
    paint(cell, CAPM, *CAPACITOR)
    paint(cell, MET4, *CAPACITOR)
    x0, y0, x1, y1 = CAPACITOR
    for k in range(1, 5):
        for j in range(1, 5):
            x = x0 + k * (x1 - x0) / 5
            y = y0 + j * (y1 - y0) / 5
            paint(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    middle = ((x0 + x1) / 2, (y0 + y1) / 2)
    stack(cell, *middle, MET4, MET5)
    paint(cell, MET5, middle[0] - TRACK / 2, CHANNELS["vdd_f"] - TRACK / 2, middle[0] + TRACK / 2, middle[1])
    stack(cell, BOTTOM_TIE, middle[1], MET1, MET3)
    paint(cell, MET1, BOTTOM_TIE - TRACK / 2, ring_top, BOTTOM_TIE + TRACK / 2, middle[1] + TRACK / 2)


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    part, inner_case = PARTS.get(case, (None, ""))

    pnp = layout.create_cell("pnp")
    planned = draw_layout_cases.MAP
    if case == "block_pnp_q1_low":
        draw_layout_cases.MAP = LOW_MAP
    try:
        pnp_outer = array(pnp, inner_case if part == "pnp" else "")
    finally:
        draw_layout_cases.MAP = planned
    core = layout.create_cell("core")
    core_outer, _ = row(core, inner_case if part == "core" else "")
    amplifier = layout.create_cell("amp")
    amp_case = inner_case if part == "amp" else ""
    amp.pair(amplifier, amp_case)
    amp.load(amplifier, amp_case)
    amp.ring(amplifier, amp_case)
    dx, dy = AMP_OFFSET
    top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(amplifier.cell_index(), db.DTrans(db.DVector(dx, dy))))
    filter_outer, filter_top = filter_row(top, case)
    drain, well_tap = pass_device(top)
    (compensation,), compensation_outer = resistor_row(
        top, ["d", "r", "d"], COMPENSATION_X, COMPENSATION_Y, COMPENSATION_STEP, COMPENSATION_SEGMENT,
        COMPENSATION_RING)

    # each net's points, as x, y and the metal there
    emitters = labels(pnp, MET3)
    feet = labels(core, MET2)
    points = {
        "va": [emitters["e1"] + (MET3,), feet["va"] + (MET2,), (dx + amp.COLUMNS["inn"], dy, MET3)],
        "vb": [feet["vb"] + (MET2,), (dx + amp.COLUMNS["inp"], dy, MET3)],
        "ve2": [emitters["e2"] + (MET3,), feet["ve2"] + (MET2,)],
        "vref": [feet["vref"] + (MET2,), drain + (MET1,), compensation[1] + (MET1,)],
        "vdd_f": [filter_top + (MET2,), (dx + 3.0, dy + (amp.NTAP[1] + amp.NTAP[3]) / 2, MET1), well_tap + (MET1,)],
    }
    if case == "block_vb_unrouted":
        points["vb"] = points["vb"][:1]
    ends = {}
    for net, places in points.items():
        y = CHANNELS[net]
        for x, y0, metal in places:
            stack(top, x, y0, metal, MET4)
            paint(top, MET4, x - TRACK / 2, y0, x + TRACK / 2, y)
            stack(top, x, y, MET4, MET5)
        xs = [x for x, _, _ in places]
        paint(top, MET5, min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)
        ends[net] = (min(xs), max(xs))

    # Q1's emitter joined to Q2's on metal5, where no other channel runs
    if case == "block_emitters_joined":
        paint(top, MET5, 30.0 - TRACK / 2, CHANNELS["va"], 30.0 + TRACK / 2, CHANNELS["ve2"])

    # the links of R2a, R2b and R1 at the core row's foot joined across their tracks
    if case == "block_core_links_joined":
        paint(top, MET2, 56.0 - TRACK / 2, -3.5, 56.0 + TRACK / 2, -0.5)

    # vdd_f shorted to the amplifier's ring by a stack up to its channel
    if case == "block_well_shorted":
        ring_top = dy + amp.RING[3] + amp.RING_WIDTH / 2
        stack(top, 100.0, ring_top, MET1, MET4)
        paint(top, MET4, 100.0 - TRACK / 2, ring_top, 100.0 + TRACK / 2, CHANNELS["vdd_f"])
        stack(top, 100.0, CHANNELS["vdd_f"], MET4, MET5)

    # one vss net over the five rings, with its pin on the left side of the PNP ring
    amp_left = dx + amp.RING[0] - amp.RING_WIDTH
    for left, right in ((pnp_outer[2], core_outer[0]), (core_outer[2], filter_outer[0]), (filter_outer[2], amp_left)):
        paint(top, MET1, left - 0.3, 5.0, right + 0.3, 6.0)
    paint(top, MET1, compensation_outer[0], compensation_outer[3] - 0.3, compensation_outer[0] + 1.0,
          core_outer[1] + 0.3)
    middle = (pnp_outer[1] + pnp_outer[3]) / 2
    label(top, MET1, "vss", pnp_outer[0], middle - 1.0, pnp_outer[0] + 0.6, middle + 1.0)
    capacitor(top, dy + amp.RING[3] + amp.RING_WIDTH / 2)

    # vref a port, vdd_f an inner net with a plain label, or its label on an island apart from it
    right = ends["vref"][1] + TRACK / 2
    y = CHANNELS["vref"]
    label(top, MET5, "vref", right - 0.5, y - TRACK / 2, right, y + TRACK / 2)
    y = CHANNELS["vdd_f"]
    if case == "block_well_apart":
        paint(top, MET5, 60.0, y + 4.0, 61.0, y + 5.0)
        label(top, MET5, "vdd_f", 60.0, y + 4.0, 61.0, y + 5.0, pin=False)
    elif case != "block_no_well_label":
        label(top, MET5, "vdd_f", 60.0, y - TRACK / 2, 61.0, y + TRACK / 2, pin=False)
    if case == "block_well_port":
        label(top, MET5, "vdd_f", 70.0, y - TRACK / 2, 71.0, y + TRACK / 2)

    # the flat block keeps no label of its former subcells
    if case == "block_flat":
        for cell in (pnp, core, amplifier):
            for index in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)
        top.flatten(True)
    return layout


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in arguments[1:]:
        draw(case).write(os.path.join(folder, case + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
