"""Datasheets of the CML buffer, the bias slice and the converters, from the sign-off run, the Liberty files and our own runs."""

import argparse
import csv
import json
import math
import os
import re
import shlex
import sys
import textwrap
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, circuits, crosscheck, ladder, liberty_reader, ngspice, verilog, waveforms

ROOT = Path(__file__).resolve().parent.parent
BUFFER = "bislice_cmlbuf_1"
BIAS = "bislice_bias"
CMOS2CML = "bislice_cmos2cml_1"
CML2CMOS = "bislice_cml2cmos_1"
CONVERTERS = (CMOS2CML, CML2CMOS)
TAP = "bislice_tap"
FILL = "bislice_fill"
PHYSICAL = (TAP, FILL)

# Rate ladder: the plan's rungs, continued for the buffer alone
RUNGS_GBPS = (*ladder.PLAN_RATES, 12.5, 16, 20, 25)
PATTERN = "0100110111000101"
COPIES = 2
EDGE_PS = 20
STAGES = 4
STAGE_LOAD_FF = 5
STEPS_PER_BIT = 100
PHASES_PER_BIT = 50

# The judge looks for the fourth stage's bits this far after the input's,
# which is several times the chain's latency at ss.
LATENCY_SEARCH_NS = 0.5

# A rung passes when the eye at its best phase stays open by this share of
# the full differential swing 2 VSW, every one at least VSW / 2 above zero
# and every zero as far below.
EYE_SHARE = 0.5

# Transfer curve: the differential input swept over the CML range
SWEEP_POINTS = 161

# Span of the bias plot after the supply step
STEP_VIEW_NS = (-5, 100)

# Liberty entries shown beside the bench's delay, at the models' table point
DELAY_SLEW_NS = verilog.TABLE_SLEW * 1e9
DELAY_LOAD_FF = verilog.TABLE_LOAD * 1e15

POWER_UNITS = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3, "1w": 1.0}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SIGNOFF_HINT = "run make signoff first, whose whole sign-off run writes it"


class DatasheetError(RuntimeError):
    pass


# Specification rows

@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    minimum: float
    maximum: float
    unit: str
    about: str
    corners: tuple
    figure: str = ""


@dataclass(frozen=True)
class Value:
    value: float
    unit: str
    netlist: str


def read_rows(limits_path, corners):
    """The [[spec]] rows of the limits file; a row without corners holds at every corner."""
    limits = tomllib.loads(Path(limits_path).read_text())
    names = tuple(corner.name for corner in corners)
    rows = []
    for entry in limits.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{limits_path}: row {entry.get('name')} has no limit")
        rows.append(Row(entry["name"], entry.get("cell", ""), entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), tuple(entry.get("corners", names)), entry.get("figure", "")))
    return rows


def read_values(path):
    """{(row, where): [Value, ...]} from the spec check's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; {SIGNOFF_HINT}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: value {text!r} of row {row} is not finite")
        values.setdefault((row, where), []).append(Value(value, unit, netlist))
    return values


def margin(row, value):
    """How far a value lies inside the row's limit, negative when it misses."""
    inside = []
    if row.minimum is not None:
        inside.append(value - row.minimum)
    if row.maximum is not None:
        inside.append(row.maximum - value)
    return min(inside)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value.value))


@dataclass(frozen=True)
class Measured:
    row: Row
    corner: str
    value: float

    @property
    def missed(self):
        return margin(self.row, self.value) < 0


def measured_rows(rows, values, cell, source, names=None):
    """The worst value of each row of the cell at each of its corners, in the order of the limits file."""
    found = []
    for row in rows:
        if row.cell != cell or (names is not None and row.name not in names):
            continue
        known = {where for name, where in values if name == row.name}
        stray = sorted(known - set(row.corners))
        if stray:
            raise DatasheetError(f"{source}: row {row.name} has values at {', '.join(stray)}, "
                                 f"where the limits file does not run it")
        for corner in row.corners:
            printed = values.get((row.name, corner))
            if not printed:
                raise DatasheetError(f"{source}: no value of row {row.name} at {corner}; {SIGNOFF_HINT}")
            netlists = sorted({value.netlist for value in printed if value.netlist != "layout"})
            if netlists:
                raise DatasheetError(f"{source}: row {row.name} at {corner} was run on the {', '.join(netlists)} "
                                     f"netlist, not on the extracted one")
            units = sorted({value.unit for value in printed if value.unit != row.unit})
            if units:
                raise DatasheetError(f"{source}: row {row.name} at {corner} is given in {', '.join(units)}, "
                                     f"the limit in {row.unit or 'no unit'}")
            found.append(Measured(row, corner, worst(row, printed).value))
    if not found:
        raise DatasheetError(f"{source}: the limits file holds no row of {cell}")
    return found


def read_report(path):
    """Verdict, signoff version and the spec check's status of the whole run."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; {SIGNOFF_HINT}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    missing = [key for key in ("version", "verdict", "checks") if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "status" not in spec:
        raise DatasheetError(f"{path}: the run has no spec check, so its values.csv is from another run; {SIGNOFF_HINT}")
    return {"version": str(report["version"]), "verdict": str(report["verdict"]), "spec": str(spec["status"])}


# Liberty

@dataclass(frozen=True)
class LibertyFigures:
    static_current: float
    delays: dict
    slew_ns: float
    load_ff: float


def nearest(axis, wanted):
    return int(np.argmin(np.abs(np.asarray(axis) - wanted)))


def liberty_number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is not finite: {text!r}")
    return value


def liberty_figures(path, corner, cell=BUFFER):
    """Static supply current, and the slower output's delay on each edge at the nearest table entry."""
    try:
        library = liberty_reader.read(path)
    except liberty_reader.LibertyError as error:
        raise DatasheetError(f"{error}; run make lib") from None
    if cell not in library.cells:
        raise DatasheetError(f"{path}: no cell {cell}")
    found = library.cells[cell]

    # Supply
    if "nom_voltage" not in library.attributes:
        raise DatasheetError(f"{path}: no nom_voltage")
    voltage = liberty_number(library.attributes["nom_voltage"], path, "nom_voltage")
    if not math.isclose(voltage, corner.vdd, rel_tol=1e-6):
        raise DatasheetError(f"{path}: nom_voltage {voltage:g} V, the corner {corner.name} has {corner.vdd:g} V")
    unit = library.attributes.get("leakage_power_unit", "").lower()
    if unit not in POWER_UNITS:
        raise DatasheetError(f"{path}: leakage_power_unit {unit!r} is not one of {', '.join(POWER_UNITS)}")
    if "cell_leakage_power" not in found.attributes:
        raise DatasheetError(f"{path}: cell {cell} has no cell_leakage_power")
    power = liberty_number(found.attributes["cell_leakage_power"], path, f"cell_leakage_power of {cell}")
    current = power * POWER_UNITS[unit] / corner.vdd

    # Delay
    time_unit, load_unit = library.units["time"], library.units["capacitance"]
    delays, entry = {}, None
    for pin in found.pins.values():
        if pin.direction != "output":
            continue
        if not pin.timing:
            raise DatasheetError(f"{path}: output {pin.name} of {cell} has no timing")
        for timing in pin.timing:
            for edge in ("rise", "fall"):
                table = timing.tables.get(f"cell_{edge}")
                if table is None:
                    raise DatasheetError(f"{path}: pin {pin.name} of {cell} has no cell_{edge}")
                row = nearest(np.array(table.index_1) * time_unit * 1e9, DELAY_SLEW_NS)
                column = nearest(np.array(table.index_2) * load_unit * 1e15, DELAY_LOAD_FF)
                point = (table.index_1[row] * time_unit * 1e9, table.index_2[column] * load_unit * 1e15)
                if entry not in (None, point):
                    raise DatasheetError(f"{path}: the tables of {cell} have different indices")
                entry = point
                delays[edge] = max(delays.get(edge, -math.inf), table.entry(row, column) * time_unit)
    if set(delays) != {"rise", "fall"}:
        raise DatasheetError(f"{path}: cell {cell} has no timing arcs")
    return LibertyFigures(current, delays, *entry)


# Decks

def model_lines(corner):
    return characterise.model_lines(corner) + [".option seed=1"]


def subcircuit_ports(path, cell):
    try:
        return crosscheck.subcircuit_ports(path, cell)
    except crosscheck.CrosscheckError as error:
        raise DatasheetError(str(error)) from None


