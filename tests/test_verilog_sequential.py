import re
import shutil
import subprocess
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from bislice import liberty_reader, schematic, verilog
from bislice.circuits import CIRCUITS
from bislice.liberty_reader import LibertyError
from bislice.verilog import GeneratorError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty_sequential"
FIXTURE = CASES / "fixture_tt.lib"
FIXTURE_CDL = str(CASES / "{cell}.cdl")
LATCH = "bislice_cmllatch_1"
DIVIDER = "bislice_cmldiv2_1"
CELLS = [LATCH, DIVIDER]
SIMULATORS = ("icarus", "icarus-specify", "verilator")

# Icarus with -gspecify reads the specify block but not its timing checks
TIMING_CHECK_WARNING = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.\s*$")


def fixture_text():
    return FIXTURE.read_text()


def write_variant(tmp_path, text, name="variant.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def timing(library, cell, pin, related, kind=None):
    (found,) = [item for item in library.cells[cell].pins[pin].timing
                if item.related_pin == related and kind in (None, item.timing_type)]
    return found


def entry_fs(library, cell, pin, related, table, row=1, column=1, kind=None):
    """A table entry in whole fs, halves away from zero; (1, 1) is 0.04 ns and 16 fF, or 0.04 ns on both slews."""
    value = timing(library, cell, pin, related, kind).tables[table].values[row][column]
    exact = Decimal(repr(value)) * Decimal(repr(library.units["time"])) * Decimal("1e15")
    return int(exact.quantize(Decimal(1), rounding=ROUND_HALF_UP))


def parameters(text):
    found = re.findall(r"parameter real (\w+) = (-?)(\d+)\.(\d{6});", text)
    return {name: (-1 if sign else 1) * (int(whole) * 1000000 + int(fraction))
            for name, sign, whole, fraction in found}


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


@pytest.fixture(scope="module")
def library():
    return liberty_reader.read(FIXTURE)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("sequential_models")
    verilog.generate(CELLS, FIXTURE, out, FIXTURE_CDL)
    return out


# reader

def test_reader_reads_latch_and_ff_groups(library):
    latch, divider = library.cells[LATCH], library.cells[DIVIDER]
    assert (latch.storage.kind, latch.storage.state) == ("latch", ("IQ", "IQN"))
    assert {key: function.text for key, function in latch.storage.functions.items()} == \
        {"enable": "CKP", "data_in": "DP"}
    assert (divider.storage.kind, divider.storage.state) == ("ff", ("IQ", "IQN"))
    assert {key: function.text for key, function in divider.storage.functions.items()} == \
        {"clocked_on": "CKP", "next_state": "IQN"}
    assert [(item.related_pin, item.timing_type) for item in latch.pins["DP"].timing] == \
        [("CKP", "setup_falling"), ("CKP", "hold_falling")]
    assert [(item.related_pin, item.timing_type, item.timing_sense) for item in latch.pins["QN"].timing] == \
        [("DP", "combinational", "negative_unate"), ("CKP", "rising_edge", "non_unate")]
    assert latch.pins["VBNL"].attributes == {"direction": "input"}
    assert latch.pins["CKP"].attributes["clock"] == "true" and not latch.pins["CKN"].timing
    assert latch.leakage == {"!DP&DN&!CKP&CKN": 412000, "DP&!DN&CKP&!CKN": 413500}
    assert divider.leakage == {"!CKP&CKN": 826000, "CKP&!CKN": 827400}


LATCH_GROUP = '    latch (IQ, IQN) {\n      enable : "CKP";\n      data_in : "DP";\n    }\n'
FF_GROUP = '    ff (IQ, IQN) {\n      clocked_on : "CKP";\n      next_state : "IQN";\n    }\n'


@pytest.mark.parametrize("old, new, message", [
    ("latch (IQ, IQN) {", "latch (IQ) {", r"latch group of cell bislice_cmllatch_1 needs two state variables"),
    ('data_in : "DP";', 'data_in : "DP +";', r"data_in of cell bislice_cmllatch_1: function 'DP \+'"),
    ('      data_in : "DP";\n', "", r"latch group of cell bislice_cmllatch_1 has no data_in"),
    ('enable : "CKP";', 'enabled : "CKP";', r"enabled is no attribute of a latch group"),
    ('      data_in : "DP";\n    }\n', '      data_in : "DP";\n',
     r"end of file inside group library .* the file is truncated"),
    ('      data_in : "DP";\n', '      data_in : "DP";\n      timing () {\n      }\n',
     r"latch group of cell bislice_cmllatch_1 holds timing"),
    ('      data_in : "DP";\n', '      data_in : "DP";\n      values ("1");\n',
     r"latch group of cell bislice_cmllatch_1 holds values"),
    ('      data_in : "DP";\n', '      data_in : "DP";\n      clear_preset_var1 : Z;\n',
     r"clear_preset_var1 of cell bislice_cmllatch_1 is 'Z'"),
    (LATCH_GROUP, LATCH_GROUP * 2, r"cell bislice_cmllatch_1 has a second latch or ff group"),
    ('next_state : "IQN";', 'next_state : "IQN &";', r"next_state of cell bislice_cmldiv2_1: function 'IQN &'"),
    ('      clocked_on : "CKP";\n', "", r"ff group of cell bislice_cmldiv2_1 has no clocked_on"),
    ("ff (IQ, IQN) {", "ff (QP, IQN) {", r"state variable QP of cell bislice_cmldiv2_1 is also a pin"),
    ("ff (IQ, IQN) {", "ff (IQ, IQ) {", r"state variables IQ, IQ, not two distinct names"),
])
def test_garbled_latch_or_ff_group_fails(tmp_path, old, new, message):
    text = fixture_text()
    assert old in text
    with pytest.raises(LibertyError, match=message):
        liberty_reader.read(write_variant(tmp_path, text.replace(old, new, 1)))


@pytest.mark.parametrize("name, kind", [("QP", "a pin of direction output"), ("CLK", "no pin of the cell"),
                                        ("IQ", "a state variable"), ("VBNL & CLK", "no pin of the cell")])
def test_clocked_on_that_names_no_input_fails(tmp_path, name, kind):
    text = fixture_text().replace('clocked_on : "CKP";', f'clocked_on : "{name}";', 1)
    line = text[:text.index(f'clocked_on : "{name}"')].count("\n") + 1
    message = (rf"variant\.lib:{line}: clocked_on of the ff group of cell bislice_cmldiv2_1 "
               rf"names {name.split()[-1]}, which is {kind}, not an input")
    with pytest.raises(LibertyError, match=message):
        liberty_reader.read(write_variant(tmp_path, text))


# generator

@pytest.mark.parametrize("group, cell", [(LATCH_GROUP, LATCH), (FF_GROUP, DIVIDER)])
def test_missing_latch_or_ff_group_fails(tmp_path, group, cell):
    text = fixture_text()
    assert group in text
    path = write_variant(tmp_path, text.replace(group, "", 1))
    with pytest.raises(GeneratorError, match=rf"cell {cell} pin \w+: timing_type \w+ from CKP, but the cell "
                                             rf"has no latch or ff group"):
        verilog.generate([cell], path, tmp_path / "out", FIXTURE_CDL)
    assert not (tmp_path / "out").exists()


def without_check(text, kind):
    start = text.index(f'      timing () {{\n        related_pin : "CKP";\n        timing_type : {kind};')
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:start] + text[end:]


