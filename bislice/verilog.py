"""Behavioural Verilog models of the library's cells, with delays from Liberty.

Each output follows its Liberty function by a transport delay: one process
for each edge of the function's value, each a non-blocking assignment with an
intra-assignment delay, so every input edge reaches the output however soon
the next one comes. An inertial delay on an assign or a primitive would drop
edges closer together than the delay (the second review of the plan, case S2).
The specify block repeats the same rise and fall delays, taken from the same
parameters, for tools that annotate delays. A simulator that honours specify
paths uses the longer of the path delay and the body delay, not their sum;
Icarus with -gspecify measures the path delay from the input's last edge, so
the output keeps the body's timing while the delay is shorter than the time
between two edges of that input. It is not under an ifdef, because the
sign-off reads the specify block with no defines.

At time zero each output takes its function's value at once. Without that,
an output whose input starts steady would stay unknown in Icarus, and in
Verilator, which has no unknown, it would sit at 0 whatever its input.
Verilator 5.046 runs that initial assignment before a bench's own initial
block, though, and sees no edge at time zero, so there an input set high at
time zero leaves its output at the value for a low input until it moves.

A cell with a latch or ff group, the latch and the divider, keeps its state
in a register named after Liberty's first state variable, and each output
has one process for each cause and direction of its edges: a data edge while
the latch is open, or a rise of the clock that brings new data or toggles.
The state changes by non-blocking assignments, so every process that one
clock edge wakes compares against the state before that edge. Both cells
start in Liberty's state 0, which for the divider is the sign-off's start
state. The latch's setup and hold stand in a $setuphold entry for each data
edge; Icarus with -gspecify warns that it does not support timing checks,
and Verilator ignores them with the rest of the specify block.

A Liberty bus such as D[2:0] becomes a vector port, and each of its bits
gets its own processes and delays. Icarus cannot give the bits of a vector
path delays of their own: it warns about a path from a bit-select and applies
one delay, taken from the lowest bit, to the whole vector. So a bus has one
path in the specify block, from bus to bus, with a single delay, the least
of its bits' rise and fall delays. A simulator that takes the longer of path
and body then keeps each bit's own delays, and the sign-off still finds the
path within the bus's tables.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from .liberty_reader import Function, LibertyError, read

# The table point of every model delay: a load of 5 fF and one buffer's input,
# 11 fF at tt, and an input slew of 0.04 ns, about the mean of the buffer's
# own rise and fall transitions into that load (50 and 33 ps at tt), since a
# buffer is driven by another. Each is the nearest index of the table, and on
# a tie between two indices the larger one.
TABLE_SLEW = 0.04e-9
TABLE_LOAD = 16e-15
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# The table point of every setup and hold: the data and the clock each come
# from a buffer, so both slews are the delays' input slew.
CONSTRAINT_SLEW = TABLE_SLEW
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")

DEFAULT_CDL = "cells/{cell}/{cell}.cdl"
PININFO = {"I": "input", "O": "output", "B": "inout"}


class GeneratorError(ValueError):
    pass


@dataclass
class Arc:
    related: str
    output: str
    rise: int
    fall: int
    slew: float
    load: float

    @property
    def rise_name(self):
        return f"RISE_{identifier(self.related)}_{identifier(self.output)}"

    @property
    def fall_name(self):
        return f"FALL_{identifier(self.related)}_{identifier(self.output)}"


@dataclass
class BusPath:
    related: str
    output: str
    delay: int

    @property
    def name(self):
        return f"PATH_{self.related}_{self.output}"


def bus_paths(cell, arcs):
    """One path for each pair of buses whose bits' arcs run bit to bit, and the scalar arcs."""
    bus_of = {bit: (bus, position) for bus in cell.buses.values() for position, bit in enumerate(bus.bits)}
    paths, scalar = {}, []
    for arc in arcs:
        ends = bus_of.get(arc.related), bus_of.get(arc.output)
        if ends == (None, None):
            scalar.append(arc)
            continue
        if None in ends or ends[0][1] != ends[1][1] or len(ends[0][0].bits) != len(ends[1][0].bits):
            raise GeneratorError(f"cell {cell.name}: the arc from {arc.related} to {arc.output} does not run "
                                 f"bit to bit between buses of one width, which a specify path cannot state")
        key = ends[0][0].name, ends[1][0].name
        least = min(arc.rise, arc.fall, paths[key].delay if key in paths else arc.rise)
        paths[key] = BusPath(*key, least)
    for (related, output), path in paths.items():
        timed = [arc.output for arc in arcs if bus_of.get(arc.output, (None,))[0] is cell.buses[output]]
        if len(timed) != len(cell.buses[output].bits):
            raise GeneratorError(f"cell {cell.name}: only {', '.join(timed)} of bus {output} have arcs from {related}")
    return list(paths.values()), scalar


