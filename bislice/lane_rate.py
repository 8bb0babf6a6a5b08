"""The lane_rate bench of sign-off: the plan's rate ladder climbed by one data lane carrying PRBS-5 data."""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import circuits, crosscheck, datasheet, ladder, ngspice, waveforms

CELL = circuits.LANE3.name
BITS = circuits.LANE_BITS
RATES_GBPS = ladder.PLAN_RATES
FIGURE = "max_rate_gbps"

# A first rung that misses prints this, which no row with a least rate passes
NO_RATE = 0

# PRBS-5 of x^5 + x^3 + 1. Each bit starts PHASE_STEP bits further into it, so
# a Q that carries another bit's data matches its own D only at a latency at
# least PHASE_STEP bits from the true one, past the search.
PATTERN_LENGTH = 31
PHASE_STEP = 10

# The bias slice starts from the operating point, and VBN kept its mean there
# within 1 mV over 75 bits at tt and ss, so the lead-in only has to hold the
# bits that the first judged bit still remembers. A lead-in of 35 bits moved
# no margin by more than 4 mV.
LEAD_BITS = 4

# Latency search of each check: up to SEARCH_NS, never more than SEARCH_BITS,
# which must stay below PHASE_STEP
SEARCH_NS = 1.5
SEARCH_BITS = 8
PHASES_PER_BIT = 50

# sg13g2_buf_1 drives each D pin: its output inverter has the 0.74 um NMOS and
# 1.12 um PMOS of the Q stage of sg13g2_dfrbp_1, so D gets the edge of a kit
# flip-flop into A's load without a clock in the deck.
DRIVER = "sg13g2_buf_1"

# $SIGNOFF_HEADER brings the models, seed and temperature but no cells, since
# the configuration has no [spice] include, so the deck includes the kit's
# own cell netlists.
STANDARD_CELLS = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Each Q drives 10 fF, the load of the cml2cmos rows: a block flip-flop's D
# (1.5 fF in the kit's Liberty) and some 8 fF of route.
Q_LOAD_FF = 10

# A fixed largest step, and reltol 1e-3 where the other benches take 1e-4: it
# halves the CPU of a rung and moved no Q crossing by more than 2.1 ps at 2 Gb/s.
MAX_STEP_PS = 5
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"

# Limits of the specification's rows
SWING_SHARE = 0.7
RAIL_SHARE = 0.1

DATA, SWING, RAIL = "data", "swing", "rail"
CHECKS = (DATA, SWING, RAIL)


class LaneRateError(RuntimeError):
    pass


# Pattern

def prbs5():
    state = [1] * 5
    sequence = []
    for _ in range(PATTERN_LENGTH):
        sequence.append(state[4])
        state = [state[4] ^ state[2]] + state[:4]
    return sequence


def span(bit_time):
    """How far after its input bit's start a sample may lie."""
    return min(SEARCH_NS * 1e-9, SEARCH_BITS * bit_time)


def run_bits(bit_time):
    return LEAD_BITS + PATTERN_LENGTH + math.ceil(span(bit_time) / bit_time - 1e-9) + 1


def sequences(bit_time):
    """Each lane bit's data through the run, its pattern's first bit at the end of the lead-in."""
    pattern = prbs5()
    return [[pattern[(index - LEAD_BITS + bit * PHASE_STEP) % PATTERN_LENGTH] for index in range(run_bits(bit_time))]
            for bit in range(BITS)]


def judged():
    return np.arange(LEAD_BITS, LEAD_BITS + PATTERN_LENGTH)


def stop_time(bit_time):
    return run_bits(bit_time) * bit_time


# Deck

@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float


def standard_cells():
    try:
        path = ngspice.kit_root() / STANDARD_CELLS
    except ngspice.SimulationError as error:
        raise LaneRateError(str(error)) from None
    if not path.is_file():
        raise LaneRateError(f"no standard-cell SPICE of the kit at {path}")
    return path


