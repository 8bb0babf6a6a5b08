"""Setup slack of one register path of the routed block, by OpenSTA and by hand.

The hand sum looks each stage up in the Liberty tables as OpenSTA does,
with lumped pin capacitances for loads (no parasitics) and an ideal clock,
so the two must agree to rounding. Times are in ns and capacitances in pF
throughout, which are also the units the OpenSTA script sets.
"""
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty_reader

TIME_VARIABLES = ("input_net_transition", "input_transition_time",
                  "constrained_pin_transition", "related_pin_transition")
CAPACITANCE_VARIABLES = ("total_output_net_capacitance",)
OPPOSITE = {"rise": "fall", "fall": "rise"}
SYMBOLS = {"^": "rise", "v": "fall"}


class BlockTimingError(RuntimeError):
    pass


# netlist

@dataclass
class Instance:
    name: str
    cell: str
    connections: dict


@dataclass
class Netlist:
    module: str
    path: Path
    ports: dict
    instances: dict

    def instance(self, pin):
        name = split_pin(pin)[0]
        if name not in self.instances:
            raise BlockTimingError(f"{self.path}: no instance {name}")
        return self.instances[name]

    def net(self, pin):
        port = split_pin(pin)[1]
        connections = self.instance(pin).connections
        if port not in connections:
            raise BlockTimingError(f"{self.path}: pin {pin} is not connected")
        return connections[port]

    def pins(self, net):
        """Instance pins on net, as instance/pin, in netlist order."""
        return [f"{instance.name}/{port}" for instance in self.instances.values()
                for port, name in instance.connections.items() if name == net]


def split_pin(pin):
    instance, slash, port = pin.rpartition("/")
    if not slash or not instance or not port:
        raise BlockTimingError(f"{pin!r} is not an instance pin")
    return instance, port


NETLIST_TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<punct>[()\[\]{},;.:])
""", re.S | re.X)


def netlist_tokens(text, path):
    position, line = 0, 1
    while position < len(text):
        match = NETLIST_TOKEN.match(text, position)
        if not match:
            raise BlockTimingError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            yield "name", value[1:], line
        elif kind != "space":
            yield kind, value, line
        line += value.count("\n")
        position = match.end()
    yield "end", "", line


class NetlistParser:
    def __init__(self, text, path, libraries):
        self.path = path
        self.libraries = libraries
        self.stream = netlist_tokens(text, path)
        self.advance()

    def advance(self):
        self.kind, self.value, self.line = next(self.stream)

    def fail(self, message):
        raise BlockTimingError(f"{self.path}:{self.line}: {message}")

    def expect(self, value):
        if self.value != value or self.kind not in ("punct", "name"):
            found = "the end of file" if self.kind == "end" else repr(self.value)
            self.fail(f"expected {value!r}, found {found}")
        self.advance()

    def name(self):
        if self.kind != "name":
            self.fail(f"expected a name, found {self.value or 'the end of file'!r}")
        value = self.value
        self.advance()
        return value

    def whole_number(self):
        if self.kind != "number" or not self.value.isdigit():
            self.fail(f"expected a bit number, found {self.value!r}")
        value = int(self.value)
        self.advance()
        return value

    def module(self):
        self.expect("module")
        module = self.name()
        self.expect("(")
        while self.value != ")":
            self.name()
            if self.value == ",":
                self.advance()
        self.advance()
        self.expect(";")
        ranges, ports, instances = {}, {}, {}
        while self.value != "endmodule":
            if self.kind == "end":
                self.fail(f"module {module} has no endmodule; the netlist is truncated")
            keyword = self.name()
            if keyword in ("input", "output", "inout", "wire"):
                bits = self.declaration(ranges)
                if keyword != "wire":
                    ports.update({bit: keyword for bit in bits})
            elif keyword in ("assign", "reg", "always", "initial", "module", "supply0", "supply1"):
                self.fail(f"{keyword} is not read in a gate-level netlist")
            else:
                instance = self.instance(keyword, ranges)
                if instance.name in instances:
                    self.fail(f"instance {instance.name} given twice")
                instances[instance.name] = instance
        self.advance()
        if self.kind != "end":
            self.fail(f"text after endmodule of {module}")
        return Netlist(module, self.path, ports, instances)

    def bit_range(self):
        self.expect("[")
        left = self.whole_number()
        self.expect(":")
        right = self.whole_number()
        self.expect("]")
        step = 1 if right >= left else -1
        return list(range(left, right + step, step))

    def declaration(self, ranges):
        indices = self.bit_range() if self.value == "[" else None
        bits = []
        while True:
            name = self.name()
            if indices is not None:
                ranges[name] = indices
                bits += [f"{name}[{index}]" for index in indices]
            else:
                bits.append(name)
            if self.value == ";":
                self.advance()
                return bits
            self.expect(",")

    def net_bits(self, ranges):
        """Bits of one net expression, most significant first."""
        if self.value == "{":
            self.advance()
            bits = []
            while True:
                bits += self.net_bits(ranges)
                if self.value == "}":
                    self.advance()
                    return bits
                self.expect(",")
        if self.kind == "number":
            value = self.value
            self.advance()
            return [value]
        name = self.name()
        if self.value == "[":
            self.advance()
            index = self.whole_number()
            self.expect("]")
            return [f"{name}[{index}]"]
        if name in ranges:
            return [f"{name}[{index}]" for index in ranges[name]]
        return [name]

    def port_bits(self, cell, port, width):
        if width == 1:
            return [port]
        for library in self.libraries:
            if cell in library.cells and port in library.cells[cell].buses:
                bits = library.cells[cell].buses[port].bits
                if len(bits) != width:
                    self.fail(f"{width} nets on bus {port} of {cell}, which has {len(bits)} bits")
                return bits
        self.fail(f"{width} nets on pin {port} of {cell}, which no library gives as a bus")

    def instance(self, cell, ranges):
        name = self.name()
        self.expect("(")
        connections = {}
        while self.value != ")":
            self.expect(".")
            port = self.name()
            self.expect("(")
            bits = [] if self.value == ")" else self.net_bits(ranges)
            self.expect(")")
            for bit, net in zip(self.port_bits(cell, port, len(bits)), bits):
                if bit in connections:
                    self.fail(f"pin {bit} of instance {name} connected twice")
                connections[bit] = net
            if self.value == ",":
                self.advance()
            elif self.value != ")":
                self.fail(f"expected ',' or ')' after pin {port} of instance {name}, found {self.value!r}")
        self.advance()
        self.expect(";")
        return Instance(name, cell, connections)


def read_netlist(path, libraries):
    """The gate-level module in path. A bus pin's nets are told apart by the libraries' bus bits."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlockTimingError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockTimingError(f"{path}: cannot read: {error}") from None
    return NetlistParser(text, path, libraries).module()


