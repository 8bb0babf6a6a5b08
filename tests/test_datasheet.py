import hashlib
import shutil
from pathlib import Path

import numpy as np
import pytest

from bislice import characterise, datasheet, ladder
from bislice.datasheet import DatasheetError, Measured, Row, Value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

CORNERS = characterise.read_corners(LIMITS)
TT = next(corner for corner in CORNERS if corner.name == "tt")
ROWS = datasheet.read_rows(LIMITS, CORNERS)
GAIN = next(row for row in ROWS if row.name == "cmlbuf_gain")
DELAY = next(row for row in ROWS if row.name == "cmlbuf_delay")
SWING = next(row for row in ROWS if row.name == "cmlbuf_swing")

BIT_TIME = 1e-9 / 5
SWING_TT = TT.vdd / 3
BOUND = datasheet.EYE_SHARE * SWING_TT


def values(name="values.csv"):
    return datasheet.read_values(CASES / name)


# Specification rows

def test_missing_values_fail():
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.read_values(CASES / "no_such_values.csv")


def test_missing_row_fails():
    with pytest.raises(DatasheetError, match=r"no value of row cmlbuf_delay at ss.*make signoff"):
        datasheet.measured_rows(ROWS, values("missing_row.csv"), "bislice_cmlbuf_1", "missing_row.csv")


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match=r"line 8: value '-1.62.298' of row cmlbuf_common_mode is not a number"):
        values("garbled.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value,unit\ncmlbuf_gain,tt,1.7,V/V\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text() + "cmlbuf_gain,tt,1.7\n")
    with pytest.raises(DatasheetError, match="3 fields"):
        datasheet.read_values(path)


def test_wrong_unit_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace("28.1949,ps", "28.1949,ns"))
    with pytest.raises(DatasheetError, match="cmlbuf_delay at tt is given in ns"):
        datasheet.measured_rows(ROWS, datasheet.read_values(path), "bislice_cmlbuf_1", path)


def test_value_at_a_corner_not_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text() + "cmlbuf_gain,ff,1.9,V/V,layout\n")
    with pytest.raises(DatasheetError, match="cmlbuf_gain has values at ff"):
        datasheet.measured_rows(ROWS, datasheet.read_values(path), "bislice_cmlbuf_1", path)


@pytest.mark.parametrize("row, better, worse", [(GAIN, 1.6, 1.55), (DELAY, 30.0, 33.0), (SWING, 100.5, 103.0),
                                                (SWING, 100.0, 97.0)])
def test_worst_of_two_in_either_order(row, better, worse):
    pair = [Value(better, row.unit, "layout"), Value(worse, row.unit, "layout")]
    assert datasheet.worst(row, pair).value == worse
    assert datasheet.worst(row, pair[::-1]).value == worse


def test_worst_of_the_printed_pair_is_taken():
    # At tt the greater value lies nearer 105, at ss the smaller nearer 95
    found = datasheet.measured_rows(ROWS, values(), "bislice_cmlbuf_1", "values.csv")
    swing = {item.corner: item.value for item in found if item.row.name == "cmlbuf_swing"}
    assert swing == {"tt": 100.401, "ss": 97.4461}


@pytest.mark.parametrize("row, inside, outside", [(GAIN, 1.5, 1.4999), (DELAY, 35.0, 35.001), (SWING, 105.0, 105.001),
                                                  (SWING, 95.0, 94.999)])
def test_value_just_past_a_limit_is_missed(row, inside, outside):
    assert not Measured(row, "ss", inside).missed
    missed = Measured(row, "ss", outside)
    assert missed.missed
    text = "\n".join(datasheet.missed_section([Measured(row, "tt", inside), missed]))
    assert f"``{row.name}`` at ss: {datasheet.number(outside)} {row.unit}" in text
    assert "at tt" not in text


def test_gain_at_ss_is_listed_as_missed():
    found = datasheet.measured_rows(ROWS, values(), "bislice_cmlbuf_1", "values.csv")
    missed = [datasheet.missed_text(item) for item in found if item.missed]
    assert missed == ["``cmlbuf_gain`` at ss: 1.447 V/V against at least 1.5 V/V"]


def test_report_without_spec_check_fails():
    assert datasheet.read_report(CASES / "report.json")["spec"] == "fail"
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.read_report(CASES / "report_without_spec.json")


def test_command_writes_nothing_without_values(tmp_path):
    out = tmp_path / "datasheet"
    code = datasheet.main(["--out", str(out), "--values", str(tmp_path / "values.csv"),
                           "--report", str(CASES / "report.json"), "bislice_cmlbuf_1", "bislice_bias"])
    assert code == 1
    assert not out.exists()


def test_missing_bias_waves_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no waveforms of the bias bench at tt"):
        datasheet.read_bias_waves(str(tmp_path / "{corner}" / "bias_waves.txt"), CORNERS, 2e-6)


# Liberty

def test_liberty_figures_take_the_slower_output_of_each_edge():
    figures = datasheet.liberty_figures(CASES / "buffer_tt.lib", TT)
    assert (figures.slew_ns, figures.load_ff) == pytest.approx((0.04, 15.0))
    assert figures.delays["rise"] == pytest.approx(19.0e-12)
    assert figures.delays["fall"] == pytest.approx(21.0e-12)
    assert figures.static_current == pytest.approx(324000e-9 / 1.2)