def probes():
    names = []
    for bit in range(BITS):
        names += [f"v(d{bit})", f"v(q{bit})", f"v(xdut.bit{bit}_p3)", f"v(xdut.bit{bit}_n3)"]
    return names


def deck(setup, rate):
    bit_time = 1e-9 / rate
    cells = standard_cells()
    lines = [f"* {CELL} carrying PRBS-5 at {rate:g} Gb/s, {setup.corner}",
             f'.include "{Path(setup.header).resolve()}"', f'.include "{cells}"',
             f'.include "{Path(setup.netlist).resolve()}"', f"vvdd vdd 0 {setup.vdd:g}", "vvss vss 0 0"]
    try:
        for bit, sequence in enumerate(sequences(bit_time)):
            lines.append(datasheet.pattern_source(f"vsource{bit}", f"a{bit}", {1: setup.vdd, 0: 0.0}, bit_time, sequence))
            lines.append(crosscheck.instance(f"xdrive{bit}", DRIVER, cells,
                                             {"x": f"d{bit}", "a": f"a{bit}", "vdd": "vdd", "vss": "vss"}))
            lines.append(f"cload{bit} q{bit} 0 {Q_LOAD_FF:g}f")
        nodes = {"vdd": "vdd", "vss": "vss"}
        nodes.update({f"d[{bit}]": f"d{bit}" for bit in range(BITS)})
        nodes.update({f"q[{bit}]": f"q{bit}" for bit in range(BITS)})
        unconnected = sorted(set(nodes) - set(crosscheck.subcircuit_ports(setup.netlist, CELL)))
        if unconnected:
            raise LaneRateError(f"{setup.netlist}: {CELL} has no port {', '.join(unconnected)}")
        lines.append(crosscheck.instance("xdut", CELL, setup.netlist, nodes))
    except crosscheck.CrosscheckError as error:
        raise LaneRateError(str(error)) from None
    step = MAX_STEP_PS * 1e-12
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {step:.6e} {stop_time(bit_time):.6e} 0 {step:.6e}",
              f"wrdata waves.txt {' '.join(probes())}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Pattern checker

@dataclass(frozen=True)
class Finding:
    """One check of one lane bit at its best phase, with the margin of each judged bit there."""
    bit: int
    check: str
    offset: float
    margins: tuple

    @property
    def margin(self):
        return min(self.margins)

    @property
    def index(self):
        """The run's bit of the least margin, the first of equals."""
        return LEAD_BITS + self.margins.index(self.margin)

    @property
    def passed(self):
        return self.margin >= 0


def best_phase(time, wave, sequence, bit_time, margin):
    """The sampling offset after each judged bit's start that finds the lane latency.

    margin(samples, signs) gives each sample's distance inside its limit. The
    offset holds the most judged bits inside their limits, and of those the
    first with the greatest least margin, so a lone bad bit does not move the
    phase off the latency. Returns the offset and the judged bits' margins.
    """
    indices = judged()
    signs = 2 * np.asarray(sequence)[indices] - 1
    offsets = np.arange(int(math.floor(span(bit_time) / bit_time * PHASES_PER_BIT)) + 1) * bit_time / PHASES_PER_BIT
    moments = indices[None, :] * bit_time + offsets[:, None]
    if time[0] > 0 or time[-1] < moments.max() * (1 - 1e-9):
        raise LaneRateError(f"the waveform runs from {time[0]:g} s to {time[-1]:g} s, "
                            f"not over the judged bits up to {moments.max():g} s")
    margins = margin(np.interp(moments, time, wave), signs[None, :])
    inside, least = np.count_nonzero(margins >= 0, axis=1), margins.min(axis=1)
    best = max(range(len(offsets)), key=lambda row: (inside[row], least[row]))
    return float(offsets[best]), tuple(float(value) for value in margins[best])


def swing_limit(vdd):
    return SWING_SHARE * vdd / 3


