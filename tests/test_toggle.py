from pathlib import Path

import numpy as np
import pytest

from bislice import toggle
from bislice.waveforms import read

CASES = Path(__file__).resolve().parent / "cases" / "toggle"

# The bench's clock on a 2 ps grid: a 1 ns period, 20 ps ramps, the first
# rising edge starting at half a period, one start cycle and ten judged
VDD = 1.2
VSW = VDD / 3
PERIOD = 1e-9
RAMP = 20e-12
START_CYCLES = 1
STOP = PERIOD / 2 + (START_CYCLES + toggle.JUDGED_PERIODS) * PERIOD + RAMP
TIME = np.arange(int(round(STOP / 2e-12)) + 1) * 2e-12
EDGES = PERIOD / 2 + RAMP / 2 + PERIOD * np.arange(START_CYCLES + toggle.JUDGED_PERIODS + 1)
DELAY = 40e-12


def clock():
    """CKP - CKN from -VSW to VSW, rising through zero at EDGES."""
    phase = np.mod(TIME - PERIOD / 2, PERIOD)
    wave = np.interp(phase, [0, RAMP, PERIOD / 2, PERIOD / 2 + RAMP, PERIOD], [-1, 1, 1, -1, -1])
    return VSW * np.where(TIME >= PERIOD / 2, wave, -1.0)


def square(start, moments, swing=VSW, edge=30e-12):
    """QP - QN from the side start, moving to the other side at each moment with straight edges."""
    sides = [start]
    for _ in moments:
        sides.append(-sides[-1])
    corners_time, corners_level = [0.0], [start * swing]
    for moment, before, after in zip(moments, sides, sides[1:]):
        corners_time += [moment - edge / 2, moment + edge / 2]
        corners_level += [before * swing, after * swing]
    corners_time.append(STOP + PERIOD)
    corners_level.append(sides[-1] * swing)
    return np.interp(TIME, corners_time, corners_level)


def divided(start, first_cycle=1, delay=DELAY):
    """A divider changing after each rising edge from the cycle first_cycle on."""
    return square(start, EDGES[first_cycle - 1:] + delay)