def instance(name, cell, ports, nodes):
    """An instance line with its nodes given by port name."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise DatasheetError(f"{cell} has ports {', '.join(missing)} that the deck does not connect")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


@dataclass(frozen=True)
class Netlists:
    buffer: Path
    bias: Path

    @classmethod
    def find(cls, folder):
        paths = [Path(folder) / f"{cell}.spice" for cell in (BUFFER, BIAS)]
        for path in paths:
            if not path.is_file():
                raise DatasheetError(f"no extracted netlist {path}; run make extract")
        return cls(*paths)

    def header(self, title, corner):
        lines = [f"* {title} at {corner.name}", *model_lines(corner),
                 f'.include "{self.buffer.resolve()}"', f'.include "{self.bias.resolve()}"',
                 f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        lines.append(instance("xbias", BIAS, subcircuit_ports(self.bias, BIAS),
                              {"vbn": "vbn", "vbnl": "vbnl", "vdd": "vdd", "vss": "vss"}))
        return lines

    def buffer_line(self, name, inputs, outputs):
        nodes = {"inp": inputs[0], "inn": inputs[1], "outp": outputs[0], "outn": outputs[1],
                 "vbn": "vbn", "vdd": "vdd", "vss": "vss"}
        return instance(name, BUFFER, subcircuit_ports(self.buffer, BUFFER), nodes)


def bits():
    return [int(bit) for bit in PATTERN * COPIES]


def pattern_source(name, node, levels, bit_time, sequence=None):
    """A PWL source through the pattern or the given bits, each change an EDGE_PS ramp centred on the bit boundary."""
    sequence = bits() if sequence is None else list(sequence)
    edge = EDGE_PS * 1e-12
    points = [(0.0, levels[sequence[0]])]
    for index in range(1, len(sequence)):
        if sequence[index] != sequence[index - 1]:
            boundary = index * bit_time
            points += [(boundary - edge / 2, levels[sequence[index - 1]]), (boundary + edge / 2, levels[sequence[index]])]
    text = " ".join(f"{moment:.6e} {level:.9g}" for moment, level in points)
    return f"{name} {node} 0 pwl({text})"


def stop_time(bit_time):
    return len(bits()) * bit_time + max(bit_time, LATENCY_SEARCH_NS * 1e-9) + bit_time


def rate_deck(netlists, corner, rate_gbps):
    bit_time = 1e-9 / rate_gbps
    swing = corner.vdd / 3
    high, low = corner.vdd, corner.vdd - swing
    lines = netlists.header(f"{BUFFER} chain at {rate_gbps:g} Gb/s", corner)
    lines.append(pattern_source("vinp", "inp", {1: high, 0: low}, bit_time))
    lines.append(pattern_source("vinn", "inn", {1: low, 0: high}, bit_time))

    # Chain, each output loaded by the next buffer and 5 fF; the fifth buffer loads the fourth
    nodes = [("inp", "inn")] + [(f"p{stage}", f"n{stage}") for stage in range(1, STAGES + 2)]
    for stage in range(1, STAGES + 2):
        lines.append(netlists.buffer_line(f"x{stage}", nodes[stage - 1], nodes[stage]))
    for stage in range(1, STAGES + 2):
        lines += [f"c{node} {node} 0 {STAGE_LOAD_FF:g}f" for node in nodes[stage]]

    step = bit_time / STEPS_PER_BIT
    last = nodes[STAGES]
    lines += [characterise.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {step:.6e} {stop_time(bit_time):.6e} 0 {step:.6e}",
              f"wrdata waves.txt v(inp) v(inn) v({last[0]}) v({last[1]})", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer_deck(netlists, corner):
    swing = corner.vdd / 3
    lines = netlists.header(f"{BUFFER} transfer curve", corner)
    lines += [f"vcommon common 0 {corner.vdd - swing / 2:.9g}", "vdiff diff 0 0",
              "einp inp common diff 0 0.5", "einn inn common diff 0 -0.5",
              netlists.buffer_line("xdut", ("inp", "inn"), ("outp", "outn")),
              netlists.buffer_line("xload", ("outp", "outn"), ("loadp", "loadn"))]
    step = 2 * swing / (SWEEP_POINTS - 1)
    lines += [characterise.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vdiff {-swing:.9g} {swing + step / 2:.9g} {step:.9g}",
              "let vin = v(inp) - v(inn)", "let vout = v(outp) - v(outn)",
              "wrdata sweep.txt vin vout", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Rate judge

@dataclass(frozen=True)
class Eye:
    passed: bool
    margin: float
    offset: float


def judge(time, differential, bit_time, swing):
    """The judged copy sampled at the best offset after each input bit.

    The offset runs over at least one bit and over LATENCY_SEARCH_NS, so the
    samples may lie some bits behind their input bits. The margin is the
    least distance past VSW / 2 on the right side of zero, over the bits.
    """
    sequence = np.array(bits())
    judged = np.arange(len(PATTERN) * (COPIES - 1), len(sequence))
    sign = 2 * sequence[judged] - 1
    span = max(bit_time, LATENCY_SEARCH_NS * 1e-9)

    # Past one pattern the search would take a copy for the next one
    if span >= len(PATTERN) * bit_time:
        raise DatasheetError(f"a search over {span:g} s reaches past one pattern of {len(PATTERN)} bits")
    offsets = np.arange(int(math.ceil(span / bit_time * PHASES_PER_BIT))) * bit_time / PHASES_PER_BIT
    moments = judged[None, :] * bit_time + offsets[:, None]
    if time[0] > 0 or time[-1] < moments.max():
        raise DatasheetError(f"the waveform runs from {time[0]:g} s to {time[-1]:g} s, "
                             f"not over the judged bits up to {moments.max():g} s")
    samples = np.interp(moments, time, differential)
    bound = EYE_SHARE * 2 * swing / 2
    margins = (sign[None, :] * samples).min(axis=1) - bound
    best = int(np.argmax(margins))
    return Eye(bool(margins[best] >= 0), float(margins[best]), float(offsets[best]))


# Cross-checks

# The transfer sweep's slope and the bench's AC gain are two simulations of one figure
SLOPE_AGREEMENT = 0.03

# A linear chain of first-order stages, each with tau = delay / 0.69 from the
# bench's delay row, opens the ladder's eye up to a rate by hand. The real
# stages limit, which restores the swing, so the ladder reaches a higher rung.
# The band still shuts out a factor of 2 either way.
RATE_RATIO = (1.2, 2.4)
HAND_STAGES = 4


def step_share(x, stages=HAND_STAGES):
    """Step response of a chain of equal first-order stages, at x time constants."""
    if x <= 0:
        return 0.0
    return 1 - math.exp(-x) * sum(x ** k / math.factorial(k) for k in range(stages))


def isolated_bit_peak(bit_time, tau, points=2000):
    """Peak of the chain's response to one bit, as a share of a full step."""
    times = np.linspace(0, bit_time + 12 * tau, points)
    return max(step_share(t / tau) - step_share((t - bit_time) / tau) for t in times)


def hand_rate(delay, bisections=50):
    """The rate in Gb/s at which an isolated bit opens the linear chain's eye by EYE_SHARE."""
    if not delay > 0:
        raise DatasheetError(f"the bench's delay {delay!r} is not positive")
    tau = delay / 0.69
    low, high = 0.1, 1000.0
    for _ in range(bisections):
        middle = (low + high) / 2
        if 2 * isolated_bit_peak(1e-9 / middle, tau) - 1 >= EYE_SHARE:
            low = middle
        else:
            high = middle
    return low


def check_slope(slope, gain, corner):
    if abs(slope - gain) > SLOPE_AGREEMENT * abs(gain):
        raise DatasheetError(f"at {corner} the transfer sweep's slope {slope:.4g} and the bench's gain {gain:.4g} "
                             f"differ by more than {100 * SLOPE_AGREEMENT:g}%")


def check_rate(measured, by_hand, corner):
    if measured is None:
        raise DatasheetError(f"at {corner} the ladder passed no rung, against {by_hand:.3g} Gb/s by hand")
    ratio = measured / by_hand
    if not RATE_RATIO[0] <= ratio <= RATE_RATIO[1]:
        raise DatasheetError(f"at {corner} the ladder's {measured:g} Gb/s is {ratio:.2f} times the {by_hand:.3g} Gb/s "
                             f"of the linear chain by hand, outside {RATE_RATIO[0]:g} to {RATE_RATIO[1]:g}")


def row_value(found, name, corner):
    for item in found:
        if item.row.name == name and item.corner == corner:
            return item.value
    raise DatasheetError(f"no value of row {name} at {corner}; {SIGNOFF_HINT}")


# Runs

@dataclass(frozen=True)
class Rung:
    corner: str
    rate: float
    eye: Eye
    folder: Path

    @property
    def passed(self):
        return self.eye.passed


@dataclass(frozen=True)
class Sweep:
    corner: str
    inputs: np.ndarray
    outputs: np.ndarray

    @property
    def slope(self):
        """Gain at zero input, the central difference about the point nearest zero."""
        middle = nearest(self.inputs, 0.0)
        if not 0 < middle < len(self.inputs) - 1:
            raise DatasheetError(f"the transfer sweep at {self.corner} does not run through zero")
        return float((self.outputs[middle + 1] - self.outputs[middle - 1])
                     / (self.inputs[middle + 1] - self.inputs[middle - 1]))


def read_sweep(path, corner):
    """The wrdata file of the transfer deck: the sweep, vin and vout, SWEEP_POINTS rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the transfer run at {corner} wrote nothing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != ["vin", "vout"]:
        raise DatasheetError(f"{path}: the first line does not name the sweep, vin and vout")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is not a row of numbers") from None
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise DatasheetError(f"{path}: line {number} does not hold three finite numbers")
        rows.append(row)
    if len(rows) != SWEEP_POINTS:
        raise DatasheetError(f"{path}: {len(rows)} points, the sweep has {SWEEP_POINTS}")
    data = np.array(rows)
    return Sweep(corner, data[:, 1], data[:, 2])


def run_rung(netlists, corner, rate, runs):
    folder = Path(runs) / "rate" / corner.name / f"{rate:g}gbps"
    where = f"{BUFFER} chain at {corner.name}, {rate:g} Gb/s"
    try:
        ngspice.run(rate_deck(netlists, corner, rate), folder, expected=(), where=where)
        waves = waveforms.read(folder / "waves.txt")
        differential = waves[f"v(p{STAGES})"] - waves[f"v(n{STAGES})"]
        eye = judge(waves.time, differential, 1e-9 / rate, corner.vdd / 3)
    except (ngspice.SimulationError, waveforms.WaveformError, DatasheetError) as error:
        raise DatasheetError(f"{where}: {error}") from None
    return Rung(corner.name, rate, eye, folder)


def run_sweep(netlists, corner, runs):
    folder = Path(runs) / "transfer" / corner.name
    where = f"{BUFFER} transfer curve at {corner.name}"
    try:
        ngspice.run(transfer_deck(netlists, corner), folder, expected=(), where=where)
    except ngspice.SimulationError as error:
        raise DatasheetError(str(error)) from None
    return read_sweep(folder / "sweep.txt", corner.name)


def climb(netlists, corner, runs):
    return ladder.climb(RUNGS_GBPS, lambda rate: run_rung(netlists, corner, rate, runs))


def simulate(netlists, corners, runs, jobs):
    """Each corner's ladder on a thread of its own, one rung after another, beside the transfer sweeps."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2 * len(corners)))) as pool:
        climbs = {corner.name: pool.submit(climb, netlists, corner, runs) for corner in corners}
        sweeps = {corner.name: pool.submit(run_sweep, netlists, corner, runs) for corner in corners}
        return ({name: future.result() for name, future in climbs.items()},
                {name: future.result() for name, future in sweeps.items()})


