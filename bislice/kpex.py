import argparse
import importlib.metadata
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
MODELS = MOS_MODELS | RESISTOR_MODELS
MOS_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
RESISTOR_PARAMETERS = ("w", "l")

NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)")

# The kit's MOS models add an estimate of the wiring around each device
# unless pre_layout=0. The extracted capacitors stand in for that wiring, so
# every MOS is written with pre_layout=0, as Magic's netlists are; without it
# the buffer ran 14% slower than on Magic's netlist.
MOS_SUFFIX = "pre_layout=0"

# A metal island that touches no device has no DC path, so it gets one
# through 1e15 ohm to ground, as the sign-off extraction does.
FLOATING_RESISTANCE = "1e15"


# Cells that klayout-pex extracts a second time: the buffer, whose Liberty its
# netlist checks, and the converters, whose benches run on both netlists
CELLS = ("bislice_cmlbuf_1", "bislice_cmos2cml_1", "bislice_cml2cmos_1")


class ExtractionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A device by model and size in nanometres, so that 6u / 3 equals 2e-06."""
    model: str
    width: float
    length: float

    @classmethod
    def sized(cls, model, width, length):
        return cls(model.lower(), round(width * 1e9, 3), round(length * 1e9, 3))

    def __str__(self):
        return f"{self.model} w={self.width / 1e3:g}u l={self.length / 1e3:g}u"


@dataclass
class Schematic:
    ports: list
    devices: Counter


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value):
        raise ExtractionError(f"{where}: {text!r} is not finite")
    return value


def cards(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ExtractionError(f"continuation with nothing to continue: {stripped!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def parameters(fields, where):
    values = {}
    for field in fields:
        match = PARAMETER.fullmatch(field)
        if not match:
            raise ExtractionError(f"{where}: {field!r} is not a parameter")
        values[match.group(1).lower()] = match.group(2)
    return values


def subcircuit_body(text, cell, where):
    """Ports and element cards of the one subcircuit named cell."""
    lines = cards(text)
    heads = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    if not heads:
        raise ExtractionError(f"{where}: no subcircuit")
    if len(heads) > 1:
        raise ExtractionError(f"{where}: more than one subcircuit")
    head = heads[0]
    fields = lines[head].split()
    if len(fields) < 2 or fields[1].lower() != cell.lower():
        raise ExtractionError(f"{where}: the subcircuit is not {cell}: {lines[head]!r}")
    ends = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".ends"]
    if len(ends) != 1 or ends[0] < head:
        raise ExtractionError(f"{where}: subcircuit {cell} has no single .ends")
    outside = [line for index, line in enumerate(lines) if index < head or index > ends[0]]
    if outside:
        raise ExtractionError(f"{where}: unexpected line outside the subcircuit: {outside[0]!r}")
    return fields[2:], lines[head + 1:ends[0]]


def expand_fingers(cdl):
    """The CDL with every MOS of ng fingers written as ng devices of one finger each.

    klayout-pex runs the kit's LVS deck with device combining switched off, so
    a schematic device of several fingers never matches the layout's fingers.
    """
    lines = []
    for line in cdl.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Mm":
            lines.append(line)
            continue
        values = parameters(fields[6:], line)
        if "w" not in values:
            raise ExtractionError(f"{fields[0]} has no width: {line!r}")
        fingers = number(values.pop("ng", "1"), line)
        if fingers < 1 or fingers != int(fingers):
            raise ExtractionError(f"{fields[0]} has ng={fingers:g}")
        fingers = int(fingers)
        width = number(values["w"], line) / fingers
        rest = " ".join(f"{name}={value}" for name, value in values.items() if name != "w")
        for finger in range(fingers):
            name = fields[0] if fingers == 1 else f"{fields[0]}_f{finger + 1}"
            lines.append(f"{name} {' '.join(fields[1:6])} w={width * 1e6:g}u {rest}".rstrip())
    return "\n".join(lines) + "\n"


def read_schematic(cdl, cell, where="schematic"):
    """Ports in order and the devices, one per finger, of a CDL subcircuit."""
    ports, body = subcircuit_body(expand_fingers(cdl), cell, where)
    devices = Counter()
    for line in body:
        fields = line.split()
        nodes = {"M": 4, "R": 3}.get(fields[0][0].upper())
        if nodes is None or len(fields) < nodes + 2:
            raise ExtractionError(f"{where}: no device in {line!r}")
        model = fields[nodes + 1]
        values = parameters(fields[nodes + 2:], f"{where}: {fields[0]}")
        if "w" not in values or "l" not in values:
            raise ExtractionError(f"{where}: {fields[0]} has no w or l")
        devices[Device.sized(model, number(values["w"], where), number(values["l"], where))] += 1
    if not ports:
        raise ExtractionError(f"{where}: {cell} has no ports")
    return Schematic(ports, devices)


def node(name, names):
    name = name.replace("\\", "")
    if name in names:
        return names[name]
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        return name
    return "net_" + re.sub(r"[^A-Za-z0-9_]", "", name)


def convert(text, cell, schematic, names=None, where=None):
    """The 2.5D netlist of klayout-pex as a subcircuit the kit's ngspice models take.

    Ports follow the schematic's order. names maps layout nets to schematic
    nets; any other unnamed net gets a plain name.
    """
    names = names or {}
    where = where or f"{cell}: klayout-pex netlist"
    if not text.strip():
        raise ExtractionError(f"{where} is empty")
    ports, body = subcircuit_body(text, cell, where)
    ports = [node(port, names) for port in ports]

    # Ports
    missing = [port for port in schematic.ports if port not in ports]
    if missing:
        raise ExtractionError(f"{where} lacks port {', '.join(missing)}")
    extra = [port for port in ports if port not in schematic.ports]
    if extra:
        raise ExtractionError(f"{where} has a port the schematic lacks: {', '.join(extra)}")

    # Devices and capacitors
    devices, capacitors = [], []
    found = Counter()
    terminals = set()
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            model_index = next((index for index, field in enumerate(fields)
                                if field.lower() in MODELS), None)
            if model_index is None:
                raise ExtractionError(f"{where}: unknown device in {line!r}")
            model = fields[model_index].lower()
            nodes = [node(field, names) for field in fields[1:model_index]]
            values = parameters(fields[model_index + 1:], f"{where}: {fields[0]}")
            if model in MOS_MODELS:
                wanted, count = MOS_PARAMETERS, 4
                spare = {"m": 1, "ng": 1}
            else:
                wanted, count = RESISTOR_PARAMETERS, 3
                # ps only lengthens a resistor of b > 0 bends
                spare = {"m": 1, "b": 0, "ps": None}
            if len(nodes) != count:
                raise ExtractionError(f"{where}: {model} with {len(nodes)} nodes: {line!r}")
            absent = [name for name in wanted if name not in values]
            if absent:
                raise ExtractionError(f"{where}: {fields[0]} lacks {', '.join(absent)}")
            for name, value in values.items():
                if name in wanted:
                    continue
                if name not in spare:
                    raise ExtractionError(f"{where}: {fields[0]} has unexpected parameter {name}")
                if spare[name] is not None and number(value, where) != spare[name]:
                    raise ExtractionError(f"{where}: {fields[0]} has {name}={value}")
            figures = {name: number(values[name], f"{where}: {fields[0]}") for name in wanted}
            if figures["w"] <= 0 or figures["l"] <= 0:
                raise ExtractionError(f"{where}: {fields[0]} has no size")
            found[Device.sized(model, figures["w"], figures["l"])] += 1
            terminals.update(nodes)
            devices.append((nodes, model, figures))
        elif kind == "C":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: capacitor line not understood: {line!r}")
            value = number(fields[3], f"{where}: {fields[0]}")
            first, second = node(fields[1], names), node(fields[2], names)
            if value <= 0 or first == second:
                raise ExtractionError(f"{where}: capacitor not understood: {line!r}")
            capacitors.append((first, second, value))
        else:
            raise ExtractionError(f"{where}: line not understood: {line!r}")

    # Devices against the schematic
    differences = []
    for device in sorted(set(found) | set(schematic.devices), key=str):
        counts = f"(schematic {schematic.devices[device]}, extracted {found[device]})"
        if found[device] < schematic.devices[device]:
            differences.append(f"lacks a device {device} {counts}")
        elif found[device] > schematic.devices[device]:
            differences.append(f"has a device {device} the schematic lacks {counts}")
    if differences:
        raise ExtractionError(f"{where} {'; '.join(differences)}")
    if not capacitors:
        raise ExtractionError(f"{where} has no parasitic capacitor")

    # Netlist
    version = package_version()
    lines = [f"* {cell}, extracted by klayout-pex {version} with its 2.5D engine",
             f".subckt {cell} {' '.join(schematic.ports)}"]
    for index, (nodes, model, figures) in enumerate(devices, 1):
        sizes = " ".join(f"{name}={figures[name]:.6g}" for name in
                         (MOS_PARAMETERS if model in MOS_MODELS else RESISTOR_PARAMETERS))
        suffix = f" {MOS_SUFFIX}" if model in MOS_MODELS else ""
        lines.append(f"X{index} {' '.join(nodes)} {model} {sizes}{suffix}")
    for index, (first, second, value) in enumerate(capacitors, 1):
        lines.append(f"Cpex{index} {first} {second} {value:.6g}")
    nets = {net for first, second, _ in capacitors for net in (first, second)}
    floating = sorted(nets - terminals - set(schematic.ports))
    for index, net in enumerate(floating):
        lines.append(f"Rfloat{index} {net} 0 {FLOATING_RESISTANCE}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def package_version():
    try:
        return importlib.metadata.version("klayout-pex")
    except importlib.metadata.PackageNotFoundError:
        return "(version unknown)"


def lvs_names(lvsdb, cell):
    """Layout net to schematic net, from the LVS that klayout-pex ran; the LVS must match."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise ExtractionError(f"{cell}: klayout-pex LVS report {lvsdb} unreadable: {error}") from error
    xref = lvs.xref()
    if xref is None:
        raise ExtractionError(f"{cell}: klayout-pex LVS report {lvsdb} has no cross-reference")
    pairs = [pair for pair in xref.each_circuit_pair()
             if pair.first() is not None and pair.first().name.lower() == cell.lower()]
    if len(pairs) != 1:
        raise ExtractionError(f"{cell}: klayout-pex LVS has no cross-reference of {cell} in {lvsdb}")
    if pairs[0].status() != db.NetlistCrossReference.Match:
        raise ExtractionError(f"{cell}: klayout-pex LVS does not match the schematic; see {lvsdb}")
    names = {}
    for net in xref.each_net_pair(pairs[0]):
        if net.first() is not None and net.second() is not None:
            names[net.first().expanded_name()] = net.second().expanded_name()
    return names


