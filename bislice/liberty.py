"""Liberty text of the characterised cells, in ns, fF, V, nW and fJ."""

import re
from dataclasses import dataclass, field

# Thresholds in percent of each pin's own swing (see bislice.characterise)
THRESHOLDS = {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80}

BIT = re.compile(r"(\w+)\[(\d+)\]")


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: list

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError(f"a table of {len(self.slews)} x {len(self.loads)} points holds other values")


@dataclass(frozen=True)
class Arc:
    related: str
    sense: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table
    timing_type: str = "combinational"


@dataclass(frozen=True)
class Constraint:
    """A set-up or hold check on an input: rows over its own slew, columns over the clock's."""
    related: str
    timing_type: str
    rise: Table
    fall: Table


@dataclass(frozen=True)
class Storage:
    """A latch or ff group: its kind, its two state variables and its attributes in order."""
    kind: str
    state: tuple
    attributes: tuple


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None
    max_capacitance: float = None
    arcs: tuple = ()
    clock: bool = False
    constraints: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: list
    leakage: dict = field(default_factory=dict)
    storage: Storage = None


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def template_name(table, kind="delay"):
    return f"{kind}_{len(table.slews)}x{len(table.loads)}"


def _table(kind, table, indent):
    pad = " " * indent
    rows = (",\n" + pad + "         ").join(index(row) for row in table.values)
    family = "energy" if kind.endswith("power") else "constraint" if kind.endswith("constraint") else "delay"
    return [f"{pad}{kind} ({template_name(table, family)}) {{",
            f"{pad}  index_1 ({index(table.slews)});",
            f"{pad}  index_2 ({index(table.loads)});",
            f"{pad}  values ({rows});",
            f"{pad}}}"]


