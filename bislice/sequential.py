"""Timing of the latch and the divide-by-2 from ngspice runs on their extracted netlists."""

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, liberty, ngspice, waveforms
from .characterise import CharacterisationError, node, volts

# Table grids. The clock to Q and D to Q tables share one grid; the
# constraint tables run over the data pin's slew and the clock's.
SLEWS_NS = (0.01, 0.04, 0.16)
LOADS_FF = (2.0, 10.0, 40.0)
CONSTRAINT_SLEWS_NS = (0.01, 0.08)

# Each edge of an arcs run is followed by this much settling. A CML output
# into 40 fF at ss has a time constant near 0.1 ns, and the run's check for a
# settled output asks for a thousandth of the swing. The divider's outputs
# take longer, since a slow clock edge draws on VBNL through its tails'
# gates and the bias slice's loop recovers slowly: 1.6 ns after a 0.16 ns
# clock edge into 40 fF at tt, QP still drifted by 2.5 mV a ns.
LATCH_SETTLE_NS = 1.0
DIVIDER_SETTLE_NS = 2.0

# Set-up and hold are learnt by bisection between these offsets of the data
# edge from the clock's closing edge, in ps, with a fixed count of steps.
# Ten steps leave 0.27 ps or less between the last working and failing offsets.
SETUP_BRACKET_PS = (-100.0, 170.0)
HOLD_BRACKET_PS = (-80.0, 120.0)
BISECTION_STEPS = 10
CONSTRAINT_LOAD_FF = 10.0

# An offset works when the latch stores the right value, the output's delay
# from the data edge grows by at most PUSH_OUT over its delay with the data
# far ahead of the clock, and a held output moves by less than GLITCH of its
# swing. A 10 ps data edge alone moves a held output by about a tenth of its
# swing through the track pair's gate-drain capacitance, so the glitch bound
# sits well above that and well below the half swing of an overturned latch.
PUSH_OUT = 0.1
GLITCH = 0.25

# Lead-in before the first edge of a constraint run, and the time after the
# clock's closing edge in which the stored value must settle
LEAD_NS = 0.25
AFTER_NS = 0.5


@dataclass(frozen=True)
class Step:
    """One edge of an arcs run: the input pin whose true side moves, its direction, and what the outputs do."""

    pin: str
    rising: int
    outputs: tuple = ()


@dataclass(frozen=True)
class SequentialSpec:
    """A clocked CML cell: a latch transparent while CKP is high, or a toggle flip-flop on the rising edge of CKP.

    pairs maps each true input to its complement, which moves against it.
    The outputs are the true and complement sides of the stored state.
    """

    name: str
    kind: str
    clock: str
    pairs: dict
    outputs: tuple = ("QP", "QN")
    data: str = None
    bias_pins: tuple = ("VBNL",)
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_FF
    steps: tuple = ()
    initial: dict = field(default_factory=dict)
    settle: float = LATCH_SETTLE_NS

    @property
    def inputs(self):
        return tuple(pin for pair in self.pairs.items() for pin in pair)

    @property
    def stop(self):
        return (len(self.steps) + 1) * self.settle


# The latch starts transparent with DP low, closes, takes DP high while it
# holds, opens (clock to Q), and the same again for a falling DP; then DP to
# Q while it is open. QP follows DP and QN moves against it.
LATCH_STEPS = (
    Step("CKP", 0),
    Step("DP", 1),
    Step("CKP", 1, (("QP", 1), ("QN", 0))),
    Step("CKP", 0),
    Step("DP", 0),
    Step("CKP", 1, (("QP", 0), ("QN", 1))),
    Step("DP", 1, (("QP", 1), ("QN", 0))),
    Step("DP", 0, (("QP", 0), ("QN", 1))),
)

# The divider starts in the sign-off's start state, QP low, with CKP low,
# and toggles on each rising CKP.
DIVIDER_STEPS = (
    Step("CKP", 1, (("QP", 1), ("QN", 0))),
    Step("CKP", 0),
    Step("CKP", 1, (("QP", 0), ("QN", 1))),
    Step("CKP", 0),
)