def rail_limit(vdd):
    """How far inside VDD / 2 a bit must lie to come within RAIL_SHARE of its rail."""
    return (0.5 - RAIL_SHARE) * vdd


def judge_bit(bit, time, output, positive, negative, sequence, bit_time, vdd):
    """The data, swing and rail findings of one lane bit.

    Y is sampled at the phase that keeps it nearest its rails, and a bit on
    the wrong side of VDD / 2 there is a wrong bit. The cml2cmos input has a
    phase of its own, since it runs ahead of Y.
    """
    offset, swing = best_phase(time, positive - negative, sequence, bit_time,
                               lambda samples, signs: signs * samples - swing_limit(vdd))
    phase, rail = best_phase(time, output, sequence, bit_time,
                             lambda samples, signs: signs * (samples - vdd / 2) - rail_limit(vdd))
    return [Finding(bit, DATA, phase, tuple(value + rail_limit(vdd) for value in rail)),
            Finding(bit, SWING, offset, swing), Finding(bit, RAIL, phase, rail)]


def first_miss(findings):
    """The finding that names a rung's miss: a wrong bit before a swing before a rail, then the least margin."""
    missed = [finding for finding in findings if not finding.passed]
    if not missed:
        return None
    return min(missed, key=lambda finding: (CHECKS.index(finding.check), finding.margin, finding.bit))


@dataclass(frozen=True)
class Verdict:
    rate: float
    findings: tuple
    sequences: tuple
    vdd: float
    cpu_seconds: float = math.nan

    @property
    def passed(self):
        return all(finding.passed for finding in self.findings)

    @property
    def miss(self):
        return first_miss(self.findings)

    def finding(self, bit, check):
        return next(found for found in self.findings if found.bit == bit and found.check == check)


def judge(waves, rate, vdd):
    missing = [name for name in probes() if name not in waves.columns]
    if missing:
        raise LaneRateError(f"{waves.path}: no column {', '.join(missing)}")
    bit_time = 1e-9 / rate
    bits = sequences(bit_time)
    findings = []
    for bit, sequence in enumerate(bits):
        findings += judge_bit(bit, waves.time, waves[f"v(q{bit})"], waves[f"v(xdut.bit{bit}_p3)"],
                              waves[f"v(xdut.bit{bit}_n3)"], sequence, bit_time, vdd)
    return Verdict(rate, tuple(findings), tuple(tuple(sequence) for sequence in bits), vdd)


# Text

def pattern_text(sequence, index, around=5):
    """The bits about one, that one in brackets."""
    before = "".join(str(bit) for bit in sequence[max(0, index - around):index])
    after = "".join(str(bit) for bit in sequence[index + 1:index + 1 + around])
    return f"{before}[{sequence[index]}]{after}"


def input_text(verdict, bit, index):
    """The cml2cmos input of a bit at its sample of one judged bit, against the swing limit."""
    sign = 1 if verdict.sequences[bit][index] else -1
    limit = swing_limit(verdict.vdd)
    value = sign * (verdict.finding(bit, SWING).margins[index - LEAD_BITS] + limit)
    bound = f"at least {limit * 1e3:.0f}" if sign > 0 else f"at most {-limit * 1e3:.0f}"
    return f"BIT{bit}_P3 - BIT{bit}_N3 was {value * 1e3:.0f} mV, against {bound} mV ({SWING_SHARE:g} VSW)"