# Liberty look-ups

def read_libraries(paths):
    libraries = []
    for path in paths:
        try:
            libraries.append(liberty_reader.read(path))
        except liberty_reader.LibertyError as error:
            raise BlockTimingError(str(error)) from None
    return libraries


def find_cell(libraries, name):
    for library in libraries:
        if name in library.cells:
            return library, library.cells[name]
    raise BlockTimingError(f"cell {name} is in none of the libraries "
                           f"{', '.join(library.name for library in libraries)}")


def interpolate(index_1, index_2, values, x1, x2):
    """Bilinear in the bounding cell of the table, extended linearly past its edges, as OpenSTA's table model."""
    def segment(index, x):
        if len(index) < 2:
            return 0, 0.0
        low = 0
        if x >= index[-1]:
            low = len(index) - 2
        elif x > index[0]:
            while index[low + 1] <= x:
                low += 1
        return low, (x - index[low]) / (index[low + 1] - index[low])

    if not index_2:
        row = values[0]
        if len(row) == 1:
            return row[0]
        low, fraction = segment(index_1, x1)
        return (1 - fraction) * row[low] + fraction * row[low + 1]
    row, fraction_1 = segment(index_1, x1)
    column, fraction_2 = segment(index_2, x2)
    below, above = values[row], values[min(row + 1, len(values) - 1)]
    next_column = min(column + 1, len(index_2) - 1)
    return ((1 - fraction_1) * (1 - fraction_2) * below[column]
            + fraction_1 * (1 - fraction_2) * above[column]
            + fraction_1 * fraction_2 * above[next_column]
            + (1 - fraction_1) * fraction_2 * below[next_column])


