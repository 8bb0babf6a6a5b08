import dataclasses
import os
import tempfile
from pathlib import Path

import pytest

from bislice import block_timing
from bislice.block_timing import BlockTimingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_timing"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIBRARY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
LANE_LIBRARY = ROOT / "lib" / "bislice_ss_1p08V_125C.lib"
NETLIST = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "bislice_block" / "base" / "6_final.v"
RUNS = ROOT / "build" / "block_timing"

LANE_INPUT = "u_lane/D[1]"
LANE_OUTPUT = "u_lane/Q[1]"
PERIOD = 2.0
CLOCK_SLEW = 0.1
UNCERTAINTY = 0.1

# OpenSTA and the hand sum read the same tables the same way, so they agree
# to the report's six digits, a femtosecond. The tolerance is 1 ps, a tenth
# of what the lane's rise and fall delays differ at one slew and load.
TOLERANCE = 0.001


# the routed block

@pytest.fixture(scope="module")
def libraries():
    return block_timing.read_libraries([KIT_LIBRARY, LANE_LIBRARY])


@pytest.fixture(scope="module")
def block(libraries):
    netlist = block_timing.read_netlist(NETLIST, libraries)
    pins = block_timing.trace_path(netlist, libraries, LANE_INPUT, LANE_OUTPUT)
    script = block_timing.sta_script(NETLIST, [KIT_LIBRARY, LANE_LIBRARY], "bislice_block", pins,
                                     LANE_INPUT, LANE_OUTPUT, PERIOD, CLOCK_SLEW, UNCERTAINTY)
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=RUNS) as folder:
        report = block_timing.run_sta(script, folder)
    paths = block_timing.parse_report(report)
    assert len(paths) == 2, f"OpenSTA reported {len(paths)} paths, not one for each data edge"
    return netlist, pins, dict(zip(("rise", "fall"), paths))


def test_the_path_runs_from_launch_through_the_lane_to_capture(block):
    netlist, pins, paths = block
    launch, capture = pins[0].rpartition("/")[0], pins[-1].rpartition("/")[0]
    assert launch.startswith("launch[1]") and capture.startswith("capture[1]")
    assert netlist.instances[launch].cell.startswith("sg13g2_dfrbpq")
    assert netlist.instances[capture].cell.startswith("sg13g2_dfrbpq")
    assert pins[2:4] == [LANE_INPUT, LANE_OUTPUT]
    for edge, path in paths.items():
        assert (path.startpoint, path.endpoint) == (launch, capture)
        assert path.data_rows[pins.index(LANE_OUTPUT)].edge == edge


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_slack_agrees_with_the_hand_sum(block, libraries, edge):
    netlist, pins, paths = block
    hand = block_timing.hand_path(netlist, libraries, pins, edge, PERIOD, CLOCK_SLEW, UNCERTAINTY)
    assert block_timing.compare(hand, paths[edge], TOLERANCE) == []
    assert abs(hand.slack - paths[edge].slack) <= TOLERANCE


def test_a_swapped_edge_or_a_doubled_lane_delay_misses(block, libraries):
    netlist, pins, paths = block
    hand = block_timing.hand_path(netlist, libraries, pins, "rise", PERIOD, CLOCK_SLEW, UNCERTAINTY)
    lane = hand.stage(LANE_OUTPUT)
    library, cell = block_timing.find_cell(libraries, "bislice_lane3")
    arc = block_timing.timing_arc(library, cell, "Q[1]", "D[1]", ("combinational",))
    fall_delay, _ = block_timing.arc_delay(library, arc, "fall", hand.stage(LANE_INPUT).slew, lane.load)
    assert abs(lane.delay - fall_delay) > 5 * TOLERANCE

    swapped_lane = hand.slack + lane.delay - fall_delay
    doubled_lane = hand.slack - lane.delay
    swapped_path = block_timing.hand_path(netlist, libraries, pins, "fall", PERIOD, CLOCK_SLEW, UNCERTAINTY).slack
    for wrong in (swapped_lane, doubled_lane, swapped_path):
        assert abs(wrong - paths["rise"].slack) > TOLERANCE


# hand sum on the fixture cells, against the functions their tables sample