def without_table(text, kind, table):
    start = text.index(f"        {table} (", text.index(f"timing_type : {kind};"))
    end = text.index("\n        }\n", start) + len("\n        }\n")
    return text[:start] + text[end:]


@pytest.mark.parametrize("change, message", [
    (lambda text: without_check(text, "setup_falling"), r"pin DP: missing setup_falling check from CKP"),
    (lambda text: without_check(text, "hold_falling"), r"pin DP: missing hold_falling check from CKP"),
    (lambda text: without_check(without_check(text, "setup_falling"), "hold_falling"),
     r"pin DP: missing setup_falling and hold_falling checks from CKP"),
    (lambda text: without_table(text, "setup_falling", "fall_constraint"),
     r"pin DP: setup_falling check from CKP: missing fall_constraint"),
    (lambda text: without_table(text, "hold_falling", "rise_constraint"),
     r"pin DP: hold_falling check from CKP: missing rise_constraint"),
])
def test_missing_setup_or_hold_fails(tmp_path, change, message):
    text = fixture_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(GeneratorError, match=message):
        verilog.generate([LATCH], write_variant(tmp_path, changed), tmp_path / "out", FIXTURE_CDL)


@pytest.mark.parametrize("cell, old, new, message", [
    (LATCH, 'enable : "CKP";', 'enable : "!CKP";', r"enable '!CKP' is not modelled"),
    (LATCH, 'data_in : "DP";', 'data_in : "DP & CKN";', r"data_in 'DP & CKN' is not modelled"),
    (LATCH, 'data_in : "DP";', 'data_in : "DP";\n      clear : "CKN";', r"clear is not modelled"),
    (DIVIDER, 'next_state : "IQN";', 'next_state : "IQ";', r"next_state 'IQ' is not modelled"),
    (DIVIDER, 'function : "IQN";', 'function : "IQN & CKN";', r"pin QN: function 'IQN & CKN' is not modelled"),
    (DIVIDER, "timing_type : rising_edge;", "timing_type : falling_edge;",
     r"pin QP: arc from CKP has timing_type falling_edge, the ff group rising_edge"),
    (LATCH, "timing_sense : positive_unate;", "timing_sense : negative_unate;",
     r"pin QP: timing_sense negative_unate from DP, but the latch makes it positive_unate"),
    (LATCH, "timing_type : hold_falling;", "timing_type : hold_rising;",
     r"pin DP: timing_type hold_rising from CKP is not modelled"),
])
def test_forms_the_generator_does_not_model_fail(tmp_path, cell, old, new, message):
    text = fixture_text()
    start = text.index(f"  cell ({cell})")
    assert old in text[start:]
    changed = text[:start] + text[start:].replace(old, new, 1)
    with pytest.raises(GeneratorError, match=message):
        verilog.generate([cell], write_variant(tmp_path, changed), tmp_path / "out", FIXTURE_CDL)


