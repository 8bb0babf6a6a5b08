"""A small reader of Liberty files as our characterisation writes them.

It knows groups, simple and complex attributes and comments, and turns the
library, cell, pin, bus, latch, ff, timing and table groups into plain
objects. Any other group is kept as a Group, so nothing in the file is
dropped unread. A bus gives a pin for each of its bits, named as D[0], which
inherits the bus's attributes.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "1us": 1e-6}
POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    end: int = 0

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list
    values: list
    line: int

    def entry(self, row, column):
        return self.values[row][column]


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    tables: dict
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    function: str
    attributes: dict
    timing: list
    line: int


@dataclass
class Bus:
    name: str
    direction: str
    bit_from: int
    bit_to: int
    line: int

    @property
    def bits(self):
        step = 1 if self.bit_to >= self.bit_from else -1
        return [f"{self.name}[{index}]" for index in range(self.bit_from, self.bit_to + step, step)]


@dataclass
class Storage:
    """A latch or ff group: its two state variables and its functions by attribute."""
    kind: str
    state: tuple
    functions: dict
    line: int
    lines: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    attributes: dict
    pins: dict
    pg_pins: dict
    line: int
    buses: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    storage: Storage = None


@dataclass
class Library:
    name: str
    path: Path
    attributes: dict
    units: dict
    templates: dict
    cells: dict
    types: dict = field(default_factory=dict)


# tokens

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[^\s{}():;,"]+)
""", re.S | re.X)


def tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.lastgroup == "open_comment":
            if match:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            if text.startswith('"', position):
                raise LibertyError(f"{path}:{line}: string is not closed on its line")
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "string":
            yield "string", value[1:-1], line
        elif kind in ("punct", "word"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()
    yield "end", "", line


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.stream = tokens(text, path)
        self.advance()

    def advance(self):
        self.kind, self.value, self.line = next(self.stream)

    def fail(self, message, line=None):
        raise LibertyError(f"{self.path}:{line or self.line}: {message}")

    def unexpected(self, wanted):
        if self.kind == "end":
            self.fail(f"expected {wanted}, found the end of file; the file is truncated")
        self.fail(f"expected {wanted}, found {self.value!r}")

    def at(self, punct):
        return self.kind == "punct" and self.value == punct

    def expect(self, punct):
        if not self.at(punct):
            self.unexpected(f"'{punct}'")
        self.advance()

    def name(self):
        if self.kind != "word":
            self.unexpected("a name")
        value = self.value
        self.advance()
        return value

    def value_token(self):
        if self.kind not in ("word", "string"):
            self.unexpected("a value")
        value = self.value
        self.advance()
        return value

    def arguments(self):
        self.expect("(")
        values = []
        while not self.at(")"):
            values.append(self.value_token())
            if self.at(","):
                self.advance()
            elif not self.at(")") and self.kind not in ("word", "string"):
                self.unexpected("',' or ')'")
        self.advance()
        return values

    def document(self):
        if self.kind == "end":
            self.fail("the file is empty")
        top = self.statement()
        if not isinstance(top, Group):
            self.fail("the file does not begin with a group", top[1])
        if self.kind != "end":
            self.fail(f"text after the end of group {top.title}")
        return top

    def statement(self):
        line = self.line
        key = self.name()
        if self.at(":"):
            self.advance()
            value = self.value_token()
            self.expect(";")
            return key, line, value
        values = self.arguments()
        if self.at("{"):
            self.advance()
            group = Group(key, values, line)
            while not self.at("}"):
                if self.kind == "end":
                    self.fail(f"end of file inside group {group.title} opened at line {line}; "
                              f"the file is truncated")
                self.store(group, self.statement())
            group.end = self.line
            self.advance()
            if self.at(";"):
                self.advance()
            return group
        self.expect(";")
        return key, line, values

    def store(self, group, item):
        if isinstance(item, Group):
            group.groups.append(item)
            return
        key, line, value = item
        if isinstance(value, list):
            group.complex.setdefault(key, []).append((value, line))
            return
        if key in group.attributes:
            self.fail(f"attribute {key} set twice in {group.title}", line)
        group.attributes[key] = value
        group.lines[key] = line


def read_groups(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    return Parser(text, path).document()


# values

def number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{path}:{line}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LibertyError(f"{path}:{line}: {what} is not finite: {text!r}")
    return value


def number_list(arguments, path, line, what):
    numbers = []
    for argument in arguments:
        for item in argument.split(","):
            item = item.strip()
            if not item:
                raise LibertyError(f"{path}:{line}: {what} has an empty entry")
            numbers.append(number(item, path, line, what))
    return numbers


def single_complex(group, key, path):
    entries = group.complex.get(key)
    if entries is None:
        return None, group.line
    if len(entries) > 1:
        raise LibertyError(f"{path}:{entries[1][1]}: {key} given twice in {group.title}")
    return entries[0]


def read_template(group, path):
    indices = {}
    for key in ("index_1", "index_2"):
        arguments, line = single_complex(group, key, path)
        indices[key] = None if arguments is None else number_list(arguments, path, line, key)
    variables = {key: group.attributes[key] for key in ("variable_1", "variable_2") if key in group.attributes}
    return {"variables": variables, **indices}


def read_table(group, templates, path):
    template_name = group.names[0] if group.names else ""
    template = templates.get(template_name)
    if template is None and template_name != "scalar":
        raise LibertyError(f"{path}:{group.line}: {group.kind} uses template {template_name!r}, "
                           f"which the library does not define")
    indices = {}
    for key in ("index_1", "index_2"):
        arguments, line = single_complex(group, key, path)
        if arguments is not None:
            indices[key] = number_list(arguments, path, line, key)
        else:
            indices[key] = (template or {}).get(key) or []
        if any(b <= a for a, b in zip(indices[key], indices[key][1:])):
            raise LibertyError(f"{path}:{line}: {key} of {group.kind} is not increasing")
    rows, line = single_complex(group, "values", path)
    if rows is None:
        raise LibertyError(f"{path}:{group.line}: {group.kind} has no values")
    values = [number_list([row], path, line, "values") for row in rows]
    index_1, index_2 = indices["index_1"], indices["index_2"]
    if index_2:
        if len(values) != len(index_1):
            raise LibertyError(f"{path}:{line}: {group.kind} has {len(values)} rows of values "
                               f"for {len(index_1)} entries of index_1")
        for row in values:
            if len(row) != len(index_2):
                raise LibertyError(f"{path}:{line}: {group.kind} has a row of {len(row)} values "
                                   f"for {len(index_2)} entries of index_2")
    else:
        flat = [value for row in values for value in row]
        if len(flat) != max(len(index_1), 1):
            raise LibertyError(f"{path}:{line}: {group.kind} has {len(flat)} values "
                               f"for {len(index_1)} entries of index_1")
        values = [flat]
    return Table(template_name, index_1, index_2, values, group.line)


def check_tables(group, templates, path):
    """Every table below group, read only to find a garbled one."""
    for child in group.groups:
        if "values" in child.complex:
            read_table(child, templates, path)
        else:
            check_tables(child, templates, path)


def read_timing(group, templates, path):
    related = group.attributes.get("related_pin")
    if related is None:
        raise LibertyError(f"{path}:{group.line}: timing group has no related_pin")
    tables = {}
    for child in group.groups:
        if child.kind in tables:
            raise LibertyError(f"{path}:{child.line}: {child.kind} given twice in one timing group")
        tables[child.kind] = read_table(child, templates, path)
    return Timing(related, group.attributes.get("timing_sense", ""),
                  group.attributes.get("timing_type", "combinational"), tables, group.line)


def read_pin(group, templates, path):
    direction = group.attributes.get("direction")
    if direction not in ("input", "output", "inout", "internal"):
        raise LibertyError(f"{path}:{group.line}: pin {group.names[0]} has direction {direction!r}")
    timing = []
    for child in group.groups:
        if child.kind == "timing":
            timing.append(read_timing(child, templates, path))
        else:
            check_tables(child, templates, path)
    return Pin(group.names[0], direction, group.attributes.get("function"),
               dict(group.attributes), timing, group.line)


def whole_number(group, key, path):
    text = group.attributes.get(key)
    if text is None:
        raise LibertyError(f"{path}:{group.line}: {group.title} has no {key}")
    if not re.fullmatch(r"\d+", text):
        raise LibertyError(f"{path}:{group.lines[key]}: {key} of {group.title} is not a whole number: {text!r}")
    return int(text)


def read_type(group, path):
    """Bit range of a bus type, as (bit_from, bit_to)."""
    if len(group.names) != 1:
        raise LibertyError(f"{path}:{group.line}: type needs one name")
    for key, wanted in (("base_type", "array"), ("data_type", "bit")):
        if group.attributes.get(key, wanted) != wanted:
            raise LibertyError(f"{path}:{group.lines[key]}: {key} of {group.title} is "
                               f"{group.attributes[key]!r}, not {wanted}")
    bit_from, bit_to = whole_number(group, "bit_from", path), whole_number(group, "bit_to", path)
    if "bit_width" in group.attributes and whole_number(group, "bit_width", path) != abs(bit_from - bit_to) + 1:
        raise LibertyError(f"{path}:{group.lines['bit_width']}: bit_width of {group.title} is "
                           f"{group.attributes['bit_width']}, but bits {bit_from} to {bit_to} are {abs(bit_from - bit_to) + 1}")
    return bit_from, bit_to


def read_bus(group, types, templates, path, cell):
    """The bus and a pin for each bit. Each bit needs a pin group of its own, since ours hold the bit's arcs."""
    where = f"{path}:{group.line}: bus {group.names[0]} of cell {cell}"
    kind = group.attributes.get("bus_type")
    if kind is None:
        raise LibertyError(f"{where} has no bus_type")
    if kind not in types:
        raise LibertyError(f"{where} has bus_type {kind}, which is no type of the library or the cell")
    bus = Bus(group.names[0], group.attributes.get("direction"), *types[kind], group.line)
    inherited = {key: value for key, value in group.attributes.items() if key != "bus_type"}
    pins = {}
    for child in group.groups:
        if child.kind != "pin":
            raise LibertyError(f"{path}:{child.line}: {child.kind} of the whole bus {bus.name} is not read; "
                               f"give it in each bit's pin")
        if len(child.names) != 1:
            raise LibertyError(f"{path}:{child.line}: pin needs one name")
        name = child.names[0]
        if name not in bus.bits:
            raise LibertyError(f"{path}:{child.line}: pin {name} is not a bit of bus {bus.name}, "
                               f"whose bits are {bus.bits[0]} to {bus.bits[-1]}")
        if name in pins:
            raise LibertyError(f"{path}:{child.line}: pin {name} of cell {cell} defined again")
        direction = child.attributes.get("direction", bus.direction)
        if bus.direction is not None and direction != bus.direction:
            raise LibertyError(f"{path}:{child.line}: pin {name} is {direction}, its bus {bus.name} {bus.direction}")
        merged = Group(child.kind, child.names, child.line, inherited | child.attributes,
                       {key: group.lines[key] for key in inherited} | child.lines, child.complex, child.groups, child.end)
        pins[name] = read_pin(merged, templates, path)
    missing = [bit for bit in bus.bits if bit not in pins]
    if missing:
        raise LibertyError(f"{where} has no pin group for {', '.join(missing)}")
    bus.direction = pins[bus.bits[0]].direction
    return bus, pins


# Attributes of a latch or ff group, each a function, and whether it is
# needed. Clocks, enables, clears and presets name inputs; the data and the
# next state may also name the state variables.
STORAGE_FUNCTIONS = {
    "latch": {"enable": True, "data_in": True, "clear": False, "preset": False,
              "enable_also": False, "data_in_also": False},
    "ff": {"clocked_on": True, "next_state": True, "clear": False, "preset": False,
           "clocked_on_also": False},
}
STORAGE_DATA = ("data_in", "data_in_also", "next_state")
CLEAR_PRESET = {"clear_preset_var1": ("L", "H", "N", "T", "X"), "clear_preset_var2": ("L", "H", "N", "T", "X")}


def read_storage(group, path, cell):
    where = f"{path}:{group.line}: {group.kind} group of cell {cell}"
    if len(group.names) != 2:
        raise LibertyError(f"{where} needs two state variables, such as (IQ, IQN), found {len(group.names)}")
    state = tuple(group.names)
    if state[0] == state[1] or not all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in state):
        raise LibertyError(f"{where} has state variables {', '.join(state)}, not two distinct names")
    inner = [child.kind for child in group.groups] + list(group.complex)
    if inner:
        raise LibertyError(f"{where} holds {inner[0]}, which a {group.kind} group does not")
    allowed = STORAGE_FUNCTIONS[group.kind]
    functions = {}
    for key, text in group.attributes.items():
        line = group.lines[key]
        if key in CLEAR_PRESET:
            if text not in CLEAR_PRESET[key]:
                raise LibertyError(f"{path}:{line}: {key} of cell {cell} is {text!r}, not one of "
                                   f"{', '.join(CLEAR_PRESET[key])}")
            continue
        if key not in allowed:
            raise LibertyError(f"{path}:{line}: {key} is no attribute of a {group.kind} group (cell {cell})")
        try:
            functions[key] = Function(text)
        except LibertyError as error:
            raise LibertyError(f"{path}:{line}: {key} of cell {cell}: {error}") from None
    missing = [key for key, needed in allowed.items() if needed and key not in functions]
    if missing:
        raise LibertyError(f"{where} has no {' and no '.join(missing)}")
    return Storage(group.kind, state, functions, group.line, dict(group.lines))


def check_storage(storage, pins, path, cell):
    """Each function of the group names inputs of the cell, or the state where it may."""
    for name in storage.state:
        if name in pins:
            raise LibertyError(f"{path}:{storage.line}: state variable {name} of cell {cell} is also a pin")
    for key, function in storage.functions.items():
        for name in function.pins:
            if name in pins and pins[name].direction == "input":
                continue
            if name in storage.state and key in STORAGE_DATA:
                continue
            kind = (f"a pin of direction {pins[name].direction}" if name in pins
                    else "a state variable" if name in storage.state else "no pin of the cell")
            raise LibertyError(f"{path}:{storage.lines[key]}: {key} of the {storage.kind} group of cell {cell} "
                               f"names {name}, which is {kind}, not an input")


def read_cell(group, templates, path, types=None):
    area = None
    if "area" in group.attributes:
        area = number(group.attributes["area"], path, group.lines["area"], "area")
    types = dict(types or {})
    types.update({child.names[0]: read_type(child, path) for child in group.children("type")})
    pins, pg_pins, buses, leakage = {}, {}, {}, {}
    storage = None
    for child in group.groups:
        if child.kind == "type":
            continue
        if child.kind in STORAGE_FUNCTIONS:
            if storage is not None:
                raise LibertyError(f"{path}:{child.line}: cell {group.names[0]} has a second latch or ff group "
                                   f"(the first at line {storage.line})")
            storage = read_storage(child, path, group.names[0])
            continue
        if child.kind == "leakage_power":
            when = child.attributes.get("when", "")
            if when in leakage:
                raise LibertyError(f"{path}:{child.line}: leakage_power of cell {group.names[0]} "
                                   f"for {when or 'no condition'} given again")
            if "value" not in child.attributes:
                raise LibertyError(f"{path}:{child.line}: leakage_power of cell {group.names[0]} has no value")
            leakage[when] = number(child.attributes["value"], path, child.lines["value"], "leakage_power value")
            continue
        if child.kind not in ("pin", "pg_pin", "bus"):
            check_tables(child, templates, path)
            continue
        if len(child.names) != 1:
            raise LibertyError(f"{path}:{child.line}: {child.kind} needs one name")
        name = child.names[0]
        if child.kind == "bus":
            bus, bits = read_bus(child, types, templates, path, group.names[0])
            added = {name: bus.line} | {bit: pin.line for bit, pin in bits.items()}
        else:
            added = {name: child.line}
        for pin_name, line in added.items():
            if pin_name in pins or pin_name in pg_pins or pin_name in buses:
                raise LibertyError(f"{path}:{line}: pin {pin_name} of cell {group.names[0]} defined again")
        if child.kind == "bus":
            buses[name] = bus
            pins.update(bits)
        elif child.kind == "pin":
            pins[name] = read_pin(child, templates, path)
        else:
            pg_pins[name] = dict(child.attributes)
    if storage is not None:
        check_storage(storage, pins, path, group.names[0])
    return Cell(group.names[0], area, dict(group.attributes), pins, pg_pins, group.line, buses, leakage, storage)


def read_units(group, path):
    time_unit = group.attributes.get("time_unit")
    if time_unit not in TIME_UNITS:
        line = group.lines.get("time_unit", group.line)
        raise LibertyError(f"{path}:{line}: time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS)}")
    load, line = single_complex(group, "capacitive_load_unit", path)
    if load is None or len(load) != 2 or load[1].lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path}:{line}: capacitive_load_unit must be (number, ff or pf), found {load}")
    capacitance = number(load[0], path, line, "capacitive_load_unit") * CAPACITANCE_UNITS[load[1].lower()]
    units = {"time": TIME_UNITS[time_unit], "capacitance": capacitance}
    if "leakage_power_unit" in group.attributes:
        power = group.attributes["leakage_power_unit"]
        if power not in POWER_UNITS:
            raise LibertyError(f"{path}:{group.lines['leakage_power_unit']}: leakage_power_unit {power!r} "
                               f"is not one of {', '.join(POWER_UNITS)}")
        units["leakage"] = POWER_UNITS[power]
    return units


