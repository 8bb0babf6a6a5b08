import json
from pathlib import Path

import numpy as np
import pytest

from bislice import characterise, liberty_reader, sequential
from test_bias_hand_calc import CORNERS, load_resistance

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = {"tt": ROOT / "build" / "lib" / "bislice_tt_1p20V_25C.lib",
             "ss": ROOT / "build" / "lib" / "bislice_ss_1p08V_125C.lib"}
RATE_REPORT = ROOT / "build" / "div2_rate" / "report.json"
LATCH, DIVIDER, BUFFER = "bislice_cmllatch_1", "bislice_cmldiv2_1", "bislice_cmlbuf_1"
KPEX = ROOT / "build" / "kpex" / f"{LATCH}.spice"

# Clock to Q against load. A CML output that the tail current pulls down
# through R_L moves at least as fast as a current step of I_T into C, which
# gives VSW / (2 I_T) = R_L / 2 a farad to the crossing, and no faster than
# the small-signal R_L C, which gives ln 2 R_L. The measured slope lies
# between, and a factor of 2 either way falls outside.
SLOPE_BAND = (1.0, 1.25)

# The divider toggles while each latch gets its data through in half an
# input period: f = 1 / (2 t), with t the divider's own clock to Q into the
# buffer's INP that loads it in the div2 bench. Its latches are sized apart
# from bislice_cmllatch_1, and its own arc already carries the master's track
# pair that the slave drives. The bench's rung also asks 70% of VSW of swing,
# which a crossing at half swing does not give, and the clock buffer's edges
# take part of each half period, so the measured rate lies below the hand
# rate: 0.73 of it at tt and 0.62 at ss in the make test run of the divider's
# mend. A factor of 2 falls outside the band.
RATE_BAND = (0.4, 0.95)


def library(corner):
    path = LIBRARIES[corner]
    if not path.is_file():
        pytest.fail(f"no Liberty {path}; run make lib")
    return liberty_reader.read(path)


def clock_to_q(cell, corner):
    timing = [arc for arc in cell.pins["QP"].timing if arc.related_pin == "CKP"]
    assert len(timing) == 1, f"{cell.name} at {corner}: {len(timing)} arcs from CKP to QP"
    return timing[0].tables


def slope_bounds(corner):
    """The hand's least and greatest clock to Q slope against load, in ohms."""
    resistance = load_resistance(CORNERS[corner])
    vdd = CORNERS[corner]["vdd"]
    swing, tail = vdd / 3, (vdd / 3) / resistance
    return swing / (2 * tail), np.log(2) * resistance


def check_slope(slope, corner):
    least, greatest = slope_bounds(corner)
    low, high = SLOPE_BAND
    assert low * least <= slope <= high * greatest, (
        f"clock to Q slope {slope:.0f} ohm at {corner}, hand {least:.0f} (VSW / 2 I_T) to {greatest:.0f} ohm (ln 2 R_L)")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_latch_clock_to_q_against_load_by_hand(corner, table):
    tables = clock_to_q(library(corner).cells[LATCH], corner)[table]
    loads = tables.index_2
    delay = [tables.entry(0, column) * 1e-9 for column in range(len(loads))]
    slope = (delay[-1] - delay[0]) / ((loads[-1] - loads[0]) * 1e-15)
    check_slope(slope, corner)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_slope_off_by_a_factor_of_two_fails(factor):
    least, greatest = slope_bounds("tt")
    with pytest.raises(AssertionError):
        check_slope(factor * greatest, "tt")


def test_slope_just_inside_the_hand_bounds_passes():
    least, greatest = slope_bounds("ss")
    check_slope(least * SLOPE_BAND[0] * 1.001, "ss")
    check_slope(greatest * SLOPE_BAND[1] * 0.999, "ss")


# The divider's highest toggle rate

def interpolated(table, load):
    """The entry at the first slew for a load between the table's loads, in seconds."""
    return float(np.interp(load, table.index_2, [table.entry(0, column) for column in range(len(table.index_2))])) * 1e-9


def hand_rate_ghz(corner):
    cells = library(corner).cells
    load = float(cells[BUFFER].pins["INP"].attributes["capacitance"])
    tables = clock_to_q(cells[DIVIDER], corner)
    slower = max(interpolated(tables[kind], load) for kind in ("cell_rise", "cell_fall"))
    return 1e-9 / (2 * slower)


def measured_rate_ghz(report, corner):
    found = report["corners"][corner]
    if found["highest_ghz"] is None:
        pytest.fail(f"the divider passed no rung at {corner}")
    return found["highest_ghz"]


def check_rate(measured, by_hand, corner):
    ratio = measured / by_hand
    low, high = RATE_BAND
    assert low <= ratio <= high, f"highest toggle rate {measured:g} GHz at {corner}, {ratio:.2f} of the hand's {by_hand:.2f} GHz"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_divider_highest_rate_by_hand(corner):
    if not RATE_REPORT.is_file():
        pytest.fail(f"no rate report {RATE_REPORT}; run make div2-rate")
    report = json.loads(RATE_REPORT.read_text())
    check_rate(measured_rate_ghz(report, corner), hand_rate_ghz(corner), corner)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_rate_off_by_a_factor_of_two_fails(factor):
    with pytest.raises(AssertionError):
        check_rate(factor * 0.59 * 8.0, 8.0, "tt")


def test_rate_report_without_a_passed_rung_fails():
    report = {"corners": {"ss": {"highest_ghz": None}}}
    with pytest.raises(pytest.fail.Exception, match="no rung at ss"):
        measured_rate_ghz(report, "ss")


# One latch point on the klayout-pex netlist

SLEW_NS = 0.04
LOAD_FF = 10.0

# The second extraction finds less wiring than Magic's, as it does on the
# buffer, so its run is a little faster. A factor of 2, or a rise taken for a
# fall, falls outside.
TOLERANCE = 0.10


def test_latch_point_on_a_klayout_pex_netlist(tmp_path):
    if not KPEX.is_file():
        pytest.fail(f"no klayout-pex netlist {KPEX}; run make kpex")
    corner = characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml")[0]
    setup = sequential.read_setup(ROOT / "signoff" / "bislice.toml", LATCH, ROOT / "build" / "extracted",
                                  ROOT / "build" / "lef")
    setup.netlists = (KPEX, *setup.netlists[1:])
    point = sequential.simulate_arcs(setup, corner, SLEW_NS, LOAD_FF, tmp_path)
    cell = library("tt").cells[LATCH]
    missed = []
    for related in ("CKP", "DP"):
        tables = [arc for arc in cell.pins["QP"].timing if arc.related_pin == related][0].tables
        row, column = tables["cell_rise"].index_1.index(SLEW_NS), tables["cell_rise"].index_2.index(LOAD_FF)
        for kind, direction in (("cell_rise", 1), ("cell_fall", 0)):
            stated = tables[kind].entry(row, column) * 1e-9
            second = point.edges[related, "QP", direction].delay
            if abs(second - stated) > TOLERANCE * abs(second):
                missed.append(f"{related} to QP {kind}: Liberty {stated * 1e12:.2f} ps, "
                              f"klayout-pex netlist {second * 1e12:.2f} ps")
    assert not missed, "; ".join(missed)
