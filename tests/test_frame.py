import klayout.db as db
import pytest

from bislice import devices, layers
from bislice.circuits import CMLBUF_1
from bislice.frame import Frame
from bislice.lef import pin_shapes


def boundary(canvas):
    return db.Region(canvas.cell.shapes(canvas.index(layers.DRAWING["prBoundary"]))).bbox()


def test_width_on_the_grid(cmlbuf, template):
    width = boundary(cmlbuf).width() * 0.001
    assert round(width / template.grid, 6) % 1 == 0
    assert boundary(cmlbuf).height() * 0.001 == pytest.approx(template.height)


def test_width_off_the_grid_is_refused(template):
    with pytest.raises(ValueError, match="width grid"):
        Frame(template, "probe", 9.6 + 0.005, ["VDD", "VSS"])


def test_signal_pins_on_their_tracks(cmlbuf, template):
    pins = pin_shapes(cmlbuf)
    width = boundary(cmlbuf).width()
    for port in ("INP", "INN", "OUTP", "OUTN"):
        shapes = pins[port][template["signal_tracks.layer"]]
        (box,) = [polygon.bbox() for polygon in shapes.each()]
        assert box.center().y * 0.001 == pytest.approx(template.signal_y(port)), port
        edge = 0 if port.startswith("IN") else width
        assert edge in (box.left, box.right), port


def test_bias_pin_on_its_track(cmlbuf, template):
    (box,) = [p.bbox() for p in pin_shapes(cmlbuf)["VBN"][template["bias_tracks.layer"]].each()]
    assert box.center().y * 0.001 == pytest.approx(template.bias_y("VBN"))
    assert box.height() * 0.001 == pytest.approx(template["bias_tracks.width"])


def test_rails(cmlbuf, template):
    pins = pin_shapes(cmlbuf)
    rail = template["rail_layer"]
    top = template["rail_vias.layers"][-1]
    for net, y in (("VSS", 0.0), ("VDD", template.height)):
        (box,) = [p.bbox() for p in pins[net][rail].each()]
        assert box.height() * 0.001 == pytest.approx(template["rail_width"]), net
        assert box.center().y * 0.001 == pytest.approx(y), net
        assert box.width() == boundary(cmlbuf).width()
        # stack pads on the top layer, one per rail via position, centred on the rail
        pads = sorted(p.bbox().center().x * 0.001 for p in pins[net][top].each())
        assert pads == pytest.approx(frame_of(template, boundary(cmlbuf).width() * 0.001).rail_via_x())
        assert all(p.bbox().center().y * 0.001 == pytest.approx(y) for p in pins[net][top].each())


def frame_of(template, width):
    return Frame(template, "probe", width, ["VDD", "VSS"])


def test_rail_vias_on_one_grid_across_slices(template):
    # stacks of two abutting slices of odd and even widths stay one width grid apart or more
    first = frame_of(template, 3 * template.grid)
    second = frame_of(template, 4 * template.grid)
    positions = first.rail_via_x() + [first.width + x for x in second.rail_via_x()]
    gaps = [b - a for a, b in zip(positions, positions[1:])]
    assert min(gaps) >= template.grid - 1e-9
    assert all(round(x / template.grid - 0.5, 6) % 1 == 0 for x in positions)


def test_column_geometry_matches_the_device():
    # the generator wires to columns it computes; they must be where ihp-gdsfactory draws them
    for name in ("tail_a", "pair_p"):
        device = CMLBUF_1.device(name)
        component = devices.nmos(device)
        points = component.get_polygons_points(by="tuple")[layers.DRAWING["Metal1"]]
        centres = sorted({round((min(x for x, _ in p) + max(x for x, _ in p)) / 2, 3) for p in points})
        assert centres == pytest.approx(devices.column_x(device)), name


def test_rppd_geometry_matches_the_device():
    device = CMLBUF_1.device("load_p")
    shapes = devices.rppd(device).get_polygons_points(by="tuple")
    extent = [y for polygon in shapes[layers.DRAWING["EXTBlock"]] for _, y in polygon]
    assert min(extent) == pytest.approx(-devices.RPPD_EXTENT)
    assert max(extent) == pytest.approx(device.length + devices.RPPD_EXTENT)
    heads = shapes[layers.DRAWING["Metal1"]]
    centres = sorted((min(y for _, y in p) + max(y for _, y in p)) / 2 for p in heads)
    assert centres == pytest.approx([-devices.RPPD_HEAD, device.length + devices.RPPD_HEAD])
    for polygon in heads:
        along = max(y for _, y in polygon) - min(y for _, y in polygon)
        across = max(x for x, _ in polygon) - min(x for x, _ in polygon)
        assert (along, across) == pytest.approx(devices.RPPD_HEAD_PAD)
