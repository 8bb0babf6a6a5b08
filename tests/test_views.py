import re

import pytest

from bislice import lef, schematic
from bislice.canvas import Canvas
from bislice.circuits import CIRCUITS, CMLBUF_1


def lef_pins(text):
    return re.findall(r"^  PIN (\S+)$", text, flags=re.M)


def test_lef_pins_follow_the_port_order(cmlbuf, template):
    text = lef.text(cmlbuf, CMLBUF_1, template)
    assert lef_pins(text) == list(CMLBUF_1.ports)
    assert "CLASS BLOCK ;" in text
    assert f"BY {template.height:g} ;" in text


def test_lef_pin_rectangles_are_the_stubs(cmlbuf, template):
    text = lef.text(cmlbuf, CMLBUF_1, template)
    block = text.split("  PIN INP")[1].split("END INP")[0]
    (rect,) = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)
    left, bottom, right, top = map(float, rect)
    assert left == 0 and right == pytest.approx(template["signal_tracks.stub_length"])
    assert (bottom + top) / 2 == pytest.approx(template.signal_y("INP"))


def probe(pin_on_metal):
    canvas = Canvas("probe")
    canvas.box("prBoundary", 0, 0, 1.44, 7.56)
    canvas.box("Metal2", 0, 1.0, 0.48, 1.3)
    x0 = 0 if pin_on_metal else 0.2
    canvas.pin("Metal2", "A", x0, 1.0, x0 + 0.48, 1.3)
    return canvas


def test_pin_off_its_metal_fails(template):
    circuit = CMLBUF_1.__class__(name="probe", ports=("A",), directions={"A": "input"})
    assert "PIN A" in lef.text(probe(True), circuit, template)
    with pytest.raises(ValueError, match="off its Metal2"):
        lef.text(probe(False), circuit, template)


def test_port_without_pin_fails(template):
    circuit = CMLBUF_1.__class__(name="probe", ports=("A", "B"), directions={"A": "input", "B": "input"})
    with pytest.raises(ValueError, match="without a pin shape: B"):
        lef.text(probe(True), circuit, template)


def test_schematic_port_order_equals_the_lef(cmlbuf, template):
    netlist = schematic.subcircuit(CMLBUF_1)
    header = netlist.splitlines()[0].split()
    assert header[:2] == [".SUBCKT", CMLBUF_1.name]
    assert header[2:] == lef_pins(lef.text(cmlbuf, CMLBUF_1, template))


@pytest.mark.parametrize("dialect", ["cdl", "spice"])
def test_no_multiplier_on_any_instance(dialect):
    for circuit in CIRCUITS.values():
        for line in schematic.subcircuit(circuit, dialect).splitlines():
            assert not re.search(r"\bm\s*=", line, flags=re.I), line


def test_dialects():
    cdl = schematic.subcircuit(CMLBUF_1, "cdl")
    spice = schematic.subcircuit(CMLBUF_1, "spice")
    assert "Mtail_a TAIL VBN VSS VSS sg13_lv_nmos" in cdl
    assert "Xtail_a TAIL VBN VSS VSS sg13_lv_nmos" in spice
    assert "Rload_p VDD OUTP VDD rppd w=0.5u l=2.65u" in cdl
    assert "Xload_p VDD OUTP VDD rppd w=0.5u l=2.65u" in spice
    with pytest.raises(ValueError):
        schematic.subcircuit(CMLBUF_1, "verilog")


def test_obstruction_covers_the_slice_between_pins(cmlbuf, template):
    text = lef.text(cmlbuf, CMLBUF_1, template)
    obstruction = text.split("  OBS")[1]
    for metal in lef.OBSTRUCTED:
        assert f"LAYER {metal} ;" in obstruction, metal
    # the VBN pin is the only Metal3 pin, and the rest of Metal3 is obstructed
    metal3 = obstruction.split("LAYER Metal3 ;")[1].split("LAYER")[0]
    assert "RECT" in metal3 or "POLYGON" in metal3
