"""Our own checks of the routed block, of what signoff does not judge.

The architecture plan, section Block with the macro, lists them: the Metal2
track step equals the template's width grid, every macro signal pin centre
lies on a Metal2 track and on the template's pin track, the global route has
no overflow, and detailed routing reaches every macro pin. Each reads the
block that the flow has just built and fails when its input is missing or
cannot be read.
"""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bislice import template as template_module

DUMP_SCRIPT = Path(__file__).with_name("block_dump.py")
CHECKS = ("track_step", "pins_on_track", "route_overflow", "pin_access")


class BlockCheckError(ValueError):
    pass


@dataclass
class Outcome:
    name: str
    passed: bool
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.name}: {self.text}"


# Database

def dump_database(database, openroad="openroad"):
    database = Path(database)
    if not database.is_file():
        raise BlockCheckError(f"{database}: no such database")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "dump.json"
        try:
            run = subprocess.run(
                [openroad, "-python", "-no_init", "-exit", str(DUMP_SCRIPT), str(database), str(out)],
                capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise BlockCheckError(f"{openroad}: not found") from None
        except subprocess.TimeoutExpired:
            raise BlockCheckError(f"{database}: OpenROAD did not finish reading it in 300 s") from None
        if run.returncode != 0 or not out.is_file():
            tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
            raise BlockCheckError(f"{database}: OpenROAD could not read it (exit {run.returncode})\n{tail}")
        return load_dump(out.read_text(), database)


def load_dump(text, where="dump"):
    try:
        facts = json.loads(text)
    except json.JSONDecodeError as error:
        raise BlockCheckError(f"{where}: not JSON: {error}") from None
    for key in ("dbu_per_micron", "tracks", "macros"):
        if key not in facts:
            raise BlockCheckError(f"{where}: no {key}")
    if not facts["macros"]:
        raise BlockCheckError(f"{where}: the block has no macro")
    return facts


def to_dbu(value_um, dbu):
    scaled = value_um * dbu
    if abs(scaled - round(scaled)) > 1e-6:
        raise BlockCheckError(f"{value_um} um is not a whole number of database units")
    return round(scaled)


def vertical_tracks(facts, layer):
    tracks = facts["tracks"].get(layer)
    if tracks is None:
        raise BlockCheckError(f"the database has no tracks on {layer}")
    patterns = tracks.get("x", [])
    if len(patterns) != 1:
        raise BlockCheckError(f"{layer} has {len(patterns)} patterns of upright tracks, where one is expected")
    origin, count, step = patterns[0]
    if count < 1 or step < 1:
        raise BlockCheckError(f"{layer}: track pattern {patterns[0]} is empty")
    return origin, count, step


# Track step

def check_track_step(facts, template, layer="Metal2"):
    dbu = facts["dbu_per_micron"]
    wanted = to_dbu(template.grid, dbu)
    _, _, step = vertical_tracks(facts, layer)
    passed = step == wanted
    return Outcome("track_step", passed,
                   f"{layer} tracks step {step / dbu:g} um, the width grid is {template.grid:g} um")


# Pins on tracks

def unlisted_pins(facts, lef_pins):
    """Faults for each LEF pin that is not a supply and that the database dump lacks, and the reverse."""
    faults = []
    for macro in facts["macros"]:
        expected = lef_pins.get(macro["master"])
        if expected is None:
            faults.append(f"{macro['name']}: no LEF given for {macro['master']}")
            continue
        found = {pin["name"] for pin in macro["pins"]}
        for name in sorted(set(expected) - found):
            faults.append(f"{macro['name']}/{name} is in the LEF but not in the database dump")
        for name in sorted(found - set(expected)):
            faults.append(f"{macro['name']}/{name} is in the database dump but not a LEF signal pin")
    return faults


def signal_pin_shapes(facts):
    for macro in facts["macros"]:
        for pin in macro["pins"]:
            if not pin["shapes"]:
                yield macro, pin, None
            for shape in pin["shapes"]:
                yield macro, pin, shape


def check_pins_on_track(facts, template, lef_pins, layer="Metal2"):
    dbu = facts["dbu_per_micron"]
    origin, count, step = vertical_tracks(facts, layer)
    pin_layer = template["pin_tracks.layer"]
    pin_offset = to_dbu(template["pin_tracks.offset"], dbu)
    pin_pitch = to_dbu(template["pin_tracks.pitch"], dbu)

    # Twice the centre keeps a pin of odd width in whole units
    faults = []
    checked = 0
    for macro, pin, shape in signal_pin_shapes(facts):
        label = f"{macro['name']}/{pin['name']}"
        if shape is None:
            faults.append(f"{label} has no shape")
            continue
        if shape["layer"] != pin_layer:
            faults.append(f"{label} is on {shape['layer']}, not on {pin_layer}")
            continue
        checked += 1
        x0, _, x1, _ = shape["box"]
        twice = x0 + x1
        index, rest = divmod(twice - 2 * origin, 2 * step)
        if rest or not 0 <= index < count:
            faults.append(f"{label} centre x {twice / 2 / dbu:g} um is off the {layer} tracks "
                          f"({origin / dbu:g} + n * {step / dbu:g} um)")
        m0, _, m1, _ = shape["master_box"]
        if (m0 + m1 - 2 * pin_offset) % (2 * pin_pitch):
            faults.append(f"{label} centre x {(m0 + m1) / 2 / dbu:g} um in {macro['master']} is off the "
                          f"template's pin tracks ({pin_offset / dbu:g} + n * {pin_pitch / dbu:g} um)")
    faults += unlisted_pins(facts, lef_pins)
    if not checked and not faults:
        faults.append("no macro signal pin was found")
    text = f"{checked} pin shapes checked" + ("" if not faults else "; " + "; ".join(faults))
    return Outcome("pins_on_track", not faults, text)


# Global route overflow

OVERFLOW_HEADER = re.compile(r"^Layer\s+Resource\s+Demand\s+Usage \(%\)\s+Max H / Max V / Total Overflow\s*$")
OVERFLOW_ROW = re.compile(r"^(\S+)\s+(\d+)\s+(\d+)\s+([\d.]+)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$")


def overflow_table(text, where="global route log"):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if OVERFLOW_HEADER.match(line.strip())]
    if not starts:
        raise BlockCheckError(f"{where}: no congestion report")

    # The last report is the final one
    rows = {}
    total = None
    for line in lines[starts[-1] + 1:]:
        line = line.strip()
        if not line:
            break
        if set(line) == {"-"}:
            continue
        match = OVERFLOW_ROW.match(line)
        if not match:
            raise BlockCheckError(f"{where}: cannot read the congestion row '{line}'")
        overflow = int(match.group(7))
        if match.group(1) == "Total":
            total = overflow
        else:
            rows[match.group(1)] = overflow
    if total is None or not rows:
        raise BlockCheckError(f"{where}: the congestion report has no layer rows or no total")
    return rows, total


