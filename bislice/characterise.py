"""Timing, capacitance, leakage and energy of the cells with logic from ngspice runs on their extracted netlists."""

import ast
import itertools
import operator
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty, ngspice, waveforms
from .circuits import LANE_BITS

ROOT = Path(__file__).resolve().parent.parent

# Table grid
SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16)
LOADS_FF = (2.0, 5.0, 10.0, 20.0, 40.0)

# Thresholds as shares of each pin's own swing: an input's between its CML
# levels, an output's between its settled levels before and after the edge.
INPUT_MIDDLE = liberty.THRESHOLDS["input"] / 100
OUTPUT_MIDDLE = liberty.THRESHOLDS["output"] / 100
SLEW_LOWER = liberty.THRESHOLDS["slew_lower"] / 100
SLEW_UPPER = liberty.THRESHOLDS["slew_upper"] / 100

# Transient: the true inputs rise at the first edge and fall at the second
SETTLE_NS = 2.0
MAX_STEP_PS = 5.0
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16"

# Extra points: a table entry that its neighbours miss by more than BEND of
# its value adds a point on each side of it, for at most REFINEMENTS rounds.
BEND = 0.1
BEND_FLOOR_NS = 0.001
REFINEMENTS = 2

# An output that crosses a threshold more than once must settle within this.
CROSSING_SPREAD_NS = 0.001

# An output counts as settled when its last tenth of a window moves by less
# than this share of its swing.
SETTLED_SHARE = 1e-3

# An output whose input stands still at an edge may move by this share of VDD
HELD_SHARE = 0.1

# Levels of a CMOS input, which the configuration does not give
RAILS = ("0", "vdd")

MODEL_FILES = {"MOSlv": "mos_{process}", "RES": "res_{res}", "CAP": "cap_{cap}"}


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    lib: Path


@dataclass(frozen=True)
class Event:
    """Inputs that move at one time of a run: the groups by index, with their true pins rising or falling."""

    time: float
    moved: tuple
    rising: int


@dataclass(frozen=True)
class CellSpec:
    """A cell with logic: CML pairs that switch together, single CMOS inputs, and outputs that follow one input each.

    An output named in against moves against its input. The true pin of each
    pair and every single input rise at their first edge and fall at their
    second. All inputs move together, or with staggered one group at a time
    while the others are held.
    """

    name: str
    follows: dict
    pairs: tuple = ()
    singles: tuple = ()
    against: tuple = ()
    bias_pins: tuple = ()
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_FF
    refinements: int = REFINEMENTS
    settle: float = SETTLE_NS
    staggered: bool = False

    @property
    def inputs(self):
        return tuple(pin for pair in self.pairs for pin in pair) + tuple(self.singles)

    @property
    def outputs(self):
        return tuple(self.follows)

    @property
    def groups(self):
        """Inputs that move together: each pair, and each single input alone."""
        return tuple(tuple(pair) for pair in self.pairs) + tuple((pin,) for pin in self.singles)

    @property
    def events(self):
        """The run's input edges, each followed by settle ns: all groups rise and fall, or each in turn."""
        count = len(self.groups)
        if self.staggered:
            order = [((index,), rising) for rising in (1, 0) for index in range(count)]
        else:
            order = [(tuple(range(count)), rising) for rising in (1, 0)]
        return tuple(Event((step + 1) * self.settle, moved, rising) for step, (moved, rising) in enumerate(order))

    @property
    def stop(self):
        return (len(self.events) + 1) * self.settle

    def times(self, index):
        """When the group's true pins rise and when they fall, in ns."""
        found = {event.rising: event.time for event in self.events if index in event.moved}
        return found[1], found[0]

    def sense(self, output):
        return "negative_unate" if output in self.against else "positive_unate"

    def function(self, output):
        related = self.follows[output]
        return f"!{related}" if output in self.against else related


