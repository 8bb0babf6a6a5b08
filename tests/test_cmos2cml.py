import dataclasses
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from bislice import layers, lef, ngspice, schematic
from bislice.cells import cmlbuf as buffer_generator
from bislice.cells import cmos2cml as generator
from bislice.circuits import CMOS2CML_1, Mos
from bislice.frame import Frame
from bislice.lef import pin_shapes
from test_cmlbuf_hand_calc import printed_twice, spec_limit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cmos2cml.sp"
CASES = Path(__file__).resolve().parent / "cases" / "cmos2cml"
DBU = 0.001


@pytest.fixture(scope="module")
def cmos2cml(template):
    canvas = generator.build(template)
    canvas.merge()
    return canvas


def boundary(canvas):
    return db.Region(canvas.cell.shapes(canvas.index(layers.DRAWING["prBoundary"]))).bbox()


def pin_box(canvas, template, port):
    (box,) = [polygon.bbox() for polygon in pin_shapes(canvas)[port][template["signal_tracks.layer"]].each()]
    return box


# Outline and pins

def test_width_on_the_grid_and_height(cmos2cml, template):
    width = boundary(cmos2cml).width() * DBU
    assert round(width / template.grid, 6) % 1 == 0
    assert boundary(cmos2cml).height() * DBU == pytest.approx(template.height)


def test_a_pin_on_its_track_at_the_left_edge(cmos2cml, template):
    box = pin_box(cmos2cml, template, "A")
    assert box.center().y * DBU == pytest.approx(template.signal_y("A"))
    assert box.left == 0
    assert box.width() * DBU == pytest.approx(template["signal_tracks.stub_length"])
    assert box.height() * DBU == pytest.approx(template["signal_tracks.width"])


def test_outputs_at_the_right_edge_as_in_the_buffer(cmos2cml, cmlbuf, template):
    width = boundary(cmos2cml).width()
    buffer_width = boundary(cmlbuf).width()
    for port in ("OUTP", "OUTN"):
        box = pin_box(cmos2cml, template, port)
        theirs = pin_box(cmlbuf, template, port)
        assert box.center().y * DBU == pytest.approx(template.signal_y(port)), port
        assert box.right == width, port
        assert (box.left - width, box.bottom, box.top) == (theirs.left - buffer_width, theirs.bottom, theirs.top), port


def test_lef_pins_and_stubs(cmos2cml, template):
    text = lef.text(cmos2cml, CMOS2CML_1, template)
    assert re.findall(r"^  PIN (\S+)$", text, flags=re.M) == list(CMOS2CML_1.ports)
    width = boundary(cmos2cml).width() * DBU
    stub = template["signal_tracks.stub_length"]
    for port, left, right in (("A", 0, stub), ("OUTP", width - stub, width), ("OUTN", width - stub, width)):
        block = text.split(f"  PIN {port}\n")[1].split(f"END {port}")[0]
        (rect,) = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)
        x0, y0, x1, y1 = map(float, rect)
        assert (x0, x1) == pytest.approx((left, right)), port
        assert (y0 + y1) / 2 == pytest.approx(template.signal_y(port)), port


def test_schematic_port_order_equals_the_lef(cmos2cml, template):
    header = schematic.subcircuit(CMOS2CML_1).splitlines()[0].split()
    assert header[2:] == re.findall(r"^  PIN (\S+)$", lef.text(cmos2cml, CMOS2CML_1, template), flags=re.M)


# Edges

def drawn_beyond_frame(canvas, template, ports):
    """Each layer's shapes other than the frame's rails, taps, wells and tracks."""
    width = boundary(canvas).width() * DBU
    frame = Frame(template, "probe", width, ports).draw()
    frame.merge()
    found = {}
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        number = (info.layer, info.datatype)
        if info.datatype in (2, 25) or number == layers.DRAWING["prBoundary"]:
            continue
        region = db.Region(canvas.cell.shapes(index))
        other = frame.layout.find_layer(info.layer, info.datatype)
        if other is not None:
            region -= db.Region(frame.cell.shapes(other))
        if not region.is_empty():
            found[layers.by_number()[number]] = region
    return found


def test_left_edge_keeps_the_buffer_edge_gap(cmos2cml, template):
    # Only the A stub and its riser on Metal2 come closer.
    stub = db.Region(pin_box(cmos2cml, template, "A"))
    for layer, region in drawn_beyond_frame(cmos2cml, template, CMOS2CML_1.ports).items():
        for polygon in region.each():
            if polygon.bbox().left * DBU < buffer_generator.EDGE_GAP - 1e-9:
                assert layer == "Metal2" and not db.Region(polygon).interacting(stub).is_empty(), (layer, polygon)


def test_right_edge_is_the_buffer_edge(cmos2cml, cmlbuf, template):
    ours = drawn_beyond_frame(cmos2cml, template, CMOS2CML_1.ports)
    theirs = drawn_beyond_frame(cmlbuf, template, buffer_generator.CMLBUF_1.ports)
    width = boundary(cmos2cml).width()
    buffer_width = boundary(cmlbuf).width()
    for layer, region in theirs.items():
        band = db.Region(db.Box(buffer_width - 1000, -1000, buffer_width, 9000))
        window = db.Region(db.Box(width - 1000, -1000, width, 9000))
        expected = (region & band).moved(width - buffer_width, 0)
        assert ((ours[layer] & window) ^ expected).is_empty(), layer