def test_missing_arc_from_the_clock_fails(tmp_path):
    text = fixture_text()
    start = text.index('      timing () {\n        related_pin : "CKP";\n        timing_sense : non_unate;',
                       text.index("    pin (QN)"))
    end = text.index("      internal_power ()", start)
    with pytest.raises(GeneratorError, match=r"cell bislice_cmllatch_1 pin QN: missing arc from CKP"):
        verilog.generate([LATCH], write_variant(tmp_path, text[:start] + text[end:]), tmp_path / "out", FIXTURE_CDL)


def test_combinational_reading_refuses_a_sequential_cell(library):
    with pytest.raises(GeneratorError, match=r"cell bislice_cmldiv2_1 has a ff group; its arcs and checks are "
                                             r"read by sequential_arcs"):
        verilog.cell_arcs(library, DIVIDER)


def test_other_corner_with_another_ff_group_fails(tmp_path):
    text = fixture_text().replace("library (fixture_sequential_tt)", "library (fixture_sequential_ss)", 1)
    same = write_variant(tmp_path, text, "same.lib")
    verilog.generate(CELLS, FIXTURE, tmp_path / "out", FIXTURE_CDL, [same])
    other = write_variant(tmp_path, text.replace('next_state : "IQN";', 'next_state : "!IQ";', 1), "other.lib")
    with pytest.raises(GeneratorError, match=r"other\.lib: cell bislice_cmldiv2_1 has the latch or ff group"):
        verilog.generate([DIVIDER], FIXTURE, tmp_path / "out2", FIXTURE_CDL, [other])


def test_delays_equal_the_liberty_entries(library, models):
    for cell in CELLS:
        found = {name: value for name, value in parameters((models / f"{cell}.v").read_text()).items()
                 if name.startswith(("RISE_", "FALL_"))}
        expected = {}
        for output in ("QP", "QN"):
            for item in library.cells[cell].pins[output].timing:
                for edge, table in (("RISE", "cell_rise"), ("FALL", "cell_fall")):
                    expected[f"{edge}_{item.related_pin}_{output}"] = \
                        entry_fs(library, cell, output, item.related_pin, table)
        assert found == expected
    latch = parameters((models / f"{LATCH}.v").read_text())
    # 0.0274505 ns is 27450.5 fs, which rounds up
    assert (latch["RISE_DP_QP"], latch["FALL_DP_QP"]) == (30214, 27451)
    assert (latch["RISE_CKP_QN"], latch["FALL_CKP_QN"]) == (37284, 34726)
    # the neighbours of the table point differ from it, so a wrong row or column shows
    assert entry_fs(library, LATCH, "QP", "DP", "cell_rise", 0, 1) != 30214
    assert entry_fs(library, LATCH, "QP", "DP", "cell_rise", 1, 2) != 30214