def maximum_rate(climbs, corner):
    return climbs[corner].highest, climbs[corner].topped


def rate_text(highest, topped):
    if highest is None:
        return f"below {RUNGS_GBPS[0]:g} Gb/s"
    return f"at least {highest:g} Gb/s" if topped else f"{highest:g} Gb/s"


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 1.0,
                         "figure.dpi": 90, "savefig.dpi": 90})
    return plt


def save(figure, path):
    """A PNG without the software and date chunks, so the same data gives the same file."""
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    figure.clear()


def plot_transfer(sweeps, corners, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    for corner in corners:
        sweep = sweeps[corner.name]
        axes.plot(sweep.inputs, sweep.outputs, label=f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C")
    axes.set_xlabel("VINP - VINN (V)")
    axes.set_ylabel("VOUTP - VOUTN (V)")
    axes.legend(loc="upper left")
    save(figure, path)
    plt.close(figure)


def plot_rate(climbs, corners, path):
    plt = pyplot()
    figure, panels = plt.subplots(len(corners), 1, figsize=(6.0, 1.9 * len(corners)))
    for axes, corner in zip(np.atleast_1d(panels), corners):
        highest, _ = maximum_rate(climbs, corner.name)
        rung = climbs[corner.name].outcome(highest if highest is not None else RUNGS_GBPS[0])
        waves = waveforms.read(rung.folder / "waves.txt")
        bit_time = 1e-9 / rung.rate
        differential = waves[f"v(p{STAGES})"] - waves[f"v(n{STAGES})"]
        axes.plot(waves.time * 1e9, differential, color="C0")
        bound = EYE_SHARE * corner.vdd / 3
        for level in (bound, -bound):
            axes.axhline(level, color="C3", linestyle="--", linewidth=0.7)
        judged = np.arange(len(PATTERN) * (COPIES - 1), len(PATTERN) * COPIES)
        moments = judged * bit_time + rung.eye.offset
        axes.plot(moments * 1e9, np.interp(moments, waves.time, differential), "o", color="C1", markersize=2.5)
        axes.axvspan(judged[0] * bit_time * 1e9, (judged[-1] + 1) * bit_time * 1e9, color="0.92", zorder=0)
        verdict = "passed" if rung.eye.passed else "missed"
        axes.set_title(f"{corner.name}, {rung.rate:g} Gb/s ({verdict})", fontsize=8)
        axes.set_ylabel("stage 4 (V)")
    axes.set_xlabel("time (ns)")
    save(figure, path)
    plt.close(figure)


def plot_bias(waves_by_corner, step_at, path):
    plt = pyplot()
    figure, (start, step) = plt.subplots(1, 2, figsize=(6.4, 2.6))
    for index, (corner, waves) in enumerate(waves_by_corner.items()):
        before = waves.time <= step_at
        for name, style in (("v(vbn)", "-"), ("v(vbnl)", "--")):
            label = f"{name[2:-1].upper()}, {corner}"
            start.plot(waves.time[before] * 1e6, waves[name][before], style, color=f"C{index}", label=label)
            after = (waves.time >= step_at + STEP_VIEW_NS[0] * 1e-9) & (waves.time <= step_at + STEP_VIEW_NS[1] * 1e-9)
            level = np.interp(step_at, waves.time, waves[name])
            step.plot((waves.time[after] - step_at) * 1e9, (waves[name][after] - level) * 1e3, style,
                      color=f"C{index}", label=label)
    start.set_xlabel("time (us)")
    start.set_ylabel("V")
    start.set_title("start-up", fontsize=8)
    step.set_xlabel("time after the step (ns)")
    step.set_ylabel("change (mV)")
    step.set_title("5% supply step", fontsize=8)
    start.legend(loc="upper left", fontsize=7)
    save(figure, path)
    plt.close(figure)


# Text

PORT_USES = {
    BUFFER: {
        "INP": "true input, Metal2 stub on the left edge",
        "INN": "complement input, Metal2 stub on the left edge",
        "OUTP": "true output, which follows INP, Metal2 stub on the right edge on the track of INP",
        "OUTN": "complement output, Metal2 stub on the right edge on the track of INN",
        "VBN": "tail gate bias from the bias slice, Metal3 track across the slice",
        "VDD": "Metal1 rail centred on the top edge, with via stacks to Metal5 pads for the tiler's straps",
        "VSS": "Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads",
    },
    BIAS: {
        "VBN": "tail gate bias of the two-high stacks, on the VBN track of each of the three rows",
        "VBNL": "tail gate bias of the three-high stacks, on the VBNL track of each row",
        "VDD": "Metal1 rails at 7.56 and 22.68 um, joined inside by Metal4, with via stacks to Metal5 pads",
        "VSS": "Metal1 rails at 0 and 15.12 um, joined inside by Metal4, with via stacks to Metal5 pads",
    },
}
PORT_USES[CMOS2CML] = {
    "A": "CMOS input, Metal2 stub on the left edge on the A track",
    "OUTP": "true CML output, above OUTN while A is high, Metal2 stub on the right edge on the buffer's INP track",
    "OUTN": "complement CML output, Metal2 stub on the right edge on the buffer's INN track",
    "VBN": "tail gate bias from the bias slice, Metal3 track across the slice",
    "VDD": "Metal1 rail centred on the top edge, with via stacks to Metal5 pads",
    "VSS": "Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads",
}
PORT_USES[CML2CMOS] = {
    "INP": "true CML input, Metal2 stub on the left edge on the buffer's OUTP track",
    "INN": "complement CML input, Metal2 stub on the left edge on the buffer's OUTN track",
    "Y": "CMOS output, high while INP is above INN, Metal2 stub on the right edge on the Y track",
    "VBN": "tail gate bias from the bias slice, Metal3 track across the slice",
    "VDD": "Metal1 rail centred on the top edge, with via stacks to Metal5 pads",
    "VSS": "Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads",
}
PORT_USES[TAP] = {
    "VDD": "Metal1 rails at 7.56 and 22.68 um, joined inside by Metal4, with via stacks to Metal5 pads",
    "VSS": "Metal1 rails at 0 and 15.12 um, joined inside by Metal4, with via stacks to Metal5 pads",
}
PORT_USES[FILL] = {
    "VDD": "Metal1 rail centred on the top edge, with via stacks to Metal5 pads",
    "VSS": "Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads",
}
DIRECTIONS = {"input": "in", "output": "out", "power": "supply", "ground": "supply"}
BIAS_PINS = ("VBN", "VBNL")


def number(value):
    """Four significant digits, never in exponent form."""
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def quantity(value, unit):
    return f"{number(value)} {unit}" if unit else number(value)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    return f"at most {row.maximum:g}{unit}"


def missed_text(found):
    return (f"``{found.row.name}`` at {found.corner}: {quantity(found.value, found.row.unit)} "
            f"against {limit_text(found.row)}")


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), width=78) + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            marker = "   * -" if index == 0 else "     -"
            text = " ".join(str(cell).split())
            if not text:
                lines.append(marker)
                continue
            lines += textwrap.wrap(text, width=78, initial_indent=marker + " ", subsequent_indent=" " * 7)
    return lines + [""]


def figure(name, caption):
    return [f".. figure:: {name}", f"   :alt: {caption.split('.')[0]}", ""] + ["   " + line if line else ""
                                                                           for line in paragraph(caption)]


def relative(path):
    path = Path(path)
    resolved = path.resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


def port_table(cell, circuit):
    uses = PORT_USES[cell]
    missing = [port for port in circuit.ports if port not in uses]
    if missing:
        raise DatasheetError(f"{cell}: the datasheet has no use for ports {', '.join(missing)}")
    rows = []
    for port in circuit.ports:
        direction = DIRECTIONS[circuit.directions[port]]
        if port in BIAS_PINS and direction != "supply":
            direction = f"bias {direction}"
        rows.append([port, direction, uses[port]])
    return list_table("Ports", ["Port", "Direction", "Use"], rows, widths=[12, 14, 74])


