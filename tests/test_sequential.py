from pathlib import Path

import numpy as np
import pytest

from bislice import characterise, liberty, library, sequential, waveforms
from bislice.characterise import CharacterisationError

CASES = Path(__file__).parent / "cases" / "sequential"
TT = characterise.Corner("tt", "tt", 1.2, 25, "typ", "typ", Path("tt.lib"))
STEP = (sequential.SETUP_BRACKET_PS[1] - sequential.SETUP_BRACKET_PS[0]) / 2 ** sequential.BISECTION_STEPS


# Bisection

def counted(threshold):
    calls = []

    def works(offset):
        calls.append(offset)
        return offset >= threshold
    return works, calls


LOW, HIGH = sequential.SETUP_BRACKET_PS


@pytest.mark.parametrize("threshold", [LOW + 0.1, -12.3, 0.0, 26.4, HIGH - 0.1])
def test_bisection_ends_one_step_above_the_threshold(threshold):
    works, calls = counted(threshold)
    found = sequential.bisect(works, *sequential.SETUP_BRACKET_PS)
    assert threshold <= found < threshold + STEP
    assert len(calls) == sequential.BISECTION_STEPS + 2


def test_bisection_tells_one_step_inside_from_one_step_outside():
    found = sequential.bisect(lambda offset: offset >= 26.4, *sequential.SETUP_BRACKET_PS)
    inside, outside = found, found - STEP
    assert inside >= 26.4 > outside


def test_bisection_with_more_steps_is_finer():
    coarse = sequential.bisect(lambda offset: offset >= 26.4, LOW, HIGH, steps=4)
    fine = sequential.bisect(lambda offset: offset >= 26.4, LOW, HIGH, steps=12)
    assert 26.4 <= fine < coarse


def test_searches_together_keep_their_own_thresholds_in_either_order():
    thresholds = {"first": 12.3, "second": 80.5}
    for order in (["first", "second"], ["second", "first"]):
        rounds = []

        def works(trials):
            rounds.append(len(trials))
            return [offset >= thresholds[key] for key, offset in trials]
        found = sequential.bisect_together(works, {key: (LOW, HIGH) for key in order})
        for key, threshold in thresholds.items():
            assert threshold <= found[key] < threshold + STEP
        assert rounds == [4] + [2] * sequential.BISECTION_STEPS


def test_known_tops_are_not_simulated_again():
    trials = []

    def works(batch):
        trials.extend(batch)
        return [offset >= 12.3 for _, offset in batch]
    sequential.bisect_together(works, {"first": (LOW, HIGH), "second": (LOW, HIGH)}, known={("first", HIGH): True})
    assert trials.count(("first", HIGH)) == 0 and trials.count(("second", HIGH)) == 1
    assert len(trials) == len(set(trials))


def test_bisection_fails_when_the_top_fails():
    with pytest.raises(CharacterisationError, match=f"fails even at {HIGH:g}"):
        sequential.bisect(lambda offset: offset >= HIGH + 1, LOW, HIGH)


def test_bisection_fails_when_the_bottom_works():
    with pytest.raises(CharacterisationError, match=f"works even at {LOW:g}"):
        sequential.bisect(lambda offset: offset >= LOW - 1, LOW, HIGH)


# Judgement of one constraint run

LATCH_LEVELS = {"DP": ["vdd - vdd / 3", "vdd"], "DN": ["vdd - vdd / 3", "vdd"],
                "CKP": ["vdd * 6 / 7 - vdd / 3", "vdd * 6 / 7"], "CKN": ["vdd * 6 / 7 - vdd / 3", "vdd * 6 / 7"],
                "QP": ["vdd - vdd / 4", "vdd - vdd / 12"], "QN": ["vdd - vdd / 4", "vdd - vdd / 12"]}


def latch_setup():
    spec = sequential.CELLS["bislice_cmllatch_1"]
    return sequential.Setup(spec, LATCH_LEVELS, "", {}, (), 1.0)