def lookup(library, table, **variables):
    """Table value in ns for the named variables, given in ns and pF."""
    time_scale = library.units["time"] / 1e-9
    capacitance_scale = library.units["capacitance"] / 1e-12
    names = library.templates.get(table.template, {}).get("variables", {})
    arguments = []
    for key, index in (("variable_1", table.index_1), ("variable_2", table.index_2)):
        if not index:
            break
        name = names.get(key)
        if name not in variables:
            raise BlockTimingError(f"{library.path}:{table.line}: {key} of template {table.template} is "
                                   f"{name!r}, but the look-up gives {', '.join(sorted(variables))}")
        if name in TIME_VARIABLES:
            arguments.append(variables[name] / time_scale)
        elif name in CAPACITANCE_VARIABLES:
            arguments.append(variables[name] / capacitance_scale)
        else:
            raise BlockTimingError(f"{library.path}:{table.line}: variable {name} is not read")
    arguments += [0.0] * (2 - len(arguments))
    return interpolate(table.index_1, table.index_2, table.values, *arguments) * time_scale


def pin_capacitance(library, cell, pin, edge):
    """Capacitance in pF of an input pin to an edge, as OpenSTA takes it."""
    if pin not in cell.pins:
        raise BlockTimingError(f"{library.path}: cell {cell.name} has no pin {pin}")
    attributes = cell.pins[pin].attributes
    text = attributes.get(f"{edge}_capacitance", attributes.get("capacitance"))
    if text is None:
        raise BlockTimingError(f"{library.path}:{cell.pins[pin].line}: pin {pin} of {cell.name} has no capacitance")
    try:
        value = float(text)
    except ValueError:
        raise BlockTimingError(f"{library.path}:{cell.pins[pin].line}: capacitance of pin {pin} "
                               f"of {cell.name} is not a number: {text!r}") from None
    return value * library.units["capacitance"] / 1e-12


def timing_arc(library, cell, pin, related, types):
    if pin not in cell.pins:
        raise BlockTimingError(f"{library.path}: cell {cell.name} has no pin {pin}")
    arcs = [timing for timing in cell.pins[pin].timing
            if timing.related_pin == related and timing.timing_type in types]
    if len(arcs) != 1:
        raise BlockTimingError(f"{library.path}: cell {cell.name} has {len(arcs)} arcs of type "
                               f"{' or '.join(types)} from {related} to {pin}, not one")
    return arcs[0]


def table(library, timing, name):
    if name not in timing.tables:
        raise BlockTimingError(f"{library.path}:{timing.line}: timing group from {timing.related_pin} "
                               f"has no {name}")
    return timing.tables[name]


def arc_delay(library, timing, edge, slew, load):
    """Delay and output slew in ns of a delay arc for an output edge."""
    variables = {"input_net_transition": slew, "total_output_net_capacitance": load}
    delay = lookup(library, table(library, timing, f"cell_{edge}"), **variables)
    transition = lookup(library, table(library, timing, f"{edge}_transition"), **variables)
    return delay, transition


def setup_time(library, timing, edge, data_slew, clock_slew):
    return lookup(library, table(library, timing, f"{edge}_constraint"),
                  constrained_pin_transition=data_slew, related_pin_transition=clock_slew)


# hand sum

@dataclass
class Stage:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    load: float = None


@dataclass
class HandPath:
    stages: list
    setup: float
    period: float
    uncertainty: float
    clock_slew: float

    @property
    def arrival(self):
        return sum(stage.delay for stage in self.stages)

    @property
    def required(self):
        return self.period - self.uncertainty - self.setup

    @property
    def slack(self):
        return self.required - self.arrival

    def stage(self, pin):
        for stage in self.stages:
            if stage.pin == pin:
                return stage
        raise BlockTimingError(f"the hand path has no stage at {pin}")


def edge_after(timing, edge):
    if timing.timing_sense == "positive_unate":
        return edge
    if timing.timing_sense == "negative_unate":
        return OPPOSITE[edge]
    raise BlockTimingError(f"arc from {timing.related_pin} is {timing.timing_sense or 'of no sense'}, "
                           f"so the edge after it is not known")


def load_capacitance(netlist, libraries, driver, edge):
    net = netlist.net(driver)
    if net in netlist.ports:
        raise BlockTimingError(f"net {net} at {driver} reaches port {net}, whose load is not summed")
    total = 0.0
    for pin in netlist.pins(net):
        if pin == driver:
            continue
        library, cell = find_cell(libraries, netlist.instance(pin).cell)
        total += pin_capacitance(library, cell, split_pin(pin)[1], edge)
    return total