def identifier(pin):
    """A Verilog name for a pin: the bit D[0] becomes D0."""
    return re.sub(r"\[(\d+)\]", r"\1", pin)


# circuit description

def read_ports(path, cell):
    """Ports of the cell's subcircuit line in order, and their PININFO directions."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GeneratorError(f"{path}: no circuit description of {cell}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, directions = None, {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
        elif line.upper().startswith("*.PININFO") and ports is not None and not directions:
            for item in words[1:]:
                name, _, kind = item.partition(":")
                if kind not in PININFO:
                    raise GeneratorError(f"{path}: PININFO entry {item!r} is not NAME:I, :O or :B")
                directions[name] = PININFO[kind]
    if ports is None:
        raise GeneratorError(f"{path}: no .SUBCKT {cell} line")
    if sorted(directions) != sorted(ports):
        raise GeneratorError(f"{path}: PININFO of {cell} names {' '.join(directions) or 'nothing'}, "
                             f"the subcircuit line {' '.join(ports)}")
    return ports, directions


# table point

def nearest(index, target):
    distances = [abs(value - target) for value in index]
    least = min(distances)
    tolerance = 1e-9 * max(abs(target), 1e-30)
    return max(position for position, distance in enumerate(distances) if distance - least <= tolerance)


def grid_point(table, library, where, variables, targets):
    """The table's entry at the indices nearest the targets (in seconds or farads) of its two variables."""
    template = library.templates.get(table.template)
    found = tuple(template["variables"].get(key) for key in ("variable_1", "variable_2")) if template else ()
    if found == variables:
        indices, swap = (table.index_1, table.index_2), False
    elif found == variables[::-1]:
        indices, swap = (table.index_2, table.index_1), True
    else:
        raise GeneratorError(f"{where}: table template {table.template!r} has variables {found}, "
                             f"not {' and '.join(variables)}")
    units = [library.units["capacitance" if "capacitance" in variable else "time"] for variable in variables]
    positions = [nearest(index, target / unit) for index, target, unit in zip(indices, targets, units)]
    row, column = positions[::-1] if swap else positions
    return (table.entry(row, column),
            *(index[position] * unit for index, position, unit in zip(indices, positions, units)))


def table_point(table, library, where):
    return grid_point(table, library, where, TABLE_VARIABLES, (TABLE_SLEW, TABLE_LOAD))


def constraint_point(table, library, where):
    return grid_point(table, library, where, CONSTRAINT_VARIABLES, (CONSTRAINT_SLEW, CONSTRAINT_SLEW))


def femtoseconds(value, library, where, positive=True):
    """A time in whole fs, halves away from zero, from the decimal value as Liberty writes it."""
    if positive and value <= 0:
        raise GeneratorError(f"{where}: delay {value} is not positive")
    exact = Decimal(repr(value)) * Decimal(repr(library.units["time"])) * Decimal("1e15")
    return int(exact.quantize(Decimal(1), rounding=ROUND_HALF_UP))


# cell

def output_function(cell, pin, path):
    where = f"{path}: cell {cell.name} pin {pin.name}"
    try:
        function = Function(pin.function)
    except LibertyError as error:
        raise GeneratorError(f"{where}: {error}") from None
    for name in function.pins:
        if name not in cell.pins or cell.pins[name].direction != "input":
            raise GeneratorError(f"{where}: function {pin.function!r} names {name}, which is no input")
    return function


def sense(function, related):
    high = function.evaluate({related: 1})
    low = function.evaluate({related: 0})
    return {(1, 0): "positive_unate", (0, 1): "negative_unate"}.get((high, low), "non_unate")


def arc_at_point(timing, output, library, where):
    delays = {}
    for table_name in ("cell_rise", "cell_fall"):
        table = timing.tables.get(table_name)
        arc_where = f"{where}: arc from {timing.related_pin}"
        if table is None:
            raise GeneratorError(f"{arc_where}: missing {table_name}")
        value, slew, load = table_point(table, library, f"{arc_where}, {table_name}")
        delays[table_name] = (femtoseconds(value, library, f"{arc_where}, {table_name}"), slew, load)
    (rise, slew, load), (fall, fall_slew, fall_load) = delays["cell_rise"], delays["cell_fall"]
    if (slew, load) != (fall_slew, fall_load):
        raise GeneratorError(f"{where}: cell_rise and cell_fall from {timing.related_pin} "
                             f"have different indices")
    return Arc(timing.related_pin, output, rise, fall, slew, load)


