import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from bislice import layers, lef
from bislice.cells import cml2cmos, cmlbuf
from bislice.circuits import CML2CMOS_1
from bislice.lef import pin_shapes

ROOT = Path(__file__).resolve().parent.parent
UM = 0.001


@pytest.fixture(scope="module")
def converter(template):
    canvas = cml2cmos.build(template)
    canvas.merge()
    return canvas


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.index(layers.DRAWING[layer])))


def width_of(canvas):
    return region(canvas, "prBoundary").bbox().width() * UM


def pin_box(canvas, port, metal):
    (box,) = [polygon.bbox() for polygon in pin_shapes(canvas)[port][metal].each()]
    return box


def test_width_on_the_grid_and_height(converter, template):
    width = width_of(converter)
    assert round(width / template.grid, 6) % 1 == 0
    assert region(converter, "prBoundary").bbox().height() * UM == pytest.approx(template.height)


def test_inputs_are_the_buffers_stubs(converter, cmlbuf, template):
    metal = template["signal_tracks.layer"]
    for port in ("INP", "INN"):
        box = pin_box(converter, port, metal)
        assert box == pin_box(cmlbuf, port, metal), port
        assert box.left == 0, port
        assert box.center().y * UM == pytest.approx(template.signal_y(port)), port
        assert box.width() * UM == pytest.approx(template["signal_tracks.stub_length"]), port
        assert box.height() * UM == pytest.approx(template["signal_tracks.width"]), port


def test_output_on_its_track_at_the_right_edge(converter, template):
    box = pin_box(converter, "Y", template["signal_tracks.layer"])
    assert box.right * UM == pytest.approx(width_of(converter))
    assert box.center().y * UM == pytest.approx(template.signal_y("Y"))
    assert box.width() * UM == pytest.approx(template["signal_tracks.stub_length"])
    assert box.height() * UM == pytest.approx(template["signal_tracks.width"])


def test_input_half_is_the_buffers(converter, cmlbuf):
    # the pair, the tail halves and their gates below the well band, where
    # the buffer's loads do not reach, up to the first inverter's gate contact
    window = db.Region(db.Box(0, 0, 7900, 4400))
    for layer in ("Activ", "GatPoly", "Cont"):
        ours = region(converter, layer) & window
        theirs = region(cmlbuf, layer) & window
        assert (ours ^ theirs).is_empty(), layer


def test_devices_keep_the_edge_gap(converter, template):
    width = width_of(converter)
    # tap strips and rails run from edge to edge, so the band between them is checked
    band = db.Region(db.Box(-1000, 400, round(width / UM) + 1000, round((template.height - 0.4) / UM)))
    for layer in ("Activ", "GatPoly", "pSD", "Cont"):
        box = (region(converter, layer) & band).bbox()
        assert box.left * UM >= cmlbuf.EDGE_GAP - 1e-9, layer
        assert width - box.right * UM >= cmlbuf.EDGE_GAP - 1e-9, layer


def test_ports_in_the_lef_follow_the_circuit(converter, template):
    text = lef.text(converter, CML2CMOS_1, template)
    assert re.findall(r"^  PIN (\S+)$", text, flags=re.M) == list(CML2CMOS_1.ports)


def with_device(name, **changes):
    devices = tuple(dataclasses.replace(d, **changes) if d.name == name else d for d in CML2CMOS_1.devices)
    return dataclasses.replace(CML2CMOS_1, devices=devices)


def test_pmos_finger_at_the_band_edge(template):
    top = template["psd_edges"][1] - cml2cmos.PSD_ENCLOSURE
    widest = round(top - cml2cmos.PMOS_BOTTOM, 6)
    device = CML2CMOS_1.device("mirror_out")
    assert cml2cmos.pmos_fits(template, dataclasses.replace(device, width=widest * device.fingers))
    assert not cml2cmos.pmos_fits(template, dataclasses.replace(device, width=(widest + 0.005) * device.fingers))


def test_pmos_too_wide_is_refused(template, monkeypatch):
    monkeypatch.setattr(cml2cmos, "CML2CMOS_1", with_device("mirror_diode", width=8.0))
    with pytest.raises(ValueError, match="mirror_diode: fingers of 2 um leave the pSD band"):
        cml2cmos.build(template)


def test_inverter_on_unequal_fingers_is_refused(template, monkeypatch):
    monkeypatch.setattr(cml2cmos, "CML2CMOS_1", with_device("inv_out_n", fingers=1))
    with pytest.raises(ValueError, match="share their fingers"):
        cml2cmos.build(template)


def test_mirror_within_its_room(template, monkeypatch):
    # The diode grows to the left and the output device to the right of
    # their pair drains. Six diode fingers reach the INN riser, and the pSD of
    # six output fingers comes within the pSD spacing of the first inverter.
    for name, fits, too_many in (("mirror_diode", 4, 6), ("mirror_out", 5, 6)):
        monkeypatch.setattr(cml2cmos, "CML2CMOS_1", with_device(name, width=1.7 * fits, fingers=fits))
        cml2cmos.build(template)
        monkeypatch.setattr(cml2cmos, "CML2CMOS_1", with_device(name, width=1.7 * too_many, fingers=too_many))
        with pytest.raises(ValueError, match=f"{name}: its"):
            cml2cmos.build(template)


