#!/usr/bin/env python3
import sys

# the sibling module is imported from the source tree, so keep its bytecode cache out of it
sys.dont_write_bytecode = True
from crash_exit import install  # noqa: E402

if __name__ == "__main__":
    install("net check")

import klayout.db as db  # noqa: E402

# sky130 GDS layer and datatype, bottom of the stack first
LAYERS = {
    "tap": (65, 44),
    "diff": (65, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
}
CONTACTS = [
    ("tap", "licon"),
    ("diff", "licon"),
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
    ("met4", "via4"),
    ("via4", "met5"),
]
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
POLY = (66, 20)
NWELL = (64, 20)
PNP = (82, 44)

# MIM capacitor top plates, each with its layer, the cut that lands on it and the metal above. The
# cuts stand on the plate right over the bottom plate's metal, so a cut over a top plate joins the
# metal above and the plate alone
PLATES = [("capm", (89, 44), "via3", "met4"), ("cap2m", (97, 44), "via4", "met5")]

USAGE = "usage: net_check.py GDS CELL NET [WELL_NET]"


class CannotRun(Exception):
    pass


def um(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")


def point_um(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


# labels drawn in the cell itself, each with the pin shapes under it
def ports(layout, cell):
    found = []
    for metal in METALS:
        layer = LAYERS[metal][0]
        labels = layout.find_layer(layer, LABEL_DATATYPE)
        if labels is None:
            continue
        pins = layout.find_layer(layer, PIN_DATATYPE)
        pin_region = db.Region(cell.shapes(pins)) if pins is not None else db.Region()
        for shape in cell.shapes(labels).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.append((shape.text.string, metal, point, pin_region.interacting(marker)))
    return found


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path} cannot be read as GDS: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CannotRun(f"{path} has no cell {cell_name}")

    # device cells carry labels of their own, so read the ports before flattening
    found = ports(layout, cell)
    cell.flatten(True)
    return layout, cell, found


def scratch_layer(layout, cell, shapes):
    scratch = layout.insert_layer(db.LayerInfo())
    cell.shapes(scratch).insert(shapes)
    return scratch


# diffusion with every gate cut out, so that a transistor's source and drain stay apart. The
# drawn diffusion runs on under its gates, and read whole it would join them
def source_drain_layer(layout, cell):
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    return scratch_layer(layout, cell, diff - poly)


# the layer of each conductor, and the pairs that join, with the cuts over top plates apart
def conductor_layers(layout, cell):
    layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    layers["diff"] = source_drain_layer(layout, cell)
    joins = list(CONTACTS)
    for plate, spec, cut, above in PLATES:
        plates = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
        cuts = db.Region(cell.begin_shapes_rec(layers[cut]))
        layers[cut] = scratch_layer(layout, cell, cuts - plates)
        layers[plate] = layout.layer(*spec)
        layers[f"{plate} {cut}"] = scratch_layer(layout, cell, cuts & plates)
        joins += [(plate, f"{plate} {cut}"), (f"{plate} {cut}", above)]
    return layers, joins


def extract(layout, cell):
    layers, joins = conductor_layers(layout, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    regions = {}
    for name, index in layers.items():
        regions[name] = l2n.make_layer(index, name)
        l2n.connect(regions[name])
    for lower, upper in joins:
        l2n.connect(regions[lower], regions[upper])
    for metal in METALS:
        text = l2n.make_text_layer(layout.layer(LAYERS[metal][0], LABEL_DATATYPE), metal + "_label")
        l2n.connect(regions[metal], text)
    l2n.extract_netlist()
    return l2n, regions


# a net's pin is its label on drawn metal, the first over a pin shape if any is. Another label of the
# name on a separate net joins nothing, so each is reported
def pin_net(layout, cell, l2n, conductors, found, name):
    labelled = [port for port in found if port[0] == name]
    if not labelled:
        raise CannotRun(f"{cell.name} has no label {name} on metal")
    placed = []
    for _, metal, point, pin in labelled:
        net = l2n.probe_net(conductors[metal], point)
        if net is None:
            raise CannotRun(f"label {name} at {point_um(layout, point)} is on no {metal}")
        placed.append((pin.is_empty(), metal, point, net))
    _, metal, point, net = min(placed, key=lambda place: place[0])
    faults = []
    for _, other_metal, other_point, other in placed:
        if other.cluster_id != net.cluster_id:
            faults.append(f"{name} is labelled at {point_um(layout, other_point)} on {other_metal}, "
                          f"on a net apart from the {name} pin at {point_um(layout, point)}")
    return net, metal, point, faults


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def check(path, cell_name, net_name, well_name=None):
    layout, cell, found = load(path, cell_name)
    l2n, regions = extract(layout, cell)

    net, _, _, faults = pin_net(layout, cell, l2n, regions, found, net_name)
    taps = shapes(layout, cell, "tap").merged()
    if taps.is_empty():
        raise CannotRun(f"{cell_name} has no tap")

    # every tap reaches its net through contacts and metal, not through the substrate or a well.
    # With a well net, taps in an n-well reach it and the others reach the net. A PNP unit's base is
    # an n-tap in its own well and is tied to the net, as the p-taps are
    plain = set()
    if well_name is None:
        groups = [("tap", net, net_name, taps)]
    else:
        well, _, _, well_faults = pin_net(layout, cell, l2n, regions, found, well_name)
        faults += well_faults
        if not any(name == well_name and not pin.is_empty() for name, _, _, pin in found):
            plain.add(well_name)
        nwell = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL)))
        units = db.Region(cell.begin_shapes_rec(layout.layer(*PNP)))
        ntaps = (taps & nwell).merged()
        bases = ntaps.inside(units)
        groups = [("p-tap", net, net_name, (taps - nwell).merged())]
        if not bases.is_empty():
            groups.append(("PNP base", net, net_name, bases))
        groups.append(("n-tap", well, well_name, ntaps.not_inside(units)))
    for kind, rail, rail_name, pieces in groups:
        loose = (pieces - l2n.shapes_of_net(rail, regions["tap"], True)).merged()
        for piece in sorted(loose.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom)):
            faults.append(f"{kind} at {um(layout, piece.bbox())} is not joined to {rail_name} in metal")
    if well_name is not None:
        for piece in nwell.merged().not_interacting(taps).each():
            faults.append(f"n-well at {um(layout, piece.bbox())} has no tap")

    # labels of different names on one net are a short between them
    names = {}
    for name, metal, point, _ in found:
        own = l2n.probe_net(regions[metal], point)
        if own is not None:
            names.setdefault(own.cluster_id, {}).setdefault(name, point)
    for named in names.values():
        if len(named) > 1:
            ordered = sorted(named)
            places = ", ".join(f"{name} at {point_um(layout, named[name])}" for name in ordered)
            faults.append(f"{', '.join(ordered[:-1])} and {ordered[-1]} are one net, labelled {places}")

    # a via stack dropped on a pin from above must meet nothing of another net. A well net that no
    # label marks as a port is an inner net of the cell, and its plain labels need no pin shape
    pins = 0
    for name, metal, point, pin in found:
        if name in plain:
            continue
        if pin.is_empty():
            faults.append(f"port {name} on {metal} has no pin shape")
            continue
        pins += 1
        own = l2n.probe_net(regions[metal], point)
        for upper in METALS[METALS.index(metal) + 1:]:
            others = shapes(layout, cell, upper)
            if own is not None:
                others -= l2n.shapes_of_net(own, regions[upper], True)
            for piece in (others & pin).merged().each():
                faults.append(f"port {name} pin at {um(layout, pin.bbox())} lies under {upper} "
                              f"of another net at {um(layout, piece.bbox())}")

    counts = ", ".join(f"{pieces.count()} {kind}s" for kind, _, _, pieces in groups)
    return faults, counts, pins


def main(arguments):
    if len(arguments) not in (3, 4):
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name, net_name = arguments[:3]
    well_name = arguments[3] if len(arguments) == 4 else None
    try:
        faults, taps, pins = check(path, cell_name, net_name, well_name)
    except CannotRun as error:
        print(f"{cell_name} net check: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"{cell_name} net check: {fault}")
    verdict = "fail" if faults else "pass"
    print(f"{cell_name} net check: {taps}, {pins} pins, {len(faults)} faults: {verdict}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