# The data lane's grid is what its ends see. On D, the slews bracket a kit
# sg13g2_dfrbp_1 driving a converter input's 18 fF, whose Q took 69 to
# 101 ps at tt and 107 to 149 ps at ss from 20% to 80% in the converter
# review's lane run, and 0.04 ns stands for a stronger driver. On Q, 5 fF is
# a flip-flop's D input (1.5 fF) and a short route, 20 fF a long route. Each
# run simulates fifteen slices and the bias slice, so the lane has these
# 2 x 2 points and no refinement, and 1.5 ns of settling after each edge,
# about three times the specification's lane delay limit at ss.
LANE_SLEWS_NS = (0.04, 0.16)
LANE_LOADS_FF = (5.0, 20.0)
LANE_SETTLE_NS = 1.5

# The lane's bits switch one at a time, each edge with the other two inputs
# held, because the sign-off's arcs check times each arc with its side inputs
# held and takes the slowest of those states, which a run with all bits
# switching together never shows.
LANE_INPUTS = tuple(f"D[{bit}]" for bit in range(LANE_BITS))
LANE_OUTPUTS = tuple(f"Q[{bit}]" for bit in range(LANE_BITS))

CELLS = {
    "bislice_cmlbuf_1": CellSpec("bislice_cmlbuf_1", pairs=(("INP", "INN"),), follows={"OUTP": "INP", "OUTN": "INN"},
                                 bias_pins=("VBN",)),
    "bislice_cmlclk_1": CellSpec("bislice_cmlclk_1", pairs=(("INP", "INN"),), follows={"OUTP": "INP", "OUTN": "INN"},
                                 bias_pins=("VBN",), refinements=0),
    "bislice_cmos2cml_1": CellSpec("bislice_cmos2cml_1", singles=("A",), follows={"OUTP": "A", "OUTN": "A"},
                                   against=("OUTN",), bias_pins=("VBN",)),
    "bislice_cml2cmos_1": CellSpec("bislice_cml2cmos_1", pairs=(("INP", "INN"),), follows={"Y": "INP"},
                                   bias_pins=("VBN",)),
    "bislice_lane3": CellSpec("bislice_lane3", singles=LANE_INPUTS, follows=dict(zip(LANE_OUTPUTS, LANE_INPUTS)),
                              slews=LANE_SLEWS_NS, loads=LANE_LOADS_FF, refinements=0, settle=LANE_SETTLE_NS,
                              staggered=True),
}


@dataclass
class Setup:
    spec: CellSpec
    levels: dict
    fixture: str
    netlists: tuple
    area: float


@dataclass
class Edge:
    """What one output did at one input edge."""

    delay: float
    slew: float
    energy: float


@dataclass
class Point:
    slew: float
    load: float
    edges: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)
    static: dict = field(default_factory=dict)


