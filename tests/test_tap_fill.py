import klayout.db as db
import pytest

from bislice import build, layers
from bislice.cells import fill, lane3, tap
from bislice.lef import pin_shapes

from test_bias_slice import region, rows_blocking_the_feed, um


@pytest.fixture(scope="module")
def tap_slice(template):
    canvas = tap.build(template)
    canvas.merge()
    return canvas


@pytest.fixture(scope="module")
def fill_slice(template):
    canvas = fill.build(template)
    canvas.merge()
    return canvas


@pytest.fixture(scope="module")
def lane(template):
    return lane3.build(template)


def size(canvas):
    box = region(canvas, "prBoundary").bbox()
    return um(box.width()), um(box.height())


def test_tap_is_lane_high_and_fill_one_row(tap_slice, fill_slice, template):
    assert size(tap_slice)[1] == pytest.approx(template["lane_pitch"])
    assert size(fill_slice)[1] == pytest.approx(template.height)
    for canvas in (tap_slice, fill_slice):
        assert round(size(canvas)[0] / template.grid, 6) % 1 == 0


def test_only_the_supplies_are_pins(tap_slice, fill_slice):
    for canvas in (tap_slice, fill_slice):
        assert sorted(pin_shapes(canvas)) == ["VDD", "VSS"]


def test_no_device_is_drawn(tap_slice, fill_slice):
    for canvas in (tap_slice, fill_slice):
        assert region(canvas, "GatPoly").is_empty()


def test_tap_keeps_the_head_feed_track_free(tap_slice, template):
    width = size(tap_slice)[0]
    assert rows_blocking_the_feed(region(tap_slice, template["head_feed.layer"]), width, template) == []


def test_tap_rails_of_one_net_are_joined_inside(tap_slice, template):
    pieces = [piece.bbox() for piece in region(tap_slice, "Metal4").merged().each()]
    for rows in ((0, 2), (1, 3)):
        low, high = (row * template.height for row in rows)
        assert any(um(box.bottom) <= low and um(box.top) >= high for box in pieces), rows


def on_row(template, row, height):
    """Height above a row's VSS rail, as placed in a lane whose odd rows are mirrored."""
    base = row * template.height
    return base + template.height - height if row % 2 else base + height


def test_lane_is_its_slices_end_to_end(lane, template):
    widths = {name: size(build.generator(name)(template))[0] for name in set(lane3.HEAD) | set(lane3.ROW)}
    width = sum(widths[name] for name in lane3.HEAD) + sum(widths[name] for name in lane3.ROW)
    assert size(lane) == (pytest.approx(width), pytest.approx(template["lane_pitch"]))
    pins = pin_shapes(lane)
    assert sorted(pins) == ["D[0]", "D[1]", "D[2]", "Q[0]", "Q[1]", "Q[2]", "VDD", "VSS"]
    metal = template["pin_tracks.layer"]
    for row in range(template["rows_per_lane"]):
        d = pins[f"D[{row}]"][metal].bbox()
        q = pins[f"Q[{row}]"][metal].bbox()
        assert um(d.left) == 0 and um(d.center().y) == pytest.approx(on_row(template, row, template.signal_y("A")))
        assert um(q.right) == pytest.approx(width)
        assert um(q.center().y) == pytest.approx(on_row(template, row, template.signal_y("Y")))


def test_lane_keeps_no_inner_label(lane):
    labels = {name: {text.text.string for text in lane.cell.shapes(lane.index(number)).each()}
              for name, number in layers.TEXT.items()}
    assert {name: found for name, found in labels.items() if found} == {
        "Metal2": {"D[0]", "D[1]", "D[2]", "Q[0]", "Q[1]", "Q[2]"}, "Metal5": {"VDD", "VSS"}}


# Implants and wells may reach past the side edges, as the kit rows' do, and
# the rails and their taps and stacks are centred on the top and bottom
# edges. Metal, cuts and active may not pass a side edge, or they touch the
# neighbour's.
INSIDE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
                 "Via4", "Metal5")


def outside_boundary(canvas):
    box = region(canvas, "prBoundary").bbox()
    boundary = db.Region(db.Box(box.left, box.bottom - box.height(), box.right, box.top + box.height()))
    return {layer: um((region(canvas, layer) - boundary).bbox().right) for layer in INSIDE_LAYERS
            if not (region(canvas, layer) - boundary).is_empty()}


@pytest.mark.parametrize("cell", sorted(set(lane3.HEAD) | set(lane3.ROW) | {"bislice_fill"}))
def test_no_metal_leaves_the_slice(cell, template):
    canvas = build.generator(cell)(template)
    canvas.merge()
    assert outside_boundary(canvas) == {}


def test_a_strap_past_the_edge_is_found(tap_slice, template):
    canvas = tap.build(template)
    width = size(tap_slice)[0]
    canvas.box("Metal4", width - 0.1, 1.0, width + 0.2, 2.0)
    canvas.merge()
    assert outside_boundary(canvas) == {"Metal4": pytest.approx(width + 0.2)}
