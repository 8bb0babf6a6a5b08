"""Supply current of the data lane: held, by hand, under PRBS-5 data beside a chain of kit buffers, and its delay by slices."""

import argparse
import csv
import math
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import characterise, circuits, crosscheck, datasheet, lane_rate, liberty_reader, ngspice, schematic, waveforms
from .circuits import Instance

ROOT = Path(__file__).resolve().parent.parent
LANE = circuits.LANE3.name
BUFFER = circuits.CMLBUF_1.name
CMOS2CML = circuits.CMOS2CML_1.name
CML2CMOS = circuits.CML2CMOS_1.name
KIT_BUFFER = crosscheck.KIT_BUFFER
BITS = circuits.LANE_BITS


class SupplyError(RuntimeError):
    pass


# Held current of the data_lane bench

BENCH = ROOT / "benches" / "data_lane.sp"
HELD_FIGURE = "supply_current_ma"
HELD_STATES = ("every D low", "every D high")


def held_currents(netlist, corner, hbt, folder):
    """The bench's current in each held state, in mA, with signoff's header on the lane's netlist."""
    netlist = Path(netlist)
    where = f"data_lane at {corner.name} on {netlist}"
    if not BENCH.is_file():
        raise SupplyError(f"no bench {BENCH}")
    try:
        deck = crosscheck.bench_deck(BENCH.read_text(), where, corner, hbt, {LANE: netlist})
        ngspice.run(deck, folder, expected=(), where=where)
    except (crosscheck.CrosscheckError, ngspice.SimulationError) as error:
        raise SupplyError(str(error)) from None
    return held_values((Path(folder) / "ngspice.out").read_text(), where)


def held_values(output, where):
    """{state: mA} from the bench's log, which must print the figure once for each state."""
    try:
        values = crosscheck.printed(output, [HELD_FIGURE], where)[HELD_FIGURE]
    except crosscheck.CrosscheckError as error:
        raise SupplyError(str(error)) from None
    if len(values) != len(HELD_STATES):
        raise SupplyError(f"{where}: {HELD_FIGURE} printed {len(values)} times, not once for each of "
                          f"{len(HELD_STATES)} states")
    return dict(zip(HELD_STATES, values))


# Hand calculation

# The held state leaves a cml2cmos tail short of I_T by up to a quarter when
# its mirror side is off (up to 5% of the lane at ss), and the OTA tails,
# taken here as saturated mirrors, sit in triode (under 1% of the lane), so
# the band is 10%, which a factor of 2 or a lost bit row (a third of the
# tails) still leaves far behind.
HAND_AGREEMENT = 0.10

DEVICE_FIGURES = ("load_ohm", "unit_ohm", "reference_a")


@dataclass(frozen=True)
class Devices:
    """R_L with VSW across it, one divider unit with its share of VDD, and the bias reference's current."""
    load_ohm: float
    unit_ohm: float
    reference_a: float


def renamed(device, **nets):
    return schematic.device_line(replace(device, **nets), "spice")


def divider_units():
    return [device for device in circuits.BIAS.devices if device.name.startswith("div_")]