def _pin(pin, indent=4):
    pad = " " * indent
    lines = [f"pin ({pin.name}) {{", f"  direction : {pin.direction};"]
    if pin.name not in ("VBN", "VBNL"):
        lines += ["  related_power_pin : VDD;", "  related_ground_pin : VSS;"]
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        if getattr(pin, key) is not None:
            lines.append(f"  {key} : {number(getattr(pin, key))};")
    if pin.clock:
        lines.append("  clock : true;")
    if pin.function:
        lines.append(f'  function : "{pin.function}";')
    for check in pin.constraints:
        lines += ["  timing () {", f'    related_pin : "{check.related}";', f"    timing_type : {check.timing_type};"]
        lines += _table("rise_constraint", check.rise, 4) + _table("fall_constraint", check.fall, 4)
        lines.append("  }")
    for arc in pin.arcs:
        lines += ["  timing () {", f'    related_pin : "{arc.related}";', f"    timing_sense : {arc.sense};",
                  f"    timing_type : {arc.timing_type};"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(kind, getattr(arc, kind), 4)
        lines += ["  }", "  internal_power () {", f'    related_pin : "{arc.related}";']
        lines += _table("rise_power", arc.rise_power, 4) + _table("fall_power", arc.fall_power, 4)
        lines.append("  }")
    lines.append("}")
    return [pad + line for line in lines]


@dataclass(frozen=True)
class Bus:
    name: str
    direction: str
    pins: tuple

    @property
    def high(self):
        return max(int(BIT.fullmatch(pin.name)[2]) for pin in self.pins)

    @property
    def low(self):
        return min(int(BIT.fullmatch(pin.name)[2]) for pin in self.pins)

    @property
    def type_name(self):
        return f"bus_{self.high}_{self.low}"


def signals(cell):
    """The cell's pins in order, with the bits of each bus gathered where its first bit stands."""
    items, buses = [], {}
    for pin in cell.pins:
        match = BIT.fullmatch(pin.name)
        if not match:
            items.append(pin)
        elif match[1] in buses:
            buses[match[1]].append(pin)
        else:
            buses[match[1]] = [pin]
            items.append(match[1])
    found = []
    for item in items:
        if not isinstance(item, str):
            found.append(item)
            continue
        pins = buses[item]
        bus = Bus(item, pins[0].direction, tuple(pins))
        indices = sorted(int(BIT.fullmatch(pin.name)[2]) for pin in pins)
        if indices != list(range(bus.low, bus.high + 1)):
            raise ValueError(f"cell {cell.name}: the bits of {item} are {indices}, not one unbroken range")
        if any(pin.direction != bus.direction for pin in pins):
            raise ValueError(f"cell {cell.name}: the bits of {item} differ in direction")
        if any(not isinstance(other, str) and other.name == item for other in items):
            raise ValueError(f"cell {cell.name}: {item} is both a pin and a bus")
        found.append(bus)
    return found


def _bus(bus):
    lines = [f"    bus ({bus.name}) {{", f"      bus_type : {bus.type_name};", f"      direction : {bus.direction};"]
    for pin in bus.pins:
        lines += _pin(pin, 6)
    return lines + ["    }"]


def bus_types(cells):
    return {bus.type_name: bus for cell in cells for bus in signals(cell) if isinstance(bus, Bus)}


def _type(bus):
    return [f"  type ({bus.type_name}) {{", "    base_type : array;", "    data_type : bit;",
            f"    bit_width : {bus.high - bus.low + 1};", f"    bit_from : {bus.high};", f"    bit_to : {bus.low};",
            "    downto : true;", "  }"]


def templates(cells):
    """One template for each table shape. Every table states its own indices, so the template's are only defaults."""
    shapes = {}
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                shapes.setdefault((len(arc.cell_rise.slews), len(arc.cell_rise.loads)), arc.cell_rise)
    return shapes


def constraint_templates(cells):
    shapes = {}
    for cell in cells:
        for pin in cell.pins:
            for check in pin.constraints:
                shapes.setdefault((len(check.rise.slews), len(check.rise.loads)), check.rise)
    return shapes


def _storage(storage):
    lines = [f"    {storage.kind} ({', '.join(storage.state)}) {{"]
    lines += [f'      {key} : "{value}";' for key, value in storage.attributes]
    return lines + ["    }"]


def render(name, vdd, temp, cells, generator, sources, corner):
    lines = [f"/* Generated by {generator} from ngspice runs at corner {corner}",
             f"   on {', '.join(sources)}.",
             "   Thresholds are shares of each pin's own swing: an input's between its",
             "   CML levels or, for a CMOS input, the rails, an output's between its",
             "   settled levels before and after the edge. Internal energy is what the",
             "   supplies deliver beyond the static current, shared between the outputs",
             "   that switch, less half of C VDD^2 of the output's load. A CML output's",
             "   is negative by design: it cancels the switching power that a power",
             "   tool adds for each output edge, so a tool must not clamp it to zero. */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  technology (cmos);",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;",
             f"  nom_voltage : {number(vdd)};",
             f"  nom_temperature : {number(temp)};",
             f"  operating_conditions ({corner}) {{",
             "    process : 1;",
             f"    voltage : {number(vdd)};",
             f"    temperature : {number(temp)};",
             "  }",
             f"  default_operating_conditions : {corner};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLDS['input']};",
                  f"  output_threshold_pct_{edge} : {THRESHOLDS['output']};",
                  f"  slew_lower_threshold_pct_{edge} : {THRESHOLDS['slew_lower']};",
                  f"  slew_upper_threshold_pct_{edge} : {THRESHOLDS['slew_upper']};"]
    lines += ["  slew_derate_from_library : 1;",
              f"  voltage_map (VDD, {number(vdd)});",
              "  voltage_map (VSS, 0);"]
    for _, table in sorted(templates(cells).items()):
        # OpenSTA's report_power stops on a power table over input_net_transition,
        # so the power template names the same axis input_transition_time.
        for group, power in (("lu_table_template", False), ("power_lut_template", True)):
            lines += [f"  {group} ({template_name(table, 'energy' if power else 'delay')}) {{",
                      f"    variable_1 : {'input_transition_time' if power else 'input_net_transition'};",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({index(table.slews)});",
                      f"    index_2 ({index(table.loads)});",
                      "  }"]
    for _, table in sorted(constraint_templates(cells).items()):
        lines += [f"  lu_table_template ({template_name(table, 'constraint')}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f"    index_1 ({index(table.slews)});",
                  f"    index_2 ({index(table.loads)});",
                  "  }"]
    # Bus bits are written in bus groups of a declared type, since OpenSTA
    # reads a plain pin named D[0] as a pin of that literal name, which no
    # Verilog bus connects to, and Yosys stops on it.
    for _, bus in sorted(bus_types(cells).items()):
        lines += _type(bus)
    for cell in cells:
        lines += [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
        if cell.leakage:
            mean = sum(cell.leakage.values()) / len(cell.leakage)
            lines.append(f"    cell_leakage_power : {number(mean)};")
            for when, value in cell.leakage.items():
                lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(value)};", "    }"]
        lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
                  "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
        if cell.storage:
            lines += _storage(cell.storage)
        for item in signals(cell):
            lines += _bus(item) if isinstance(item, Bus) else _pin(item)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"