def test_rise_and_fall_are_not_swapped(models):
    latch = (models / f"{LATCH}.v").read_text()
    values = parameters(latch)
    assert all(values[f"RISE_{name}"] != values[f"FALL_{name}"] for name in ("DP_QP", "CKP_QP", "DP_QN", "CKP_QN"))
    for line in ["always @(posedge DP) if (CKP === 1'b1) QP <= #(RISE_DP_QP) 1'b1;",
                 "always @(negedge DP) if (CKP === 1'b1) QP <= #(FALL_DP_QP) 1'b0;",
                 "always @(posedge CKP) if (DP === 1'b1 && IQ !== 1'b1) QP <= #(RISE_CKP_QP) 1'b1;",
                 "always @(posedge CKP) if (DP === 1'b0 && IQ !== 1'b0) QP <= #(FALL_CKP_QP) 1'b0;",
                 "always @(negedge DP) if (CKP === 1'b1) QN <= #(RISE_DP_QN) 1'b1;",
                 "always @(posedge DP) if (CKP === 1'b1) QN <= #(FALL_DP_QN) 1'b0;",
                 "(DP => QP) = (RISE_DP_QP, FALL_DP_QP);",
                 "(posedge CKP => (QP +: DP)) = (RISE_CKP_QP, FALL_CKP_QP);",
                 "(posedge CKP => (QN -: DP)) = (RISE_CKP_QN, FALL_CKP_QN);"]:
        assert f"    {line}\n" in latch or f"  {line}\n" in latch, line
    divider = (models / f"{DIVIDER}.v").read_text()
    for line in ["always @(posedge CKP) if ($realtime > 0 && IQ === 1'b0) QP <= #(RISE_CKP_QP) 1'b1;",
                 "always @(posedge CKP) if ($realtime > 0 && IQ === 1'b1) QP <= #(FALL_CKP_QP) 1'b0;",
                 "always @(posedge CKP) if ($realtime > 0 && IQ === 1'b1) QN <= #(RISE_CKP_QN) 1'b1;",
                 "(posedge CKP => (QN -: QN)) = (RISE_CKP_QN, FALL_CKP_QN);"]:
        assert line in divider, line


def test_setup_and_hold_equal_the_constraint_entries(library, models):
    text = (models / f"{LATCH}.v").read_text()
    values = parameters(text)
    for edge, table in (("RISE", "rise_constraint"), ("FALL", "fall_constraint")):
        for check, kind in (("SETUP", "setup_falling"), ("HOLD", "hold_falling")):
            assert values[f"{check}_{edge}_DP_CKP"] == entry_fs(library, LATCH, "DP", "CKP", table, kind=kind)
    assert (values["SETUP_RISE_DP_CKP"], values["SETUP_FALL_DP_CKP"]) == (21543, 18822)
    assert (values["HOLD_RISE_DP_CKP"], values["HOLD_FALL_DP_CKP"]) == (-4232, 3158)
    assert "    $setuphold(negedge CKP, posedge DP, SETUP_RISE_DP_CKP, HOLD_RISE_DP_CKP);\n" in text
    assert "    $setuphold(negedge CKP, negedge DP, SETUP_FALL_DP_CKP, HOLD_FALL_DP_CKP);\n" in text
    assert "$setup" not in (models / f"{DIVIDER}.v").read_text()


def test_header_names_the_table_points(models):
    head = "\n".join((models / f"{LATCH}.v").read_text().splitlines()[:24])
    assert "total_output_net_capacitance index nearest 16 fF" in head
    assert "constrained_pin_transition and related_pin_transition indices\n// nearest 0.04 ns" in head
    assert "The state starts at 0 (QP low and QN high)" in head
    divider = "\n".join((models / f"{DIVIDER}.v").read_text().splitlines()[:20])
    assert "starts in state 0 (QP low and QN high), the sign-off's start state" in divider


def synthetic_library(variables, index_1, index_2):
    template = {"variables": dict(zip(("variable_1", "variable_2"), variables)), "index_1": index_1, "index_2": index_2}
    return liberty_reader.Library("synthetic", Path("synthetic.lib"), {}, {"time": 1e-9, "capacitance": 1e-15},
                                  {"t": template}, {})


