#!/usr/bin/env python3
import sys
import traceback

import klayout.db as db

# the sibling module is imported from the source tree, so keep its bytecode cache out of it
sys.dont_write_bytecode = True
from net_check import CONTACTS, LAYERS, CannotRun, load, um  # noqa: E402

# device layers, GDS layer and datatype
DEVICE_LAYERS = {
    "pnp": (82, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
}
TERMINALS = ("emitter", "base", "collector")

# a row breaks where neighbours stand more than this many steps apart
ROW_BREAK = 4

# an open ring belongs to the nearest array within this many steps of it
RING_REACH = 2

USAGE = "usage: layout_check.py [--roles] GDS CELL NET"


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def covered(part, whole):
    return not part.is_empty() and (part - whole).is_empty()


def inner_point(polygon):
    for trapezoid in polygon.decompose_trapezoids():
        point = trapezoid.bbox().center()
        if polygon.inside(point):
            return point
    return polygon.bbox().center()


def distance(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return max(dx, dy)


def smallest_step(positions, least):
    ordered = sorted(set(positions))
    steps = [b - a for a, b in zip(ordered, ordered[1:]) if b - a > least]
    return min(steps) if steps else None


class Extraction:
    def __init__(self, layout, cell, found, net_name):
        self.layout = layout
        self.cell = cell

        # resistor heads conduct, bodies do not, so each head keeps its own net
        heads = region(layout, cell, DEVICE_LAYERS["poly"]) - region(layout, cell, DEVICE_LAYERS["polyres"])
        scratch = layout.insert_layer(db.LayerInfo())
        cell.shapes(scratch).insert(heads)

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n.threads = 1
        self.conductors = {}
        for name, (layer, datatype) in LAYERS.items():
            self.conductors[name] = l2n.make_layer(layout.layer(layer, datatype), name)
        self.conductors["poly"] = l2n.make_layer(scratch, "poly")
        for conductor in self.conductors.values():
            l2n.connect(conductor)
        for lower, upper in CONTACTS + [("poly", "licon")]:
            l2n.connect(self.conductors[lower], self.conductors[upper])
        l2n.extract_netlist()
        self.l2n = l2n

        # the named net, however often it is labelled
        labelled = [port for port in found if port[0] == net_name]
        if not labelled:
            raise CannotRun(f"{cell.name} has no label {net_name} on metal")
        self.nets = {}
        for name, metal, point, _ in labelled:
            net = l2n.probe_net(self.conductors[metal], point)
            if net is None:
                raise CannotRun(f"label {name} at {um(layout, db.Box(point, point))} is on no {metal}")
            self.nets[net.cluster_id] = net
        self.net_shapes = {}

    def on_net(self, part, conductor):
        if conductor not in self.net_shapes:
            shapes = db.Region()
            for net in self.nets.values():
                shapes += self.l2n.shapes_of_net(net, self.conductors[conductor], True)
            self.net_shapes[conductor] = shapes
        return covered(part, self.net_shapes[conductor])

    def probe(self, part, conductor):
        for polygon in part.each():
            return self.l2n.probe_net(self.conductors[conductor], inner_point(polygon))
        return None

    def extent(self, net):
        box = db.Box()
        for conductor in self.conductors.values():
            box += self.l2n.shapes_of_net(net, conductor, True).bbox()
        return box


class Unit:
    def __init__(self, marker, emitter, base, collector):
        self.marker = marker
        self.terminals = {"emitter": emitter, "base": base, "collector": collector}
        self.role = "dummy"
        self.emitter_net = None
        self.slot = None


class Segment:
    def __init__(self, outline, heads):
        self.outline = outline
        self.heads = heads

    @property
    def centre_x(self):
        return self.outline.center().x


class Array:
    def __init__(self, kind, members, frame, devices, step):
        self.kind = kind
        self.members = members
        self.frame = frame
        self.devices = devices
        self.step = step
        self.grid = None
        self.closed = []
        self.open = []
        self.faults = []


class Checker:
    def __init__(self, path, cell_name, net_name):
        self.layout, self.cell, found = load(path, cell_name)
        self.net_name = net_name
        self.extraction = Extraction(self.layout, self.cell, found, net_name)
        self.faults = []
        self.units = self.find_units()
        self.segments = self.find_segments()
        if not self.units and not self.segments:
            raise CannotRun(f"{cell_name} has no PNP unit and no resistor segment")
        self.pnp_arrays = self.group_units()
        self.rows = self.group_segments()

    def where(self, box):
        return um(self.layout, box)

    def shapes(self, name):
        spec = DEVICE_LAYERS.get(name) or LAYERS[name]
        return region(self.layout, self.cell, spec)

    # pnp units, one a marker
    def find_units(self):
        markers = self.shapes("pnp").merged()
        nwell = self.shapes("nwell")
        diff = self.shapes("diff")
        tap = self.shapes("tap").merged()
        units = []
        for marker in markers.each():
            area = db.Region(marker)
            unit = Unit(marker.bbox(), diff & nwell & area, tap & nwell & area, (tap & area) - nwell)
            units.append(unit)
            for terminal in TERMINALS:
                if unit.terminals[terminal].is_empty():
                    self.faults.append(f"PNP unit at {self.where(unit.marker)} has no {terminal}")
            emitter = unit.terminals["emitter"]
            if emitter.is_empty() or self.extraction.on_net(emitter, "diff"):
                continue

            # an emitter shorted to its own base or collector, or whose net stays inside its own unit,
            # is a dummy that lost its tie
            net = self.extraction.probe(emitter, "diff")
            if net is None or self.extraction.extent(net).inside(unit.marker):
                continue
            shorted = False
            for terminal in ("base", "collector"):
                other = self.extraction.probe(unit.terminals[terminal], "tap")
                shorted = shorted or (other is not None and other.cluster_id == net.cluster_id)
            if not shorted:
                unit.role = "core"
                unit.emitter_net = net.cluster_id
        return units

    # res_xhigh_po segments, one a poly piece under both resistor markers
    def find_segments(self):
        polyres = self.shapes("polyres")
        urpm = self.shapes("urpm")
        segments = []
        for piece in self.shapes("poly").merged().each():
            poly = db.Region(piece)
            if (poly & polyres).is_empty() or (poly & urpm).is_empty():
                continue
            heads = sorted((poly - polyres).merged().each(), key=lambda head: head.bbox().center().y)
            segment = Segment(piece.bbox(), [db.Region(head) for head in heads])
            if len(heads) != 2:
                self.faults.append(f"resistor segment at {self.where(segment.outline)} "
                                   f"has {len(heads)} heads, not 2")
            segments.append(segment)
        return segments

    def group_units(self):
        if not self.units:
            return []
        least = min(min(unit.marker.width(), unit.marker.height()) for unit in self.units)
        markers = db.Region()
        for unit in self.units:
            markers.insert(unit.marker)
        groups = []
        for group in markers.sized(least // 4).merged().each():
            outline = db.Region(group)
            members = [unit for unit in self.units if not (db.Region(unit.marker) & outline).is_empty()]
            groups.append(self.pnp_array(members))
        return sorted(groups, key=lambda array: (array.frame.left, array.frame.bottom))

    def pnp_array(self, units):
        width = units[0].marker.width()
        height = units[0].marker.height()
        step_x = smallest_step([unit.marker.left for unit in units], width // 2)
        step_y = smallest_step([unit.marker.bottom for unit in units], height // 2)
        step_x = step_x or step_y or width
        step_y = step_y or step_x
        origin_x = min(unit.marker.left for unit in units)
        origin_y = min(unit.marker.bottom for unit in units)

        slots = {}
        for unit in units:
            unit.slot = (round((unit.marker.bottom - origin_y) / step_y),
                         round((unit.marker.left - origin_x) / step_x))
            slots[unit.slot] = unit
        core = {slot for slot, unit in slots.items() if unit.role == "core"}
        required = set()
        for row, col in core:
            for dr in (-1, 0, 1):
                for dc in (-1, 0, 1):
                    if (row + dr, col + dc) not in core:
                        required.add((row + dr, col + dc))

        every = set(slots) | required
        top = max(row for row, _ in every)
        left = min(col for _, col in every)

        def slot_box(slot):
            row, col = slot
            x = origin_x + col * step_x
            y = origin_y + row * step_y
            return db.Box(x, y, x + width, y + height)

        frame = db.Box()
        for slot in every:
            frame += slot_box(slot)
        array = Array("PNP array", units, frame, [unit.marker for unit in units], max(step_x, step_y))
        array.grid = (slots, every, top, left)

        for slot in sorted(required - set(slots), key=lambda slot: (-slot[0], slot[1])):
            array.faults.append(f"PNP array: dummy position row {top - slot[0]} col {slot[1] - left} "
                                f"at {self.where(slot_box(slot))} is empty")
        for unit in sorted(units, key=lambda unit: (-unit.marker.bottom, unit.marker.left)):
            if unit.role == "core":
                continue
            for terminal in TERMINALS:
                part = unit.terminals[terminal]
                conductor = "diff" if terminal == "emitter" else "tap"
                if not part.is_empty() and not self.extraction.on_net(part, conductor):
                    array.faults.append(f"PNP array: dummy at {self.where(unit.marker)} has its {terminal} "
                                        f"not tied to {self.net_name} in metal")
        return array

    # rows: bodies level with each other, then split where the row breaks off
    def group_segments(self):
        levels = []
        for segment in sorted(self.segments, key=lambda segment: segment.outline.center().y):
            outline = segment.outline
            for level in levels:
                other = level[0].outline
                if (other.bottom <= outline.center().y <= other.top
                        and outline.bottom <= other.center().y <= outline.top):
                    level.append(segment)
                    break
            else:
                levels.append([segment])

        rows = []
        for level in levels:
            level.sort(key=lambda segment: segment.centre_x)
            least = min(segment.outline.width() for segment in level)
            step = smallest_step([segment.centre_x for segment in level], least // 2)
            row = [level[0]]
            for segment in level[1:]:
                if step is not None and segment.centre_x - row[-1].centre_x > ROW_BREAK * step:
                    rows.append(row)
                    row = []
                row.append(segment)
            rows.append(row)
        return sorted((self.resistor_row(row) for row in rows),
                      key=lambda array: (array.frame.left, array.frame.bottom))

    def resistor_row(self, segments):
        least = min(segment.outline.width() for segment in segments)
        step = smallest_step([segment.centre_x for segment in segments], least // 2)
        frame = db.Box()
        for segment in segments:
            frame += segment.outline
        array = Array("resistor row", segments, frame, [segment.outline for segment in segments],
                      step or 2 * least)

        if step is not None:
            for first, second in zip(segments, segments[1:]):
                spacing = second.centre_x - first.centre_x
                if spacing <= 1.5 * step:
                    continue
                for k in range(1, round(spacing / step)):
                    position = first.outline.moved(k * step, 0)
                    array.faults.append(f"resistor row: position at {self.where(position)} is empty")

        ends = [("left", segments[0])]
        if len(segments) > 1:
            ends.append(("right", segments[-1]))
        for side, segment in ends:
            if len(segment.heads) != 2:
                continue
            loose = [(name, head) for name, head in zip(("bottom", "top"), segment.heads)
                     if not self.extraction.on_net(head, "poly")]
            if len(loose) == 2:
                array.faults.append(f"resistor row: no dummy at the {side} end, the end segment at "
                                    f"{self.where(segment.outline)} is not tied to {self.net_name}")
            elif loose:
                name, head = loose[0]
                array.faults.append(f"resistor row: dummy at the {side} end has its {name} head not tied to "
                                    f"{self.net_name} in metal, head at {self.where(head.bbox())}")
        return array

    # guard rings: p-tap outside every well and every pnp unit
    def find_rings(self):
        arrays = self.pnp_arrays + self.rows
        units = db.Region()
        for unit in self.units:
            units.insert(unit.marker)
        margin = round(0.05 / self.layout.dbu)
        pieces = (self.shapes("tap") - self.shapes("nwell")).merged().not_inside(units.sized(margin))

        devices = []
        for array in arrays:
            devices.append(db.Region())
            for device in array.devices:
                devices[-1].insert(device)

        loose = []
        for piece in pieces.each():
            enclosed = False
            for hole in range(piece.holes()):
                inside = db.Region(db.Polygon(list(piece.each_point_hole(hole))))
                for array, enclosing in zip(arrays, devices):
                    if (enclosing - inside).is_empty():
                        array.closed.append(piece)
                        enclosed = True
            if not enclosed:
                loose.append(piece)

        for piece in loose:
            reach = [(distance(piece.bbox(), array.frame), index) for index, array in enumerate(arrays)
                     if distance(piece.bbox(), array.frame) <= RING_REACH * array.step]
            if reach:
                arrays[min(reach)[1]].open.append(piece)

    def ring_faults(self, array):
        faults = []
        pieces = array.closed or array.open
        if not pieces:
            return [f"{array.kind} at {self.where(array.frame)} has no guard ring"]
        if not array.closed:
            faults += self.ring_gaps(array)
        for piece in pieces:
            if not self.extraction.on_net(db.Region(piece), "tap"):
                faults.append(f"{array.kind}: guard ring at {self.where(piece.bbox())} "
                              f"is not joined to {self.net_name} in metal")
        return faults

    # the ring's frame less the tap that covers it
    def ring_gaps(self, array):
        ring = db.Region()
        for piece in array.open:
            ring.insert(piece)
        ring.merge()
        outer = ring.bbox()

        # ring width, from the inner edge nearest each side; edges run with the tap on their right
        widths = []
        for edge in ring.edges().each():
            if edge.dx() == 0 and edge.dy() < 0 and edge.p1.x > outer.left:
                widths.append(edge.p1.x - outer.left)
            if edge.dx() == 0 and edge.dy() > 0 and edge.p1.x < outer.right:
                widths.append(outer.right - edge.p1.x)
            if edge.dy() == 0 and edge.dx() > 0 and edge.p1.y > outer.bottom:
                widths.append(edge.p1.y - outer.bottom)
            if edge.dy() == 0 and edge.dx() < 0 and edge.p1.y < outer.top:
                widths.append(outer.top - edge.p1.y)
        width = min(widths)

        # a side left out with its corners moves the box edge inward, so place it where its opposite side is
        frame = array.frame
        tap = self.shapes("tap")
        bands = {
            "left": db.Box(outer.left, outer.bottom, outer.left + width, outer.top),
            "right": db.Box(outer.right - width, outer.bottom, outer.right, outer.top),
            "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
            "top": db.Box(outer.left, outer.top - width, outer.right, outer.top),
        }
        clearances = {
            "left": frame.left - outer.left,
            "right": outer.right - frame.right,
            "bottom": frame.bottom - outer.bottom,
            "top": outer.top - frame.top,
        }
        present = {side: 2 * (db.Region(band) & tap).area() >= band.area() for side, band in bands.items()}
        opposite = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
        placed = {}
        for side in bands:
            if present[side]:
                placed[side] = clearances[side]
            elif present[opposite[side]]:
                placed[side] = clearances[opposite[side]]
            else:
                placed[side] = max([clearances[other] for other in bands if present[other]],
                                   default=clearances[side])
        outer = db.Box(frame.left - placed["left"], frame.bottom - placed["bottom"],
                       frame.right + placed["right"], frame.top + placed["top"])

        band = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
        gaps = (band - tap).merged()
        if gaps.is_empty():
            return [f"{array.kind}: guard ring at {self.where(outer)} does not surround the array"]
        boxes = sorted((gap.bbox() for gap in gaps.each()), key=lambda box: (box.left, box.bottom))
        return [f"{array.kind}: guard ring is not closed, gap at {self.where(box)}" for box in boxes]

    def run(self):
        self.find_rings()
        faults = list(self.faults)
        for array in self.pnp_arrays + self.rows:
            faults += array.faults + self.ring_faults(array)
        return faults

    # one letter a slot, top row first, as in the design's slot map
    def roles(self):
        if not self.pnp_arrays:
            raise CannotRun(f"{self.cell.name} has no PNP unit")
        maps = []
        for array in self.pnp_arrays:
            slots, every, top, left = array.grid
            counts = {}
            for unit in array.members:
                if unit.role == "core":
                    counts[unit.emitter_net] = counts.get(unit.emitter_net, 0) + 1
            bottom = min(row for row, _ in every)
            right = max(col for _, col in every)
            lines = []
            for row in range(top, bottom - 1, -1):
                letters = []
                for col in range(left, right + 1):
                    unit = slots.get((row, col))
                    if unit is None:
                        letters.append(".")
                    elif unit.role != "core":
                        letters.append("d")
                    else:
                        letters.append("1" if counts[unit.emitter_net] == 1 else "2")
                lines.append(" ".join(letters))
            maps.append("\n".join(lines))
        return "\n\n".join(maps)


def main(arguments):
    options = [argument for argument in arguments if argument.startswith("--")]
    operands = [argument for argument in arguments if not argument.startswith("--")]
    if len(operands) != 3 or any(option != "--roles" for option in options):
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name, net_name = operands
    try:
        checker = Checker(path, cell_name, net_name)
        if options:
            print(checker.roles())
            return 0
        faults = checker.run()
    except CannotRun as error:
        print(f"{cell_name} layout check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # an error in the check itself stops it as unable to run, so it never reads as a plain fail
        traceback.print_exc()
        print(f"{cell_name} layout check: cannot run: {error}", file=sys.stderr)
        return 2

    for fault in faults:
        print(f"{cell_name} layout check: {fault}")
    verdict = "fail" if faults else "pass"
    print(f"{cell_name} layout check: {len(checker.units)} PNP units in {len(checker.pnp_arrays)} arrays, "
          f"{len(checker.segments)} resistor segments in {len(checker.rows)} rows, "
          f"{len(faults)} faults: {verdict}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