def cell_arcs(library, name):
    """The arcs of one cell at the table point, each output's at most one."""
    path = library.path
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{path}: no cell {name}")
    if cell.storage is not None:
        raise GeneratorError(f"{path}: cell {name} has a {cell.storage.kind} group; "
                             f"its arcs and checks are read by sequential_arcs")
    for pin in cell.pins.values():
        for timing in pin.timing:
            if timing.timing_type != "combinational":
                raise GeneratorError(f"{path}: cell {name} pin {pin.name}: timing_type {timing.timing_type} from "
                                     f"{timing.related_pin}, but the cell has no latch or ff group")
    arcs = []
    for pin in cell.pins.values():
        where = f"{path}: cell {name} pin {pin.name}"
        if pin.direction == "inout":
            raise GeneratorError(f"{where}: inout signal pins are not modelled")
        if pin.direction != "output":
            if pin.timing:
                raise GeneratorError(f"{where}: timing on an input is not modelled")
            continue
        if pin.function is None:
            if pin.timing:
                raise GeneratorError(f"{where}: timing arcs but no function")
            continue
        function = output_function(cell, pin, path)
        for timing in pin.timing:
            if timing.related_pin not in function.pins:
                raise GeneratorError(f"{where}: arc from {timing.related_pin}, which the function "
                                     f"{pin.function!r} does not name")
            if timing.timing_type != "combinational":
                raise GeneratorError(f"{where}: timing_type {timing.timing_type} is not modelled")
        related = [timing.related_pin for timing in pin.timing]
        missing = [pin_name for pin_name in function.pins if pin_name not in related]
        if missing:
            raise GeneratorError(f"{where}: missing arc from {', '.join(missing)}")
        if len(related) != len(set(related)):
            raise GeneratorError(f"{where}: more than one timing group from one pin")
        if len(related) > 1:
            raise GeneratorError(f"{where}: arcs from {', '.join(related)}; the generator models "
                                 f"one arc for each output")
        if not related:
            continue
        timing = pin.timing[0]
        expected = sense(function, timing.related_pin)
        if timing.timing_sense and timing.timing_sense != expected:
            raise GeneratorError(f"{where}: timing_sense {timing.timing_sense} from {timing.related_pin}, "
                                 f"but the function {pin.function!r} is {expected}")
        arcs.append(arc_at_point(timing, pin.name, library, where))
    names = {}
    for arc in arcs:
        if arc.rise_name in names:
            raise GeneratorError(f"{path}: cell {name}: the arcs {names[arc.rise_name]} and {arc.related} to "
                                 f"{arc.output} would share the parameter {arc.rise_name}")
        names[arc.rise_name] = f"{arc.related} to {arc.output}"
    return arcs


# sequential cells

@dataclass
class Check:
    """Setup and hold of one edge of a data input, around the edge of the clock that closes the latch."""
    data: str
    clock: str
    clock_edge: str
    data_edge: str
    setup: int
    hold: int
    data_slew: float
    clock_slew: float

    @property
    def setup_name(self):
        return f"SETUP_{self.data_edge.upper()}_{identifier(self.data)}_{identifier(self.clock)}"

    @property
    def hold_name(self):
        return f"HOLD_{self.data_edge.upper()}_{identifier(self.data)}_{identifier(self.clock)}"


@dataclass
class Sequential:
    """A latch or a toggle flip-flop as the generator models it."""
    kind: str
    state: str
    clock: str
    data: str
    polarity: dict
    arcs: list
    checks: list


# The functions of a latch or ff group that the generator models
MODELLED = {"latch": ("enable", "data_in"), "ff": ("clocked_on", "next_state")}


def single_pin(function):
    return function.tree[1] if function.tree[0] == "pin" else None


def state_polarity(function, state):
    """0 if the function is the state, 1 if its complement, None for anything else."""
    tree = function.tree
    inverted = 0
    while tree[0] == "!":
        inverted, tree = 1 - inverted, tree[1]
    if tree[0] != "pin" or tree[1] not in state:
        return None
    return inverted ^ state.index(tree[1])


