from dataclasses import dataclass

import klayout.db as db

from . import layers, rules
from .build import generator
from .canvas import Canvas
from .cells import bias

# A converter's A stub meets a buffer's tail strap on its left under M2.b
# (design review finding D8), so a cmos2cml may follow only another CMOS end.
CONVERTER_IN = "bislice_cmos2cml_1"
BUFFERS = ("bislice_cmlbuf_1",)

# The bias slice's VBN riser, where the lane's Metal3 straps start
VBN_RISER_X = bias.INTERIOR_X + bias.RISER_X["VBN"]


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    name: str
    x: float
    row: int
    mirrored: bool


@dataclass(frozen=True)
class Plan:
    placements: tuple
    width: float
    height: float
    row_start: float


def boundary(canvas):
    box = db.Region(canvas.cell.shapes(canvas.index(layers.DRAWING["prBoundary"]))).bbox()
    if box.empty():
        raise TilerError(f"{canvas.name}: no prBoundary")
    dbu = canvas.layout.dbu
    return round(box.left * dbu, 6), round(box.bottom * dbu, 6), round(box.width() * dbu, 6), round(box.height() * dbu, 6)


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check_template(template):
    rows = template["rows_per_lane"]
    if rows < 1:
        raise TilerError(f"the template gives a lane {rows} rows")
    if abs(template["lane_pitch"] - rows * template.height) > 1e-6:
        raise TilerError(f"the template's lane pitch {template['lane_pitch']} um is not {rows} rows "
                         f"of {template.height} um")
    if template["head.rows"] != rows:
        raise TilerError(f"the template's head is {template['head.rows']} rows high, a lane {rows}")
    if template["head.position"] != "left":
        raise TilerError(f"the tiler places the head on the left, not {template['head.position']!r}")
    return rows


def check_order(row):
    for left, right in zip(row, row[1:]):
        if right == CONVERTER_IN and left in BUFFERS:
            raise TilerError(f"{CONVERTER_IN} may not stand right of {left}: its A stub meets the buffer's "
                             "tail strap under M2.b (design review finding D8)")


def check_slice(canvas, template, rows):
    left, bottom, width, height = boundary(canvas)
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise TilerError(f"{canvas.name}: its boundary starts at ({left}, {bottom}), not at the origin")
    if not on_grid(width, template.grid):
        raise TilerError(f"{canvas.name}: width {width} um is off the {template.grid} um width grid")
    wanted = round(rows * template.height, 6)
    if abs(height - wanted) > 1e-6:
        raise TilerError(f"{canvas.name}: height {height} um, where {rows} row{'s' if rows > 1 else ''} "
                         f"of the template take {wanted} um")
    return width


def plan(template, head, row, drawn):
    """Where each slice lands: the head slices side by side, then the row on every row of the lane."""
    rows = check_template(template)
    if not head:
        raise TilerError("a lane needs its head slices (bias and tap)")
    if not row:
        raise TilerError("a lane needs slices in its rows")
    check_order(row)

    placements, x = [], 0.0
    for name in head:
        placements.append(Placement(name, x, 0, False))
        x = round(x + check_slice(drawn[name], template, rows), 6)
    row_start = x
    widths = [check_slice(drawn[name], template, 1) for name in row]
    for index in range(rows):
        x = row_start
        for name, width in zip(row, widths):
            placements.append(Placement(name, x, index, bool(index % 2)))
            x = round(x + width, 6)
    return Plan(tuple(placements), x, round(rows * template.height, 6), row_start)


