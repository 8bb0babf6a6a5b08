import copy
import json
import re
from pathlib import Path

import pytest

from bislice import block_checks
from bislice.block_checks import BlockCheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "bislice_block" / "base"
LANE_LEF = ROOT / "cells" / "bislice_lane3" / "bislice_lane3.lef"
PLACEMENT = ROOT / "flow" / "block" / "macro_placement.tcl"


def pin(name, master_box, origin, layer="Metal2", wires=None):
    box = [master_box[0] + origin[0], master_box[1] + origin[1],
           master_box[2] + origin[0], master_box[3] + origin[1]]
    return {"name": name, "direction": "INPUT", "net": f"net_{name}",
            "shapes": [{"layer": layer, "master_box": list(master_box), "box": box}],
            "wires": wires if wires is not None else [
                {"layer": layer, "box": [box[0] - 2000, box[1] + 60, box[0], box[3] - 60], "via": False}]}


def facts(origin=(42240, 56700), step=480, track_origin=240, pins=None):
    if pins is None:
        pins = [pin("D[0]", (0, 680, 480, 1000), origin),
                pin("Q[0]", (88320, 680, 88800, 1000), origin)]
    return {"dbu_per_micron": 1000,
            "tracks": {"Metal2": {"x": [[track_origin, 360, step]], "y": [[420, 359, 420]]}},
            "macros": [{"name": "u_lane", "master": "bislice_lane3", "origin": list(origin),
                        "orient": "R0", "placement": "LOCKED", "pins": pins}]}


LEF_PINS = {"bislice_lane3": {"D[0]": [("Metal2", 0, 0.68, 0.48, 1.0)],
                              "Q[0]": [("Metal2", 88.32, 0.68, 88.8, 1.0)]}}


# Track step

def test_track_step_on_the_width_grid(template):
    assert block_checks.check_track_step(facts(step=480), template).passed


def test_track_step_of_the_platform_fails(template):
    outcome = block_checks.check_track_step(facts(step=420), template)
    assert not outcome.passed and "0.42" in outcome.text


def test_track_step_one_unit_long_fails(template):
    assert not block_checks.check_track_step(facts(step=481), template).passed


def test_missing_metal2_tracks_cannot_be_judged(template):
    broken = facts()
    del broken["tracks"]["Metal2"]
    with pytest.raises(BlockCheckError, match="no tracks on Metal2"):
        block_checks.check_track_step(broken, template)


def test_two_track_patterns_cannot_be_judged(template):
    broken = facts()
    broken["tracks"]["Metal2"]["x"].append([0, 10, 420])
    with pytest.raises(BlockCheckError, match="2 patterns"):
        block_checks.check_track_step(broken, template)


# Pins on tracks

def test_pins_on_track(template):
    outcome = block_checks.check_pins_on_track(facts(), template, LEF_PINS)
    assert outcome.passed, outcome.text


def test_pin_one_unit_off_its_track_fails(template):
    origin = (42240, 56700)
    moved = facts(pins=[pin("D[0]", (1, 680, 481, 1000), origin),
                        pin("Q[0]", (88320, 680, 88800, 1000), origin)])
    outcome = block_checks.check_pins_on_track(moved, template, LEF_PINS)
    assert not outcome.passed
    assert "u_lane/D[0]" in outcome.text and "Q[0]" not in outcome.text


def test_pin_one_unit_off_after_a_good_one_fails_in_either_order(template):
    origin = (42240, 56700)
    for order in ((0, 1), (1, 0)):
        pins = [pin("D[0]", (0, 680, 480, 1000), origin), pin("Q[0]", (88321, 680, 88801, 1000), origin)]
        outcome = block_checks.check_pins_on_track(facts(pins=[pins[i] for i in order]), template, LEF_PINS)
        assert not outcome.passed and "u_lane/Q[0]" in outcome.text


def test_macro_off_the_width_grid_misses_the_die_tracks(template):
    # Pins on the template's tracks, macro half a pitch off
    outcome = block_checks.check_pins_on_track(facts(origin=(42240 + 240, 56700)), template, LEF_PINS)
    assert not outcome.passed and "off the Metal2 tracks" in outcome.text


def test_pin_off_the_template_track_but_on_a_die_track_fails(template):
    # Die tracks shifted with the macro, so only the template's pin track is missed
    shifted = facts(track_origin=0, pins=[pin("D[0]", (240, 680, 720, 1000), (42240, 56700))])
    outcome = block_checks.check_pins_on_track(shifted, template, {'bislice_lane3': {'D[0]': []}})
    assert not outcome.passed
    assert "template's pin tracks" in outcome.text and "off the Metal2 tracks" not in outcome.text


def test_pin_on_another_layer_fails(template):
    outcome = block_checks.check_pins_on_track(
        facts(pins=[pin("D[0]", (0, 680, 480, 1000), (42240, 56700), layer="Metal3")]), template,
        {"bislice_lane3": {"D[0]": []}})
    assert not outcome.passed and "Metal3" in outcome.text


