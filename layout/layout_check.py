#!/usr/bin/env python3
import sys
from collections import Counter
from fractions import Fraction

# the sibling modules are imported from the source tree, so keep their bytecode cache out of it
sys.dont_write_bytecode = True
from crash_exit import install  # noqa: E402

USAGE = "usage: layout_check.py [--roles] GDS CELL NET [WELL_NET]"

install("layout check")

import klayout.db as db  # noqa: E402

from net_check import LAYERS, METALS, CannotRun, conductor_layers, load, pin_net, scratch_layer, um  # noqa: E402

# device layers, GDS layer and datatype
DEVICE_LAYERS = {
    "pnp": (82, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
}

# implants and markers that tell one device of the kit from another
MARKERS = {
    "nwell": (64, 20),
    "pnp": (82, 44),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}
TERMINALS = ("emitter", "base", "collector")
CUTS = ["licon", "mcon", "via", "via2", "via3", "via4"]
NAMES = {"tap": "tap", "li1": "li1", "met1": "metal1"}

# pins of the core's devices: each emitter's pin, and each resistor's ends. A cell that holds the
# arrays and the amplifier as subcells has none of these pins in its top cell, so it is judged by
# its devices instead. vref is left out of the resistors' pins that decide this, since the block
# carries it as a port
EMITTERS = {"q1": "e1", "q2": "e2"}
RESISTORS = [("R1", "vb", "ve2"), ("R2a", "vref", "va"), ("R2b", "vref", "vb")]
RESISTOR_PINS = ("va", "vb", "ve2")

# the amplifier's input pair, one side a gate pin
PAIR = ("inp", "inn")

# limits in um: the spread of the centroids of R1, R2a and R2b along the row, the distance of Q1 and of
# the centroid of Q2 from the PNP array's centre, a dummy's width and length against the active
# devices', and the longest stretch of a guard ring side without a licon or an mcon
CENTROID_SPREAD = 0.05
CENTRE_OFFSET = 0.05
DUMMY_SIZE = 0.01
CONTACT_GAP = 1.0

# limits in um for the amplifier: the distance between the gate centroids of the two sides of the
# input pair or of the load, and a side's total gate width against the other side's and a unit's
# gate length against the others'
GATE_CENTROID = 0.05
SIDE_SIZE = 0.01

# limits in steps of the array: a row breaks where neighbours stand further apart than ROW_BREAK,
# a position between neighbours further apart than EMPTY_POSITION is empty, and an open ring
# belongs to the nearest array within RING_REACH
ROW_BREAK = 4
EMPTY_POSITION = 1.5
RING_REACH = 2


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


# the most common spacing of neighbours further apart than least, the smaller on a tie
def common_step(positions, least):
    ordered = sorted(set(positions))
    steps = Counter(b - a for a, b in zip(ordered, ordered[1:]) if b - a > least)
    if not steps:
        return None
    return min(steps, key=lambda step: (-steps[step], step))


def centre(box):
    return (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))


def marker_names(names):
    return " ".join(names) or "no marker"


# how many of a device's parts, or all of them
def share(count, total, part):
    if count == 0:
        return None
    if count == total:
        return f"its {part}" if total == 1 else f"its {part}s"
    return f"{count} of its {total} {part}s"


def most_common(values):
    counts = Counter(values)
    return max(counts, key=lambda value: (counts[value], value))


class Extraction:
    def __init__(self, layout, cell, found, net_name):
        self.layout = layout
        self.cell = cell
        self.found = found

        # resistor heads conduct, bodies do not, so each head keeps its own net
        heads = region(layout, cell, DEVICE_LAYERS["poly"]) - region(layout, cell, DEVICE_LAYERS["polyres"])
        layers, joins = conductor_layers(layout, cell)
        layers["poly"] = scratch_layer(layout, cell, heads)

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n.threads = 1
        self.conductors = {}
        for name, index in layers.items():
            self.conductors[name] = l2n.make_layer(index, name)
        for conductor in self.conductors.values():
            l2n.connect(conductor)
        for lower, upper in joins + [("poly", "licon")]:
            l2n.connect(self.conductors[lower], self.conductors[upper])
        l2n.extract_netlist()
        self.l2n = l2n

        self.faults = []
        self.pins = {}
        self.net = self.pin(net_name)[0]
        self.net_shapes = {}

    def labelled(self, names):
        return any(port[0] in names for port in self.found)

    def pin(self, name):
        if name not in self.pins:
            net, metal, _, faults = pin_net(self.layout, self.cell, self.l2n, self.conductors, self.found, name)
            self.faults += faults
            self.pins[name] = (net, metal)
        return self.pins[name]

    def on_net(self, part, conductor, net=None):
        net = net or self.net
        key = (net.cluster_id, conductor)
        if key not in self.net_shapes:
            self.net_shapes[key] = self.l2n.shapes_of_net(net, self.conductors[conductor], True)
        return covered(part, self.net_shapes[key])

    def probe(self, part, conductor):
        for polygon in part.each():
            return self.l2n.probe_net(self.conductors[conductor], inner_point(polygon))
        return None

    def same(self, first, second):
        return first is not None and second is not None and first.cluster_id == second.cluster_id

    def extent(self, net):
        box = db.Box()
        for conductor in self.conductors.values():
            box += self.l2n.shapes_of_net(net, conductor, True).bbox()
        return box

    # cuts of one layer on a net whose centres lie in a box
    def cuts(self, net, layer, box):
        shapes = self.l2n.shapes_of_net(net, self.conductors[layer], True).merged()
        return sum(1 for cut in shapes.each() if box.contains(cut.bbox().center()))


class Unit:
    def __init__(self, marker, emitter, base, collector):
        self.marker = marker
        self.terminals = {"emitter": emitter, "base": base, "collector": collector}
        self.role = "dummy"
        self.emitter_net = None
        self.pin_metal = None
        self.device = ()
        self.slot = None

    @property
    def size(self):
        box = self.terminals["emitter"].bbox()
        return (box.width(), box.height())


