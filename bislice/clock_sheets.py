"""Datasheets of the clock buffer, the latch and the divide-by-2, from the sign-off run, Liberty and the rate study."""

import argparse
import itertools
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import characterise, circuits, liberty_reader, sequential, verilog
from .datasheet import (BIAS_PINS, SIGNOFF_HINT, DatasheetError, corner_section, heading, limit_text, list_table,
                        liberty_number, margin, number, paragraph, quantity, read_report, read_rows, read_values,
                        relative, signoff_run, stage, worst)

ROOT = Path(__file__).resolve().parent.parent
CLOCK = "bislice_cmlclk_1"
LATCH = "bislice_cmllatch_1"
DIVIDER = "bislice_cmldiv2_1"
CELLS = (CLOCK, LATCH, DIVIDER)
CIRCUITS = {CLOCK: circuits.CMLCLK_1, LATCH: circuits.CMLLATCH_1, DIVIDER: circuits.CMLDIV2_1}

# The divider's input range of the architecture plan (section Electrical budget)
STATED_GHZ = {"tt": 10, "ss": 4}

# A rung of the rate study passes on division from both start states with
# at least this share of VSW of swing, as the rows div2_rate and div2_swing.
RATE_SWING_PCT = 70

RATE_HINT = "run python -m bislice.div2_rate, whose study writes it"
LIBERTY_HINT = "run make lib"

# Arcs and checks that each sheet gives, by cell: (related, output, timing type, words)
ARCS = {
    CLOCK: (("INP", "OUTP", "combinational", ""),),
    LATCH: (("DP", "QP", "combinational", " while CKP is high"), ("CKP", "QP", "rising_edge", " as CKP rises")),
    DIVIDER: (("CKP", "QP", "rising_edge", " as CKP rises"),),
}
# The latch closes on the falling edge of CKP, so its checks are timed from that edge
CHECKS = {LATCH: ("DP", "CKP", ("setup_falling", "hold_falling"))}

# Words for the keys of a row's at table
POINT_WORDS = {"clock_ghz": ("clock", "GHz")}


# Levels, as the sign-off configuration writes them

@dataclass(frozen=True)
class Levels:
    words: str
    low: str
    high: str


DATA_LEVELS = Levels("CML, high VDD and low VDD - VDD / 3", "vdd - vdd / 3", "vdd")
CLOCK_LEVELS = Levels("shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3", "vdd * 6 / 7 - vdd / 3", "vdd * 6 / 7")

# Per pin: its levels (a Levels, or words) and its use
PORTS = {
    CLOCK: {
        "INP": (DATA_LEVELS, "true input, Metal2 stub on the left edge"),
        "INN": (DATA_LEVELS, "complement input, Metal2 stub on the left edge"),
        "OUTP": (CLOCK_LEVELS, "true output, which follows INP, Metal2 stub on the right edge on the track of "
                               "CKP of a latch or divider, which abuts on the right"),
        "OUTN": (CLOCK_LEVELS, "complement output, Metal2 stub on the right edge on the track of CKN"),
        "VBN": ("set by the bias slice", "tail gate bias from the bias slice's VBN, Metal3 track across the slice"),
    },
    LATCH: {
        "DP": (DATA_LEVELS, "true data input, Metal2 stub on the left edge"),
        "DN": (DATA_LEVELS, "complement data input, Metal2 stub on the left edge"),
        "CKP": (CLOCK_LEVELS, "true clock input, from the OUTP of a bislice_cmlclk_1. The latch is transparent "
                              "while CKP is high and holds while it is low. Metal2 stub on the left edge"),
        "CKN": (CLOCK_LEVELS, "complement clock input, Metal2 stub on the left edge"),
        "QP": (DATA_LEVELS, "true output, which follows DP while CKP is high and keeps its state while CKP is "
                            "low, Metal2 stub on the right edge on the track of a buffer's INP"),
        "QN": (DATA_LEVELS, "complement output, Metal2 stub on the right edge on the track of a buffer's INN"),
        "VBNL": ("set by the bias slice", "tail gate bias of the three-high stack from the bias slice's VBNL, "
                                          "Metal3 track across the slice"),
    },
    DIVIDER: {
        "CKP": (CLOCK_LEVELS, "true clock input, from the OUTP of a bislice_cmlclk_1. Its edges must be no "
                              "slower than the Liberty's largest input transition, "
                              f"{max(sequential.SLEWS_NS):g} ns, since with slower clock edges the divider can "
                              "fail to divide. Metal2 stub on the left edge"),
        "CKN": (CLOCK_LEVELS, "complement clock input, with the same edges as CKP, Metal2 stub on the left edge"),
        "QP": (DATA_LEVELS, "true output at half the clock rate. QP and QN toggle on each rising edge of CKP. "
                            "Which of the two output phases they take, QP high in the even or in the odd input "
                            "cycles, depends on the state at power-up, which nothing sets. The sign-off, the "
                            "Liberty's state 0 and the Verilog model start with QP low ({start}), but on silicon "
                            "the phase is undefined, and a design must not rely on it (case S4 of the design "
                            "review, section Second review of the plan). Metal2 stub on the right edge"),
        "QN": (DATA_LEVELS, "complement output, which toggles with QP and against it, so its phase is as "
                            "undefined as QP's. Metal2 stub on the right edge"),
        "VBNL": ("set by the bias slice", "tail gate bias of the latches' three-high stacks from the bias "
                                          "slice's VBNL, Metal3 track across the slice"),
    },
}
SUPPLY_USES = {
    "VDD": "Metal1 rail centred on the top edge, with via stacks to Metal5 pads",
    "VSS": "Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads",
}


