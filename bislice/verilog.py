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


def table_point(table, library, where):
    template = library.templates.get(table.template)
    variables = tuple(template["variables"].get(key) for key in ("variable_1", "variable_2")) if template else ()
    if variables == TABLE_VARIABLES:
        slew_index, load_index = table.index_1, table.index_2
        swap = False
    elif variables == TABLE_VARIABLES[::-1]:
        slew_index, load_index = table.index_2, table.index_1
        swap = True
    else:
        raise GeneratorError(f"{where}: table template {table.template!r} has variables {variables}, "
                             f"not {' and '.join(TABLE_VARIABLES)}")
    units = library.units
    slew = nearest(slew_index, TABLE_SLEW / units["time"])
    load = nearest(load_index, TABLE_LOAD / units["capacitance"])
    row, column = (load, slew) if swap else (slew, load)
    return table.entry(row, column), slew_index[slew] * units["time"], load_index[load] * units["capacitance"]


def femtoseconds(value, library, where):
    """A delay in whole fs, halves up, from the decimal value as Liberty writes it."""
    if value <= 0:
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


def cell_arcs(library, name):
    """The arcs of one cell at the table point, each output's at most one."""
    path = library.path
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{path}: no cell {name}")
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
        arcs.append(Arc(timing.related_pin, pin.name, rise, fall, slew, load))
    names = {}
    for arc in arcs:
        if arc.rise_name in names:
            raise GeneratorError(f"{path}: cell {name}: the arcs {names[arc.rise_name]} and {arc.related} to "
                                 f"{arc.output} would share the parameter {arc.rise_name}")
        names[arc.rise_name] = f"{arc.related} to {arc.output}"
    return arcs


def signature(library, name):
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{library.path}: no cell {name}")
    pins = {pin.name: (pin.direction, pin.function,
                       sorted((timing.related_pin, timing.timing_sense) for timing in pin.timing))
            for pin in cell.pins.values()}
    return pins, sorted(cell.pg_pins)


def check_corner(library, other, name):
    cell_arcs(other, name)
    ours, theirs = signature(library, name), signature(other, name)
    if ours == theirs:
        return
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


def model(name, library, cdl, others=()):
    """Text of the cell's model."""
    cell = library.cells.get(name)
    if cell is None:
        raise GeneratorError(f"{library.path}: no cell {name}")
    ports, directions = read_ports(cdl, name)
    check_ports(cell, ports, directions, cdl)
    arcs = cell_arcs(library, name)
    for other in others:
        check_corner(library, other, name)
    by_output = {arc.output: arc for arc in arcs}

    paths, scalar = bus_paths(cell, arcs)
    lines = header(name, library, others, arcs, paths)
    lines += ["", "`timescale 1ns/1fs", "`celldefine", f"module {name} ("]

    signals = [port for port in ports if port not in cell.pg_pins]
    supplies = [port for port in ports if port in cell.pg_pins]
    declared = declarations(cell, signals, by_output)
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

    if arcs:
        lines.append("")
        for arc in arcs:
            lines.append(f"  // {arc.related} to {arc.output} at {arc.slew * 1e9:g} ns and {arc.load * 1e15:g} fF")
            lines.append(f"  parameter real {arc.rise_name} = {nanoseconds(arc.rise)};")
            lines.append(f"  parameter real {arc.fall_name} = {nanoseconds(arc.fall)};")
        for path in paths:
            lines.append(f"  // {path.related} to {path.output} in the specify block, the least of its bits' delays")
            lines.append(f"  parameter real {path.name} = {nanoseconds(path.delay)};")

    for port in signals:
        pin = cell.pins[port]
        if pin.direction != "output":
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
