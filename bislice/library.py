"""The library's Liberty files at every corner, from the combinational and the sequential characterisers."""

import argparse
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import characterise, liberty, sequential
from .characterise import CharacterisationError

ROOT = characterise.ROOT


def simulator_seconds():
    """CPU time of the finished ngspice runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_setup(config, name, extracted, lef):
    if name in sequential.CELLS:
        return sequential.read_setup(config, name, extracted, lef)
    return characterise.read_setup(config, name, extracted, lef)


def characterise_cell(setup, corner, runs, jobs):
    """The cell's Liberty group at one corner, and a line that says what it took."""
    if isinstance(setup, sequential.Setup):
        cell, count = sequential.characterise_cell(setup, corner, runs, jobs)
        return cell, f"{count} runs and bisections"
    slews, loads, found = characterise.characterise_corner(setup, corner, runs, jobs)
    return characterise.liberty_cell(setup, corner, slews, loads, found), f"{len(slews)} x {len(loads)} points, {len(found)} runs"


def select(corners, names):
    """The corners named, in the limits' order; every corner when names is None."""
    if names is None:
        return corners
    unknown = sorted(set(names) - {corner.name for corner in corners})
    if unknown:
        raise CharacterisationError(f"no corner {', '.join(unknown)} in the limits, which have "
                                    f"{', '.join(corner.name for corner in corners)}")
    return [corner for corner in corners if corner.name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.library")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "bislice.toml")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "characterise")
    parser.add_argument("--lib-out", type=Path, help="folder for the Liberty files, instead of the limits' paths")
    parser.add_argument("--corners", nargs="+", help="corners to characterise, instead of every corner of the limits")
    parser.add_argument("--physical", nargs="*", default=[],
                        help="cells without signal pins, such as tap and fill, written with their area alone")
    args = parser.parse_args(argv)

    try:
        corners = select(characterise.read_corners(args.limits), args.corners)
        if args.lib_out:
            corners = [replace(corner, lib=args.lib_out / corner.lib.name) for corner in corners]
        setups = [read_setup(args.config, name, args.extracted, args.lef) for name in args.cells]
        jobs = characterise.workers()
        cells_by_corner = {}
        for corner in corners:
            cells_by_corner[corner.name] = []
            for setup in setups:
                started, spent = time.monotonic(), simulator_seconds()
                cell, what = characterise_cell(setup, corner, args.runs, jobs)
                cells_by_corner[corner.name].append(cell)
                print(f"characterised {setup.spec.name} at {corner.name}: {what} on {jobs} threads in "
                      f"{time.monotonic() - started:.0f} s, {simulator_seconds() - spent:.0f} s of ngspice CPU")

            # Tap and fill hold no device, so they have no leakage to state
            for name in args.physical:
                cells_by_corner[corner.name].append(liberty.Cell(name, characterise.lef_area(args.lef, name), []))
        sources = sorted({str(path.resolve().relative_to(ROOT)) if path.resolve().is_relative_to(ROOT) else str(path)
                          for setup in setups for path in setup.netlists})
        characterise.write_libraries(cells_by_corner, corners, sources)
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        print(f"wrote {corner.lib}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