def volts(text, vdd, where):
    try:
        return characterise.volts(text, vdd)
    except characterise.CharacterisationError as error:
        raise DatasheetError(f"{where}: {error}") from None


def configured_cell(config_path, cell):
    config = tomllib.loads(Path(config_path).read_text())
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise DatasheetError(f"{config_path}: {len(entries)} cells named {cell}, not one")
    return entries[0]


def check_levels(config_path, cell, corners):
    """The input levels that the sheet states must be those the sign-off configuration drives."""
    levels = configured_cell(config_path, cell).get("levels", {})
    for pin, (stated, _) in PORTS[cell].items():
        if not isinstance(stated, Levels) or CIRCUITS[cell].directions[pin] != "input":
            continue
        if pin not in levels or len(levels[pin]) != 2:
            raise DatasheetError(f"{config_path}: cell {cell} gives no low and high level of {pin}")
        for corner in corners:
            where = f"{config_path}: levels of {pin} of {cell}"
            given = [volts(text, corner.vdd, where) for text in levels[pin]]
            wanted = [volts(text, corner.vdd, "the sheet's levels") for text in (stated.low, stated.high)]
            if any(not math.isclose(a, b, abs_tol=1e-9) for a, b in zip(given, wanted)):
                raise DatasheetError(f"{where} are {given[0]:.4g} and {given[1]:.4g} V at {corner.name}, "
                                     f"the sheet states {wanted[0]:.4g} and {wanted[1]:.4g} V")


def start_text(config_path, corners):
    """The divider's start state in the configuration, which must hold QP low."""
    start = configured_cell(config_path, DIVIDER).get("start")
    if not isinstance(start, dict) or sorted(start) != ["QN", "QP"]:
        raise DatasheetError(f"{config_path}: cell {DIVIDER} has no start state of QP and QN")
    for corner in corners:
        where = f"{config_path}: start state of {DIVIDER}"
        if not volts(start["QP"], corner.vdd, where) < volts(start["QN"], corner.vdd, where):
            raise DatasheetError(f"{where} does not start with QP below QN at {corner.name}, as the sheet states")
    return f"the sign-off configuration's start entry QP = {start['QP']}, QN = {start['QN']}"


def level_text(levels, corners):
    if not isinstance(levels, Levels):
        return levels
    at = ", ".join(f"{number(volts(levels.high, corner.vdd, 'levels'))} and "
                   f"{number(volts(levels.low, corner.vdd, 'levels'))} V at {corner.name}" for corner in corners)
    return f"{levels.words} ({at})"


def port_table(cell, corners, start=""):
    circuit = CIRCUITS[cell]
    rows = []
    for port in circuit.ports:
        if port in SUPPLY_USES:
            levels = ("0 V" if port == "VSS" else
                      ", ".join(f"{corner.vdd:g} V at {corner.name}" for corner in corners))
            rows.append([port, "supply", levels, SUPPLY_USES[port]])
            continue
        if port not in PORTS[cell]:
            raise DatasheetError(f"{cell}: the datasheet has no use for port {port}")
        levels, use = PORTS[cell][port]
        direction = {"input": "in", "output": "out"}[circuit.directions[port]]
        if port in BIAS_PINS:
            direction = f"bias {direction}"
        rows.append([port, direction, level_text(levels, corners), use.format(start=start)])
    return list_table("Ports", ["Pin", "Direction", "Levels", "What it does"], rows, widths=[10, 10, 30, 50])


# Specification rows, with the points of a row's at table

@dataclass(frozen=True)
class Figure:
    row: object
    corner: str
    point: tuple
    value: float

    @property
    def missed(self):
        return margin(self.row, self.value) < 0


def row_points(paths):
    """{row: [point, ...]} with a point for every combination of the row's at table, each a tuple of (key, value)."""
    points = {}
    for path in paths:
        for entry in tomllib.loads(Path(path).read_text()).get("spec", []):
            at = entry.get("at", {})
            keys = list(at)
            choices = [value if isinstance(value, list) else [value] for value in at.values()]
            for value in itertools.chain(*choices):
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise DatasheetError(f"{path}: row {entry.get('name')} has the point {value!r}, not a number")
            points[entry["name"]] = [tuple(zip(keys, (float(value) for value in combination)))
                                     for combination in itertools.product(*choices)]
    return points


