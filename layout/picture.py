#!/usr/bin/env python3
import os
import re
import struct
import sys
import zlib

USAGE = "usage: picture.py GDS CELL OUTPUT"

# name, sky130 GDS layers, colour, fill opacity and hatch, drawn bottom first. The plates of the
# capacitors cover the resistor array, so the upper layers are hatched to let it show through
LAYERS = [
    ("diffusion", [(65, 20), (65, 44)], (40, 160, 60), 0.35, None),
    ("poly", [(66, 20)], (215, 40, 40), 0.35, None),
    ("metal1", [(68, 20)], (30, 90, 210), 0.22, None),
    ("metal2", [(69, 20)], (180, 60, 200), 0.3, None),
    ("metal3", [(70, 20)], (0, 165, 175), 0.08, "rising"),
    ("metal4", [(71, 20)], (240, 140, 0), 0.08, "falling"),
    ("capm", [(89, 44)], (110, 60, 20), 0.0, "level"),
]
OUTLINE = 0.9
HATCH = 0.55
HATCH_PITCH = 7

WIDTH = 800
MARGIN = 10
TEXT_PIXELS = 9
LEGEND_PIXELS = 26

# Magic writes each instance's name as GDS property 61. The ids it makes up for unnamed instances
# are the cell's name and a count, and those carry no label
NAME_PROPERTY = 61
COUNT = re.compile(r"_[0-9]+$")


class Failure(Exception):
    pass


def load(path, name):
    import klayout.db as db

    if not os.path.isfile(path):
        raise Failure(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"{path} cannot be read as GDS: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"{path} holds no cell {name}")
    return layout, cell


def layer_region(layout, cell, specs):
    import klayout.db as db

    region = db.Region()
    for layer, datatype in specs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(db.Region(cell.begin_shapes_rec(index)))
    return region.merged()


# child instances grouped by their name without its count, pass_1 to pass_8 as pass
def groups(cell):
    import klayout.db as db

    found = {}
    for instance in cell.each_inst():
        name = instance.property(NAME_PROPERTY)
        if not isinstance(name, str) or re.fullmatch(re.escape(instance.cell.name) + r"_[0-9]+", name):
            continue
        key = COUNT.sub("", name)
        found[key] = found[key] + instance.bbox() if key in found else db.Box(instance.bbox())
    return found


# a string's glyphs with capitals of the given height, the baseline's left end at x y
def text(string, height, x, y, dbu):
    import klayout.db as db

    generator = db.TextGenerator.default_generator()
    capital = generator.text("X", dbu).bbox().height()
    return generator.text(string, dbu, height / capital).moved(x, y)


# lines one pixel wide across a box, a pitch apart, level or at 45 degrees
def hatch(box, step, style):
    import klayout.db as db

    lines = db.Region()
    pitch = HATCH_PITCH * step
    if style == "level":
        for y in range(box.bottom, box.top, pitch):
            lines.insert(db.Box(box.left, y, box.right, y + step))
        return lines
    span = box.width() + box.height()
    rise = span if style == "rising" else -span
    base = box.bottom if style == "rising" else box.top
    for x in range(box.left - span, box.right, pitch):
        corners = [(x, base), (x + step, base), (x + step + span, base + rise), (x + span, base + rise)]
        lines.insert(db.Polygon([db.Point(*corner) for corner in corners]))
    return lines


class Canvas:
    def __init__(self, origin, step, columns, rows):
        self.origin = origin
        self.step = step
        self.columns = columns
        self.rows = rows
        self.pixels = [[[255.0, 255.0, 255.0] for _ in range(columns)] for _ in range(rows)]

    def paint(self, region, colour, opacity):
        import klayout.db as db

        if region.is_empty() or opacity <= 0:
            return
        area = float(self.step * self.step)
        covered = region.rasterize(self.origin, db.Vector(self.step, self.step), self.columns, self.rows)
        for row in range(self.rows):
            line = self.pixels[self.rows - 1 - row]
            for column, value in enumerate(covered[row]):
                if value <= 0:
                    continue
                weight = opacity * min(value / area, 1.0)
                pixel = line[column]
                for channel in range(3):
                    pixel[channel] += (colour[channel] - pixel[channel]) * weight

    # a layer's fill, hatch and outline, the outline one pixel wide inside its shapes
    def layer(self, region, colour, fill, style, lines):
        self.paint(region, colour, fill)
        if style is not None:
            self.paint(region & lines[style], colour, HATCH)
        self.paint(region - region.sized(-self.step), colour, OUTLINE)

    def png(self):
        raw = bytearray()
        for line in self.pixels:
            raw.append(0)
            for pixel in line:
                raw.extend(int(round(max(0.0, min(255.0, value)))) for value in pixel)

        def chunk(kind, data):
            body = kind + data
            return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

        header = struct.pack(">IIBBBBB", self.columns, self.rows, 8, 2, 0, 0, 0)
        return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(bytes(raw), 9))
                + chunk(b"IEND", b""))