def corner_section(corners):
    words = {"typ": "typical"}
    rows = []
    for corner in corners:
        passives = words.get(corner.res, corner.res) if corner.res == corner.cap else \
            f"resistors {words.get(corner.res, corner.res)}, capacitors {words.get(corner.cap, corner.cap)}"
        rows.append([corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", passives])
    lines = heading("Corners", "-")
    lines += list_table("Corners that were run", ["Corner", "Process", "VDD", "Temperature", "Resistors and capacitors"],
                        rows)
    lines += paragraph("The ff corner (1.32 V, -40 C), which the plan keeps for the datasheets, was not run, "
                       "so no figure here is given at ff.")
    return lines


def rows_table(title, found, corners):
    """One line for each specification row: its name, figure, value at each corner and limit."""
    names = [corner.name for corner in corners]
    rows = []
    for name, items in by_corner(found, corners).items():
        row = next(iter(items.values())).row
        rows.append([f"``{name}``", row.about, *(row_cell(items.get(corner)) for corner in names), limit_text(row)])
    return list_table(title, ["Row", "Figure", *names, "Limit"], rows, widths=[20, 40, 13, 13, 14])


def missed_section(found):
    lines = heading("Cases that missed", "-")
    missed = [item for item in found if item.missed]
    if not missed:
        return lines + paragraph("No row missed its limit at any corner that was run.")
    lines += paragraph("These rows missed their limits in the sign-off run.")
    return lines + [f"* {missed_text(item)}" for item in missed] + [""]


def by_corner(found, corners):
    """{row name: {corner: Measured}} in the order of the limits file."""
    table = {}
    for item in found:
        table.setdefault(item.row.name, {})[item.corner] = item
    return table


def row_cell(item):
    if item is None:
        return "not run"
    text = quantity(item.value, item.row.unit)
    return f"{text}, missed" if item.missed else text


def signoff_run(report):
    return (f"The spec check of the whole run of ``signoff run signoff/bislice.toml`` (signoff {report['version']}). "
            f"The run's verdict was {report['verdict']}, and its spec check's status was {report['spec']}.")


@dataclass
class BufferSheet:
    corners: list
    found: list
    tail: list
    liberty: dict
    climbs: dict
    sweeps: dict
    report: dict
    size: tuple
    values_path: Path
    netlists: Netlists
    ngspice_version: str
    hand_rates: dict

    TRANSFER = f"{BUFFER}_transfer.png"
    RATE = f"{BUFFER}_rate.png"

    def measured(self):
        names = [corner.name for corner in self.corners]
        rows = []
        for name, items in by_corner(self.found + self.tail, self.corners).items():
            row = next(iter(items.values())).row
            rows.append([row.about, *(row_cell(items.get(corner)) for corner in names), limit_text(row),
                         f"sign-off, ``{name}``"])
        rows.append(["Static supply current of the characterisation, the cell's leakage power over VDD",
                     *(f"{number(self.liberty[corner].static_current * 1e6)} uA" for corner in names), "",
                     "characterisation"])
        first = self.liberty[names[0]]
        for edge, word in (("rise", "rising"), ("fall", "falling")):
            rows.append([f"Delay of the slower output, {word}, from the Liberty table at an input slew of "
                         f"{first.slew_ns:g} ns and a load of {first.load_ff:g} fF",
                         *(f"{number(self.liberty[corner].delays[edge] * 1e12)} ps" for corner in names), "",
                         "characterisation"])
        rows.append(["Slope of the transfer curve at zero input",
                     *(f"{number(self.sweeps[corner].slope)} V/V" for corner in names), "", "transfer sweep"])
        rows.append(["Maximum rate of a chain of four buffers (section Maximum rate)",
                     *(rate_text(*maximum_rate(self.climbs, corner)) for corner in names), "", "rate ladder"])
        rows.append(["The same for a linear chain of four first-order stages with the bench's delay, by hand",
                     *(f"{number(self.hand_rates[corner])} Gb/s" for corner in names), "", "hand calculation"])
        return list_table("Measured figures", ["Figure", *names, "Limit", "Run"], rows, widths=[40, 13, 13, 13, 21])

    def rung_table(self):
        names = [corner.name for corner in self.corners]
        rows = []
        for rate in RUNGS_GBPS:
            cells = []
            for corner in names:
                rung = self.climbs[corner].outcome(rate)
                if rung is None:
                    cells.append("not run")
                    continue
                cells.append(f"{'passed' if rung.passed else 'missed'}, {number(rung.eye.margin * 1e3)} mV")
            rows.append([f"{rate:g} Gb/s", *cells])
        return list_table("Rungs of the rate ladder, with the eye's margin past VSW / 2",
                          ["Rate", *names], rows, widths=[30, 35, 35])

    def text(self):
        names = [corner.name for corner in self.corners]
        lines = heading(f"Datasheet of the CML buffer {BUFFER}", "=")
        lines += heading("Design", "-")
        lines += paragraph(
            f"{BUFFER} is the CML buffer of the lanes, {self.size[0]:g} x {self.size[1]:g} um. A differential pair "
            "steers the tail current I_T, which the bias slice sets through VBN, into one of two rppd loads R_L, "
            "so each output swings by VSW = VDD / 3 below VDD and OUTP follows INP. The figures below were "
            "measured on the netlists that ``signoff extract`` wrote from the layout, with the extracted bias "
            "slice on VBN. Each one names its run, and the section Runs says what each run was.")
        lines += port_table(BUFFER, circuits.CMLBUF_1)
        lines += corner_section(self.corners)

        lines += heading("Measured figures", "-")
        lines += paragraph(
            "The swing, gain, delay and common mode are the specification's rows of the buffer, and the tail "
            "current is given twice: as the static supply current of the characterisation and as the bias bench's "
            "row, a share of I_T = VSW / R_L. The Liberty delay is the slower of OUTP and OUTN at the table "
            "entry nearest an input slew of "
            f"{DELAY_SLEW_NS:g} ns and a load of {DELAY_LOAD_FF:g} fF, one buffer's input and 5 fF, as in the Verilog model. The bench's "
            "delay is another figure, since its stage is driven by a buffer rather than a ramp and drives one "
            "buffer and 5 fF.")
        lines += self.measured()
        lines += missed_section(self.found + self.tail)

        lines += heading("Transfer curve", "-")
        lines += paragraph(
            "One buffer, loaded by a second one, has its differential input swept from -VSW to VSW around the "
            "balance common mode VDD - VSW / 2. The slope at zero is the gain at balance, "
            + " and ".join(f"{number(self.sweeps[name].slope)} at {name}" for name in names) + ".")
        lines += figure(self.TRANSFER, "Differential output against differential input of one buffer loaded by "
                        "another, from the transfer sweep at " + " and ".join(names) + ".")

        lines += heading("Maximum rate", "-")
        lines += paragraph(
            f"A chain of four buffers on one extracted bias slice, each output loaded by the next buffer and "
            f"{STAGE_LOAD_FF:g} fF, is driven by ideal CML sources. INP and INN move between VDD and VDD - VSW with "
            f"{EDGE_PS:g} ps edges through the pattern {PATTERN}, twice, which holds isolated ones and zeros and "
            "runs of three. The first copy is not judged. A rung passes when, at the best sampling phase, every "
            "bit of the second copy at the fourth stage's differential output lies on the side of zero that its "
            "input bit gives, by at least VSW / 2, so that the eye is open by half the full differential swing 2 VSW. The samples may "
            f"lie up to {LATENCY_SEARCH_NS:g} ns, or one bit if that is longer, behind their input bits.")
        lines += paragraph(
            "The ladder is the plan's 2, 2.5, 3, 4, 5, 6, 8 and 10 Gb/s, continued with 12.5, 16, 20 and 25 Gb/s, "
            "since no CMOS end limits a chain of buffers. Each corner climbs it from the bottom, one run a rung, "
            "and stops at the first rung that misses. The maximum rate is the highest rung passed below it, and "
            "the rungs above it are not run.")
        lines += self.rung_table()
        lines += figure(self.RATE, "Differential output of the fourth stage at the maximum rate, from the rate "
                        "ladder. The dots are the samples of the judged copy at the best phase, on the shaded "
                        "span, and the dashed lines lie at VSW / 2 either side of zero.")

        lines += heading("Runs", "-")
        libs = " and ".join(f"``{relative(corner.lib)}``" for corner in self.corners)
        netlists = f"``{relative(self.netlists.buffer)}`` and ``{relative(self.netlists.bias)}``"
        lines += list_table("Runs behind the figures", ["Run", "What was run"], [
            ["sign-off", signoff_run(self.report) + " A bench that prints a row twice at a corner, once for each "
                         f"output, has the value nearer the limit given here. The values are in "
                         f"``{relative(self.values_path)}``."],
            ["characterisation", f"``python -m bislice.characterise {BUFFER}``, ngspice on the extracted netlists, "
                                 f"which wrote {libs}."],
            ["transfer sweep", f"A DC sweep of {SWEEP_POINTS} points by ``python -m bislice.datasheet``, "
                               f"{self.ngspice_version} on {netlists}."],
            ["rate ladder", f"One transient a rung by ``python -m bislice.datasheet``, {self.ngspice_version} on "
                            f"{netlists}, with one thread a run and a largest time step of 1/{STEPS_PER_BIT} "
                            "of a bit."],
            ["hand calculation", f"A chain of {HAND_STAGES} equal first-order stages, each with a time constant of the "
                                 "bench's delay row over 0.69, and the rate at which one isolated bit opens "
                                 "the ladder's eye, by ``python -m bislice.datasheet``. The real stages limit and "
                                 "restore the swing, so the ladder must reach "
                                 f"{RATE_RATIO[0]:g} to {RATE_RATIO[1]:g} times this rate, or the datasheet "
                                 "is not written. The transfer sweep's slope must also lie within "
                                 f"{100 * SLOPE_AGREEMENT:g}% of the bench's gain row."],
        ], widths=[20, 80])

        lines += heading("What was not run", "-")
        lines += paragraph(
            "The ff corner was not run, and no mismatch was simulated. The rate ladder uses a 16-bit pattern "
            "rather than a PRBS, so it shows no effect of runs longer than three bits. The Liberty delay is a "
            "table entry, not an interpolation to the named slew and load.")
        return "\n".join(lines).rstrip("\n") + "\n"


@dataclass
class BiasSheet:
    corners: list
    found: list
    report: dict
    size: tuple
    values_path: Path
    waves_paths: dict
    times: tuple

    STARTUP = f"{BIAS}_startup.png"

    def text(self):
        names = [corner.name for corner in self.corners]
        lines = heading(f"Datasheet of the bias slice {BIAS}", "=")
        lines += heading("Design", "-")
        lines += paragraph(
            f"{BIAS} is the replica bias of a lane, {self.size[0]:g} x {self.size[1]:g} um. It holds the drop "
            "across a replica of the loads at VSW = VDD / 3, so that every CML stage on its outputs swings by VSW "
            "and carries I_T = VSW / R_L at every corner. VBN biases the two-high stacks of the buffers and "
            "converters, and VBNL the three-high stacks of the latch and the divider. Its circuit and sizing are "
            'in the design note "Bias slice bislice_bias".')
        lines += port_table(BIAS, circuits.BIAS)
        lines += corner_section(self.corners)

        lines += heading("Measured rows", "-")
        lines += paragraph(
            "The bias bench holds the extracted bias slice with the VBN load of one data lane, fifteen extracted "
            "buffers, and one more buffer whose supply current is the tail current. Every figure comes from the "
            "sign-off run.")
        lines += rows_table("Specification rows of the bias slice (sign-off run)", self.found, self.corners)
        lines += missed_section(self.found)

        lines += heading("Start-up and supply step", "-")
        ramp_end, step_at, _ = self.times
        lines += paragraph(
            f"The supply of the bench ramps up in {ramp_end * 1e6:g} us, holds until {step_at * 1e6:g} us and then "
            "steps up by 5% in 100 ps. The plot shows VBN and VBNL during the ramp and hold, and their change "
            "after the step, from the waveforms of the bias bench that the sign-off run wrote at "
            + " and ".join(names) + ".")
        lines += figure(self.STARTUP, "VBN and VBNL during start-up and after a 5% supply step, from the bias "
                        "bench of the sign-off run.")

        lines += heading("Runs", "-")
        waves = " and ".join(f"``{relative(path)}``" for path in self.waves_paths.values())
        lines += list_table("Runs behind the figures", ["Run", "What was run"], [
            ["sign-off", signoff_run(self.report) + f" The values are in ``{relative(self.values_path)}`` and the "
                                                    f"waveforms in {waves}."],
        ], widths=[20, 80])

        lines += heading("What was not run", "-")
        lines += paragraph("The ff corner was not run, and no mismatch was simulated. The VBNL replica was not "
                           "checked against a latch, since the latch is not built yet.")
        return "\n".join(lines).rstrip("\n") + "\n"


# Tap and fill sheets

PHYSICAL_TEXT = {
    TAP: ("tap and end slice", circuits.TAP,
          "{cell} is the tap and end slice of a lane, {width:g} x {height:g} um, three rows high. It sits in the "
          "lane's head beside the bias slice. Each row has its substrate tap under the VSS rail and its well tap "
          "under the VDD rail, the NWell band and both bias tracks, so the lane's rails, wells and Metal3 tracks "
          "run through it, and Metal4 straps join the rails of its rows as in the bias slice. It holds no device."),
    FILL: ("filler", circuits.FILL,
           "{cell} is the filler of a row, {width:g} x {height:g} um, two width grids. It holds only what every "
           "slice draws, the rails with their via stacks, the taps under them, the NWell band and both bias "
           "tracks, so a gap in a row keeps its wells, rails and tracks continuous. One width grid would leave "
           "the pSD of its tap strip under the kit's minimum area when the filler stands alone."),
}


@dataclass
class PhysicalSheet:
    cell: str
    corners: list
    found: list
    report: dict
    size: tuple
    values_path: Path
    liberty: dict

    def text(self):
        title, circuit, design = PHYSICAL_TEXT[self.cell]
        lines = heading(f"Datasheet of the {title} {self.cell}", "=")
        lines += heading("Design", "-")
        lines += paragraph(design.format(cell=self.cell, width=self.size[0], height=self.size[1]))
        lines += port_table(self.cell, circuit)
        lines += corner_section(self.corners)

        lines += heading("Measured rows", "-")
        lines += paragraph(
            "The tapfill bench holds the extracted tap slice and the extracted filler, each on a supply source of "
            "its own, and prints the current that each draws from VDD at the operating point. A slice with no "
            "device must draw none, so a row fails on a short or a stray device that the extraction keeps. "
            "The figures come from the sign-off run.")
        lines += rows_table(f"Specification rows of {self.cell} (sign-off run)", self.found, self.corners)
        lines += missed_section(self.found)

        lines += heading("Views", "-")
        lines += paragraph(
            "The Liberty files give the slice its area, " + " and ".join(
                f"{number(area)} um\\ :sup:`2` at {corner}" for corner, area in self.liberty.items())
            + ", and its supply pins, with no signal pin and no leakage. The Verilog model has the supply pins "
            "alone, under USE_POWER_PINS.")

        lines += heading("Runs", "-")
        lines += list_table("Runs behind the figures", ["Run", "What was run"], [
            ["sign-off", signoff_run(self.report) + f" The values are in ``{relative(self.values_path)}``."],
        ], widths=[20, 80])

        lines += heading("What was not run", "-")
        lines += paragraph("The ff corner was not run. The well and substrate tie resistances were not extracted, "
                           "since the sign-off extraction gives capacitance only.")
        return "\n".join(lines).rstrip("\n") + "\n"


# Liberty areas are written to six digits
AREA_TOLERANCE = 1e-3


def check_area(cell, areas, size):
    for corner, area in areas.items():
        if abs(area - size[0] * size[1]) > AREA_TOLERANCE:
            raise DatasheetError(f"{cell}: the Liberty at {corner} gives an area of {area:g} um2, "
                                 f"the LEF {size[0]:g} x {size[1]:g} um")


def liberty_area(path, cell):
    """The area of a cell in one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run make lib")
    text = path.read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise DatasheetError(f"{path}: no cell {cell}")
    words = text[start:start + 200].split()
    if "area" not in words:
        raise DatasheetError(f"{path}: cell {cell} has no area")
    return liberty_number(words[words.index("area") + 2].rstrip(";"), path, f"area of {cell}")


# Converter sheets

@dataclass(frozen=True)
class ConverterText:
    title: str
    circuit: object
    design: str
    bench: str


CONVERTER_TEXT = {
    CMOS2CML: ConverterText(
        "CMOS to CML converter", circuits.CMOS2CML_1,
        "{cell} turns the CMOS input A of a lane into the CML pair OUTP and OUTN, {width:g} x {height:g} um. Three "
        "inverters make the pair's gate signals, the complement AN in one stage and the true AT in two, so AT "
        "lags AN by about one gate delay (finding D2 of the converter review). They drive a differential pair like "
        "the buffer's, whose "
        "tail current the bias slice sets through VBN, so each output swings by VSW = VDD / 3 below VDD, and OUTP "
        "lies above OUTN while A is high.",
        "The cmos2cml bench drives A from 0 to VDD with 50 ps edges and loads each output with one "
        "bislice_cmlbuf_1 and 5 fF. A second converter, held with A high and loaded in the same way, gives the "
        "static high state."),
    CML2CMOS: ConverterText(
        "CML to CMOS converter", circuits.CML2CMOS_1,
        "{cell} turns the CML pair INP and INN into the CMOS output Y, {width:g} x {height:g} um. A differential "
        "pair with a PMOS current-mirror load, whose tail current the bias slice sets through VBN, gives one "
        "single-ended signal, and two inverters in series restore it to the rails, so that Y is high while INP "
        "lies above INN.",
        "The cml2cmos bench drives INP and INN through one bislice_cmlbuf_1 from ideal CML sources, with bits "
        "of 400 ps and a long low bit, and loads Y with 10 fF. The levels are sampled at the end of each bit."),
}

# The sign-off run and our run on Magic's netlist are the same deck on the
# same netlists, so they must agree to the digits that both print.
SIGNOFF_AGREEMENT = 1e-4


def agrees(first, second):
    return abs(first - second) <= SIGNOFF_AGREEMENT * max(abs(first), abs(second)) + 1e-6


@dataclass(frozen=True)
class CrossFigures:
    """The cross-check's table of one converter and the kit buffer's, by figure, corner and netlist."""
    rows: list
    values: dict
    kit: dict
    kit_load: str
    liberty: dict
    liberty_ours: dict
    tables: tuple

    def worst(self, row, corner, extraction):
        printed = self.values.get((row.printed, corner, extraction))
        if not printed:
            raise DatasheetError(f"{self.tables[0]}: no {row.printed} at {corner} on the {extraction} netlist")
        return min(printed, key=lambda value: margin(row, value))

    def delay(self, corner, extraction):
        printed = self.values.get(("delay_ps", corner, extraction))
        if not printed or len(printed) != 1:
            raise DatasheetError(f"{self.tables[0]}: not one delay_ps at {corner} on the {extraction} netlist")
        return printed[0]

    def kit_delay(self, corner):
        printed = self.kit.get(("delay_ps", corner, self.kit_load))
        if not printed or len(printed) != 1:
            raise DatasheetError(f"{self.tables[1]}: not one delay_ps of {crosscheck.KIT_BUFFER} at {corner} "
                                 f"into the load {self.kit_load}")
        return printed[0]


def grouped(entries, cell, path):
    values = {}
    for entry in entries:
        if entry.cell != cell:
            raise DatasheetError(f"{path}: a line of {entry.cell}, not of {cell}")
        values.setdefault((entry.figure, entry.corner, entry.extraction), []).append(entry.value)
    return values


def read_crosscheck(cell, folder, limits, corners):
    """The cross-check of a converter and the kit buffer's table; a table that misses a check fails."""
    folder = Path(folder)
    names = [corner.name for corner in corners]
    bench = crosscheck.BENCHES[cell]
    try:
        rows = crosscheck.read_rows(limits, bench.name, bench.judged, names)
        path, kit_path = folder / f"{cell}.csv", folder / f"{crosscheck.KIT_BUFFER}.csv"
        values = grouped(crosscheck.read_table(path), cell, path)
        kit = grouped(crosscheck.read_table(kit_path), crosscheck.KIT_BUFFER, kit_path)
    except crosscheck.CrosscheckError as error:
        raise DatasheetError(str(error)) from None

    # The cross-check's own judgement, again on what the table holds
    runs = []
    for corner in names:
        for extraction in crosscheck.EXTRACTIONS:
            figures = {figure: printed for (figure, where, netlist), printed in values.items()
                       if where == corner and netlist == extraction}
            if figures:
                runs.append(crosscheck.Run(cell, corner, extraction, path, figures))
    missing = [f"{row.printed} at {corner} on the {extraction} netlist" for row in rows for corner in names
               for extraction in crosscheck.EXTRACTIONS if (row.printed, corner, extraction) not in values]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}; run python -m bislice.crosscheck {cell}")
    missed = crosscheck.failures(runs, rows, names)
    if missed:
        raise DatasheetError(f"{path}: the cross-check missed: {'; '.join(missed)}")

    # The kit buffer's point against its Liberty
    liberty, ours = {}, {}
    load = next(load for load in crosscheck.LOADS.values() if load.name == crosscheck.LIBERTY_LOAD)
    for corner in corners:
        measured = {}
        for figure in crosscheck.LIBERTY_TABLES:
            printed = kit.get((figure, corner.name, load.name))
            if not printed or len(printed) != 1:
                raise DatasheetError(f"{kit_path}: not one {figure} at {corner.name} into {load.about}")
            measured[figure] = printed[0]
        try:
            liberty[corner.name] = crosscheck.liberty_point(crosscheck.kit_library(corner), corner,
                                                            load.capacitance_ff)
        except crosscheck.CrosscheckError as error:
            raise DatasheetError(str(error)) from None
        missed = crosscheck.liberty_misses(measured, liberty[corner.name])
        if missed:
            raise DatasheetError(f"{kit_path}: at {corner.name} the kit buffer misses its Liberty: {'; '.join(missed)}")
        ours[corner.name] = measured
    return CrossFigures(rows, values, kit, crosscheck.LOADS[cell].name, liberty, ours, (path, kit_path))


def check_against_signoff(found, cross, corners):
    """Our run on Magic's netlist must give what the sign-off run gave, or the table is of another layout."""
    for item in found:
        printed = item.row.figure.split(".", 1)[-1]
        if printed == "delay_ps":
            ours = cross.delay(item.corner, crosscheck.MAGIC)
        elif (printed, item.corner, crosscheck.MAGIC) in cross.values:
            ours = min(cross.values[printed, item.corner, crosscheck.MAGIC], key=lambda value: margin(item.row, value))
        else:
            continue
        if not agrees(ours, item.value):
            raise DatasheetError(f"row {item.row.name} at {item.corner}: {item.value:g} in the sign-off run, "
                                 f"{ours:g} in {relative(cross.tables[0])} on the same netlists; run make crosscheck")


@dataclass
class ConverterSheet:
    cell: str
    corners: list
    found: list
    cross: CrossFigures
    report: dict
    size: tuple
    values_path: Path
    rows: list

    def about(self, name):
        return next(row.about for row in self.rows if row.name == name)

    def cross_table(self):
        names = [corner.name for corner in self.corners]
        lines = []
        for row in self.cross.rows:
            for extraction in crosscheck.EXTRACTIONS:
                cells = [quantity(self.cross.worst(row, corner, extraction), row.unit) if corner in row.corners
                         else "not run" for corner in names]
                lines.append([f"``{row.name}``", extraction, *cells, row.limit])
        delay_rows = [item.row for item in self.found if item.row.figure.endswith(".delay_ps")]
        limits = {corner: limit_text(row) for row in delay_rows for corner in row.corners}
        for extraction in crosscheck.EXTRACTIONS:
            lines.append(["delay, the slower edge", extraction,
                          *(f"{number(self.cross.delay(corner, extraction))} ps" for corner in names),
                          ", ".join(f"{limits[corner]} at {corner}" for corner in names if corner in limits)])
        return list_table("Sense, levels and delay on both extractions (cross-check)",
                          ["Figure", "Netlist", *names, "Limit"], lines, widths=[24, 20, 14, 14, 28])

    def kit_table(self):
        names = [corner.name for corner in self.corners]
        lines = [[self.cell, extraction, *(f"{number(self.cross.delay(corner, extraction))} ps" for corner in names)]
                 for extraction in crosscheck.EXTRACTIONS]
        lines.append([crosscheck.KIT_BUFFER, crosscheck.MAGIC,
                      *(f"{number(self.cross.kit_delay(corner))} ps" for corner in names)])
        lines.append([f"{self.cell} over {crosscheck.KIT_BUFFER}", crosscheck.MAGIC,
                      *(number(self.cross.delay(corner, crosscheck.MAGIC) / self.cross.kit_delay(corner))
                        for corner in names)])
        return list_table(f"Delay of the slower edge beside {crosscheck.KIT_BUFFER}, into "
                          f"{crosscheck.LOADS[self.cell].about}", ["Cell", "Netlist", *names], lines,
                          widths=[36, 24, 20, 20])

    def text(self):
        words = CONVERTER_TEXT[self.cell]
        names = [corner.name for corner in self.corners]
        lines = heading(f"Datasheet of the {words.title} {self.cell}", "=")
        lines += heading("Design", "-")
        lines += paragraph(words.design.format(cell=self.cell, width=self.size[0], height=self.size[1]) +
                           " The figures below were measured on the netlists that ``signoff extract`` wrote "
                           "from the layout, with the extracted bias slice on VBN, and again with the converter's "
                           "netlist from klayout-pex. Each one names its run, and the section Runs says what "
                           "each run was.")
        lines += port_table(self.cell, words.circuit)
        lines += corner_section(self.corners)

        lines += heading("Measured rows", "-")
        lines += paragraph(words.bench + " Every figure of this table comes from the sign-off run.")
        lines += rows_table(f"Specification rows of {self.cell} (sign-off run)", self.found, self.corners)
        lines += missed_section(self.found)

        lines += heading("Second extraction", "-")
        lines += paragraph(
            "klayout-pex extracts the converter a second time with its 2.5D engine. We run the same bench "
            "deck with the header that signoff gives it, once with every cell from ``signoff extract`` and once "
            "with the converter from klayout-pex and the bias slice and buffers from ``signoff extract``. Where "
            "the bench prints a figure once for each output, the value nearer the limit is given. The "
            "cross-check fails when a level misses its row on either netlist, when the sense is not 1, when "
            f"the two netlists differ by more than {crosscheck.LEVEL_AGREEMENT:g} points on a level, or when their "
            f"delays differ by more than {crosscheck.DELAY_AGREEMENT:.0%}. Our run on "
            "the netlists of ``signoff extract`` gave the sign-off run's figures.")
        lines += self.cross_table()

        lines += heading(f"Delay beside {crosscheck.KIT_BUFFER}", "-")
        load = crosscheck.LOADS[self.cell]
        timing = ("from A at VDD / 2 to the differential crossing" if self.cell == CMOS2CML
                  else "from the crossing of INP and INN to Y at VDD / 2")
        lines += paragraph(
            f"The kit's {crosscheck.KIT_BUFFER}, extracted by ``signoff extract`` from the kit's layout, drives "
            f"the converter's load, {load.about}, from a CMOS ramp with {crosscheck.EDGE_PS} ps edges. It is timed "
            f"from its input at VDD / 2 to its output at VDD / 2, as the converter's delay row is timed {timing}, "
            "and the slower edge is given.")
        lines += self.kit_table()
        liberty = "; ".join(
            f"at {corner} {number(self.cross.liberty_ours[corner]['delay_rise_ps'])} and "
            f"{number(self.cross.liberty_ours[corner]['delay_fall_ps'])} ps against "
            f"{number(self.cross.liberty[corner]['delay_rise_ps'])} and "
            f"{number(self.cross.liberty[corner]['delay_fall_ps'])} ps" for corner in names)
        lines += paragraph(
            f"As a second source for the kit buffer's figure, its run into 10 fF is compared with the kit's own "
            f"Liberty at the same corner, interpolated to the same slew and load. The rising and falling delays "
            f"were {liberty}. Delays and transitions must agree within "
            f"{100 * crosscheck.LIBERTY_AGREEMENT:g}%, or the datasheet is not written.")

        lines += heading("Runs", "-")
        lines += list_table("Runs behind the figures", ["Run", "What was run"], [
            ["sign-off", signoff_run(self.report) + " A bench that prints a row twice at a corner, once for each "
                         f"output, has the value nearer the limit given here. The values are in "
                         f"``{relative(self.values_path)}``."],
            ["cross-check", f"``python -m bislice.crosscheck {self.cell}``, the bench deck with signoff's header "
                            f"on both sets of netlists at {' and '.join(names)}, ngspice on one thread a run. "
                            f"The figures are in ``{relative(self.cross.tables[0])}``."],
            ["kit buffer", f"``python -m bislice.crosscheck {crosscheck.KIT_BUFFER}``, ngspice on "
                           f"``build/extracted/{crosscheck.KIT_BUFFER}.spice``, and the kit's Liberty files of "
                           f"{crosscheck.KIT_BUFFER}. The figures are in ``{relative(self.cross.tables[1])}``."],
        ], widths=[20, 80])

        lines += heading("What was not run", "-")
        driven = (" The kit buffer is driven by a CMOS ramp, while the converter is driven by a CML buffer, so "
                  "the two delays start from different edges." if self.cell == CML2CMOS else "")
        lines += paragraph("The ff corner was not run, and no mismatch was simulated. This sheet gives no Liberty "
                           "figures of the converter." + driven)
        return "\n".join(lines).rstrip("\n") + "\n"


# Inputs of the bias sheet

def bias_times(config_path):
    """Ramp end, step and end of the bias bench, as its post in the sign-off configuration names them."""
    config = tomllib.loads(Path(config_path).read_text())
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "bias"]
    if len(benches) != 1:
        raise DatasheetError(f"{config_path}: {len(benches)} benches named bias, not one")
    words = shlex.split(benches[0].get("post", ""))
    times = {}
    for option in ("--ramp-end", "--step", "--end"):
        if option not in words or words.index(option) + 1 >= len(words):
            raise DatasheetError(f"{config_path}: the post of bench bias gives no {option}")
        try:
            times[option] = waveforms.seconds(words[words.index(option) + 1])
        except argparse.ArgumentTypeError as error:
            raise DatasheetError(f"{config_path}: {error}") from None
    return times["--ramp-end"], times["--step"], times["--end"]


