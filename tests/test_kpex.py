import re
import subprocess
from pathlib import Path

import pytest

from bislice import kpex, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kpex"
CELL = "bislice_cmlbuf_1"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


@pytest.fixture
def schematic():
    return kpex.read_schematic((CASES / "schematic.cdl").read_text(), "kpex_case")


def good():
    return (CASES / "good.spice").read_text()


def convert(text, schematic):
    return kpex.convert(text, "kpex_case", schematic, {"$2": "TAIL"})


# Schematic

def test_fingers_become_devices_of_one_finger(schematic):
    assert schematic.ports == ["INP", "OUT", "VBN", "VDD", "VSS"]
    assert schematic.devices == {
        kpex.Device.sized("sg13_lv_nmos", 2e-6, 0.13e-6): 2,
        kpex.Device.sized("sg13_lv_nmos", 2e-6, 0.26e-6): 1,
        kpex.Device.sized("rppd", 0.5e-6, 2.65e-6): 1,
    }
    expanded = kpex.expand_fingers("Mtail TAIL VBN VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3\n")
    assert expanded.splitlines() == [f"Mtail_f{finger} TAIL VBN VSS VSS sg13_lv_nmos w=2u l=0.26u"
                                     for finger in (1, 2, 3)]


@pytest.mark.parametrize("fingers", ["0", "1.5"])
def test_a_wrong_finger_count_fails(fingers):
    with pytest.raises(kpex.ExtractionError, match="ng="):
        kpex.expand_fingers(f"Mpair OUT INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng={fingers}\n")


def test_a_schematic_device_without_size_fails():
    cdl = ".SUBCKT kpex_case A B\nRload A B B rppd l=2.65u\n.ENDS\n"
    with pytest.raises(kpex.ExtractionError, match="no w or l"):
        kpex.read_schematic(cdl, "kpex_case")


# Conversion

def test_conversion_keeps_devices_capacitors_and_schematic_port_order(schematic):
    lines = convert(good(), schematic).splitlines()
    assert lines[1] == ".subckt kpex_case INP OUT VBN VDD VSS"
    assert lines[2] == ("X1 OUT INP TAIL VSS sg13_lv_nmos "
                        "w=2e-06 l=1.3e-07 ad=3.8e-13 as=6.8e-13 pd=2.38e-06 ps=4.68e-06 pre_layout=0")
    assert lines[5] == "X4 VDD OUT VDD rppd w=5e-07 l=2.65e-06"
    capacitors = [line.split() for line in lines if line.startswith("Cpex")]
    assert [fields[1:3] for fields in capacitors] == [
        ["TAIL", "net_5"], ["TAIL", "VSS"], ["INP", "OUT"], ["net_5", "VBN"], ["OUT", "VDD"]]
    assert sum(float(fields[3]) for fields in capacitors) == pytest.approx(2.65e-15)
    assert lines[-2:] == ["Rfloat0 net_5 0 1e15", ".ends kpex_case"]


@pytest.mark.parametrize("case, message", [
    ("missing_port", "lacks port VBN"),
    ("missing_device", r"lacks a device sg13_lv_nmos w=2u l=0.13u \(schematic 2, extracted 1\)"),
    ("garbled", "is not a number"),
    ("truncated", "no single .ends"),
    ("empty", "is empty"),
])
def test_a_bad_netlist_fails(schematic, case, message):
    with pytest.raises(kpex.ExtractionError, match=message):
        convert((CASES / f"{case}.spice").read_text(), schematic)