def extract(cell, gds, cdl, folder, netlist):
    """Run klayout-pex's 2.5D engine on one cell and write the converted netlist."""
    if importlib.util.find_spec("klayout_pex") is None:
        raise ExtractionError(f"{cell}: klayout-pex is not installed in {sys.executable}")
    gds, cdl, folder, netlist = Path(gds), Path(cdl), Path(folder), Path(netlist)
    if not gds.is_file():
        raise ExtractionError(f"{cell}: no layout at {gds}; run `make cells`")
    if not cdl.is_file():
        raise ExtractionError(f"{cell}: no schematic at {cdl}")
    schematic = read_schematic(cdl.read_text(), cell, f"{cell}: {cdl}")

    # Run folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if netlist.exists():
        netlist.unlink()
    fingers = folder / f"{cell}_fingers.cdl"
    fingers.write_text(expand_fingers(cdl.read_text()))
    raw = folder / f"{cell}_kpex.spice"

    # klayout-pex
    # --threads sets OpenMP's threads only. The thread count of the LVS run
    # inside is fixed by klayout-pex, and on a slice it keeps to one core.
    command = [sys.executable, "-m", "klayout_pex", "extract", "--pdk", "ihp-sg13g2", "--2.5D",
               "--mode", "CC", "--threads", "1", "--cache-lvs", "False",
               "--gds", str(gds.resolve()), "--schematic", str(fingers.resolve()), "--cell", cell,
               "--out-dir", str(folder.resolve()), "--out-netlist", str(raw.resolve())]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / "kpex.out"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"{cell}: klayout-pex exited {result.returncode}; see {log}")
    if not raw.is_file():
        raise ExtractionError(f"{cell}: klayout-pex wrote no netlist; see {log}")

    # Names from the LVS
    reports = list(folder.glob(f"*/{cell}.lvsdb.gz"))
    if len(reports) != 1:
        raise ExtractionError(f"{cell}: klayout-pex left {len(reports)} LVS reports in {folder}")
    names = lvs_names(reports[0], cell)

    text = convert(raw.read_text(), cell, schematic, names, f"{cell}: klayout-pex netlist {raw}")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    return netlist


def extract_cell(cell, build=ROOT / "build"):
    build = Path(build)
    return extract(cell, build / "gds" / f"{cell}.gds", ROOT / "cells" / cell / f"{cell}.cdl",
                   build / "kpex" / cell, build / "kpex" / f"{cell}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.kpex")
    parser.add_argument("cells", nargs="*", help=f"default: {' '.join(CELLS)}")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    for cell in args.cells or CELLS:
        start = time.monotonic()
        try:
            netlist = extract_cell(cell, args.build)
        except ExtractionError as error:
            print(f"kpex: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: wrote {netlist} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
