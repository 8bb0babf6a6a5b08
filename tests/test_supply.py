import argparse
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bislice import characterise, circuits, crosscheck, datasheet, supply, waveforms
from bislice.supply import Current, DelayPair, Devices, HandCurrent, SupplyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supply"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"
CORNERS = {corner.name: corner for corner in characterise.read_corners(LIMITS)}
HBT = crosscheck.read_hbt(LIMITS)
TT = CORNERS["tt"]
EXTRACTED = ROOT / "build" / "extracted"
LANE_NETLISTS = (EXTRACTED / "bislice_lane3.spice",)


def lane_netlists():
    missing = [path for path in LANE_NETLISTS if not path.is_file()]
    assert not missing, f"no lane netlist at {', '.join(str(path.relative_to(ROOT)) for path in missing)}; run make extract"
    return list(LANE_NETLISTS)


# Held current against the hand calculation

def test_held_current_at_tt_agrees_with_the_hand_calculation(tmp_path):
    hand = supply.hand_current(TT, supply.measure_devices(TT, tmp_path / "devices"))

    # The plan's I_T at tt is 270 uA, for the 15 tails of a lane
    assert len(supply.tail_stages()) == 15
    assert hand.tails / 15 == pytest.approx(270e-6, rel=0.02)
    for netlist in lane_netlists():
        held = supply.held_currents(netlist, TT, HBT["tt"], tmp_path / netlist.parent.name)
        print(f"{netlist.relative_to(ROOT)}: {held}, by hand {hand.total * 1e3:.4g} mA")
        supply.check_held(held, hand, str(netlist))
        assert set(held) == set(supply.HELD_STATES)


def fixed(total):
    return HandCurrent(tails=total, replicas=0.0, divider=0.0, reference=0.0, otas=0.0, cmos_ends=0.0)


@pytest.mark.parametrize("held_ma", [4.39, 3.61])
def test_a_held_current_just_inside_the_band_passes(held_ma):
    supply.check_held({"every D low": held_ma, "every D high": 4.0}, fixed(4e-3), "case")


@pytest.mark.parametrize("held_ma", [4.41, 3.59, 8.0, 2.0])
def test_a_held_current_just_past_the_band_or_twice_off_fails(held_ma):
    for held in ({"every D low": held_ma, "every D high": 4.0}, {"every D low": 4.0, "every D high": held_ma}):
        with pytest.raises(SupplyError, match="by hand"):
            supply.check_held(held, fixed(4e-3), "case")


def test_the_hand_calculation_counts_the_lane_and_bias_slice_from_their_descriptions():
    hand = supply.hand_current(TT, Devices(load_ohm=1000.0, unit_ohm=1000.0, reference_a=1e-5))
    vsw = TT.vdd / 3
    assert hand.tails == pytest.approx(15 * vsw / 1000)
    assert hand.replicas == pytest.approx(2 * vsw / 2000)
    assert hand.divider == pytest.approx(TT.vdd / 21000)
    assert hand.otas == pytest.approx(8e-5)
    assert hand.total == pytest.approx(hand.tails + hand.replicas + hand.divider + 1e-5 + 8e-5)

    # A lane with its last bit left out has a third fewer tails
    short = circuits.Circuit("short", circuits.LANE3.ports, circuits.LANE3.directions, circuits.LANE3.devices[:-5])
    assert supply.hand_current(TT, Devices(1000.0, 1000.0, 1e-5), short).tails == pytest.approx(10 * vsw / 1000)


def test_the_bench_log_gives_both_states():
    held = supply.held_values((CASES / "held.log").read_text(), "case")
    assert held == {"every D low": 4.33861, "every D high": 4.44799}


@pytest.mark.parametrize("log, message", [("held_once.log", "printed 1 times"),
                                          ("held_garbled.log", "not a number"),
                                          ("held_error.log", "ngspice reported")])
def test_a_short_garbled_or_failed_bench_log_fails(log, message):
    with pytest.raises(SupplyError, match=message):
        supply.held_values((CASES / log).read_text(), "case")