@pytest.mark.parametrize("old, new, message", [
    ("b=0 m=1", "b=1 m=1", "b=1"),
    ("b=0 m=1", "b=0 m=2", "m=2"),
    ("b=0 m=1", "b=0 m=1 trise=0", "unexpected parameter trise"),
    ("VBN VSS VSS sg13_lv_nmos", "VBN VSS VSS sg13_lv_pmos", "has a device sg13_lv_pmos"),
    ("VBN VSS VSS sg13_lv_nmos", "VBN VSS VSS nokit_nmos", "unknown device"),
    ("VBN VSS VSS sg13_lv_nmos", "VBN VSS sg13_lv_nmos", "with 3 nodes"),
    ("l=2.6e-07", "l=2.61e-07", "lacks a device sg13_lv_nmos w=2u l=0.26u"),
    ("ps=4.68e-06 pd=4.68e-06", "ps=4.68e-06", "lacks pd"),
    ("OUT VBN INP VDD VSS", "OUT VBN INP VDD VSS EXTRA", "port the schematic lacks: EXTRA"),
    ("Cext_5 OUT VDD 0.5f", "Cext_5 OUT VDD -0.5f", "capacitor not understood"),
    ("Cext_5 OUT VDD 0.5f", "Rext_5 OUT VDD 10", "line not understood"),
    (".SUBCKT kpex_case", ".SUBCKT nokit_case", "is not kpex_case"),
])
def test_an_edited_netlist_fails(schematic, old, new, message):
    assert old in good()
    with pytest.raises(kpex.ExtractionError, match=message):
        convert(good().replace(old, new), schematic)


def test_a_netlist_without_capacitors_fails(schematic):
    text = "\n".join(line for line in good().splitlines() if not line.startswith("Cext"))
    with pytest.raises(kpex.ExtractionError, match="no parasitic capacitor"):
        convert(text, schematic)


@pytest.mark.parametrize("text, value", [("0.1f", 1e-16), ("3e-06", 3e-6), ("2.65u", 2.65e-6),
                                         ("1e15", 1e15), ("2meg", 2e6)])
def test_numbers(text, value):
    assert kpex.number(text, "probe") == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.1fF", "f", "1e999", ""])
def test_a_bad_number_fails(text):
    with pytest.raises(kpex.ExtractionError):
        kpex.number(text, "probe")


# Running klayout-pex

def test_missing_klayout_pex_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kpex.importlib.util, "find_spec", lambda name: None)
    with pytest.raises(kpex.ExtractionError, match=f"{CELL}: klayout-pex is not installed"):
        kpex.extract(CELL, GDS, CDL, tmp_path / "run", tmp_path / f"{CELL}.spice")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match=f"{CELL}: no layout .* run `make cells`"):
        kpex.extract(CELL, tmp_path / "nokit.gds", CDL, tmp_path / "run", tmp_path / f"{CELL}.spice")


def fake_run(returncode):
    def run(command, **options):
        return subprocess.CompletedProcess(command, returncode, "", "")
    return run


def test_klayout_pex_exiting_non_zero_fails(tmp_path, monkeypatch):
    tmp_path.joinpath("layout.gds").write_text("")
    monkeypatch.setattr(kpex.subprocess, "run", fake_run(1))
    with pytest.raises(kpex.ExtractionError, match=f"{CELL}: klayout-pex exited 1"):
        kpex.extract(CELL, tmp_path / "layout.gds", CDL, tmp_path / "run", tmp_path / f"{CELL}.spice")


def test_klayout_pex_writing_no_netlist_fails(tmp_path, monkeypatch):
    tmp_path.joinpath("layout.gds").write_text("")
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text("* left from an earlier run\n")
    monkeypatch.setattr(kpex.subprocess, "run", fake_run(0))
    with pytest.raises(kpex.ExtractionError, match=f"{CELL}: klayout-pex wrote no netlist"):
        kpex.extract(CELL, tmp_path / "layout.gds", CDL, tmp_path / "run", netlist)
    assert not netlist.exists()


@pytest.mark.parametrize("content", [b"", b"garbage"])
def test_a_garbled_lvs_report_fails(tmp_path, content):
    report = tmp_path / f"{CELL}.lvsdb.gz"
    report.write_bytes(content)
    with pytest.raises(kpex.ExtractionError, match=f"{CELL}: klayout-pex LVS report"):
        kpex.lvs_names(report, CELL)


def require_layout():
    assert GDS.is_file(), f"no layout at {GDS}; run `make cells`"


