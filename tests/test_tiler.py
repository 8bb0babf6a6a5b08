import dataclasses

import klayout.db as db
import pytest

from bislice import build, layers, lef, template as template_module
from bislice.canvas import Canvas
from bislice.circuits import CIRCUITS, CMOS2CML_1, LANE3
from bislice.cells import lane3
from bislice.tiler import TilerError, copy_slice, plan, tile_lane

DBU = 0.001


@pytest.fixture(scope="module")
def slices(template):
    return {name: build.generator(name)(template) for name in dict.fromkeys((*lane3.HEAD, *lane3.ROW))}


@pytest.fixture(scope="module")
def lane(template, slices):
    return tile_lane(template, LANE3.name, lane3.HEAD, lane3.ROW, ["D[0]", "D[1]", "D[2]"], ["Q[0]", "Q[1]", "Q[2]"],
                     draw=slices.get)


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.index(layer))).merged()


def slices_only(template, slices):
    """The lane's slices alone, placed as the tiler places them, with nothing of the tiler's own."""
    canvas = Canvas("slices")
    for placement in plan(template, lane3.HEAD, lane3.ROW, slices).placements:
        copy_slice(slices[placement.name], canvas, placement, template.height)
    return canvas


def with_values(template, **changes):
    values = dict(template.values)
    values.update({key.replace("__", "."): value for key, value in changes.items()})
    return dataclasses.replace(template, values=values)


def blank(name, width, height):
    canvas = Canvas(name)
    canvas.box("prBoundary", 0, 0, width, height)
    return canvas


# placement

def test_rows_alternate_and_share_rails(template, slices):
    layout = plan(template, lane3.HEAD, lane3.ROW, slices)
    rows = {placement.row: placement.mirrored for placement in layout.placements if placement.name in lane3.ROW}
    assert rows == {0: False, 1: True, 2: False}
    head = [placement for placement in layout.placements if placement.name in lane3.HEAD]
    assert [placement.name for placement in head] == ["bislice_bias", "bislice_tap"]
    assert layout.height == pytest.approx(template["lane_pitch"])
    assert layout.width / template.grid == pytest.approx(round(layout.width / template.grid))


def test_tap_stands_between_the_bias_and_the_rows(template, slices):
    layout = plan(template, lane3.HEAD, lane3.ROW, slices)
    tap = next(placement for placement in layout.placements if placement.name == "bislice_tap")
    first = [placement for placement in layout.placements if placement.name == lane3.ROW[0]]
    assert tap.x > 0
    assert all(placement.x == pytest.approx(layout.row_start) for placement in first)
    assert layout.row_start > tap.x


def test_tiler_draws_no_metal1(template, slices, lane):
    together = slices_only(template, slices)
    added = region(lane, layers.DRAWING["Metal1"]) ^ region(together, layers.DRAWING["Metal1"])
    assert added.is_empty()


def test_tiler_adds_only_pins_feeds_and_straps(template, slices, lane):
    together = slices_only(template, slices)
    changed = []
    for name, number in layers.DRAWING.items():
        if name == "prBoundary":
            continue
        if not (region(lane, number) - region(together, number)).is_empty():
            changed.append(name)
    assert sorted(changed) == ["Metal2", "Metal3", "Metal5", "Via2"]


def test_bias_never_runs_on_a_rail(template, slices, lane):
    together = slices_only(template, slices)
    added = region(lane, layers.DRAWING["Metal3"]) - region(together, layers.DRAWING["Metal3"])
    half = template["rail_width"] / 2
    for rail in range(template["rows_per_lane"] + 1):
        y = rail * template.height
        band = db.Region(db.Box(-10_000_000, int(round((y - half) / DBU)), 10_000_000, int(round((y + half) / DBU))))
        assert (added & band).is_empty(), f"Metal3 on the rail at {y} um"


def test_pins_on_the_macro_pin_tracks(template, lane):
    pins = lef.pin_shapes(lane)
    width = region(lane, layers.DRAWING["prBoundary"]).bbox().width() * DBU
    pitch, offset = template["pin_tracks.pitch"], template["pin_tracks.offset"]
    for index in range(3):
        for name, edge in ((f"D[{index}]", 0.0), (f"Q[{index}]", width)):
            assert set(pins[name]) == {template["pin_tracks.layer"]}, name
            (box,) = [polygon.bbox() for polygon in pins[name][template["pin_tracks.layer"]].each()]
            centre = box.center().x * DBU
            assert (centre - offset) / pitch == pytest.approx(round((centre - offset) / pitch)), name
            assert edge * 1000 in (box.left, box.right), name


def test_supplies_are_metal5_straps_on_every_rail(template, lane):
    pins = lef.pin_shapes(lane)
    assert set(pins["VDD"]) == {"Metal5"} and set(pins["VSS"]) == {"Metal5"}
    centres = {net: sorted(round(polygon.bbox().center().y * DBU, 3) for polygon in pins[net]["Metal5"].each())
               for net in ("VDD", "VSS")}
    assert centres == {"VSS": [0.0, 15.12], "VDD": [7.56, 22.68]}


