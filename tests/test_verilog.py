import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from bislice import characterise, liberty, liberty_reader, schematic, verilog
from bislice.circuits import CIRCUITS
from bislice.liberty_reader import Function, LibertyError
from bislice.verilog import GeneratorError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
FIXTURE_TT = CASES / "fixture_tt.lib"
FIXTURE_SS = CASES / "fixture_ss.lib"
FIXTURE_CDL = str(CASES / "{cell}.cdl")
FIXTURE_CELLS = ["bislice_cmlbuf_1", "bislice_bias", "fixture_inv"]

BUILT_TT = Path("build/lib/bislice_tt_1p20V_25C.lib")
BUILT_SS = Path("build/lib/bislice_ss_1p08V_125C.lib")
BUILT_MODELS = ROOT / "build" / "verilog"

# The rates of the second review's case S2
RATES = {"tt": 0.05, "ss": 0.125}
SIMULATORS = ("icarus", "icarus-specify", "verilator")
TOLERANCE_FS = 1000
SETTLE_NS = 1.0
SPECIFY_MARGIN_FS = 10000


def fixture_text(name="fixture_tt.lib"):
    return (CASES / name).read_text()


def write_variant(tmp_path, text, name="variant.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def entry_fs(library, cell, output, table, row=2, column=3):
    """A table entry in whole fs, halves up, by position; (2, 3) is 0.04 ns and 20 fF in the fixture."""
    (timing,) = library.cells[cell].pins[output].timing
    value = Decimal(repr(timing.tables[table].values[row][column])) * Decimal(repr(library.units["time"]))
    return int((value * Decimal("1e15")).quantize(Decimal(1), rounding=ROUND_HALF_UP))


def parameters(text):
    found = re.findall(r"parameter real (\w+) = (\d+)\.(\d{6});", text)
    return {name: int(whole) * 1000000 + int(fraction) for name, whole, fraction in found}


@pytest.fixture(scope="module")
def fixture_models(tmp_path_factory):
    out = tmp_path_factory.mktemp("fixture_models")
    verilog.generate(FIXTURE_CELLS, FIXTURE_TT, out, FIXTURE_CDL, [FIXTURE_SS])
    return out


# reader

def test_reader_reads_the_fixture():
    library = liberty_reader.read(FIXTURE_TT)
    assert library.name == "fixture_tt_1p20V_25C"
    assert library.units == {"time": 1e-9, "capacitance": 1e-15, "leakage": 1e-9}
    assert list(library.cells) == FIXTURE_CELLS
    buffer = library.cells["bislice_cmlbuf_1"]
    assert buffer.area == 61.6896
    assert list(buffer.pins) == ["VBN", "INP", "INN", "OUTP", "OUTN"]
    assert list(buffer.pg_pins) == ["VDD", "VSS"]
    assert buffer.pins["INP"].attributes["capacitance"] == "6.2"
    (timing,) = buffer.pins["OUTP"].timing
    assert (timing.related_pin, timing.timing_sense, timing.timing_type) == ("INP", "positive_unate", "combinational")
    table = timing.tables["cell_rise"]
    assert table.index_1 == [0.01, 0.02, 0.04, 0.08, 0.16]
    assert table.index_2 == [2, 5, 10, 20, 40]
    assert len(table.values) == 5 and all(len(row) == 5 for row in table.values)
    assert table.values[2] == [0.0178214, 0.0205517, 0.025102, 0.0342023, 0.0524026]
    assert sorted(timing.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


def test_reader_takes_indices_from_the_template(tmp_path):
    text = fixture_text().replace(
        '        cell_rise (delay_5x5) {\n          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;\n'
        '          index_2 ("2, 5, 10, 20, 40") ;\n', '        cell_rise (delay_5x5) {\n', 1)
    library = liberty_reader.read(write_variant(tmp_path, text))
    table = library.cells["bislice_cmlbuf_1"].pins["OUTP"].timing[0].tables["cell_rise"]
    assert table.index_1 == [0.01, 0.02, 0.04, 0.08, 0.16] and table.index_2 == [2, 5, 10, 20, 40]


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match=r"nothere\.lib: no such Liberty file"):
        liberty_reader.read(tmp_path / "nothere.lib")


@pytest.mark.parametrize("keep", [0.3, 0.6, 0.999])
def test_truncated_file_fails(tmp_path, keep):
    text = fixture_text()
    cut = text[:text.rindex("\n", 0, int(len(text) * keep)) + 1]
    path = write_variant(tmp_path, cut)
    last_line = cut.count("\n") + 1
    with pytest.raises(LibertyError, match=rf"variant\.lib:{last_line}: .*the file is truncated"):
        liberty_reader.read(path)


def test_file_cut_inside_a_string_fails(tmp_path):
    text = fixture_text()
    cut = text[:text.index("0.0251020") + 4]
    with pytest.raises(LibertyError, match=rf"variant\.lib:{cut.count(chr(10)) + 1}: string is not closed"):
        liberty_reader.read(write_variant(tmp_path, cut))


def test_extra_closing_brace_fails(tmp_path):
    text = fixture_text().replace("    pin (VBN) { direction : input ; capacitance : 8.1 ; }\n",
                                  "    pin (VBN) { direction : input ; capacitance : 8.1 ; } }\n", 1)
    with pytest.raises(LibertyError, match=r"variant\.lib:\d+: (text after the end|expected)"):
        liberty_reader.read(write_variant(tmp_path, text))


def values_line(text, start):
    return text[:text.index(start)].count("\n") + 1


@pytest.mark.parametrize("old, new, message", [
    ('"0.0154207, 0.0181510, 0.0227013, 0.0318016, 0.0500019", \\\n', "",
     "4 rows of values for 5 entries of index_1"),
    ("0.0154207, 0.0181510, 0.0227013, 0.0318016, 0.0500019",
     "0.0154207, 0.0181510, 0.0227013, 0.0318016",
     "a row of 4 values for 5 entries of index_2"),
    ("0.0154207, 0.0181510, 0.0227013, 0.0318016, 0.0500019",
     "0.0154207, 0.0181510, 0.0227013, 0.0318016, 0.0500019, 0.06",
     "a row of 6 values for 5 entries of index_2"),
    ("0.0227013", "0.02270x3", "values is not a number: '0.02270x3'"),
    ("0.0227013", "nan", "values is not finite"),
    ("0.0227013, 0.0318016", "0.0227013,, 0.0318016", "values has an empty entry"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = fixture_text()
    line = values_line(text, "          values (\"0.0142200")
    assert old in text
    path = write_variant(tmp_path, text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=rf"variant\.lib:{line}: .*{re.escape(message)}"):
        liberty_reader.read(path)


def test_garbled_power_table_fails(tmp_path):
    text = fixture_text().replace('values ("0.0061, 0.0063, 0.0065, 0.0067, 0.0069", ',
                                  'values ("0.0061, 0.0063, 0.0065, 0.0067", ', 1)
    with pytest.raises(LibertyError, match=r"rise_power has a row of 4 values for 5 entries of index_2"):
        liberty_reader.read(write_variant(tmp_path, text))


def test_duplicate_cell_fails(tmp_path):
    text = fixture_text()
    start = text.index("  cell (fixture_inv) {")
    block = text[start:text.rindex("}")]
    doubled = text[:text.rindex("}")] + block + "}\n"
    first = values_line(text, "  cell (fixture_inv) {")
    second = doubled.count("\n", 0, len(text[:text.rindex("}")])) + 1
    with pytest.raises(LibertyError, match=rf"variant\.lib:{second}: cell fixture_inv defined again "
                                           rf"\(first at line {first}\)"):
        liberty_reader.read(write_variant(tmp_path, doubled))


def test_duplicate_pin_fails(tmp_path):
    text = fixture_text().replace("    pin (VBN) { direction : input ; capacitance : 8.1 ; }\n",
                                  "    pin (VBN) { direction : input ; capacitance : 8.1 ; }\n" * 2, 1)
    with pytest.raises(LibertyError, match=r"pin VBN of cell bislice_cmlbuf_1 defined again"):
        liberty_reader.read(write_variant(tmp_path, text))


def test_unclosed_comment_fails(tmp_path):
    text = fixture_text().replace("/* not drawn; the fixture's own */", "/* not drawn", 1)
    line = values_line(text, "/* not drawn")
    with pytest.raises(LibertyError, match=rf"variant\.lib:{line}: comment is not closed"):
        liberty_reader.read(write_variant(tmp_path, text))


def test_attribute_set_twice_fails(tmp_path):
    text = fixture_text().replace("    area : 61.6896 ;\n", "    area : 61.6896 ;\n    area : 62 ;\n", 1)
    with pytest.raises(LibertyError, match=r"attribute area set twice in cell \(bislice_cmlbuf_1\)"):
        liberty_reader.read(write_variant(tmp_path, text))


def test_unknown_time_unit_fails(tmp_path):
    text = fixture_text().replace('time_unit : "1ns"', 'time_unit : "1fortnight"', 1)
    with pytest.raises(LibertyError, match=r"variant\.lib:4: time_unit '1fortnight'"):
        liberty_reader.read(write_variant(tmp_path, text))


@pytest.mark.parametrize("text, pins, table", [
    ("INP", ["INP"], {(0,): 0, (1,): 1}),
    ("!A", ["A"], {(0,): 1, (1,): 0}),
    ("A'", ["A"], {(0,): 1, (1,): 0}),
    ("A B", ["A", "B"], {(0, 1): 0, (1, 1): 1}),
    ("A*B+C", ["A", "B", "C"], {(1, 0, 0): 0, (0, 0, 1): 1, (1, 1, 0): 1}),
    ("A+B*C", ["A", "B", "C"], {(1, 0, 0): 1, (0, 1, 0): 0, (0, 1, 1): 1}),
    ("!(A|B)", ["A", "B"], {(0, 0): 1, (1, 0): 0, (0, 1): 0}),
    ("A^B&C", ["A", "B", "C"], {(1, 1, 1): 0, (1, 0, 1): 1, (1, 0, 0): 0}),
])
def test_function(text, pins, table):
    function = Function(text)
    assert function.pins == pins
    for values, expected in table.items():
        assert function.evaluate(dict(zip(pins, values))) == expected


@pytest.mark.parametrize("text", ["", "A +", "(A", "A $ B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError, match="function"):
        Function(text)


# table point

def test_nearest_index():
    assert verilog.nearest([0.01, 0.02, 0.04, 0.08, 0.16], 0.03) == 2
    assert verilog.nearest([2, 5, 10, 20, 40], 11) == 2
    assert verilog.nearest([2, 5, 10, 20, 40], 14.99) == 2
    assert verilog.nearest([2, 5, 10, 20, 40], 15.01) == 3
    assert verilog.nearest([0.025, 0.036], 0.03) == 0
    assert verilog.nearest([0.024, 0.035], 0.03) == 1
    assert verilog.nearest([0.04, 0.08], 0.03) == 0
    assert verilog.nearest([0.01, 0.02], 0.03) == 1


def test_nearest_takes_the_larger_index_on_a_tie():
    assert verilog.nearest([2, 5, 10, 20, 40], 15) == 3
    # 0.03 - 0.02 and 0.04 - 0.03 differ in their last bit as floats
    assert verilog.nearest([0.02, 0.04], 0.03) == 1
    assert verilog.nearest([20e-12, 40e-12], 30e-12) == 1


def synthetic_library(variables, index_1, index_2, values, time_unit=1e-9):
    template = {"variables": dict(zip(("variable_1", "variable_2"), variables)),
                "index_1": index_1, "index_2": index_2}
    return liberty_reader.Library("synthetic", Path("synthetic.lib"), {},
                                  {"time": time_unit, "capacitance": 1e-15}, {"t": template}, {})


def test_table_point_follows_the_template_variables():
    slews, loads = [0.01, 0.02, 0.04], [5, 15, 40]
    values = [[100 * row + column for column in range(3)] for row in range(3)]
    plain = synthetic_library(verilog.TABLE_VARIABLES, slews, loads, values)
    table = liberty_reader.Table("t", slews, loads, values, 1)
    assert verilog.table_point(table, plain, "here") == (201, pytest.approx(0.04e-9), pytest.approx(15e-15))

    transposed = [list(column) for column in zip(*values)]
    swapped = synthetic_library(verilog.TABLE_VARIABLES[::-1], loads, slews, transposed)
    table = liberty_reader.Table("t", loads, slews, transposed, 1)
    assert verilog.table_point(table, swapped, "here") == (201, pytest.approx(0.04e-9), pytest.approx(15e-15))


def test_table_point_with_other_variables_fails():
    library = synthetic_library(("input_net_transition", "related_pin_transition"), [0.01], [0.01], [[1]])
    table = liberty_reader.Table("t", [0.01], [0.01], [[1]], 1)
    with pytest.raises(GeneratorError, match="related_pin_transition"):
        verilog.table_point(table, library, "here")


# generator

def test_delays_equal_the_liberty_entries(fixture_models):
    library = liberty_reader.read(FIXTURE_TT)
    found = parameters((fixture_models / "bislice_cmlbuf_1.v").read_text())
    assert found == {
        "RISE_INP_OUTP": entry_fs(library, "bislice_cmlbuf_1", "OUTP", "cell_rise"),
        "FALL_INP_OUTP": entry_fs(library, "bislice_cmlbuf_1", "OUTP", "cell_fall"),
        "RISE_INN_OUTN": entry_fs(library, "bislice_cmlbuf_1", "OUTN", "cell_rise"),
        "FALL_INN_OUTN": entry_fs(library, "bislice_cmlbuf_1", "OUTN", "cell_fall"),
    }
    assert found["RISE_INP_OUTP"] == 34202 and found["FALL_INP_OUTP"] == 30903
    # the neighbours of the table point differ from it, so a wrong row or column shows
    assert entry_fs(library, "bislice_cmlbuf_1", "OUTP", "cell_rise", 1, 3) != 34202
    assert entry_fs(library, "bislice_cmlbuf_1", "OUTP", "cell_rise", 2, 4) != 34202


def test_rise_and_fall_are_not_swapped(fixture_models):
    text = (fixture_models / "fixture_inv.v").read_text()
    library = liberty_reader.read(FIXTURE_TT)
    rise = entry_fs(library, "fixture_inv", "Y", "cell_rise")
    fall = entry_fs(library, "fixture_inv", "Y", "cell_fall")
    assert rise != fall
    assert parameters(text) == {"RISE_A_Y": rise, "FALL_A_Y": fall}
    assert "always @(posedge Y_logic) Y <= #(RISE_A_Y) Y_logic;" in text
    assert "always @(negedge Y_logic) Y <= #(FALL_A_Y) Y_logic;" in text
    assert "(A => Y) = (RISE_A_Y, FALL_A_Y);" in text


def test_delays_in_picoseconds_give_the_same_model(tmp_path, fixture_models):
    def scaled(match):
        if match[1] == "index_2":
            return match[0]
        return re.sub(r"\d+\.\d+", lambda number: f"{float(number[0]) * 1000:.4f}", match[0])
    text = re.sub(r"(index_1|index_2|values) \(.*?\) ;", scaled, fixture_text(), flags=re.S)
    text = text.replace('time_unit : "1ns"', 'time_unit : "1ps"', 1)
    assert "25.1020" in text and 'index_2 ("2, 5, 10, 20, 40")' in text
    library = write_variant(tmp_path, text, "fixture_ps.lib")
    verilog.generate(["bislice_cmlbuf_1"], library, tmp_path / "out", FIXTURE_CDL)
    assert parameters((tmp_path / "out" / "bislice_cmlbuf_1.v").read_text()) == \
        parameters((fixture_models / "bislice_cmlbuf_1.v").read_text())


def test_header_names_generator_liberty_and_table_point(fixture_models):
    lines = (fixture_models / "bislice_cmlbuf_1.v").read_text().splitlines()
    assert lines[0] == f"// Generated by bislice/verilog.py from {FIXTURE_TT}; edit the generator, not this file."
    head = "\n".join(lines[:12])
    assert "input_net_transition index\n// nearest 0.04 ns" in head
    assert "total_output_net_capacitance index nearest 16 fF" in head
    assert f"agree with {FIXTURE_SS}" in head
    assert "`timescale 1ns/1fs" in lines
    assert "  // INP to OUTP at 0.04 ns and 20 fF" in lines


def test_ports_follow_the_circuit_description(fixture_models):
    text = (fixture_models / "bislice_cmlbuf_1.v").read_text()
    assert re.search(r"module bislice_cmlbuf_1 \(\n    input wire INP,\n    input wire INN,\n"
                     r"    output reg OUTP,\n    output reg OUTN,\n    input wire VBN\n"
                     r"`ifdef USE_POWER_PINS\n    , inout wire VDD\n    , inout wire VSS\n`endif\n\);", text)
    inverter = (fixture_models / "fixture_inv.v").read_text()
    assert re.search(r"module fixture_inv \(\n    output reg Y,\n    input wire A\n`ifdef USE_POWER_PINS", inverter)


def test_no_delay_on_assigns_or_primitives(fixture_models):
    for path in fixture_models.glob("*.v"):
        text = path.read_text()
        assert not re.search(r"\bassign\s*#", text), path
        assert not re.search(r"\b(buf|not|and|or|nand|nor|xor|xnor|bufif[01]|notif[01])\s*#", text), path


def test_cell_without_logic_is_left_undriven(fixture_models):
    text = (fixture_models / "bislice_bias.v").read_text()
    assert "output wire VBN,\n    output wire VBNL\n" in text
    assert "specify" not in text and "always" not in text and "assign" not in text


def preprocessed(path, *defines):
    result = subprocess.run(["iverilog", "-E", *defines, "-o", "-", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_signoff_reading_sees_specify_and_signal_ports(fixture_models):
    require("iverilog")
    library = liberty_reader.read(FIXTURE_TT)
    corners = [library, liberty_reader.read(FIXTURE_SS)]
    text = preprocessed(fixture_models / "bislice_cmlbuf_1.v")
    assert "VDD" not in text and "VSS" not in text
    values = parameters(text)
    paths = re.findall(r"\((\w+) => (\w+)\) = \((\w+), (\w+)\);", text)
    assert sorted((related, output) for related, output, _, _ in paths) == [("INN", "OUTN"), ("INP", "OUTP")]
    for related, output, rise, fall in paths:
        for name, table_name in ((rise, "cell_rise"), (fall, "cell_fall")):
            for corner in corners:
                (timing,) = corner.cells["bislice_cmlbuf_1"].pins[output].timing
                entries = [value for row in timing.tables[table_name].values for value in row]
                assert min(entries) * 1e6 <= values[name] <= max(entries) * 1e6
    with_power = preprocessed(fixture_models / "bislice_cmlbuf_1.v", "-DUSE_POWER_PINS")
    assert ", inout wire VDD" in with_power


def test_power_pins_compile(fixture_models, tmp_path):
    require("iverilog")
    bench = tmp_path / "power.v"
    bench.write_text("`timescale 1ns/1fs\nmodule power;\n  wire p, n;\n  supply1 vdd;\n  supply0 vss;\n"
                     "  bislice_cmlbuf_1 dut (.INP(1'b1), .INN(1'b0), .OUTP(p), .OUTN(n), .VBN(1'bz), "
                     ".VDD(vdd), .VSS(vss));\nendmodule\n")
    run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", tmp_path / "power.vvp", bench,
         fixture_models / "bislice_cmlbuf_1.v"], tmp_path, "power")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(GeneratorError, match=r"fixture_tt\.lib: no cell bislice_nocell_1"):
        verilog.generate(["bislice_cmlbuf_1", "bislice_nocell_1"], FIXTURE_TT, tmp_path, FIXTURE_CDL)
    assert list(tmp_path.iterdir()) == []


def without_timing(text, related):
    start = text.index(f'      timing () {{\n        related_pin : "{related}" ;')
    end = text.index("      internal_power ()", start)
    return text[:start] + text[end:]


def test_missing_arc_fails(tmp_path):
    path = write_variant(tmp_path, without_timing(fixture_text(), "INN"))
    with pytest.raises(GeneratorError, match=r"cell bislice_cmlbuf_1 pin OUTN: missing arc from INN"):
        verilog.generate(["bislice_cmlbuf_1"], path, tmp_path / "out", FIXTURE_CDL)
    assert not (tmp_path / "out").exists()


def test_missing_fall_table_fails(tmp_path):
    text = fixture_text()
    start = text.index("        cell_fall (delay_5x5) {", text.index('related_pin : "A"'))
    end = text.index("        fall_transition", start)
    path = write_variant(tmp_path, text[:start] + text[end:])
    with pytest.raises(GeneratorError, match=r"pin Y: arc from A: missing cell_fall"):
        verilog.generate(["fixture_inv"], path, tmp_path / "out", FIXTURE_CDL)


def test_arc_the_function_does_not_name_fails(tmp_path):
    text = fixture_text().replace('function : "INN" ;', 'function : "INP" ;', 1)
    with pytest.raises(GeneratorError, match=r"pin OUTN: arc from INN, which the function 'INP' does not name"):
        verilog.generate(["bislice_cmlbuf_1"], write_variant(tmp_path, text), tmp_path / "out", FIXTURE_CDL)


def test_sense_against_function_fails(tmp_path):
    text = fixture_text().replace("timing_sense : negative_unate ;", "timing_sense : positive_unate ;", 1)
    with pytest.raises(GeneratorError, match=r"pin Y: timing_sense positive_unate from A, .* negative_unate"):
        verilog.generate(["fixture_inv"], write_variant(tmp_path, text), tmp_path / "out", FIXTURE_CDL)


def test_garbled_liberty_fails(tmp_path):
    text = fixture_text().replace("0.0251020", "0.02510.20", 1)
    path = write_variant(tmp_path, text)
    line = values_line(text, '          values ("0.0142200')
    with pytest.raises(GeneratorError, match=rf"variant\.lib:{line}: values is not a number"):
        verilog.generate(["bislice_cmlbuf_1"], path, tmp_path / "out", FIXTURE_CDL)


def test_other_corner_that_disagrees_fails(tmp_path):
    text = fixture_text("fixture_ss.lib").replace('function : "!A" ;', 'function : "A" ;', 1)
    text = text.replace("timing_sense : negative_unate ;", "timing_sense : positive_unate ;", 1)
    other = write_variant(tmp_path, text)
    with pytest.raises(GeneratorError, match=r"variant\.lib: cell fixture_inv pin Y is"):
        verilog.generate(["fixture_inv"], FIXTURE_TT, tmp_path / "out", FIXTURE_CDL, [other])


def test_circuit_description_that_disagrees_fails(tmp_path):
    cdl = tmp_path / "bislice_cmlbuf_1.cdl"
    pattern = str(tmp_path / "{cell}.cdl")
    cdl.write_text(".SUBCKT bislice_cmlbuf_1 INP INN OUTP OUTN VDD VSS\n"
                   "*.PININFO INP:I INN:I OUTP:O OUTN:O VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(GeneratorError, match=r"none only in the circuit description, VBN only in Liberty"):
        verilog.generate(["bislice_cmlbuf_1"], FIXTURE_TT, tmp_path / "out", pattern)
    cdl.write_text(".SUBCKT bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS\n"
                   "*.PININFO INP:I INN:I OUTP:O OUTN:O VBN:O VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(GeneratorError, match=r"VBN of bislice_cmlbuf_1 is output there, input in Liberty"):
        verilog.generate(["bislice_cmlbuf_1"], FIXTURE_TT, tmp_path / "out", pattern)
    cdl.write_text(".SUBCKT bislice_cmlbuf_1 VDD INP INN OUTP OUTN VBN VSS\n"
                   "*.PININFO INP:I INN:I OUTP:O OUTN:O VBN:I VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(GeneratorError, match=r"supply pins of bislice_cmlbuf_1 must follow its signal pins"):
        verilog.generate(["bislice_cmlbuf_1"], FIXTURE_TT, tmp_path / "out", pattern)
    with pytest.raises(GeneratorError, match=r"no circuit description of bislice_cmlbuf_1"):
        verilog.generate(["bislice_cmlbuf_1"], FIXTURE_TT, tmp_path / "out", str(tmp_path / "none" / "{cell}.cdl"))


def test_command_line_fails_with_the_error(tmp_path):
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bislice.verilog",
                             "--lib", str(FIXTURE_TT), "--cdl", FIXTURE_CDL, "--out", str(tmp_path / "out"),
                             "bislice_nocell_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no cell bislice_nocell_1" in result.stderr
    assert not (tmp_path / "out").exists()


# transport

@dataclass
class Device:
    """One model instance of a bench, with the delays the bench expects of it."""
    instance: str
    module: str
    cell: object
    arcs: dict
    overrides: dict


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def run(command, folder, label):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{label}.log").write_text(output)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} failed:\n{output[-3000:]}")
    return output


def prbs5():
    """The 31 bits of the PRBS-5 sequence x^5 + x^3 + 1."""
    state, bits = 0b11111, []
    for _ in range(31):
        bits.append(state & 1)
        state = (state >> 1) | (((state >> 0) ^ (state >> 2)) & 1) << 4
    return bits


PATTERN = prbs5()

# Each bit of a bus gets the pattern shifted by this many slots for each
# place, so that no two bits of a bench switch alike.
BIT_SHIFT = 10


def driver(item, pin):
    """The bench's stream on an input, and whether the input takes it inverted.

    A P and N pair switch together on the clock, as the configuration's legal
    says. Each bit of a bus has a stream of its own, so crossed bits show.
    """
    for bus in item.cell.buses.values():
        if pin in bus.bits:
            return f"{item.instance}_{verilog.identifier(pin)}", False
    partner = item.cell.pins.get(pin[:-1] + "P") if pin.endswith("N") else None
    return "clock", partner is not None and partner.direction == "input"


def device(instance, module, library, name, delays_from=None):
    source = delays_from or library
    arcs = {arc.output: arc for arc in verilog.cell_arcs(source, name)}
    overrides = {}
    if delays_from is not None:
        for arc in arcs.values():
            overrides[arc.rise_name] = arc.rise
            overrides[arc.fall_name] = arc.fall
        paths, _ = verilog.bus_paths(library.cells[name], list(arcs.values()))
        overrides.update({path.name: path.delay for path in paths})
    return Device(instance, module, library.cells[name], arcs, overrides)


def streams(devices, slots):
    """{stream: its level before the first slot and in each slot}. The clock toggles in every slot."""
    found = {"clock": [0] + [1 - slot % 2 for slot in range(slots)]}
    for item in devices:
        for bus in item.cell.buses.values():
            if bus.direction != "input":
                continue
            for place, bit in enumerate(reversed(bus.bits)):
                shift = BIT_SHIFT * (place + 1)
                found[driver(item, bit)[0]] = [PATTERN[(slot + shift) % len(PATTERN)] for slot in range(-1, slots)]
    return found


def used(cell, pin):
    return any(pin in Function(other.function).pins for other in cell.pins.values()
               if other.direction == "output" and other.function)


def connections(item):
    """The instance's port connections and the bench's declarations for them."""
    found, declared, done = [], [], set()
    for name, pin in item.cell.pins.items():
        bus = next((bus for bus in item.cell.buses.values() if name in bus.bits), None)
        port = bus.name if bus else name
        if port in done:
            continue
        done.add(port)
        if pin.direction == "output":
            width = f"[{bus.bit_from}:{bus.bit_to}] " if bus else ""
            declared.append(f"  wire {width}{item.instance}_{port};")
            found.append(f".{port}({item.instance}_{port})")
        elif bus:
            found.append(f".{port}({{{', '.join(driver(item, bit)[0] for bit in bus.bits)}}})")
        else:
            stream, inverted = driver(item, name)
            net = "~" * inverted + stream if used(item.cell, name) else "1'bz"
            found.append(f".{port}({net})")
    return found, declared


def output_net(item, output):
    """The bench's net of an output, a bit of a vector for a bus bit."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", output)
    return f"{item.instance}_{match[1]}[{match[2]}]" if match else f"{item.instance}_{output}"


def pulse_width(devices):
    """A pulse narrower than every delay and wider than every rise and fall difference."""
    arcs = [arc for item in devices for arc in item.arcs.values()]
    low = max(abs(arc.rise - arc.fall) for arc in arcs) + TOLERANCE_FS
    high = min(min(arc.rise, arc.fall) for arc in arcs) - TOLERANCE_FS
    if low >= high:
        pytest.fail(f"no pulse fits between the rise and fall difference {low} fs and the delay {high} fs")
    return (low + high) // 2


def bench(devices, half_period, pulses, periods=20):
    ns = verilog.nanoseconds
    levels = streams(devices, 2 * periods)
    lines = ["`timescale 1ns/1fs", "module bench;", *(f"  reg {name};" for name in levels)]
    for item in devices:
        found, declared = connections(item)
        lines += declared
        override = ", ".join(f".{key}({ns(value)})" for key, value in item.overrides.items())
        lines.append(f"  {item.module} {'#(' + override + ') ' if override else ''}"
                     f"{item.instance} ({', '.join(found)});")
        for name in item.arcs:
            net = output_net(item, name)
            lines.append(f"  always @({net}) $display(\"out {item.instance} {name} %.6f %b\", $realtime, {net});")
    lines += [f"  always @({name}) $display(\"in {name} %.6f %b\", $realtime, {name});" for name in levels]
    lines += ["  initial begin", *(f"    {name} = 1'b{values[0]};" for name, values in levels.items()),
              f"    #{SETTLE_NS:.6f};"]
    for item in devices:
        for name, arc in item.arcs.items():
            stream = driver(item, arc.related)[0]
            lines.append(f"    $display(\"start {item.instance} {name} %b %b\", {output_net(item, name)}, {stream});")

    # the streams at the rate, then pulses high and low on all of them
    for slot in range(1, 2 * periods + 1):
        changes = " ".join(f"{name} = 1'b{values[slot]};" for name, values in levels.items()
                           if values[slot] != values[slot - 1])
        lines.append(f"    #{ns(half_period)}{' ' + changes if changes else ';'}")
    flip = " ".join(f"{name} = ~{name};" for name in levels)
    if pulses:
        lines += ["    #1;",
                  f"    repeat (2) begin {flip} #{ns(pulses)} {flip} #0.5; end",
                  f"    {flip} #0.5;",
                  f"    repeat (2) begin {flip} #{ns(pulses)} {flip} #0.5; end"]
    lines += ["    #1 $display(\"done\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


IGNORED = re.compile(r"^(- |\S+:\d+: \$finish called at |\s*$)")
TIME = r"(\d+\.\d{6})"
INPUT_LINE = re.compile(rf"in (\w+) {TIME} ([01])")
OUTPUT_LINE = re.compile(rf"out (\w+) (\S+) {TIME} ([01xz])")
START_LINE = re.compile(r"start (\w+) (\S+) ([01xz]) ([01])")


def check_edges(log, devices):
    """Problems of the run: every output has one edge for each edge of its input, late by its delay."""
    problems = []
    inputs, outputs, starts, done = {}, {}, {}, False
    for line in log.splitlines():
        if match := INPUT_LINE.fullmatch(line):
            inputs.setdefault(match[1], []).append((round(float(match[2]) * 1e6), int(match[3])))
        elif match := OUTPUT_LINE.fullmatch(line):
            outputs.setdefault((match[1], match[2]), []).append((round(float(match[3]) * 1e6), match[4]))
        elif match := START_LINE.fullmatch(line):
            starts[(match[1], match[2])] = (match[3], match[4])
        elif line == "done":
            done = True
        elif not IGNORED.match(line):
            problems.append(f"unread line {line!r}")
    if not done:
        problems.append("the bench did not finish")
    settle = round(SETTLE_NS * 1e6)
    for item in devices:
        for output, arc in item.arcs.items():
            key = (item.instance, output)
            function = Function(item.cell.pins[output].function)
            stream, inverted = driver(item, arc.related)
            edges = [(time, value) for time, value in inputs.get(stream, []) if time >= settle]

            def expected(level):
                return function.evaluate({arc.related: level ^ inverted})
            start = starts.get(key)
            if start is None or start[0] != str(expected(int(start[1]))):
                problems.append(f"{item.instance}.{output} starts at {start and start[0]}")
            changes = [(time, value) for time, value in outputs.get(key, []) if time > settle]
            unknown = [time for time, value in changes if value not in "01"]
            if unknown:
                problems.append(f"{item.instance}.{output} goes unknown at {unknown[0]} fs")
                continue
            if len(changes) != len(edges):
                problems.append(f"{item.instance}.{output}: {len(changes)} output edges for {len(edges)} input edges")
                continue
            for number, ((start_time, level), (time, value)) in enumerate(zip(edges, changes)):
                value = int(value)
                if value != expected(level):
                    problems.append(f"{item.instance}.{output} edge {number} goes to {value}")
                    continue
                delay = arc.rise if value else arc.fall
                lag = time - start_time
                if abs(lag - delay) > TOLERANCE_FS:
                    edge = "rise" if value else "fall"
                    problems.append(f"{item.instance}.{output} {edge} {number} late by {lag} fs, Liberty {delay} fs")
    return problems


def synthetic_log(lags, start="0", finish=True, extra=""):
    """A run of fixture_inv with input edges 50 ps apart and outputs late by lags (fs)."""
    lines = ["start dut Y 1 0" if start == "0" else f"start dut Y {start} 0"]
    clock, value = 0, 1
    for number, lag in enumerate(lags):
        time = 1000000 + 50000 * (number + 1)
        clock, value = 1 - clock, 1 - value
        lines.append(f"in clock {verilog.nanoseconds(time)} {clock}")
        if lag is not None:
            lines.append(f"out dut Y {verilog.nanoseconds(time + lag)} {value}")
    lines.append(extra)
    if finish:
        lines.append("done")
    return "\n".join(lines)


def inverter_device():
    return device("dut", "fixture_inv", liberty_reader.read(FIXTURE_TT), "fixture_inv")


def test_check_edges_holds_delays_to_one_picosecond():
    item = inverter_device()
    rise, fall = item.arcs["Y"].rise, item.arcs["Y"].fall
    # the first input edge rises, so the inverter's output falls first
    assert check_edges(synthetic_log([fall + 1000, rise - 1000, fall - 1000, rise + 1000]), [item]) == []
    late = check_edges(synthetic_log([fall + 1001, rise, fall, rise]), [item])
    assert late == [f"dut.Y fall 0 late by {fall + 1001} fs, Liberty {fall} fs"]
    early = check_edges(synthetic_log([fall, rise - 1001, fall, rise]), [item])
    assert early == [f"dut.Y rise 1 late by {rise - 1001} fs, Liberty {rise} fs"]


def test_check_edges_counts_edges():
    item = inverter_device()
    rise, fall = item.arcs["Y"].rise, item.arcs["Y"].fall
    assert check_edges(synthetic_log([fall, None, None, rise]), [item]) == [
        "dut.Y: 2 output edges for 4 input edges"]


@pytest.mark.parametrize("log, problem", [
    (lambda rise, fall: synthetic_log([fall, rise], finish=False), "the bench did not finish"),
    (lambda rise, fall: synthetic_log([fall, rise], extra="ERROR: something"), "unread line 'ERROR: something'"),
    (lambda rise, fall: synthetic_log([fall, rise], start="x"), "dut.Y starts at x"),
    (lambda rise, fall: re.sub(r"^(out .*) 1$", r"\1 x", synthetic_log([fall, rise]), flags=re.M),
     "dut.Y goes unknown"),
    (lambda rise, fall: synthetic_log([fall, rise]).replace("in clock 1.050000 1", "in clock 1.05 1"),
     "unread line 'in clock 1.05 1'"),
    (lambda rise, fall: "", "the bench did not finish"),
])
def test_check_edges_fails_a_broken_run(log, problem):
    item = inverter_device()
    problems = check_edges(log(item.arcs["Y"].rise, item.arcs["Y"].fall), [item])
    assert any(found.startswith(problem) for found in problems), problems


def simulate(simulator, sources, folder, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    if simulator in ("icarus", "icarus-specify"):
        require("iverilog")
        require("vvp")
        flags = ["-gspecify"] if simulator == "icarus-specify" else []
        build = run(["iverilog", "-g2012", *flags, "-o", folder / "bench.vvp", *sources], folder, "build")
        return build, run(["vvp", "-n", folder / "bench.vvp"], folder, "run")
    require("verilator")
    build = run(["verilator", "--binary", "--timing", "-j", "1", *extra, "--top-module", "bench",
                 "-Mdir", folder / "obj", *sources], folder, "build")
    return build, run([folder / "obj" / "Vbench"], folder, "run")


def transport(devices, sources, corner, simulator, folder, extra=(), pulses=None):
    """Problems of one run at the corner's rate.

    Narrow pulses follow the rate clock, since a delay shorter than the half
    period passes every edge of an inertial model too. Icarus with -gspecify
    gets none: it times a path from the input's last edge, so a pulse shorter
    than the delay comes out wrong whatever the model's body does. For the
    same reason its clock is slowed until the half period exceeds the longest
    delay by SPECIFY_MARGIN_FS, which the converters' and the lane's need.
    """
    if pulses is None:
        pulses = simulator != "icarus-specify"
    half_period = round(RATES[corner] * 1e6)
    if simulator == "icarus-specify":
        longest = max(max(arc.rise, arc.fall) for item in devices for arc in item.arcs.values())
        half_period = max(half_period, longest + SPECIFY_MARGIN_FS)
    text = bench(devices, half_period, pulse_width(devices) if pulses else None)
    (folder / "bench.v").parent.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(text)
    build, log = simulate(simulator, [folder / "bench.v", *sources], folder, extra)
    warnings = [line for line in build.splitlines() if re.search(r"warning", line, re.I)]
    return warnings + check_edges(log, devices)


def fixture_devices(corner):
    tt = liberty_reader.read(FIXTURE_TT)
    other = liberty_reader.read(FIXTURE_SS) if corner == "ss" else None
    return [device(f"dut_{name}", name, tt, name, other) for name in FIXTURE_CELLS
            if verilog.cell_arcs(tt, name)]


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fixture_models_pass_every_edge(fixture_models, tmp_path, corner, simulator):
    devices = fixture_devices(corner)
    sources = [fixture_models / f"{name}.v" for name in FIXTURE_CELLS]
    assert transport(devices, sources, corner, simulator, tmp_path) == []


def planted(model, module, change):
    text = model.read_text().replace(f"module {model.stem} (", f"module {module} (")
    return change(text)


def inertial(text):
    """The model rewritten with an inertial assign #d for each output."""
    text = re.sub(r"  initial (\w+) = .*;\n", "", text)
    text = re.sub(r"  always @\(posedge (\w+)\) (\w+) <= #\((\w+)\) \w+;\n  always @\(negedge \w+\) \w+ <= .*;\n",
                  r"  assign #(\3) \2 = \1;\n", text)
    return text.replace("output reg", "output wire")


def swapped(text):
    return re.sub(r"<= #\(RISE_(\w+)\)(.*)\n(.*)<= #\(FALL_(\w+)\)", r"<= #(FALL_\1)\2\n\3<= #(RISE_\4)", text)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_planted_models_fail(fixture_models, tmp_path, simulator):
    tt = liberty_reader.read(FIXTURE_TT)
    model = fixture_models / "bislice_cmlbuf_1.v"
    copies = {"bislice_cmlbuf_1_inertial": inertial, "bislice_cmlbuf_1_swapped": swapped}
    sources = []
    for module, change in copies.items():
        text = planted(model, module, change)
        assert text != model.read_text().replace("module bislice_cmlbuf_1 (", f"module {module} (")
        (tmp_path / f"{module}.v").write_text(text)
        sources.append(tmp_path / f"{module}.v")
    assert "assign #(RISE_INP_OUTP) OUTP = INP;" in (tmp_path / "bislice_cmlbuf_1_inertial.v").read_text()
    devices = [device("inertial", "bislice_cmlbuf_1_inertial", tt, "bislice_cmlbuf_1"),
               device("swapped", "bislice_cmlbuf_1_swapped", tt, "bislice_cmlbuf_1")]
    problems = transport(devices, sources, "tt", simulator, tmp_path / "run")
    for output in ("OUTP", "OUTN"):
        assert f"inertial.{output}: 41 output edges for 49 input edges" in problems
        swaps = [problem for problem in problems if problem.startswith(f"swapped.{output} ")]
        assert len(swaps) == 49 and all(" late by " in problem for problem in swaps)


def test_icarus_specify_applies_the_path_delays(fixture_models, tmp_path):
    """A model whose specify block is 10 ps slower than its body fails with -gspecify only.

    This shows that the -gspecify runs above do read the specify block, so
    their passing means the path and body delays did not add up.
    """
    tt = liberty_reader.read(FIXTURE_TT)
    values = parameters((fixture_models / "bislice_cmlbuf_1.v").read_text())

    def slower(text):
        return re.sub(r"\((\w+) => (\w+)\) = \((\w+), (\w+)\);",
                      lambda match: f"({match[1]} => {match[2]}) = ({verilog.nanoseconds(values[match[3]] + 10000)}, "
                                    f"{verilog.nanoseconds(values[match[4]] + 10000)});", text)
    module = "bislice_cmlbuf_1_slow_paths"
    text = planted(fixture_models / "bislice_cmlbuf_1.v", module, slower)
    assert "(INP => OUTP) = (0.044202, 0.040903);" in text
    (tmp_path / f"{module}.v").write_text(text)
    devices = [device("slow", module, tt, "bislice_cmlbuf_1")]
    sources = [tmp_path / f"{module}.v"]
    assert transport(devices, sources, "tt", "icarus", tmp_path / "plain") == []
    problems = transport(devices, sources, "tt", "icarus-specify", tmp_path / "specify")
    assert len(problems) == 2 * 40 and all(" late by " in problem for problem in problems)
    assert "slow.OUTP rise 0 late by 44202 fs, Liberty 34202 fs" in problems


def test_inertial_model_passes_at_the_rate_alone(fixture_models, tmp_path):
    """Why the bench adds narrow pulses: at 10 GHz the fixture's 25 ps delay passes an inertial model."""
    tt = liberty_reader.read(FIXTURE_TT)
    module = "bislice_cmlbuf_1_inertial"
    text = planted(fixture_models / "bislice_cmlbuf_1.v", module, inertial)
    text = text.replace("assign #(RISE_INP_OUTP) OUTP", "assign #(RISE_INP_OUTP, FALL_INP_OUTP) OUTP")
    text = text.replace("assign #(RISE_INN_OUTN) OUTN", "assign #(RISE_INN_OUTN, FALL_INN_OUTN) OUTN")
    (tmp_path / f"{module}.v").write_text(text)
    devices = [device("inertial", module, tt, "bislice_cmlbuf_1")]
    sources = [tmp_path / f"{module}.v"]
    assert transport(devices, sources, "tt", "icarus", tmp_path / "rate", pulses=False) == []
    problems = transport(devices, sources, "tt", "icarus", tmp_path / "pulses")
    assert "inertial.OUTP: 41 output edges for 49 input edges" in problems


# the library's own models

def built_library():
    missing = [path for path in (BUILT_TT, BUILT_SS) if not (ROOT / path).is_file()]
    if missing:
        pytest.fail(f"no Liberty at {', '.join(map(str, missing))}; the characterisation writes it")
    return liberty_reader.read(ROOT / BUILT_TT), liberty_reader.read(ROOT / BUILT_SS)


def test_built_models_are_current(tmp_path, monkeypatch):
    tt, _ = built_library()
    monkeypatch.chdir(ROOT)
    verilog.generate(list(tt.cells), BUILT_TT, tmp_path, verilog.DEFAULT_CDL, [BUILT_SS])
    for name in tt.cells:
        built = BUILT_MODELS / f"{name}.v"
        assert built.is_file(), f"{built} is missing"
        assert built.read_text() == (tmp_path / f"{name}.v").read_text(), f"{built} is not what the generator writes"


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_built_models_pass_every_edge(tmp_path, corner, simulator):
    tt, ss = built_library()
    # The latch and the divider store a state, so their benches are in test_verilog_sequential.py
    names = [name for name, cell in tt.cells.items() if not cell.storage and verilog.cell_arcs(tt, name)]
    assert names, f"{BUILT_TT} has no cell with an arc"
    sources = {name: BUILT_MODELS / f"{name}.v" for name in names}
    missing = [path for path in sources.values() if not path.is_file()]
    assert not missing, f"no model at {', '.join(map(str, missing))}"

    # One bench a cell, since a pulse shared by all must be narrower than the
    # buffer's delay and wider than the lane's rise and fall difference, which
    # leave it a few picoseconds at ss.
    problems = []
    for name in names:
        devices = [device(f"dut_{name}", name, tt, name, ss if corner == "ss" else None)]
        problems += transport(devices, [sources[name]], corner, simulator, tmp_path / name)
    assert problems == []


# the converters and the lane

LOGIC_CELLS = ["bislice_cmos2cml_1", "bislice_cml2cmos_1", "bislice_lane3"]

# Rise and fall delays of the synthetic tables at no slew and no load, in ps.
# Each arc's differ, and so do OUTN's of OUTP's, so a swap shows.
LOGIC_DELAYS_PS = {("bislice_cmos2cml_1", "OUTP"): (60, 72), ("bislice_cmos2cml_1", "OUTN"): (78, 66),
                   ("bislice_cml2cmos_1", "Y"): (140, 118),
                   ("bislice_lane3", "Q[0]"): (240, 252), ("bislice_lane3", "Q[1]"): (246, 259),
                   ("bislice_lane3", "Q[2]"): (253, 265)}
LOGIC_SS_SCALE = 1.45


def logic_point(spec, slew, load, scale):
    point = characterise.Point(slew, load, static={(level,) * len(spec.groups): 3.0e-4 + 1e-5 * level
                                                   for level in (0, 1)})
    for pin in spec.outputs:
        for direction, base in zip((1, 0), LOGIC_DELAYS_PS[spec.name, pin]):
            delay = scale * (base + 300 * slew + 0.9 * load) * 1e-12
            point.edges[pin, direction] = characterise.Edge(delay, (30 + 400 * slew + load) * 1e-12, -5e-15)
    point.charges = {(pin, direction): 1e-14 for pin in spec.inputs for direction in (1, 0)}
    return point


def synthetic_views(folder, names):
    """Liberty at tt and ss from the characteriser's own writer on synthetic points, and the models of it."""
    libraries = {}
    for corner, vdd, temp, scale in (("tt", 1.2, 25, 1.0), ("ss", 1.08, 125, LOGIC_SS_SCALE)):
        cells = []
        for name in names:
            spec = characterise.CELLS[name]
            setup = characterise.Setup(spec, {}, "", (), 75.6)
            found = {(slew, load): logic_point(spec, slew, load, scale) for slew in spec.slews for load in spec.loads}
            cells.append(characterise.liberty_cell(setup, None, spec.slews, spec.loads, found))
        libraries[corner] = folder / f"logic_{corner}.lib"
        libraries[corner].write_text(liberty.render(f"logic_{corner}", vdd, temp, cells, generator="tests/test_verilog.py",
                                                    sources=["synthetic points"], corner=corner))
    for name in names:
        schematic.write(CIRCUITS[name], folder / f"{name}.cdl")
    verilog.generate(names, libraries["tt"], folder / "models", str(folder / "{cell}.cdl"), [libraries["ss"]])
    return {corner: liberty_reader.read(path) for corner, path in libraries.items()}, folder / "models"


@pytest.fixture(scope="module")
def logic_views(tmp_path_factory):
    return synthetic_views(tmp_path_factory.mktemp("logic"), LOGIC_CELLS)


def test_converter_models_follow_their_functions(logic_views):
    _, models = logic_views
    converter = (models / "bislice_cmos2cml_1.v").read_text()
    assert re.search(r"module bislice_cmos2cml_1 \(\n    input wire A,\n    output reg OUTP,\n    output reg OUTN,\n"
                     r"    input wire VBN\n`ifdef USE_POWER_PINS", converter)
    assert "always @(posedge A) OUTP <= #(RISE_A_OUTP) A;" in converter
    assert "wire OUTN_logic = ~A;" in converter
    assert "always @(posedge OUTN_logic) OUTN <= #(RISE_A_OUTN) OUTN_logic;" in converter
    assert "(A => OUTN) = (RISE_A_OUTN, FALL_A_OUTN);" in converter
    restorer = (models / "bislice_cml2cmos_1.v").read_text()
    assert re.search(r"module bislice_cml2cmos_1 \(\n    input wire INP,\n    input wire INN,\n    output reg Y,\n"
                     r"    input wire VBN\n", restorer)
    assert "always @(negedge INP) Y <= #(FALL_INP_Y) INP;" in restorer
    assert "(INP => Y) = (RISE_INP_Y, FALL_INP_Y);" in restorer
    lane = (models / "bislice_lane3.v").read_text()
    assert "always @(negedge D[2]) Q[2] <= #(FALL_D2_Q2) D[2];" in lane
    assert "(D => Q) = PATH_D_Q;" in lane


def test_converter_delays_equal_the_liberty_entries(logic_views):
    libraries, models = logic_views
    tt = libraries["tt"]
    for name, output, row, column in (("bislice_cmos2cml_1", "OUTP", 2, 3), ("bislice_cmos2cml_1", "OUTN", 2, 3),
                                      ("bislice_cml2cmos_1", "Y", 2, 3), ("bislice_lane3", "Q[0]", 0, 1),
                                      ("bislice_lane3", "Q[2]", 0, 1)):
        values = parameters((models / f"{name}.v").read_text())
        related = tt.cells[name].pins[output].timing[0].related_pin
        for edge, table in (("RISE", "cell_rise"), ("FALL", "cell_fall")):
            parameter = re.sub(r"[\[\]]", "", f"{edge}_{related}_{output}")
            assert values[parameter] == entry_fs(tt, name, output, table, row, column)
    # 0.04 ns and 20 fF: OUTN's rise of 78 ps at no slew and load, plus 12 ps and 18 ps
    assert parameters((models / "bislice_cmos2cml_1.v").read_text())["RISE_A_OUTN"] == 108000


def logic_devices(libraries, corner):
    tt = libraries["tt"]
    other = libraries["ss"] if corner == "ss" else None
    return [device(f"dut_{name}", name, tt, name, other) for name in LOGIC_CELLS]


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_converter_models_pass_every_edge(logic_views, tmp_path, corner, simulator):
    libraries, models = logic_views
    devices = logic_devices(libraries, corner)
    sources = [models / f"{name}.v" for name in LOGIC_CELLS]
    assert transport(devices, sources, corner, simulator, tmp_path) == []


def flipped(text):
    """OUTN following A instead of its complement."""
    return text.replace("wire OUTN_logic = ~A;", "wire OUTN_logic = A;")


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_planted_converter_models_fail(logic_views, tmp_path, simulator):
    libraries, models = logic_views
    model = models / "bislice_cmos2cml_1.v"
    copies = {"bislice_cmos2cml_1_swapped": swapped, "bislice_cmos2cml_1_flipped": flipped}
    sources = []
    for module, change in copies.items():
        text = planted(model, module, change)
        assert text != model.read_text().replace("module bislice_cmos2cml_1 (", f"module {module} (")
        (tmp_path / f"{module}.v").write_text(text)
        sources.append(tmp_path / f"{module}.v")
    tt = libraries["tt"]
    devices = [device("swapped", "bislice_cmos2cml_1_swapped", tt, "bislice_cmos2cml_1"),
               device("flipped", "bislice_cmos2cml_1_flipped", tt, "bislice_cmos2cml_1")]
    problems = transport(devices, sources, "tt", simulator, tmp_path / "run")
    for output in ("OUTP", "OUTN"):
        swaps = [problem for problem in problems if problem.startswith(f"swapped.{output} ")]
        assert len(swaps) == 49 and all(" late by " in problem for problem in swaps), swaps[:3]
    assert "flipped.OUTN starts at 0" in problems
    assert not [problem for problem in problems if problem.startswith("flipped.OUTP")]


def test_icarus_specify_applies_the_converter_path_delays(logic_views, tmp_path):
    """With its clock slowed past the longest delay, -gspecify still sees a path 5 ps slower than the body."""
    libraries, models = logic_views
    values = parameters((models / "bislice_cml2cmos_1.v").read_text())

    def slower(text):
        return re.sub(r"\((\w+) => (\w+)\) = \((\w+), (\w+)\);",
                      lambda match: f"({match[1]} => {match[2]}) = ({verilog.nanoseconds(values[match[3]] + 5000)}, "
                                    f"{verilog.nanoseconds(values[match[4]] + 5000)});", text)
    module = "bislice_cml2cmos_1_slow_paths"
    (tmp_path / f"{module}.v").write_text(planted(models / "bislice_cml2cmos_1.v", module, slower))
    devices = [device("slow", module, libraries["tt"], "bislice_cml2cmos_1")]
    sources = [tmp_path / f"{module}.v"]
    assert transport(devices, sources, "tt", "icarus", tmp_path / "plain") == []
    problems = transport(devices, sources, "tt", "icarus-specify", tmp_path / "specify")
    assert len(problems) == 40 and all(" late by " in problem for problem in problems)
    rise = values["RISE_INP_Y"]
    assert f"slow.Y rise 0 late by {rise + 5000} fs, Liberty {rise} fs" in problems


# the data lane, whose bits are buses

LANE = "bislice_lane3"


@pytest.fixture(scope="module")
def lane_views(tmp_path_factory):
    return synthetic_views(tmp_path_factory.mktemp("lane"), [LANE])


def test_lane_model_has_vector_ports(lane_views):
    _, models = lane_views
    text = (models / f"{LANE}.v").read_text()
    assert re.search(r"module bislice_lane3 \(\n    input wire \[2:0\] D,\n    output reg \[2:0\] Q\n"
                     r"`ifdef USE_POWER_PINS\n    , inout wire VDD\n    , inout wire VSS\n`endif\n\);", text)
    for bit in range(3):
        assert f"always @(posedge D[{bit}]) Q[{bit}] <= #(RISE_D{bit}_Q{bit}) D[{bit}];" in text
        assert f"always @(negedge D[{bit}]) Q[{bit}] <= #(FALL_D{bit}_Q{bit}) D[{bit}];" in text
    assert "(D => Q) = PATH_D_Q;" in text and "[" not in text[text.index("  specify\n"):]
    assert "// A bus has one path in the specify block" in text


def test_lane_delays_equal_the_liberty_entries_bit_by_bit(lane_views):
    libraries, models = lane_views
    tt = libraries["tt"]
    values = parameters((models / f"{LANE}.v").read_text())
    for bit in range(3):
        for edge, table in (("RISE", "cell_rise"), ("FALL", "cell_fall")):
            assert values[f"{edge}_D{bit}_Q{bit}"] == entry_fs(tt, LANE, f"Q[{bit}]", table, 0, 1)
    # 0.04 ns and 20 fF: Q[1]'s rise of 246 ps at no slew and load, plus 12 ps and 18 ps
    assert values["RISE_D1_Q1"] == 276000
    assert values["PATH_D_Q"] == min(value for name, value in values.items() if name != "PATH_D_Q") == 270000


def test_lane_models_of_both_corners_agree_in_pins(lane_views):
    libraries, _ = lane_views
    for corner in ("tt", "ss"):
        cell = libraries[corner].cells[LANE]
        assert [(bus.name, bus.direction, bus.bit_from, bus.bit_to) for bus in cell.buses.values()] == [
            ("D", "input", 2, 0), ("Q", "output", 2, 0)]
        assert [cell.pins[f"Q[{bit}]"].timing[0].related_pin for bit in range(3)] == ["D[0]", "D[1]", "D[2]"]


def lane_devices(libraries, corner, instance="lane", module=LANE):
    other = libraries["ss"] if corner == "ss" else None
    return [device(instance, module, libraries["tt"], LANE, other)]


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_lane_model_passes_every_edge(lane_views, tmp_path, corner, simulator):
    libraries, models = lane_views
    assert transport(lane_devices(libraries, corner), [models / f"{LANE}.v"], corner, simulator, tmp_path) == []


def test_each_bit_of_the_lane_bench_has_its_own_sequence(lane_views):
    libraries, _ = lane_views
    levels = streams(lane_devices(libraries, "tt"), 40)
    bits = [levels[f"lane_D{bit}"] for bit in range(3)]
    edges = [{slot for slot in range(1, 41) if values[slot] != values[slot - 1]} for values in bits]
    assert all(len(found) >= 15 for found in edges)
    assert all(first != second for first, second in itertools.combinations(edges, 2))
    # a one-slot pulse on every bit, so each is driven at the rate
    assert all(any(values[slot - 1] != values[slot] != values[slot + 1] for slot in range(1, 40)) for values in bits)


def crossed(text):
    """Q[0] and Q[1] each following the other's input."""
    text = re.sub(r"Q\[0\] (<?=)", r"Q[9] \1", text)
    text = re.sub(r"Q\[1\] (<?=)", r"Q[0] \1", text)
    return text.replace("Q[9]", "Q[1]")


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_planted_crossed_lane_model_fails(lane_views, tmp_path, simulator):
    libraries, models = lane_views
    module = "bislice_lane3_crossed"
    text = planted(models / f"{LANE}.v", module, crossed)
    assert "always @(posedge D[0]) Q[1] <= #(RISE_D0_Q0) D[0];" in text
    assert "always @(posedge D[1]) Q[0] <= #(RISE_D1_Q1) D[1];" in text
    (tmp_path / f"{module}.v").write_text(text)
    problems = transport(lane_devices(libraries, "tt", "crossed", module), [tmp_path / f"{module}.v"], "tt",
                         simulator, tmp_path / "run")
    for bit in (0, 1):
        assert [problem for problem in problems if problem.startswith(f"crossed.Q[{bit}]")], problems
    assert not [problem for problem in problems if problem.startswith("crossed.Q[2]")], problems


def test_icarus_specify_applies_the_lane_path_delay(lane_views, tmp_path):
    """A bus path 10 ps slower than every bit fails with -gspecify only, so that simulator reads the path."""
    libraries, models = lane_views
    values = parameters((models / f"{LANE}.v").read_text())
    slowest = max(values.values())
    module = "bislice_lane3_slow_path"
    text = planted(models / f"{LANE}.v", module, lambda text: text.replace(
        f"parameter real PATH_D_Q = {verilog.nanoseconds(values['PATH_D_Q'])};",
        f"parameter real PATH_D_Q = {verilog.nanoseconds(slowest + 10000)};"))
    (tmp_path / f"{module}.v").write_text(text)
    devices = lane_devices(libraries, "tt", "slow", module)
    sources = [tmp_path / f"{module}.v"]
    assert transport(devices, sources, "tt", "icarus", tmp_path / "plain") == []
    problems = transport(devices, sources, "tt", "icarus-specify", tmp_path / "specify")
    assert problems and all(" late by " in problem for problem in problems), problems
    assert {problem.split()[0] for problem in problems} == {"slow.Q[0]", "slow.Q[1]", "slow.Q[2]"}


def test_signoff_reading_sees_the_lane_path(lane_views):
    require("iverilog")
    libraries, models = lane_views
    text = preprocessed(models / f"{LANE}.v")
    assert "(D => Q) = PATH_D_Q;" in text
    entries = [value for corner in libraries.values() for bit in range(3)
               for table in ("cell_rise", "cell_fall")
               for row in corner.cells[LANE].pins[f"Q[{bit}]"].timing[0].tables[table].values for value in row]
    assert min(entries) * 1e6 <= parameters(text)["PATH_D_Q"] <= max(entries) * 1e6


def test_lane_arcs_that_cross_bits_fail(lane_views):
    libraries, _ = lane_views
    tt = libraries["tt"]
    arcs = verilog.cell_arcs(tt, LANE)
    crossed_arc = verilog.Arc("D[1]", "Q[0]", 1, 2, 0.04e-9, 20e-15)
    with pytest.raises(GeneratorError, match=r"arc from D\[1\] to Q\[0\] does not run bit to bit"):
        verilog.bus_paths(tt.cells[LANE], [crossed_arc, *arcs[1:]])
    with pytest.raises(GeneratorError, match=r"only Q\[1\], Q\[2\] of bus Q have arcs from D"):
        verilog.bus_paths(tt.cells[LANE], arcs[1:])


# Liberty buses

def lane_text(lane_views):
    libraries, _ = lane_views
    return libraries["tt"].path.read_text()


def without_group(text, opening):
    """The text less the group whose first line is opening, up to its closing brace at the same indent."""
    start = text.index(opening)
    indent = opening[:len(opening) - len(opening.lstrip())]
    end = text.index(f"\n{indent}}}\n", start) + len(indent) + 3
    return text[:start] + text[end:]


def test_bus_bits_stand_in_bus_groups_of_a_declared_type(lane_views):
    text = lane_text(lane_views)
    assert "  type (bus_2_0) {\n    base_type : array;\n    data_type : bit;\n    bit_width : 3;\n" \
           "    bit_from : 2;\n    bit_to : 0;\n    downto : true;\n  }\n" in text
    assert "    bus (D) {\n      bus_type : bus_2_0;\n      direction : input;\n      pin (D[0]) {\n" in text
    assert not re.search(r"^    pin \(\w+\[", text, re.M)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pin (D[2])", "pin (D[3])", 1), r"pin D\[3\] is not a bit of bus D, whose bits are D\[2\] to D\[0\]"),
    (lambda text: text.replace("pin (D[0])", "pin (D0)", 1), r"pin D0 is not a bit of bus D"),
    (lambda text: without_group(text, "      pin (D[1]) {"), r"bus D of cell bislice_lane3 has no pin group for D\[1\]"),
    (lambda text: text.replace("      bus_type : bus_2_0;\n", "", 1), r"bus D of cell bislice_lane3 has no bus_type"),
    (lambda text: text.replace("bus_type : bus_2_0;", "bus_type : bus_9_0;", 1), r"bus_type bus_9_0, which is no type"),
    (lambda text: text.replace("bit_from : 2;", "bit_from : 2.5;", 1), r"bit_from of type \(bus_2_0\) is not a whole number"),
    (lambda text: text.replace("bit_width : 3;", "bit_width : 4;", 1), r"bit_width of type \(bus_2_0\) is 4, but bits 2 to 0 are 3"),
    (lambda text: text.replace("base_type : array;", "base_type : integer;", 1), r"base_type of type \(bus_2_0\) is 'integer'"),
    (lambda text: text.replace("  type (bus_2_0) {", "  type (bus_2_0) { bit_from : 2; bit_to : 0; }\n  type (bus_2_0) {", 1),
     r"type bus_2_0 defined again"),
    (lambda text: text.replace("      pin (Q[1]) {\n        direction : output;", "      pin (Q[1]) {\n        direction : input;", 1),
     r"pin Q\[1\] is input, its bus Q output"),
    (lambda text: text.replace("    bus (D) {", "    pin (D) {\n      direction : input;\n    }\n    bus (D) {", 1),
     r"pin D of cell bislice_lane3 defined again"),
    (lambda text: text.replace("      bus_type : bus_2_0;\n      direction : output;",
                               '      bus_type : bus_2_0;\n      direction : output;\n      timing () {\n        related_pin : "D";\n      }', 1),
     r"timing of the whole bus Q is not read"),
    (lambda text: text.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1kW"', 1), r"leakage_power_unit '1kW'"),
    (lambda text: text.replace("      value : ", "      worth : ", 1), r"leakage_power of cell bislice_lane3 has no value"),
    (lambda text: text.replace('when : "D[0]&D[1]&D[2]"', 'when : "!D[0]&!D[1]&!D[2]"', 1),
     r"for !D\[0\]&!D\[1\]&!D\[2\] given again"),
])
def test_garbled_lane_liberty_fails(lane_views, tmp_path, change, message):
    text = lane_text(lane_views)
    changed = change(text)
    assert changed != text
    with pytest.raises(LibertyError, match=message):
        liberty_reader.read(write_variant(tmp_path, changed))


def lane_pins(*names, direction="input"):
    return [liberty.Pin(name, direction) for name in names]


@pytest.mark.parametrize("pins, message", [
    (lane_pins("D[0]", "D[2]"), r"the bits of D are \[0, 2\], not one unbroken range"),
    (lane_pins("D[0]") + lane_pins("D[1]", direction="output"), "the bits of D differ in direction"),
    (lane_pins("D[0]", "D[1]", "D"), "D is both a pin and a bus"),
])
def test_writer_refuses_a_bus_it_cannot_state(pins, message):
    with pytest.raises(ValueError, match=message):
        liberty.render("case", 1.2, 25, [liberty.Cell("case_bus", 1.0, pins)], "tests", ["none"], "tt")


STA_BUS = """read_liberty {library}
read_verilog top.v
link_design top
create_clock -name clock -period 1
set_input_delay 0 -clock clock [all_inputs]
set_output_delay 0 -clock clock [all_outputs]
set_input_transition 0.04 [all_inputs]
set_load 5 [all_outputs]
report_checks -through [get_pins lane/Q[1]] -digits 4
"""

TOP_BUS = """module top (input [2:0] d, output [2:0] q);
  bislice_lane3 lane (.D(d), .Q(q));
endmodule
"""


def test_opensta_and_yosys_read_the_lane_buses(lane_views, tmp_path):
    require("sta")
    require("yosys")
    libraries, _ = lane_views
    (tmp_path / "top.v").write_text(TOP_BUS)
    (tmp_path / "bus.tcl").write_text(STA_BUS.format(library=libraries["tt"].path))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "bus.tcl"], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*(Warning|Error)", output, re.M), output
    # Q[1] falls 259 ps after D[1] at no slew and load, plus 12 ps for 0.04 ns and 4.5 ps for 5 fF
    assert re.search(r"0\.2755 v lane/Q\[1\] \(bislice_lane3\)", output), output
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {libraries['tt'].path}"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0 and not re.search(r"warning|error", result.stdout + result.stderr, re.I), \
        result.stdout + result.stderr


def test_leakage_reads_back_by_state(lane_views):
    libraries, _ = lane_views
    leakage = libraries["tt"].cells[LANE].leakage
    assert leakage == {"!D[0]&!D[1]&!D[2]": pytest.approx(3.0e5), "D[0]&D[1]&D[2]": pytest.approx(3.1e5)}