class Segment:
    def __init__(self, outline, body, heads, device):
        self.outline = outline
        self.body = body
        self.heads = heads
        self.device = device
        self.nets = []

    @property
    def centre_x(self):
        return self.outline.center().x

    @property
    def size(self):
        return (self.body.width(), self.body.height())


class Transistor:
    def __init__(self, outline, fingers, strips, device):
        self.outline = outline
        self.fingers = fingers
        self.strips = strips
        self.device = device
        self.kind = "pfet" if "psdm" in device else "nfet" if "nsdm" in device else None
        self.gates = []
        self.nets = []
        self.dummy = False

    @property
    def width(self):
        return sum(width for _, width, _ in self.fingers)

    @property
    def length(self):
        return most_common(length for _, _, length in self.fingers)

    @property
    def centre_x(self):
        return self.outline.center().x

    # the gate area's centroid, and the area
    def moment(self):
        area = 0
        x = y = 0
        for gate, width, length in self.fingers:
            weight = width * length
            middle = centre(gate.bbox())
            area += weight
            x += weight * middle[0]
            y += weight * middle[1]
        return area, x, y

    def level(self, other):
        return self.outline.bottom < other.outline.top and other.outline.bottom < self.outline.top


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
    def __init__(self, path, cell_name, net_name, well_name=None):
        self.layout, self.cell, found = load(path, cell_name)
        self.net_name = net_name
        self.well_name = well_name
        self.extraction = Extraction(self.layout, self.cell, found, net_name)
        self.well = self.extraction.pin(well_name)[0] if well_name else None
        self.faults = []
        if self.extraction.same(self.well, self.extraction.net):
            self.faults.append(f"{well_name} and {net_name} are one net")
        self.emitter_pins = self.extraction.labelled(EMITTERS.values())
        self.units = self.find_units()
        self.segments = self.find_segments()
        self.transistors = self.find_transistors()
        if not self.units and not self.segments and not self.transistors:
            raise CannotRun(f"{cell_name} has no PNP unit, no resistor segment and no MOS device")
        self.pnp_arrays = self.group_units()
        self.rows = self.group_segments()
        self.amplifiers = [self.amplifier()] if self.transistors else []
        self.faults += self.matching() if self.segments else []

    def where(self, box):
        return um(self.layout, box)

    def length(self, value):
        return f"{float(value) * self.layout.dbu:.3f}"

    def limit(self, value):
        return round(value / self.layout.dbu)

    def shapes(self, name):
        spec = DEVICE_LAYERS.get(name) or MARKERS.get(name) or LAYERS[name]
        return region(self.layout, self.cell, spec)

    # the implants and markers over a device
    def device(self, area):
        return tuple(name for name in MARKERS if not (self.shapes(name) & area).is_empty())

    def different(self, first, second):
        return abs(first - second) > self.limit(DUMMY_SIZE)

    # pnp units, one a marker, each Q1 or Q2 by the pin its emitter reaches. Without emitter pins
    # every unit whose emitter leaves it untied is a core unit, told Q1 or Q2 later by its array
    def find_units(self):
        markers = self.shapes("pnp").merged()
        if markers.is_empty():
            return []
        pins = {}
        if self.emitter_pins:
            pins = {role: self.extraction.pin(name) for role, name in EMITTERS.items()}
        nwell = self.shapes("nwell")
        diff = self.shapes("diff")
        tap = self.shapes("tap").merged()
        units = []
        for marker in markers.each():
            area = db.Region(marker)
            unit = Unit(marker.bbox(), diff & nwell & area, tap & nwell & area, (tap & area) - nwell)
            unit.device = self.device(area)
            units.append(unit)
            for terminal in TERMINALS:
                if unit.terminals[terminal].is_empty():
                    self.faults.append(f"PNP unit at {self.where(unit.marker)} has no {terminal}")
            emitter = unit.terminals["emitter"]
            if emitter.is_empty() or self.extraction.on_net(emitter, "diff"):
                continue
            net = self.extraction.probe(emitter, "diff")
            for role, (pin, metal) in pins.items():
                if self.extraction.same(net, pin):
                    unit.role = role
                    unit.emitter_net = net
                    unit.pin_metal = metal
            if unit.role != "dummy":
                continue

            # an emitter shorted to its own base or collector, or whose net stays inside its own unit,
            # is a dummy that lost its tie
            if net is None or self.extraction.extent(net).inside(unit.marker):
                continue
            shorted = False
            for terminal in ("base", "collector"):
                other = self.extraction.probe(unit.terminals[terminal], "tap")
                shorted = shorted or self.extraction.same(other, net)
            if not shorted:
                unit.role = "core"
                unit.emitter_net = net
                if self.emitter_pins:
                    self.faults.append(f"PNP unit at {self.where(unit.marker)} has its emitter on neither "
                                       f"{EMITTERS['q1']}, {EMITTERS['q2']} nor {self.net_name}")
        return units

    # res_xhigh_po segments, one a poly piece under the poly resistor marker
    def find_segments(self):
        polyres = self.shapes("polyres")
        segments = []
        for piece in self.shapes("poly").merged().each():
            poly = db.Region(piece)
            body = poly & polyres
            if body.is_empty():
                continue
            heads = sorted((poly - polyres).merged().each(), key=lambda head: head.bbox().center().y)
            segment = Segment(piece.bbox(), body.bbox(), [db.Region(head) for head in heads], self.device(body))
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

    # without emitter pins, Q1 is the core unit that stands alone on its emitter net and Q2 the
    # units that share the other
    def unit_roles(self, units):
        nets = {}
        for unit in units:
            if unit.role == "core":
                nets.setdefault(unit.emitter_net.cluster_id, []).append(unit)
        if len(nets) != 2:
            return [f"PNP array: the emitters of its core units are on {len(nets)} nets, not 2"]
        fewer, more = sorted(nets.values(), key=len)
        if len(fewer) == len(more):
            return [f"PNP array: both emitter nets of its core units hold {len(fewer)} units, "
                    f"so Q1 cannot be told from Q2"]
        for role, members in (("q1", fewer), ("q2", more)):
            for unit in members:
                unit.role = role
        return []

    def emitter_name(self, role):
        return EMITTERS[role] if self.emitter_pins else f"the {role.upper()} emitter net"

    def pnp_array(self, units):
        roles = [] if self.emitter_pins else self.unit_roles(units)
        width = units[0].marker.width()
        height = units[0].marker.height()
        step_x = common_step([unit.marker.left for unit in units], width // 2)
        step_y = common_step([unit.marker.bottom for unit in units], height // 2)
        step_x = step_x or step_y or width
        step_y = step_y or step_x
        origin_x = min(unit.marker.left for unit in units)
        origin_y = min(unit.marker.bottom for unit in units)

        slots = {}
        for unit in units:
            unit.slot = (round((unit.marker.bottom - origin_y) / step_y),
                         round((unit.marker.left - origin_x) / step_x))
            slots[unit.slot] = unit
        core = {slot for slot, unit in slots.items() if unit.role != "dummy"}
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
        for unit in units:
            frame += unit.marker
        for slot in required - set(slots):
            frame += slot_box(slot)
        array = Array("PNP array", units, frame, [unit.marker for unit in units], max(step_x, step_y))
        array.grid = (slots, every, top, left)
        array.faults += roles

        for slot in sorted(required - set(slots), key=lambda slot: (-slot[0], slot[1])):
            array.faults.append(f"PNP array: dummy position row {top - slot[0]} col {slot[1] - left} "
                                f"at {self.where(slot_box(slot))} is empty")
        ordered = sorted(units, key=lambda unit: (-unit.marker.bottom, unit.marker.left))
        for unit in ordered:
            if unit.role != "dummy":
                continue
            for terminal in TERMINALS:
                part = unit.terminals[terminal]
                conductor = "diff" if terminal == "emitter" else "tap"
                if not part.is_empty() and not self.extraction.on_net(part, conductor):
                    array.faults.append(f"PNP array: dummy at {self.where(unit.marker)} has its {terminal} "
                                        f"not tied to {self.net_name} in metal")
        array.faults += self.unit_dummies(ordered)
        array.faults += self.unit_matching(ordered, not roles)
        return array

    # every dummy the device and emitter size of the core units
    def unit_dummies(self, units):
        core = [unit for unit in units if unit.role != "dummy"]
        if not core:
            return []
        faults = []
        device = most_common(unit.device for unit in core)
        size = most_common(unit.size for unit in core)
        for unit in units:
            if unit.role != "dummy" or unit.terminals["emitter"].is_empty():
                continue
            if unit.device != device:
                faults.append(f"PNP array: dummy at {self.where(unit.marker)} is not the core units' device, "
                              f"it has {marker_names(unit.device)} where they have {marker_names(device)}")
            if any(self.different(own, other) for own, other in zip(unit.size, size)):
                faults.append(f"PNP array: dummy at {self.where(unit.marker)} has an emitter of "
                              f"{self.length(unit.size[0])} by {self.length(unit.size[1])} um, the core units "
                              f"{self.length(size[0])} by {self.length(size[1])} um")
        return faults

    # one Q1 at the array's centre, the centroid of Q2 there too, and the same cuts on every emitter path
    def unit_matching(self, units, told):
        faults = []
        q1 = [unit for unit in units if unit.role == "q1"]
        q2 = [unit for unit in units if unit.role == "q2"]
        if len(q1) != 1 and told:
            faults.append(f"PNP array: {len(q1)} units reach {self.emitter_name('q1')}, not 1")
        if not q2 and told:
            faults.append(f"PNP array: no unit reaches {self.emitter_name('q2')}")
        box = db.Box()
        for unit in units:
            box += unit.marker
        middle = centre(box)
        places = []
        if len(q1) == 1:
            places.append(("Q1", centre(q1[0].marker), self.where(q1[0].marker)))
        if q2:
            points = [centre(unit.marker) for unit in q2]
            x = sum(point[0] for point in points) / len(points)
            y = sum(point[1] for point in points) / len(points)
            places.append(("the centroid of Q2", (x, y), self.point(x, y)))
        for name, (x, y), place in places:
            dx = x - middle[0]
            dy = y - middle[1]
            if dx * dx + dy * dy > self.limit(CENTRE_OFFSET) ** 2:
                offset = (float(dx * dx + dy * dy)) ** 0.5
                faults.append(f"PNP array: {name} at {place} is {self.length(offset)} um from the array's centre "
                              f"at {self.point(*middle)}, over {CENTRE_OFFSET:.3f} um")

        paths = {id(unit): self.emitter_path(unit) for unit in q1 + q2}
        if paths and not self.emitter_pins:
            used = [index for index, cut in enumerate(CUTS) if any(path[cut] for path in paths.values())]
            levels = CUTS[:max(used, default=0) + 1]
            paths = {key: {cut: path[cut] for cut in levels} for key, path in paths.items()}
        if paths:
            usual = most_common(tuple(path.items()) for path in paths.values())
            for unit in q1 + q2:
                path = paths[id(unit)]
                if tuple(path.items()) != usual:
                    faults.append(f"PNP array: {unit.role.upper()} unit at {self.where(unit.marker)} reaches "
                                  f"{self.emitter_name(unit.role)} through {self.counts(path)}, "
                                  f"where the other core units have {self.counts(dict(usual))}")
        return faults

    # contacts and vias on the unit's emitter net inside the unit, from the diffusion up to the pin's
    # metal, or up to the top without a pin
    def emitter_path(self, unit):
        levels = CUTS[:METALS.index(unit.pin_metal) + 1] if unit.pin_metal else CUTS
        return {cut: self.extraction.cuts(unit.emitter_net, cut, unit.marker) for cut in levels}

    def counts(self, path):
        return ", ".join(f"{count} {cut}" for cut, count in path.items())

    def point(self, x, y):
        return f"({float(x) * self.layout.dbu:.3f}, {float(y) * self.layout.dbu:.3f}) um"

    # rows: bodies level with each other, then split where the row breaks off or where a p-tap, the
    # side of a guard ring, stands between neighbours
    def group_segments(self):
        taps = self.shapes("tap") - self.shapes("nwell")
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
            step = common_step([segment.centre_x for segment in level], least // 2)
            row = [level[0]]
            for segment in level[1:]:
                apart = step is not None and segment.centre_x - row[-1].centre_x > ROW_BREAK * step
                if apart or self.tap_between(taps, row[-1].outline, segment.outline):
                    rows.append(row)
                    row = []
                row.append(segment)
            rows.append(row)
        return sorted((self.resistor_row(row) for row in rows),
                      key=lambda array: (array.frame.left, array.frame.bottom))

    def tap_between(self, taps, first, second):
        bottom = max(first.bottom, second.bottom)
        top = min(first.top, second.top)
        if second.left <= first.right or top <= bottom:
            return False
        return not (taps & db.Region(db.Box(first.right, bottom, second.left, top))).is_empty()

    def resistor_row(self, segments):
        least = min(segment.outline.width() for segment in segments)
        step = common_step([segment.centre_x for segment in segments], least // 2)
        frame = db.Box()
        for segment in segments:
            frame += segment.outline
        array = Array("resistor row", segments, frame, [segment.outline for segment in segments],
                      step or 2 * least)

        if step is not None:
            for first, second in zip(segments, segments[1:]):
                spacing = second.centre_x - first.centre_x
                if spacing <= EMPTY_POSITION * step:
                    continue
                for k in range(1, round(spacing / step)):
                    position = first.outline.moved(k * step, 0)
                    array.faults.append(f"resistor row: position at {self.where(position)} is empty")

        dummies = [segment for segment in segments if len(segment.heads) == 2
                   and all(self.extraction.on_net(head, "poly") for head in segment.heads)]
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
                dummies.append(segment)
        array.faults += self.segment_dummies(segments, dummies)
        return array

    # every dummy the device, width and length of the active segments
    def segment_dummies(self, segments, dummies):
        active = [segment for segment in segments if segment not in dummies]
        if not active:
            return []
        faults = []
        device = most_common(segment.device for segment in active)
        width = most_common(segment.size[0] for segment in active)
        length = most_common(segment.size[1] for segment in active)
        for segment in dummies:
            place = self.where(segment.outline)
            if segment.device != device:
                faults.append(f"resistor row: dummy at {place} is not the active segments' device, "
                              f"it has {marker_names(segment.device)} where they have {marker_names(device)}")
            if self.different(segment.size[0], width):
                faults.append(f"resistor row: dummy at {place} is {self.length(segment.size[0])} um wide, "
                              f"the active segments {self.length(width)} um")
            if self.different(segment.size[1], length):
                faults.append(f"resistor row: dummy at {place} is {self.length(segment.size[1])} um long, "
                              f"the active segments {self.length(length)} um")
        return faults

    # each resistor the chain of segments between its two pins, and the length-weighted
    # centroids of all three close together along the row
    def matching(self):
        faults = []
        links = {}
        for segment in self.segments:
            if len(segment.heads) != 2:
                continue
            segment.nets = [self.extraction.probe(head, "poly") for head in segment.heads]
            if any(net is None or self.extraction.same(net, self.extraction.net) for net in segment.nets):
                continue
            first, second = (net.cluster_id for net in segment.nets)
            links.setdefault(first, []).append((segment, second))
            links.setdefault(second, []).append((segment, first))

        if self.units and not self.extraction.labelled(RESISTOR_PINS):
            chains, traced = self.core_chains(links)
            faults += traced
        else:
            chains = []
            for name, start, end in RESISTORS:
                begin = self.extraction.pin(start)[0].cluster_id
                finish = self.extraction.pin(end)[0].cluster_id
                chain = self.chain(links, begin, finish)
                if not chain:
                    faults.append(f"resistor row: no chain of segments joins {start} to {end} for {name}")
                    continue
                chains.append((name, chain))

        centroids = []
        for name, chain in chains:
            weight = sum(segment.size[1] for segment in chain)
            moment = sum(segment.size[1] * Fraction(segment.body.left + segment.body.right, 2) for segment in chain)
            centroids.append((name, moment / weight))

        if len(centroids) == len(RESISTORS):
            positions = [position for _, position in centroids]
            spread = max(positions) - min(positions)
            if spread > self.limit(CENTROID_SPREAD):
                places = ", ".join(f"{name} at x = {self.length(position)}" for name, position in centroids)
                faults.append(f"resistor row: the centroids of {', '.join(name for name, _ in centroids[:-1])} "
                              f"and {centroids[-1][0]} lie {self.length(spread)} um apart, over "
                              f"{CENTROID_SPREAD:.3f} um: {places} um")
        return faults

    # breadth first over the segments, from one pin's net to the other's
    def chain(self, links, begin, finish):
        steps = self.walk(links, begin, finish)
        return [segment for segment, _ in steps] if steps else None

    # the segments from one net to another in order, each with the net it reaches
    def walk(self, links, begin, finish):
        if begin == finish:
            return None
        previous = {begin: None}
        queue = [begin]
        while queue and finish not in previous:
            net = queue.pop(0)
            for segment, other in links.get(net, []):
                if other not in previous:
                    previous[other] = (segment, net)
                    queue.append(other)
        if finish not in previous:
            return None
        steps = []
        net = finish
        while previous[net] is not None:
            segment, before = previous[net]
            steps.append((segment, net))
            net = before
        return steps[::-1]

    # without the resistors' pins, the chain from Q1's emitter to Q2's holds R2a, R2b and R1 in that
    # order, and it breaks at vref and vb, the two nets along it that meet a device
    def core_chains(self, links):
        nets = {}
        for unit in self.units:
            if unit.role in EMITTERS:
                nets.setdefault(unit.role, set()).add(unit.emitter_net.cluster_id)
        if any(len(nets.get(role, ())) != 1 for role in EMITTERS):
            return [], ["resistor row: no single Q1 and Q2 emitter net to trace R1, R2a and R2b between"]
        (begin,), (finish,) = nets["q1"], nets["q2"]
        steps = self.walk(links, begin, finish)
        if not steps:
            return [], ["resistor row: no chain of segments joins the Q1 emitter net to the Q2 emitter net"]
        found = {net.cluster_id: net for segment in self.segments for net in segment.nets if net is not None}

        # heads counted in the rows of the chain alone, since vref may also feed a segment of another row
        chain = {id(segment) for segment, _ in steps}
        rows = [row for row in self.rows if any(id(segment) in chain for segment in row.members)]
        heads = Counter(net.cluster_id for row in rows for segment in row.members for net in segment.nets
                        if net is not None)
        joined = [net for _, net in steps[:-1] if heads[net] > 2]
        if joined:
            return [], [f"resistor row: {heads[net]} segment heads share one net along the chain from the Q1 "
                        f"emitter net to the Q2 emitter net, where a link joins 2, over "
                        f"{self.where(self.extraction.extent(found[net]))}" for net in joined]
        taps = [index for index, (_, net) in enumerate(steps[:-1]) if self.meets_device(found[net])]
        if len(taps) != 2:
            return [], [f"resistor row: the chain of segments from the Q1 emitter net to the Q2 emitter net "
                        f"meets a device at {len(taps)} nets along it, not 2"]
        segments = [segment for segment, _ in steps]
        first, second = taps
        return [("R1", segments[second + 1:]), ("R2a", segments[:first + 1]),
                ("R2b", segments[first + 1:second + 1])], []

    # a net meets a device on diffusion, or on poly across diffusion, a gate
    def meets_device(self, net):
        l2n = self.extraction.l2n
        conductors = self.extraction.conductors
        if not l2n.shapes_of_net(net, conductors["diff"], True).is_empty():
            return True
        poly = l2n.shapes_of_net(net, conductors["poly"], True)
        return not poly.interacting(self.shapes("diff")).is_empty()

    # mos devices, one a piece of diffusion with the gates across it, nfet or pfet by its implant.
    # A gate's length runs between the two strips of diffusion beside it
    def find_transistors(self):
        poly = self.shapes("poly")
        transistors = []
        for piece in self.shapes("diff").merged().each():
            area = db.Region(piece)
            gates = (area & poly).merged()
            if gates.is_empty():
                continue
            strips = (area - poly).merged()
            fingers = []
            for gate in sorted(gates.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom)):
                box = gate.bbox()
                left = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top))
                right = db.Region(db.Box(box.right, box.bottom, box.right + 1, box.top))
                across = not strips.interacting(left).is_empty() and not strips.interacting(right).is_empty()
                length = box.width() if across else box.height()
                fingers.append((gate, gate.area() // length, length))
            pieces = sorted(strips.each(), key=lambda strip: (strip.bbox().left, strip.bbox().bottom))
            transistor = Transistor(piece.bbox(), fingers, [db.Region(strip) for strip in pieces], self.device(area))
            transistor.gates = [self.extraction.probe(db.Region(gate), "poly") for gate, _, _ in fingers]
            transistor.nets = [self.extraction.probe(strip, "diff") for strip in transistor.strips]
            transistors.append(transistor)

        for transistor in transistors:
            if transistor.kind is None:
                self.faults.append(f"MOS device at {self.where(transistor.outline)} has neither nsdm nor psdm")
                continue
            gates, strips = self.loose(transistor, self.rail(transistor.kind)[0])
            transistor.dummy = not gates and not strips
        return sorted(transistors, key=lambda transistor: (transistor.outline.bottom, transistor.outline.left))

    # nfet devices are held off by the net, pfet devices by the well net
    def rail(self, kind):
        if kind != "pfet":
            return self.extraction.net, self.net_name
        if self.well is None:
            raise CannotRun(f"{self.cell.name} has pfet devices and no well net was given")
        return self.well, self.well_name

    # the gates and diffusion strips of a device that do not reach a net in metal
    def loose(self, transistor, net):
        gates = [gate for gate, _, _ in transistor.fingers
                 if not self.extraction.on_net(db.Region(gate), "poly", net)]
        strips = [strip for strip in transistor.strips if not self.extraction.on_net(strip, "diff", net)]
        return gates, strips

    def on_nets(self, transistor):
        return {net.cluster_id for net in transistor.nets if net is not None}

    # the amplifier: the input pair by the pins on its gates or else by its devices, the load by its
    # drains, the dummies at the ends of their rows, and one guard ring around all its devices
    def amplifier(self):
        active = [transistor for transistor in self.transistors if transistor.kind and not transistor.dummy]
        faults = []
        if self.extraction.labelled(PAIR):
            pair = []
            for name in PAIR:
                net = self.extraction.pin(name)[0]
                side = [transistor for transistor in active if self.extraction.same(transistor.gates[0], net)]
                pair.append((name, side))
        else:
            pair, faults = self.pair_by_devices(active)
        units = [transistor for _, side in pair for transistor in side]

        devices = self.enclosed(units)
        active = [transistor for transistor in active if transistor in devices]
        frame = db.Box()
        for transistor in devices:
            frame += transistor.outline
        outlines = [transistor.outline for transistor in devices]
        least = min(outline.width() for outline in outlines)
        step = common_step([transistor.centre_x for transistor in units], least // 2)
        step = step or max(outline.width() for outline in outlines)
        array = Array("amplifier", devices, frame, outlines, step)
        array.faults += faults

        for name, side in pair:
            if not side:
                array.faults.append(f"input pair: no unit has its gate on {name}")
        if pair and all(side for _, side in pair):
            array.faults += self.matched("input pair", pair)
        array.faults += self.row_dummies("input pair", units, devices)
        if any(transistor.kind == "pfet" for transistor in devices):
            array.faults += self.load([transistor for transistor in active if transistor not in units], devices)
        return array

    # the input pair without its pins: units whose gates are on nets that meet no source or drain,
    # so driven from outside the amplifier, on two such nets whose units share a source net off the
    # rails, the tail. The sides are named in order along x
    def pair_by_devices(self, active):
        strips = set()
        for transistor in self.transistors:
            strips |= self.on_nets(transistor)
        rails = {self.extraction.net.cluster_id}
        if self.well is not None:
            rails.add(self.well.cluster_id)
        inputs = {}
        for transistor in active:
            gates = {gate.cluster_id if gate is not None else None for gate in transistor.gates}
            if len(gates) != 1 or None in gates or gates & strips:
                continue
            inputs.setdefault((transistor.kind, gates.pop()), []).append(transistor)

        couples = []
        keys = sorted(inputs, key=lambda key: min((transistor.centre_x, transistor.outline.bottom)
                                                  for transistor in inputs[key]))
        for index, first in enumerate(keys):
            for second in keys[index + 1:]:
                shared = set()
                for transistor in inputs[first]:
                    shared |= self.on_nets(transistor)
                other = set()
                for transistor in inputs[second]:
                    other |= self.on_nets(transistor)
                if first[0] == second[0] and (shared & other) - rails:
                    couples.append((inputs[first], inputs[second]))
        if len(couples) != 1:
            return [], [f"input pair: {len(couples)} pairs of units have their gates on two nets that meet no "
                        f"source or drain and share a source net, not 1"]
        return [("first", couples[0][0]), ("second", couples[0][1])], []

    # the devices inside the smallest closed guard ring around the input pair, or every device of the
    # cell when no closed ring surrounds the pair
    def enclosed(self, units):
        if not units:
            return self.transistors
        inside = []
        for piece in self.tap_pieces().each():
            if not piece.holes():
                continue
            outline = db.Region(db.Polygon(list(piece.each_point_hull())))
            if all((db.Region(unit.outline) - outline).is_empty() for unit in units):
                inside.append((outline.area(), outline))
        if not inside:
            return self.transistors
        outline = min(inside, key=lambda item: item[0])[1]
        return [transistor for transistor in self.transistors
                if (db.Region(transistor.outline) - outline).is_empty()]

    # the load: pfet units with a strip on the well net, another off it, and the gate on none of their
    # own strips, so that diode-connected devices stay out, on two drain nets. The input side is the
    # one whose drain net shares a device with the load's gate net, through the cascode on that side
    def load(self, active, devices):
        well = self.rail("pfet")[0].cluster_id
        units = []
        for transistor in active:
            nets = self.on_nets(transistor)
            gate = transistor.gates[0]
            diode = gate is None or gate.cluster_id in nets
            if transistor.kind == "pfet" and well in nets and nets - {well} and not diode:
                units.append(transistor)
        drains = {}
        for transistor in units:
            drains.setdefault(tuple(sorted(self.on_nets(transistor) - {well})), []).append(transistor)
        if len(drains) != 2:
            return [f"load: the pfet units fed from {self.well_name} drain into {len(drains)} nets, not 2"]
        faults = []
        gates = {transistor.gates[0].cluster_id for transistor in units}
        if len(gates) != 1:
            faults.append(f"load: the gates of its units are on {len(gates)} nets, not one")

        sides = sorted(drains.items(), key=lambda item: min(transistor.centre_x for transistor in item[1]))
        others = [transistor for transistor in active if transistor not in units]
        inputs = [any(set(drain) | gates <= self.on_nets(transistor) for transistor in others) for drain, _ in sides]
        if inputs.count(True) == 1:
            names = ["input" if side else "output" for side in inputs]
        else:
            names = ["first", "second"]
        named = [(name, side) for name, (_, side) in zip(names, sides)]
        faults += self.matched("load", sorted(named, key=lambda side: side[0] != "input"))
        faults += self.row_dummies("load", units, devices)
        return faults

    # two sides of equal count and total gate width, one gate length, and one gate centroid
    def matched(self, name, sides):
        (first, first_units), (second, second_units) = sides
        faults = []
        if len(first_units) != len(second_units):
            faults.append(f"{name}: the {first} side has {len(first_units)} units and the {second} side "
                          f"{len(second_units)}")
        widths = [sum(transistor.width for transistor in side) for _, side in sides]
        if abs(widths[0] - widths[1]) > self.limit(SIDE_SIZE):
            faults.append(f"{name}: the {first} side has {self.length(widths[0])} um of gate width and the "
                          f"{second} side {self.length(widths[1])} um")
        every = first_units + second_units
        usual = most_common(transistor.length for transistor in every)
        for transistor in sorted(every, key=lambda transistor: (transistor.outline.left, transistor.outline.bottom)):
            if abs(transistor.length - usual) > self.limit(SIDE_SIZE):
                faults.append(f"{name}: unit at {self.where(transistor.outline)} has gates "
                              f"{self.length(transistor.length)} um long, the other units {self.length(usual)} um")

        centroids = []
        for _, side in sides:
            moments = [transistor.moment() for transistor in side]
            area = sum(moment[0] for moment in moments)
            x = sum(moment[1] for moment in moments)
            y = sum(moment[2] for moment in moments)
            centroids.append((x / area, y / area))
        dx = centroids[0][0] - centroids[1][0]
        dy = centroids[0][1] - centroids[1][1]
        if dx * dx + dy * dy > self.limit(GATE_CENTROID) ** 2:
            apart = float(dx * dx + dy * dy) ** 0.5
            faults.append(f"{name}: the gate centroids of the {first} and {second} sides lie "
                          f"{self.length(apart)} um apart, over {GATE_CENTROID:.3f} um: "
                          f"{first} at {self.point(*centroids[0])}, {second} at {self.point(*centroids[1])}")
        return faults

    # at both ends of each row of units, within EMPTY_POSITION steps, a dummy with every terminal on
    # the rail and of the device and size of the units on both sides
    def row_dummies(self, name, units, devices):
        rows = []
        for transistor in sorted(units, key=lambda transistor: (transistor.outline.bottom, transistor.outline.left)):
            for row in rows:
                if row[0].level(transistor):
                    row.append(transistor)
                    break
            else:
                rows.append([transistor])

        faults = []
        for row in rows:
            row.sort(key=lambda transistor: transistor.centre_x)
            least = min(transistor.outline.width() for transistor in row)
            step = common_step([transistor.centre_x for transistor in row], least // 2) or least
            rail, rail_name = self.rail(row[0].kind)
            for side, end, sign in (("left", row[0], -1), ("right", row[-1], 1)):
                beside = [transistor for transistor in devices if transistor not in row
                          and transistor.level(end) and sign * (transistor.centre_x - end.centre_x) > 0]
                nearest = min(beside, key=lambda transistor: abs(transistor.centre_x - end.centre_x), default=None)
                if nearest is None or abs(nearest.centre_x - end.centre_x) > EMPTY_POSITION * step:
                    faults.append(f"{name}: no dummy at the {side} end of the row, no device stands beside "
                                  f"the unit at {self.where(end.outline)}")
                    continue
                place = self.where(nearest.outline)
                gates, strips = self.loose(nearest, rail)
                if len(gates) == len(nearest.fingers) and len(strips) == len(nearest.strips):
                    faults.append(f"{name}: no dummy at the {side} end of the row, the device beside it at {place} "
                                  f"is not tied to {rail_name}")
                    continue
                parts = [share(len(gates), len(nearest.fingers), "gate"),
                         share(len(strips), len(nearest.strips), "diffusion strip")]
                parts = [part for part in parts if part]
                if parts:
                    faults.append(f"{name}: dummy at {place} has {' and '.join(parts)} not tied to {rail_name} "
                                  f"in metal")
                faults += self.mos_dummy(name, nearest, units)
        return faults

    # a dummy the device, finger count, total width and length of the active units beside it
    def mos_dummy(self, name, dummy, units):
        place = self.where(dummy.outline)
        device = most_common(transistor.device for transistor in units)
        fingers = most_common(len(transistor.fingers) for transistor in units)
        width = most_common(transistor.width for transistor in units)
        length = most_common(transistor.length for transistor in units)
        faults = []
        if dummy.device != device:
            faults.append(f"{name}: dummy at {place} is not the active units' device, it has "
                          f"{marker_names(dummy.device)} where they have {marker_names(device)}")
        if len(dummy.fingers) != fingers:
            count = len(dummy.fingers)
            faults.append(f"{name}: dummy at {place} has {count} finger{'' if count == 1 else 's'}, "
                          f"the active units {fingers}")
        if self.different(dummy.width, width):
            faults.append(f"{name}: dummy at {place} is {self.length(dummy.width)} um wide in all, "
                          f"the active units {self.length(width)} um")
        if self.different(dummy.length, length):
            faults.append(f"{name}: dummy at {place} has gates {self.length(dummy.length)} um long, "
                          f"the active units {self.length(length)} um")
        return faults

    # p-tap outside every well and every pnp unit
    def tap_pieces(self):
        units = db.Region()
        for unit in self.units:
            units.insert(unit.marker)
        margin = round(0.05 / self.layout.dbu)
        return (self.shapes("tap") - self.shapes("nwell")).merged().not_inside(units.sized(margin))

    # guard rings
    def find_rings(self):
        arrays = self.pnp_arrays + self.rows + self.amplifiers
        pieces = self.tap_pieces()

        devices = []
        for array in arrays:
            devices.append(db.Region())
            for device in array.devices:
                devices[-1].insert(device)

        # a piece surrounds an array when its outline does, so that a spine across the array is part of its ring
        loose = []
        for piece in pieces.each():
            enclosed = False
            if piece.holes():
                outline = db.Region(db.Polygon(list(piece.each_point_hull())))
                for array, enclosing in zip(arrays, devices):
                    if (enclosing - outline).is_empty():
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
        if not array.closed and not array.open:
            return [f"{array.kind} at {self.where(array.frame)} has no guard ring"]
        if array.closed:
            pieces = [min(array.closed, key=lambda piece: piece.bbox().area())]
        else:
            pieces = array.open
        ring = db.Region()
        for piece in pieces:
            ring.insert(piece)
        ring.merge()

        faults = []
        band = self.ring_band(array, ring)
        if band is None:
            return [f"{array.kind}: guard ring at {self.where(ring.bbox())} does not surround the array"]
        outer, inner = band
        band = db.Region(outer) - db.Region(inner)
        faults += self.ring_breaks(array, outer, inner, band)
        if not array.closed and not any("not closed" in fault for fault in faults):
            faults.append(f"{array.kind}: guard ring at {self.where(outer)} does not surround the array")
        faults += self.contact_rows(array, outer, inner)
        for piece in pieces:
            if not self.extraction.on_net(db.Region(piece), "tap"):
                faults.append(f"{array.kind}: guard ring at {self.where(piece.bbox())} "
                              f"is not joined to {self.net_name} in metal")
        return faults

    # the ring's outer and inner box, each side from the tap beside the array. A side left out takes
    # its outer edge from the sides that still reach past the array, or else from its opposite side,
    # and its width from the opposite side, so that its gap is reported where it belongs
    def ring_band(self, array, ring):
        frame = array.frame
        box = ring.bbox()

        # a strip is kept only where the ring reaches past the frame, since a box sorts its corners
        strips = {
            "left": (box.left < frame.left, db.Box(box.left, frame.bottom, frame.left, frame.top)),
            "right": (box.right > frame.right, db.Box(frame.right, frame.bottom, box.right, frame.top)),
            "bottom": (box.bottom < frame.bottom, db.Box(frame.left, box.bottom, frame.right, frame.bottom)),
            "top": (box.top > frame.top, db.Box(frame.left, frame.top, frame.right, box.top)),
        }
        # tap that reaches on to the frame is a spine or a tie, not the side, so its rows or columns
        # are left out
        frame_edges = {
            "left": db.Box(frame.left - 1, frame.bottom, frame.left, frame.top),
            "right": db.Box(frame.right, frame.bottom, frame.right + 1, frame.top),
            "bottom": db.Box(frame.left, frame.bottom - 1, frame.right, frame.bottom),
            "top": db.Box(frame.left, frame.top, frame.right, frame.top + 1),
        }
        sides = {}
        for side, (beyond, strip) in strips.items():
            if not beyond:
                continue
            part = ring & db.Region(strip)
            for spur in (part & db.Region(frame_edges[side])).each():
                reach = spur.bbox()
                if side in ("left", "right"):
                    part -= db.Region(db.Box(strip.left, reach.bottom, strip.right, reach.top))
                else:
                    part -= db.Region(db.Box(reach.left, strip.bottom, reach.right, strip.top))
            found = part.bbox()
            if found.empty():
                continue
            if side == "left":
                sides[side] = (frame.left - found.left, found.right - found.left)
            elif side == "right":
                sides[side] = (found.right - frame.right, found.right - found.left)
            elif side == "bottom":
                sides[side] = (frame.bottom - found.bottom, found.top - found.bottom)
            else:
                sides[side] = (found.top - frame.top, found.top - found.bottom)

        if not sides:
            return None
        opposite = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
        edges = {
            "left": frame.left - box.left,
            "right": box.right - frame.right,
            "bottom": frame.bottom - box.bottom,
            "top": box.top - frame.top,
        }
        for side, (beyond, _) in strips.items():
            if side in sides:
                continue
            if opposite[side] in sides:
                clearance, width = sides[opposite[side]]
            else:
                clearance = max(clearance for clearance, _ in sides.values())
                width = min(width for _, width in sides.values())
            sides[side] = (edges[side] if beyond else clearance, width)
        outer = db.Box(frame.left - sides["left"][0], frame.bottom - sides["bottom"][0],
                       frame.right + sides["right"][0], frame.top + sides["top"][0])
        inner = db.Box(outer.left + sides["left"][1], outer.bottom + sides["bottom"][1],
                       outer.right - sides["right"][1], outer.top - sides["top"][1])
        return outer, inner

    def side_of(self, box, inner):
        if box.right <= inner.left:
            return "left"
        if box.left >= inner.right:
            return "right"
        if box.top <= inner.bottom:
            return "bottom"
        return "top"

    # a break is a piece of the band without the layer that reaches from the ring's outer edge to its inner edge
    def ring_breaks(self, array, outer, inner, band):
        outer_edge = db.Region(outer) - db.Region(outer.enlarged(-1, -1))
        inner_edge = db.Region(inner.enlarged(1, 1)) - db.Region(inner)
        faults = []
        for layer in ("tap", "li1", "met1"):
            gaps = (band - self.shapes(layer)).merged()
            crossing = gaps.overlapping(outer_edge).overlapping(inner_edge)
            boxes = sorted((gap.bbox() for gap in crossing.each()), key=lambda box: (box.left, box.bottom))
            for box in boxes:
                if layer == "tap":
                    faults.append(f"{array.kind}: guard ring is not closed, gap at {self.where(box)}")
                else:
                    faults.append(f"{array.kind}: guard ring {NAMES[layer]} is broken on its "
                                  f"{self.side_of(box, inner)} side at {self.where(box)}")
        return faults

    # each side's licon and mcon rows, from one outer corner to the other
    def contact_rows(self, array, outer, inner):
        sides = {
            "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), 1),
            "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), 1),
            "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), 0),
            "top": (db.Box(outer.left, inner.top, outer.right, outer.top), 0),
        }
        faults = []
        for layer in ("licon", "mcon"):
            cuts = [cut.bbox() for cut in self.shapes(layer).merged().each()]
            for side, (strip, axis) in sides.items():
                spans = sorted((cut.bottom, cut.top) if axis else (cut.left, cut.right)
                               for cut in cuts if strip.contains(cut.center()))
                start, end = (strip.bottom, strip.top) if axis else (strip.left, strip.right)
                reached = start
                for low, high in spans + [(end, end)]:
                    if low - reached > self.limit(CONTACT_GAP):
                        if axis:
                            stretch = db.Box(strip.left, reached, strip.right, low)
                        else:
                            stretch = db.Box(reached, strip.bottom, low, strip.top)
                        faults.append(f"{array.kind}: guard ring has no {layer} for {self.length(low - reached)} um "
                                      f"on its {side} side, at {self.where(stretch)}")
                    reached = max(reached, high)
        return faults

    def run(self):
        self.find_rings()
        faults = self.extraction.faults + self.faults
        for array in self.pnp_arrays + self.rows + self.amplifiers:
            faults += array.faults + self.ring_faults(array)
        return faults

    # one letter a slot, top row first, as in the design's slot map
    def roles(self):
        if not self.pnp_arrays:
            raise CannotRun(f"{self.cell.name} has no PNP unit")
        letters = {"q1": "1", "q2": "2", "dummy": "d", "core": "x"}
        maps = []
        for array in self.pnp_arrays:
            slots, every, top, left = array.grid
            bottom = min(row for row, _ in every)
            right = max(col for _, col in every)
            lines = []
            for row in range(top, bottom - 1, -1):
                line = [letters[slots[(row, col)].role] if (row, col) in slots else "."
                        for col in range(left, right + 1)]
                lines.append(" ".join(line))
            maps.append("\n".join(lines))
        return "\n\n".join(maps)


def main(arguments):
    options = [argument for argument in arguments if argument.startswith("--")]
    operands = [argument for argument in arguments if not argument.startswith("--")]
    if len(operands) not in (3, 4) or any(option != "--roles" for option in options):
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name, net_name = operands[:3]
    well_name = operands[3] if len(operands) == 4 else None
    try:
        checker = Checker(path, cell_name, net_name, well_name)
        if options:
            print(checker.roles())
            return 0
        faults = checker.run()
    except CannotRun as error:
        print(f"{cell_name} layout check: {error}", file=sys.stderr)
        return 2

    for fault in faults:
        print(f"{cell_name} layout check: {fault}")
    verdict = "fail" if faults else "pass"
    mos = f"{len(checker.transistors)} MOS devices, " if checker.transistors else ""
    print(f"{cell_name} layout check: {len(checker.units)} PNP units in {len(checker.pnp_arrays)} arrays, "
          f"{len(checker.segments)} resistor segments in {len(checker.rows)} rows, {mos}"
          f"{len(faults)} faults: {verdict}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
