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

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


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


def line_start(text, position):
    return text.rfind("\n", 0, position) + 1


def line_end(text, position):
    end = text.find("\n", position)
    return len(text) if end < 0 else end + 1


def groups_at_top(text, path):
    """(kind, name, start, end) of every group directly inside the library group."""
    found, depth, position, pending, current = [], 0, 0, [], None
    while position < len(text):
        match = liberty_reader.TOKEN.match(text, position)
        if not match:
            raise SpliceError(f"{path}: cannot read the text at offset {position}")
        kind, value = match.lastgroup, match.group(match.lastgroup)
        if kind in ("word", "punct", "string"):
            pending.append((kind, value, match.start()))
            if value == "{" and kind == "punct":
                if depth == 1 and len(pending) >= 5 and pending[-5][0] == "word" and pending[-4][1] == "(" \
                        and pending[-2][1] == ")":
                    opened = (pending[-5][1], pending[-3][1].strip('"'), line_start(text, pending[-5][2]))
                else:
                    opened = None
                depth += 1
                if depth == 2:
                    current = opened
                pending = []
            elif value == "}" and kind == "punct":
                depth -= 1
                if depth == 1 and current is not None:
                    group_kind, name, start = current
                    found.append((group_kind, name, start, line_end(text, match.start())))
                    current = None
                pending = []
            elif value == ";":
                pending = []
        position = match.end()
    return found


def tables_of(group):
    """Template names of every table below a parsed group."""
    names = set()
    for child in group.groups:
        if "values" in child.complex:
            names.add(child.names[0] if child.names else "scalar")
        else:
            names |= tables_of(child)
    return names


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
    cells, templates = {}, {}
    for kind, name, start, end in groups_at_top(text, path):
        if kind == "cell":
            cells[name] = (start, end)
        elif kind in TEMPLATE_KINDS:
            templates[name] = (start, end)
    if sorted(cells) != sorted(library.cells):
        raise SpliceError(f"{path}: the cell groups found in the text differ from the cells the reader found")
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

    # Templates that the new group names and the clean header lacks
    added = ""
    for name in sorted(new.used[cell] - set(clean.templates) - {"scalar"}):
        start, end = new.templates[name]
        added += new.text[start:end]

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
    from .characterise import CharacterisationError, read_corners

    parser = argparse.ArgumentParser(prog="python -m bislice.splice")
    parser.add_argument("cell")
    parser.add_argument("--new", type=Path, required=True, help="folder of the libraries that hold the cell alone")
    parser.add_argument("--clean", type=Path, help="folder of the clean libraries (default: the limits' paths)")
    parser.add_argument("--out", type=Path, help="folder to write to (default: over the clean libraries)")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    args = parser.parse_args(argv)
    try:
        corners = []
        for corner in read_corners(args.limits):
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