def parse_where(where, source):
    """The corner and the point of the where field of values.csv, such as 'ss clock_ghz=0.5'."""
    words = where.split()
    if not words:
        raise DatasheetError(f"{source}: an empty where field")
    point = []
    for word in words[1:]:
        key, equals, text = word.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not key or not math.isfinite(value):
            raise DatasheetError(f"{source}: cannot read {word!r} of where {where!r}")
        point.append((key, value))
    return words[0], tuple(sorted(point))


def cell_rows(rows, points, cell):
    found = [row for row in rows if row.cell == cell]
    names = [row.name for row in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"rows {', '.join(twice)} of {cell} are given twice in the limits and the configuration")
    if not found:
        raise DatasheetError(f"neither the limits nor the configuration hold a row of {cell}")
    return [(row, points.get(row.name, [()])) for row in found]


def measured(rows, points, values, cell, source):
    """The worst value of each row of the cell at each corner and point, limits first, then the configuration."""
    chosen = cell_rows(rows, points, cell)
    names = {row.name for row, _ in chosen}
    printed = {}
    for (name, where), items in values.items():
        if name in names:
            printed.setdefault(name, {})[parse_where(where, source)] = items
    found = []
    for row, places in chosen:
        wanted = {(corner, tuple(sorted(point))) for corner in row.corners for point in places}
        stray = sorted(set(printed.get(row.name, {})) - wanted)
        if stray:
            raise DatasheetError(f"{source}: row {row.name} has values at {', '.join(place(*item) for item in stray)}, "
                                 f"where the limits do not run it")
        for point in places:
            for corner in row.corners:
                items = printed.get(row.name, {}).get((corner, tuple(sorted(point))))
                if not items:
                    raise DatasheetError(f"{source}: no value of row {row.name} at {place(corner, point)}; "
                                         f"{SIGNOFF_HINT}")
                netlists = sorted({item.netlist for item in items if item.netlist != "layout"})
                if netlists:
                    raise DatasheetError(f"{source}: row {row.name} at {place(corner, point)} was run on the "
                                         f"{', '.join(netlists)} netlist, not on the extracted one")
                units = sorted({item.unit for item in items if item.unit != row.unit})
                if units:
                    raise DatasheetError(f"{source}: row {row.name} at {place(corner, point)} is given in "
                                         f"{', '.join(units)}, the limit in {row.unit or 'no unit'}")
                found.append(Figure(row, corner, point, worst(row, items).value))
    return found


def point_text(point):
    words = []
    for key, value in point:
        name, unit = POINT_WORDS.get(key, (key, ""))
        words.append(f"{name} {value:g}{' ' + unit if unit else ''}")
    return ", ".join(words)


def place(corner, point):
    return f"{corner}, {point_text(point)}" if point else corner


def value_text(item):
    if item.row.figure.endswith(".divides"):
        return f"{number(item.value)} ({'divides' if item.value == 1 else 'does not divide'})"
    return quantity(item.value, singular(item.value, item.row.unit))


def singular(value, unit):
    return unit[:-1] if unit == "cycles" and value == 1 else unit


def limit_words(row):
    if row.minimum is not None and row.minimum == row.maximum:
        return f"exactly {quantity(row.minimum, singular(row.minimum, row.unit))}"
    return limit_text(row)


def figure_cell(item):
    if item is None:
        return "not run"
    return f"{value_text(item)}, missed" if item.missed else value_text(item)


def rows_table(title, found, corners):
    names = [corner.name for corner in corners]
    table = {}
    for item in found:
        table.setdefault((item.row.name, item.point), {})[item.corner] = item
    lines = []
    for (name, point), items in table.items():
        row = next(iter(items.values())).row
        label = f"``{name}``, {point_text(point)}" if point else f"``{name}``"
        lines.append([label, row.about, *(figure_cell(items.get(corner)) for corner in names), limit_words(row)])
    return list_table(title, ["Row", "Figure", *names, "Limit"], lines, widths=[22, 38, 13, 13, 14])


def missed_section(found):
    lines = heading("Rows that missed", "-")
    missed = [item for item in found if item.missed]
    if not missed:
        return lines + paragraph("No row missed its limit at any corner that was run.")
    count = {1: "one row", 2: "two rows", 3: "three rows", 4: "four rows"}.get(len(missed), f"{len(missed)} rows")
    kept = ("its limit", "it with its figure") if len(missed) == 1 else ("their limits", "them with their figures")
    lines += paragraph(f"In the sign-off run {count} of the cell missed {kept[0]}. The table above keeps "
                       f"{kept[1]}, marked as missed.")
    return lines + [f"* ``{item.row.name}`` at {place(item.corner, item.point)}: {value_text(item)} "
                    f"against {limit_words(item.row)}" for item in missed] + [""]