@pytest.mark.parametrize("data_index, clock_index, row, column", [
    ([0.02, 0.05], [0.03, 0.06], 1, 0),
    ([0.03, 0.06], [0.02, 0.05], 0, 1),
])
def test_constraint_point_takes_the_nearest_slews_in_either_template_order(data_index, clock_index, row, column):
    values = [[10 * row + column for column in range(2)] for row in range(2)]
    plain = synthetic_library(verilog.CONSTRAINT_VARIABLES, data_index, clock_index)
    table = liberty_reader.Table("t", data_index, clock_index, values, 1)
    value, data_slew, clock_slew = verilog.constraint_point(table, plain, "here")
    assert value == 10 * row + column
    assert (data_slew, clock_slew) == (pytest.approx(data_index[row] * 1e-9), pytest.approx(clock_index[column] * 1e-9))

    transposed = [list(items) for items in zip(*values)]
    swapped = synthetic_library(verilog.CONSTRAINT_VARIABLES[::-1], clock_index, data_index)
    table = liberty_reader.Table("t", clock_index, data_index, transposed, 1)
    assert verilog.constraint_point(table, swapped, "here") == (value, data_slew, clock_slew)


def test_constraint_table_over_other_variables_fails():
    library = synthetic_library(("constrained_pin_transition", "total_output_net_capacitance"), [0.04], [16])
    table = liberty_reader.Table("t", [0.04], [16], [[1]], 1)
    with pytest.raises(GeneratorError, match="not constrained_pin_transition and related_pin_transition"):
        verilog.constraint_point(table, library, "here")


def test_ports_follow_the_circuit_description(models, tmp_path):
    latch = (models / f"{LATCH}.v").read_text()
    assert re.search(r"module bislice_cmllatch_1 \(\n    input wire DP,\n    input wire DN,\n    input wire CKP,\n"
                     r"    input wire CKN,\n    output reg QP,\n    output reg QN,\n    input wire VBNL\n"
                     r"`ifdef USE_POWER_PINS\n    , inout wire VDD\n    , inout wire VSS\n`endif\n\);", latch)
    divider = (models / f"{DIVIDER}.v").read_text()
    assert re.search(r"module bislice_cmldiv2_1 \(\n    input wire CKP,\n    input wire CKN,\n    output reg QP,\n"
                     r"    output reg QN,\n    input wire VBNL\n`ifdef USE_POWER_PINS", divider)
    for cell in CELLS:
        schematic.write(CIRCUITS[cell], tmp_path / f"{cell}.cdl")
        ours = verilog.read_ports(FIXTURE_CDL.format(cell=cell), cell)
        assert verilog.read_ports(tmp_path / f"{cell}.cdl", cell) == ours


# simulators

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_models_compile_without_warnings(models, tmp_path, simulator):
    sources = [models / f"{cell}.v" for cell in CELLS]
    if simulator == "verilator":
        require("verilator")
        for source in sources:
            output = run(["verilator", "--lint-only", "-Wall", source], tmp_path, source.stem)
            assert "%Warning" not in output and "%Error" not in output, output
        return
    require("iverilog")
    flags = ["-gspecify"] if simulator == "icarus-specify" else []
    output = run(["iverilog", "-g2012", *flags, "-o", tmp_path / "models.vvp", *sources], tmp_path, "build")
    lines = output.splitlines()
    if simulator == "icarus-specify":
        # the latch's two $setuphold entries, and nothing else
        assert len(lines) == 2 and all(TIMING_CHECK_WARNING.match(line) for line in lines), output
    else:
        assert lines == [], output