# Configuration

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def volts(text, vdd):
    """A level of the sign-off configuration, a number or arithmetic on vdd."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise CharacterisationError(f"level {text!r} is not arithmetic on numbers and vdd")
    try:
        return value(ast.parse(str(text), mode="eval").body)
    except SyntaxError:
        raise CharacterisationError(f"level {text!r} is not arithmetic on numbers and vdd") from None


def read_corners(limits_path, root=ROOT):
    limits = tomllib.loads(Path(limits_path).read_text())
    corners = []
    for entry in limits.get("corner", []):
        libs = entry.get("lib", [])
        if len(libs) != 1:
            raise CharacterisationError(f"{limits_path}: corner {entry.get('name')} names {len(libs)} Liberty files, not one")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry["res"], entry["cap"], root / libs[0]))
    if not corners:
        raise CharacterisationError(f"{limits_path}: no corner")
    return corners


def cell_entry(config_path, name):
    """The sign-off configuration and its one [[cell]] entry of the cell."""
    config = tomllib.loads(Path(config_path).read_text())
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == name]
    if len(entries) != 1:
        raise CharacterisationError(f"{config_path}: {len(entries)} [[cell]] entries for {name}, not one")
    return config, entries[0]


def read_setup(config_path, name, extracted, lef_folder):
    if name not in CELLS:
        raise CharacterisationError(f"{name}: the characteriser has no description of this cell")
    spec = CELLS[name]
    config, entry = cell_entry(config_path, name)
    levels = entry.get("levels", {})
    missing = [pin for pair in spec.pairs for pin in pair if pin not in levels]
    if missing:
        raise CharacterisationError(f"{config_path}: {name} has no levels for {', '.join(missing)}")

    # A CMOS input without levels swings between the rails
    levels = {pin: levels.get(pin, RAILS) for pin in spec.inputs}
    for pin, pair in levels.items():
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise CharacterisationError(f"{config_path}: levels of {name} pin {pin} are {pair!r}, not a low and a high")
    fixture = entry.get("fixture", "")
    if fixture.strip() and not spec.bias_pins:
        raise CharacterisationError(f"{config_path}: {name} holds its own bias slice, so its Liberty carries that "
                                    f"slice's current, and it takes no fixture")
    library = config.get("library", {}).get("cells", [])
    around = [cell for cell in library if cell != name and cell in fixture.split()]
    netlists, wanted = [], [name, *around]
    while wanted:
        cell = wanted.pop(0)
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise CharacterisationError(f"{name}: no extracted netlist {path}; run make extract")
        netlists.append(path)

        # An assembly extracted with its hierarchy needs its slices' netlists too
        named = {netlist.stem for netlist in netlists} | set(wanted)
        wanted += [part for part in undefined_cells(path, library) if part not in named]
    return Setup(spec, levels, fixture, tuple(netlists), lef_area(lef_folder, name))


def joined_lines(path):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def defined_cells(path, seen=None):
    """Subcircuits that the netlist defines, itself or in the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return set()
    seen.add(path)
    defined = set()
    for line in joined_lines(path):
        words = line.split(maxsplit=1)
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].split()[0])
        elif len(words) > 1 and words[0].lower() in (".include", ".inc"):
            included = Path(words[1].strip().strip("'\""))
            included = included if included.is_absolute() else path.parent / included
            if not included.is_file():
                raise CharacterisationError(f"{path}: includes {included}, which does not exist")
            defined |= defined_cells(included, seen)
    return defined


def undefined_cells(path, library):
    """Library cells that the netlist instantiates but neither defines nor includes, in order."""
    used = []
    for line in joined_lines(path):
        words = line.split()
        if words and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] in library and nodes[-1] not in used:
                used.append(nodes[-1])
    defined = defined_cells(path)
    return [cell for cell in used if cell not in defined]


def lef_size(folder, name):
    """Width and height of the cell's LEF abstract, in um."""
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise CharacterisationError(f"{name}: no LEF {path}; run make cells")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]), float(words[3].rstrip(";"))
    raise CharacterisationError(f"{path}: no SIZE line")


def lef_area(folder, name):
    width, height = lef_size(folder, name)
    return width * height


# Decks

def ramp_ns(slew):
    """A straight ramp whose lower to upper threshold time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def node(pin):
    """The deck's node of a pin. ngspice reads v(d[0]) as an index into a vector, so brackets are dropped."""
    return re.sub(r"[\[\]]", "", pin.lower())


def source(pin, low, high, rising_first, slew, times):
    half = ramp_ns(slew) / 2
    first, second = times
    start, end = (low, high) if rising_first else (high, low)
    points = [(0, start), (first - half, start), (first + half, end), (second - half, end), (second + half, start)]
    text = " ".join(f"{time:.6g}n {level:.9g}" for time, level in points)
    return f"v{node(pin)} {node(pin)} 0 pwl({text})"