FLOP = {
    "cell_rise": lambda slew, load: 0.20 + 0.50 * slew + 0.010 * load + 0.020 * slew * load,
    "rise_transition": lambda slew, load: 0.05 + 0.10 * slew + 0.004 * load,
    "cell_fall": lambda slew, load: 0.25 + 0.40 * slew + 0.008 * load + 0.010 * slew * load,
    "fall_transition": lambda slew, load: 0.04 + 0.20 * slew + 0.003 * load,
}
INVERTER = {
    "cell_rise": lambda slew, load: 0.03 + 0.30 * slew + 0.002 * load,
    "rise_transition": lambda slew, load: 0.02 + 0.05 * slew + 0.003 * load,
    "cell_fall": lambda slew, load: 0.02 + 0.20 * slew + 0.001 * load + 0.010 * slew * load,
    "fall_transition": lambda slew, load: 0.01 + 0.04 * slew + 0.002 * load,
}
PAIR = {
    "cell_rise": lambda slew, load: 0.30 + 0.40 * slew + 0.003 * load,
    "rise_transition": lambda slew, load: 0.03 + 0.01 * slew + 0.002 * load,
    "cell_fall": lambda slew, load: 0.28 + 0.30 * slew + 0.002 * load,
    "fall_transition": lambda slew, load: 0.02 + 0.01 * slew + 0.001 * load,
}
SETUP = {
    "rise": lambda data, clock: 0.10 + 0.20 * data - 0.10 * clock,
    "fall": lambda data, clock: 0.12 + 0.30 * data - 0.05 * clock + 0.5 * data * clock,
}
# Input capacitances in fF, rise and fall
CAPACITANCE = {"inv/A": (6.2, 5.8), "pair/D[0]": (8.4, 7.6), "flop/D": (3.5, 4.0)}
CHAIN_PINS = ["launch/CLK", "launch/Q", "repair/A", "repair/Y", "u_pair/D[0]", "u_pair/Q[0]", "capture/D"]


@pytest.fixture(scope="module")
def cells():
    return block_timing.read_libraries([CASES / "cells.lib"])


@pytest.fixture(scope="module")
def chain(cells):
    return block_timing.read_netlist(CASES / "chain.v", cells)


def expected_chain(edge, clock_slew):
    other = block_timing.OPPOSITE[edge]
    index = {"rise": 0, "fall": 1}
    delays, slews = [], []
    slew = clock_slew
    for tables, data_edge, load_pin in ((FLOP, edge, "inv/A"), (INVERTER, other, "pair/D[0]"),
                                        (PAIR, other, "flop/D")):
        load = CAPACITANCE[load_pin][index[data_edge]]
        delays.append(tables[f"cell_{data_edge}"](slew, load))
        slew = tables[f"{data_edge}_transition"](slew, load)
        slews.append(slew)
    return delays, slews, SETUP[other](slew, clock_slew)


def test_the_chain_is_traced_through_the_inverter(chain, cells):
    assert block_timing.trace_path(chain, cells, "u_pair/D[0]", "u_pair/Q[0]") == CHAIN_PINS
    assert chain.net("u_pair/D[1]") == "spare"
    assert chain.net("u_pair/Q[0]") == "pair_q[0]"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_hand_sum_follows_each_arc_and_edge(chain, cells, edge):
    hand = block_timing.hand_path(chain, cells, CHAIN_PINS, edge, 2.0, 0.12, 0.1)
    delays, slews, setup = expected_chain(edge, 0.12)
    stages = [hand.stage(pin) for pin in ("launch/Q", "repair/Y", "u_pair/Q[0]")]
    assert [stage.delay for stage in stages] == pytest.approx(delays, abs=1e-12)
    assert [stage.slew for stage in stages] == pytest.approx(slews, abs=1e-12)
    assert hand.setup == pytest.approx(setup, abs=1e-12)
    assert hand.slack == pytest.approx(2.0 - 0.1 - setup - sum(delays), abs=1e-12)
    assert stages[0].load == pytest.approx(CAPACITANCE["inv/A"][0 if edge == "rise" else 1] * 1e-3)
    assert [stage.edge for stage in hand.stages[1:]] == [edge, edge] + [block_timing.OPPOSITE[edge]] * 4