def run_waves(data_at_ps, output_at_ps, rising=1, glitch=0.0, final=None):
    """A constraint run: DP moves at data_at_ps, QP crosses its middle at output_at_ps (None: never), in 1 ps steps."""
    time = np.arange(0, 1500) * 1e-12
    low, high = 0.8, 1.2
    data = np.where(time < data_at_ps * 1e-12, low, high) if rising else np.where(time < data_at_ps * 1e-12, high, low)
    start, end = (low, high) if rising else (high, low)
    if output_at_ps is None:
        output = np.full_like(time, start)
        output[700:720] += glitch * (high - low) * (1 if rising else -1)
    else:
        output = np.where(time < output_at_ps * 1e-12, start, end)
    if final is not None:
        output[-100:] = final
    other = low + high - output
    return waveforms.Waves(Path("run.txt"), time, {"v(dp)": data, "v(qp)": output, "v(qn)": other})


def test_setup_within_the_push_out_works():
    check = sequential.Check("setup", 1, 0.01, 0.01)
    works, delays = sequential.judge(run_waves(500, 500 + 1.09 * 30), latch_setup(), TT, check, (30.0, 30.0), "run")
    assert works and delays == pytest.approx((32.7, 32.7), abs=1.1)


def test_setup_just_past_the_push_out_fails():
    check = sequential.Check("setup", 1, 0.01, 0.01)
    works, _ = sequential.judge(run_waves(500, 500 + 1.12 * 30), latch_setup(), TT, check, (30.0, 30.0), "run")
    assert not works


def skewed_waves(true_at_ps, complement_at_ps):
    """A set-up run whose QP rises at true_at_ps and whose QN falls at complement_at_ps."""
    waves = run_waves(500, true_at_ps)
    complement = np.where(waves.time < complement_at_ps * 1e-12, 1.2, 0.8)
    return waveforms.Waves(waves.path, waves.time, dict(waves.columns, **{"v(qn)": complement}))


@pytest.mark.parametrize("true_at, complement_at", [(530, 533.6), (533.6, 530)])
def test_setup_with_one_output_pushed_out_fails_in_either_order(true_at, complement_at):
    check = sequential.Check("setup", 1, 0.01, 0.08)
    works, _ = sequential.judge(skewed_waves(true_at, complement_at), latch_setup(), TT, check, (30.0, 30.0), "run")
    assert not works


def test_setup_with_both_outputs_within_the_push_out_works():
    check = sequential.Check("setup", 1, 0.01, 0.08)
    works, delays = sequential.judge(skewed_waves(532.7, 532.5), latch_setup(), TT, check, (30.0, 30.0), "run")
    assert works and delays == pytest.approx((32.7, 32.5), abs=1.1)


@pytest.mark.parametrize("rising", [1, 0])
def test_setup_that_stores_the_old_value_fails(rising):
    check = sequential.Check("setup", rising, 0.01, 0.01)
    works, _ = sequential.judge(run_waves(500, None, rising), latch_setup(), TT, check, (30.0, 30.0), "run")
    assert not works


@pytest.mark.parametrize("rising", [1, 0])
def test_hold_with_a_small_glitch_works_and_a_large_one_fails(rising):
    check = sequential.Check("hold", rising, 0.01, 0.01)
    inside = sequential.judge(run_waves(500, None, rising, glitch=0.9 * sequential.GLITCH), latch_setup(), TT,
                              check, None, "run")
    outside = sequential.judge(run_waves(500, None, rising, glitch=1.1 * sequential.GLITCH), latch_setup(), TT,
                               check, None, "run")
    assert inside[0] and not outside[0]


def test_hold_that_loses_the_stored_value_fails():
    check = sequential.Check("hold", 1, 0.01, 0.01)
    works, _ = sequential.judge(run_waves(500, 520, rising=1), latch_setup(), TT, check, None, "run")
    assert not works


def test_run_without_an_output_column_fails():
    waves = run_waves(500, 530)
    broken = waveforms.Waves(waves.path, waves.time, {"v(dp)": waves["v(dp)"], "v(qp)": waves["v(qp)"]})
    with pytest.raises(waveforms.WaveformError, match="no column v\\(qn\\)"):
        sequential.judge(broken, latch_setup(), TT, sequential.Check("setup", 1, 0.01, 0.01), (30.0, 30.0), "run")