def read_bias_waves(pattern, corners, end):
    found = {}
    for corner in corners:
        path = Path(str(pattern).format(corner=corner.name))
        if not path.is_file():
            raise DatasheetError(f"{path}: no waveforms of the bias bench at {corner.name}; {SIGNOFF_HINT}")
        waves = waveforms.read(path)
        missing = [name for name in ("v(vbn)", "v(vbnl)") if name not in waves.columns]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        if waves.time[-1] < end * (1 - 1e-6):
            raise DatasheetError(f"{path}: ends at {waves.time[-1]:g} s, before the bench's end {end:g} s")
        found[corner.name] = (path, waves)
    return found


# Lane sheet

LANE = "bislice_lane3"
LANE_ROWS = ("data_lane_supply_current", "lane_rate_tt", "lane_rate_ss")
PORT_USES[LANE] = {
    **{f"D[{bit}]": f"CMOS input of bit {bit}, Metal2 pin on the left edge" for bit in range(circuits.LANE_BITS)},
    **{f"Q[{bit}]": f"CMOS output of bit {bit}, which follows D[{bit}], Metal2 pin on the right edge"
       for bit in range(circuits.LANE_BITS)},
    "VDD": "Metal5 strap over each row, on the rails' via stacks",
    "VSS": "Metal5 strap over each row, on the rails' via stacks",
}