def test_rise_and_fall_sums_differ_in_both_orders(chain, cells):
    rise = block_timing.hand_path(chain, cells, CHAIN_PINS, "rise", 2.0, 0.12).slack
    fall = block_timing.hand_path(chain, cells, CHAIN_PINS, "fall", 2.0, 0.12).slack
    assert rise == pytest.approx(2.0 - sum(expected_chain("rise", 0.12)[0]) - expected_chain("rise", 0.12)[2])
    assert fall == pytest.approx(2.0 - sum(expected_chain("fall", 0.12)[0]) - expected_chain("fall", 0.12)[2])
    assert abs(rise - fall) > 0.01


def test_a_path_with_a_gap_or_a_wrong_edge_fails(chain, cells):
    with pytest.raises(BlockTimingError, match="not pins of one instance"):
        block_timing.hand_path(chain, cells, CHAIN_PINS[:3] + CHAIN_PINS[5:], "rise", 2.0, 0.1)
    with pytest.raises(BlockTimingError, match="not on one net"):
        block_timing.hand_path(chain, cells, CHAIN_PINS[:2] + CHAIN_PINS[4:], "rise", 2.0, 0.1)
    with pytest.raises(BlockTimingError, match="neither rise nor fall"):
        block_timing.hand_path(chain, cells, CHAIN_PINS, "up", 2.0, 0.1)
    with pytest.raises(BlockTimingError, match="pairs of pins"):
        block_timing.hand_path(chain, cells, CHAIN_PINS[:-1], "rise", 2.0, 0.1)


# table look-up

def test_interpolation_inside_and_past_each_edge():
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0]
    values = [[1.0, 3.0], [2.0, 6.0], [8.0, 10.0]]
    interpolate = block_timing.interpolate
    assert interpolate(index_1, index_2, values, 1.5, 15.0) == pytest.approx(3.0)
    assert interpolate(index_1, index_2, values, 3.0, 10.0) == pytest.approx(5.0)
    assert interpolate(index_1, index_2, values, 0.0, 10.0) == pytest.approx(0.0)
    assert interpolate(index_1, index_2, values, 6.0, 10.0) == pytest.approx(14.0)
    assert interpolate(index_1, index_2, values, 1.0, 0.0) == pytest.approx(-1.0)
    assert interpolate(index_1, index_2, values, 1.0, 30.0) == pytest.approx(5.0)
    assert interpolate(index_1, index_2, values, 2.0, 20.0) == pytest.approx(6.0)
    assert interpolate([1.0, 2.0], [], [[4.0, 2.0]], 3.0, 0.0) == pytest.approx(0.0)
    assert interpolate([], [], [[7.0]], 3.0, 5.0) == pytest.approx(7.0)


def test_a_look_up_follows_the_template_variables_and_units(cells):
    library, cell = block_timing.find_cell(cells, "inv")
    arc = block_timing.timing_arc(library, cell, "Y", "A", ("combinational",))
    delay, slew = block_timing.arc_delay(library, arc, "fall", 0.15, 0.012)
    assert delay == pytest.approx(INVERTER["cell_fall"](0.15, 12.0))
    assert slew == pytest.approx(INVERTER["fall_transition"](0.15, 12.0))
    library, cell = block_timing.find_cell(cells, "flop")
    check = block_timing.timing_arc(library, cell, "D", "CLK", ("setup_rising",))
    assert block_timing.setup_time(library, check, "fall", 0.05, 0.3) == pytest.approx(SETUP["fall"](0.05, 0.3))
    assert block_timing.pin_capacitance(library, cell, "CLK", "rise") == pytest.approx(0.002)


def test_a_missing_cell_pin_or_arc_fails(cells):
    with pytest.raises(BlockTimingError, match="none of the libraries"):
        block_timing.find_cell(cells, "nokit_buf")
    library, cell = block_timing.find_cell(cells, "flop")
    with pytest.raises(BlockTimingError, match="no pin"):
        block_timing.pin_capacitance(library, cell, "RESET_B", "rise")
    with pytest.raises(BlockTimingError, match="0 arcs"):
        block_timing.timing_arc(library, cell, "Q", "D", ("combinational",))
    check = block_timing.timing_arc(library, cell, "D", "CLK", ("setup_rising",))
    with pytest.raises(BlockTimingError, match="variable_1"):
        block_timing.lookup(library, check.tables["rise_constraint"], input_net_transition=0.1)


# inputs that are missing or garbled