def miss_text(verdict):
    """One plain line on a missed rung, with no equals sign, so that signoff reads no figure from it."""
    finding = verdict.miss
    bit, index, vdd = finding.bit, finding.index, verdict.vdd
    sequence = verdict.sequences[bit]
    level = "high" if sequence[index] else "low"
    if finding.check == DATA:
        what = (f"Q[{bit}] was {'low' if sequence[index] else 'high'}, {-finding.margin * 1e3:.0f} mV past VDD / 2, "
                f"set by any slice of bit {bit}, while at its own phase {input_text(verdict, bit, index)}")
    elif finding.check == SWING:
        what = f"{input_text(verdict, bit, index)}, set by the buffers bit{bit}_buffer_1 to bit{bit}_buffer_3"
    else:
        bound = (1 - RAIL_SHARE) * vdd if sequence[index] else RAIL_SHARE * vdd
        value = vdd / 2 + (1 if sequence[index] else -1) * (finding.margin + rail_limit(vdd))
        what = (f"Q[{bit}] was {value * 1e3:.0f} mV, against {'at least' if sequence[index] else 'at most'} "
                f"{bound * 1e3:.0f} mV ({RAIL_SHARE:.0%} of VDD from its rail), set by bit{bit}_convert_out")
    return (f"first miss at {verdict.rate:g} Gb/s: bit {bit}, {finding.check} check, judged bit "
            f"{index - LEAD_BITS + 1} of {PATTERN_LENGTH} ({level}), sampled {finding.offset * 1e12:.0f} ps after "
            f"it began at the driver's input: {what}; D[{bit}] about it {pattern_text(sequence, index)}")


def rung_text(verdict):
    latencies = ", ".join(f"{finding.offset * 1e12:.0f}" for finding in verdict.findings if finding.check == RAIL)
    word = "passed" if verdict.passed else "missed"
    return (f"rung {verdict.rate:g} Gb/s {word} in {verdict.cpu_seconds:.1f} s of CPU; "
            f"Q sampled {latencies} ps after each bit began at the drivers' inputs")


def rate_figure(climb):
    return NO_RATE if climb.highest is None else climb.highest


# Runs

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_rung(setup, rate):
    folder = Path(setup.folder) / f"{rate:g}gbps"
    where = f"{CELL} at {setup.corner}, {rate:g} Gb/s"
    started = child_seconds()
    try:
        ngspice.run(deck(setup, rate), folder, expected=(), where=where)
        verdict = judge(waveforms.read(folder / "waves.txt"), rate, setup.vdd)
    except (ngspice.SimulationError, waveforms.WaveformError, LaneRateError) as error:
        raise LaneRateError(f"{where}: {error}") from None
    return replace(verdict, cpu_seconds=child_seconds() - started)


def reported(verdict):
    print(rung_text(verdict), flush=True)
    return verdict


def settings(args):
    missing = [name for name, value in (("SIGNOFF_HEADER", args.header), ("SIGNOFF_NETLIST", args.netlist),
                                        ("SIGNOFF_DIR", args.dir), ("SIGNOFF_CORNER", args.corner),
                                        ("SIGNOFF_VDD", args.vdd)) if not value]
    if missing:
        raise LaneRateError(f"no {', '.join(missing)}; signoff sets them, or give the options")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise LaneRateError(f"{path}: no such file")
    try:
        vdd = float(args.vdd)
    except ValueError:
        raise LaneRateError(f"VDD {args.vdd!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise LaneRateError(f"VDD {args.vdd!r} is not a positive voltage")
    return Setup(Path(args.header), Path(args.netlist), Path(args.dir), args.corner, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.lane_rate")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, temperature and seed")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help=f"netlist that holds {CELL}")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder of the runs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        setup = settings(args)
        print(f"{CELL} at {setup.corner}, {setup.vdd:g} V: ladder {', '.join(f'{rate:g}' for rate in RATES_GBPS)} Gb/s")
        climb = ladder.climb(RATES_GBPS, lambda rate: reported(run_rung(setup, rate)))
    except (LaneRateError, ladder.LadderError) as error:
        print(f"lane_rate: {error}", file=sys.stderr)
        return 1
    if climb.miss is not None:
        print(miss_text(climb.miss.outcome))
    if climb.highest is None:
        print(f"the first rung missed, so the rate is below {RATES_GBPS[0]:g} Gb/s and is printed as {NO_RATE}")
    elif climb.topped:
        print(f"the top rung passed, so the rate is at least {climb.highest:g} Gb/s")
    print(f"{FIGURE} = {rate_figure(climb):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