# Parts of the supply-current table, in its order, with the words for each
LANE_PARTS = {
    "lane": "Whole lane on one supply (the lane's netlist)",
    "CML core": "CML core, the bias slice and nine buffers",
    "converters": "Converters, three cmos2cml and three cml2cmos",
    "cmos2cml": "of which the three cmos2cml",
    "cml2cmos": "of which the three cml2cmos",
    "core and converters": "CML core and converters summed, a second simulation of the whole lane",
    "kit chain": "Chain of kit sg13g2_buf_1, five a bit",
}


@dataclass
class LaneSheet:
    corners: list
    found: list
    held: dict
    hand: dict
    outcomes: dict
    delays: dict
    report: dict
    size: tuple
    values_path: Path
    lane_netlist: Path
    extracted: Path

    SUPPLY = f"{LANE}_supply.png"

    def below_text(self):
        below = all(value * 1e-3 < self.hand[corner].total for corner, values in self.held.items() for value in values)
        return (" The bench lies below the sum in both states at every corner, since a cml2cmos carries less than "
                "I_T while its mirror side is off." if below else "")

    def hand_table(self):
        names = [corner.name for corner in self.corners]
        parts = (("tails", "15 CML tails at I_T = VSW / R_L"), ("replicas", "the bias slice's two replicas"),
                 ("divider", "its reference divider"), ("reference", "its rhigh reference"),
                 ("otas", "its two OTA tails, as mirrors of the reference"), ("cmos_ends", "the CMOS ends, held"))
        rows = [[words, *(f"{number(getattr(self.hand[corner], part) * 1e6)} uA" for corner in names)]
                for part, words in parts]
        rows.append(["Sum by hand", *(f"{number(self.hand[corner].total * 1e3)} mA" for corner in names)])
        rows.append(["The bench in sign-off, each state",
                     *(" and ".join(f"{number(value)} mA" for value in self.held[corner]) for corner in names)])
        return list_table("Held supply current by hand beside the bench", ["Part", *names], rows, widths=[50, 25, 25])

    def supply_table(self):
        from . import supply
        header = ["Part"]
        for corner in self.corners:
            header += [f"mean at {corner.name}", f"peak to peak at {corner.name}", f"share at {corner.name}"]
        rows = []
        for name, words in LANE_PARTS.items():
            cells = [words]
            for corner in self.corners:
                current = supply.part(self.outcomes, corner.name, name)
                cells += [f"{number(current.mean * 1e6)} uA", f"{number(current.peak_to_peak * 1e6)} uA",
                          f"{number(100 * current.share)}%"]
            rows.append(cells)
        return list_table("Supply current under PRBS-5 data at 2.5 Gb/s", header, rows,
                          widths=[28, *([12] * 3 * len(self.corners))])

    def quieter_text(self):
        from . import supply
        sentences = []
        for corner in self.corners:
            quiet, loud, ratio = supply.quieter(self.outcomes, corner.name)
            lane, chain = (supply.part(self.outcomes, corner.name, name) for name in ("lane", "kit chain"))
            peaks = {"lane": lane.peak_to_peak, "kit chain": chain.peak_to_peak}
            sentences.append(f"At {corner.name} the {quiet} is quieter, and the {loud}'s peak to peak of "
                             f"{number(peaks[loud] * 1e6)} uA is {number(ratio)} times the {quiet}'s "
                             f"{number(peaks[quiet] * 1e6)} uA.")
        return " ".join(sentences)

    def delay_table(self):
        names = [corner.name for corner in self.corners]
        first = self.delays[names[0]][0]
        rows = []
        for bit in range(circuits.LANE_BITS):
            for rising in (True, False):
                cells = [f"D[{bit}] to Q[{bit}], {'rising' if rising else 'falling'}"]
                for corner in names:
                    pair = next(item for item in self.delays[corner] if item.bit == bit and item.rising == rising
                                and item.slew_ns == first.slew_ns and item.load_ff == first.load_ff)
                    cells += [f"{number(pair.lane * 1e3)} ps", f"{number(pair.slices * 1e3)} ps"]
                rows.append(cells)
        header = ["Arc"]
        for corner in names:
            header += [f"lane at {corner}", f"slices at {corner}"]
        return list_table(f"D to Q delay at a D slew of {first.slew_ns:g} ns into {first.load_ff:g} fF", header, rows,
                          widths=[28, 18, 18, 18, 18])

    def text(self):
        from . import supply
        names = [corner.name for corner in self.corners]
        lines = heading(f"Datasheet of the data lane {LANE}", "=")
        lines += heading("Design", "-")
        lines += paragraph(
            f"{LANE} is one data lane of the macro, {self.size[0]:g} x {self.size[1]:g} um. Each of its three bit rows "
            "carries the CMOS input D[i] through a cmos2cml, three CML buffers and a cml2cmos to the CMOS output "
            "Q[i], and the lane's own bias slice and tap slice stand at its left end, so VBN stays inside the lane "
            "and the lane has no bias pin. The figures below were measured on the netlists that ``signoff "
            "extract`` wrote from the layouts, and each names its run in the section Runs.")
        lines += port_table(LANE, circuits.LANE3)
        lines += corner_section(self.corners)

        lines += heading("Specification rows", "-")
        lines += paragraph(
            "The data_lane bench holds two lanes, one with every D low and one with every D high, and prints the "
            "supply current of each, so both states are judged. The lane_rate bench climbs the plan's rate ladder "
            "with every bit carrying PRBS-5 data. Every figure of this table comes from the sign-off run.")
        lines += rows_table(f"Specification rows of {LANE} (sign-off run)", self.found, self.corners)
        lines += missed_section(self.found)

        lines += heading("Held supply current by hand", "-")
        lines += paragraph(
            "By hand, the lane draws 15 tails at I_T = VSW / R_L, with R_L measured as one load resistor with VSW "
            "across it, and the bias slice's replicas, divider, reference and OTA tails. The converters' CMOS "
            "gates draw only leakage while their inputs are held. Each state of the bench must lie within "
            f"{100 * supply.HAND_AGREEMENT:g}% of the sum, or the datasheet is not written." + self.below_text())
        lines += self.hand_table()

        lines += heading("Supply current under data", "-")
        lines += paragraph(
            f"Every bit carries PRBS-5 data at {supply.RATE_GBPS:g} Gb/s, each at its own phase, from a kit "
            f"{supply.KIT_BUFFER} on a supply of its own, whose output stage is a kit flip-flop's. Each Q and each "
            f"kit chain output drives {supply.LOAD_FF:g} fF. Three runs at each corner give the figures. The whole "
            "lane runs on its own netlist and one supply. The lane built from its slices' netlists runs with the "
            "CML core, the cmos2cml and the cml2cmos each on a supply of its own, and a chain of five kit buffers a "
            f"bit runs on one supply. The figures are taken over one whole period of the patterns, "
            f"{supply.PERIOD} bits after a lead-in of {supply.LEAD_BITS} bits, with a largest time step of "
            f"{supply.MAX_STEP_PS:g} ps. The share is the peak to peak over the mean.")
        lines += self.supply_table()
        lines += paragraph(
            self.quieter_text() + " The share of the mean reads the other way, since the kit chain draws "
            "nothing between edges. As finding P1 of the shared design review (section Probe of the supply current) "
            "found, the converters and not the CML core set the lane's supply noise. The summed parts must come "
            f"within {100 * supply.MEAN_AGREEMENT:g}% of the whole lane's mean and within "
            f"{100 * supply.PEAK_AGREEMENT:g}% of its peak to peak, or the datasheet is not written.")
        lines += figure(self.SUPPLY, "Supply currents less their means over the judged window, from the supply "
                        "study at " + " and ".join(names) + ", all on one scale.")

        lines += heading("Delay", "-")
        lines += paragraph(
            "The lane's D to Q delays come from its Liberty. Beside them stands the sum of its slices' Liberty "
            "delays at the same corner: the cmos2cml from A, three buffers and the cml2cmos to Y, each at the "
            "slew that the stage before gives and into the next stage's input capacitance, interpolated in the "
            "tables. The true and complement paths through the CML stages are followed apart, and a CML stage "
            "counts the mean of the two, which is the delay of the differential crossing. At every point of the "
            f"lane's grid, each bit's delay on each edge must lie within {100 * supply.DELAY_AGREEMENT:g}% of the "
            "sum, or the datasheet is not written.")
        lines += self.delay_table()

        lines += heading("Runs", "-")
        libs = " and ".join(f"``{relative(corner.lib)}``" for corner in self.corners)
        lines += list_table("Runs behind the figures", ["Run", "What was run"], [
            ["sign-off", signoff_run(self.report) + " The values are in "
                         f"``{relative(self.values_path)}``, and the table gives the value nearer the limit."],
            ["hand calculation", "One operating point of a load resistor, a divider unit and the reference branch "
                                 "alone, and the sum, by ``python -m bislice.datasheet``."],
            ["supply study", f"Three transients at each corner by ``python -m bislice.datasheet``, ngspice on "
                             f"``{relative(self.lane_netlist)}`` and the slices' netlists in "
                             f"``{relative(self.extracted)}``, one thread a run."],
            ["characterisation", f"``python -m bislice.characterise``, which wrote {libs}."],
        ], widths=[20, 80])

        lines += heading("What was not run", "-")
        lines += paragraph(
            "The ff corner was not run, and no mismatch was simulated. The supplies are ideal sources, so the "
            "peak to peak is that of the current and not a ripple on any supply net. The D drivers stand for a "
            "flip-flop's output stage without its clock.")
        return "\n".join(lines).rstrip("\n") + "\n"


