import re

import klayout.db as db
import pytest

from bislice import devices, layers, lef
from bislice.circuits import BIAS, Mos
from bislice.frame import Frame
from bislice.lef import pin_shapes

DBU = 0.001
METAL_SPACE = 0.21


@pytest.fixture(scope="module")
def bias(template):
    from bislice.cells import bias as generator
    canvas = generator.build(template)
    canvas.merge()
    return canvas


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.index(layers.DRAWING[layer])))


def um(value):
    return round(value * DBU, 3)


def test_lane_height_on_the_width_grid(bias, template):
    box = region(bias, "prBoundary").bbox()
    assert um(box.height()) == pytest.approx(template["lane_pitch"])
    assert round(um(box.width()) / template.grid, 6) % 1 == 0


def test_bias_pins_on_the_track_of_every_row(bias, template):
    frame = Frame(template, "probe", template.grid, ["VDD", "VSS"], rows=template["rows_per_lane"])
    pins = pin_shapes(bias)
    for net in ("VBN", "VBNL"):
        centres = sorted(um(p.bbox().center().y) for p in pins[net][template["bias_tracks.layer"]].each())
        expected = sorted(frame.y(row, template.bias_y(net)) for row in range(template["rows_per_lane"]))
        assert centres == pytest.approx(expected), net


def test_rails_alternate_as_in_a_lane(bias, template):
    pins = pin_shapes(bias)
    rail = template["rail_layer"]
    for net, rows in (("VSS", (0, 2)), ("VDD", (1, 3))):
        centres = sorted(um(p.bbox().center().y) for p in pins[net][rail].each())
        assert centres == pytest.approx([row * template.height for row in rows]), net


def test_second_row_is_mirrored(template):
    frame = Frame(template, "probe", template.grid, ["VDD", "VSS"], rows=template["rows_per_lane"])
    height = template.height
    assert frame.y(0, 1.0) == pytest.approx(1.0)
    assert frame.y(1, 1.0) == pytest.approx(2 * height - 1.0)
    assert frame.y(2, 1.0) == pytest.approx(2 * height + 1.0)


def test_two_rows_are_refused(template):
    with pytest.raises(ValueError, match="one row or one lane"):
        Frame(template, "probe", template.grid, ["VDD", "VSS"], rows=2)


def rows_blocking_the_feed(drawn, width, template):
    """Rows whose head feed track, with metal spacing either side, holds any drawn shape."""
    half = template["head_feed.width"] / 2 + METAL_SPACE
    frame = Frame(template, "probe", template.grid, ["VDD", "VSS"], rows=template["rows_per_lane"])
    blocked = []
    for row in range(template["rows_per_lane"]):
        low, high = frame.span(row, template["head_feed.y"] - half, template["head_feed.y"] + half)
        band = db.Region(db.Box(0, int(round(low / DBU)) + 1, int(round(width / DBU)), int(round(high / DBU)) - 1))
        if not (drawn & band).is_empty():
            blocked.append(row)
    return blocked


def test_head_feed_track_is_free_in_every_row(bias, template):
    width = um(region(bias, "prBoundary").bbox().width())
    assert rows_blocking_the_feed(region(bias, template["head_feed.layer"]), width, template) == []


def test_a_wire_on_the_feed_track_is_found(bias, template):
    width = um(region(bias, "prBoundary").bbox().width())
    drawn = region(bias, template["head_feed.layer"])
    y = template.height + (template.height - template["head_feed.y"])
    drawn.insert(db.Box(int(5 / DBU), int((y - 0.1) / DBU), int(6 / DBU), int((y + 0.1) / DBU)))
    assert rows_blocking_the_feed(drawn, width, template) == [1]


def test_rails_of_one_net_are_joined_inside(bias, template):
    pieces = [piece.bbox() for piece in region(bias, "Metal4").merged().each()]
    for rows in ((0, 2), (1, 3)):
        low, high = (row * template.height for row in rows)
        assert any(um(box.bottom) <= low and um(box.top) >= high for box in pieces), rows


def test_lef_of_the_bias_slice(bias, template):
    text = lef.text(bias, BIAS, template)
    assert re.findall(r"^  PIN (\S+)$", text, flags=re.M) == list(BIAS.ports)
    assert f"BY {template['lane_pitch']:g} ;" in text


def test_divider_taps():
    chain = [d for d in BIAS.devices if d.name.startswith("div_")]
    assert len(chain) == 21
    order = [chain[0].plus] + [d.minus for d in chain]
    assert order[0] == "VDD" and order[-1] == "VSS"
    assert order.index("VCKH") == 3 and order.index("VREF") == 7


def test_unknown_model_has_no_layout():
    with pytest.raises(ValueError, match="no layout for model nokit_nmos"):
        devices.component(Mos("probe", "nokit_nmos", "D", "G", "S", "B", 1.0, 1.0))