def test_a_missing_or_truncated_liberty_fails(tmp_path):
    with pytest.raises(BlockTimingError, match="no such Liberty file"):
        block_timing.read_libraries([tmp_path / "nokit.lib"])
    text = (CASES / "cells.lib").read_text()
    (tmp_path / "cut.lib").write_text(text[:len(text) // 2])
    with pytest.raises(BlockTimingError, match="truncated"):
        block_timing.read_libraries([tmp_path / "cut.lib"])


def test_a_missing_netlist_fails(cells, tmp_path):
    with pytest.raises(BlockTimingError, match="no such netlist"):
        block_timing.read_netlist(tmp_path / "6_final.v", cells)


@pytest.mark.parametrize("old, new, message", [
    ("endmodule\n", "", "no endmodule"),
    ("  wire spare;\n", "  wire spare;\n  assign spare = d;\n", "assign is not read"),
    (".D({spare, inverted})", ".D({d, spare, inverted})", "3 nets on bus D"),
    ("inv repair", "flop repair", None),
    ("flop capture", "flop launch", "instance launch given twice"),
    (".A(launched),", ".A(launched)", "expected ',' or '\\)'"),
    ("(.CLK(clk), .D(d)", "(.CLK(clk), .D(d), .CLK(d)", "connected twice"),
])
def test_a_garbled_netlist_fails(cells, tmp_path, old, new, message):
    text = (CASES / "chain.v").read_text()
    assert old in text
    (tmp_path / "chain.v").write_text(text.replace(old, new, 1))
    if message is None:
        netlist = block_timing.read_netlist(tmp_path / "chain.v", cells)
        with pytest.raises(BlockTimingError, match="no pin|not connected|0 arcs"):
            block_timing.hand_path(netlist, cells, CHAIN_PINS, "rise", 2.0, 0.1)
        return
    with pytest.raises(BlockTimingError, match=message):
        block_timing.read_netlist(tmp_path / "chain.v", cells)


def test_a_missing_sta_fails(tmp_path):
    with pytest.raises(BlockTimingError, match="not on PATH"):
        block_timing.run_sta("exit\n", tmp_path, program="nokit_sta")


def test_an_sta_error_fails(tmp_path):
    script = block_timing.sta_script(tmp_path / "6_final.v", [tmp_path / "nokit.lib"], "bislice_block",
                                     CHAIN_PINS, "u_pair/D[0]", "u_pair/Q[0]", PERIOD, CLOCK_SLEW, UNCERTAINTY)
    with pytest.raises(BlockTimingError, match="exited with 1"):
        block_timing.run_sta(script, tmp_path)


def test_a_name_that_cannot_be_quoted_fails(tmp_path):
    with pytest.raises(BlockTimingError, match="cannot be quoted"):
        block_timing.sta_script(tmp_path / "odd}.v", [], "bislice_block", CHAIN_PINS,
                                "u_pair/D[0]", "u_pair/Q[0]", PERIOD, CLOCK_SLEW, UNCERTAINTY)


# report parser

REPORT = (CASES / "report.txt").read_text()


def test_the_captured_report_is_read():
    rise, fall = block_timing.parse_report(REPORT)
    assert (rise.startpoint, rise.endpoint) == ("launch[1]$_DFF_P_", "capture[1]$_DFF_P_")
    assert (rise.arrival, rise.required, rise.setup, rise.uncertainty, rise.slack) == \
        (0.750836, 1.723831, 0.176169, 0.1, 0.972995)
    assert (fall.arrival, fall.setup, fall.slack) == (0.718293, 0.150945, 1.030763)
    assert [row.pin for row in rise.data_rows] == [
        "launch[1]$_DFF_P_/CLK", "launch[1]$_DFF_P_/Q", "u_lane/D[1]", "u_lane/Q[1]", "capture[1]$_DFF_P_/D"]
    assert [row.edge for row in fall.data_rows] == ["rise"] + ["fall"] * 4
    lane = rise.data_rows[3]
    assert (lane.cap, lane.slew, lane.delay, lane.time) == (0.001335, 0.023233, 0.364049, 0.750836)
    assert rise.data_rows[0].cap is None and rise.data_rows[0].slew == 0.1
    assert [row.pin for row in rise.capture_rows][-1] == "capture[1]$_DFF_P_/CLK"


@pytest.mark.parametrize("old, new, message", [
    ("0.364049", "0.36404x", "not a number"),
    ("   0.972995   slack (MET)", "", "without a slack"),
    ("        Cap        Slew       Delay        Time   Description", "", "no column header"),
    ("Endpoint: capture[1]$_DFF_P_ (rising edge-triggered flip-flop clocked by clk)\n", "", "no endpoint"),
    ("  -0.750836   data arrival time", "  -0.750839   data arrival time", "summary that disagrees"),
    ("   0.972995   slack (MET)", "   0.973995   slack (MET)", "not its required time"),
    ("-0.176169    1.723831   library setup time", "             1.723831   library setup time",
     "no library setup time"),
    ("0.750836 ^ capture[1]$_DFF_P_/D", "0.750830 ^ capture[1]$_DFF_P_/D", "not at its arrival"),
    ("  1.723831   data required time\n---", "  1.723831   data required time\n"
     "                                       1.723831   data required time\n---", "not twice each"),
])
def test_a_garbled_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(BlockTimingError, match=message):
        block_timing.parse_report(REPORT.replace(old, new, 1))


def test_a_truncated_or_empty_report_fails():
    with pytest.raises(BlockTimingError, match="without a slack"):
        block_timing.parse_report(REPORT[:REPORT.index("data required time")].rpartition("\n")[0])
    with pytest.raises(BlockTimingError, match="no path"):
        block_timing.parse_report("No paths found.\n")


# comparison

def hand_from_report(path):
    """A hand path with OpenSTA's own figures, which compare must accept."""
    stages = []
    for row in path.data_rows:
        load = row.cap if row.delay else None
        stages.append(block_timing.Stage(row.pin, "", row.edge, row.slew, row.delay, load))
    return block_timing.HandPath(stages, path.setup, path.required + path.setup + path.uncertainty,
                                 path.uncertainty, path.data_rows[0].slew)


def test_compare_accepts_a_difference_just_inside_the_tolerance_in_both_orders():
    path = block_timing.parse_report(REPORT)[0]
    hand = hand_from_report(path)
    assert block_timing.compare(hand, path, TOLERANCE) == []
    for shift in (0.99 * TOLERANCE, -0.99 * TOLERANCE):
        shifted = dataclasses.replace(hand, period=hand.period + shift)
        assert block_timing.compare(shifted, path, TOLERANCE) == []


def test_compare_rejects_a_difference_just_past_the_tolerance_in_both_orders():
    path = block_timing.parse_report(REPORT)[0]
    hand = hand_from_report(path)
    for shift in (1.01 * TOLERANCE, -1.01 * TOLERANCE):
        problems = block_timing.compare(dataclasses.replace(hand, period=hand.period + shift), path, TOLERANCE)
        assert [problem.split(" is ")[0] for problem in problems] == ["required time", "slack"]
        lane = dataclasses.replace(hand.stages[3], delay=hand.stages[3].delay + shift)
        problems = block_timing.compare(dataclasses.replace(hand, stages=hand.stages[:3] + [lane]
                                                            + hand.stages[4:]), path, TOLERANCE)
        assert [problem.split(" is ")[0] for problem in problems] == ["delay at u_lane/Q[1]", "arrival", "slack"]


def test_compare_names_a_different_path_or_edge():
    path = block_timing.parse_report(REPORT)[0]
    hand = hand_from_report(path)
    shorter = dataclasses.replace(hand, stages=hand.stages[:-1])
    assert "OpenSTA's path is" in block_timing.compare(shorter, path, TOLERANCE)[0]
    fallen = dataclasses.replace(hand.stages[3], edge="fall")
    problems = block_timing.compare(dataclasses.replace(hand, stages=hand.stages[:3] + [fallen] + hand.stages[4:]),
                                    path, TOLERANCE)
    assert problems == ["edge at u_lane/Q[1] is rise by OpenSTA, fall by hand"]


def test_compare_holds_loads_to_their_own_tolerance_in_both_orders():
    path = block_timing.parse_report(REPORT)[0]
    hand = hand_from_report(path)
    past = ["load at u_lane/Q[1]"]
    for factor, problems in ((0.99, []), (-0.99, []), (1.01, past), (-1.01, past)):
        lane = dataclasses.replace(hand.stages[3], load=hand.stages[3].load + factor * 2e-6)
        shifted = dataclasses.replace(hand, stages=hand.stages[:3] + [lane] + hand.stages[4:])
        assert [problem.split(" is ")[0] for problem in block_timing.compare(shifted, path, TOLERANCE)] == problems