def trace_path(netlist, libraries, lane_input, lane_output):
    """Pins from the launching register's clock pin through the lane to the capturing register's data pin.

    Single-input cells between the registers and the lane, such as repair
    buffers, are followed; anything else ends the trace with an error.
    """
    before = [lane_input]
    while True:
        net = netlist.net(before[0])
        drivers = [pin for pin in netlist.pins(net) if cell_pin(netlist, libraries, pin).direction == "output"]
        if len(drivers) != 1:
            raise BlockTimingError(f"net {net} has {len(drivers)} drivers, not one")
        driver = drivers[0]
        instance = split_pin(driver)[0]
        timings = cell_pin(netlist, libraries, driver).timing
        clocked = [timing for timing in timings if timing.timing_type == "rising_edge"]
        if clocked:
            before[:0] = [f"{instance}/{clocked[0].related_pin}", driver]
            break
        related = {timing.related_pin for timing in timings if timing.timing_type == "combinational"}
        if len(related) != 1:
            raise BlockTimingError(f"{driver} of {netlist.instance(driver).cell} has arcs from {len(related)} pins, "
                                   f"so the path before {before[0]} is not one")
        before[:0] = [f"{instance}/{related.pop()}", driver]

    after = [lane_output]
    while True:
        net = netlist.net(after[-1])
        loads = [pin for pin in netlist.pins(net) if pin != after[-1]]
        if net in netlist.ports or len(loads) != 1:
            raise BlockTimingError(f"net {net} after {after[-1]} has {len(loads)} instance loads"
                                   f"{' and a port' if net in netlist.ports else ''}, not one")
        load = loads[0]
        instance, port = split_pin(load)
        cell = find_cell(libraries, netlist.instance(load).cell)[1]
        if any(timing.timing_type == "setup_rising" for timing in cell_pin(netlist, libraries, load).timing):
            after.append(load)
            break
        outputs = [name for name, pin in cell.pins.items()
                   if any(timing.related_pin == port and timing.timing_type == "combinational"
                          for timing in pin.timing)]
        if len(outputs) != 1:
            raise BlockTimingError(f"{load} of {cell.name} drives {len(outputs)} outputs, "
                                   f"so the path after {after[-1]} is not one")
        after += [load, f"{instance}/{outputs[0]}"]
    return before + after


def cell_pin(netlist, libraries, pin):
    instance, port = split_pin(pin)
    library, cell = find_cell(libraries, netlist.instance(pin).cell)
    if port not in cell.pins:
        raise BlockTimingError(f"{library.path}: cell {cell.name} of {instance} has no pin {port}")
    return cell.pins[port]


def hand_path(netlist, libraries, pins, edge, period, clock_slew, uncertainty=0.0):
    """Setup slack of the path through pins, whose data leaves the launching register with edge.

    pins begins at the launching register's clock pin and ends at the
    capturing register's data pin, as trace_path gives them.
    """
    if edge not in OPPOSITE:
        raise BlockTimingError(f"edge {edge!r} is neither rise nor fall")
    if len(pins) < 3 or len(pins) % 2 == 0:
        raise BlockTimingError(f"a register path needs a clock pin and pairs of pins, found {len(pins)} pins")
    stages = []
    stages.append(Stage(pins[0], netlist.instance(pins[0]).cell, "rise", clock_slew, 0.0))
    slew, data_edge = clock_slew, edge
    for position in range(1, len(pins) - 1, 2):
        source, target = pins[position - 1], pins[position]
        instance, port = split_pin(target)
        if split_pin(source)[0] != instance:
            raise BlockTimingError(f"{source} and {target} are not pins of one instance")
        library, cell = find_cell(libraries, netlist.instance(target).cell)
        related = split_pin(source)[1]
        if position == 1:
            timing = timing_arc(library, cell, port, related, ("rising_edge",))
        else:
            timing = timing_arc(library, cell, port, related, ("combinational",))
            data_edge = edge_after(timing, data_edge)
        load = load_capacitance(netlist, libraries, target, data_edge)
        delay, slew = arc_delay(library, timing, data_edge, slew, load)
        stages.append(Stage(target, cell.name, data_edge, slew, delay, load))

        following = pins[position + 1]
        if netlist.net(following) != netlist.net(target):
            raise BlockTimingError(f"{target} and {following} are not on one net")
        stages.append(Stage(following, netlist.instance(following).cell, data_edge, slew, 0.0))

    library, cell = find_cell(libraries, netlist.instance(pins[-1]).cell)
    port = split_pin(pins[-1])[1]
    clock_pin = split_pin(pins[0])[1]
    check = timing_arc(library, cell, port, clock_pin, ("setup_rising",))
    setup = setup_time(library, check, data_edge, slew, clock_slew)
    return HandPath(stages, setup, period, uncertainty, clock_slew)


