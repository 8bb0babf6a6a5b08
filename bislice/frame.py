from . import layers, rules
from .canvas import Canvas

# Tap strips follow the kit rows: a 0.3 um active strip under each rail.
TAP_ACTIV = 0.30
TAP_IMPLANT = 0.36
WELL_OVER_TAP = 0.24
IMPLANT_OVER_EDGE = 0.07


class Frame:
    """Rails, wells, taps, bias tracks and pin stubs of one slice.

    A lane-height slice has several rows, which alternate R0 and MX as the
    rows of a lane do, so that its rails, wells and tracks meet those of the
    row slices beside it.
    """

    def __init__(self, template, name, width, ports, rows=1):
        if abs(width / template.grid - round(width / template.grid)) > 1e-6:
            raise ValueError(f"{name}: width {width} is off the {template.grid} um width grid")
        if rows not in (1, template["rows_per_lane"]):
            raise ValueError(f"{name}: a slice is one row or one lane ({template['rows_per_lane']} rows) high, not {rows}")
        self.template = template
        self.name = name
        self.width = width
        self.ports = list(ports)
        self.rows = rows
        self.canvas = Canvas(name)

    @property
    def height(self):
        return round(self.template.height * self.rows, 6)

    def y(self, row, local):
        """Absolute y of a height measured from the VSS rail of `row`."""
        base = row * self.template.height
        if row % 2:
            return round(base + self.template.height - local, 6)
        return round(base + local, 6)

    def span(self, row, low, high):
        """Absolute (bottom, top) of a band given in the row's own heights."""
        return tuple(sorted((self.y(row, low), self.y(row, high))))

    def draw(self):
        self._boundary()
        self._rails()
        for row in range(self.rows):
            self._taps(row)
            self._wells(row)
            for net in ("VBN", "VBNL"):
                self._bias(row, net)
        if self.rows > 1:
            self._join_rails()
        return self.canvas

    def _join_rails(self):
        """Metal4 straps that join the rails of one net inside a lane-height slice.

        Each strap runs between the first rail via stacks, half a stack pitch
        to their right, so it passes the other net's stacks with pad spacing,
        and jogs onto its own net's stacks. A lone slice is then whole without
        the tiler's Metal5 straps.
        """
        t = self.template
        stack = self.rail_via_x()
        pitch = t["rail_vias.pitch"]
        for index, net in enumerate(("VDD", "VSS")):
            rails = [row * t.height for row in range(self.rows + 1)
                     if ("VSS" if row % 2 == 0 else "VDD") == net]
            x = stack[index] + pitch / 2
            half = rules.VIA / 2 + rules.METAL_OVER_VIA / 2
            self.canvas.box("Metal4", x - half, min(rails), x + half, max(rails))
            for y in rails:
                self.canvas.box("Metal4", stack[index], y - half, x + half, y + half)

    def _boundary(self):
        self.canvas.box("prBoundary", 0, 0, self.width, self.height)

    def _rails(self):
        t = self.template
        half = t["rail_width"] / 2
        stack = t["rail_vias.layers"]
        pad = (t["rail_vias.pad_width"], t["rail_vias.pad_height"])
        rails = [("VSS" if row % 2 == 0 else "VDD", row * t.height) for row in range(self.rows + 1)]
        for net, y in rails:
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

    def _taps(self, row):
        contacts = []
        x = self.template.grid / 2
        while x + rules.CONT / 2 + rules.ACTIV_OVER_CONT <= self.width:
            contacts.append(round(x, 6))
            x += self.template.grid
        for y, implant in ((self.y(row, 0.0), "pSD"), (self.y(row, self.template.height), None)):
            self.canvas.box("Activ", 0, y - TAP_ACTIV / 2, self.width, y + TAP_ACTIV / 2)
            if implant:
                self.canvas.box(implant, -IMPLANT_OVER_EDGE, y - TAP_IMPLANT / 2,
                                self.width + IMPLANT_OVER_EDGE, y + TAP_IMPLANT / 2)
            for cx in contacts:
                self.canvas.centred("Cont", cx, y, rules.CONT, rules.CONT)

    def _wells(self, row):
        low, high = self.span(row, *self.template.nwell)
        self.canvas.box("NWell", -WELL_OVER_TAP, low, self.width + WELL_OVER_TAP, high)

    def _bias(self, row, net):
        """Both bias tracks run through every slice so that a row carries them
        end to end; only a slice that uses one labels it as a pin."""
        t = self.template
        y = self.y(row, t.bias_y(net))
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