def test_a_missing_lane_netlist_fails(tmp_path):
    with pytest.raises(SupplyError, match="no netlist"):
        supply.held_currents(tmp_path / "bislice_lane3.spice", TT, HBT["tt"], tmp_path / "run")


# Patterns and decks

def test_each_bit_carries_prbs5_at_its_own_phase():
    patterns = [supply.sequence(bit)[:supply.PERIOD] for bit in range(supply.BITS)]
    assert all(sum(pattern) == 16 for pattern in patterns)
    assert all(supply.transitions(bit) == 16 for bit in range(supply.BITS))
    assert len({tuple(pattern) for pattern in patterns}) == supply.BITS
    after = supply.sequence(0)[supply.PERIOD:]
    assert after and after == patterns[0][:len(after)]


def test_the_slices_run_puts_each_part_on_its_own_supply():
    deck = supply.data_deck(supply.SLICES_RUN, TT, LANE_NETLISTS[0], EXTRACTED)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}
    assert lines["xbit0_convert_in"][-1] == "bislice_cmos2cml_1" and "convert_in_vdd" in lines["xbit0_convert_in"]
    assert lines["xbit2_convert_out"][-1] == "bislice_cml2cmos_1" and "convert_out_vdd" in lines["xbit2_convert_out"]
    assert "core_vdd" in lines["xbit1_buffer_2"] and "core_vdd" in lines["xbias"]
    assert "d1" in lines["xbit1_convert_in"] and "q1" in lines["xbit1_convert_out"]
    assert {"vcore", "vconvert_in", "vconvert_out", "vdrive"} <= {line.split()[0] for line in deck.splitlines()}
    assert not [line for line in deck.splitlines() if line.startswith("xbit") and "m=" in line]


def test_the_kit_chain_has_five_buffers_a_bit_into_the_lane_load():
    deck = supply.data_deck(supply.KIT_RUN, TT, LANE_NETLISTS[0], EXTRACTED).splitlines()
    chain = [line for line in deck if line.startswith("xchain")]
    assert len(chain) == 15 and all("chain_vdd" in line for line in chain)
    assert [line for line in deck if line.startswith("cload")] == [f"cload{bit} q{bit} 0 10f" for bit in range(3)]


# Figures of a run

def window_time(points=400):
    return np.linspace(supply.WINDOW[0], supply.WINDOW[1], points)


def test_mean_peak_to_peak_and_share():
    time = window_time()
    current = Current(time, 1e-3 + 0.5e-3 * np.sin(2 * np.pi * (time - time[0]) / (time[-1] - time[0])))
    assert current.mean == pytest.approx(1e-3, rel=1e-6)
    assert current.peak_to_peak == pytest.approx(1e-3, rel=1e-3)
    assert current.share == pytest.approx(1.0, rel=1e-3)


def test_currents_of_two_runs_are_not_added():
    with pytest.raises(SupplyError, match="different runs"):
        Current(window_time(400), np.ones(400)) + Current(window_time(401), np.ones(401))


def step_current(mean, peak):
    time = window_time()
    value = np.full(time.size, mean)
    value[10] += peak / 2
    value[20] -= peak / 2
    return Current(time, value)


@pytest.mark.parametrize("mean, peak", [(1.019e-3, 1.14e-4), (0.981e-3, 0.86e-4)])
def test_parts_just_inside_both_bands_agree_with_the_lane(mean, peak):
    supply.check_split(step_current(1e-3, 1e-4), step_current(mean, peak), "case")


@pytest.mark.parametrize("mean, peak, message", [(1.021e-3, 1e-4, "mean"), (0.979e-3, 1e-4, "mean"),
                                                 (1e-3, 1.16e-4, "peak to peak"), (1e-3, 0.84e-4, "peak to peak")])
def test_parts_just_past_a_band_fail(mean, peak, message):
    with pytest.raises(SupplyError, match=message):
        supply.check_split(step_current(1e-3, 1e-4), step_current(mean, peak), "case")


