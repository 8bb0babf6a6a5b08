"""One cell's group from a library characterised alone, put in place of the same cell in a copy of the clean library.

The planted characteriser faults use it, so that a fault characterises only
the cell whose arcs it must fail and the library still holds every cell.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty_reader
from .characterise import CharacterisationError, read_corners
from .library import select

ROOT = Path(__file__).resolve().parent.parent
# Library-level groups that a cell's group names: table templates and bus types
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template", "type")


class SpliceError(RuntimeError):
    pass


@dataclass
class Layout:
    """Where the library's own groups lie in its text, as (start, end) offsets of whole lines."""

    path: Path
    text: str
    name: str
    cells: dict
    templates: dict
    used: dict


def tables_of(group):
    """Template names of every table below a parsed group, and the types of its buses."""
    names = set()
    for child in group.groups:
        if "values" in child.complex:
            names.add(child.names[0] if child.names else "scalar")
        else:
            names |= tables_of(child)
        if child.kind == "bus" and "bus_type" in child.attributes:
            names.add(child.attributes["bus_type"])
    return names


def span(lines, offsets, group, path):
    """Offsets of the whole lines from the group's opening to its closing brace.

    The group must open its first line and its brace must close its last, as
    our characteriser writes them, so no other statement moves with it.
    """
    opening, closing = lines[group.line - 1].strip(), lines[group.end - 1].strip()
    if not opening.startswith(group.kind) or closing not in ("}", "};"):
        raise SpliceError(f"{path}:{group.line}: {group.title} does not stand on lines of its own")
    # The last offset stands one past a file that ends without a newline
    return offsets[group.line - 1], min(offsets[group.end], offsets[-1] - 1)


def layout(path):
    path = Path(path)
    if not path.is_file():
        raise SpliceError(f"{path}: no such Liberty file")
    try:
        library = liberty_reader.read(path)
        top = liberty_reader.read_groups(path)
    except liberty_reader.LibertyError as error:
        raise SpliceError(f"cannot read the library: {error}") from None
    text = path.read_text()

    # Lines as the reader counts them, by newline alone
    lines = text.split("\n")
    offsets = [0]
    for line in lines:
        offsets.append(offsets[-1] + len(line) + 1)
    cells = {group.names[0]: span(lines, offsets, group, path) for group in top.children("cell")}
    templates = {group.names[0]: span(lines, offsets, group, path)
                 for group in top.groups if group.kind in TEMPLATE_KINDS}
    used = {group.names[0]: tables_of(group) for group in top.children("cell")}
    return Layout(path, text, library.name, cells, templates, used)


def spliced_text(clean_path, new_path, cell):
    """The clean library's text with the cell's group taken from the new library."""
    clean, new = layout(clean_path), layout(new_path)
    if clean.name != new.name:
        raise SpliceError(f"{new.path} is library {new.name}, not {clean.name} of {clean.path}")
    missing = [path for path, found in ((clean.path, clean), (new.path, new)) if cell not in found.cells]
    if missing:
        raise SpliceError(f"cell {cell} is not in {' nor in '.join(str(path) for path in missing)}")

    # Templates and types that the new group names and the clean header lacks.
    # A type of the same name must be the same type, or the other cells' buses would change.
    added = ""
    for name in sorted(new.used[cell] - {"scalar"}):
        if name not in new.templates:
            # a type that the cell's group defines itself travels with it
            continue
        start, end = new.templates[name]
        if name not in clean.templates:
            added += new.text[start:end]
        elif new.text[start:end].lstrip().startswith("type") and \
                new.text[start:end] != clean.text[slice(*clean.templates[name])]:
            raise SpliceError(f"type {name} of {new.path} differs from that of {clean.path}")

    start, end = clean.cells[cell]
    first = min(begin for begin, _ in clean.cells.values())
    group = new.text[slice(*new.cells[cell])]
    note = f"/* {cell} spliced in by bislice.splice from {display(new.path)} */\n"
    opening = clean.text.index(f"library ({clean.name})")
    return (clean.text[:opening] + note + clean.text[opening:first] + added + clean.text[first:start]
            + group + clean.text[end:])


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def splice(cell, corners):
    """Splice the cell at every corner, given as (clean, new, out) paths.

    Every corner is spliced and read back before any file is renamed into
    place, so a failure at one corner leaves all files as they were.
    """
    staged = [(Path(out), spliced_text(clean, new, cell)) for clean, new, out in corners]
    written = []
    try:
        for final, text in staged:
            final.parent.mkdir(parents=True, exist_ok=True)
            temporary = final.with_suffix(".lib.partial")
            temporary.write_text(text)
            written.append((temporary, final))
            check_spliced(temporary, cell)
    except SpliceError:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, final in written:
        os.replace(temporary, final)
    return [final for _, final in written]


def check_spliced(path, cell):
    try:
        liberty_reader.read(path)
    except liberty_reader.LibertyError as error:
        raise SpliceError(f"the spliced library of {cell} does not read back: {error}") from None


def main(argv=None):

    parser = argparse.ArgumentParser(prog="python -m bislice.splice")
    parser.add_argument("cell")
    parser.add_argument("--new", type=Path, required=True, help="folder of the libraries that hold the cell alone")
    parser.add_argument("--clean", type=Path, help="folder of the clean libraries (default: the limits' paths)")
    parser.add_argument("--out", type=Path, help="folder to write to (default: over the clean libraries)")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--corners", nargs="+", help="corners to splice; the others keep the clean cell")
    args = parser.parse_args(argv)
    try:
        corners = []
        for corner in select(read_corners(args.limits), args.corners):
            clean = args.clean / corner.lib.name if args.clean else corner.lib
            corners.append((clean, args.new / corner.lib.name, (args.out / corner.lib.name) if args.out else clean))
        written = splice(args.cell, corners)
    except (SpliceError, CharacterisationError) as error:
        print(f"splice: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"spliced {args.cell} into {display(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