def check_route_overflow(text, where="global route log"):
    rows, total = overflow_table(text, where)
    over = {layer: value for layer, value in rows.items() if value}
    passed = not over and total == 0
    detail = ", ".join(f"{layer} {value}" for layer, value in over.items()) or "no layer"
    return Outcome("route_overflow", passed,
                   f"total overflow {total} over {len(rows)} layers; overflowing: {detail}")


# Pin access

ACCESS_COUNTER = re.compile(r"^#(macro\w+)\s*=\s*(\d+)\s*$")


def access_counters(text, where="detailed route log"):
    counters = {}
    for line in text.splitlines():
        match = ACCESS_COUNTER.match(line.strip())
        if match:
            counters[match.group(1)] = int(match.group(2))
    for name in ("macroNoAp", "macroValidPlanarAp", "macroValidViaAp"):
        if name not in counters:
            raise BlockCheckError(f"{where}: no #{name} in the pin access summary")
    return counters


def touches(a, b):
    width = min(a[2], b[2]) - max(a[0], b[0])
    height = min(a[3], b[3]) - max(a[1], b[1])
    return width >= 0 and height >= 0 and (width > 0 or height > 0)


def check_pin_access(facts, route_text, lef_pins, where="detailed route log"):
    counters = access_counters(route_text, where)
    faults = []
    if counters["macroNoAp"]:
        faults.append(f"the router found no access point on {counters['macroNoAp']} macro pins")
    if not counters["macroValidPlanarAp"] + counters["macroValidViaAp"]:
        faults.append("the router found no valid access point on any macro pin")

    faults += unlisted_pins(facts, lef_pins)
    reached = 0
    for macro in facts["macros"]:
        expected = lef_pins.get(macro["master"], {})
        found = {pin["name"]: pin for pin in macro["pins"]}
        for name in sorted(set(found) & set(expected)):
            pin = found[name]
            contacts = [wire for wire in pin["wires"] for shape in pin["shapes"]
                        if wire["layer"] == shape["layer"] and touches(wire["box"], shape["box"])]
            if contacts:
                reached += 1
            else:
                faults.append(f"{macro['name']}/{name}: no routed wire of {pin['net']} reaches the pin")
    text = (f"{reached} macro pins reached by routing; router: {counters['macroNoAp']} pins without access, "
            f"{counters['macroValidPlanarAp']} planar and {counters['macroValidViaAp']} via access points")
    if faults:
        text += "; " + "; ".join(faults)
    return Outcome("pin_access", not faults, text)