def outcomes(lane_peak, chain_peak):
    return {(supply.LANE_RUN, "tt"): supply.Outcome(supply.LANE_RUN, "tt", {"lane": step_current(4e-3, lane_peak)}, 0, None),
            (supply.KIT_RUN, "tt"): supply.Outcome(supply.KIT_RUN, "tt", {"chain": step_current(1e-4, chain_peak)}, 0, None)}


def test_the_quieter_of_lane_and_kit_chain_is_found_either_way():
    assert supply.quieter(outcomes(2e-3, 5e-4), "tt") == ("kit chain", "lane", pytest.approx(4.0))
    assert supply.quieter(outcomes(5e-4, 2e-3), "tt") == ("lane", "kit chain", pytest.approx(4.0))


def data_waves(path, stuck=(), offset=0.0):
    """Waves of a run whose D and Q carry their patterns, Q a bit later, with Q of the bits in stuck held low."""
    bit_time = supply.BIT_TIME
    time = np.arange(0, supply.STOP, bit_time / 40)
    columns = {"i(vlane)": -4e-3 * np.ones(time.size)}
    for bit in range(supply.BITS):
        levels = np.array(supply.sequence(bit), dtype=float)
        for side, delay in (("d", 0.1 * bit_time), ("q", bit_time + offset)):
            index = np.clip(np.floor((time - delay) / bit_time).astype(int), 0, len(levels) - 1)
            value = TT.vdd * levels[index]
            columns[f"v({side}{bit})"] = np.zeros(time.size) if side == "q" and bit in stuck else value
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.12e}" for value in (moment, *(column[row] for column in columns.values())))
              for row, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return waveforms.read(path)


def test_a_run_whose_outputs_carry_the_data_is_read(tmp_path):
    waves = data_waves(tmp_path / "waves.txt")
    supply.check_data(waves, TT, "case")
    assert supply.currents(waves, supply.LANE_RUN, "case")["lane"].mean == pytest.approx(4e-3)


def test_an_edge_at_the_window_start_is_counted_once(tmp_path):
    # Q's edges fall a sample after bit boundaries, one of them at the window's start
    supply.check_data(data_waves(tmp_path / "waves.txt", offset=supply.BIT_TIME / 80), TT, "case")


def test_a_stuck_output_fails(tmp_path):
    with pytest.raises(SupplyError, match="q1 crosses VDD / 2 0 times"):
        supply.check_data(data_waves(tmp_path / "waves.txt", stuck=(1,)), TT, "case")


def test_a_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(SupplyError, match="no such file"):
        supply.read_run(tmp_path, supply.LANE_RUN, TT, "case")
    data_waves(tmp_path / "waves.txt")
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nan?", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SupplyError, match="line 101 is not a row of numbers"):
        supply.read_run(tmp_path, supply.LANE_RUN, TT, "case")


def test_a_run_cut_short_fails(tmp_path):
    data_waves(tmp_path / "waves.txt")
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(SupplyError, match="cut short"):
        supply.read_run(tmp_path, supply.LANE_RUN, TT, "case")


# Delay by slices

SYNTHETIC = CASES / "slices.lib"


def synthetic(tmp_path, *changes):
    """The synthetic library with each (old, new) change made in turn."""
    text = SYNTHETIC.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "slices.lib"
    path.write_text(text)
    return supply.read_library(path)


def swapped(rise, fall):
    return (rise, "swapped"), (fall, rise), ("swapped", fall)


def test_the_slice_sum_follows_each_edge_slew_and_load():
    library = supply.read_library(SYNTHETIC)
    for load in (5.0, 20.0):
        assert supply.slice_delay(library, True, 0.04, load) == pytest.approx(0.245)
        assert supply.slice_delay(library, False, 0.04, load) == pytest.approx(0.345)
    pairs = supply.delay_pairs(library)
    assert len(pairs) == 3 * 2 * 4
    supply.check_delays(pairs, "case")


def test_a_lane_with_rise_and_fall_swapped_fails(tmp_path):
    library = synthetic(tmp_path, *swapped('"0.25, 0.25", "0.25, 0.25"', '"0.34, 0.34", "0.34, 0.34"'))
    with pytest.raises(SupplyError, match="rising.*falling"):
        supply.check_delays(supply.delay_pairs(library), "case")