def read(path):
    """The library in path, with its cells by name."""
    path = Path(path)
    top = read_groups(path)
    if top.kind != "library" or len(top.names) != 1:
        raise LibertyError(f"{path}:{top.line}: the file is not one library group")
    units = read_units(top, path)
    templates, types = {}, {}
    for group in top.groups:
        if group.kind in ("lu_table_template", "power_lut_template"):
            if group.names[0] in templates:
                raise LibertyError(f"{path}:{group.line}: template {group.names[0]} defined again")
            templates[group.names[0]] = read_template(group, path)
        elif group.kind == "type":
            if group.names and group.names[0] in types:
                raise LibertyError(f"{path}:{group.line}: type {group.names[0]} defined again")
            types[group.names[0] if group.names else ""] = read_type(group, path)
    cells = {}
    for group in top.children("cell"):
        if len(group.names) != 1:
            raise LibertyError(f"{path}:{group.line}: cell needs one name")
        name = group.names[0]
        if name in cells:
            raise LibertyError(f"{path}:{group.line}: cell {name} defined again "
                               f"(first at line {cells[name].line})")
        cells[name] = read_cell(group, templates, path, types)
    return Library(top.names[0], path, dict(top.attributes), units, templates, cells, types)


# functions

class Function:
    """A Liberty boolean function of pins, such as "INP", "!A" or "(A B)+C'"."""

    OPERATORS = {"|": "|", "+": "|", "&": "&", "*": "&", "^": "^"}

    def __init__(self, text):
        self.text = text
        self.items = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'()|+&*^]|\S", text)
        self.position = 0
        if not self.items:
            raise LibertyError(f"function {text!r} is empty")
        self.tree = self.either()
        if self.position != len(self.items):
            raise LibertyError(f"function {text!r}: cannot read from {self.items[self.position]!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    # Inversion binds first, then XOR, then AND, then OR, as the Liberty format has it.
    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() not in (None, "|", "+", ")"):
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("&", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.inverted()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.inverted())
        return tree

    def inverted(self):
        if self.peek() == "!":
            self.take()
            tree = ("!", self.inverted())
        else:
            tree = self.atom()
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree

    def atom(self):
        item = self.take()
        if item == "(":
            tree = self.either()
            if self.take() != ")":
                raise LibertyError(f"function {self.text!r}: a parenthesis is not closed")
            return tree
        if item in ("0", "1"):
            return ("const", int(item))
        if item is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", item):
            return ("pin", item)
        raise LibertyError(f"function {self.text!r}: unexpected {item or 'end'}")

    @property
    def pins(self):
        found = []

        def walk(tree):
            if tree[0] == "pin":
                if tree[1] not in found:
                    found.append(tree[1])
            elif tree[0] != "const":
                for branch in tree[1:]:
                    walk(branch)
        walk(self.tree)
        return found

    def evaluate(self, values):
        def walk(tree):
            kind = tree[0]
            if kind == "const":
                return tree[1]
            if kind == "pin":
                return int(values[tree[1]])
            if kind == "!":
                return 1 - walk(tree[1])
            a, b = walk(tree[1]), walk(tree[2])
            return {"&": a & b, "|": a | b, "^": a ^ b}[kind]
        return walk(self.tree)

    def verilog(self):
        def walk(tree, top=False):
            kind = tree[0]
            if kind == "const":
                return f"1'b{tree[1]}"
            if kind == "pin":
                return tree[1]
            if kind == "!":
                return f"~{walk(tree[1])}"
            text = f"{walk(tree[1])} {kind} {walk(tree[2])}"
            return text if top else f"({text})"
        return walk(self.tree, top=True)