def draw(layout, cell):
    import klayout.db as db

    regions = [layer_region(layout, cell, specs) for _, specs, _, _, _ in LAYERS]
    if all(region.is_empty() for region in regions):
        raise Failure(f"{cell.name} has no shapes on diffusion, poly, metal1 to metal4 or capm")
    bbox = db.Box()
    for region in regions:
        bbox += region.bbox()

    # pixel step in database units, and the legend under the drawing
    step = max(1, -(-bbox.width() // (WIDTH - 2 * MARGIN)))
    rows = -(-bbox.height() // step) + 2 * MARGIN + LEGEND_PIXELS
    origin = db.Point(bbox.left - MARGIN * step, bbox.bottom - (MARGIN + LEGEND_PIXELS) * step)
    canvas = Canvas(origin, step, WIDTH, rows)
    whole = db.Box(origin, origin + db.Vector(WIDTH * step, rows * step))
    lines = {style: hatch(whole, step, style) for style in ("rising", "falling", "level")}

    for (_, _, colour, fill, style), region in zip(LAYERS, regions):
        canvas.layer(region, colour, fill, style, lines)

    # instance groups, each named at its centre over a light halo
    height = TEXT_PIXELS * step
    for name, box in sorted(groups(cell).items()):
        glyphs = text(name, height, 0, 0, layout.dbu)
        label = glyphs.moved(box.center().x - glyphs.bbox().center().x, box.center().y - glyphs.bbox().center().y)
        canvas.paint(label.sized(2 * step), (255, 255, 255), 0.8)
        canvas.paint(label, (0, 0, 0), 1.0)

    # legend
    x = bbox.left
    y = bbox.bottom - (MARGIN + (LEGEND_PIXELS + TEXT_PIXELS) // 2) * step
    for name, _, colour, fill, style in LAYERS:
        # a light fill, so that the swatch of a layer drawn without one still shows its colour
        swatch = db.Region(db.Box(x, y, x + 2 * height, y + height))
        canvas.layer(swatch, colour, max(fill, 0.15), style, lines)
        glyphs = text(name, height, x + 2 * height + 4 * step, y, layout.dbu)
        canvas.paint(glyphs, (0, 0, 0), 1.0)
        x = glyphs.bbox().right + 20 * step
    return canvas


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    path, name, output = arguments
    try:
        layout, cell = load(path, name)
        canvas = draw(layout, cell)
        image = canvas.png()
        try:
            with open(output, "wb") as target:
                target.write(image)
        except OSError as error:
            raise Failure(f"{output} cannot be written: {error.strerror}")
    except Failure as failure:
        print(f"{name} picture: {failure}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{name} picture: failed with {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"{name} picture: {output}, {canvas.columns} by {canvas.rows} pixels, "
          f"{canvas.step * layout.dbu:.3f} um a pixel")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