def test_liberty_of_another_voltage_fails(tmp_path):
    path = tmp_path / "buffer.lib"
    path.write_text((CASES / "buffer_tt.lib").read_text().replace("nom_voltage : 1.2;", "nom_voltage : 1.08;"))
    with pytest.raises(DatasheetError, match="nom_voltage 1.08 V"):
        datasheet.liberty_figures(path, TT)


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "buffer.lib"
    path.write_text((CASES / "buffer_tt.lib").read_text()[:-40])
    with pytest.raises(DatasheetError, match="truncated"):
        datasheet.liberty_figures(path, TT)


# Rate judge and ladder

def pattern_wave(levels, bit_time=BIT_TIME, latency=0.3e-9, edge=0.1):
    """Flat bits at the given signed levels, moved by latency, with straight edges of edge bits."""
    count = len(levels)
    corners_time, corners_level = [0.0], [levels[0]]
    for index in range(1, count):
        boundary = index * bit_time + latency
        corners_time += [boundary - edge * bit_time / 2, boundary + edge * bit_time / 2]
        corners_level += [levels[index - 1], levels[index]]
    stop = datasheet.stop_time(bit_time)
    corners_time.append(stop)
    corners_level.append(levels[-1])
    time = np.linspace(0, stop, 20001)
    return time, np.interp(time, corners_time, corners_level)


def signed(level=0.9 * SWING_TT):
    return [level if bit else -level for bit in datasheet.bits()]


def judged_index(bit):
    """A judged bit of the pattern's value: the second copy's first such bit."""
    return len(datasheet.PATTERN) + datasheet.PATTERN.index(str(bit))


def test_clean_pattern_passes():
    eye = datasheet.judge(*pattern_wave(signed()), BIT_TIME, SWING_TT)
    assert eye.passed
    assert eye.margin == pytest.approx(0.9 * SWING_TT - BOUND, abs=1e-6)


@pytest.mark.parametrize("bit", [1, 0])
@pytest.mark.parametrize("share, passed", [(1.001, True), (0.999, False)])
def test_judge_at_the_half_swing_bound(bit, share, passed):
    levels = signed()
    index = judged_index(bit)
    levels[index] = (1 if bit else -1) * BOUND * share
    eye = datasheet.judge(*pattern_wave(levels), BIT_TIME, SWING_TT)
    assert eye.passed is passed
    assert eye.margin == pytest.approx(BOUND * (share - 1), abs=1e-6)


def test_wrong_sign_misses():
    levels = signed()
    levels[judged_index(1)] *= -1
    assert not datasheet.judge(*pattern_wave(levels), BIT_TIME, SWING_TT).passed


def test_inverted_chain_misses():
    levels = [-level for level in signed()]
    assert not datasheet.judge(*pattern_wave(levels), BIT_TIME, SWING_TT).passed


def test_first_copy_is_not_judged():
    levels = signed()
    levels[datasheet.PATTERN.index("1")] = 0.0
    assert datasheet.judge(*pattern_wave(levels), BIT_TIME, SWING_TT).passed


def test_latency_past_the_search_misses():
    time, wave = pattern_wave(signed(), latency=datasheet.LATENCY_SEARCH_NS * 1e-9 + 2 * BIT_TIME)
    assert not datasheet.judge(time, wave, BIT_TIME, SWING_TT).passed


def test_cut_short_waveform_fails():
    time, wave = pattern_wave(signed())
    keep = time < 6e-9
    with pytest.raises(DatasheetError, match="not over the judged bits"):
        datasheet.judge(time[keep], wave[keep], BIT_TIME, SWING_TT)


def eye_ladder(open_up_to, also_passed=()):
    """The judge's climb on synthetic rungs, a clean eye up to a rate and a closed one above it, and the rates run."""
    run = []

    def judged(rate):
        run.append(rate)
        bit_time = 1e-9 / rate
        level = 0.9 * SWING_TT if rate <= open_up_to or rate in also_passed else 0.3 * BOUND
        return datasheet.judge(*pattern_wave(signed(level), bit_time, latency=0.1e-9), bit_time, SWING_TT)

    climb = ladder.climb(datasheet.RUNGS_GBPS, judged)
    return datasheet.maximum_rate({"tt": climb}, "tt"), run


def test_ladder_stops_at_the_first_miss():
    found, run = eye_ladder(8)
    assert found == (8, False)
    assert run == [2, 2.5, 3, 4, 5, 6, 8, 10]
    assert datasheet.rate_text(*found) == "8 Gb/s"


def test_ladder_never_runs_a_rung_above_a_miss():
    found, run = eye_ladder(5, also_passed=(8, 10))
    assert found == (5, False)
    assert run[-1] == 6


def test_ladder_with_the_top_rung_passed():
    found, run = eye_ladder(25)
    assert found == (25, True)
    assert run == list(datasheet.RUNGS_GBPS)
    assert datasheet.rate_text(25, True) == "at least 25 Gb/s"


