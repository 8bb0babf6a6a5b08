"""Sign-off benches of the converters on two extractions, and the kit buffer beside them."""

import argparse
import csv
import math
import os
import re
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, liberty_reader, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT_BUFFER = "sg13g2_buf_1"
MAGIC = "signoff extract"
KPEX = "klayout-pex"
EXTRACTIONS = (MAGIC, KPEX)

# Model sections and the seed, in the order signoff writes them
KIT_MODELS = (("MOSlv", "mos_{process}"), ("MOShv", "mos_{process}"), ("RES", "res_{res}"),
              ("CAP", "cap_{cap}"), ("HBT", "hbt_{hbt}"), ("DIO", "dio_{process}"))
BONDPAD = "sg13g2_bondpad.lib"
SEED = 1

# Two extractions of one layout must give the same static levels. klayout-pex
# and Magic differ in wiring capacitance, which moves a settled level by far
# less than this, while a lost load or tail device moves it by tens of points.
LEVEL_AGREEMENT = 2.0

# The same two extractions put the delays 1.8 to 3.2% apart, klayout-pex the
# faster with its smaller wiring capacitance. A tenth shuts out a lost load,
# a factor of 2 and a stale netlist of another sizing.
DELAY = "delay_ps"
DELAY_AGREEMENT = 0.10

PARALLEL_RUNS = 2
CSV_HEADER = ["cell", "figure", "corner", "extraction", "value", "unit", "netlist"]


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    judged: tuple
    delay: str = "delay_ps"


BENCHES = {
    "bislice_cmos2cml_1": Bench("cmos2cml", ROOT / "benches" / "cmos2cml.sp",
                                ("cmos2cml_sense", "cmos2cml_swing")),
    "bislice_cml2cmos_1": Bench("cml2cmos", ROOT / "benches" / "cml2cmos.sp",
                                ("cml2cmos_sense", "cml2cmos_high", "cml2cmos_low")),
    "bislice_cmlbuf_1": Bench("cmlbuf", ROOT / "benches" / "cmlbuf.sp", ("cmlbuf_swing",)),
}
CONVERTERS = ("bislice_cmos2cml_1", "bislice_cml2cmos_1")