# Liberty

@dataclass(frozen=True)
class Timing:
    delays: dict
    point: tuple
    checks: dict
    check_point: tuple
    capacitance: dict


def grid(function, table, library, where):
    try:
        return function(table, library, where)
    except verilog.GeneratorError as error:
        raise DatasheetError(str(error)) from None


def same_point(found, point, path, cell, what):
    if found not in (None, point):
        raise DatasheetError(f"{path}: the {what} tables of {cell} have different indices")
    return point


def one_timing(pin, related, timing_type, path, cell):
    matches = [timing for timing in pin.timing if timing.related_pin == related and timing.timing_type == timing_type]
    if len(matches) != 1:
        raise DatasheetError(f"{path}: pin {pin.name} of {cell} has {len(matches)} {timing_type} timing groups "
                             f"related to {related}, not one; {LIBERTY_HINT}")
    return matches[0]


def read_library(path, corner):
    path = Path(path)
    try:
        library = liberty_reader.read(path)
    except liberty_reader.LibertyError as error:
        raise DatasheetError(f"{error}; {LIBERTY_HINT}") from None
    if "nom_voltage" not in library.attributes:
        raise DatasheetError(f"{path}: no nom_voltage")
    voltage = liberty_number(library.attributes["nom_voltage"], path, "nom_voltage")
    if not math.isclose(voltage, corner.vdd, rel_tol=1e-6):
        raise DatasheetError(f"{path}: nom_voltage {voltage:g} V, the corner {corner.name} has {corner.vdd:g} V")
    return library


def timing(library, cell):
    """Delays and checks at the Verilog model's table points, and the capacitance of each signal input."""
    path = library.path
    if cell not in library.cells:
        raise DatasheetError(f"{path}: no cell {cell}; {LIBERTY_HINT}")
    found = library.cells[cell]
    unit = library.units["time"]

    def pin(name):
        if name not in found.pins:
            raise DatasheetError(f"{path}: cell {cell} has no pin {name}")
        return found.pins[name]

    delays, point = {}, None
    for related, output, timing_type, _ in ARCS[cell]:
        arc = one_timing(pin(output), related, timing_type, path, cell)
        for edge in ("rise", "fall"):
            table = arc.tables.get(f"cell_{edge}")
            if table is None:
                raise DatasheetError(f"{path}: the arc from {related} to {output} of {cell} has no cell_{edge}")
            value, slew, load = grid(verilog.table_point, table, library, f"{path}: cell_{edge} of {output} of {cell}")
            point = same_point(point, (slew, load), path, cell, "delay")
            if not value > 0:
                raise DatasheetError(f"{path}: the {edge} delay from {related} to {output} of {cell} is {value:g}, "
                                     f"not positive")
            delays[related, output, edge] = value * unit

    checks, check_point = {}, None
    if cell in CHECKS:
        data, clock, kinds = CHECKS[cell]
        for timing_type in kinds:
            check = one_timing(pin(data), clock, timing_type, path, cell)
            for edge in ("rise", "fall"):
                table = check.tables.get(f"{edge}_constraint")
                if table is None:
                    raise DatasheetError(f"{path}: the {timing_type} check of {data} of {cell} has no "
                                         f"{edge}_constraint")
                value, data_slew, clock_slew = grid(verilog.constraint_point, table, library,
                                                    f"{path}: {timing_type} of {data} of {cell}")
                check_point = same_point(check_point, (data_slew, clock_slew), path, cell, "constraint")
                checks[timing_type.split("_")[0], edge] = value * unit

    capacitance = {}
    circuit = CIRCUITS[cell]
    for name in circuit.ports:
        if circuit.directions[name] != "input" or name in BIAS_PINS:
            continue
        attributes = pin(name).attributes
        if "capacitance" not in attributes:
            raise DatasheetError(f"{path}: pin {name} of {cell} has no capacitance")
        value = liberty_number(attributes["capacitance"], path, f"capacitance of {name} of {cell}")
        if not value > 0:
            raise DatasheetError(f"{path}: the capacitance of {name} of {cell} is {value:g}, not positive")
        capacitance[name] = value * library.units["capacitance"]
    return Timing(delays, point, checks, check_point, capacitance)