def write(path, differences, drop=(), fixed=None, clocks=None):
    """A wrdata file of the bench with the given QP - QN for instances a, b and u, and columns held at fixed levels.

    Each instance has its own clock, CKP - CKN given in clocks or else clock().
    """
    common = VDD - VSW / 2
    columns = {"v(vdd)": np.full_like(TIME, VDD)}
    for name in ("a", "b", "u"):
        wave = (clocks or {}).get(name, clock())
        columns[f"v(ckp_{name})"] = 6 / 7 * VDD - VSW / 2 + wave / 2
        columns[f"v(ckn_{name})"] = 6 / 7 * VDD - VSW / 2 - wave / 2
        columns[f"v(qp_{name})"] = common + differences[name] / 2
        columns[f"v(qn_{name})"] = common - differences[name] / 2
    for name, level in (fixed or {}).items():
        columns[name] = np.full_like(TIME, level)
    names = [name for name in columns if name not in drop]
    lines = ["".join(f"{word:<16}" for word in ["time", *names])]
    for row in range(TIME.size):
        lines.append("".join(f" {value:.8e}" for value in [TIME[row], *(columns[name][row] for name in names)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def clean(**changed):
    differences = {"a": divided(-1), "b": divided(1), "u": np.zeros_like(TIME)}
    differences.update(changed)
    return differences


def judge(path, capsys):
    code = toggle.main([str(path), "--start-cycles", str(START_CYCLES)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, captured.err


# Division from each start phase

def test_a_clean_divider_from_each_start_state_passes(tmp_path, capsys):
    code, figures, _ = judge(write(tmp_path / "clean.txt", clean()), capsys)
    assert code == 0
    assert figures["divides"] == [1]
    assert figures["first_toggle_cycle"] == [1]
    assert figures["swing_pct_of_vsw"] == pytest.approx([100, 100], abs=0.01)


@pytest.mark.parametrize("delay", [0.1 * PERIOD, 0.6 * PERIOD, 0.9 * PERIOD])
def test_the_output_phase_is_not_assumed(tmp_path, capsys, delay):
    """Changes late in each period, as of a divider on the other clock edge, still divide."""
    waves = clean(a=divided(-1, delay=delay), b=divided(1, delay=delay))
    code, figures, _ = judge(write(tmp_path / "late.txt", waves), capsys)
    assert code == 0
    assert figures["divides"] == [1]


def test_one_missing_output_period_fails(tmp_path, capsys):
    # Two changes of the judged window left out: four output periods in ten input periods
    moments = np.delete(EDGES + DELAY, [5, 6])
    code, figures, _ = judge(write(tmp_path / "missing.txt", clean(a=square(-1, moments))), capsys)
    assert code == 0
    assert figures["divides"] == [0]


def test_one_extra_output_period_fails(tmp_path, capsys):
    # Two more changes inside one judged input period: six output periods
    moments = np.sort(np.append(EDGES + DELAY, [EDGES[6] + 0.4 * PERIOD, EDGES[6] + 0.6 * PERIOD]))
    code, figures, _ = judge(write(tmp_path / "extra.txt", clean(b=square(1, moments))), capsys)
    assert code == 0
    assert figures["divides"] == [0]


def test_a_change_moved_into_the_next_period_fails(tmp_path, capsys):
    # Still ten changes, but two in one period and none in the one before
    moments = np.sort(np.append(np.delete(EDGES + DELAY, 4), EDGES[5] + 0.5 * PERIOD))
    code, figures, _ = judge(write(tmp_path / "moved.txt", clean(a=square(-1, moments))), capsys)
    assert figures["divides"] == [0]


def test_an_output_that_stops_toggling_fails(tmp_path, capsys):
    moments = (EDGES + DELAY)[:7]
    code, figures, _ = judge(write(tmp_path / "stopped.txt", clean(b=square(1, moments))), capsys)
    assert code == 0
    assert figures["divides"] == [0]
    assert min(figures["swing_pct_of_vsw"]) == pytest.approx(0, abs=0.01)


def test_an_output_that_never_changes_gives_no_first_toggle(tmp_path, capsys):
    still = np.full_like(TIME, -VSW)
    code, figures, error = judge(write(tmp_path / "still.txt", clean(a=still)), capsys)
    assert code == 1
    assert figures["divides"] == [0]
    assert "first_toggle_cycle" not in figures
    assert "start state a never changes" in error


def test_a_divider_toggling_on_every_edge_fails(tmp_path, capsys):
    falling = EDGES[:-1] + PERIOD / 2
    moments = np.sort(np.concatenate([EDGES + DELAY, falling + DELAY]))
    code, figures, _ = judge(write(tmp_path / "twice.txt", clean(a=square(-1, moments))), capsys)
    assert figures["divides"] == [0]


# Each divider on its own clock

def early_clock(lead):
    """clock() moved earlier by lead."""
    return np.interp(TIME + lead, TIME, clock())


def test_each_divider_is_judged_on_its_own_clock(tmp_path, capsys):
    # Divider b and its clock lead divider a by 0.3 of a period, so b
    # divides against its own clock alone
    lead = 0.3 * PERIOD
    waves = clean(b=square(1, EDGES - lead + DELAY))
    code, figures, _ = judge(write(tmp_path / "own_clock.txt", waves, clocks={"b": early_clock(lead)}), capsys)
    assert code == 0
    assert figures["divides"] == [1]
    assert figures["first_toggle_cycle"] == [1]
    assert figures["swing_pct_of_vsw"] == pytest.approx([100, 100], abs=0.01)


def test_a_divider_judged_on_another_clock_is_told_apart(tmp_path, capsys):
    # b changes 0.28 of a period after its own clock's edges, with slow
    # edges that are still moving at a's clock edges
    lead = 0.3 * PERIOD
    waves = clean(b=square(1, EDGES - 0.02 * PERIOD, edge=0.1 * PERIOD))
    _, own, _ = judge(write(tmp_path / "own.txt", waves, clocks={"b": early_clock(lead)}), capsys)
    _, other, _ = judge(write(tmp_path / "other.txt", waves), capsys)
    assert min(own["swing_pct_of_vsw"]) == pytest.approx(100, abs=0.01)
    assert min(other["swing_pct_of_vsw"]) < 90


# The worse of the two start states

@pytest.mark.parametrize("late", ["a", "b"])
def test_a_late_start_state_gives_the_later_cycle(tmp_path, capsys, late):
    waves = clean(**{late: divided(-1 if late == "a" else 1, first_cycle=2)})
    code, figures, _ = judge(write(tmp_path / "late_start.txt", waves), capsys)
    assert code == 0
    assert figures["first_toggle_cycle"] == [2]
    assert figures["divides"] == [1]


@pytest.mark.parametrize("broken", ["a", "b"])
def test_one_failing_start_state_fails_division(tmp_path, capsys, broken):
    start = -1 if broken == "a" else 1
    waves = clean(**{broken: square(start, np.delete(EDGES + DELAY, [8, 9]))})
    code, figures, _ = judge(write(tmp_path / "one_broken.txt", waves), capsys)
    assert figures["divides"] == [0]


@pytest.mark.parametrize("low", ["a", "b"])
def test_each_start_state_prints_its_swing(tmp_path, capsys, low):
    start = -1 if low == "a" else 1
    waves = clean(**{low: square(start, EDGES + DELAY, swing=0.7 * VSW)})
    code, figures, _ = judge(write(tmp_path / "low_swing.txt", waves), capsys)
    assert sorted(figures["swing_pct_of_vsw"]) == pytest.approx([70, 100], abs=0.01)


def test_the_swing_leaves_out_overshoot_after_each_change(tmp_path, capsys):
    moments = EDGES + DELAY
    spikes = np.zeros_like(TIME)
    for index, moment in enumerate(moments):
        sign = 1 if index % 2 == 0 else -1
        spikes += sign * 0.2 * VSW * np.exp(-np.clip(TIME - moment, 0, None) / 20e-12) * (TIME >= moment)
    waves = clean(a=square(-1, moments) + 2 * spikes)
    code, figures, _ = judge(write(tmp_path / "overshoot.txt", waves), capsys)
    assert figures["swing_pct_of_vsw"] == pytest.approx([100, 100], abs=0.1)


# First toggle, counted from the first rising edge as cycle 1

@pytest.mark.parametrize("early", ["a", "b"])
def test_a_change_before_the_first_edge_is_not_hidden_by_the_other_state(tmp_path, capsys, early):
    start = -1 if early == "a" else 1
    waves = clean(**{early: square(start, np.concatenate([[EDGES[0] - 0.2 * PERIOD], EDGES[1:] + DELAY]))})
    code, figures, _ = judge(write(tmp_path / "early.txt", waves), capsys)
    assert figures["first_toggle_cycle"] == [0]


def waves_of(tmp_path, **changed):
    return read(write(tmp_path / "waves.txt", clean(**changed)))


def test_cycle_counting_at_the_first_edge(tmp_path, capsys):
    """A change 5 ps before the first rising edge is in cycle 0, one 5 ps after it in cycle 1."""
    before = square(-1, np.concatenate([[EDGES[0] - 5e-12], EDGES[1:] + DELAY]))
    assert toggle.judge_state(waves_of(tmp_path, a=before), "a", EDGES, VSW)[2] == 0
    after = square(-1, np.concatenate([[EDGES[0] + 5e-12], EDGES[1:] + DELAY]))
    assert toggle.judge_state(waves_of(tmp_path, a=after), "a", EDGES, VSW)[2] == 1


def test_the_unset_divider_is_reported_when_it_starts(tmp_path, capsys):
    # Resolving from the metastable point to one side is no change
    resolved = square(1, EDGES[4:] + DELAY)
    resolved = np.where(TIME < EDGES[2], 0.0, resolved)
    code, figures, _ = judge(write(tmp_path / "unset.txt", clean(u=resolved)), capsys)
    assert code == 0
    assert figures["unset_first_toggle_cycle"] == [5]


def test_an_unset_divider_at_rest_is_a_note(tmp_path, capsys):
    code, figures, error = judge(write(tmp_path / "rest.txt", clean()), capsys)
    assert code == 0
    assert "unset_first_toggle_cycle" not in figures
    assert "no start state never changes" in error


def test_noise_inside_the_band_is_no_change(tmp_path):
    # A wiggle to 0.09 of VSW around zero is no change, one to 0.11 is
    time = np.linspace(0, 1e-9, 101)
    inside = np.concatenate([np.full(50, -0.5), 0.09 * np.sin(np.linspace(0, 20, 51))]) * VSW
    assert toggle.changes(time, inside, toggle.BAND * VSW) == []
    across = np.concatenate([np.full(50, -0.5), np.full(51, 0.11)]) * VSW
    assert len(toggle.changes(time, across, toggle.BAND * VSW)) == 1


# Files that can't be judged

def test_a_start_state_lost_by_the_bench_fails(tmp_path, capsys):
    waves = clean(b=divided(-1))
    code, figures, error = judge(write(tmp_path / "same_state.txt", waves), capsys)
    assert code == 1
    assert figures == {}
    assert "start state b begins" in error


def test_a_run_cut_short_fails(tmp_path, capsys):
    path = write(tmp_path / "short.txt", clean())
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) * 9 // 10]))
    code, figures, error = judge(path, capsys)
    assert code == 1
    assert figures == {}
    assert "cut short" in error


def test_a_dead_clock_fails_and_names_its_divider(tmp_path, capsys):
    # The unset divider's clock buffer held still: no figure is taken from the run
    dead = np.full_like(TIME, -VSW)
    code, figures, error = judge(write(tmp_path / "dead_clock.txt", clean(), clocks={"u": dead}), capsys)
    assert code == 1
    assert figures == {}
    assert "0 rising edges of clock u" in error
    assert "does not switch" in error


@pytest.mark.parametrize("column", ["v(qn_b)", "v(ckp_b)", "v(ckn_a)", "v(vdd)", "v(qp_u)"])
def test_a_missing_column_fails(tmp_path, capsys, column):
    code, figures, error = judge(write(tmp_path / "no_column.txt", clean(), drop=[column]), capsys)
    assert code == 1
    assert figures == {}
    assert f"no column {column}" in error


@pytest.mark.parametrize("case, message", [
    ("waves_empty.txt", "the file is empty"),
    ("waves_garbled.txt", "line 3 is not a row of numbers"),
    ("waves_last_line_cut.txt", "the last line is cut off"),
    ("waves_no_header.txt", "not a header"),
    ("waves_no_qp_a.txt", "no column v(qp_a)"),
])
def test_a_garbled_file_fails(capsys, case, message):
    code, figures, error = judge(CASES / case, capsys)
    assert code == 1
    assert figures == {}
    assert message in error


def test_a_missing_file_fails(tmp_path, capsys):
    code, figures, error = judge(tmp_path / "absent.txt", capsys)
    assert code == 1
    assert figures == {}
    assert "no such file" in error


def test_a_dead_complement_output_fails_its_swing(tmp_path, capsys):
    # QP swings the whole VSW about the common mode and QN stands at it, so
    # QP - QN still crosses the band in every period
    waves = clean(a=2 * divided(-1))
    fixed = {"v(qn_a)": VDD - VSW / 2}
    code, figures, _ = judge(write(tmp_path / "dead.txt", waves, fixed=fixed), capsys)
    assert figures["divides"] == [1]
    assert min(figures["complement_swing_pct_of_vsw"]) < 1
    assert min(figures["swing_pct_of_vsw"]) > 99
