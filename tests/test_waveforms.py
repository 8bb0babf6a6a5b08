import math
import re
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bislice import ngspice, waveforms
from bislice.waveforms import WaveformError

CASES = Path(__file__).resolve().parent / "cases" / "waveforms"

# A short timeline on a 0.1 ns grid stands in for the bench's
RAMP_END, STEP, END = 100e-9, 600e-9, 1000e-9
GRID = 0.1e-9
TIME = np.arange(int(round(END / GRID)) + 1) * GRID
BEFORE, CHANGE = 0.55, 0.005


def clock():
    """The bench's clock: 0 to 1 V, 10 ps edges, the first rising edge at the end of the ramp."""
    # 1 fs keeps a sample on an edge from rounding into the period before
    phase = np.mod(TIME - RAMP_END + 1e-15, 1e-9)
    wave = np.interp(phase, [0, 10e-12, 500e-12, 510e-12, 1e-9], [0, 1, 1, 0, 0])
    return np.where(TIME >= RAMP_END, wave, 0.0)


def bias_waves(startup=None, response=None, column="v(vbn)"):
    """VBN at BEFORE from the end of the ramp, stepping by CHANGE at STEP.

    startup(t) and response(t) give the share of the level or of the change,
    t counted from the end of the ramp or from the step.
    """
    since_ramp = np.clip(TIME - RAMP_END, 0, None)
    since_step = np.clip(TIME - STEP, 0, None)
    level = BEFORE * (startup(since_ramp) if startup else np.ones_like(TIME))
    moved = CHANGE * (response(since_step) if response else 1 - np.exp(-since_step / 2e-9))
    value = np.where(TIME < STEP, level, BEFORE + moved)
    columns = {"v(vbn)": np.full_like(TIME, BEFORE), "v(vbnl)": np.full_like(TIME, BEFORE), "v(clock)": clock()}
    columns[column] = value
    return waveforms.Waves(Path("synthetic"), TIME.copy(), columns)


def step(response):
    return waveforms.step_response(bias_waves(response=response), "v(vbn)", RAMP_END, STEP, END)


def exponential(settling):
    """From 0 to 1, entering the 1% band after settling seconds."""
    tau = settling / math.log(100)
    return lambda t: 1 - np.exp(-t / tau)


def ramp(settling, start=0.0):
    """Straight from start to 1, entering the 1% band after settling seconds, then flat."""
    end = settling / (1 - 0.01 / (1 - start))
    return lambda t: 1 - (1 - start) * np.clip(1 - t / end, 0, None)


def pulses(*bumps):
    """Exponential in 2 ns, plus (start, share) pulses of 2 ns above the final value."""
    def shape(t):
        value = 1 - np.exp(-t / 2e-9)
        for start, share in bumps:
            value = value + np.where((t >= start) & (t <= start + 2e-9), share, 0.0)
        return value
    return shape


def overshoot(share, rise=5e-9):
    """Straight rise to 1 + share, held 5 ns, back to 1 after another 10 ns."""
    return lambda t: np.interp(t, [0, rise, rise + 5e-9, rise + 15e-9, 1], [0, 1 + share, 1 + share, 1, 1])


def write(path, waves):
    names = ["time", *waves.columns]
    rows = np.column_stack([waves.time, *waves.columns.values()])
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f" {number: .10e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Settling after the step

def test_settling_band_edge_is_one_percent_of_the_change():
    outside = step(pulses((50e-9, 0.0101)))
    inside = step(pulses((50e-9, 0.0099)))

    assert outside.settling == pytest.approx(52e-9, abs=0.2e-9)
    assert inside.settling == pytest.approx(2e-9 * math.log(100), abs=0.05e-9)


def test_settling_just_past_and_within_100_ns():
    assert step(exponential(100.5e-9)).settling * 1e9 == pytest.approx(100.5, abs=0.05)
    assert step(exponential(99.5e-9)).settling * 1e9 == pytest.approx(99.5, abs=0.05)


def test_settling_waits_for_the_last_excursion_in_either_order():
    large_first = step(pulses((20e-9, 0.30), (60e-9, 0.02)))
    large_last = step(pulses((20e-9, 0.02), (60e-9, 0.30)))

    assert large_first.settling == pytest.approx(62e-9, abs=0.2e-9)
    assert large_last.settling == pytest.approx(62e-9, abs=0.2e-9)


def test_an_excursion_inside_the_band_does_not_count():
    assert step(pulses((20e-9, 0.30), (60e-9, 0.005))).settling == pytest.approx(22e-9, abs=0.2e-9)


def test_a_waveform_still_ringing_never_settles():
    def ringing(t):
        return 1 - np.exp(-t / 2e-9) + 0.05 * np.sin(2 * np.pi * t / 20e-9)

    with pytest.raises(WaveformError, match="never settles"):
        step(ringing)