CELLS = {
    "bislice_cmllatch_1": SequentialSpec("bislice_cmllatch_1", "latch", "CKP", {"DP": "DN", "CKP": "CKN"}, data="DP",
                                         steps=LATCH_STEPS, initial={"DP": 0, "CKP": 1}),
    "bislice_cmldiv2_1": SequentialSpec("bislice_cmldiv2_1", "toggle", "CKP", {"CKP": "CKN"},
                                        steps=DIVIDER_STEPS, initial={"CKP": 0}, settle=DIVIDER_SETTLE_NS),
}


@dataclass
class Setup:
    spec: SequentialSpec
    levels: dict
    fixture: str
    start: dict
    netlists: tuple
    area: float


# Configuration

def read_setup(config_path, name, extracted, lef_folder):
    if name not in CELLS:
        raise CharacterisationError(f"{name}: the characteriser has no description of this sequential cell")
    spec = CELLS[name]
    config, entry = characterise.cell_entry(config_path, name)
    levels = entry.get("levels", {})
    missing = [pin for pin in spec.inputs + spec.outputs if pin not in levels]
    if missing:
        raise CharacterisationError(f"{config_path}: {name} has no levels for {', '.join(missing)}")
    for pin in spec.inputs + spec.outputs:
        if not isinstance(levels[pin], (list, tuple)) or len(levels[pin]) != 2:
            raise CharacterisationError(f"{config_path}: levels of {name} pin {pin} are {levels[pin]!r}, "
                                        f"not a low and a high")
    start = entry.get("start", {})
    if spec.kind == "toggle" and sorted(start) != sorted(spec.outputs):
        raise CharacterisationError(f"{config_path}: {name} has no start state for {' and '.join(spec.outputs)}, "
                                    f"so its runs would begin at the divider's metastable point")
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise CharacterisationError(f"{name}: no extracted netlist {path}; run make extract")
    library = config.get("library", {}).get("cells", [])
    fixture = entry.get("fixture", "")
    netlists = [path] + [Path(extracted) / f"{cell}.spice" for cell in library
                         if cell != name and cell in fixture.split()]
    for netlist in netlists:
        if not netlist.is_file():
            raise CharacterisationError(f"{name}: no extracted netlist {netlist} for its fixture; run make extract")
    return Setup(spec, levels, fixture, start, tuple(netlists), characterise.lef_area(lef_folder, name))


def level(setup, pin, corner, high):
    return volts(setup.levels[pin][1 if high else 0], corner.vdd)


# Decks

def source_points(pin, low, high, initial, edges, slew):
    """(time in ns, volts) of a source that starts at its initial level and ramps at each (time, rising) edge, centred on the time."""
    half = characterise.ramp_ns(slew) / 2
    points, value = [(0.0, high if initial else low)], initial
    for time, rising in edges:
        if rising == value:
            raise CharacterisationError(f"source of {pin}: an edge at {time:g} ns leaves it where it was")
        points += [(time - half, high if value else low), (time + half, high if rising else low)]
        value = rising
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise CharacterisationError(f"source of {pin}: edges closer than their ramps")
    return points


def pwl(pin, low, high, initial, edges, slew):
    text = point_text(source_points(pin, low, high, initial, edges, slew), "n")
    return f"v{node(pin)} {node(pin)} 0 pwl({text})"


def sources(setup, corner, edges, slews):
    """Lines for every input pair: edges and slews are given for the true pins, and complements move against them."""
    lines = []
    for true, complement in setup.spec.pairs.items():
        initial = setup.spec.initial[true]
        moves = edges.get(true, [])
        for pin, sense in ((true, 1), (complement, 0)):
            own = [(time, rising if sense else 1 - rising) for time, rising in moves]
            start = initial if sense else 1 - initial
            lines.append(pwl(pin, level(setup, pin, corner, False), level(setup, pin, corner, True),
                             start, own, slews[true]))
    return lines


