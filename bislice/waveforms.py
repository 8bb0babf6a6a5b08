"""Settling, overshoot and clock periods from ngspice wrdata files, for the bias bench's post.

Whatever can't give a figure raises WaveformError, and the command then exits
with 1, so signoff never takes a figure from a bad file or an unsettled run.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Share of a window at its end that gives the final value and must lie within
# the band, so a waveform still drifting at the end of its window fails.
FINAL_SHARE = 0.25


class WaveformError(RuntimeError):
    pass


@dataclass(frozen=True)
class Waves:
    path: Path
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.path}: no column {name}; it has {', '.join(self.columns)}") from None

    def window(self, name, start, end):
        if not start < end:
            raise WaveformError(f"{self.path}: the window from {start:g} s to {end:g} s is empty")

        # A time written with 10 digits may round past the window's edge.
        slack = 1e-6 * (end - start)
        if self.time[0] > start + slack:
            raise WaveformError(f"{self.path}: starts at {self.time[0]:g} s, after the window's start {start:g} s")
        if self.time[-1] < end - slack:
            raise WaveformError(f"{self.path}: ends at {self.time[-1]:g} s, before the window's end {end:g} s; "
                                "the run was cut short")
        inside = (self.time >= start) & (self.time <= end)
        if np.count_nonzero(inside) < 8:
            raise WaveformError(f"{self.path}: fewer than 8 samples from {start:g} s to {end:g} s")
        return self.time[inside], self[name][inside]


def read(path):
    """A file of ngspice's wrdata with wr_singlescale and wr_vecnames: one header line, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveformError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line is cut off")
    lines = text.splitlines()

    # Header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the first line is not a header of distinct names beginning with time: {lines[0]!r}")

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(words)} values, the header names {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not a row of numbers: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 3
        raise WaveformError(f"{path}: time does not rise at line {where}")
    return Waves(path, time, {name: data[:, index] for index, name in enumerate(names) if index})


def final_value(time, value, start, end):
    """Mean over the last quarter of the window."""
    tail = value[time >= end - FINAL_SHARE * (end - start)]
    return float(np.mean(tail))


def settling_time(time, value, start, end, target, band, where="waveform"):
    """Time from start until value stays within band of target.

    The last quarter of the window must lie inside the band, or the waveform
    never settled inside the window.
    """
    if not band > 0:
        raise WaveformError(f"{where}: the settling band {band:g} is not positive")
    error = np.abs(value - target)
    tail = time >= end - FINAL_SHARE * (end - start)
    if np.any(error[tail] > band):
        raise WaveformError(f"{where}: never settles within {band:g} of {target:g} between {start:g} s and {end:g} s")
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0

    # Return into the band
    last = outside[-1]
    edge = target + math.copysign(band, value[last] - target)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def rising_edges(time, clock, where="clock"):
    """Times at which the clock rises through the middle of its range."""
    middle = 0.5 * (clock.min() + clock.max())
    if not clock.max() > clock.min():
        raise WaveformError(f"{where}: the clock never moves")
    below, above = clock[:-1] < middle, clock[1:] >= middle
    index = np.flatnonzero(below & above)
    share = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def startup_periods(waves, name, ramp_end, end, clock="v(clock)"):
    """Clock periods from the end of the supply ramp until name stays within 1% of its final value.

    A period counts once its rising edge has passed, the first edge lying at
    the end of the ramp; 0 when the waveform is within 1% from the start.
    """
    time, value = waves.window(name, ramp_end, end)
    final = final_value(time, value, ramp_end, end)
    where = f"{waves.path}: {name} after the ramp"
    delay = settling_time(time, value, ramp_end, end, final, 0.01 * abs(final), where)
    if delay == 0:
        return 0
    settled = ramp_end + delay
    clock_time, clock_value = waves.window(clock, ramp_end, end)
    edges = rising_edges(clock_time, clock_value, f"{waves.path}: {clock}")
    if edges.size == 0 or edges[-1] < settled:
        raise WaveformError(f"{waves.path}: {clock} has no rising edge after {settled:g} s")
    return int(np.count_nonzero(edges < settled))


@dataclass(frozen=True)
class Step:
    before: float
    after: float
    overshoot_pct: float
    settling: float


def step_response(waves, name, hold_start, step_at, end, least_change=1e-3):
    """Overshoot and settling of name after a step at step_at.

    The level before the step is the final value of the hold from hold_start,
    which must itself have settled. Overshoot is the largest excursion past
    the final value in the direction of the change, as a share of the change,
    and is 0 when the waveform never passes it. A change smaller than
    least_change times the level before counts as no change.
    """
    # Level before the step
    where = f"{waves.path}: {name}"
    hold_time, hold_value = waves.window(name, hold_start, step_at)
    before = final_value(hold_time, hold_value, hold_start, step_at)
    settling_time(hold_time, hold_value, hold_start, step_at, before, 0.01 * abs(before), f"{where} before the step")

    # Response
    time, value = waves.window(name, step_at, end)
    after = final_value(time, value, step_at, end)
    change = after - before
    if abs(change) <= least_change * abs(before):
        raise WaveformError(f"{where}: the step moves it by {change:g}, no more than {least_change:g} of its level "
                            f"{before:g}, so it has no change to settle to")
    past = np.max(math.copysign(1.0, change) * (value - after))
    overshoot = 100 * max(0.0, float(past)) / abs(change)
    settling = settling_time(time, value, step_at, end, after, 0.01 * abs(change), f"{where} after the step")
    return Step(before, after, overshoot, settling)


def seconds(text):
    """A time as ngspice writes it: 1.6u, 100n, 2e-6."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = text.strip().lower().removesuffix("s")
    try:
        if word and word[-1] in scales:
            return float(word[:-1]) * scales[word[-1]]
        return float(word)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time") from None


def bias_figures(path, ramp_end, step_at, end):
    waves = read(path)
    step = step_response(waves, "v(vbn)", ramp_end, step_at, end)

    # A flat end leaves float noise of its mean, some 1e-12 %, as overshoot;
    # rounding to 1e-6 % prints it as 0.
    return {
        "vbn_startup_periods": startup_periods(waves, "v(vbn)", ramp_end, step_at),
        "vbnl_startup_periods": startup_periods(waves, "v(vbnl)", ramp_end, step_at),
        "vbn_step_overshoot_pct": round(step.overshoot_pct, 6),
        "vbn_step_settling_ns": step.settling * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.waveforms",
                                     description="Start-up and step figures of the bias bench from its wrdata file.")
    parser.add_argument("file", type=Path)
    parser.add_argument("--ramp-end", type=seconds, required=True, help="end of the supply ramp")
    parser.add_argument("--step", type=seconds, required=True, help="start of the supply step")
    parser.add_argument("--end", type=seconds, required=True, help="end of the window after the step")
    args = parser.parse_args(argv)
    if not args.ramp_end < args.step < args.end:
        parser.error("the times must rise: ramp end, step, end")
    try:
        figures = bias_figures(args.file, args.ramp_end, args.step, args.end)
    except WaveformError as error:
        print(f"bislice.waveforms: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