def test_a_step_with_no_change_fails():
    with pytest.raises(WaveformError, match="no change"):
        step(lambda t: np.zeros_like(t))
    with pytest.raises(WaveformError, match="no change"):
        step(lambda t: np.full_like(t, 0.9e-3 * BEFORE / CHANGE))
    assert step(lambda t: np.full_like(t, 1.1e-3 * BEFORE / CHANGE)).settling == 0.0


# Overshoot

def test_overshoot_just_over_and_under_10_percent():
    assert step(overshoot(0.101)).overshoot_pct == pytest.approx(10.1)
    assert step(overshoot(0.099)).overshoot_pct == pytest.approx(9.9)


def test_overshoot_takes_the_largest_peak_in_either_order():
    def peaks(first, second):
        times = [0, 5e-9, 10e-9, 20e-9, 45e-9, 50e-9, 60e-9, 1]
        shares = [0, 1 + first, 1 + first, 1, 1 + second, 1 + second, 1, 1]
        return lambda t: np.interp(t, times, shares)

    assert step(peaks(0.12, 0.08)).overshoot_pct == pytest.approx(12.0)
    assert step(peaks(0.08, 0.12)).overshoot_pct == pytest.approx(12.0)


def test_overshoot_is_never_negative():
    rising = step(exponential(30e-9)).overshoot_pct
    falling = step(lambda t: -exponential(30e-9)(t)).overshoot_pct

    assert 0.0 <= rising < 1e-9
    assert 0.0 <= falling < 1e-9


def test_overshoot_of_a_falling_step():
    falling = step(lambda t: -overshoot(0.05)(t))

    assert falling.after == pytest.approx(BEFORE - CHANGE)
    assert falling.overshoot_pct == pytest.approx(5.0)


# Start-up periods

def test_startup_periods_just_within_and_past_200():
    within = bias_waves(startup=ramp(199.5e-9, start=0.5))
    past = bias_waves(startup=ramp(200.5e-9, start=0.5))

    assert waveforms.startup_periods(within, "v(vbn)", RAMP_END, STEP) == 200
    assert waveforms.startup_periods(past, "v(vbn)", RAMP_END, STEP) == 201


def test_startup_periods_are_0_when_already_settled():
    assert waveforms.startup_periods(bias_waves(), "v(vbn)", RAMP_END, STEP) == 0


def test_startup_periods_count_a_part_period():
    waves = bias_waves(startup=ramp(0.4e-9, start=0.5))

    assert waveforms.startup_periods(waves, "v(vbn)", RAMP_END, STEP) == 1


def test_startup_waits_for_the_last_excursion_in_either_order():
    def dips(first, second):
        return lambda t: (1 - first * ((t >= 20.3e-9) & (t <= 22.3e-9))
                          - second * ((t >= 150.3e-9) & (t <= 152.3e-9)))

    for first, second in ((0.30, 0.02), (0.02, 0.30)):
        waves = bias_waves(startup=dips(first, second))
        assert waveforms.startup_periods(waves, "v(vbn)", RAMP_END, STEP) == 153


def test_vbnl_has_its_own_startup():
    waves = bias_waves(startup=ramp(120.5e-9, start=0.5), column="v(vbnl)")

    assert waveforms.startup_periods(waves, "v(vbn)", RAMP_END, STEP) == 0
    assert waveforms.startup_periods(waves, "v(vbnl)", RAMP_END, STEP) == 121


def test_a_bias_that_stays_off_never_settles():
    def drifting(t):
        return 0.2 + t / 1e-6

    with pytest.raises(WaveformError, match="never settles"):
        waveforms.startup_periods(bias_waves(startup=drifting), "v(vbn)", RAMP_END, STEP)


# Files and the command line