def test_run_whose_outputs_start_together_fails():
    waves = run_waves(500, 530)
    together = waveforms.Waves(waves.path, waves.time, dict(waves.columns, **{"v(qn)": waves["v(qp)"]}))
    with pytest.raises(CharacterisationError, match="start 0 V apart"):
        sequential.judge(together, latch_setup(), TT, sequential.Check("setup", 1, 0.01, 0.01), (30.0, 30.0), "run")


@pytest.mark.parametrize("text", ["", "time v(dp)\n0 0.8\n", "time v(dp) v(qp) v(qn)\n0 0.8 0.8 garbled\n1e-12 0.8 0.8 1.2\n"])
def test_missing_or_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(path)


def test_no_waves_file_fails(tmp_path):
    with pytest.raises(waveforms.WaveformError, match="no such file"):
        waveforms.read(tmp_path / "waves.txt")


# Decks

def flat(points):
    return [value for point in points for value in point]


def test_constraint_run_times_the_data_from_the_clock_crossing():
    check = sequential.Check("setup", 1, 0.01, 0.08)
    points = sequential.constraint_points(latch_setup(), TT, check, 26.0)
    closing = sequential.closing_time(check)
    clock_half = characterise.ramp_ns(0.08) / 2
    data_half = characterise.ramp_ns(0.01) / 2
    assert flat(points["CKP"]) == pytest.approx(flat([(0, 1.2 * 6 / 7), (closing - clock_half, 1.2 * 6 / 7),
                                                      (closing + clock_half, 1.2 * 6 / 7 - 0.4)]))
    assert flat(points["DP"]) == pytest.approx(flat([(0, 0.8), (closing - 0.026 - data_half, 0.8),
                                                     (closing - 0.026 + data_half, 1.2)]))
    assert points["DN"][-1] == pytest.approx((closing - 0.026 + data_half, 0.8))


def test_hold_run_moves_the_data_after_the_clock():
    check = sequential.Check("hold", 0, 0.01, 0.01)
    points = sequential.constraint_points(latch_setup(), TT, check, 3.0)
    closing = sequential.closing_time(check)
    half = characterise.ramp_ns(0.01) / 2
    assert flat(points["DP"]) == pytest.approx(flat([(0, 1.2), (closing + 0.003 - half, 1.2),
                                                     (closing + 0.003 + half, 0.8)]))
    assert points["DN"][0] == pytest.approx((0, 0.8))


def test_constraint_deck_sets_every_source_before_each_run():
    setup = latch_setup()
    setup.netlists = (CASES / "bislice_cmllatch_1.spice",)
    trials = [(sequential.Check("setup", 1, 0.01, 0.01), 20.0), (sequential.Check("hold", 0, 0.08, 0.01), -5.0)]
    text = sequential.constraint_deck(setup, TT, trials)
    runs = text.split("\n* ")[1:]
    assert len(runs) == 2 and all(run.count("alter @v") == 4 for run in runs)
    assert "wrdata waves0.txt" in runs[0] and "wrdata waves1.txt" in runs[1]


def test_divider_deck_sets_the_start_state():
    spec = sequential.CELLS["bislice_cmldiv2_1"]
    levels = {pin: LATCH_LEVELS[pin] for pin in ("CKP", "CKN", "QP", "QN")}
    setup = sequential.Setup(spec, levels, "", {"QP": "vdd - vdd / 3", "QN": "vdd"},
                             (CASES / "bislice_cmldiv2_1.spice",), 1.0)
    text = sequential.arcs_deck(setup, TT, 0.01, 2.0)
    assert ".ic v(qn)=1.2 v(qp)=0.8" in text


def test_source_with_an_edge_that_goes_nowhere_fails():
    with pytest.raises(CharacterisationError, match="leaves it where it was"):
        sequential.pwl("DP", 0.8, 1.2, 0, [(1.0, 1), (2.0, 1)], 0.01)


# Configuration

def write_config(tmp_path, entry):
    path = tmp_path / "config.toml"
    path.write_text('[library]\ncells = ["bislice_cmldiv2_1", "bislice_cmllatch_1"]\n\n[[cell]]\n' + entry)
    return path


def test_divider_without_a_start_state_is_refused(tmp_path):
    config = write_config(tmp_path, 'name = "bislice_cmldiv2_1"\nlevels = { CKP = [0.6, 1.0], CKN = [0.6, 1.0], '
                                    'QP = [0.9, 1.1], QN = [0.9, 1.1] }\n')
    with pytest.raises(CharacterisationError, match="no start state"):
        sequential.read_setup(config, "bislice_cmldiv2_1", CASES, CASES)