def timing_table(cell, timings, corners):
    names = [corner.name for corner in corners]
    first = timings[names[0]]
    points = {name: (timings[name].point, timings[name].check_point) for name in names}
    rows = []
    for related, output, _, how in ARCS[cell]:
        for edge, word in (("rise", "rising"), ("fall", "falling")):
            rows.append([f"Delay from {related} to {output}{how}, {output} {word}",
                         *(f"{number(timings[name].delays[related, output, edge] * 1e12)} ps" for name in names)])
    if cell in CHECKS:
        data, clock, _ = CHECKS[cell]
        for kind, words in (("setup", "Set-up time of {data} {word}, before {clock} falls"),
                            ("hold", "Hold time of {data} {word}, after {clock} falls")):
            for edge, word in (("rise", "rising"), ("fall", "falling")):
                rows.append([words.format(data=data, word=word, clock=clock),
                             *(f"{number(timings[name].checks[kind, edge] * 1e12)} ps" for name in names)])
    for pin in first.capacitance:
        rows.append([f"Capacitance of {pin}", *(f"{number(timings[name].capacitance[pin] * 1e15)} fF"
                                               for name in names)])
    for name in names:
        if points[name] != points[names[0]]:
            raise DatasheetError(f"the Liberty tables of {cell} at {name} have other indices than at {names[0]}")
    return list_table("Timing and input capacitance (characterisation)", ["Figure", *names], rows,
                      widths=[60, 20, 20])


# The rate study

@dataclass(frozen=True)
class RateRung:
    rate: float
    divides: int
    swing: float
    passed: bool


@dataclass(frozen=True)
class RateClimb:
    rates: tuple
    rungs: tuple
    highest: float
    topped: bool


def rate_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a number: {value!r}")
    return float(value)


def read_climb(entry, where):
    if not isinstance(entry, dict):
        raise DatasheetError(f"{where} is not an object")
    missing = [key for key in ("rates_ghz", "rungs", "highest_ghz", "topped") if key not in entry]
    if missing:
        raise DatasheetError(f"{where} has no {', '.join(missing)}")
    if not isinstance(entry["rates_ghz"], list) or not entry["rates_ghz"]:
        raise DatasheetError(f"{where}: rates_ghz is not a list of rates")
    rates = tuple(rate_number(rate, f"{where}: a rate of rates_ghz") for rate in entry["rates_ghz"])
    if any(rate <= 0 for rate in rates) or any(b <= a for a, b in zip(rates, rates[1:])):
        raise DatasheetError(f"{where}: rates_ghz {list(rates)} do not rise from above zero")
    if not isinstance(entry["rungs"], list) or not entry["rungs"]:
        raise DatasheetError(f"{where}: no rung was run")
    rungs = []
    for index, rung in enumerate(entry["rungs"]):
        at = f"{where}, rung {index}"
        if not isinstance(rung, dict) or any(key not in rung for key in ("rate_ghz", "divides", "swing_pct", "passed")):
            raise DatasheetError(f"{at} does not hold rate_ghz, divides, swing_pct and passed")
        rate = rate_number(rung["rate_ghz"], f"{at}: rate_ghz")
        divides = rung["divides"]
        if divides not in (0, 1) or isinstance(divides, bool):
            raise DatasheetError(f"{at}: divides is {divides!r}, not 0 or 1")
        swing = rate_number(rung["swing_pct"], f"{at}: swing_pct")
        if not isinstance(rung["passed"], bool):
            raise DatasheetError(f"{at}: passed is {rung['passed']!r}, not true or false")
        if rung["passed"] != (divides == 1 and swing >= RATE_SWING_PCT):
            raise DatasheetError(f"{at}: passed is {str(rung['passed']).lower()}, but divides is {divides} and the "
                                 f"swing {swing:g}% against {RATE_SWING_PCT}%")
        rungs.append(RateRung(rate, divides, swing, rung["passed"]))

    # The climb runs from the bottom and stops at the first miss
    if [rung.rate for rung in rungs] != list(rates[:len(rungs)]):
        raise DatasheetError(f"{where}: the rungs run at {[rung.rate for rung in rungs]}, "
                             f"not from the bottom of {list(rates)}")
    if any(not rung.passed for rung in rungs[:-1]):
        raise DatasheetError(f"{where}: the climb went on past a missed rung")
    topped = rungs[-1].passed
    if topped and len(rungs) != len(rates):
        raise DatasheetError(f"{where}: the climb stopped at {rungs[-1].rate:g} GHz on a passed rung")
    passed = [rung.rate for rung in rungs if rung.passed]
    highest = passed[-1] if passed else None
    given = entry["highest_ghz"]
    if (given is None) != (highest is None) or (given is not None and rate_number(given, f"{where}: highest_ghz")
                                                != highest):
        raise DatasheetError(f"{where}: highest_ghz is {given!r}, the rungs give {highest!r}")
    if entry["topped"] is not topped:
        raise DatasheetError(f"{where}: topped is {entry['topped']!r}, the rungs give {topped}")
    return RateClimb(rates, tuple(rungs), highest, topped)