# The bench's measurements, run on ideal waveforms in place of the cells

BENCH = ROOT / "benches" / "cml2cmos.sp"
FIGURES = ("sense", "high_pct_of_vdd", "low_pct_of_vdd", "delay_rise_ps", "delay_fall_ps",
           "delay_ps", "delay_mismatch_pct")
SUPPLY = 1.2


def source_lines(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return lines[start:end]


def input_edges(text):
    """(crossing time, rising) of each INP edge of the bench's source."""
    points = " ".join(source_lines(text, "Vinp")).split("PWL(")[1].rstrip(")").replace("+", " ")
    tokens = re.findall(r"\{[^}]*\}|\S+", points)
    times = [float(t.replace("n", "e-9")) for t in tokens[0::2]]
    highs = [level == "{vdd}" for level in tokens[1::2]]
    return [((times[i] + times[i + 1]) / 2, highs[i + 1])
            for i in range(len(times) - 1) if highs[i] != highs[i + 1]]


def ideal_deck(text, rise_ps, fall_ps, invert=False, high=SUPPLY, skip_last_fall=False):
    """The bench's control section on sources: INP and INN straight from the
    bench's source, and Y an ideal edge after each crossing."""
    edges = input_edges(text)
    level = 0.0 if invert else SUPPLY
    points = [(0.0, level)]
    falls = [e for e in edges if not e[1]]
    rising_index = 0
    for time, rising in edges:
        up = rising != invert
        if skip_last_fall and not rising and (time, rising) == falls[-1]:
            continue
        delay = rise_ps[rising_index] if rising else fall_ps
        rising_index += rising
        centre = time + delay * 1e-12
        points += [(centre - 5e-12, points[-1][1]), (centre + 5e-12, high if up else 0.0)]
    wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    sources = [line.replace("src_p", "inp").replace("src_n", "inn")
               for name in ("Vinp", "Vinn") for line in source_lines(text, name)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(["cml2cmos bench figures on ideal waveforms", f".param vdd={SUPPLY}",
                      "Vsupply vdd 0 {vdd}", *sources, f"Vy y 0 PWL({wave})", control, ".end", ""])


def figures(tmp_path, **case):
    from bislice import ngspice
    return ngspice.run(ideal_deck(BENCH.read_text(), **case), tmp_path, FIGURES, "cml2cmos bench")


def test_bench_times_each_edge_and_takes_the_slower(tmp_path):
    slow_fall = figures(tmp_path / "fall", rise_ps=[100] * 4, fall_ps=120)
    assert slow_fall["sense"] == 1
    assert slow_fall["delay_rise_ps"] == pytest.approx(100, abs=0.5)
    assert slow_fall["delay_fall_ps"] == pytest.approx(120, abs=0.5)
    assert slow_fall["delay_ps"] == pytest.approx(120, abs=0.5)
    assert slow_fall["delay_mismatch_pct"] == pytest.approx(100 * 20 / 110, abs=0.5)
    slow_rise = figures(tmp_path / "rise", rise_ps=[120] * 4, fall_ps=100)
    assert slow_rise["delay_ps"] == pytest.approx(120, abs=0.5)
    assert slow_rise["delay_mismatch_pct"] == pytest.approx(100 * 20 / 110, abs=0.5)


def test_bench_takes_the_slowest_of_each_edge(tmp_path):
    for index in (0, 3):
        rises = [100] * 4
        rises[index] = 130
        result = figures(tmp_path / str(index), rise_ps=rises, fall_ps=100)
        assert result["delay_rise_ps"] == pytest.approx(130, abs=0.5), index


def test_bench_levels(tmp_path):
    result = figures(tmp_path, rise_ps=[100] * 4, fall_ps=100, high=0.9 * SUPPLY - 0.01)
    assert result["high_pct_of_vdd"] == pytest.approx(90 - 100 * 0.01 / SUPPLY, abs=0.01)
    assert result["low_pct_of_vdd"] == pytest.approx(0, abs=0.01)


def test_bench_finds_an_inverted_converter(tmp_path):
    result = figures(tmp_path, rise_ps=[100] * 4, fall_ps=100, invert=True)
    assert result["sense"] == 0
    assert result["high_pct_of_vdd"] == pytest.approx(0, abs=0.01)
    assert result["low_pct_of_vdd"] == pytest.approx(100, abs=0.01)


def test_bench_fails_when_an_edge_is_missing(tmp_path):
    from bislice import ngspice
    with pytest.raises(ngspice.SimulationError):
        figures(tmp_path, rise_ps=[100] * 4, fall_ps=100, skip_last_fall=True)