def test_a_slice_with_rise_and_fall_swapped_fails(tmp_path):
    library = synthetic(tmp_path, *swapped('("0.11, 0.11", "0.3, 0.3")', '("0.21, 0.21", "0.4, 0.4")'))
    with pytest.raises(SupplyError, match="rising.*falling"):
        supply.check_delays(supply.delay_pairs(library), "case")


def test_a_lane_twice_as_slow_fails(tmp_path):
    library = synthetic(tmp_path, ('"0.34, 0.34", "0.34, 0.34"', '"0.69, 0.69", "0.69, 0.69"'))
    with pytest.raises(SupplyError, match="falling"):
        supply.check_delays(supply.delay_pairs(library), "case")


def pair(ratio):
    return DelayPair(0, True, 0.04, 5.0, 0.2 * ratio, 0.2)


@pytest.mark.parametrize("ratio", [1.149, 0.851])
def test_a_lane_delay_just_inside_the_band_passes(ratio):
    supply.check_delays([pair(1.0), pair(ratio)], "case")


@pytest.mark.parametrize("ratio", [1.151, 0.849])
def test_a_lane_delay_just_past_the_band_fails_wherever_it_stands(ratio):
    for pairs in ([pair(1.0), pair(ratio)], [pair(ratio), pair(1.0)]):
        with pytest.raises(SupplyError, match="more than 15%"):
            supply.check_delays(pairs, "case")


def test_no_delay_to_compare_fails():
    with pytest.raises(SupplyError, match="no delay"):
        supply.check_delays([], "case")


def test_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(SupplyError, match="no such file"):
        supply.read_library(tmp_path / "none.lib")
    path = tmp_path / "garbled.lib"
    path.write_text(SYNTHETIC.read_text().replace('values ("0.25, 0.25"', 'values ("0.25, x"', 1))
    with pytest.raises(SupplyError, match="not a number"):
        supply.read_library(path)


def test_an_arc_off_the_slices_tables_fails():
    with pytest.raises(SupplyError, match="off the table"):
        supply.slice_delay(supply.read_library(SYNTHETIC), True, 0.5, 5.0)


def test_a_lane_without_its_arc_fails(tmp_path):
    library = synthetic(tmp_path, ('related_pin : "D[1]"', 'related_pin : "D[0]"'))
    with pytest.raises(SupplyError, match="0 arcs from D\\[1\\] to Q\\[1\\]"):
        supply.delay_pairs(library)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_characterised_lane_agrees_with_its_slices(corner):
    path = CORNERS[corner].lib
    library = supply.read_library(path)
    assert supply.LANE in library.cells, f"{path} has no {supply.LANE}; the characterisation of the lane must write it"
    pairs = supply.delay_pairs(library)
    for found in pairs:
        print(f"bit {found.bit} {'rise' if found.rising else 'fall'} {found.slew_ns:g} ns {found.load_ff:g} fF: "
              f"{found.lane * 1e3:.1f} ps, slices {found.slices * 1e3:.1f} ps")
    supply.check_delays(pairs, str(path))


# Lane datasheet

def lane_outcomes():
    """Outcomes of every run at both corners, the converters and kit chain spiking on a flat core."""
    found = {}
    for corner in CORNERS:
        found[supply.LANE_RUN, corner] = supply.Outcome(supply.LANE_RUN, corner, {"lane": step_current(4.55e-3, 1.7e-3)}, 30.0, None)
        parts = {"core": step_current(2.85e-3, 0.45e-3), "convert_in": step_current(0.9e-3, 1.6e-3),
                 "convert_out": step_current(0.8e-3, 1.2e-3)}
        found[supply.SLICES_RUN, corner] = supply.Outcome(supply.SLICES_RUN, corner, parts, 30.0, None)
        found[supply.KIT_RUN, corner] = supply.Outcome(supply.KIT_RUN, corner, {"chain": step_current(0.14e-3, 0.6e-3)}, 10.0, None)
    return found