def copy_slice(source, target, placement, height):
    """The slice's drawn shapes at its place, without its pins, labels or boundary.

    Every slice labels its own INP, VBN and rails, and LVS joins labels of one
    name, so only the tiler's pins are labelled in the lane.
    """
    dbu = target.layout.dbu
    shift = db.Vector(int(round(placement.x / dbu)), int(round(placement.row * height / dbu)))
    if placement.mirrored:
        trans = db.Trans(db.Trans.M0, shift + db.Vector(0, int(round(height / dbu))))
    else:
        trans = db.Trans(shift)
    for index in source.layout.layer_indexes():
        info = source.layout.get_info(index)
        if info.datatype in (2, 25) or (info.layer, info.datatype) == layers.DRAWING["prBoundary"]:
            continue
        destination = target.index((info.layer, info.datatype))
        for shape in source.cell.shapes(index).each():
            target.cell.shapes(destination).insert(shape, trans)


def row_y(template, row, local):
    """Absolute y of a height given from the VSS rail of `row`, which is mirrored in odd rows."""
    base = row * template.height
    return round(base + template.height - local if row % 2 else base + local, 6)


def input_pin(canvas, template, name, row, row_start):
    """A D pin stub at the left edge, fed on Metal3 across the head to the row's A stub."""
    metal = template["pin_tracks.layer"]
    feed = template["head_feed.layer"]
    half = template["signal_tracks.width"] / 2
    length = template["signal_tracks.stub_length"]
    track = template["pin_tracks.offset"]
    y = row_y(template, row, template["head_feed.y"])
    canvas.box(metal, 0, y - half, length, y + half)
    canvas.pin(metal, name, 0, y - half, length, y + half)
    landing = round(row_start + track, 6)
    canvas.box(feed, track - rules.VIA_PAD / 2, y - template["head_feed.width"] / 2,
               landing + rules.VIA_PAD / 2, y + template["head_feed.width"] / 2)
    for x in (track, landing):
        canvas.via(metal, x, y)


def output_pin(canvas, template, name, row, width):
    """The Y stub of the row's last slice labelled as a Q pin."""
    metal = template["pin_tracks.layer"]
    half = template["signal_tracks.width"] / 2
    length = template["signal_tracks.stub_length"]
    y = row_y(template, row, template.signal_y("Y"))
    canvas.pin(metal, name, width - length, y - half, width, y + half)


def straps(canvas, template, rows, width):
    """Metal3 VBN straps from the bias riser along every row, and Metal5 supply straps on every rail."""
    metal = template["bias_tracks.layer"]
    half = template["bias_tracks.width"] / 2
    for row in range(rows):
        y = row_y(template, row, template.bias_y("VBN"))
        canvas.box(metal, VBN_RISER_X - rules.VIA_PAD / 2, y - half, width, y + half)

    metal = template["power_straps.layer"]
    half = template["power_straps.width"] / 2
    for rail in range(rows + 1):
        net = "VSS" if rail % 2 == 0 else "VDD"
        y = rail * template.height
        canvas.box(metal, 0, y - half, width, y + half)
        canvas.pin(metal, net, 0, y - half, width, y + half)


def tile_lane(template, name, head, row, inputs, outputs, draw=None):
    """One lane as a flat cell, with pins inputs[i] and outputs[i] on row i."""
    draw = draw or (lambda cell: generator(cell)(template))
    rows = check_template(template)
    if len(inputs) != rows or len(outputs) != rows:
        raise TilerError(f"{name}: {len(inputs)} inputs and {len(outputs)} outputs for {rows} rows")
    drawn = {}
    for cell in dict.fromkeys((*head, *row)):
        try:
            drawn[cell] = draw(cell)
        except SystemExit as error:
            raise TilerError(f"{name}: {error}") from None
    layout = plan(template, head, row, drawn)

    canvas = Canvas(name)
    canvas.box("prBoundary", 0, 0, layout.width, layout.height)
    for placement in layout.placements:
        copy_slice(drawn[placement.name], canvas, placement, template.height)
    for index in range(rows):
        input_pin(canvas, template, inputs[index], index, layout.row_start)
        output_pin(canvas, template, outputs[index], index, layout.width)
    straps(canvas, template, rows, layout.width)
    return canvas