def device_deck(corner):
    """R_L, a divider unit and the reference branch, each alone, as the slices hold them."""
    vdd = corner.vdd
    load = circuits.CMLBUF_1.device("load_p")
    unit = divider_units()[0]
    units = len(divider_units())
    lines = [f"* devices of the lane's hand calculation at {corner.name}", *characterise.model_lines(corner),
             f"vvdd vdd 0 {vdd:g}",
             renamed(load, plus="vdd", minus="load_low", body="vdd"),
             "vload load_low load_bottom 0", f"vload_bottom load_bottom 0 {vdd - vdd / 3:.9g}",
             renamed(unit, plus="vdd", minus="unit_low", body="0"),
             "vunit unit_low unit_bottom 0", f"vunit_bottom unit_bottom 0 {vdd - vdd / units:.9g}",
             "vreference vdd reference_top 0",
             renamed(circuits.BIAS.device("ref_res"), plus="reference_top", minus="nb", body="reference_top"),
             renamed(circuits.BIAS.device("ref_diode"), drain="nb", gate="nb", source="0", bulk="0"),
             ".control", "op",
             f"let load_ohm = {vdd / 3:.9g} / i(vload)",
             f"let unit_ohm = {vdd / units:.9g} / i(vunit)",
             "let reference_a = i(vreference)",
             *(f'echo "{name} = $&{name}"' for name in DEVICE_FIGURES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_devices(corner, folder):
    where = f"devices of the hand calculation at {corner.name}"
    try:
        figures = ngspice.run(device_deck(corner), folder, DEVICE_FIGURES, where)
    except ngspice.SimulationError as error:
        raise SupplyError(str(error)) from None
    for name, value in figures.items():
        if not value > 0:
            raise SupplyError(f"{where}: {name} is {value:g}, not positive")
    return Devices(**figures)


@dataclass(frozen=True)
class HandCurrent:
    """The lane's held supply current by parts, in A."""
    tails: float
    replicas: float
    divider: float
    reference: float
    otas: float
    cmos_ends: float

    @property
    def total(self):
        return self.tails + self.replicas + self.divider + self.reference + self.otas + self.cmos_ends


def tail_stages(lane=circuits.LANE3):
    """The lane's CML stages: every slice that holds a tail."""
    return [device for device in lane.devices if isinstance(device, Instance)
            and any(part.name == "tail_a" for part in circuits.CIRCUITS[device.cell].devices)]


def replica_loads(prefix):
    return [device for device in circuits.BIAS.devices if device.name.startswith(f"{prefix}_load_")]


def ota_tails():
    return [device for device in circuits.BIAS.devices if device.name.endswith("_tail") and device.gate == "NB"]


def hand_current(corner, devices, lane=circuits.LANE3):
    """15 tails at I_T = VSW / R_L, the bias slice's branches and the CMOS ends, which draw no current when held.

    Each replica drops VSW across its loads in series. The OTA tails mirror
    the reference diode by their width over its width.
    """
    vsw = corner.vdd / 3
    tail_current = vsw / devices.load_ohm
    replicas = sum(vsw / (len(replica_loads(prefix)) * devices.load_ohm) for prefix in ("rep", "repl"))
    divider = corner.vdd / (len(divider_units()) * devices.unit_ohm)
    diode = circuits.BIAS.device("ref_diode")
    ratio = sum((tail.width / tail.length) / (diode.width / diode.length) for tail in ota_tails())
    return HandCurrent(tails=len(tail_stages(lane)) * tail_current, replicas=replicas, divider=divider,
                       reference=devices.reference_a, otas=ratio * devices.reference_a, cmos_ends=0.0)


def check_held(held_ma, hand, where, band=HAND_AGREEMENT):
    """Each held state's current must lie within band of the hand calculation."""
    missed = [f"{state}: {value:.4g} mA" for state, value in held_ma.items()
              if abs(value * 1e-3 - hand.total) > band * hand.total]
    if missed:
        raise SupplyError(f"{where}: the bench's held current ({'; '.join(missed)}) is more than "
                          f"{100 * band:g}% from {hand.total * 1e3:.4g} mA by hand")


# Data runs

RATE_GBPS = 2.5
BIT_TIME = 1e-9 / RATE_GBPS
LOAD_FF = lane_rate.Q_LOAD_FF
CHAIN_STAGES = 5
PARALLEL_RUNS = 3

# The edges set ngspice's steps: a largest step of 1 ps moved the extracted
# lane's peak to peak by under 0.2% from this one's at tt and ss.
MAX_STEP_PS = 4

# The judged window is one whole period of the patterns, which holds every
# run and edge that PRBS-5 makes and repeats from then on. It follows a
# lead-in of four bits, by which every Q carries its data; a lead-in of a
# whole period moved the lane's figures at tt by under 0.1%.
LEAD_BITS = 4
PERIOD = lane_rate.PATTERN_LENGTH
WINDOW = (LEAD_BITS * BIT_TIME, (LEAD_BITS + PERIOD) * BIT_TIME)
STOP = WINDOW[1] + BIT_TIME / 2

# Supplies of each run. The drivers of D have a supply of their own in every run.
LANE_RUN, SLICES_RUN, KIT_RUN = "lane", "slices", "kit chain"
RUNS = (LANE_RUN, SLICES_RUN, KIT_RUN)
SUPPLIES = {LANE_RUN: ("lane",), SLICES_RUN: ("core", "convert_in", "convert_out"), KIT_RUN: ("chain",)}
CORE_CELLS = (circuits.BIAS.name, circuits.TAP.name, BUFFER)
PART_SUPPLIES = {CMOS2CML: "convert_in", CML2CMOS: "convert_out", **{cell: "core" for cell in CORE_CELLS}}


def sequence(bit):
    """The bit's PRBS-5 pattern, at its phase in the lane_rate bench, repeated to the end of the run."""
    pattern = lane_rate.prbs5()
    count = int(math.ceil(STOP / BIT_TIME)) + 1
    return [pattern[(index + bit * lane_rate.PHASE_STEP) % PERIOD] for index in range(count)]


def transitions(bit):
    """Changes of level over one period of the bit's pattern."""
    pattern = sequence(bit)[:PERIOD]
    return sum(pattern[index] != pattern[index - 1] for index in range(PERIOD))


def instance(name, cell, path, nodes):
    """An instance line in the port order of the cell's netlist, with its nodes given by port name in lower case."""
    try:
        return crosscheck.instance(name, cell, path, nodes)
    except crosscheck.CrosscheckError as error:
        raise SupplyError(str(error)) from None


def lane_node(bit, side):
    return f"{side}{bit}"


def kit_buffer(extracted):
    path = Path(extracted) / f"{KIT_BUFFER}.spice"
    if not path.is_file():
        raise SupplyError(f"no netlist {path} of {KIT_BUFFER}; run signoff extract signoff/bislice.toml {KIT_BUFFER}")
    return path


def driver_lines(corner, extracted):
    """Each D from a kit buffer on a supply of its own, as the lane_rate bench drives it.

    The buffer's output stage is that of a kit flip-flop's Q (review finding
    D3), and the extracted buffer serves here, since the kit chain's run
    holds the same cell.
    """
    path = kit_buffer(extracted)
    lines = [f'.include "{path.resolve()}"', f"vdrive drive_vdd 0 {corner.vdd:g}"]
    for bit in range(BITS):
        lines.append(datasheet.pattern_source(f"vpattern{bit}", f"pattern{bit}", {1: corner.vdd, 0: 0.0}, BIT_TIME,
                                              sequence(bit)))
        lines.append(instance(f"xdrive{bit}", KIT_BUFFER, path,
                              {"a": f"pattern{bit}", "x": lane_node(bit, "d"), "vdd": "drive_vdd", "vss": "0"}))
    return lines


def whole_lane_lines(netlist):
    """(a): the lane's own netlist on one supply."""
    nodes = {**{f"d[{bit}]": lane_node(bit, "d") for bit in range(BITS)},
             **{f"q[{bit}]": lane_node(bit, "q") for bit in range(BITS)}, "vdd": "lane_vdd", "vss": "0"}
    return [f'.include "{Path(netlist).resolve()}"', instance("xlane", LANE, netlist, nodes)]


def slice_lane_lines(extracted):
    """(b) and (c): the lane's instances over the extracted slices, the CML core and each kind of converter on a supply of its own."""
    cells = sorted({device.cell for device in circuits.LANE3.devices})
    paths = {cell: Path(extracted) / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise SupplyError(f"no extracted netlist {path} of {cell}; run make extract")
    lines = [f'.include "{path.resolve()}"' for path in paths.values()]
    for device in circuits.LANE3.devices:
        nodes = {}
        for port, net in zip(circuits.CIRCUITS[device.cell].ports, device.nets):
            if net == "VDD":
                net = f"{PART_SUPPLIES[device.cell]}_vdd"
            elif net == "VSS":
                net = "0"
            nodes[port.lower()] = net.lower().replace("[", "").replace("]", "")
        lines.append(instance(f"x{device.name}", device.cell, paths[device.cell], nodes))
    return lines


def kit_chain_lines(extracted):
    """(d): for each bit a chain of kit buffers, one for each slice of a bit."""
    path = kit_buffer(extracted)
    lines = []
    for bit in range(BITS):
        nodes = [lane_node(bit, "d"), *(f"chain{bit}_{stage}" for stage in range(1, CHAIN_STAGES)), lane_node(bit, "q")]
        for stage in range(CHAIN_STAGES):
            lines.append(instance(f"xchain{bit}_{stage + 1}", KIT_BUFFER, path,
                                  {"a": nodes[stage], "x": nodes[stage + 1], "vdd": "chain_vdd", "vss": "0"}))
    return lines


def data_deck(run, corner, lane_netlist, extracted):
    if run == LANE_RUN:
        circuit = whole_lane_lines(lane_netlist)
    elif run == SLICES_RUN:
        circuit = slice_lane_lines(extracted)
    elif run == KIT_RUN:
        circuit = kit_chain_lines(extracted)
    else:
        raise SupplyError(f"no run {run!r}")
    inputs = [lane_node(bit, "d") for bit in range(BITS)]
    outputs = [lane_node(bit, "q") for bit in range(BITS)]
    lines = [f"* {run} under PRBS-5 data at {RATE_GBPS:g} Gb/s at {corner.name}", *datasheet.model_lines(corner),
             *driver_lines(corner, extracted), *circuit]
    lines += [f"v{supply} {supply}_vdd 0 {corner.vdd:g}" for supply in SUPPLIES[run]]
    lines += [f"cload{bit} {output} 0 {LOAD_FF:g}f" for bit, output in enumerate(outputs)]
    probes = [f"i(v{supply})" for supply in SUPPLIES[run]] + [f"v({node})" for node in inputs + outputs]
    step = MAX_STEP_PS * 1e-12
    lines += [characterise.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {step:.6e} {STOP:.6e} 0 {step:.6e}", f"wrdata waves.txt {' '.join(probes)}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures of a run

@dataclass(frozen=True)
class Current:
    """A supply current over the judged window, in A."""
    time: np.ndarray
    value: np.ndarray

    @property
    def mean(self):
        return float(np.trapezoid(self.value, self.time) / (self.time[-1] - self.time[0]))

    @property
    def peak_to_peak(self):
        return float(np.ptp(self.value))

    @property
    def share(self):
        """Peak to peak over the mean."""
        return self.peak_to_peak / self.mean

    def __add__(self, other):
        if self.time.shape != other.time.shape or np.any(self.time != other.time):
            raise SupplyError("two currents from different runs cannot be added")
        return Current(self.time, self.value + other.value)


def judged(waves, name):
    """A column over the judged window, with points interpolated at the window's two ends.

    Over exactly one period of a repeating waveform, an edge at one end is
    then counted once, whichever side of the end it falls.
    """
    time, value = waves.window(name, *WINDOW)
    inside = (time > WINDOW[0]) & (time < WINDOW[1])
    ends = np.interp(WINDOW, waves.time, waves[name])
    return (np.concatenate(([WINDOW[0]], time[inside], [WINDOW[1]])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def crossings(value, level):
    above = value > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def check_data(waves, corner, where):
    """Every D and Q must change as often over the window as its pattern does, or the run carried no data."""
    half = corner.vdd / 2
    missed = []
    for bit in range(BITS):
        wanted = transitions(bit)
        for node in (lane_node(bit, "d"), lane_node(bit, "q")):
            _, value = judged(waves, f"v({node})")
            found = crossings(value, half)
            if found != wanted:
                missed.append(f"{node} crosses VDD / 2 {found} times, its pattern changes {wanted} times")
    if missed:
        raise SupplyError(f"{where}: {'; '.join(missed)}")


def currents(waves, run, where):
    """{supply: Current} over the judged window; a source delivering current reads negative."""
    found = {}
    for supply in SUPPLIES[run]:
        time, value = judged(waves, f"i(v{supply})")
        found[supply] = Current(time, -value)
        if not found[supply].mean > 0:
            raise SupplyError(f"{where}: supply {supply} delivers no current")
    return found


@dataclass(frozen=True)
class Outcome:
    run: str
    corner: str
    currents: dict
    cpu_seconds: float
    folder: Path


def run_data(run, corner, lane_netlist, extracted, runs):
    """One data run in a worker process of its own, so that its ngspice's CPU time is its own."""
    folder = Path(runs) / corner.name / run.replace(" ", "_")
    where = f"{run} under PRBS-5 data at {corner.name}"
    (folder / "waves.txt").unlink(missing_ok=True)
    started = lane_rate.child_seconds()
    try:
        ngspice.run(data_deck(run, corner, lane_netlist, extracted), folder, expected=(), where=where)
    except ngspice.SimulationError as error:
        raise SupplyError(str(error)) from None
    return Outcome(run, corner.name, read_run(folder, run, corner, where), lane_rate.child_seconds() - started, folder)


def read_run(folder, run, corner, where):
    """The supply currents of a data run from its waveforms, once its D and Q have been seen to carry the data."""
    try:
        waves = waveforms.read(Path(folder) / "waves.txt")
        check_data(waves, corner, where)
        return currents(waves, run, where)
    except waveforms.WaveformError as error:
        raise SupplyError(f"{where}: {error}") from None


# Study

# Parts of the table: what each sums, from which run
PARTS = {
    "lane": (LANE_RUN, ("lane",)),
    "CML core": (SLICES_RUN, ("core",)),
    "converters": (SLICES_RUN, ("convert_in", "convert_out")),
    "cmos2cml": (SLICES_RUN, ("convert_in",)),
    "cml2cmos": (SLICES_RUN, ("convert_out",)),
    "core and converters": (SLICES_RUN, ("core", "convert_in", "convert_out")),
    "kit chain": (KIT_RUN, ("chain",)),
}

# The whole lane and its slices on three supplies are one circuit, apart from
# the lane's own wiring, so their means must agree closely. The lane's
# wiring slows its edges, and the extracted lane's peak to peak came 3 to 7%
# below its parts', so the peaks have a looser band, which still shuts out a
# lost converter or a doubled edge.
MEAN_AGREEMENT = 0.02
PEAK_AGREEMENT = 0.15


def part(outcomes, corner, name):
    run, supplies = PARTS[name]
    outcome = outcomes[run, corner]
    total = outcome.currents[supplies[0]]
    for supply in supplies[1:]:
        total = total + outcome.currents[supply]
    return total


def check_split(whole, parts, corner, mean_band=MEAN_AGREEMENT, peak_band=PEAK_AGREEMENT):
    """The lane on one supply against the sum of its parts on their own supplies."""
    missed = []
    if abs(parts.mean - whole.mean) > mean_band * whole.mean:
        missed.append(f"mean {whole.mean * 1e6:.1f} uA on one supply, {parts.mean * 1e6:.1f} uA over the parts")
    if abs(parts.peak_to_peak - whole.peak_to_peak) > peak_band * whole.peak_to_peak:
        missed.append(f"peak to peak {whole.peak_to_peak * 1e6:.1f} uA on one supply, "
                      f"{parts.peak_to_peak * 1e6:.1f} uA over the parts")
    if missed:
        raise SupplyError(f"at {corner} the lane and the sum of its CML core and converters differ: {'; '.join(missed)}")


def quieter(outcomes, corner):
    """(quieter, louder, the louder's peak to peak over the quieter's) of the lane and the kit chain."""
    lane, chain = part(outcomes, corner, "lane"), part(outcomes, corner, "kit chain")
    if lane.peak_to_peak <= chain.peak_to_peak:
        return "lane", "kit chain", chain.peak_to_peak / lane.peak_to_peak
    return "kit chain", "lane", lane.peak_to_peak / chain.peak_to_peak


def study(corners, lane_netlist, extracted, runs, jobs=PARALLEL_RUNS):
    """Every data run at every corner, at most jobs at once; {(run, corner): Outcome}."""
    if not Path(lane_netlist).is_file():
        raise SupplyError(f"no lane netlist {lane_netlist}")
    tasks = [(run, corner) for corner in corners for run in RUNS]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = [pool.submit(run_data, run, corner, lane_netlist, extracted, runs) for run, corner in tasks]
        results = [future.result() for future in futures]
    outcomes = {(outcome.run, outcome.corner): outcome for outcome in results}
    for corner in corners:
        check_split(part(outcomes, corner.name, "lane"), part(outcomes, corner.name, "core and converters"),
                    corner.name)
    return outcomes


def table_rows(outcomes, corners):
    """[part, corner, mean uA, peak to peak uA, share %] for each part of PARTS at each corner."""
    rows = []
    for name in PARTS:
        for corner in corners:
            current = part(outcomes, corner.name, name)
            rows.append([name, corner.name, current.mean * 1e6, current.peak_to_peak * 1e6, 100 * current.share])
    return rows


TABLE_HEADER = ["part", "corner", "mean_ua", "peak_to_peak_ua", "peak_to_peak_pct_of_mean"]


def write_table(path, outcomes, corners):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_HEADER)
        for row in table_rows(outcomes, corners):
            writer.writerow(row[:2] + [f"{value:.6g}" for value in row[2:]])


# Plot

PLOTTED = ("lane", "CML core", "converters", "kit chain")


def plot(outcomes, corners, path):
    """Each supply current less its mean over the judged window, on one scale."""
    plt = datasheet.pyplot()
    figure, panels = plt.subplots(len(PLOTTED), len(corners), figsize=(3.3 * len(corners), 1.5 * len(PLOTTED)),
                                  sharex=True, sharey=True, squeeze=False)
    for column, corner in enumerate(corners):
        for row, name in enumerate(PLOTTED):
            current = part(outcomes, corner.name, name)
            axes = panels[row][column]
            axes.plot((current.time - WINDOW[0]) * 1e9, (current.value - current.mean) * 1e6, color=f"C{row}")
            axes.set_title(f"{name}, {corner.name}: {current.peak_to_peak * 1e6:.0f} uA peak to peak "
                           f"on {current.mean * 1e6:.0f} uA", fontsize=7)
            if column == 0:
                axes.set_ylabel("uA from mean")
        panels[-1][column].set_xlabel("time in the judged window (ns)")
    datasheet.save(figure, path)
    plt.close(figure)


# Delay by slices

TIME_UNITS_NS = 1e9

# A first characterisation of the extracted lane lay 0.3 to 7.6% above its
# slices' sum at tt and ss, the most on the rising edge, at which the
# cmos2cml's outputs cross late, so the band is 15%, which still shuts out a
# factor of 2.
DELAY_AGREEMENT = 0.15


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path}: no such file; run make lib")
    try:
        return liberty_reader.read(path)
    except liberty_reader.LibertyError as error:
        raise SupplyError(str(error)) from None


def arc(library, cell, output, related):
    """The timing group of output related to related."""
    if cell not in library.cells:
        raise SupplyError(f"{library.path}: no cell {cell}")
    pins = library.cells[cell].pins
    if output not in pins:
        raise SupplyError(f"{library.path}: cell {cell} has no pin {output}")
    found = [timing for timing in pins[output].timing if timing.related_pin == related]
    if len(found) != 1:
        raise SupplyError(f"{library.path}: {cell} has {len(found)} arcs from {related} to {output}, not one")
    return found[0]


def snapped(value, axis):
    """A value that unit scaling left a rounding error past an end of the axis, put back on it."""
    for end in (axis[0], axis[-1]):
        if math.isclose(value, end, rel_tol=1e-9):
            return end
    return value


def entry(library, timing, kind, slew_ns, load_ff, where):
    """A table entry interpolated to a slew in ns and a load in fF, in ns; off the table fails."""
    table = timing.tables.get(kind)
    if table is None:
        raise SupplyError(f"{library.path}: {where} has no {kind}")
    time_unit, load_unit = library.units["time"], library.units["capacitance"]
    slew = snapped(slew_ns * 1e-9 / time_unit, table.index_1)
    load = snapped(load_ff * 1e-15 / load_unit, table.index_2)
    try:
        value = crosscheck.interpolate(table, slew, load)
    except crosscheck.CrosscheckError as error:
        raise SupplyError(f"{library.path}: {where}: {error}") from None
    return value * time_unit * TIME_UNITS_NS


def capacitance(library, cell, pin):
    pins = library.cells[cell].pins if cell in library.cells else {}
    if pin not in pins or "capacitance" not in pins[pin].attributes:
        raise SupplyError(f"{library.path}: {cell} pin {pin} has no capacitance")
    try:
        value = float(pins[pin].attributes["capacitance"])
    except ValueError:
        raise SupplyError(f"{library.path}: {cell} pin {pin} has a capacitance that is not a number") from None
    return value * library.units["capacitance"] * 1e15


def stage(library, cell, output, related, rising, slew_ns, load_ff):
    """(delay, output transition) in ns of one arc for an input edge; negative unate arcs turn the edge."""
    timing = arc(library, cell, output, related)
    if timing.timing_sense not in ("positive_unate", "negative_unate"):
        raise SupplyError(f"{library.path}: {cell} {related} to {output} is {timing.timing_sense or 'of no sense'}")
    out_rising = rising if timing.timing_sense == "positive_unate" else not rising
    edge = "rise" if out_rising else "fall"
    where = f"{cell} {related} to {output}"
    return (entry(library, timing, f"cell_{edge}", slew_ns, load_ff, where),
            entry(library, timing, f"{edge}_transition", slew_ns, load_ff, where), out_rising)


def slice_delay(library, rising, slew_ns, load_ff):
    """A bit's delay in ns from the sum of its slices' arcs, for a D edge of slew_ns into load_ff on Q.

    The true and complement paths through the CML stages are followed
    apart, each at the slew its previous stage gives and the load of the
    next stage's pin, and a CML stage's delay is their mean, which is the
    delay of the differential crossing. The cml2cmos stage takes the mean of
    the two paths' slews.
    """
    loads = {side: [capacitance(library, BUFFER, pin)] * 3 + [capacitance(library, CML2CMOS, pin)]
             for side, pin in (("p", "INP"), ("n", "INN"))}
    total, slews = 0.0, {}
    for side, output, related in (("p", "OUTP", "INP"), ("n", "OUTN", "INN")):
        delay, slew, edge = stage(library, CMOS2CML, output, "A", rising, slew_ns, loads[side][0])
        path = delay
        for index in range(3):
            delay, slew, edge = stage(library, BUFFER, output, related, edge, slew, loads[side][index + 1])
            path += delay
        total += path / 2
        slews[side] = (slew, edge)
    if slews["p"][1] != rising or slews["n"][1] == rising:
        raise SupplyError(f"{library.path}: the slices do not carry a {'rising' if rising else 'falling'} D "
                          "to OUTP of the same sense and OUTN of the other")
    slew = (slews["p"][0] + slews["n"][0]) / 2
    delay, _, edge = stage(library, CML2CMOS, "Y", "INP", rising, slew, load_ff)
    if edge != rising:
        raise SupplyError(f"{library.path}: the slices turn a bit over")
    return total + delay


def lane_delay(library, bit, rising, slew_ns, load_ff):
    """The lane's own D to Q delay of a bit in ns from its Liberty."""
    related, output = f"D[{bit}]", f"Q[{bit}]"
    timing = arc(library, LANE, output, related)
    edge = "rise" if rising else "fall"
    return entry(library, timing, f"cell_{edge}", slew_ns, load_ff, f"{LANE} {related} to {output}")


def grid(library, cell, output, related):
    """The slews in ns and loads in fF of an arc's cell_rise table."""
    table = arc(library, cell, output, related).tables.get("cell_rise")
    if table is None:
        raise SupplyError(f"{library.path}: {cell} {related} to {output} has no cell_rise")
    time_unit, load_unit = library.units["time"], library.units["capacitance"]
    return ([float(f"{value * time_unit * 1e9:.9g}") for value in table.index_1],
            [float(f"{value * load_unit * 1e15:.9g}") for value in table.index_2])


@dataclass(frozen=True)
class DelayPair:
    bit: int
    rising: bool
    slew_ns: float
    load_ff: float
    lane: float
    slices: float

    @property
    def ratio(self):
        return self.lane / self.slices


def delay_pairs(library):
    """The lane's delay beside the slices' sum, for every bit, edge and point of the lane's grid."""
    pairs = []
    for bit in range(BITS):
        slews, loads = grid(library, LANE, f"Q[{bit}]", f"D[{bit}]")
        for rising in (True, False):
            for slew in slews:
                for load in loads:
                    pairs.append(DelayPair(bit, rising, slew, load, lane_delay(library, bit, rising, slew, load),
                                           slice_delay(library, rising, slew, load)))
    return pairs


def check_delays(pairs, where, band=DELAY_AGREEMENT):
    missed = [f"bit {pair.bit} {'rising' if pair.rising else 'falling'} at {pair.slew_ns:g} ns and "
              f"{pair.load_ff:g} fF: {pair.lane * 1e3:.1f} ps against {pair.slices * 1e3:.1f} ps by slices"
              for pair in pairs if abs(pair.ratio - 1) > band]
    if not pairs:
        raise SupplyError(f"{where}: no delay to compare")
    if missed:
        raise SupplyError(f"{where}: the lane's delay is more than {100 * band:g}% from its slices' sum: "
                          + "; ".join(missed))


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.supply")
    parser.add_argument("--lane", type=Path, default=ROOT / "build" / "extracted" / f"{LANE}.spice",
                        help="netlist of the whole lane")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "supply")
    parser.add_argument("--jobs", type=int, default=PARALLEL_RUNS)
    args = parser.parse_args(argv)

    try:
        corners = characterise.read_corners(args.limits)
        hbt = crosscheck.read_hbt(args.limits)
        for corner in corners:
            held = held_currents(args.lane, corner, hbt[corner.name], args.runs / corner.name / "held")
            hand = hand_current(corner, measure_devices(corner, args.runs / corner.name / "devices"))
            print(f"held at {corner.name}: " + ", ".join(f"{state} {value:.4g} mA" for state, value in held.items())
                  + f"; by hand {hand.total * 1e3:.4g} mA (tails {hand.tails * 1e3:.4g}, replicas "
                  f"{hand.replicas * 1e3:.4g}, divider {hand.divider * 1e3:.4g}, reference {hand.reference * 1e3:.4g}, "
                  f"OTAs {hand.otas * 1e3:.4g})")
            check_held(held, hand, f"data_lane at {corner.name}")
        started = clock.monotonic()
        outcomes = study(corners, args.lane, args.extracted, args.runs, args.jobs)
        print(f"data runs: {len(outcomes)} in {clock.monotonic() - started:.0f} s")
        for outcome in outcomes.values():
            print(f"{outcome.run} at {outcome.corner}: {outcome.cpu_seconds:.1f} s of CPU")
        for row in table_rows(outcomes, corners):
            print(f"{row[0]} at {row[1]}: mean {row[2]:.1f} uA, peak to peak {row[3]:.1f} uA, {row[4]:.1f}% of the mean")
        for corner in corners:
            quiet, loud, ratio = quieter(outcomes, corner.name)
            print(f"at {corner.name} the {quiet} is quieter, and the {loud}'s peak to peak is {ratio:.2f} times the {quiet}'s")
        write_table(args.runs / "supply.csv", outcomes, corners)
        plot(outcomes, corners, args.runs / "supply.png")
    except (SupplyError, characterise.CharacterisationError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