# Specification rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float
    maximum: float
    unit: str
    corners: tuple

    @property
    def printed(self):
        return self.figure.split(".", 1)[1]

    def holds(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


def read_rows(limits_path, bench, names, corners):
    limits = tomllib.loads(Path(limits_path).read_text())
    entries = {entry.get("name"): entry for entry in limits.get("spec", [])}
    rows = []
    for name in names:
        entry = entries.get(name)
        if entry is None:
            raise CrosscheckError(f"{limits_path}: no row {name}")
        if not str(entry.get("figure", "")).startswith(f"{bench}."):
            raise CrosscheckError(f"{limits_path}: row {name} is not a figure of bench {bench}")
        if "min" not in entry and "max" not in entry:
            raise CrosscheckError(f"{limits_path}: row {name} has no limit")
        rows.append(Row(name, entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        tuple(entry.get("corners", corners))))
    return rows


def read_hbt(limits_path):
    """{corner: HBT section}; a corner that names none takes typ, as signoff does."""
    limits = tomllib.loads(Path(limits_path).read_text())
    return {entry["name"]: entry.get("hbt", "typ") for entry in limits.get("corner", [])}


# Decks

def models_folder():
    return ngspice.kit_root() / "libs.tech" / "ngspice" / "models"


def header(title, corner, hbt, netlists):
    """What signoff puts ahead of a bench: models, seed, temperature, vdd and the cells' netlists."""
    folder = models_folder()
    values = dict(process=corner.process, res=corner.res, cap=corner.cap, hbt=hbt)
    lines = [f"* {title}"]
    lines += [f".lib {folder / f'corner{name}.lib'} {section.format(**values)}" for name, section in KIT_MODELS]
    lines += [f".include {folder / BONDPAD}", f".option seed={SEED}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return lines


def logical_lines(text):
    """(first physical line index, joined text) for each line of a deck, continuations joined."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:], joined[-1][2] + [line])
        else:
            joined.append((index, line, [line]))
    return joined


def instantiated(text):
    """Subcircuits that the deck's X lines name, outside its own subcircuits and control block."""
    cells, depth, control = [], 0, False
    for _, line, _ in logical_lines(text)[1:]:
        words = line.split()
        if not words:
            continue
        word = words[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word[0] == "x" and not control and depth == 0:
            names = [field for field in words[1:] if "=" not in field]
            if len(names) < 2:
                raise CrosscheckError(f"instance without a subcircuit: {line.strip()!r}")
            if names[-1] not in cells:
                cells.append(names[-1])
    return cells


def bench_body(text, cells):
    """The deck without its title, models, temperature, vdd, seed and copies of the cells."""
    kept, skipping = [], False
    for _, line, physical in logical_lines(text)[1:]:
        words = line.split()
        word = words[0].lower() if words else ""
        if skipping:
            skipping = word != ".ends"
            continue
        if word == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = True
            continue
        if word in (".lib", ".include", ".inc", ".temp"):
            continue
        if word == ".option" and re.search(r"\bseed\s*=", line, re.I):
            continue
        if word == ".param" and re.search(r"\bvdd\s*=", line, re.I):
            continue
        kept += physical
    if skipping:
        raise CrosscheckError("a subcircuit of the deck has no .ends")
    return kept


def bench_deck(text, title, corner, hbt, netlists):
    """The bench with signoff's header, on netlists {cell: path}, one for every cell it instantiates."""
    cells = instantiated(text)
    if not cells:
        raise CrosscheckError(f"{title}: the deck instantiates no cell")
    missing = [cell for cell in cells if cell not in netlists]
    if missing:
        raise CrosscheckError(f"{title}: no netlist given for {', '.join(missing)}")
    for cell in cells:
        path = Path(netlists[cell])
        if not path.is_file():
            raise CrosscheckError(f"{title}: no netlist {path} of {cell}")
        if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", path.read_text(), re.I | re.M):
            raise CrosscheckError(f"{path}: no .subckt {cell}")
    lines = header(title, corner, hbt, [netlists[cell] for cell in cells])
    return "\n".join(lines + bench_body(text, cells)) + "\n"


# Printed figures

def printed(output, names, where):
    """Every value printed as 'name = number' under each wanted name, in order."""
    for line in output.splitlines():
        if ngspice.ERROR.search(line):
            raise CrosscheckError(f"{where}: ngspice reported: {line.strip()}")
    found = {name: [] for name in names}
    for line in output.splitlines():
        match = ngspice.FIGURE.match(line)
        if not match or match.group(1).lower() not in found:
            continue
        reading = ngspice.READING.fullmatch(match.group(2))
        if not reading:
            raise CrosscheckError(f"{where}: {match.group(1)} is not a number: {line.strip()!r}")
        value = float(reading.group(1))
        if not math.isfinite(value):
            raise CrosscheckError(f"{where}: {match.group(1)} is not finite")
        found[match.group(1).lower()].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise CrosscheckError(f"{where}: no value for {', '.join(missing)}")
    return found


def simulate(deck, folder, names, where):
    try:
        ngspice.run(deck, folder, expected=(), where=where)
    except ngspice.SimulationError as error:
        raise CrosscheckError(str(error)) from None
    return printed((Path(folder) / "ngspice.out").read_text(), names, where)


# Bench runs on both extractions

@dataclass(frozen=True)
class Run:
    cell: str
    corner: str
    extraction: str
    netlist: Path
    figures: dict


def netlist_sets(cell, deck_text, extracted, kpex, layouts):
    """{extraction: {cell: netlist}}: every cell from signoff extract, then the cell under test from klayout-pex.

    Every netlist must be newer than its cell's layout in layouts, so that
    the two netlists of the cell under test are extractions of one drawing.
    """
    cells = instantiated(deck_text)
    if cell not in cells:
        raise CrosscheckError(f"the bench of {cell} does not instantiate it")
    magic = {name: Path(extracted) / f"{name}.spice" for name in cells}
    second = dict(magic, **{cell: Path(kpex) / f"{cell}.spice"})
    commands = {MAGIC: "make extract", KPEX: "make kpex"}
    for extraction, netlists in ((MAGIC, magic), (KPEX, second)):
        for name, path in netlists.items():
            if not path.is_file():
                command = commands[extraction] if name == cell else commands[MAGIC]
                raise CrosscheckError(f"no netlist {path} of {name}; run {command}")
    if not (Path(layouts) / f"{cell}.gds").is_file():
        raise CrosscheckError(f"no layout {Path(layouts) / f'{cell}.gds'} of {cell}; run make cells")
    for extraction, netlists in ((MAGIC, magic), (KPEX, second)):
        for name, path in netlists.items():
            layout = Path(layouts) / f"{name}.gds"
            if layout.is_file() and path.stat().st_mtime < layout.stat().st_mtime:
                command = commands[extraction] if name == cell else commands[MAGIC]
                raise CrosscheckError(f"{path} is older than the layout {layout}; run {command}")
    return {MAGIC: magic, KPEX: second}


def bench_runs(cell, corners, hbt, rows, extracted, kpex, layouts, runs, jobs=PARALLEL_RUNS):
    bench = BENCHES[cell]
    if not bench.deck.is_file():
        raise CrosscheckError(f"no bench {bench.deck} of {cell}")
    text = bench.deck.read_text()
    sets = netlist_sets(cell, text, extracted, kpex, layouts)
    names = sorted({row.printed for row in rows} | {bench.delay})
    tasks = []
    for corner in corners:
        for extraction, netlists in sets.items():
            title = f"{bench.name} at {corner.name} on the {extraction} netlist of {cell}"
            folder = Path(runs) / cell / corner.name / ("magic" if extraction == MAGIC else "kpex")
            tasks.append((corner, extraction, netlists, title, folder))

    def one(task):
        corner, extraction, netlists, title, folder = task
        deck = bench_deck(text, title, corner, hbt[corner.name], netlists)
        return Run(cell, corner.name, extraction, netlists[cell], simulate(deck, folder, names, title))

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        return list(pool.map(one, tasks))


def sense_row(row):
    return row.name.endswith("_sense")


def failures(runs, rows, corners, tolerance=LEVEL_AGREEMENT):
    """What the runs miss: a row's band on either netlist, or the two netlists apart."""
    found = []
    by_key = {(run.corner, run.extraction): run for run in runs}
    for corner in corners:
        for extraction in EXTRACTIONS:
            if (corner, extraction) not in by_key:
                found.append(f"no run at {corner} on the {extraction} netlist")
        if any((corner, extraction) not in by_key for extraction in EXTRACTIONS):
            continue
        for row in rows:
            if corner not in row.corners:
                continue
            absent = [extraction for extraction in EXTRACTIONS if not by_key[corner, extraction].figures.get(row.printed)]
            if absent:
                found += [f"{row.name} at {corner}: no {row.printed} on the {extraction} netlist" for extraction in absent]
                continue
            for extraction in EXTRACTIONS:
                for value in by_key[corner, extraction].figures[row.printed]:
                    if not row.holds(value):
                        found.append(f"{row.name} at {corner} on the {extraction} netlist: {value:g} "
                                     f"against {row.limit}")
            first = by_key[corner, MAGIC].figures[row.printed]
            second = by_key[corner, KPEX].figures[row.printed]
            if len(first) != len(second):
                found.append(f"{row.name} at {corner}: {len(first)} values on the {MAGIC} netlist, "
                             f"{len(second)} on the {KPEX} netlist")
                continue
            for one, other in zip(first, second):
                if sense_row(row) and one != other:
                    found.append(f"{row.name} at {corner}: {one:g} on the {MAGIC} netlist, {other:g} on the "
                                 f"{KPEX} netlist")
                elif not sense_row(row) and abs(one - other) > tolerance:
                    found.append(f"{row.name} at {corner}: {one:g} on the {MAGIC} netlist and {other:g} on the "
                                 f"{KPEX} netlist differ by more than {tolerance:g} {row.unit}")
        found += delay_disagreement(by_key[corner, MAGIC], by_key[corner, KPEX], corner)
    return found


def delay_disagreement(first, second, corner):
    """The slower edge's delay on both netlists, apart by more than DELAY_AGREEMENT."""
    values = []
    for run in (first, second):
        printed = run.figures.get(DELAY)
        if not printed:
            return [f"{DELAY} at {corner}: none on the {run.extraction} netlist"]
        values.append(max(printed))
    one, other = values
    if abs(one - other) > DELAY_AGREEMENT * max(one, other):
        return [f"{DELAY} at {corner}: {one:g} ps on the {MAGIC} netlist and {other:g} ps on the {KPEX} netlist "
                f"differ by more than {DELAY_AGREEMENT:.0%}"]
    return []


# Kit buffer beside the converters

@dataclass(frozen=True)
class Load:
    name: str
    about: str
    buffer: bool
    capacitance_ff: float


# The load of each converter's delay row, as its about text gives it
LOADS = {
    "bislice_cmos2cml_1": Load("buffer", "one bislice_cmlbuf_1 input and 5 fF", True, 5.0),
    "bislice_cml2cmos_1": Load("10ff", "10 fF", False, 10.0),
}
EDGE_PS = 50

# The Liberty check takes the 10 fF run, whose load is a plain capacitor as in
# the kit's tables. The kit's delays and transitions of each edge, at the same
# slew and load, must lie within this share of ours. Ours came within 5% at tt
# and ss. The band shuts out a factor of 2, and the transition of the other
# edge, which lies 15 to 26% away. The two delays lie within 3% of each other
# into 10 fF, so the transitions are what catch a swapped edge.
LIBERTY_AGREEMENT = 0.10
LIBERTY_LOAD = "10ff"
KIT_LIBRARIES = {"tt": "typ", "ss": "slow", "ff": "fast"}
KIT_FIGURES = ("delay_rise_ps", "delay_fall_ps", "delay_ps", "rise_transition_ps", "fall_transition_ps")
LIBERTY_TABLES = {"delay_rise_ps": "cell_rise", "delay_fall_ps": "cell_fall",
                  "rise_transition_ps": "rise_transition", "fall_transition_ps": "fall_transition"}


def subcircuit_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word.lower() for word in words[2:]]
    raise CrosscheckError(f"{path}: no .subckt {cell}")


def instance(name, cell, path, nodes):
    ports = subcircuit_ports(path, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise CrosscheckError(f"{cell} has ports {', '.join(missing)} that the deck does not connect")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def kit_deck(load, corner, hbt, extracted):
    """The kit buffer driven by 50 ps CMOS edges, timed from A at VDD / 2 to X at VDD / 2."""
    extracted = Path(extracted)
    paths = {cell: extracted / f"{cell}.spice" for cell in
             (KIT_BUFFER, *(("bislice_bias", "bislice_cmlbuf_1") if load.buffer else ()))}
    for cell, path in paths.items():
        if not path.is_file():
            raise CrosscheckError(f"no netlist {path} of {cell}; run signoff extract signoff/bislice.toml {cell}")
    title = f"{KIT_BUFFER} into {load.about} at {corner.name}"
    lines = header(title, corner, hbt, paths.values())
    edge = f"{EDGE_PS}p"
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0",
              f"va a 0 PULSE(0 {{vdd}} 0.2n {edge} {edge} 950p 2n)",
              instance("xkit", KIT_BUFFER, paths[KIT_BUFFER], {"a": "a", "x": "y", "vdd": "vdd", "vss": "vss"}),
              f"cy y 0 {load.capacitance_ff:g}f"]
    if load.buffer:
        # The buffer's INN sits at the middle of the CML levels, so the kit
        # buffer sees the input of one pair device as a converter output does.
        lines += [instance("xbias", "bislice_bias", paths["bislice_bias"],
                           {"vbn": "vbn", "vbnl": "vbnl", "vdd": "vdd", "vss": "vss"}),
                  "vmiddle middle 0 {vdd - vdd / 6}",
                  instance("xload", "bislice_cmlbuf_1", paths["bislice_cmlbuf_1"],
                           {"inp": "y", "inn": "middle", "outp": "load_p", "outn": "load_n", "vbn": "vbn",
                            "vdd": "vdd", "vss": "vss"}),
                  "cload_p load_p 0 5f", "cload_n load_n 0 5f"]
    lines += [".control", "tran 1p 2.2n 0 1p", "let supply = v(vdd)[0]", "let half = supply / 2",
              "let lower = 0.2 * supply", "let upper = 0.8 * supply",
              "meas tran delay_rise trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1",
              "meas tran delay_fall trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1",
              "meas tran rise_transition trig v(y) val=$&lower rise=1 targ v(y) val=$&upper rise=1",
              "meas tran fall_transition trig v(y) val=$&upper fall=1 targ v(y) val=$&lower fall=1",
              "let delay_rise_ps = 1e12 * delay_rise", "let delay_fall_ps = 1e12 * delay_fall",
              "let rise_transition_ps = 1e12 * rise_transition", "let fall_transition_ps = 1e12 * fall_transition",
              "let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2",
              *(f'echo "{name} = $&{name}"' for name in KIT_FIGURES), ".endc", ".end"]
    return "\n".join(lines) + "\n", paths[KIT_BUFFER]


def single(figures, name, where):
    values = figures[name]
    if len(values) != 1:
        raise CrosscheckError(f"{where}: {name} printed {len(values)} times, not once")
    return values[0]


def kit_runs(loads, corners, hbt, extracted, runs, jobs=PARALLEL_RUNS):
    tasks = [(load, corner) for load in loads for corner in corners]

    def one(task):
        load, corner = task
        deck, netlist = kit_deck(load, corner, hbt[corner.name], extracted)
        where = f"{KIT_BUFFER} into {load.about} at {corner.name}"
        figures = simulate(deck, Path(runs) / KIT_BUFFER / load.name / corner.name, KIT_FIGURES, where)
        values = {name: single(figures, name, where) for name in KIT_FIGURES}
        return Run(KIT_BUFFER, corner.name, load.name, netlist, {name: [value] for name, value in values.items()})

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        return list(pool.map(one, tasks))


def kit_library(corner):
    folder = ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
    if corner.process not in KIT_LIBRARIES:
        raise CrosscheckError(f"corner {corner.name}: no kit library of process {corner.process}")
    temperature = f"m{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    name = f"sg13g2_stdcell_{KIT_LIBRARIES[corner.process]}_{corner.vdd:.2f}V_{temperature}C.lib".replace(".", "p", 1)
    path = folder / name
    if not path.is_file():
        raise CrosscheckError(f"corner {corner.name}: no kit library {path}")
    return path


def interpolate(table, slew, load):
    """A table entry between the grid points, bilinear; a point off the table's span fails."""
    rows, columns = table.index_1, table.index_2
    if not (rows[0] <= slew <= rows[-1] and columns[0] <= load <= columns[-1]):
        raise CrosscheckError(f"slew {slew:g} and load {load:g} lie off the table")
    row = min(max(sum(value <= slew for value in rows) - 1, 0), len(rows) - 2)
    column = min(max(sum(value <= load for value in columns) - 1, 0), len(columns) - 2)
    across = (slew - rows[row]) / (rows[row + 1] - rows[row])
    down = (load - columns[column]) / (columns[column + 1] - columns[column])
    corners = [[table.entry(row + i, column + j) for j in (0, 1)] for i in (0, 1)]
    return ((1 - across) * ((1 - down) * corners[0][0] + down * corners[0][1])
            + across * ((1 - down) * corners[1][0] + down * corners[1][1]))


def liberty_point(path, corner, load_ff, edge_ps=EDGE_PS):
    """The kit Liberty's delays and transitions of sg13g2_buf_1 for our ramp and load, in ps."""
    try:
        library = liberty_reader.read(path)
    except liberty_reader.LibertyError as error:
        raise CrosscheckError(str(error)) from None
    if KIT_BUFFER not in library.cells:
        raise CrosscheckError(f"{path}: no cell {KIT_BUFFER}")
    voltage = float(library.attributes.get("nom_voltage", "nan"))
    if not math.isclose(voltage, corner.vdd, rel_tol=1e-6):
        raise CrosscheckError(f"{path}: nom_voltage {voltage:g} V, the corner {corner.name} has {corner.vdd:g} V")
    lower = float(library.attributes.get("slew_lower_threshold_pct_rise", "nan"))
    upper = float(library.attributes.get("slew_upper_threshold_pct_rise", "nan"))
    if not 0 <= lower < upper <= 100:
        raise CrosscheckError(f"{path}: no slew thresholds")
    for name in ("input_threshold_pct_rise", "output_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_fall"):
        if float(library.attributes.get(name, "nan")) != 50:
            raise CrosscheckError(f"{path}: {name} is not 50, the bench's threshold")
    for name, value in (("slew_lower_threshold_pct_fall", lower), ("slew_upper_threshold_pct_fall", upper)):
        if float(library.attributes.get(name, "nan")) != value:
            raise CrosscheckError(f"{path}: {name} differs from the rising edge's")
    outputs = [pin for pin in library.cells[KIT_BUFFER].pins.values() if pin.direction == "output"]
    if len(outputs) != 1 or len(outputs[0].timing) != 1:
        raise CrosscheckError(f"{path}: {KIT_BUFFER} has not one output with one timing arc")
    tables = outputs[0].timing[0].tables
    time_unit, load_unit = library.units["time"], library.units["capacitance"]
    slew = edge_ps * 1e-12 * (upper - lower) / 100 / time_unit
    load = load_ff * 1e-15 / load_unit
    point = {}
    for figure, kind in LIBERTY_TABLES.items():
        if kind not in tables:
            raise CrosscheckError(f"{path}: {KIT_BUFFER} has no {kind}")
        point[figure] = interpolate(tables[kind], slew, load) * time_unit * 1e12
    return point


def liberty_misses(ours, kit, tolerance=LIBERTY_AGREEMENT):
    missed = []
    for figure, value in kit.items():
        if figure not in ours:
            missed.append(f"{figure}: no value from our run")
        elif abs(ours[figure] - value) > tolerance * abs(ours[figure]):
            missed.append(f"{figure}: kit Liberty {value:.2f} ps, our run {ours[figure]:.2f} ps")
    return missed


# Tables

def relative(path):
    resolved = Path(path).resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(resolved)


def write_table(path, runs, units):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_HEADER)
        for run in runs:
            for figure, values in sorted(run.figures.items()):
                for value in values:
                    writer.writerow([run.cell, figure, run.corner, run.extraction, f"{value:.6g}",
                                     units.get(figure, ""), relative(run.netlist)])
    os.replace(partial, path)


@dataclass(frozen=True)
class Entry:
    cell: str
    figure: str
    corner: str
    extraction: str
    value: float
    unit: str
    netlist: Path


def read_table(path, layouts=ROOT / "build" / "gds"):
    """The lines of a table this module wrote. A table older than a netlist it
    names fails, and so does a netlist older than its cell's layout."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such file; run python -m bislice.crosscheck")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != CSV_HEADER:
        raise CrosscheckError(f"{path}: the first line is not the header {','.join(CSV_HEADER)}")
    entries = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise CrosscheckError(f"{path}: line {number} has {len(line)} fields, not {len(CSV_HEADER)}")
        cell, figure, corner, extraction, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise CrosscheckError(f"{path}: line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrosscheckError(f"{path}: line {number}: {text!r} is not finite")
        netlist = (ROOT / netlist).resolve()
        if not netlist.is_file():
            raise CrosscheckError(f"{path}: line {number}: the netlist {netlist} is gone")
        if netlist.stat().st_mtime > path.stat().st_mtime:
            raise CrosscheckError(f"{path}: {netlist} is newer than the table; run python -m bislice.crosscheck")
        layout = Path(layouts) / f"{netlist.stem}.gds"
        if layout.is_file() and layout.stat().st_mtime > netlist.stat().st_mtime:
            raise CrosscheckError(f"{path}: {netlist} is older than the layout {layout}; run make crosscheck")
        entries.append(Entry(cell, figure, corner, extraction, value, unit, netlist))
    if not entries:
        raise CrosscheckError(f"{path}: no figures")
    return entries


# Command

def check_cell(cell, corners, hbt, limits, extracted, kpex, layouts, runs, out):
    bench = BENCHES[cell]
    rows = read_rows(limits, bench.name, bench.judged, [corner.name for corner in corners])
    started = clock.monotonic()
    results = bench_runs(cell, corners, hbt, rows, extracted, kpex, layouts, runs)
    units = {row.printed: row.unit for row in rows}
    units[bench.delay] = "ps"
    write_table(Path(out) / f"{cell}.csv", results, units)
    for result in results:
        figures = ", ".join(f"{name} {' '.join(f'{value:.4g}' for value in values)}"
                            for name, values in sorted(result.figures.items()))
        print(f"{cell} at {result.corner} on the {result.extraction} netlist: {figures}")
    print(f"{cell}: {len(results)} runs in {clock.monotonic() - started:.0f} s, wrote {Path(out) / f'{cell}.csv'}")
    return failures(results, rows, [corner.name for corner in corners])


def check_kit(corners, hbt, extracted, runs, out):
    loads = list(LOADS.values())
    results = kit_runs(loads, corners, hbt, extracted, runs)
    missed = []
    for result in results:
        values = {name: values[0] for name, values in result.figures.items()}
        print(f"{KIT_BUFFER} into {result.extraction} at {result.corner}: "
              + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
        if result.extraction != LIBERTY_LOAD:
            continue
        corner = next(corner for corner in corners if corner.name == result.corner)
        load = next(load for load in loads if load.name == LIBERTY_LOAD)
        path = kit_library(corner)
        kit = liberty_point(path, corner, load.capacitance_ff)
        print(f"{KIT_BUFFER} in {path.name} at {EDGE_PS} ps edges and {load.capacitance_ff:g} fF: "
              + ", ".join(f"{name} {value:.4g}" for name, value in kit.items()))
        missed += [f"{result.corner}: {text}" for text in liberty_misses(values, kit)]
    write_table(Path(out) / f"{KIT_BUFFER}.csv", results, {name: "ps" for name in KIT_FIGURES})
    print(f"wrote {Path(out) / f'{KIT_BUFFER}.csv'}")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.crosscheck")
    parser.add_argument("cells", nargs="*", help=f"cells of {', '.join(BENCHES)}, and {KIT_BUFFER} for the kit table")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--kpex", type=Path, default=ROOT / "build" / "kpex")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "crosscheck_runs")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crosscheck")
    args = parser.parse_args(argv)
    cells = args.cells or [*CONVERTERS, KIT_BUFFER]
    unknown = [cell for cell in cells if cell not in BENCHES and cell != KIT_BUFFER]
    if unknown:
        print(f"crosscheck: no bench for {', '.join(unknown)}", file=sys.stderr)
        return 2

    missed = []
    try:
        corners = characterise.read_corners(args.limits)
        hbt = read_hbt(args.limits)
        for cell in cells:
            if cell == KIT_BUFFER:
                missed += [f"{KIT_BUFFER}: {text}" for text in check_kit(corners, hbt, args.extracted, args.runs,
                                                                         args.out)]
            else:
                missed += [f"{cell}: {text}" for text in check_cell(cell, corners, hbt, args.limits, args.extracted,
                                                                    args.kpex, args.gds, args.runs, args.out)]
    except (CrosscheckError, characterise.CharacterisationError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for text in missed:
        print(f"crosscheck: {text}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
