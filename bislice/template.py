import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "template" / "sg13g2.toml"

KIT = "ihp-sg13g2"
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# key: kind, where "length" is a number on the manufacturing grid
SCHEMA = {
    "kit": "text",
    "manufacturing_grid": "number",
    "slice_height": "length",
    "width_grid": "length",
    "track_pitch": "length",
    "rows_per_lane": "count",
    "lane_pitch": "length",
    "rail_layer": "layer",
    "rail_width": "length",
    "nwell_edges.bottom": "length",
    "nwell_edges.above_top": "length",
    "psd_edges": "span",
    "signal_tracks.layer": "layer",
    "signal_tracks.stub_length": "length",
    "signal_tracks.width": "length",
    "signal_tracks.INP": "length",
    "signal_tracks.OUTP": "length",
    "signal_tracks.INN": "length",
    "signal_tracks.OUTN": "length",
    "signal_tracks.A": "length",
    "signal_tracks.Y": "length",
    "signal_tracks.CKP": "length",
    "signal_tracks.CKN": "length",
    "signal_tracks.QP": "length",
    "signal_tracks.QN": "length",
    "signal_tracks.DP": "length",
    "signal_tracks.DN": "length",
    "bias_tracks.layer": "layer",
    "bias_tracks.width": "length",
    "bias_tracks.VBN": "length",
    "bias_tracks.VBNL": "length",
    "head_feed.layer": "layer",
    "head_feed.width": "length",
    "head_feed.y": "length",
    "pin_tracks.layer": "layer",
    "pin_tracks.pitch": "length",
    "pin_tracks.offset": "length",
    "power_straps.layer": "layer",
    "power_straps.width": "length",
    "head.rows": "count",
    "head.position": "text",
    "rail_vias.layers": "layers",
    "rail_vias.offset": "length",
    "rail_vias.pitch": "length",
    "rail_vias.pad_width": "length",
    "rail_vias.pad_height": "length",
}


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    values: dict
    path: Path

    def __getitem__(self, key):
        return self.values[key]

    @property
    def height(self):
        return self.values["slice_height"]

    @property
    def grid(self):
        return self.values["width_grid"]

    @property
    def nwell(self):
        """(bottom, top) of the NWell band of an R0 slice."""
        return (self.values["nwell_edges.bottom"],
                round(self.values["slice_height"] + self.values["nwell_edges.above_top"], 6))

    def signal_y(self, port):
        key = f"signal_tracks.{port}"
        if key not in self.values:
            raise TemplateError(f"{key}: no signal track for port {port}")
        return self.values[key]

    def bias_y(self, net):
        key = f"bias_tracks.{net}"
        if key not in self.values:
            raise TemplateError(f"{key}: no bias track for net {net}")
        return self.values[key]

    def snap_width(self, width):
        """Smallest slice width on the width grid that holds `width`."""
        steps = -(-round(width / self.grid, 6) // 1)
        return round(steps * self.grid, 6)


def _flatten(table, prefix=""):
    flat = {}
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(_flatten(value, f"{name}."))
        else:
            flat[name] = value
    return flat


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _check(key, kind, value, grid):
    def fail(why):
        raise TemplateError(f"{key}: {why} (got {value!r})")

    def number(item):
        return isinstance(item, (int, float)) and not isinstance(item, bool)

    if kind == "text":
        if not isinstance(value, str) or not value:
            fail("expected a non-empty string")
    elif kind == "number":
        if not number(value) or value <= 0:
            fail("expected a positive number")
    elif kind == "count":
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            fail("expected a positive whole number")
    elif kind == "layer":
        if value not in LAYERS:
            fail(f"expected one of {', '.join(LAYERS)}")
    elif kind == "layers":
        if not isinstance(value, list) or not value or any(v not in LAYERS for v in value):
            fail(f"expected a list of {', '.join(LAYERS)}")
    elif kind == "length":
        if not number(value) or value < 0:
            fail("expected a length in um")
        if not _on_grid(value, grid):
            fail(f"off the {grid} um manufacturing grid")
    elif kind == "span":
        if not isinstance(value, list) or len(value) != 2 or not all(number(v) for v in value):
            fail("expected [low, high] in um")
        if value[0] >= value[1]:
            fail("low edge is not below high edge")
        for item in value:
            if not _on_grid(item, grid):
                fail(f"off the {grid} um manufacturing grid")
    else:
        raise AssertionError(kind)


def parse(text, path=Path("<text>")):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not TOML: {error}") from None
    flat = _flatten(table)

    for key in SCHEMA:
        if key not in flat:
            raise TemplateError(f"{key}: missing from {path}")
    unknown = sorted(set(flat) - set(SCHEMA))
    if unknown:
        raise TemplateError(f"{unknown[0]}: unknown key in {path}")

    _check("manufacturing_grid", "number", flat["manufacturing_grid"], 1)
    grid = flat["manufacturing_grid"]
    for key, kind in SCHEMA.items():
        _check(key, kind, flat[key], grid)

    # consistency between keys
    if flat["kit"] != KIT:
        raise TemplateError(f"kit: this template serves {KIT}, not {flat['kit']}")
    if not _on_grid(flat["slice_height"], flat["track_pitch"]):
        raise TemplateError("slice_height: not a whole number of track pitches")
    if abs(flat["lane_pitch"] - flat["rows_per_lane"] * flat["slice_height"]) > 1e-6:
        raise TemplateError("lane_pitch: differs from rows_per_lane times slice_height")
    if flat["rail_vias.layers"][0] != flat["rail_layer"]:
        raise TemplateError("rail_vias.layers: does not start on the rail layer")
    if not 0 < flat["nwell_edges.bottom"] < flat["slice_height"]:
        raise TemplateError("nwell_edges.bottom: outside the slice")
    if not _on_grid(flat["rail_vias.pitch"], flat["width_grid"]):
        raise TemplateError("rail_vias.pitch: not a whole number of width grids")
    if abs(flat["signal_tracks.A"] - flat["head_feed.y"]) > 1e-6:
        raise TemplateError("signal_tracks.A: differs from head_feed.y, where the tiler's feed from a D pin lands")
    for key in [k for k in SCHEMA if k.startswith(("signal_tracks.", "bias_tracks.", "head_feed."))]:
        if SCHEMA[key] == "length" and not key.endswith(("stub_length", "width")):
            if not 0 < flat[key] < flat["slice_height"]:
                raise TemplateError(f"{key}: outside the slice")
            if not _on_grid(flat[key], flat["track_pitch"]):
                raise TemplateError(f"{key}: not on a {flat['track_pitch']} um track")
    for clocked, buffer, neighbour in (("CKP", "OUTP", "a cmlclk on the left"), ("CKN", "OUTN", "a cmlclk on the left"),
                                       ("QP", "INP", "a cmlbuf on the right"), ("QN", "INN", "a cmlbuf on the right")):
        if abs(flat[f"signal_tracks.{clocked}"] - flat[f"signal_tracks.{buffer}"]) > 1e-6:
            raise TemplateError(f"signal_tracks.{clocked}: differs from signal_tracks.{buffer}, so {neighbour} would not abut")
    left_edge = {port: flat[f"signal_tracks.{port}"] for port in ("DP", "DN", "CKP", "CKN")}
    # Stubs one track apart would leave 0.1 um of Metal2 between them, so
    # the pins on one edge keep two tracks apart, as INP and INN do.
    spacing = 2 * flat["track_pitch"]
    for port, y in left_edge.items():
        for other, other_y in left_edge.items():
            if port < other and abs(y - other_y) < spacing - 1e-6:
                raise TemplateError(f"signal_tracks.{port}: less than {spacing:g} um from signal_tracks.{other} "
                                    "on the latch's left edge")
    return Template(values=flat, path=Path(path))


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read: {error.strerror}") from None
    return parse(text, path)