def test_a_schematic_that_lvs_does_not_match_fails(tmp_path):
    require_layout()
    with pytest.raises(kpex.ExtractionError, match=f"{CELL}: klayout-pex LVS does not match"):
        kpex.extract(CELL, GDS, CASES / f"{CELL}_long_tail.cdl", tmp_path / "run",
                     tmp_path / f"{CELL}.spice")


OPERATING_POINT = """* {cell} from klayout-pex, operating point at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
{netlist}
Vdd VDD 0 1.2
Vss VSS 0 0
Vbn VBN 0 0.55
Vinp INP 0 1.2
Vinn INN 0 0.8
Xdut INP INN OUTP OUTN VBN VDD VSS {cell}
.control
op
let outp = v(outp)
let outn = v(outn)
echo "outp = $&outp"
echo "outn = $&outn"
.endc
.end
"""


def test_extracted_buffer_simulates(tmp_path):
    require_layout()
    netlist = kpex.extract(CELL, GDS, CDL, tmp_path / "run", tmp_path / f"{CELL}.spice")
    text = netlist.read_text()
    assert text.splitlines()[1] == f".subckt {CELL} INP INN OUTP OUTN VBN VDD VSS"
    assert sum(line.startswith("Cpex") for line in text.splitlines()) > 10

    deck = OPERATING_POINT.format(cell=CELL, netlist=text)
    levels = ngspice.run(deck, tmp_path / "op", ["outp", "outn"], f"{CELL} klayout-pex operating point")

    # INP above INN steers the tail current into OUTN's load
    assert abs(levels["outp"] - 1.2) <= 0.05, levels
    assert abs(levels["outn"] - (1.2 - 0.4)) <= 0.05, levels


# Converters

@pytest.mark.parametrize("cell", ["bislice_cmos2cml_1", "bislice_cml2cmos_1"])
def test_the_converter_schematics_read_one_device_a_finger(cell):
    cdl = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    schematic = kpex.read_schematic(cdl, cell)
    assert schematic.ports == ["A", "OUTP", "OUTN", "VBN", "VDD", "VSS"] if cell == "bislice_cmos2cml_1" \
        else ["INP", "INN", "Y", "VBN", "VDD", "VSS"]
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = sum(int(re.search(r"ng=(\d+)", line).group(1)) for line in cdl.splitlines()
                      if line.startswith("M") and f" {model} " in line)
        assert fingers > 0
        assert sum(count for device, count in schematic.devices.items() if device.model == model) == fingers


def test_a_pmos_line_converts(schematic):
    cdl = ".SUBCKT kpex_case A Y VDD VSS\nMp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1\n.ENDS\n"
    netlist = (".SUBCKT kpex_case A Y VDD VSS\n"
               "X1 Y A VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 ad=4e-13 as=4e-13 pd=2.8e-06 ps=2.8e-06\n"
               "Cext_1 Y VSS 0.3f\n.ENDS kpex_case\n")
    text = kpex.convert(netlist, "kpex_case", kpex.read_schematic(cdl, "kpex_case"))
    assert "X1 Y A VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 ad=4e-13 as=4e-13 pd=2.8e-06 ps=2.8e-06 pre_layout=0" in text


def test_every_mos_and_no_resistor_is_written_without_the_models_wiring_estimate(schematic):
    # The model's default pre_layout=1 would count the wiring twice beside the extracted capacitors
    devices = [line for line in convert(good(), schematic).splitlines() if line.startswith("X")]
    assert devices and all(line.endswith(" pre_layout=0") == (" rppd " not in line) for line in devices)


def test_without_cells_the_buffer_and_both_converters_are_extracted(monkeypatch, tmp_path):
    done = []
    monkeypatch.setattr(kpex, "extract_cell", lambda cell, build: done.append(cell) or tmp_path / f"{cell}.spice")
    assert kpex.main([]) == 0
    assert done == [CELL, "bislice_cmos2cml_1", "bislice_cml2cmos_1"]


def test_a_converter_without_layout_fails(tmp_path, capsys):
    assert kpex.main(["bislice_cmos2cml_1", "--build", str(tmp_path)]) == 1
    assert "bislice_cmos2cml_1: no layout" in capsys.readouterr().err