# OpenSTA

SCRIPT = """set_cmd_units -time ns -capacitance pF
{reads}
read_verilog {{{netlist}}}
link_design {design}
create_clock -name {clock} -period {period} [get_ports {clock_port}]
set_clock_transition {clock_slew} [get_clocks {clock}]
set_clock_uncertainty -setup {uncertainty} [get_clocks {clock}]
foreach edge {{rise fall}} {{
    puts "path with $edge data edge"
    report_checks -path_delay max -from [get_cells {{{launch}}}] -through [get_pins {{{lane_input}}}] \\
        -${{edge}}_through [get_pins {{{lane_output}}}] -to [get_pins {{{capture}}}] \\
        -fields {{slew cap input_pins}} -digits {digits}
}}
"""


def sta_script(netlist, liberties, design, pins, lane_input, lane_output, period, clock_slew, uncertainty,
               clock="clk", clock_port="clk", digits=6):
    """OpenSTA commands that report the path along pins for both data edges at lane_output, clocked ideally."""
    names = [str(path) for path in (netlist, *liberties)] + list(pins) + [lane_input, lane_output]
    for name in names:
        if any(character in name for character in "{}\\\n"):
            raise BlockTimingError(f"{name!r} cannot be quoted for OpenSTA")
    reads = "\n".join(f"read_liberty {{{path}}}" for path in liberties)
    return SCRIPT.format(reads=reads, netlist=netlist, design=design, clock=clock, clock_port=clock_port,
                         period=period, clock_slew=clock_slew, uncertainty=uncertainty,
                         launch=split_pin(pins[0])[0], lane_input=lane_input, lane_output=lane_output,
                         capture=pins[-1], digits=digits)