def model_lines(corner):
    """The kit's model sections, temperature and supply of a corner."""
    lines = [f".lib corner{file}.lib {section.format(**vars(corner))}" for file, section in MODEL_FILES.items()]
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def deck(setup, corner, slew, load):
    spec = setup.spec
    lines = [f"* {spec.name} at {corner.name}, input slew {slew:g} ns, load {load:g} fF"]
    lines += model_lines(corner)
    lines += [f'.include "{path.resolve()}"' for path in setup.netlists]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    moves = first_moves(spec)
    for index, group in enumerate(spec.groups):
        for pin in group:
            low, high = (volts(level, corner.vdd) for level in setup.levels[pin])
            lines.append(source(pin, low, high, moves[pin], slew, spec.times(index)))
    lines.append(f"xdut {' '.join(nodes(port_order(setup), setup))} {spec.name}")
    lines += [f"cload_{node(pin)} {node(pin)} 0 {load:g}f" for pin in spec.outputs]
    lines += [line for line in setup.fixture.splitlines() if line.strip()]
    probes = [*(f"v({node(pin)})" for pin in spec.inputs + spec.outputs), "i(vvdd)",
              *(f"i(v{node(pin)})" for pin in spec.inputs)]
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran 0.1p {spec.stop:g}n 0 {MAX_STEP_PS:g}p", f"wrdata waves.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodes(ports, setup):
    """The deck's nodes of the subcircuit's ports, which must stay apart."""
    found = {}
    for port in ports:
        if node(port) in found:
            raise CharacterisationError(f"{setup.netlists[0]}: ports {found[node(port)]} and {port} of "
                                        f"{setup.spec.name} would share the node {node(port)}")
        found[node(port)] = port
    return list(found)


def first_moves(spec):
    """{input: 1 if it rises at the first edge, 0 if it falls}"""
    moves = {}
    for true, complement in spec.pairs:
        moves[true], moves[complement] = 1, 0
    for pin in spec.singles:
        moves[pin] = 1
    return moves


def port_order(setup):
    path = setup.netlists[0]
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == setup.spec.name:
            return words[2:]
    raise CharacterisationError(f"{path}: no .subckt {setup.spec.name}")


# Measurement

def crossings(time, value, level, rising):
    over = (value - level) * (1 if rising else -1)
    index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[index] + (time[index + 1] - time[index]) * (-over[index]) / (over[index + 1] - over[index])


def one_crossing(time, value, level, rising, what):
    found = crossings(time, value, level, rising)
    if found.size == 0:
        raise CharacterisationError(f"{what} never crosses {level:.4g} V")
    if found[-1] - found[0] > CROSSING_SPREAD_NS * 1e-9:
        raise CharacterisationError(f"{what} crosses {level:.4g} V {found.size} times over {1e12 * (found[-1] - found[0]):.3g} ps")
    return float(found[-1])


def sample(waves, name, time, where):
    """The last value of a column at or before time."""
    before = waves[name][waves.time <= time]
    if before.size == 0:
        raise CharacterisationError(f"{where}: {name} has no value before {time:g} s")
    return float(before[-1])


def settled_levels(time, value, where):
    """The output's levels at the window's two ends; the end must have settled."""
    before, after = float(value[0]), float(value[-1])
    tail = value[time >= time[-1] - 0.1 * (time[-1] - time[0])]
    if np.ptp(tail) > SETTLED_SHARE * abs(after - before):
        raise CharacterisationError(f"{where} has not settled by {time[-1]:g} s")
    return before, after


def charge(time, current):
    """What a source delivers beyond its standing current, which is the window's last value."""
    delivered = -(current - current[-1])
    return float(np.sum((delivered[1:] + delivered[:-1]) / 2 * np.diff(time)))


def static_power(waves, spec, corner, time, where):
    """What every source delivers at one time, in W."""
    powers = [corner.vdd * -sample(waves, "i(vvdd)", time, where)]
    for pin in spec.inputs:
        powers.append(sample(waves, f"v({node(pin)})", time, where) * -sample(waves, f"i(v{node(pin)})", time, where))
    return sum(powers)