# Inputs of the bench, in ns. The latch sees data move while it holds, a
# rise of its clock with new data, data moving while it is transparent, a
# rise with unchanged data followed 2 ps later by a data edge, which must not
# be undone by the clock's longer delay, and a rise that takes new data low.
# A second latch has its data high from time zero, where its clock starts
# low. One divider is clocked, one held low and one held high throughout,
# and one starts high and runs later. Each data input is set before its
# clock at time zero.
STIMULUS = [
    (1, "d", 1), (2, "ck", 1), (3, "d", 0), (4, "d", 1), (5, "ck", 0), (6, "d", 0), (7, "d", 1), (8, "ck", 1),
    (8.002, "d", 0), (9, "ck", 0), (10, "d", 1), (11, "ck", 1), (12, "ck", 0), (13, "d", 0), (14, "ck", 1),
    (15, "ck", 0),
    (1, "ck_low", 1), (2, "ck_low", 0),
    (1, "clock", 1), (2, "clock", 0), (3, "clock", 1), (4, "clock", 0), (5, "clock", 1), (6, "clock", 0),
    (7, "clock", 1), (8, "clock", 0),
    (2, "late_clock", 0), (3, "late_clock", 1), (4, "late_clock", 0), (5, "late_clock", 1),
]
START = {"d": 0, "ck": 0, "d_high": 1, "ck_low": 0, "clock": 0, "low": 0, "high": 1, "late_clock": 1}
INSTANCES = {"latch": (LATCH, {"DP": "d", "CKP": "ck"}), "latch_data_high": (LATCH, {"DP": "d_high", "CKP": "ck_low"}),
             "divider": (DIVIDER, {"CKP": "clock"}), "held_low": (DIVIDER, {"CKP": "low"}),
             "held_high": (DIVIDER, {"CKP": "high"}), "late": (DIVIDER, {"CKP": "late_clock"})}
SETTLE_NS = 0.5
END_NS = 16


def sequential_bench():
    lines = ["`timescale 1ns/1fs", "module bench;", f"  reg {', '.join(START)};"]
    for instance, (cell, drives) in INSTANCES.items():
        lines.append(f"  wire {instance}_QP, {instance}_QN;")
        connections = []
        for port, net in drives.items():
            connections += [f".{port}({net})", f".{port[:-1]}N(~{net})"]
        connections += [f".QP({instance}_QP)", f".QN({instance}_QN)", ".VBNL(1'bz)"]
        lines.append(f"  {cell} {instance} ({', '.join(connections)});")
        for output in ("QP", "QN"):
            net = f"{instance}_{output}"
            lines.append(f"  always @({net}) $display(\"out {instance} {output} %.6f %b\", $realtime, {net});")
    lines += ["  initial begin", *(f"    {net} = 1'b{value};" for net, value in START.items()),
              f"    #{SETTLE_NS:.6f};"]
    lines += [f"    $display(\"start {instance} {output} %b\", {instance}_{output});"
              for instance in INSTANCES for output in ("QP", "QN")]
    now = SETTLE_NS
    for time in sorted({time for time, _, _ in STIMULUS}):
        changes = " ".join(f"{net} = 1'b{value};" for at, net, value in STIMULUS if at == time)
        lines.append(f"    #{time - now:.6f} {changes}")
        now = time
    lines += [f"    #{END_NS - now:.6f} $display(\"done\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


IGNORED = re.compile(r"^(- |\S+:\d+: \$finish called at |\s*$)")
OUTPUT_LINE = re.compile(r"out (\w+) (Q[PN]) (\d+\.\d{6}) ([01xz])")
START_LINE = re.compile(r"start (\w+) (Q[PN]) ([01xz])")


def read_log(log):
    """{(instance, output): start level}, {(instance, output): [(fs, level)] after the settling time}."""
    starts, edges, done = {}, {}, False
    for line in log.splitlines():
        if match := OUTPUT_LINE.fullmatch(line):
            time = round(float(match[3]) * 1e6)
            if time > SETTLE_NS * 1e6:
                edges.setdefault((match[1], match[2]), []).append((time, match[4]))
        elif match := START_LINE.fullmatch(line):
            starts[(match[1], match[2])] = match[3]
        elif line == "done":
            done = True
        elif not IGNORED.match(line):
            pytest.fail(f"unread line {line!r} in the log")
    assert done, "the bench did not finish"
    return starts, edges


@pytest.fixture(scope="module", params=SIMULATORS)
def simulation(request, models, tmp_path_factory):
    simulator = request.param
    folder = tmp_path_factory.mktemp(f"bench_{simulator}")
    (folder / "bench.v").write_text(sequential_bench())
    sources = [folder / "bench.v", *(models / f"{cell}.v" for cell in CELLS)]
    if simulator == "verilator":
        require("verilator")
        build = run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", "bench", "-Mdir",
                     folder / "obj", *sources], folder, "build")
        log = run([folder / "obj" / "Vbench"], folder, "run")
    else:
        require("iverilog")
        require("vvp")
        flags = ["-gspecify"] if simulator == "icarus-specify" else []
        build = run(["iverilog", "-g2012", *flags, "-o", folder / "bench.vvp", *sources], folder, "build")
        log = run(["vvp", "-n", folder / "bench.vvp"], folder, "run")
    warnings = [line for line in build.splitlines()
                if re.search(r"warning", line, re.I) and not TIMING_CHECK_WARNING.match(line)]
    assert warnings == [], warnings
    return read_log(log)