def run_sta(script, folder, program="sta", timeout=300):
    """OpenSTA's output for script, run single-threaded in folder. Any error or warning fails the run."""
    executable = shutil.which(program)
    if executable is None:
        raise BlockTimingError(f"OpenSTA ({program}) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "paths.tcl").write_text(script)
    try:
        result = subprocess.run([executable, "-no_init", "-no_splash", "-threads", "1", "-exit", "paths.tcl"],
                                cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockTimingError(f"OpenSTA did not finish in {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "paths.log").write_text(output)
    complaints = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if result.returncode != 0 or complaints:
        raise BlockTimingError(f"OpenSTA exited with {result.returncode} in {folder}: "
                               + ("; ".join(complaints[:5]) or output[-500:]))
    return result.stdout


@dataclass
class ReportRow:
    description: str
    edge: str
    cap: float
    slew: float
    delay: float
    time: float

    @property
    def pin(self):
        return self.description.split(" (")[0]


@dataclass
class ReportPath:
    startpoint: str
    endpoint: str
    rows: list = field(default_factory=list)
    capture_rows: list = field(default_factory=list)
    arrival: float = None
    required: float = None
    setup: float = None
    uncertainty: float = 0.0
    slack: float = None

    @property
    def data_rows(self):
        return [row for row in self.rows if row.edge]


COLUMNS = ("Cap", "Slew", "Delay", "Time")


def report_number(text, line_number, what):
    try:
        return float(text)
    except ValueError:
        raise BlockTimingError(f"report line {line_number}: {what} is not a number: {text!r}") from None


def parse_report(text):
    """Each path of a report_checks report with fields slew, cap and input_pins."""
    paths = []
    lines = text.splitlines()
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        if not line.startswith("Startpoint:"):
            continue
        startpoint = line.split(":", 1)[1].split(" (")[0].strip()
        endpoint = header = None
        while number < len(lines) and header is None and not lines[number].startswith("Startpoint:"):
            line = lines[number]
            number += 1
            if line.startswith("Endpoint:"):
                endpoint = line.split(":", 1)[1].split(" (")[0].strip()
            elif line.split() == [*COLUMNS, "Description"]:
                header = line
        if endpoint is None or header is None:
            raise BlockTimingError(f"report line {number}: path from {startpoint} has no "
                                   f"{'endpoint' if endpoint is None else 'column header'}")
        ends = [header.index(name) + len(name) for name in COLUMNS]
        path = ReportPath(startpoint, endpoint)
        number = parse_rows(lines, number, ends, path)
        paths.append(path)
    if not paths:
        raise BlockTimingError("the report has no path")
    return paths


def parse_row(line, number, ends):
    fields, start = [], 0
    for end in ends:
        text = line[start:end].strip()
        fields.append(report_number(text, number, "a column") if text else None)
        start = end
    rest = line[ends[-1]:]
    edge = SYMBOLS.get(rest[:3].strip(), "")
    description = rest[3:].strip() if edge else rest.strip()
    if not description or fields[3] is None:
        raise BlockTimingError(f"report line {number}: cannot read {line.strip()!r}")
    return ReportRow(description, edge, *fields)


def parse_rows(lines, number, ends, path):
    """Rows of one path up to its slack, and the line number after it.

    The data arrival and required times each come twice, in their sections
    and again in the summary (the arrival negated), and must agree.
    """
    arrivals, requireds = [], []
    while number < len(lines) and path.slack is None:
        line = lines[number]
        number += 1
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        if line.startswith("Startpoint:") or len(arrivals) == 2 and "slack (" not in line:
            break
        row = parse_row(line, number, ends)
        if row.description == "data arrival time":
            arrivals.append(row.time)
        elif row.description == "data required time":
            requireds.append(row.time)
        elif row.description.startswith("slack ("):
            path.slack = row.time
        elif row.description == "library setup time":
            path.setup = -row.delay if row.delay is not None else None
        elif row.description == "clock uncertainty":
            path.uncertainty = -row.delay if row.delay is not None else None
        elif arrivals:
            path.capture_rows.append(row)
        else:
            path.rows.append(row)
    where = f"report line {number}: path to {path.endpoint}"
    if path.slack is None:
        raise BlockTimingError(f"{where} ends without a slack")
    if len(arrivals) != 2 or len(requireds) != 2:
        raise BlockTimingError(f"{where} gives its arrival {len(arrivals)} and its required time "
                               f"{len(requireds)} times, not twice each")
    if arrivals[1] != -arrivals[0] or requireds[1] != requireds[0]:
        raise BlockTimingError(f"{where} has a summary that disagrees with its sections")
    path.arrival, path.required = arrivals[0], requireds[0]
    if path.setup is None or path.uncertainty is None:
        raise BlockTimingError(f"{where} has no library setup time or a clock uncertainty without a delay")
    if abs(path.required - path.arrival - path.slack) > 2e-6:
        raise BlockTimingError(f"{where} has slack {path.slack}, which is not its required time "
                               f"{path.required} less its arrival {path.arrival}")
    if not path.data_rows or path.rows[-1].time != path.arrival:
        raise BlockTimingError(f"{where} has no pins, or its last pin is not at its arrival")
    return number


def compare(hand, path, tolerance, load_tolerance=2e-6):
    """Disagreements between the hand sum and OpenSTA's path, as sentences; none when they agree.

    Times are held to tolerance in ns, loads to load_tolerance in pF. The
    default of 2 aF is four times the report's rounding and a sixth of the
    least difference between the rise and fall capacitance of a pin here.
    """
    problems = []
    rows = path.data_rows
    reported = [row.pin for row in rows]
    expected = [stage.pin for stage in hand.stages]
    if reported != expected:
        return [f"OpenSTA's path is {' -> '.join(reported)}, the hand path {' -> '.join(expected)}"]
    for stage, row in zip(hand.stages, rows):
        if stage.edge != row.edge:
            problems.append(f"edge at {stage.pin} is {row.edge} by OpenSTA, {stage.edge} by hand")
        pairs = [("delay", stage.delay, row.delay, tolerance), ("slew", stage.slew, row.slew, tolerance)]
        if stage.load is not None:
            pairs.append(("load", stage.load, row.cap, load_tolerance))
        for name, mine, theirs, allowed in pairs:
            if theirs is None or abs(mine - theirs) > allowed:
                problems.append(f"{name} at {stage.pin} is {theirs} by OpenSTA, {mine:.6f} by hand")
    for name, mine, theirs in (("setup time", hand.setup, path.setup),
                               ("clock uncertainty", hand.uncertainty, path.uncertainty),
                               ("arrival", hand.arrival, path.arrival),
                               ("required time", hand.required, path.required),
                               ("slack", hand.slack, path.slack)):
        if abs(mine - theirs) > tolerance:
            problems.append(f"{name} is {theirs} by OpenSTA, {mine:.6f} by hand")
    return problems
