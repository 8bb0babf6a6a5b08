"""Division, swing and first toggle of the divide-by-2 from the div2 bench's wrdata file.

The divider has no reset, so the phase of its output against the clock is
not known (second review case S4). Each output change is therefore judged
on the differential output QP - QN and counted in the input period it falls
in, whatever the phase. A file that can't be read raises WaveformError, and
the command then exits with 1, so signoff never takes a figure from it.
"""

import argparse
import sys

import numpy as np

from .waveforms import WaveformError, read

# Instances of the bench: the two start states, each with the sign of QP - QN
# that it begins with, and one with no start state
STATES = {"a": -1, "b": 1}
UNSET = "u"
JUDGED_PERIODS = 10
COLUMNS = ("v(vdd)", *(f"v({side}_{name})" for name in (*STATES, UNSET) for side in ("ckp", "ckn", "qp", "qn")))

# A change of QP - QN must pass from one side of this band to the other, as
# a share of VSW, so that float noise around a metastable output counts as
# no change.
BAND = 0.1


def changes(time, value, band):
    """Times and senses of the passes of value from below -band to above band and back.

    Each pass is timed at its last zero crossing. The side on which value
    first leaves the band is its start, and no change.
    """
    outside = np.flatnonzero(np.abs(value) >= band)
    sides = np.sign(value[outside])
    turns = sides[:-1] != sides[1:]
    result = []
    for before, after in zip(outside[:-1][turns], outside[1:][turns]):
        segment = value[before:after + 1]
        index = before + np.flatnonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[-1]
        share = -value[index] / (value[index + 1] - value[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        result.append((float(moment), int(np.sign(value[after]))))
    return result


def rising_edges(waves, name, vsw):
    """Rising edges of the clock at the pins of instance name, which has a clock buffer of its own."""
    clock = waves[f"v(ckp_{name})"] - waves[f"v(ckn_{name})"]
    return np.array([moment for moment, sense in changes(waves.time, clock, BAND * vsw) if sense > 0])


def judge_state(waves, name, edges, vsw):
    """Whether the divider divides over the last periods, its least swing there, and its first changing cycle.

    edges are the rising edges of the divider's own clock.
    """
    output = waves[f"v(qp_{name})"] - waves[f"v(qn_{name})"]
    moments = np.array([moment for moment, _ in changes(waves.time, output, BAND * vsw)])

    # One change in each judged input period
    window = edges[-(JUDGED_PERIODS + 1):]
    counts = np.diff(np.searchsorted(moments, window, side="left"))
    divides = bool(np.all(counts == 1))

    # Least swing of QP between the levels it holds at successive rising
    # edges. Those are the levels it reached in each input period, without
    # the overshoot that the clock edges couple onto it.
    swings = []
    for side in ("qp", "qn"):
        held = np.interp(window, waves.time, waves[f"v({side}_{name})"])
        swings.append(100 * float(np.min(np.abs(np.diff(held)))) / vsw)

    # Cycle 1 begins at the first rising edge
    first = int(np.searchsorted(edges, moments[0], side="right")) if moments.size else None
    return divides, swings, first


def toggle_figures(path, start_cycles):
    """The bench's figures, the messages of those that could not be given, and notes."""
    waves = read(path)
    lacking = [column for column in COLUMNS if column not in waves.columns]
    if lacking:
        raise WaveformError(f"{path}: no column {', '.join(lacking)}; it has {', '.join(waves.columns)}")
    vsw = float(np.mean(waves["v(vdd)"])) / 3
    if not vsw > 0:
        raise WaveformError(f"{path}: v(vdd) is not positive")

    # Each start state must hold from the start, or the bench lost its .ic
    for name, sign in STATES.items():
        begin = waves[f"v(qp_{name})"][0] - waves[f"v(qn_{name})"][0]
        if not sign * begin >= BAND * vsw:
            raise WaveformError(f"{path}: QP - QN of start state {name} begins at {begin:g} V, "
                                f"not {'above' if sign > 0 else 'below'} {sign * BAND * vsw:g} V")

    edges = {name: rising_edges(waves, name, vsw) for name in (*STATES, UNSET)}
    needed = start_cycles + JUDGED_PERIODS + 1
    for name, found in edges.items():
        if found.size < needed:
            raise WaveformError(f"{path}: {found.size} rising edges of clock {name}, and {start_cycles} start cycles "
                                f"and {JUDGED_PERIODS} judged periods need {needed}; the run was cut short or "
                                f"that clock does not switch")

    # The worse of the two start states
    results = [judge_state(waves, name, edges[name], vsw) for name in STATES]
    figures = [("divides", int(all(divides for divides, _, _ in results)))]
    figures += [("swing_pct_of_vsw", swings[0]) for _, swings, _ in results]

    # QN's swing too, since QP - QN still crosses the band with one side dead
    figures += [("complement_swing_pct_of_vsw", swings[1]) for _, swings, _ in results]
    failures, notes = [], []
    stalled = [name for name, (_, _, first) in zip(STATES, results) if first is None]
    if stalled:
        failures.append(f"start state {', '.join(stalled)} never changes, so first_toggle_cycle has no value")
    else:
        # The later of the two, unless one changes before the first edge
        firsts = [first for _, _, first in results]
        figures.append(("first_toggle_cycle", max(firsts, key=lambda cycle: (abs(cycle - 1), cycle))))

    # No start state: late or absent is allowed
    _, _, unset_first = judge_state(waves, UNSET, edges[UNSET], vsw)
    if unset_first is None:
        notes.append(f"the divider with no start state never changes in {edges[UNSET].size - 1} input periods")
    else:
        figures.append(("unset_first_toggle_cycle", unset_first))
    return figures, failures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.toggle",
                                     description="Division, swing and first toggle of the div2 bench from its wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--start-cycles", type=int, required=True,
                        help="input periods before the judged ones, which the bench simulates")
    args = parser.parse_args(argv)
    if args.start_cycles < 1:
        parser.error("the first toggle needs at least one start cycle")
    try:
        figures, failures, notes = toggle_figures(args.file, args.start_cycles)
    except WaveformError as error:
        print(f"bislice.toggle: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for message in failures + notes:
        print(f"bislice.toggle: {message}", file=sys.stderr)
    return 1 if failures else 0

if __name__ == "__main__":
    sys.exit(main())