def test_latch_without_clock_levels_is_refused(tmp_path):
    config = write_config(tmp_path, 'name = "bislice_cmllatch_1"\nlevels = { DP = [0.8, 1.2], DN = [0.8, 1.2], '
                                    'QP = [0.9, 1.1], QN = [0.9, 1.1] }\n')
    with pytest.raises(CharacterisationError, match="no levels for CKP, CKN"):
        sequential.read_setup(config, "bislice_cmllatch_1", CASES, CASES)


def test_latch_without_its_netlist_is_refused(tmp_path):
    levels = ", ".join(f'{pin} = [0.8, 1.2]' for pin in ("DP", "DN", "CKP", "CKN", "QP", "QN"))
    config = write_config(tmp_path, f'name = "bislice_cmllatch_1"\nlevels = {{ {levels} }}\n')
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        sequential.read_setup(config, "bislice_cmllatch_1", tmp_path, CASES)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="no description"):
        sequential.read_setup(write_config(tmp_path, 'name = "nokit_latch"\n'), "nokit_latch", CASES, CASES)


# Liberty

def latch_cell():
    table = liberty.Table((0.01, 0.08), (2.0, 40.0), [[0.03, 0.08], [0.04, 0.09]])
    check = liberty.Table((0.01, 0.08), (0.01, 0.08), [[0.026, 0.018], [0.023, 0.07]])
    arc = lambda related, sense, timing_type: liberty.Arc(related, sense, table, table, table, table, table, table,
                                                          timing_type)
    pins = [liberty.Pin("VBNL", "input"),
            liberty.Pin("DP", "input", 9.0, 9.0, 9.0,
                        constraints=(liberty.Constraint("CKP", "setup_falling", check, check),
                                     liberty.Constraint("CKP", "hold_falling", check, check))),
            liberty.Pin("DN", "input", 9.0, 9.0, 9.0),
            liberty.Pin("CKP", "input", 10.0, 10.0, 10.0, clock=True),
            liberty.Pin("CKN", "input", 10.0, 10.0, 10.0),
            liberty.Pin("QP", "output", function="IQ", max_capacitance=40.0,
                        arcs=(arc("CKP", "non_unate", "rising_edge"), arc("DP", "positive_unate", "combinational"))),
            liberty.Pin("QN", "output", function="IQN", max_capacitance=40.0,
                        arcs=(arc("CKP", "non_unate", "rising_edge"), arc("DP", "negative_unate", "combinational")))]
    storage = liberty.Storage("latch", ("IQ", "IQN"), (("enable", "CKP"), ("data_in", "DP")))
    return liberty.Cell("bislice_cmllatch_1", 50.0, pins, {"DP&!DN&CKP&!CKN": 320000.0}, storage)


def test_latch_liberty_states_its_group_clock_and_constraints():
    text = liberty.render("lib", 1.2, 25, [latch_cell()], "test", ["none"], "tt")
    assert 'latch (IQ, IQN) {\n      enable : "CKP";\n      data_in : "DP";' in text
    assert "variable_1 : constrained_pin_transition;" in text and "lu_table_template (constraint_2x2)" in text
    assert text.count("timing_type : setup_falling;") == 1 and text.count("timing_type : hold_falling;") == 1
    assert text.count("timing_type : rising_edge;") == 2 and text.count("clock : true;") == 1
    assert text.index("latch (IQ, IQN)") < text.index("pin (DP)")


# Corners

def test_corners_are_taken_by_name_in_the_limits_order():
    corners = characterise.read_corners(Path(__file__).parent.parent / "signoff" / "bislice.limits.toml")
    assert [corner.name for corner in library.select(corners, ["ss", "tt"])] == ["tt", "ss"]
    assert [corner.name for corner in library.select(corners, ["ss"])] == ["ss"]
    assert library.select(corners, None) == corners


def test_an_unknown_corner_is_refused():
    corners = characterise.read_corners(Path(__file__).parent.parent / "signoff" / "bislice.limits.toml")
    with pytest.raises(CharacterisationError, match="no corner ff"):
        library.select(corners, ["tt", "ff"])
