import tempfile
from pathlib import Path

import klayout.db as db

from . import layers, rules

DBU = 0.001


def _dbu(value):
    return int(round(value / DBU))


class Canvas:
    """One flat cell drawn in um on the kit's GDS layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, number):
        return self.layout.layer(*number)

    def box(self, layer, x0, y0, x1, y1):
        number = layers.DRAWING[layer] if isinstance(layer, str) else layer
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.cell.shapes(self.index(number)).insert(
            db.Box(_dbu(left), _dbu(bottom), _dbu(right), _dbu(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal, net, x0, y0, x1, y1):
        self.box(layers.PIN[metal], x0, y0, x1, y1)
        text = db.Text(net, db.Trans(db.Point(_dbu((x0 + x1) / 2), _dbu((y0 + y1) / 2))))
        self.cell.shapes(self.index(layers.TEXT[metal])).insert(text)

    def wire(self, metal, x0, y0, x1, y1, width=None):
        """A straight wire between two points on one axis, as wide as a via pad unless told."""
        half = (width or rules.VIA_PAD) / 2
        if abs(y0 - y1) < 1e-9:
            self.box(metal, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x0 - x1) < 1e-9:
            self.box(metal, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires run along one axis")

    # vias

    def via(self, lower, x, y, lower_pad=None, upper_pad=None):
        """One cut from `lower` to the metal above, with square pads."""
        upper = layers.metal_above(lower)
        pad = rules.VIA_PAD
        self.centred(layers.VIA_ABOVE[lower], x, y, rules.VIA, rules.VIA)
        self.centred(lower, x, y, *(lower_pad or (pad, pad)))
        self.centred(upper, x, y, *(upper_pad or (pad, pad)))

    def stack(self, lower, upper, x, y, first_pad=None):
        """Cuts from `lower` up to `upper`; the pads in between meet the area rule."""
        order = layers.METALS
        lone_pad = (rules.LONE_PAD, rules.LONE_PAD)
        for metal in order[order.index(lower):order.index(upper)]:
            above = layers.metal_above(metal)
            self.via(metal, x, y,
                     lower_pad=first_pad if metal == lower else lone_pad,
                     upper_pad=None if above == upper else lone_pad)

    def contact(self, x, y, on="GatPoly"):
        """A contact from poly or active to Metal1, with its enclosures."""
        self.centred("Cont", x, y, rules.CONT, rules.CONT)
        enclosure = rules.POLY_OVER_CONT if on == "GatPoly" else rules.ACTIV_OVER_CONT
        side = rules.CONT + 2 * enclosure
        self.centred(on, x, y, side, side)
        self.centred("Metal1", x, y, rules.CONT + 2 * rules.METAL1_OVER_CONT, rules.CONT + 2 * rules.METAL1_OVER_CONT)

    # devices

    def place(self, component, x, y, rotation=0, mirror=False):
        """Copy a gdsfactory device into this cell, flat, without its pins and labels.

        (x, y) is where the device's own origin lands, after the device is
        mirrored about its x axis if asked and then rotated. Pin shapes and texts of
        the device are dropped, since LVS takes labels from the top cell only,
        and so are layers outside layers.DRAWING, which for the nmos and rppd
        of ihp-gdsfactory 2.0.1 are the thermal markers HeatTrans and HeatRes.
        """
        device = db.Layout()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "device.gds"
            component.write_gds(path)
            device.read(str(path))
        top = device.top_cell()
        scale = device.dbu / DBU
        trans = db.ICplxTrans(scale, rotation, mirror, _dbu(x), _dbu(y))
        for index in device.layer_indexes():
            info = device.get_info(index)
            if info.datatype == 2 or (info.layer, info.datatype) not in layers.by_number():
                continue
            target = self.index((info.layer, info.datatype))
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    shapes.next()
                    continue
                polygon = shape.polygon.transformed(shapes.trans())
                self.cell.shapes(target).insert(polygon.transformed(trans))
                shapes.next()

    def merge(self):
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype in (2, 25) or (info.layer, info.datatype) == layers.DRAWING["prBoundary"]:
                continue
            region = db.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)

    def write(self, path):
        self.merge()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Placed:
    """A canvas whose x runs from an origin inside a wider cell, leftwards if mirrored."""

    def __init__(self, canvas, origin, mirrored=False):
        self.canvas = canvas
        self.origin = origin
        self.mirrored = mirrored

    def x(self, local):
        return round(self.origin - local if self.mirrored else self.origin + local, 6)

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x(x0), y0, self.x(x1), y1)

    def wire(self, metal, x0, y0, x1, y1, width=None):
        self.canvas.wire(metal, self.x(x0), y0, self.x(x1), y1, width)

    def via(self, lower, x, y, lower_pad=None, upper_pad=None):
        self.canvas.via(lower, self.x(x), y, lower_pad, upper_pad)

    def stack(self, lower, upper, x, y, first_pad=None):
        self.canvas.stack(lower, upper, self.x(x), y, first_pad)

    def contact(self, x, y, on="GatPoly"):
        self.canvas.contact(self.x(x), y, on)

    def place(self, component, x, y, rotation=0, mirror=False):
        """A device whose own origin lands at local x; a mirrored placing would turn it the wrong way."""
        if self.mirrored:
            raise ValueError("a device is placed by its origin, which a mirrored x does not keep on its left")
        self.canvas.place(component, self.x(x), y, rotation, mirror)