def sequential_checks(pin, sequential, library, where):
    """The setup and hold of the latch's data input against the fall of its enable, one for each data edge."""
    found = {}
    for timing in pin.timing:
        if timing.related_pin != sequential.clock or timing.timing_type not in ("setup_falling", "hold_falling"):
            raise GeneratorError(f"{where}: timing_type {timing.timing_type} from {timing.related_pin} is not "
                                 f"modelled; the latch's data takes setup_falling and hold_falling from "
                                 f"{sequential.clock}")
        if timing.timing_type in found:
            raise GeneratorError(f"{where}: more than one {timing.timing_type} check from {timing.related_pin}")
        values = {}
        for table_name in ("rise_constraint", "fall_constraint"):
            check_where = f"{where}: {timing.timing_type} check from {timing.related_pin}"
            table = timing.tables.get(table_name)
            if table is None:
                raise GeneratorError(f"{check_where}: missing {table_name}")
            value, data_slew, clock_slew = constraint_point(table, library, f"{check_where}, {table_name}")
            values[table_name] = (femtoseconds(value, library, check_where, positive=False), data_slew, clock_slew)
        if values["rise_constraint"][1:] != values["fall_constraint"][1:]:
            raise GeneratorError(f"{where}: rise_constraint and fall_constraint of {timing.timing_type} "
                                 f"have different indices")
        found[timing.timing_type] = values
    for kind in ("setup_falling", "hold_falling"):
        if kind not in found:
            raise GeneratorError(f"{where}: missing {kind} check from {sequential.clock}")
    checks = []
    for edge, table_name in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        setup, data_slew, clock_slew = found["setup_falling"][table_name]
        hold, hold_data_slew, hold_clock_slew = found["hold_falling"][table_name]
        if (data_slew, clock_slew) != (hold_data_slew, hold_clock_slew):
            raise GeneratorError(f"{where}: setup_falling and hold_falling have different indices")
        checks.append(Check(pin.name, sequential.clock, "negedge", edge, setup, hold, data_slew, clock_slew))
    return checks


def sequential_arcs(library, name):
    """The latch or toggle flip-flop of a cell with its arcs and checks at the table points."""
    path = library.path
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{path}: no cell {name}")
    storage = cell.storage
    if storage is None:
        raise GeneratorError(f"{path}: cell {name} has no latch or ff group")
    where = f"{path}: cell {name} {storage.kind} ({', '.join(storage.state)})"
    for key, function in storage.functions.items():
        if key not in MODELLED[storage.kind]:
            raise GeneratorError(f"{where}: {key} is not modelled")
    clock_key, data_key = MODELLED[storage.kind]
    clock = single_pin(storage.functions[clock_key])
    if clock is None:
        raise GeneratorError(f"{where}: {clock_key} {storage.functions[clock_key].text!r} is not modelled; "
                             f"the generator takes one input pin, active high")
    data = None
    if storage.kind == "latch":
        data = single_pin(storage.functions[data_key])
        if data is None:
            raise GeneratorError(f"{where}: data_in {storage.functions[data_key].text!r} is not modelled; "
                                 f"the generator takes one input pin")
    elif state_polarity(storage.functions[data_key], storage.state) != 1:
        raise GeneratorError(f"{where}: next_state {storage.functions[data_key].text!r} is not modelled; "
                             f"the generator models a toggle, next_state {storage.state[1]}")
    sequential = Sequential(storage.kind, storage.state[0], clock, data, {}, [], [])

    for pin in cell.pins.values():
        pin_where = f"{path}: cell {name} pin {pin.name}"
        if pin.direction == "inout":
            raise GeneratorError(f"{pin_where}: inout signal pins are not modelled")
        if pin.direction == "input":
            if pin.timing and pin.name == data:
                sequential.checks = sequential_checks(pin, sequential, library, pin_where)
            elif pin.timing:
                raise GeneratorError(f"{pin_where}: timing on an input other than the latch's data is not modelled")
            continue
        if pin.direction != "output":
            continue
        if pin.function is None:
            if pin.timing:
                raise GeneratorError(f"{pin_where}: timing arcs but no function")
            continue
        try:
            polarity = state_polarity(Function(pin.function), storage.state)
        except LibertyError as error:
            raise GeneratorError(f"{pin_where}: {error}") from None
        if polarity is None:
            raise GeneratorError(f"{pin_where}: function {pin.function!r} is not modelled; an output of a "
                                 f"{storage.kind} is {storage.state[0]} or {storage.state[1]}")
        sequential.polarity[pin.name] = polarity
        expected = {clock: ("rising_edge", ("", "non_unate"))}
        if data is not None:
            expected[data] = ("combinational", ("", "negative_unate" if polarity else "positive_unate"))
        related = [timing.related_pin for timing in pin.timing]
        if len(related) != len(set(related)):
            raise GeneratorError(f"{pin_where}: more than one timing group from one pin")
        for timing in pin.timing:
            if timing.related_pin not in expected:
                raise GeneratorError(f"{pin_where}: arc from {timing.related_pin} is not modelled; a "
                                     f"{storage.kind}'s outputs have arcs from {' and '.join(expected)}")
            kind, senses = expected[timing.related_pin]
            if timing.timing_type != kind:
                raise GeneratorError(f"{pin_where}: arc from {timing.related_pin} has timing_type "
                                     f"{timing.timing_type}, the {storage.kind} group {kind}")
            if timing.timing_sense not in senses:
                raise GeneratorError(f"{pin_where}: timing_sense {timing.timing_sense} from {timing.related_pin}, "
                                     f"but the {storage.kind} makes it {senses[-1]}")
            sequential.arcs.append(arc_at_point(timing, pin.name, library, pin_where))
        missing = [pin_name for pin_name in expected if pin_name not in related]
        if missing:
            raise GeneratorError(f"{pin_where}: missing arc from {', '.join(missing)}")
    if not sequential.polarity:
        raise GeneratorError(f"{where}: no output follows the state")
    if data is not None and not sequential.checks:
        raise GeneratorError(f"{path}: cell {name} pin {data}: missing setup_falling and hold_falling checks "
                             f"from {clock}")
    return sequential