def lane_inputs(args, corners, rows, values):
    """The lane's rows, the bench's held currents and both Liberty comparisons, before any simulation."""
    from . import supply
    found = measured_rows(rows, values, LANE, args.values, names=LANE_ROWS)
    held = {}
    for corner in corners:
        printed = values.get(("data_lane_supply_current", corner.name), [])
        if len(printed) != len(supply.HELD_STATES):
            raise DatasheetError(f"{args.values}: {len(printed)} values of data_lane_supply_current at "
                                 f"{corner.name}, not one for each held state; {SIGNOFF_HINT}")
        held[corner.name] = [value.value for value in printed]
    try:
        delays = {}
        for corner in corners:
            delays[corner.name] = supply.delay_pairs(supply.read_library(corner.lib))
            supply.check_delays(delays[corner.name], f"{relative(corner.lib)}")
    except supply.SupplyError as error:
        raise DatasheetError(str(error)) from None
    if not Path(args.lane_netlist).is_file():
        raise DatasheetError(f"no lane netlist {args.lane_netlist}; run signoff extract signoff/bislice.toml {LANE}")
    return found, held, delays


def write_lane(args, corners, inputs, report, size, staged):
    """The hand calculation and the supply study, then the sheet and its plot, staged."""
    from . import supply
    found, held, delays = inputs
    try:
        hand = {}
        for corner in corners:
            hand[corner.name] = supply.hand_current(corner, supply.measure_devices(corner, args.runs / "lane" / corner.name))
            supply.check_held(dict(zip(supply.HELD_STATES, held[corner.name])), hand[corner.name],
                              f"data_lane_supply_current at {corner.name}")
        started = clock.monotonic()
        outcomes = supply.study(corners, args.lane_netlist, args.extracted, args.runs / "lane",
                                jobs=min(supply.PARALLEL_RUNS, characterise.workers()))
        print(f"supply study: {len(outcomes)} runs in {clock.monotonic() - started:.0f} s, "
              + ", ".join(f"{outcome.run} at {outcome.corner} {outcome.cpu_seconds:.0f} s of CPU"
                          for outcome in outcomes.values()))
        sheet = LaneSheet(corners, found, held, hand, outcomes, delays, report, size, args.values,
                          Path(args.lane_netlist), Path(args.extracted))
        staged += [args.out / sheet.SUPPLY, args.out / f"{LANE}.rst"]
        supply.plot(outcomes, corners, stage(args.out / sheet.SUPPLY))
        stage(args.out / f"{LANE}.rst").write_text(sheet.text())
    except supply.SupplyError as error:
        raise DatasheetError(str(error)) from None