def read_rates(path, corners):
    """{corner: RateClimb} and the source of the rate study's report."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; {RATE_HINT}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("corners"), dict):
        raise DatasheetError(f"{path}: no corners")
    if not isinstance(report.get("source"), str) or not report["source"].strip():
        raise DatasheetError(f"{path}: no source")
    climbs = {}
    for corner in corners:
        if corner.name not in report["corners"]:
            raise DatasheetError(f"{path}: no corner {corner.name}; {RATE_HINT}")
        entry = report["corners"][corner.name]
        climbs[corner.name] = read_climb(entry, f"{path}: corner {corner.name}")
        stated = entry.get("stated_ghz")
        if stated is not None and rate_number(stated, f"{path}: stated_ghz") != STATED_GHZ.get(corner.name):
            raise DatasheetError(f"{path}: the stated rate at {corner.name} is {stated:g} GHz, "
                                 f"the plan's {STATED_GHZ.get(corner.name)} GHz")
    return climbs, report["source"].strip()


def highest_text(climb):
    if climb.highest is None:
        return f"below {climb.rates[0]:g} GHz"
    return f"at least {climb.highest:g} GHz, the top rung" if climb.topped else f"{climb.highest:g} GHz"


def rung_text(rung):
    verdict = "passed" if rung.passed else "missed"
    divides = "divides" if rung.divides else "does not divide"
    return f"{verdict}, {divides}, {number(rung.swing)}%"


def rate_section(climbs, corners):
    names = [corner.name for corner in corners]
    lines = heading("Highest toggle rate", "-")
    lines += paragraph(
        "The rate study runs the div2 bench's deck on the extracted netlists, one rung at a time from the bottom "
        f"of a ladder of clock rates, and stops at the first rung that misses. A rung passes when the divider "
        f"divides from both start states with at least {RATE_SWING_PCT}% of VSW of swing, the smaller of the "
        "two swings being judged. The stated rate is the top of the plan's divider input range (section "
        "Electrical budget).")
    rows = [["Stated rate", *(f"{STATED_GHZ[name]:g} GHz" for name in names)],
            ["Highest rung passed", *(highest_text(climbs[name]) for name in names)]]
    for rate in sorted({rate for name in names for rate in climbs[name].rates}):
        cells = []
        for name in names:
            rung = next((rung for rung in climbs[name].rungs if rung.rate == rate), None)
            cells.append(rung_text(rung) if rung else "not run" if rate in climbs[name].rates else "not a rung")
        rows.append([f"Rung at {rate:g} GHz", *cells])
    lines += list_table("Toggle rate beside the stated rate (rate study)", ["Figure", *names], rows,
                        widths=[34, 33, 33])
    sentences = []
    for name in names:
        climb, stated = climbs[name], STATED_GHZ[name]
        if climb.highest is not None and climb.highest >= stated:
            sentences.append(f"At {name} the divider reaches the stated {stated:g} GHz.")
        elif climb.highest is None:
            sentences.append(f"At {name} the divider falls short of the stated {stated:g} GHz and missed the "
                             f"first rung, {climb.rates[0]:g} GHz.")
        else:
            sentences.append(f"At {name} the divider falls short of the stated {stated:g} GHz, and the highest "
                             f"rung that it passed was {climb.highest:g} GHz. Clocked by a bislice_cmlclk_1, it "
                             f"reaches {RATE_SWING_PCT}% of VSW at {name} only up to that rung.")
    return lines + paragraph(" ".join(sentences))


# Sheets

DESIGN = {
    CLOCK: ("CML clock buffer",
            "{cell} is the clock buffer of the divider row, {width:g} x {height:g} um. It is two cores in "
            "parallel, each the CML buffer bislice_cmlbuf_1 with a common-mode resistor RCM between the top node "
            "of its two loads and VDD, so that it drives the clock pairs of both of the divider's latches. "
            "RCM is one rppd of the loads' length at {ratio} their width, 7/3 rounded to the kit's 5 nm grid, "
            "so it is about 3/7 of R_L at every corner, and the tail current I_T = VSW / R_L drops VDD / 7 "
            "across it ({shifts}). Each output therefore "
            "swings by VSW below 6/7 VDD, the bias slice's VCKH. These are the levels that the clock inputs of "
            "bislice_cmllatch_1 and bislice_cmldiv2_1 take. The shift keeps the latch's clock pair at least 0.15 V "
            "below its data common mode at ss, without which the divider did not divide at ss in a schematic "
            "check (architecture plan, section CML latch and divide-by-2). Its inputs take the data levels and "
            "its tail gate VBN."),
    LATCH: ("CML D-latch",
            "{cell} is the CML D-latch of the thesis circuit (fig. 3.12), {width:g} x {height:g} um. A track "
            "pair of {track:g} um on DP and DN and a cross-coupled hold pair of {hold:g} um stand each over one "
            "side of a clock pair, over one tail on VBNL. That is three devices in series, so the bias slice "
            "gives the latch a replica of its own and the bias VBNL. While CKP is high the track pair carries "
            "the tail current and QP follows DP, and while CKN is high the hold pair keeps the state. The loads "
            "are the buffer's R_L, so QP and QN swing by VSW below VDD, and the clock inputs take the shifted "
            "levels of bislice_cmlclk_1."),
    DIVIDER: ("divide-by-2",
              "{cell} is the static divide-by-2 of the thesis (fig. 4.8), {width:g} x {height:g} um. It is two "
              "CML latches, ``MASTER_`` and ``SLAVE_``, in a ring with crossed feedback, sized for rate rather than "
              "as bislice_cmllatch_1: track pairs of {track:g} um, hold pairs of {hold:g} um and clock pairs of "
              "{clock:g} um over the latch's tail. The master tracks while CKP "
              "is low and takes the slave's outputs crossed, and the slave tracks while CKP is high, so QP and "
              "QN toggle on each rising edge of CKP, at half the clock rate. Both latches take their tails from "
              "VBNL and their clocks at the shifted levels of bislice_cmlclk_1. The divider has no reset, so the "
              "phase of its outputs after power-up is undefined, as the port table says."),
}

BENCH = {
    CLOCK: "The cmlclk bench drives the clock buffer from ideal CML sources into the clock inputs of one latch, "
           "beside a bislice_cmlbuf_1 on the same VBN and inputs, and settles both states in a DC sweep of two "
           "points. The shift is the buffer's output common mode less the clock buffer's, and the high level is "
           "set against the bias slice's VCKH.",
    LATCH: "The latch bench clocks the latch from an ideal CML clock at the shifted levels with 20 ps ramps, "
           "with the data at half the clock rate and a buffer as its load. The static rows run at a slow clock, "
           "and the rate rows at the clock rates that they name.",
    DIVIDER: "The div2 bench runs three dividers, one from each start state and one with none, each loaded by "
             "a buffer. Each is clocked as its pin table says, by its own bislice_cmlclk_1, which a "
             "bislice_cmlbuf_1 drives from an ideal CML clock at the data levels with 20 ps ramps. The rows are "
             "judged from both start states without assuming a phase, and each divider's swing is read at the "
             "rising edges of the clock at its own pins.",
}

NOT_COVERED = {
    CLOCK: "The duty cycle and the jitter of the clock were not measured, and the rows are settled levels "
           "rather than levels at rate.",
    LATCH: "The time the latch takes to resolve a data edge that lands inside its set-up and hold window was "
           "not measured. The latch's rate rows use an ideal clock with 20 ps ramps, not the slower edges of a "
           "bislice_cmlclk_1.",
    DIVIDER: "Nothing here depends on the divider's phase after power-up, which is undefined. The clock "
             "buffer's own input is driven by a buffer, not by the bislice_cmos2cml_1 of the clock lane. The "
             "study's ladder starts at {first:g} GHz, so below that only the sign-off rows judge the divider.",
}


@dataclass
class ClockSheet:
    cell: str
    corners: list
    found: list
    timings: dict
    report: dict
    size: tuple
    paths: dict
    start: str = ""
    climbs: dict = None
    rate_source: str = ""

    def design(self):
        title, text = DESIGN[self.cell]
        words = {"cell": self.cell, "width": self.size[0], "height": self.size[1]}
        if self.cell == CLOCK:
            circuit = circuits.CMLCLK_CORE
            ratio = circuit.device("load_cm").width / circuit.device("load_p").width
            words["ratio"] = f"{number(ratio)} times"
            words["shifts"] = ", ".join(f"{number(corner.vdd / 7 * 1e3)} mV at {corner.name}"
                                        for corner in self.corners)
        if self.cell == LATCH:
            words["track"] = circuits.CMLLATCH_1.device("track_p").width
            words["hold"] = circuits.CMLLATCH_1.device("hold_p").width
        if self.cell == DIVIDER:
            for role in ("track", "hold", "clock"):
                words[role] = circuits.CMLDIV2_1.device(f"master_{role}_p").width
        return title, text.format(**words)

    def timing_text(self):
        first = self.timings[self.corners[0].name]
        slew, load = first.point
        text = (f"The Liberty files give the delays at the table entry nearest an input slew of "
                f"{verilog.TABLE_SLEW * 1e9:g} ns and a load of {verilog.TABLE_LOAD * 1e15:g} fF, as the Verilog "
                f"model takes them, which is the entry at {slew * 1e9:g} ns and {load * 1e15:g} fF.")
        if first.check_point:
            data_slew, clock_slew = first.check_point
            text += (f" Set-up and hold are the entries nearest {verilog.CONSTRAINT_SLEW * 1e9:g} ns on both "
                     f"slews, as in the Verilog model, which is the entry at a DP slew of {data_slew * 1e9:g} ns "
                     f"and a CKP slew of {clock_slew * 1e9:g} ns. The latch closes as CKP falls. DP must settle "
                     "the set-up time before that edge and stay the hold time after it, and a negative hold "
                     "time lets DP change that long before the edge.")
        return text + " The capacitance of each input is the Liberty's capacitance of its pin."

    def not_covered(self):
        first = min(climb.rates[0] for climb in self.climbs.values()) if self.climbs else 0
        return NOT_COVERED[self.cell].format(first=first)

    def text(self):
        title, design = self.design()
        lines = heading(f"Datasheet of the {title} {self.cell}", "=")
        lines += heading("Design", "-")
        lines += paragraph(design + " The figures below were measured on the netlists that ``signoff extract`` "
                                    "wrote from the layout, and each one names its run in the section Runs.")
        lines += port_table(self.cell, self.corners, self.start)
        lines += corner_section(self.corners)

        lines += heading("Specification rows", "-")
        lines += paragraph(BENCH[self.cell] + " Where the bench prints a row once for each output, the value "
                                              "nearer the limit is given. Every figure of this table comes from "
                                              "the sign-off run.")
        lines += rows_table(f"Specification rows of {self.cell} (sign-off run)", self.found, self.corners)
        lines += missed_section(self.found)

        lines += heading("Timing", "-")
        lines += paragraph(self.timing_text())
        lines += timing_table(self.cell, self.timings, self.corners)

        if self.climbs is not None:
            lines += rate_section(self.climbs, self.corners)

        lines += heading("Runs", "-")
        libs = " and ".join(f"``{relative(corner.lib)}``" for corner in self.corners)
        figures = "delays, set-up and hold times and input capacitances" if self.cell in CHECKS else \
            "delays and input capacitances"
        runs = [
            ["sign-off", signoff_run(self.report) + " It gave the specification rows, whose values are in "
                                                    f"``{relative(self.paths['values'])}``."],
            ["characterisation", f"The {figures}, from {libs}, which "
                                 f"``python -m bislice.library`` (``make lib``) wrote from ngspice runs on the "
                                 "extracted netlists."],
        ]
        if self.climbs is not None:
            runs.append(["rate study", f"The highest toggle rate, from ``{relative(self.paths['rate'])}``, which "
                                       f"names its run as ``{self.rate_source}``."])
        lines += list_table("Runs behind the figures", ["Run", "What was run"], runs, widths=[20, 80])

        lines += heading("What was not run", "-")
        lines += paragraph("The ff corner was not run, and no mismatch was simulated. The Liberty figures are "
                           "table entries at the stated point, not interpolations. " + self.not_covered())
        return "\n".join(lines).rstrip("\n") + "\n"


# Command

def whole_report(path):
    report = read_report(path)
    if report["verdict"] in ("PARTIAL", "ERROR"):
        raise DatasheetError(f"{path}: the run's verdict is {report['verdict']}, so it was not a whole run; "
                             f"{SIGNOFF_HINT}")
    return report


def sheets(args):
    """Every sheet's text by cell, with all inputs read and checked first."""
    corners = characterise.read_corners(args.limits)
    if args.lib_dir:
        corners = [replace(corner, lib=Path(args.lib_dir) / corner.lib.name) for corner in corners]
    rows = read_rows(args.limits, corners) + read_rows(args.config, corners)
    points = row_points((args.limits, args.config))
    values = read_values(args.values)
    report = whole_report(args.report)
    libraries = {corner.name: read_library(corner.lib, corner) for corner in corners}
    climbs, source = read_rates(args.rate, corners) if DIVIDER in args.cells else (None, "")
    paths = {"values": args.values, "rate": args.rate}

    texts = {}
    for cell in args.cells:
        check_levels(args.config, cell, corners)
        start = start_text(args.config, corners) if cell == DIVIDER else ""
        sheet = ClockSheet(cell, corners, measured(rows, points, values, cell, args.values),
                           {name: timing(library, cell) for name, library in libraries.items()}, report,
                           characterise.lef_size(args.lef, cell), paths, start,
                           climbs if cell == DIVIDER else None, source)
        texts[cell] = sheet.text()
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.clock_sheets")
    parser.add_argument("cells", nargs="+", choices=CELLS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "bislice.toml")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "bislice" / "spec" / "values.csv",
                        help="values.csv of the whole sign-off run")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "bislice" / "report.json",
                        help="report.json of the same run")
    parser.add_argument("--lib-dir", type=Path, help="folder of the Liberty files, instead of the limits' paths")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef")
    parser.add_argument("--rate", type=Path, default=ROOT / "build" / "div2_rate" / "report.json",
                        help="report of the divider's rate study")
    args = parser.parse_args(argv)

    try:
        texts = sheets(args)
    except (DatasheetError, characterise.CharacterisationError) as error:
        print(f"clock_sheets: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for cell, text in texts.items():
            stage(args.out / f"{cell}.rst").write_text(text)
    except OSError as error:
        for cell in texts:
            stage(args.out / f"{cell}.rst").unlink(missing_ok=True)
        print(f"clock_sheets: {error}", file=sys.stderr)
        return 1
    for cell in texts:
        os.replace(stage(args.out / f"{cell}.rst"), args.out / f"{cell}.rst")
        print(f"wrote {relative(args.out / f'{cell}.rst')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