def delays(models, cell):
    return parameters((models / f"{cell}.v").read_text())


def test_latch_is_transparent_holds_and_takes_new_data_on_the_clock(simulation, models):
    starts, edges = simulation
    delay = delays(models, LATCH)
    assert (starts[("latch", "QP")], starts[("latch", "QN")]) == ("0", "1")
    ns = 1000000
    # 2 and 11: CKP rises with new data high; 3, 4 and 8.002: DP moves while CKP is high; 14: CKP rises with
    # new data low. DP's edges at 1, 6, 7, 10 and 13 come while CKP is low, and CKP's rise at 8 finds the
    # state it holds.
    assert edges[("latch", "QP")] == [
        (2 * ns + delay["RISE_CKP_QP"], "1"), (3 * ns + delay["FALL_DP_QP"], "0"), (4 * ns + delay["RISE_DP_QP"], "1"),
        (8002000 + delay["FALL_DP_QP"], "0"), (11 * ns + delay["RISE_CKP_QP"], "1"),
        (14 * ns + delay["FALL_CKP_QP"], "0")]
    assert edges[("latch", "QN")] == [
        (2 * ns + delay["FALL_CKP_QN"], "0"), (3 * ns + delay["RISE_DP_QN"], "1"), (4 * ns + delay["FALL_DP_QN"], "0"),
        (8002000 + delay["RISE_DP_QN"], "1"), (11 * ns + delay["FALL_CKP_QN"], "0"),
        (14 * ns + delay["RISE_CKP_QN"], "1")]
    # the data edge 2 ps after the clock's rise lands before the clock's delay would
    assert 2000 + delay["FALL_DP_QP"] < delay["RISE_CKP_QP"]


def test_latch_takes_data_that_was_high_from_time_zero(simulation, models):
    starts, edges = simulation
    delay = delays(models, LATCH)
    assert (starts[("latch_data_high", "QP")], starts[("latch_data_high", "QN")]) == ("0", "1")
    assert edges[("latch_data_high", "QP")] == [(1000000 + delay["RISE_CKP_QP"], "1")]
    assert edges[("latch_data_high", "QN")] == [(1000000 + delay["FALL_CKP_QN"], "0")]


def test_divider_toggles_on_rising_clock_only(simulation, models):
    starts, edges = simulation
    delay = delays(models, DIVIDER)
    assert (starts[("divider", "QP")], starts[("divider", "QN")]) == ("0", "1")
    rises = [1, 3, 5, 7]
    expected_qp = [(time * 1000000 + delay["RISE_CKP_QP" if number % 2 == 0 else "FALL_CKP_QP"], str(1 - number % 2))
                   for number, time in enumerate(rises)]
    expected_qn = [(time * 1000000 + delay["FALL_CKP_QN" if number % 2 == 0 else "RISE_CKP_QN"], str(number % 2))
                   for number, time in enumerate(rises)]
    assert edges[("divider", "QP")] == expected_qp
    assert edges[("divider", "QN")] == expected_qn


@pytest.mark.parametrize("instance", ["held_low", "held_high"])
def test_divider_without_a_clock_edge_keeps_its_start_state(simulation, instance):
    starts, edges = simulation
    assert (starts[(instance, "QP")], starts[(instance, "QN")]) == ("0", "1")
    assert (instance, "QP") not in edges and (instance, "QN") not in edges


def test_clock_that_starts_high_gives_no_edge_at_time_zero(simulation, models):
    starts, edges = simulation
    delay = delays(models, DIVIDER)
    assert (starts[("late", "QP")], starts[("late", "QN")]) == ("0", "1")
    assert edges[("late", "QP")] == [(3000000 + delay["RISE_CKP_QP"], "1"), (5000000 + delay["FALL_CKP_QP"], "0")]
    assert edges[("late", "QN")] == [(3000000 + delay["FALL_CKP_QN"], "0"), (5000000 + delay["RISE_CKP_QN"], "1")]
