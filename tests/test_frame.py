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
    for net, y in (("VSS", 0.0), ("VDD", template.height)):
        for metal in template["rail_vias.layers"]:
            (box,) = [p.bbox() for p in pins[net][metal].each()]
            assert box.height() * 0.001 == pytest.approx(template["rail_width"]), (net, metal)
            assert box.center().y * 0.001 == pytest.approx(y), (net, metal)
            assert box.width() == boundary(cmlbuf).width()
    assert template["rail_layer"] == "Metal1"


def test_column_geometry_matches_the_device():
    # the generator wires to columns it computes; they must be where ihp-gdsfactory draws them
    for name in ("tail_a", "pair_p"):
        device = CMLBUF_1.device(name)
        component = devices.nmos(device)
        points = component.get_polygons_points(by="tuple")[layers.DRAWING["Metal1"]]
        centres = sorted({round((min(x for x, _ in p) + max(x for x, _ in p)) / 2, 3) for p in points})
        assert centres == pytest.approx(devices.column_x(device)), name