def signature(library, name):
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{library.path}: no cell {name}")
    pins = {pin.name: (pin.direction, pin.function,
                       sorted((timing.related_pin, timing.timing_sense, timing.timing_type) for timing in pin.timing))
            for pin in cell.pins.values()}
    storage = cell.storage and (cell.storage.kind, cell.storage.state,
                                {key: function.text for key, function in cell.storage.functions.items()})
    return pins, sorted(cell.pg_pins), storage


def check_corner(library, other, name):
    if other.cells.get(name) is not None and other.cells[name].storage is not None:
        sequential_arcs(other, name)
    else:
        cell_arcs(other, name)
    ours, theirs = signature(library, name), signature(other, name)
    if ours == theirs:
        return
    if ours[2] != theirs[2]:
        raise GeneratorError(f"{other.path}: cell {name} has the latch or ff group {theirs[2]}, "
                             f"in {library.path} {ours[2]} (kind, state, functions)")
    for pin in sorted(set(ours[0]) | set(theirs[0])):
        if ours[0].get(pin) != theirs[0].get(pin):
            raise GeneratorError(f"{other.path}: cell {name} pin {pin} is {theirs[0].get(pin)}, "
                                 f"in {library.path} {ours[0].get(pin)} (direction, function, arcs)")
    raise GeneratorError(f"{other.path}: cell {name} has supply pins {theirs[1]}, in {library.path} {ours[1]}")


def check_ports(cell, ports, directions, cdl):
    liberty = {name: pin.direction for name, pin in cell.pins.items()}
    liberty.update({name: "inout" for name in cell.pg_pins})
    extra = [port for port in ports if port not in liberty]
    absent = [name for name in liberty if name not in ports]
    if extra or absent:
        raise GeneratorError(f"{cdl}: ports of {cell.name} differ from its Liberty: "
                             f"{' '.join(extra) or 'none'} only in the circuit description, "
                             f"{' '.join(absent) or 'none'} only in Liberty")
    for port in ports:
        if directions[port] != liberty[port]:
            raise GeneratorError(f"{cdl}: {port} of {cell.name} is {directions[port]} there, "
                                 f"{liberty[port]} in Liberty")
    supplies = [port in cell.pg_pins for port in ports]
    if True in supplies and False in supplies[supplies.index(True):]:
        raise GeneratorError(f"{cdl}: supply pins of {cell.name} must follow its signal pins")


# text

def nanoseconds(femto):
    return f"{femto // 1000000}.{femto % 1000000:06d}"


def header(name, library, others, arcs, paths=()):
    lines = [f"// Generated by bislice/verilog.py from {library.path}; edit the generator, not this file.",
             f"// {name}: behavioural model from the Liberty {library.name}."]
    if arcs:
        lines += [
            "// Each delay is that library's cell_rise or cell_fall at the input_net_transition index",
            f"// nearest {TABLE_SLEW * 1e9:g} ns and the total_output_net_capacitance index nearest "
            f"{TABLE_LOAD * 1e15:g} fF",
            "// (a CML output's load in a lane, 5 fF and one buffer's input), the larger index on a tie,",
            "// to the femtosecond.",
            "// Outputs follow their functions by transport delays, and the specify block repeats the",
            "// same parameters: a simulator that honours it takes the longer of the two, not the sum.",
            "// Icarus with -gspecify keeps these delays only while an input's edges are further apart",
            "// than its arc's delay.",
        ]
    if paths:
        lines += ["// A bus has one path in the specify block, with the least of its bits' rise and fall delays,",
                  "// since Icarus gives a vector path one delay; the longer body delay of each bit prevails."]
    for other in others:
        lines.append(f"// Pins, functions and arcs agree with {other.path}.")
    return lines