# LEF pins

def lef_signal_pins(text, where="LEF"):
    """{macro: {pin: [(layer, x0, y0, x1, y1) in um]}} for pins that are not supplies."""
    macros = {}
    macro = pin = layer = None
    use = None
    shapes = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "MACRO" and macro is None:
            macro = words[1]
            macros[macro] = {}
        elif keyword == "PIN" and macro is not None and pin is None:
            pin, use, shapes = words[1], "SIGNAL", []
        elif keyword == "USE" and pin is not None:
            use = words[1]
        elif keyword == "LAYER" and pin is not None:
            layer = words[1]
        elif keyword == "RECT" and pin is not None:
            try:
                values = [float(word) for word in words[1:5]]
            except ValueError:
                raise BlockCheckError(f"{where}:{number}: cannot read '{raw.strip()}'") from None
            if len(values) != 4 or layer is None:
                raise BlockCheckError(f"{where}:{number}: cannot read '{raw.strip()}'")
            shapes.append((layer, *values))
        elif keyword == "END" and len(words) > 1 and pin is not None and words[1] == pin:
            if use not in ("POWER", "GROUND"):
                if not shapes:
                    raise BlockCheckError(f"{where}: pin {pin} has no shape")
                macros[macro][pin] = shapes
            pin = layer = None
        elif keyword == "END" and len(words) > 1 and pin is None and words[1] == macro:
            macro = None
    if pin is not None or macro is not None:
        raise BlockCheckError(f"{where}: ends inside {'pin ' + pin if pin else 'macro ' + macro}")
    if not macros:
        raise BlockCheckError(f"{where}: no MACRO")
    return macros


# Command

def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise BlockCheckError(f"{path}: cannot read the {what}: {error.strerror}") from None


def run_checks(facts, template, grt_text, route_text, lef_pins, only=CHECKS):
    outcomes = []
    for name in only:
        try:
            if name == "track_step":
                outcomes.append(check_track_step(facts, template))
            elif name == "pins_on_track":
                outcomes.append(check_pins_on_track(facts, template, lef_pins))
            elif name == "route_overflow":
                outcomes.append(check_route_overflow(grt_text))
            elif name == "pin_access":
                outcomes.append(check_pin_access(facts, route_text, lef_pins))
            else:
                raise BlockCheckError(f"unknown check {name}")
        except BlockCheckError as error:
            outcomes.append(Outcome(name, False, f"cannot be judged: {error}"))
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.block_checks")
    parser.add_argument("--results", required=True, type=Path, help="the flow's results folder")
    parser.add_argument("--logs", type=Path, help="the flow's log folder")
    parser.add_argument("--database", type=Path, help="default: 6_final.odb in the results folder")
    parser.add_argument("--template", type=Path, default=template_module.DEFAULT_PATH)
    parser.add_argument("--lef", type=Path, action="append", required=True, help="a macro's LEF")
    parser.add_argument("--only", action="append", choices=CHECKS)
    parser.add_argument("--report", type=Path, help="where the report goes")
    args = parser.parse_args(argv)
    only = args.only or CHECKS

    try:
        template = template_module.load(args.template)
        lef_pins = {}
        for path in args.lef:
            lef_pins.update(lef_signal_pins(read_text(path, "LEF"), path))
        facts = dump_database(args.database or args.results / "6_final.odb")
        grt_text = route_text = ""
        if "route_overflow" in only or "pin_access" in only:
            if args.logs is None:
                raise BlockCheckError("--logs is needed for the routing checks")
        if "route_overflow" in only:
            grt_text = read_text(args.logs / "5_1_grt.log", "global route log")
        if "pin_access" in only:
            route_text = read_text(args.logs / "5_2_route.log", "detailed route log")
    except (BlockCheckError, template_module.TemplateError) as error:
        print(f"block checks: {error}", file=sys.stderr)
        return 2

    outcomes = run_checks(facts, template, grt_text, route_text, lef_pins, only)
    lines = [outcome.line() for outcome in outcomes]
    failed = [outcome.name for outcome in outcomes if not outcome.passed]
    lines.append(f"BLOCK CHECKS {'FAIL' if failed else 'PASS'}" + (f": {', '.join(failed)}" if failed else ""))
    print("\n".join(lines))
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
