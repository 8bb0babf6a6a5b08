from . import layers, rules
from .canvas import Canvas

# Tap strips follow the kit rows: a 0.3 um active strip under each rail.
TAP_ACTIV = 0.30
TAP_IMPLANT = 0.36
WELL_OVER_TAP = 0.24
IMPLANT_OVER_EDGE = 0.07


class Frame:
    """Rails, wells, taps, bias tracks and pin stubs of one slice."""

    def __init__(self, template, name, width, ports):
        if abs(width / template.grid - round(width / template.grid)) > 1e-6:
            raise ValueError(f"{name}: width {width} is off the {template.grid} um width grid")
        self.template = template
        self.name = name
        self.width = width
        self.ports = list(ports)
        self.canvas = Canvas(name)

    @property
    def height(self):
        return self.template.height

    def draw(self):
        self._boundary()
        self._rails()
        self._taps()
        self._wells()
        for net in ("VBN", "VBNL"):
            self._bias(net)
        return self.canvas

    def _boundary(self):
        self.canvas.box("prBoundary", 0, 0, self.width, self.height)

    def _rails(self):
        t = self.template
        half = t["rail_width"] / 2
        stack = t["rail_vias.layers"]
        pad = (t["rail_vias.pad_width"], t["rail_vias.pad_height"])
        for net, y in (("VSS", 0.0), ("VDD", self.height)):
            self.canvas.box(t["rail_layer"], 0, y - half, self.width, y + half)
            self.canvas.pin(t["rail_layer"], net, 0, y - half, self.width, y + half)
            for x in self.rail_via_x():
                for metal in stack[:-1]:
                    self.canvas.centred(layers.VIA_ABOVE[metal], x, y, rules.VIA, rules.VIA)
                for metal in stack[1:]:
                    self.canvas.centred(metal, x, y, *pad)
                top = stack[-1]
                self.canvas.pin(top, net, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def rail_via_x(self):
        t = self.template
        x = t["rail_vias.offset"]
        positions = []
        while x + t["rail_vias.pad_width"] / 2 <= self.width:
            positions.append(round(x, 6))
            x += t["rail_vias.pitch"]
        return positions

    def _taps(self):
        contacts = []
        x = self.template.grid / 2
        while x + rules.CONT / 2 + rules.ACTIV_OVER_CONT <= self.width:
            contacts.append(round(x, 6))
            x += self.template.grid
        for y, implant in ((0.0, "pSD"), (self.height, None)):
            self.canvas.box("Activ", 0, y - TAP_ACTIV / 2, self.width, y + TAP_ACTIV / 2)
            if implant:
                self.canvas.box(implant, -IMPLANT_OVER_EDGE, y - TAP_IMPLANT / 2,
                                self.width + IMPLANT_OVER_EDGE, y + TAP_IMPLANT / 2)
            for cx in contacts:
                self.canvas.centred("Cont", cx, y, rules.CONT, rules.CONT)

    def _wells(self):
        low, high = self.template.nwell
        self.canvas.box("NWell", -WELL_OVER_TAP, low, self.width + WELL_OVER_TAP, high)

    def _bias(self, net):
        """Both bias tracks run through every slice so that a row carries them
        end to end; only a slice that uses one labels it as a pin."""
        t = self.template
        y = t.bias_y(net)
        half = t["bias_tracks.width"] / 2
        metal = t["bias_tracks.layer"]
        self.canvas.box(metal, 0, y - half, self.width, y + half)
        if net in self.ports:
            self.canvas.pin(metal, net, 0, y - half, self.width, y + half)

    def stub(self, port, side, x_inner):
        """Signal stub from the slice edge on `side` to x_inner, on its template track."""
        t = self.template
        y = t.signal_y(port)
        metal = t["signal_tracks.layer"]
        half = t["signal_tracks.width"] / 2
        edge = 0.0 if side == "left" else self.width
        length = t["signal_tracks.stub_length"]
        pin_end = edge + length if side == "left" else edge - length
        inner = max(x_inner, pin_end) if side == "left" else min(x_inner, pin_end)
        self.canvas.box(metal, edge, y - half, inner, y + half)
        self.canvas.pin(metal, port, edge, y - half, pin_end, y + half)
        return y