def declarations(cell, signals, by_output):
    """(direction, kind, range, name) of each signal port, a bus once where its first bit stands."""
    bus_of = {bit: bus for bus in cell.buses.values() for bit in bus.bits}
    found, declared = [], set()
    for port in signals:
        bus = bus_of.get(port)
        if bus is None:
            kind = "reg" if port in by_output else "wire"
            found.append((cell.pins[port].direction, kind, "", port))
            continue
        if bus.name in declared:
            continue
        declared.add(bus.name)
        missing = [bit for bit in bus.bits if bit not in signals]
        if missing:
            raise GeneratorError(f"cell {cell.name}: bus {bus.name} has bits {', '.join(missing)} that are no port")
        timed = [bit in by_output for bit in bus.bits]
        assigned = [bit not in by_output and cell.pins[bit].function is not None for bit in bus.bits]
        if any(timed) and any(assigned):
            raise GeneratorError(f"cell {cell.name}: bus {bus.name} mixes bits with arcs and bits without, "
                                 f"which one vector cannot hold")
        found.append((bus.direction, "reg" if any(timed) else "wire", f"[{bus.bit_from}:{bus.bit_to}] ", bus.name))
    return found


def port_list(name, cell, ports, regs):
    signals = [port for port in ports if port not in cell.pg_pins]
    supplies = [port for port in ports if port in cell.pg_pins]
    declared = declarations(cell, signals, regs)
    lines = [f"module {name} ("]
    for position, (direction, kind, width, port) in enumerate(declared):
        comma = "," if position < len(declared) - 1 else ""
        lines.append(f"    {direction} {kind} {width}{port}{comma}")
    if supplies:
        # A cell of supplies alone, such as the tap, has no comma before its first
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    {', ' if signals or position else ''}inout wire {port}"
                  for position, port in enumerate(supplies)]
        lines.append("`endif")
    lines.append(");")
    return lines


def delay_parameters(arcs):
    lines = []
    for arc in arcs:
        lines.append(f"  // {arc.related} to {arc.output} at {arc.slew * 1e9:g} ns and {arc.load * 1e15:g} fF")
        lines.append(f"  parameter real {arc.rise_name} = {nanoseconds(arc.rise)};")
        lines.append(f"  parameter real {arc.fall_name} = {nanoseconds(arc.fall)};")
    return lines