# the lane's LEF

@pytest.fixture(scope="module")
def abstract(template, lane):
    return lef.text(lane, LANE3, template)


def pin_block(text, name):
    start = text.index(f"  PIN {name}\n")
    return text[start:text.index(f"  END {name}\n", start)]


def test_lef_is_a_block_with_metal5_supplies(abstract):
    assert "  CLASS BLOCK ;" in abstract
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        block = pin_block(abstract, net)
        assert f"USE {use} ;" in block
        assert [line.strip() for line in block.splitlines() if line.strip().startswith("LAYER")] == ["LAYER Metal5 ;"]


def test_input_gate_area_is_the_converter_inverters(abstract):
    """D reaches the gates of the converter's two input inverters, 2 x (2.0 + 3.6) um x 0.13 um."""
    inverters = [CMOS2CML_1.device(name) for name in ("inv_complement_n", "inv_complement_p", "inv_first_n", "inv_first_p")]
    by_hand = sum(device.width * device.length for device in inverters)
    assert by_hand == pytest.approx(1.456)
    for index in range(3):
        assert f"ANTENNAGATEAREA {by_hand:.4f} LAYER Metal2 ;" in pin_block(abstract, f"D[{index}]")


def test_output_diffusion_is_the_last_inverter_drains(abstract):
    """Q reaches the shared drains of inv_out: one 0.38 um contacted diffusion (a 0.16 um
    contact and 0.11 um to each gate) under each finger pair, 1.2 um and 1.3 um wide."""
    by_hand = (2.4 / 2 + 2.6 / 2) * 0.38
    for index in range(3):
        assert f"ANTENNADIFFAREA {by_hand:.4f} LAYER Metal2 ;" in pin_block(abstract, f"Q[{index}]")


# refusals

def test_converter_right_of_a_buffer_is_refused(template, slices):
    with pytest.raises(TilerError, match="D8"):
        plan(template, lane3.HEAD, ("bislice_cmlbuf_1", "bislice_cmos2cml_1", "bislice_cml2cmos_1"), slices)


def test_converter_right_of_a_converter_is_accepted(template, slices):
    plan(template, lane3.HEAD, ("bislice_cmos2cml_1", "bislice_cmos2cml_1", "bislice_cml2cmos_1"), slices)


def test_empty_row_is_refused(template, slices):
    with pytest.raises(TilerError, match="slices in its rows"):
        plan(template, lane3.HEAD, (), slices)


def test_zero_rows_are_refused(template, slices):
    with pytest.raises(TilerError, match="0 rows"):
        plan(with_values(template, rows_per_lane=0, lane_pitch=0.0, head__rows=0), lane3.HEAD, lane3.ROW, slices)


def test_lane_pitch_off_the_rows_is_refused(template, slices):
    with pytest.raises(TilerError, match="lane pitch 22.2"):
        plan(with_values(template, lane_pitch=22.2), lane3.HEAD, lane3.ROW, slices)


def test_slice_off_the_height_is_refused(template, slices):
    drawn = dict(slices, bislice_cmlbuf_1=blank("bislice_cmlbuf_1", 9.6, template.height + 0.42))
    with pytest.raises(TilerError, match="bislice_cmlbuf_1: height 7.98 um"):
        plan(template, lane3.HEAD, lane3.ROW, drawn)


def test_head_slice_one_row_high_is_refused(template, slices):
    drawn = dict(slices, bislice_tap=blank("bislice_tap", 1.92, template.height))
    with pytest.raises(TilerError, match="bislice_tap: height 7.56 um, where 3 rows"):
        plan(template, lane3.HEAD, lane3.ROW, drawn)


def test_slice_off_the_width_grid_is_refused(template, slices):
    drawn = dict(slices, bislice_cml2cmos_1=blank("bislice_cml2cmos_1", 9.6 + 0.24, template.height))
    with pytest.raises(TilerError, match="width 9.84 um is off the 0.48 um width grid"):
        plan(template, lane3.HEAD, lane3.ROW, drawn)


def test_unknown_slice_is_refused_and_nothing_is_written(template, tmp_path, monkeypatch):
    monkeypatch.setattr(lane3, "ROW", ("bislice_cmos2cml_1", "bislice_nocell_1", "bislice_cml2cmos_1"))
    with pytest.raises(TilerError, match="no generator for cell bislice_nocell_1"):
        build.build_cell(LANE3.name, tmp_path, template)
    assert list(tmp_path.iterdir()) == []


def test_command_line_names_the_error_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "pitch.toml"
    path.write_text(template_module.DEFAULT_PATH.read_text().replace("lane_pitch = 22.68", "lane_pitch = 22.2"))
    assert build.main([LANE3.name, "--out", str(tmp_path / "out"), "--template", str(path)]) == 1
    assert "lane_pitch" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_every_assembly_has_its_circuit(template):
    assert LANE3.name in CIRCUITS and LANE3.name in build.GENERATORS