def measure(waves, setup, corner, slew, load, where):
    spec = setup.spec
    ramp = ramp_ns(slew) * 1e-9
    point = Point(slew, load)
    starts = [event.time * 1e-9 - ramp / 2 - 50e-12 for event in spec.events]
    ends = [event.time * 1e-9 - ramp / 2 for event in spec.events[1:]] + [spec.stop * 1e-9]

    # Every group starts with its true pins low
    state = [0] * len(spec.groups)
    for event, start, end in zip(spec.events, starts, ends):
        point.static[tuple(state)] = static_power(waves, spec, corner, start, where)
        time, supply = waves.window("i(vvdd)", start, end)
        drawn = corner.vdd * charge(time, supply)

        # Inputs: the true pins and single inputs move with rising, the complements against it
        moved = {pin: event.rising if position == 0 else 1 - event.rising
                 for index in event.moved for position, pin in enumerate(spec.groups[index])}
        entered = {}
        for pin, direction in moved.items():
            low, high = (volts(level, corner.vdd) for level in setup.levels[pin])
            _, pin_volts = waves.window(f"v({node(pin)})", start, end)
            entered[pin] = one_crossing(time, pin_volts, low + INPUT_MIDDLE * (high - low), direction, f"{where}: input {pin}")
            _, current = waves.window(f"i(v{node(pin)})", start, end)
            point.charges[pin, direction] = abs(charge(time, current)) / (high - low)

        # Outputs of the inputs that moved; the others must stand
        switching = [pin for pin, related in spec.follows.items() if related in moved]
        for pin, related in spec.follows.items():
            what = f"{where}: output {pin}"
            _, value = waves.window(f"v({node(pin)})", start, end)
            if pin not in switching:
                if np.ptp(value) > HELD_SHARE * corner.vdd:
                    raise CharacterisationError(f"{what} moves by {np.ptp(value):.4g} V at the edge of "
                                                f"{', '.join(moved)}, though {related} stands still")
                continue
            direction = 1 - moved[related] if pin in spec.against else moved[related]
            before, after = settled_levels(time, value, what)
            if (after - before) * (1 if direction else -1) <= 0:
                raise CharacterisationError(f"{what} goes from {before:.4g} V to {after:.4g} V, "
                                            f"{'with' if pin in spec.against else 'against'} {related}")
            middle, lower, upper = (one_crossing(time, value, before + share * (after - before), direction, what)
                                    for share in (OUTPUT_MIDDLE, SLEW_LOWER, SLEW_UPPER))
            energy = drawn / len(switching) - load * 1e-15 * corner.vdd ** 2 / 2
            point.edges[pin, direction] = Edge(middle - entered[related], abs(upper - lower), energy)
        for index in event.moved:
            state[index] = event.rising
    return point


def simulate(setup, corner, slew, load, runs):
    where = f"{setup.spec.name} at {corner.name}, input slew {slew:g} ns, load {load:g} fF"
    folder = Path(runs) / setup.spec.name / corner.name / f"slew{slew:g}_load{load:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    try:
        ngspice.run(deck(setup, corner, slew, load), folder, expected=(), where=where)
        waves = waveforms.read(folder / "waves.txt")
        point = measure(waves, setup, corner, slew, load, where)
    except (ngspice.SimulationError, waveforms.WaveformError) as error:
        raise CharacterisationError(str(error) if where in str(error) else f"{where}: {error}") from None

    # The deck and log stay for a look; the waves, a few hundred kB each, go.
    (folder / "waves.txt").unlink()
    return point


# Grid

def workers():
    given = os.environ.get("BISLICE_JOBS")
    return int(given) if given else len(os.sched_getaffinity(0))


def run_points(setup, corner, pairs, runs, found, jobs):
    wanted = [pair for pair in pairs if pair not in found]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(wanted) or 1))) as pool:
        results = list(pool.map(lambda pair: simulate(setup, corner, *pair, runs), wanted))
    found.update(zip(wanted, results))


def bends(axis, values):
    """Indices of the interior entries that linear interpolation from their neighbours misses by more than BEND."""
    marked = []
    for index in range(1, len(axis) - 1):
        estimate = np.interp(axis[index], [axis[index - 1], axis[index + 1]], [values[index - 1], values[index + 1]])
        scale = max(abs(values[index]), BEND_FLOOR_NS)
        if abs(values[index] - estimate) > BEND * scale:
            marked.append(index)
    return marked


def refined(axis, marked):
    added = set()
    for index in marked:
        added.add(round((axis[index - 1] + axis[index]) / 2, 6))
        added.add(round((axis[index] + axis[index + 1]) / 2, 6))
    return tuple(sorted(set(axis) | added))