def test_macro_without_pins_fails(template):
    assert not block_checks.check_pins_on_track(facts(pins=[]), template, LEF_PINS).passed


def test_lef_pin_missing_from_the_dump_fails(template):
    origin = (42240, 56700)
    outcome = block_checks.check_pins_on_track(facts(pins=[pin("D[0]", (0, 680, 480, 1000), origin)]),
                                               template, LEF_PINS)
    assert not outcome.passed and "Q[0] is in the LEF but not in the database dump" in outcome.text


def test_clock_pin_off_its_track_fails(template):
    # A pin of USE CLOCK is judged like any other signal pin
    origin = (42240, 56700)
    clock = pin("D[0]", (120, 680, 600, 1000), origin)
    clock["use"] = "CLOCK"
    outcome = block_checks.check_pins_on_track(
        facts(pins=[clock, pin("Q[0]", (88320, 680, 88800, 1000), origin)]), template, LEF_PINS)
    assert not outcome.passed and "u_lane/D[0]" in outcome.text


# Global route overflow

def congestion(rows, total):
    lines = ["[INFO GRT-0096] Final congestion report:",
             "Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow",
             "-" * 87]
    lines += [f"{layer:<12}{1000:>10}{10:>14}{'1.00%':>17}{value:>14} /  0 / {value:>2}" for layer, value in rows]
    lines += ["-" * 87, f"{'Total':<12}{5000:>10}{50:>14}{'1.00%':>17}{total:>14} /  0 / {total:>2}", ""]
    return "\n".join(lines)


def test_overflow_of_the_built_block_fixture():
    outcome = block_checks.check_route_overflow((CASES / "global_route.txt").read_text())
    assert outcome.passed, outcome.text
    assert "5 layers" in outcome.text


@pytest.mark.parametrize("rows", [
    [("Metal2", 1), ("Metal3", 0), ("Metal4", 0)],
    [("Metal2", 0), ("Metal3", 0), ("Metal4", 1)],
])
def test_overflow_of_one_on_one_layer_fails_in_either_order(rows):
    outcome = block_checks.check_route_overflow(congestion(rows, total=1))
    assert not outcome.passed
    layer = next(name for name, value in rows if value)
    assert f"{layer} 1" in outcome.text


def test_total_overflow_alone_fails():
    assert not block_checks.check_route_overflow(congestion([("Metal2", 0)], total=1)).passed


def test_the_last_congestion_report_counts():
    text = congestion([("Metal2", 3)], total=3) + "\n" + congestion([("Metal2", 0)], total=0)
    assert block_checks.check_route_overflow(text).passed
    text = congestion([("Metal2", 0)], total=0) + "\n" + congestion([("Metal2", 3)], total=3)
    assert not block_checks.check_route_overflow(text).passed


def test_missing_congestion_report_cannot_be_judged():
    with pytest.raises(BlockCheckError, match="no congestion report"):
        block_checks.check_route_overflow("[INFO GRT-0018] Total wirelength: 748 um\n")


def test_garbled_congestion_row_cannot_be_judged():
    text = congestion([("Metal2", 0)], total=0).replace("Metal2", "Metal2 ???", 1)
    with pytest.raises(BlockCheckError, match="cannot read the congestion row"):
        block_checks.check_route_overflow(text)


def test_congestion_report_without_total_cannot_be_judged():
    text = "\n".join(line for line in congestion([("Metal2", 0)], 0).splitlines() if not line.startswith("Total"))
    with pytest.raises(BlockCheckError, match="no total"):
        block_checks.check_route_overflow(text)


# Pin access

ROUTE_TEXT = (CASES / "detailed_route.txt").read_text()


def test_pin_access_passes():
    outcome = block_checks.check_pin_access(facts(), ROUTE_TEXT, LEF_PINS)
    assert outcome.passed, outcome.text


def test_pin_missing_from_the_access_report_fails():
    short = facts()
    del short["macros"][0]["pins"][1]
    outcome = block_checks.check_pin_access(short, ROUTE_TEXT, LEF_PINS)
    assert not outcome.passed and "Q[0] is in the LEF but not in the database dump" in outcome.text


def test_pin_that_no_wire_reaches_fails():
    unreached = facts()
    unreached["macros"][0]["pins"][0]["wires"] = []
    outcome = block_checks.check_pin_access(unreached, ROUTE_TEXT, LEF_PINS)
    assert not outcome.passed and "D[0]: no routed wire" in outcome.text


def test_wire_one_unit_short_of_the_pin_fails():
    gap = facts()
    wire = gap["macros"][0]["pins"][0]["wires"][0]
    wire["box"][2] -= 1
    assert not block_checks.check_pin_access(gap, ROUTE_TEXT, LEF_PINS).passed


def test_wire_on_another_layer_does_not_reach_the_pin():
    other = facts()
    other["macros"][0]["pins"][0]["wires"][0]["layer"] = "Metal3"
    assert not block_checks.check_pin_access(other, ROUTE_TEXT, LEF_PINS).passed