def lane_sheet(values=CASES / "values.csv"):
    corners = list(CORNERS.values())
    rows = datasheet.read_rows(LIMITS, corners)
    found = datasheet.measured_rows(rows, datasheet.read_values(values), datasheet.LANE, values, names=datasheet.LANE_ROWS)
    held = {"tt": [4.33861, 4.44799], "ss": [3.42718, 3.54786]}
    hand = {name: HandCurrent(4.04e-3, 2.7e-4, 3.8e-5, 1.4e-5, 1.1e-4, 0.0) for name in CORNERS}
    pairs = supply.delay_pairs(supply.read_library(SYNTHETIC))
    report = {"version": "1.6c", "verdict": "OPEN", "spec": "open"}
    return datasheet.LaneSheet(corners, found, held, hand, lane_outcomes(), {name: pairs for name in CORNERS}, report,
                               (88.8, 22.68), values, LANE_NETLISTS[0], EXTRACTED)


def test_the_lane_sheet_gives_rows_supply_current_and_delays():
    text = lane_sheet().text()
    for section in ("Design", "Specification rows", "Held supply current by hand", "Supply current under data",
                    "Delay", "Runs", "What was not run"):
        assert f"\n{section}\n{'-' * len(section)}\n" in text
    assert "D[2]" in text and "Q[2]" in text and "``lane_rate_ss``" in text
    flat = " ".join(text.split())
    assert "At tt the kit chain is quieter, and the lane's peak to peak of 1700 uA is 2.833 times the kit chain's" in flat
    assert "D to Q delay at a D slew of 0.04 ns into 5 fF" in text
    assert "     - 250 ps\n     - 245 ps" in text and "     - 340 ps\n     - 345 ps" in text
    assert "bislice_lane3_supply.png" in text


def lane_args(tmp_path, values=CASES / "values.csv"):
    netlist = tmp_path / "bislice_lane3.spice"
    netlist.write_text(".subckt bislice_lane3 D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS\n.ends\n")
    return argparse.Namespace(values=values, lane_netlist=netlist)


def synthetic_corners(library):
    return [replace(corner, lib=library) for corner in CORNERS.values()]


def test_the_lane_inputs_are_read_and_checked(tmp_path):
    corners = synthetic_corners(SYNTHETIC)
    rows = datasheet.read_rows(LIMITS, corners)
    found, held, delays = datasheet.lane_inputs(lane_args(tmp_path), corners, rows,
                                                datasheet.read_values(CASES / "values.csv"))
    assert held == {"tt": [4.33861, 4.44799], "ss": [3.42718, 3.54786]}
    assert {item.row.name for item in found} == set(datasheet.LANE_ROWS)
    assert len(delays["ss"]) == 24


@pytest.mark.parametrize("values, message", [("values_one_state.csv", "1 values of data_lane_supply_current at ss"),
                                             ("values_missing_row.csv", "no value of row lane_rate_ss")])
def test_lane_inputs_without_both_states_or_a_row_fail(tmp_path, values, message):
    corners = synthetic_corners(SYNTHETIC)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.lane_inputs(lane_args(tmp_path, CASES / values), corners, datasheet.read_rows(LIMITS, corners),
                              datasheet.read_values(CASES / values))


def test_lane_inputs_with_a_lane_of_swapped_edges_fail(tmp_path):
    synthetic(tmp_path, *swapped('"0.25, 0.25", "0.25, 0.25"', '"0.34, 0.34", "0.34, 0.34"'))
    corners = synthetic_corners(tmp_path / "slices.lib")
    with pytest.raises(datasheet.DatasheetError, match="more than 15%"):
        datasheet.lane_inputs(lane_args(tmp_path), corners, datasheet.read_rows(LIMITS, corners),
                              datasheet.read_values(CASES / "values.csv"))


def test_lane_inputs_without_the_lane_netlist_fail(tmp_path):
    corners = synthetic_corners(SYNTHETIC)
    args = lane_args(tmp_path)
    args.lane_netlist.unlink()
    with pytest.raises(datasheet.DatasheetError, match="no lane netlist"):
        datasheet.lane_inputs(args, corners, datasheet.read_rows(LIMITS, corners),
                              datasheet.read_values(CASES / "values.csv"))