def test_ladder_with_the_first_rung_missed():
    found, run = eye_ladder(1, also_passed=(2.5,))
    assert found == (None, False)
    assert run == [2]
    assert datasheet.rate_text(None, False) == "below 2 Gb/s"


# Transfer curve and plots

def sweep(gain=1.7):
    inputs = np.linspace(-SWING_TT, SWING_TT, datasheet.SWEEP_POINTS)
    return datasheet.Sweep("tt", inputs, SWING_TT * np.tanh(gain * inputs / SWING_TT))


def test_slope_at_zero():
    assert sweep(1.7).slope == pytest.approx(1.7, rel=1e-3)


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f"{x:.6e} {x:.6e} {y:.6e}" for x, y in zip(sweep().inputs, sweep().outputs))
    path.write_text(" v-sweep vin vout\n" + rows + "\n")
    assert datasheet.read_sweep(path, "tt").inputs.size == datasheet.SWEEP_POINTS
    path.write_text(" v-sweep vin vout\n" + "\n".join(rows.splitlines()[:-10]) + "\n")
    with pytest.raises(DatasheetError, match="151 points"):
        datasheet.read_sweep(path, "tt")


def test_plot_is_small_and_the_same_each_time(tmp_path):
    digests = []
    for name in ("first.png", "second.png"):
        datasheet.plot_transfer({"tt": sweep()}, [TT], tmp_path / name)
        data = (tmp_path / name).read_bytes()
        assert len(data) < 60_000
        digests.append(hashlib.sha256(data).hexdigest())
    assert digests[0] == digests[1]


# One rung on the extracted netlists

def test_one_rung_at_tt_passes_at_2_gbps(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (EXTRACTED / "bislice_cmlbuf_1.spice").is_file(), "no extracted netlists; run make extract"
    rung = datasheet.run_rung(datasheet.Netlists.find(EXTRACTED), TT, 2, tmp_path)
    assert rung.eye.passed
    assert rung.eye.margin > 0.25 * BOUND


def test_schematic_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace("1.70904,V/V,layout", "1.70904,V/V,schematic"))
    with pytest.raises(DatasheetError, match="cmlbuf_gain at tt was run on the schematic netlist"):
        datasheet.measured_rows(ROWS, datasheet.read_values(path), "bislice_cmlbuf_1", path)


def test_garbled_leakage_fails(tmp_path):
    path = tmp_path / "buffer.lib"
    path.write_text((CASES / "buffer_tt.lib").read_text().replace("cell_leakage_power : 324000;",
                                                                 "cell_leakage_power : 324o00;"))
    with pytest.raises(DatasheetError, match="cell_leakage_power of bislice_cmlbuf_1 is not a number"):
        datasheet.liberty_figures(path, TT)


# Cross-checks of the ladder and the transfer sweep

def test_hand_rate_of_the_tt_delay():
    # Four stages of tau = 28.19 ps / 0.69 open the eye by half up to 5.90 Gb/s
    assert datasheet.hand_rate(28.19e-12) == pytest.approx(5.90, abs=0.01)


def test_hand_rate_falls_as_the_delay_grows():
    assert datasheet.hand_rate(56.38e-12) == pytest.approx(datasheet.hand_rate(28.19e-12) / 2, rel=0.01)


@pytest.mark.parametrize("delay", [0.0, -1e-12, float("nan")])
def test_hand_rate_refuses_a_delay_that_is_not_positive(delay):
    with pytest.raises(DatasheetError, match="not positive"):
        datasheet.hand_rate(delay)


def test_rate_ratio_just_inside_and_just_past_each_bound():
    low, high = datasheet.RATE_RATIO
    datasheet.check_rate(low * 1.01 * 5, 5, "tt")
    datasheet.check_rate(high * 0.99 * 5, 5, "tt")
    for ratio in (low * 0.99, high * 1.01):
        with pytest.raises(DatasheetError, match="times the"):
            datasheet.check_rate(ratio * 5, 5, "tt")


def test_rate_a_factor_of_two_off_fails_both_ways():
    datasheet.check_rate(10, 5.9, "tt")
    for measured in (20, 5):
        with pytest.raises(DatasheetError):
            datasheet.check_rate(measured, 5.9, "tt")


def test_rate_of_a_ladder_that_passed_nothing_fails():
    with pytest.raises(DatasheetError, match="passed no rung"):
        datasheet.check_rate(None, 5.9, "ss")


def test_slope_just_inside_and_just_past_the_agreement_both_ways():
    share = datasheet.SLOPE_AGREEMENT
    for slope in (1.709 * (1 + 0.99 * share), 1.709 * (1 - 0.99 * share)):
        datasheet.check_slope(slope, 1.709, "tt")
    for slope in (1.709 * (1 + 1.01 * share), 1.709 * (1 - 1.01 * share)):
        with pytest.raises(DatasheetError, match="differ by more than"):
            datasheet.check_slope(slope, 1.709, "tt")


def test_a_slope_of_the_wrong_sense_fails():
    with pytest.raises(DatasheetError):
        datasheet.check_slope(-1.709, 1.709, "tt")