def test_router_without_access_on_a_macro_pin_fails():
    text = ROUTE_TEXT.replace("#macroNoAp             = 0", "#macroNoAp             = 1")
    outcome = block_checks.check_pin_access(facts(), text, LEF_PINS)
    assert not outcome.passed and "no access point on 1 macro pins" in outcome.text


def test_route_log_without_the_access_summary_cannot_be_judged():
    text = "\n".join(line for line in ROUTE_TEXT.splitlines() if "macroNoAp" not in line)
    with pytest.raises(BlockCheckError, match="macroNoAp"):
        block_checks.check_pin_access(facts(), text, LEF_PINS)


def test_macro_without_its_lef_fails():
    outcome = block_checks.check_pin_access(facts(), ROUTE_TEXT, {})
    assert not outcome.passed and "no LEF" in outcome.text


# LEF reading

def test_lef_signal_pins_of_the_lane():
    pins = block_checks.lef_signal_pins(LANE_LEF.read_text(), LANE_LEF)["bislice_lane3"]
    assert sorted(pins) == ["D[0]", "D[1]", "D[2]", "Q[0]", "Q[1]", "Q[2]"]


def test_garbled_lef_rect_cannot_be_read():
    text = LANE_LEF.read_text().replace("RECT 0 0.68 0.48 1 ;", "RECT 0 0.68 zero 1 ;", 1)
    with pytest.raises(BlockCheckError, match="cannot read"):
        block_checks.lef_signal_pins(text)


def test_truncated_lef_cannot_be_read():
    text = LANE_LEF.read_text()
    with pytest.raises(BlockCheckError, match="ends inside"):
        block_checks.lef_signal_pins(text[:text.index("END D[1]")])


# The built block

@pytest.fixture(scope="module")
def built_facts():
    return block_checks.dump_database(RESULTS / "6_final.odb")


def test_pin_centre_from_the_database_equals_the_lef_text(built_facts):
    # The LEF's rectangle and the macro's place from the flow's placement script
    x, y = (float(value) for value in re.search(r"-location \{([\d.]+) ([\d.]+)\}", PLACEMENT.read_text()).groups())
    layer, x0, y0, x1, y1 = block_checks.lef_signal_pins(LANE_LEF.read_text())["bislice_lane3"]["D[1]"][0]
    lef_centre = ((x0 + x1) / 2 + x, (y0 + y1) / 2 + y)

    lane = next(macro for macro in built_facts["macros"] if macro["master"] == "bislice_lane3")
    shape = next(pin for pin in lane["pins"] if pin["name"] == "D[1]")["shapes"][0]
    box = [value / built_facts["dbu_per_micron"] for value in shape["box"]]
    assert shape["layer"] == layer
    assert ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) == pytest.approx(lef_centre, abs=1e-6)


def test_the_built_block_passes_every_check(built_facts, template):
    logs = ROOT / "build" / "block" / "logs" / "ihp-sg13g2" / "bislice_block" / "base"
    lef_pins = block_checks.lef_signal_pins(LANE_LEF.read_text())
    outcomes = block_checks.run_checks(built_facts, template, (logs / "5_1_grt.log").read_text(),
                                       (logs / "5_2_route.log").read_text(), lef_pins)
    assert [outcome.name for outcome in outcomes if not outcome.passed] == [], \
        "\n".join(outcome.line() for outcome in outcomes)


def test_missing_database_cannot_be_read(tmp_path):
    with pytest.raises(BlockCheckError, match="no such database"):
        block_checks.dump_database(tmp_path / "absent.odb")


def test_garbled_database_cannot_be_read(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not a database\n" * 10)
    with pytest.raises(BlockCheckError, match="could not read"):
        block_checks.dump_database(garbled)


def test_garbled_dump_cannot_be_read():
    with pytest.raises(BlockCheckError, match="not JSON"):
        block_checks.load_dump("{\"tracks\": ")
    with pytest.raises(BlockCheckError, match="no macro"):
        block_checks.load_dump(json.dumps({**facts(), "macros": []}))


def test_command_fails_without_its_logs(tmp_path):
    code = block_checks.main(["--results", str(RESULTS), "--logs", str(tmp_path), "--lef", str(LANE_LEF)])
    assert code == 2


def test_command_reports_a_failed_check(tmp_path, capsys):
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "5_1_grt.log").write_text(congestion([("Metal2", 0), ("Metal3", 2)], total=2))
    (logs / "5_2_route.log").write_text(ROUTE_TEXT)
    code = block_checks.main(["--results", str(RESULTS), "--logs", str(logs), "--lef", str(LANE_LEF),
                              "--report", str(tmp_path / "report.txt")])
    assert code == 1
    report = (tmp_path / "report.txt").read_text()
    assert "FAIL  route_overflow" in report and report.rstrip().endswith("FAIL: route_overflow")