def model(name, library, cdl, others=()):
    """Text of the cell's model."""
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{library.path}: no cell {name}")
    ports, directions = read_ports(cdl, name)
    check_ports(cell, ports, directions, cdl)
    if cell.storage is not None:
        return sequential_model(name, library, cell, ports, others)
    arcs = cell_arcs(library, name)
    for other in others:
        check_corner(library, other, name)
    by_output = {arc.output: arc for arc in arcs}

    paths, scalar = bus_paths(cell, arcs)
    lines = header(name, library, others, arcs, paths)
    lines += ["", "`timescale 1ns/1fs", "`celldefine", *port_list(name, cell, ports, by_output)]

    if arcs:
        lines += ["", *delay_parameters(arcs)]
        for path in paths:
            lines.append(f"  // {path.related} to {path.output} in the specify block, the least of its bits' delays")
            lines.append(f"  parameter real {path.name} = {nanoseconds(path.delay)};")

    for port in ports:
        pin = cell.pins.get(port)
        if pin is None or pin.direction != "output":
            continue
        lines.append("")
        if pin.function is None:
            lines.append(f"  // {port} has no logic function in Liberty and is left undriven")
            continue
        function = Function(pin.function)
        arc = by_output.get(port)
        if arc is None:
            lines.append(f"  assign {port} = {function.verilog()};")
            continue
        lines.append(f"  // {port} = {pin.function}")
        value = function.verilog()
        if value != arc.related:
            lines.append(f"  wire {identifier(port)}_logic = {value};")
            value = f"{identifier(port)}_logic"
        lines += [
            f"  initial {port} = {value};",
            f"  always @(posedge {value}) {port} <= #({arc.rise_name}) {value};",
            f"  always @(negedge {value}) {port} <= #({arc.fall_name}) {value};",
        ]

    if arcs:
        lines += ["", "  // verilator lint_off SPECIFYIGN", "  specify"]
        lines += [f"    ({arc.related} => {arc.output}) = ({arc.rise_name}, {arc.fall_name});" for arc in scalar]
        lines += [f"    ({path.related} => {path.output}) = {path.name};" for path in paths]
        lines += ["  endspecify", "  // verilator lint_on SPECIFYIGN"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def signed_nanoseconds(femto):
    return f"-{nanoseconds(-femto)}" if femto < 0 else nanoseconds(femto)


def sequential_header(sequential, outputs):
    start = " and ".join(f"{output} {'high' if polarity else 'low'}" for output, polarity in outputs.items())
    clock, data = sequential.clock, sequential.data
    if sequential.kind == "ff":
        return [
            f"// The flip-flop toggles on each rise of {clock}, and the outputs follow after the {clock} delays.",
            f"// It has no reset and starts in state 0 ({start}), the sign-off's start state, which",
            f"// Liberty takes as state 0. A rise of {clock} at time zero, where the clock only takes its",
            "// first level, is no edge.",
        ]
    return [
        f"// Each setup and hold is that library's rise_constraint ({data} rising) or fall_constraint",
        f"// ({data} falling) at the constrained_pin_transition and related_pin_transition indices",
        f"// nearest {CONSTRAINT_SLEW * 1e9:g} ns, since data and clock each come from a buffer, the larger index",
        "// on a tie.",
        f"// The latch passes {data} while {clock} is high and holds while it is low. A {data} edge while",
        f"// {clock} is high moves the outputs after the {data} delays, and a rise of {clock} with {data}",
        f"// unlike the state moves them after the {clock} delays. A {data} edge sooner after a rise of",
        f"// {clock} than the difference of the two delays lands first, as a pulse narrower than the",
        "// difference of a rise and a fall delay does.",
        f"// The state starts at 0 ({start}), as Liberty's state 0. Icarus takes an input leaving x",
        f"// at time zero as an edge, so there a latch whose {clock} starts high passes {data}; Verilator",
        f"// sees no edge then and keeps state 0 until {data} or {clock} next moves. The sign-off starts",
        "// its inputs low.",
    ]


def latch_processes(sequential, output, polarity):
    """One process for each cause and edge of the output, which follows the data, or its complement."""
    clock, data, state = sequential.clock, sequential.data, sequential.state
    rise, fall = f"RISE_{identifier(data)}_{identifier(output)}", f"FALL_{identifier(data)}_{identifier(output)}"
    clock_rise = f"RISE_{identifier(clock)}_{identifier(output)}"
    clock_fall = f"FALL_{identifier(clock)}_{identifier(output)}"
    high, low = ("negedge", "posedge") if polarity else ("posedge", "negedge")
    rising_data, falling_data = ("1'b0", "1'b1") if polarity else ("1'b1", "1'b0")
    return [
        f"  always @({high} {data}) if ({clock} === 1'b1) {output} <= #({rise}) 1'b1;",
        f"  always @({low} {data}) if ({clock} === 1'b1) {output} <= #({fall}) 1'b0;",
        f"  always @(posedge {clock}) if ({data} === {rising_data} && {state} !== {rising_data}) "
        f"{output} <= #({clock_rise}) 1'b1;",
        f"  always @(posedge {clock}) if ({data} === {falling_data} && {state} !== {falling_data}) "
        f"{output} <= #({clock_fall}) 1'b0;",
    ]


def toggle_processes(sequential, output, polarity):
    clock, state = sequential.clock, sequential.state
    rise = f"RISE_{identifier(clock)}_{identifier(output)}"
    fall = f"FALL_{identifier(clock)}_{identifier(output)}"
    before_rise, before_fall = ("1'b1", "1'b0") if polarity else ("1'b0", "1'b1")
    return [
        f"  always @(posedge {clock}) if ($realtime > 0 && {state} === {before_rise}) {output} <= #({rise}) 1'b1;",
        f"  always @(posedge {clock}) if ($realtime > 0 && {state} === {before_fall}) {output} <= #({fall}) 1'b0;",
    ]


def sequential_model(name, library, cell, ports, others):
    sequential = sequential_arcs(library, name)
    for other in others:
        check_corner(library, other, name)
    storage = cell.storage
    clock, data, state = sequential.clock, sequential.data, sequential.state
    outputs = {port: sequential.polarity[port] for port in ports if port in sequential.polarity}
    lines = header(name, library, others, sequential.arcs) + sequential_header(sequential, outputs)

    unread = [port for port in ports if port not in cell.pg_pins and cell.pins[port].direction == "input"
              and port not in (clock, data)]
    lines += ["", "`timescale 1ns/1fs", "`celldefine"]
    if unread:
        names = f"{', '.join(unread[:-1])} and {unread[-1]}" if len(unread) > 1 else unread[0]
        lines += [f"// {names} {'are' if len(unread) > 1 else 'is'} not read: a complement follows its true input, "
                  f"a bias no logic",
                  "// verilator lint_off UNUSEDSIGNAL"]
    lines += port_list(name, cell, ports, outputs)
    if unread:
        lines.append("// verilator lint_on UNUSEDSIGNAL")

    lines += ["", *delay_parameters(sequential.arcs)]
    if sequential.checks:
        lines.append("  // verilator lint_off UNUSEDPARAM")
        for check in sequential.checks:
            lines += [f"  // {check.data} {check.data_edge} around the fall of {check.clock}, at "
                      f"{check.data_slew * 1e9:g} ns and {check.clock_slew * 1e9:g} ns",
                      f"  parameter real {check.setup_name} = {signed_nanoseconds(check.setup)};",
                      f"  parameter real {check.hold_name} = {signed_nanoseconds(check.hold)};"]
        lines.append("  // verilator lint_on UNUSEDPARAM")

    lines += ["", f"  // {state}, {storage.state[1]} = ~{state}"]
    if sequential.kind == "latch":
        lines += [f"  // {state} is the state as {clock} last fell, against which a rise of {clock} finds new data.",
                  f"  // A fall at time zero, where {clock} only takes its first level, keeps state 0.",
                  f"  reg {state};",
                  f"  initial {state} = 1'b0;",
                  f"  always @(negedge {clock}) if ($realtime > 0) {state} <= {data};"]
    else:
        lines += [f"  reg {state};",
                  f"  initial {state} = 1'b0;",
                  f"  always @(posedge {clock}) if ($realtime > 0) {state} <= ~{state};"]
    processes = latch_processes if sequential.kind == "latch" else toggle_processes
    for output, polarity in outputs.items():
        lines += ["", f"  // {output} = {cell.pins[output].function}",
                  f"  initial {output} = 1'b{polarity};", *processes(sequential, output, polarity)]
    for port in ports:
        pin = cell.pins.get(port)
        if pin is not None and pin.direction == "output" and port not in outputs:
            lines += ["", f"  // {port} has no logic function in Liberty and is left undriven"]

    lines += ["", "  // verilator lint_off SPECIFYIGN", "  specify"]
    for arc in sequential.arcs:
        delays = f"({arc.rise_name}, {arc.fall_name})"
        polarity = "-" if sequential.polarity[arc.output] else "+"
        if arc.related == data:
            lines.append(f"    ({arc.related} => {arc.output}) = {delays};")
        elif sequential.kind == "latch":
            lines.append(f"    (posedge {arc.related} => ({arc.output} {polarity}: {data})) = {delays};")
        else:
            lines.append(f"    (posedge {arc.related} => ({arc.output} -: {arc.output})) = {delays};")
    for check in sequential.checks:
        edge = "posedge" if check.data_edge == "rise" else "negedge"
        lines.append(f"    $setuphold({check.clock_edge} {check.clock}, {edge} {check.data}, "
                     f"{check.setup_name}, {check.hold_name});")
    lines += ["  endspecify", "  // verilator lint_on SPECIFYIGN", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def generate(names, library_path, out, cdl=DEFAULT_CDL, other_corners=()):
    """Write out/CELL.v for every cell, or nothing if any of them fails."""
    try:
        library = read(library_path)
        others = [read(path) for path in other_corners]
    except LibertyError as error:
        raise GeneratorError(str(error)) from None
    texts = {name: model(name, library, Path(cdl.format(cell=name)), others) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    return [out / f"{name}.v" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.verilog", description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", required=True, help="Liberty whose delays the models take (tt)")
    parser.add_argument("--other-corner", action="append", default=[], metavar="LIB",
                        help="Liberty of another corner, which must agree in pins, functions and arcs")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--cdl", default=DEFAULT_CDL, help=f"circuit description of each cell ({DEFAULT_CDL})")
    options = parser.parse_args(argv)
    try:
        written = generate(options.cells, options.lib, options.out, options.cdl, options.other_corner)
    except GeneratorError as error:
        sys.exit(f"bislice.verilog: {error}")
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