# Command

def ngspice_version(folder):
    match = re.search(r"\bngspice-(\d+)\b", (Path(folder) / "ngspice.out").read_text())
    return f"ngspice {match.group(1)}" if match else "ngspice"


def stage(path):
    return path.with_name(path.name + ".partial")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.datasheet")
    parser.add_argument("cells", nargs="+", choices=(BUFFER, BIAS, *CONVERTERS, *PHYSICAL, LANE))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "bislice.toml")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "bislice" / "spec" / "values.csv",
                        help="values.csv of the whole sign-off run")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "bislice" / "report.json",
                        help="report.json of the same run")
    parser.add_argument("--bias-waves", type=str,
                        default=str(ROOT / "build" / "signoff" / "bislice" / "spec" / "bias" / "{corner}" / "bias_waves.txt"),
                        help="wrdata file of the bias bench, with {corner} for the corner's name")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet_runs")
    parser.add_argument("--crosscheck", type=Path, default=ROOT / "build" / "crosscheck",
                        help="tables of python -m bislice.crosscheck")
    parser.add_argument("--lane-netlist", type=Path, default=ROOT / "build" / "extracted" / f"{LANE}.spice",
                        help="netlist of the whole data lane for its supply study")
    args = parser.parse_args(argv)

    staged = []
    try:
        # Inputs, all read before any simulation
        corners = characterise.read_corners(args.limits)
        rows = read_rows(args.limits, corners)
        values = read_values(args.values)
        report = read_report(args.report)
        sizes = {cell: characterise.lef_size(args.lef, cell) for cell in args.cells}
        if BUFFER in args.cells:
            found = measured_rows(rows, values, BUFFER, args.values)
            tail = measured_rows(rows, values, BIAS, args.values, names=("bias_tail_current",))
            liberty = {corner.name: liberty_figures(corner.lib, corner) for corner in corners}
            netlists = Netlists.find(args.extracted)
        if BIAS in args.cells:
            bias_found = measured_rows(rows, values, BIAS, args.values)
            times = bias_times(args.config)
            _, step_at, end = times
            bias_waves = read_bias_waves(args.bias_waves, corners, end)
        converters = {}
        for cell in CONVERTERS:
            if cell in args.cells:
                converter_found = measured_rows(rows, values, cell, args.values)
                cross = read_crosscheck(cell, args.crosscheck, args.limits, corners)
                check_against_signoff(converter_found, cross, corners)
                converters[cell] = ConverterSheet(cell, corners, converter_found, cross, report,
                                                  sizes[cell], args.values, rows)
        physical = {}
        if any(cell in args.cells for cell in PHYSICAL):
            # The tap and fill rows are the library's own, in the configuration
            library_rows = read_rows(args.config, corners)
        for cell in PHYSICAL:
            if cell in args.cells:
                areas = {corner.name: liberty_area(corner.lib, cell) for corner in corners}
                check_area(cell, areas, sizes[cell])
                physical[cell] = PhysicalSheet(cell, corners, measured_rows(library_rows, values, cell, args.values),
                                               report, sizes[cell], args.values, areas)
        if LANE in args.cells:
            lane = lane_inputs(args, corners, rows, values)

        # Simulations and plots, staged beside their final names
        args.out.mkdir(parents=True, exist_ok=True)
        if BUFFER in args.cells:
            started = clock.monotonic()
            jobs = characterise.workers()
            climbs, sweeps = simulate(netlists, corners, args.runs, jobs)
            runs = sum(len(found.rungs) for found in climbs.values()) + len(sweeps)
            print(f"rate ladders and transfer sweeps: {runs} runs on {jobs} threads "
                  f"in {clock.monotonic() - started:.0f} s")
            hand = {}
            for corner in corners:
                print(f"maximum rate at {corner.name}: {rate_text(*maximum_rate(climbs, corner.name))}")
                check_slope(sweeps[corner.name].slope, row_value(found, "cmlbuf_gain", corner.name), corner.name)
                hand[corner.name] = hand_rate(row_value(found, "cmlbuf_delay", corner.name) * 1e-12)
                check_rate(maximum_rate(climbs, corner.name)[0], hand[corner.name], corner.name)
            version = ngspice_version(climbs[corners[0].name].rungs[0].outcome.folder)
            sheet = BufferSheet(corners, found, tail, liberty, climbs, sweeps, report, sizes[BUFFER], args.values, netlists,
                                version, hand)
            staged += [args.out / sheet.TRANSFER, args.out / sheet.RATE, args.out / f"{BUFFER}.rst"]
            plot_transfer(sweeps, corners, stage(args.out / sheet.TRANSFER))
            plot_rate(climbs, corners, stage(args.out / sheet.RATE))
            stage(args.out / f"{BUFFER}.rst").write_text(sheet.text())
        if BIAS in args.cells:
            sheet = BiasSheet(corners, bias_found, report, sizes[BIAS], args.values,
                              {name: path for name, (path, _) in bias_waves.items()}, times)
            staged += [args.out / sheet.STARTUP, args.out / f"{BIAS}.rst"]
            plot_bias({name: waves for name, (_, waves) in bias_waves.items()}, step_at,
                      stage(args.out / sheet.STARTUP))
            stage(args.out / f"{BIAS}.rst").write_text(sheet.text())
        for cell, sheet in {**converters, **physical}.items():
            staged.append(args.out / f"{cell}.rst")
            stage(args.out / f"{cell}.rst").write_text(sheet.text())
        if LANE in args.cells:
            write_lane(args, corners, lane, report, sizes[LANE], staged)
    except (DatasheetError, characterise.CharacterisationError, waveforms.WaveformError) as error:
        for path in staged:
            stage(path).unlink(missing_ok=True)
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in staged:
        os.replace(stage(path), path)
    for path in staged:
        print(f"wrote {relative(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