def deck(setup, corner, edges, slews, load, stop, probes, title):
    spec = setup.spec
    lines = [f"* {spec.name} at {corner.name}, {title}"]
    lines += characterise.model_lines(corner)
    lines += [f'.include "{path.resolve()}"' for path in setup.netlists]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += sources(setup, corner, edges, slews)
    ports = characterise.port_order(setup)
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {spec.name}")
    lines += [f"cload_{node(pin)} {node(pin)} 0 {load:g}f" for pin in spec.outputs]
    lines += [line for line in setup.fixture.splitlines() if line.strip()]
    if setup.start:
        lines.append(".ic " + " ".join(f"v({node(pin)})={volts(value, corner.vdd):.9g}"
                                       for pin, value in sorted(setup.start.items())))
    lines += [characterise.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran 0.1p {stop:g}n 0 {characterise.MAX_STEP_PS:g}p", f"wrdata waves.txt {' '.join(probes)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(setup, corner, folder, text, where):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    try:
        ngspice.run(text, folder, expected=(), where=where)
        return waveforms.read(folder / "waves.txt")
    except (ngspice.SimulationError, waveforms.WaveformError) as error:
        raise CharacterisationError(str(error) if where in str(error) else f"{where}: {error}") from None


# Arcs

@dataclass
class Point:
    slew: float
    load: float
    edges: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)
    static: dict = field(default_factory=dict)


def arc_edges(spec):
    """{true input: [(time in ns, rising)]} of the arcs run."""
    edges = {}
    for index, step in enumerate(spec.steps):
        edges.setdefault(step.pin, []).append(((index + 1) * spec.settle, step.rising))
    return edges


def arcs_deck(setup, corner, slew, load):
    spec = setup.spec
    probes = [*(f"v({node(pin)})" for pin in spec.inputs + spec.outputs), "i(vvdd)",
              *(f"i(v{node(pin)})" for pin in spec.inputs)]
    slews = {pin: slew for pin in spec.pairs}
    return deck(setup, corner, arc_edges(spec), slews, load, spec.stop, probes,
                f"input slew {slew:g} ns, load {load:g} fF")


def input_state(spec, state):
    """The Liberty condition of the input levels in state, {true pin: level}."""
    terms = []
    for true, complement in spec.pairs.items():
        terms += [true, f"!{complement}"] if state[true] else [f"!{true}", complement]
    return "&".join(terms)


def measure_arcs(waves, setup, corner, slew, load, where):
    spec = setup.spec
    ramp = characterise.ramp_ns(slew) * 1e-9
    point = Point(slew, load)
    state = dict(spec.initial)
    for index, step in enumerate(spec.steps):
        time_ns = (index + 1) * spec.settle
        start, end = time_ns * 1e-9 - ramp / 2 - 50e-12, (time_ns + spec.settle) * 1e-9 - ramp / 2
        point.static[tuple(sorted(state.items()))] = characterise.static_power(waves, spec, corner, start, where)
        time, supply = waves.window("i(vvdd)", start, end)
        drawn = corner.vdd * characterise.charge(time, supply)

        entered = None
        for pin, direction in ((step.pin, step.rising), (spec.pairs[step.pin], 1 - step.rising)):
            low, high = level(setup, pin, corner, False), level(setup, pin, corner, True)
            _, pin_volts = waves.window(f"v({node(pin)})", start, end)
            crossing = characterise.one_crossing(time, pin_volts, low + characterise.INPUT_MIDDLE * (high - low),
                                                 direction, f"{where}: input {pin}")
            entered = crossing if pin == step.pin else entered
            _, current = waves.window(f"i(v{node(pin)})", start, end)
            point.charges[pin, direction] = abs(characterise.charge(time, current)) / (high - low)

        moving = dict(step.outputs)
        for pin in spec.outputs:
            what = f"{where}: output {pin} at the {'rising' if step.rising else 'falling'} edge of {step.pin}"
            _, value = waves.window(f"v({node(pin)})", start, end)
            if pin not in moving:
                if np.ptp(value) > characterise.HELD_SHARE * corner.vdd:
                    raise CharacterisationError(f"{what} moves by {np.ptp(value):.4g} V, where it should hold")
                continue
            direction = moving[pin]
            before, after = characterise.settled_levels(time, value, what)
            if (after - before) * (1 if direction else -1) <= 0:
                raise CharacterisationError(f"{what} goes from {before:.4g} V to {after:.4g} V, "
                                            f"not {'up' if direction else 'down'}")
            middle, lower, upper = (characterise.one_crossing(time, value, before + share * (after - before),
                                                              direction, what)
                                    for share in (characterise.OUTPUT_MIDDLE, characterise.SLEW_LOWER,
                                                  characterise.SLEW_UPPER))
            energy = drawn / len(moving) - load * 1e-15 * corner.vdd ** 2 / 2
            point.edges[step.pin, pin, direction] = characterise.Edge(middle - entered, abs(upper - lower), energy)
        state[step.pin] = step.rising
    return point


def simulate_arcs(setup, corner, slew, load, runs):
    where = f"{setup.spec.name} at {corner.name}, input slew {slew:g} ns, load {load:g} fF"
    folder = Path(runs) / setup.spec.name / corner.name / f"slew{slew:g}_load{load:g}"
    waves = run(setup, corner, folder, arcs_deck(setup, corner, slew, load), where)
    try:
        point = measure_arcs(waves, setup, corner, slew, load, where)
    except waveforms.WaveformError as error:
        raise CharacterisationError(f"{where}: {error}") from None

    # The waves of a run that failed stay for a look
    (folder / "waves.txt").unlink()
    return point


# Set-up and hold

def bisect_together(works, brackets, steps=BISECTION_STEPS, known=None):
    """The least offset that works for each key, by halving every bracket the same fixed count of times.

    brackets maps each key to (low, high); low must fail and high must work.
    works takes a list of (key, offset) and returns a verdict for each, so
    that one round of simulations serves every key. It must grow
    monotonically with the offset. Both ends are tried first, but for the
    verdicts that known already holds by (key, offset), and an end that does
    not behave leaves the search undecided, which is an error.
    """
    keys = list(brackets)
    known = known or {}
    ends = [known[key, brackets[key][1]] if (key, brackets[key][1]) in known else None for key in keys]
    wanted = [(key, brackets[key][1]) for key, end in zip(keys, ends) if end is None]
    wanted += [(key, brackets[key][0]) for key in keys]
    verdicts = iter(works(wanted))
    ends = [next(verdicts) if end is None else end for end in ends] + [next(verdicts) for _ in keys]
    for index, key in enumerate(keys):
        low, high = brackets[key]
        if not ends[index]:
            raise CharacterisationError(f"{key}: the cell fails even at {high:g} ps, the top of the search")
        if ends[len(keys) + index]:
            raise CharacterisationError(f"{key}: the cell works even at {low:g} ps, the bottom of the search")
    bounds = dict(brackets)
    for _ in range(steps):
        middles = [(key, sum(bounds[key]) / 2) for key in keys]
        for (key, middle), verdict in zip(middles, works(middles)):
            bounds[key] = (bounds[key][0], middle) if verdict else (middle, bounds[key][1])
    return {key: bounds[key][1] for key in keys}


def bisect(works, low, high, steps=BISECTION_STEPS):
    """bisect_together for one search, with works(offset) giving one verdict."""
    found = bisect_together(lambda trials: [works(offset) for _, offset in trials], {"search": (low, high)}, steps)
    return found["search"]


@dataclass(frozen=True)
class Check:
    """One constraint search: set-up or hold, the data pin's direction, its slew and the clock's, in ns."""

    kind: str
    rising: int
    data_slew: float
    clock_slew: float

    def __str__(self):
        return (f"{self.kind} of a {'rising' if self.rising else 'falling'} data edge, "
                f"slews {self.data_slew:g} and {self.clock_slew:g} ns")


def closing_time(check):
    return LEAD_NS + characterise.ramp_ns(max(check.data_slew, check.clock_slew)) + 0.2


def constraint_points(setup, corner, check, offset_ps):
    """{pin: [(time in ns, volts)]} of a run in which the data moves offset_ps before (set-up) or after (hold) the clock falls.

    The latch tracks from the start. For set-up the data edge is the new
    value to store. For hold the latch has stored the other value and the
    data edge must not reach the output.
    """
    spec = setup.spec
    closing = closing_time(check)
    data_time = closing - offset_ps / 1000 if check.kind == "setup" else closing + offset_ps / 1000
    moves = {spec.clock: ([(closing, 0)], check.clock_slew, 1), spec.data: ([(data_time, check.rising)],
                                                                            check.data_slew, 1 - check.rising)}
    points = {}
    for true, complement in spec.pairs.items():
        edges, slew, initial = moves[true]
        for pin, sense in ((true, 1), (complement, 0)):
            own = [(time, rising if sense else 1 - rising) for time, rising in edges]
            points[pin] = source_points(pin, level(setup, pin, corner, False), level(setup, pin, corner, True),
                                        initial if sense else 1 - initial, own, slew)
    return points


def constraint_deck(setup, corner, trials):
    """One deck that runs each (check, offset) of trials in turn and writes waves0.txt, waves1.txt and so on.

    The first trial's sources stand in the netlist, and each run sets every
    source again, so a run depends on nothing before it.
    """
    spec = setup.spec
    first = constraint_points(setup, corner, *trials[0])
    lines = [f"* {spec.name} at {corner.name}, {len(trials)} set-up and hold runs"]
    lines += characterise.model_lines(corner)
    lines += [f'.include "{path.resolve()}"' for path in setup.netlists]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl({point_text(points, 'n')})" for pin, points in first.items()]
    lines.append(f"xdut {' '.join(node(port) for port in characterise.port_order(setup))} {spec.name}")
    lines += [f"cload_{node(pin)} {node(pin)} 0 {CONSTRAINT_LOAD_FF:g}f" for pin in spec.outputs]
    lines += [line for line in setup.fixture.splitlines() if line.strip()]
    lines += [characterise.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    probes = " ".join(f"v({node(pin)})" for pin in (spec.data, spec.clock, *spec.outputs))
    for index, (check, offset) in enumerate(trials):
        lines.append(f"* {check} at {offset:g} ps")
        for pin, points in constraint_points(setup, corner, check, offset).items():
            seconds = [(time * 1e-9, value) for time, value in points]
            lines.append(f"alter @v{node(pin)}[pwl] = [ {point_text(seconds, '')} ]")
        lines += [f"tran 0.1p {closing_time(check) + AFTER_NS:g}n 0 {characterise.MAX_STEP_PS:g}p",
                  f"wrdata waves{index}.txt {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_text(points, unit):
    return " ".join(f"{time:.9g}{unit} {value:.9g}" for time, value in points)


def judge(waves, setup, corner, check, reference_ps, where):
    """Whether a constraint run worked, judged on both outputs, and each output's delay from the data edge.

    A run works when both outputs end on the right side, neither held output
    moves by GLITCH of the swing or more, and neither output's delay grows by
    more than PUSH_OUT over its own delay in reference_ps. During a slow
    clock edge the outputs' common mode moves, which delays only the falling
    side, so one output alone can pass where the other is pushed out.
    """
    spec = setup.spec
    stored = check.rising if check.kind == "setup" else 1 - check.rising
    values = {}
    for pin in spec.outputs:
        time, values[pin] = waves.window(f"v({node(pin)})", 0.0, waves.time[-1])
        if not np.isfinite(values[pin]).all():
            raise CharacterisationError(f"{where}: output {pin} is not finite")

    # The run starts settled, so the two sides stand a whole swing apart
    true_output, complement = spec.outputs
    low, high = level(setup, true_output, corner, False), level(setup, true_output, corner, True)
    swing = abs(float(values[complement][0]) - float(values[true_output][0]))
    if swing < high - low:
        raise CharacterisationError(f"{where}: the outputs start {swing:.4g} V apart, inside the configured levels")
    senses = {true_output: stored, complement: 1 - stored}
    for pin, sense in senses.items():
        if (float(values[pin][-1]) > (low + high) / 2) != bool(sense):
            return False, None
    if check.kind == "hold":
        glitches = [np.max(np.abs(values[pin] - float(values[pin][0]))) for pin in spec.outputs]
        return bool(max(glitches) < GLITCH * swing), None

    data_low, data_high = level(setup, spec.data, corner, False), level(setup, spec.data, corner, True)
    _, data = waves.window(f"v({node(spec.data)})", 0.0, waves.time[-1])
    entered = characterise.one_crossing(time, data, (data_low + data_high) / 2, check.rising, f"{where}: {spec.data}")
    delays = []
    for pin in spec.outputs:
        value = values[pin]
        rising = int(value[-1] > value[0])
        found = characterise.crossings(time, value, float(value[0]) + (float(value[-1]) - float(value[0])) / 2, rising)
        if found.size == 0:
            return False, None
        delays.append((float(found[-1]) - entered) * 1e12)
    if reference_ps is None:
        return True, tuple(delays)
    pushed = [delay > (1 + PUSH_OUT) * reference for delay, reference in zip(delays, reference_ps)]
    return not any(pushed), tuple(delays)


def run_trials(setup, corner, folder, trials, references):
    """Verdicts and delays of a list of (check, offset), simulated in one ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("waves*.txt"):
        stale.unlink()
    where = f"{setup.spec.name} at {corner.name}"
    try:
        ngspice.run(constraint_deck(setup, corner, trials), folder, expected=(), where=where)
    except ngspice.SimulationError as error:
        raise CharacterisationError(str(error)) from None
    verdicts = []
    for index, (check, offset) in enumerate(trials):
        what = f"{where}, {check} at {offset:g} ps"
        try:
            waves = waveforms.read(folder / f"waves{index}.txt")
            verdicts.append(judge(waves, setup, corner, check, references.get(check), what))
        except waveforms.WaveformError as error:
            raise CharacterisationError(f"{what}: {error}") from None

    # The waves of a round that failed stay for a look
    for index in range(len(trials)):
        (folder / f"waves{index}.txt").unlink()
    return verdicts


def learn_constraints(setup, corner, runs, jobs):
    """Set-up and hold of every check in ps, each learnt by bisection, all checks in the same rounds.

    A round shares its runs among jobs ngspice processes, and the push-out of
    a set-up run is counted from the delay with the data at the top of the
    set-up search.
    """
    wanted = checks()
    references = {}
    folders = [Path(runs) / setup.spec.name / corner.name / f"constraints{index}" for index in range(max(1, jobs))]

    def round_of(trials):
        shares = [trials[index::len(folders)] for index in range(len(folders))]
        busy = [(folder, share) for folder, share in zip(folders, shares) if share]
        with ThreadPoolExecutor(max_workers=len(busy)) as pool:
            done = list(pool.map(lambda item: run_trials(setup, corner, *item, references), busy))
        verdicts = {}
        for (_, share), results in zip(busy, done):
            verdicts.update(zip(share, results))
        return [verdicts[trial] for trial in trials]

    top = SETUP_BRACKET_PS[1]
    setups = [check for check in wanted if check.kind == "setup"]
    for check, (works, delay) in zip(setups, round_of([(check, top) for check in setups])):
        if not works:
            raise CharacterisationError(f"{setup.spec.name} at {corner.name}, {check}: the latch does not store "
                                        f"data that comes {top:g} ps ahead of the clock")
        references[check] = delay
    brackets = {check: SETUP_BRACKET_PS if check.kind == "setup" else HOLD_BRACKET_PS for check in wanted}
    known = {(check, top): True for check in setups}
    try:
        return bisect_together(lambda trials: [verdict for verdict, _ in round_of(trials)], brackets, known=known)
    except CharacterisationError as error:
        raise CharacterisationError(f"{setup.spec.name} at {corner.name}, {error}") from None


def checks():
    return [Check(kind, rising, data_slew, clock_slew)
            for kind in ("setup", "hold") for rising in (1, 0)
            for data_slew in CONSTRAINT_SLEWS_NS for clock_slew in CONSTRAINT_SLEWS_NS]


# Liberty

def characterise_corner(setup, corner, runs, jobs):
    spec = setup.spec
    grid = list(itertools.product(spec.slews, spec.loads))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(zip(grid, pool.map(lambda pair: simulate_arcs(setup, corner, *pair, runs), grid)))
    constraints = learn_constraints(setup, corner, runs, jobs) if spec.kind == "latch" else {}
    return found, constraints


def arc_table(found, spec, related, output, direction, kind, scale):
    values = [[getattr(found[slew, load].edges[related, output, direction], kind) * scale for load in spec.loads]
              for slew in spec.slews]
    return liberty.Table(spec.slews, spec.loads, values)


def constraint_table(constraints, kind, rising):
    values = [[constraints[Check(kind, rising, data_slew, clock_slew)] / 1000 for clock_slew in CONSTRAINT_SLEWS_NS]
              for data_slew in CONSTRAINT_SLEWS_NS]
    return liberty.Table(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS, values)


def timed_arcs(spec):
    """(related, output, timing type, sense) of every arc that the steps show."""
    arcs = []
    for step in spec.steps:
        for output, _ in step.outputs:
            if step.pin == spec.clock:
                key = (spec.clock, output, "rising_edge", "non_unate")
            else:
                key = (step.pin, output, "combinational", "positive_unate" if output == spec.outputs[0] else
                       "negative_unate")
            if key not in arcs:
                arcs.append(key)
    return arcs


def liberty_cell(setup, corner, found, constraints):
    spec = setup.spec
    lightest = spec.loads[0]
    pins = [liberty.Pin(pin, "input") for pin in spec.bias_pins]
    for pin in spec.inputs:
        rises = [point.charges[pin, 1] for (slew, load), point in found.items() if load == lightest
                 and (pin, 1) in point.charges]
        falls = [point.charges[pin, 0] for (slew, load), point in found.items() if load == lightest
                 and (pin, 0) in point.charges]
        if not rises or not falls:
            raise CharacterisationError(f"{spec.name} at {corner.name}: no edge of {pin} to take its capacitance from")
        rise, fall = float(np.mean(rises)) * 1e15, float(np.mean(falls)) * 1e15
        checked = ()
        if pin == spec.data:
            checked = tuple(liberty.Constraint(spec.clock, f"{kind}_falling", constraint_table(constraints, kind, 1),
                                               constraint_table(constraints, kind, 0)) for kind in ("setup", "hold"))
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                                fall_capacitance=fall, clock=pin == spec.clock, constraints=checked))
    functions = dict(zip(spec.outputs, ("IQ", "IQN")))
    for output in spec.outputs:
        arcs = []
        for related, pin, timing_type, sense in timed_arcs(spec):
            if pin != output:
                continue
            table = lambda direction, kind, scale: arc_table(found, spec, related, output, direction, kind, scale)
            arcs.append(liberty.Arc(related, sense,
                                    cell_rise=table(1, "delay", 1e9), rise_transition=table(1, "slew", 1e9),
                                    cell_fall=table(0, "delay", 1e9), fall_transition=table(0, "slew", 1e9),
                                    rise_power=table(1, "energy", 1e15), fall_power=table(0, "energy", 1e15),
                                    timing_type=timing_type))
        pins.append(liberty.Pin(output, "output", function=functions[output], max_capacitance=spec.loads[-1],
                                arcs=tuple(arcs)))
    statics = {}
    for point in found.values():
        for state, watts in point.static.items():
            statics.setdefault(state, []).append(watts)
    leakage = {input_state(spec, dict(state)): float(np.mean(watts)) * 1e9 for state, watts in sorted(statics.items())}
    if spec.kind == "latch":
        storage = liberty.Storage("latch", ("IQ", "IQN"), (("enable", spec.clock), ("data_in", spec.data)))
    else:
        storage = liberty.Storage("ff", ("IQ", "IQN"), (("clocked_on", spec.clock), ("next_state", "IQN")))
    return liberty.Cell(spec.name, setup.area, pins, leakage, storage)


def characterise_cell(setup, corner, runs, jobs):
    found, constraints = characterise_corner(setup, corner, runs, jobs)
    return liberty_cell(setup, corner, found, constraints), len(found) + len(constraints)