def tables_of(found, slews, loads, spec):
    """{(output, direction, kind): 2-D array over slews and loads} with kind delay, slew or energy."""
    tables = {}
    for pin, direction, kind in itertools.product(spec.outputs, (1, 0), ("delay", "slew", "energy")):
        tables[pin, direction, kind] = np.array([[getattr(found[slew, load].edges[pin, direction], kind) for load in loads]
                                                 for slew in slews])
    return tables


def characterise_corner(setup, corner, runs, jobs):
    slews, loads, found = setup.spec.slews, setup.spec.loads, {}
    for _ in range(setup.spec.refinements):
        run_points(setup, corner, list(itertools.product(slews, loads)), runs, found, jobs)
        tables = tables_of(found, slews, loads, setup.spec)
        timing = [values * 1e9 for (pin, direction, kind), values in tables.items() if kind != "energy"]
        slew_marks = sorted({index for values in timing for column in values.T for index in bends(slews, column)})
        load_marks = sorted({index for values in timing for row in values for index in bends(loads, row)})
        if not slew_marks and not load_marks:
            break
        slews, loads = refined(slews, slew_marks), refined(loads, load_marks)
    run_points(setup, corner, list(itertools.product(slews, loads)), runs, found, jobs)
    return slews, loads, found


# Liberty

def capacitances(found, slews, loads, spec):
    """Charge over swing at the lightest load, as the mean over the input slews, in F."""
    lightest = loads[0]
    return {(pin, direction): float(np.mean([found[slew, lightest].charges[pin, direction] for slew in slews]))
            for pin in spec.inputs for direction in (1, 0)}


def static_powers(found):
    """Mean static power of each state over every run, in W."""
    states = {}
    for point in found.values():
        for state, watts in point.static.items():
            states.setdefault(state, []).append(watts)
    return {state: float(np.mean(values)) for state, values in states.items()}


def state_condition(spec, state):
    """The Liberty condition of the state in which each group's true pins sit at its level in state."""
    terms = []
    for group, level in zip(spec.groups, state, strict=True):
        true, *complements = group
        terms.append(true if level else f"!{true}")
        terms += [f"!{pin}" if level else pin for pin in complements]
    return "&".join(terms)


def liberty_cell(setup, corner, slews, loads, found):
    spec = setup.spec
    tables = tables_of(found, slews, loads, spec)
    caps = capacitances(found, slews, loads, spec)
    statics = static_powers(found)
    pins = []
    for pin in spec.bias_pins:
        pins.append(liberty.Pin(pin, "input"))
    for pin in spec.inputs:
        rise, fall = caps[pin, 1] * 1e15, caps[pin, 0] * 1e15
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall))
    for pin, related in spec.follows.items():
        table = lambda direction, kind, scale: liberty.Table(slews, loads, (tables[pin, direction, kind] * scale).tolist())
        arc = liberty.Arc(related, spec.sense(pin),
                          cell_rise=table(1, "delay", 1e9), rise_transition=table(1, "slew", 1e9),
                          cell_fall=table(0, "delay", 1e9), fall_transition=table(0, "slew", 1e9),
                          rise_power=table(1, "energy", 1e15), fall_power=table(0, "energy", 1e15))
        pins.append(liberty.Pin(pin, "output", function=spec.function(pin), max_capacitance=loads[-1], arcs=(arc,)))
    leakage = {state_condition(spec, state): watts * 1e9 for state, watts in sorted(statics.items())}
    return liberty.Cell(spec.name, setup.area, pins, leakage)


def library_name(corner):
    return corner.lib.stem


def write_libraries(cells_by_corner, corners, sources):
    """Every file is written in full to a temporary name first, and all are renamed at the end."""
    staged = []
    for corner in corners:
        text = liberty.render(library_name(corner), corner.vdd, corner.temp, cells_by_corner[corner.name],
                              generator="bislice.library", sources=sources, corner=corner.name)
        corner.lib.parent.mkdir(parents=True, exist_ok=True)
        temporary = corner.lib.with_suffix(".lib.partial")
        temporary.write_text(text)
        staged.append((temporary, corner.lib))
    for temporary, final in staged:
        os.replace(temporary, final)