def run(arguments, capsys):
    code = waveforms.main([str(word) for word in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_the_command_prints_every_figure(tmp_path, capsys):
    path = write(tmp_path / "bias_waves.txt", bias_waves(response=overshoot(0.04)))

    code, out, err = run([path, "--ramp-end", "100n", "--step", "600n", "--end", "1000n"], capsys)

    assert code == 0, err
    figures = ngspice.read_figures(out, ["vbn_startup_periods", "vbnl_startup_periods",
                                         "vbn_step_overshoot_pct", "vbn_step_settling_ns"], "post")
    assert figures["vbn_startup_periods"] == 0
    assert figures["vbn_step_overshoot_pct"] == pytest.approx(4.0, rel=1e-4)
    assert figures["vbn_step_settling_ns"] == pytest.approx(17.5, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("truncated.txt", "cut off"),
    ("short_row.txt", "line 7 has 2 values"),
    ("garbled.txt", "line 6 is not a row of numbers"),
    ("headerless.txt", "not a header"),
    ("cut_short.txt", "before the window's end"),
])
def test_a_bad_file_fails_and_names_itself(case, message, capsys):
    path = CASES / case
    code, out, err = run([path, "--ramp-end", "1u", "--step", "1.6u", "--end", "2u"], capsys)

    assert code == 1
    assert out == ""
    assert str(path) in err and message in err


def test_values_that_are_not_finite_fail(tmp_path):
    waves = bias_waves()
    waves.columns["v(vbn)"][5] = np.nan
    with pytest.raises(WaveformError, match="line 7 holds a value that is not finite"):
        waveforms.read(write(tmp_path / "nan.txt", waves))


def test_time_that_does_not_rise_fails(tmp_path):
    waves = bias_waves()
    waves.time[9] = waves.time[8]
    with pytest.raises(WaveformError, match="time does not rise at line 11"):
        waveforms.read(write(tmp_path / "repeated.txt", waves))


def test_times_are_read_as_ngspice_writes_them():
    assert waveforms.seconds("1.6u") == pytest.approx(1.6e-6)
    assert waveforms.seconds("100n") == pytest.approx(100e-9)
    assert waveforms.seconds("2e-6") == pytest.approx(2e-6)
    assert waveforms.seconds("50ps") == pytest.approx(50e-12)


# The bench and its post

ROOT = Path(__file__).resolve().parent.parent


def bench_times(deck):
    """Ramp end, step and stop time of the bias bench, from its supply and its tran card."""
    supply = re.search(r"^Vsupply\s+\S+\s+\S+\s+PWL\(([^)]*)\)", deck, re.M | re.I)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.M | re.I)
    if not supply or not stop:
        raise ValueError("the bench has no PWL supply or no tran card")
    times = supply.group(1).split()[0::2]
    return waveforms.seconds(times[1]), waveforms.seconds(times[2]), waveforms.seconds(stop.group(1))


def post_times(config):
    (bench,) = [bench for bench in tomllib.loads(config)["bench"] if bench["name"] == "bias"]
    words = shlex.split(bench["post"])
    return tuple(waveforms.seconds(words[words.index(flag) + 1]) for flag in ("--ramp-end", "--step", "--end"))


def test_post_reads_the_times_the_bench_runs():
    deck = (ROOT / "benches" / "bias.sp").read_text()
    config = (ROOT / "signoff" / "bislice.toml").read_text()
    assert post_times(config) == pytest.approx(bench_times(deck))


def test_a_bench_whose_step_moved_is_told_apart():
    deck = (ROOT / "benches" / "bias.sp").read_text().replace("1.3u {vdd} 1.3001u", "1.4u {vdd} 1.4001u")
    config = (ROOT / "signoff" / "bislice.toml").read_text()
    assert post_times(config) != pytest.approx(bench_times(deck))


def measure_windows(deck):
    return [(waveforms.seconds(start), waveforms.seconds(end))
            for start, end in re.findall(r"^meas\s+tran\s+.*\bfrom=(\S+)\s+to=(\S+)", deck, re.M | re.I)]


def test_regulation_is_measured_just_before_the_step():
    deck = (ROOT / "benches" / "bias.sp").read_text()
    ramp_end, step_at, _ = bench_times(deck)
    windows = measure_windows(deck)
    assert len(windows) == 5
    for start, end in windows:
        assert end == pytest.approx(step_at)
        assert ramp_end < start < end


def test_a_regulation_window_past_the_step_is_told_apart():
    deck = (ROOT / "benches" / "bias.sp").read_text().replace("to=1.3u", "to=1.35u", 1)
    _, step_at, _ = bench_times(deck)
    assert max(end for _, end in measure_windows(deck)) > step_at


def limit(name):
    limits = tomllib.loads((ROOT / "signoff" / "bislice.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == name]
    return row["max"]


def windows_judge_their_limits(deck):
    """The post takes each final value from the last quarter of its window, so a window must reach a third past its limit."""
    ramp_end, step_at, end = bench_times(deck)
    clock_period = 1e-9
    startup = limit("bias_vbn_startup") * clock_period
    settling = limit("bias_step_settling") * 1e-9
    share = 1 - waveforms.FINAL_SHARE
    return step_at - ramp_end > startup / share and end - step_at > settling / share


def test_the_bench_runs_long_enough_to_judge_its_limits():
    assert windows_judge_their_limits((ROOT / "benches" / "bias.sp").read_text())


def test_a_bench_cut_short_after_the_step_is_told_apart():
    deck = (ROOT / "benches" / "bias.sp").read_text().replace("tran 200p 1.5u", "tran 200p 1.4u")
    assert not windows_judge_their_limits(deck)


def test_a_bench_with_a_short_hold_is_told_apart():
    deck = (ROOT / "benches" / "bias.sp").read_text().replace("1.3u {vdd} 1.3001u", "1.2u {vdd} 1.2001u")
    assert not windows_judge_their_limits(deck)


def test_a_bench_without_its_supply_fails():
    with pytest.raises(ValueError, match="no PWL supply"):
        bench_times("bias bench\n.end\n")