# PMOS fingers in the pSD band

def with_true_pmos(width, fingers=2):
    devices = tuple(dataclasses.replace(device, width=width, fingers=fingers)
                    if device.name == "inv_true_p" else device for device in CMOS2CML_1.devices)
    return dataclasses.replace(CMOS2CML_1, devices=devices)


def test_pmos_fingers_up_to_the_psd_edge(template):
    low, high = template["psd_edges"]
    widest = round(2 * (high - generator.PSD_OVER_ACTIV - generator.PMOS_BOTTOM), 6)
    canvas = Frame(template, "probe", 4.8, CMOS2CML_1.ports).draw()
    generator.inverter(canvas, template, with_true_pmos(widest), "inv_true", 0.5)
    with pytest.raises(ValueError, match="pSD band"):
        generator.inverter(canvas, template, with_true_pmos(widest + 0.02), "inv_true", 0.5)


def test_other_finger_counts_are_refused(template):
    canvas = Frame(template, "probe", 4.8, CMOS2CML_1.ports).draw()
    with pytest.raises(ValueError, match="two fingers each"):
        generator.inverter(canvas, template, with_true_pmos(3.6, fingers=4), "inv_true", 0.5)


def test_circuit_sense():
    # A high drives AT high, which pulls OUTN down through pair_p
    assert CMOS2CML_1.device("pair_p") == Mos("pair_p", "sg13_lv_nmos", "OUTN", "AT", "TAIL", "VSS", 6.0, 0.13, 2)
    assert CMOS2CML_1.device("pair_n").gate == "AN"
    assert (CMOS2CML_1.device("inv_first_n").drain, CMOS2CML_1.device("inv_true_n").gate) == ("AF", "AF")


# The bench on stand-in cells

STANDIN_HEADER = """* bislice_cmos2cml_1 bench on stand-in cells
.param vdd=1.2 rise_r={rise_r} fall_r={fall_r} sense={sense} tail={tail}
.temp 25
"""
PRINTED_ONCE = ["sense", "delay_rise_ps", "delay_fall_ps", "delay_ps", "delay_mismatch_pct"]


def standin_cells():
    return (CASES / "standin_cells.spice").read_text()


def run_standin(folder, rise_r="5k", fall_r="5k", sense=1, tail=1, cells=None):
    header = STANDIN_HEADER.format(rise_r=rise_r, fall_r=fall_r, sense=sense, tail=tail)
    cells = standin_cells() if cells is None else cells
    body = BENCH.read_text().split("\n", 1)[1]
    where = "cmos2cml bench on stand-in cells"
    figures = ngspice.run(header + cells + "\n" + body, folder, PRINTED_ONCE, where)
    figures["swing_pct_of_vsw"] = printed_twice((Path(folder) / "ngspice.out").read_text(), "swing_pct_of_vsw", where)
    return figures


def test_bench_figures_of_a_known_converter(tmp_path):
    figures = run_standin(tmp_path)
    settled = 100 * math.tanh(0.6 / 0.05)

    assert figures["sense"] == 1
    assert figures["swing_pct_of_vsw"] == pytest.approx([settled, settled], abs=0.05)
    assert figures["delay_rise_ps"] == pytest.approx(figures["delay_fall_ps"], rel=0.02)
    assert figures["delay_mismatch_pct"] < 2
    assert 25 < figures["delay_ps"] < 200


@pytest.mark.parametrize("rise_r, fall_r, slower", [("8k", "5k", "delay_rise_ps"), ("5k", "8k", "delay_fall_ps")])
def test_bench_takes_the_slower_edge(rise_r, fall_r, slower, tmp_path):
    figures = run_standin(tmp_path, rise_r=rise_r, fall_r=fall_r)
    rise, fall = figures["delay_rise_ps"], figures["delay_fall_ps"]

    assert figures[slower] == max(rise, fall) and abs(rise - fall) > 10, figures
    assert figures["delay_ps"] == pytest.approx(figures[slower], rel=1e-6)
    assert figures["delay_mismatch_pct"] == pytest.approx(100 * abs(rise - fall) / ((rise + fall) / 2), rel=1e-4)


def test_bench_fails_an_inverted_converter(tmp_path):
    figures = run_standin(tmp_path, sense=-1)

    assert figures["sense"] < spec_limit("cmos2cml_sense", "min")
    assert max(figures["swing_pct_of_vsw"]) < spec_limit("cmos2cml_swing", "min")


@pytest.mark.parametrize("tail, sense", [(0.45, 0), (0.55, 1)])
def test_bench_sense_needs_half_a_swing(tail, sense, tmp_path):
    # The differential level of each state is the single-ended swing, and
    # sense asks for VSW / 2 of it.
    assert run_standin(tmp_path, tail=tail)["sense"] == sense


def test_bench_fails_a_converter_without_tail_current(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"measure\s+delay_"):
        run_standin(tmp_path, tail=0)


def test_bench_fails_without_the_converter(tmp_path):
    cells = re.sub(r"\.subckt bislice_cmos2cml_1.*?\.ends bislice_cmos2cml_1", "", standin_cells(), flags=re.S)
    assert "bislice_cmos2cml_1" not in cells
    with pytest.raises(ngspice.SimulationError):
        run_standin(tmp_path, cells=cells)
