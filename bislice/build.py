import argparse
import sys
from pathlib import Path

from . import schematic, template as template_module
from .circuits import CIRCUITS
from .cells import bias, cmlbuf

GENERATORS = {"bislice_cmlbuf_1": cmlbuf.build, "bislice_bias": bias.build}


def build_cell(name, out, template):
    if name not in GENERATORS:
        raise SystemExit(f"no generator for cell {name}")
    from . import lef
    canvas = GENERATORS[name](template)
    canvas.write(out / "gds" / f"{name}.gds")
    schematic.write(CIRCUITS[name], out / "cdl" / f"{name}.cdl")
    lef.write(canvas, CIRCUITS[name], template, out / "lef" / f"{name}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.build")
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--template", type=Path, default=template_module.DEFAULT_PATH)
    args = parser.parse_args(argv)
    template = template_module.load(args.template)
    for name in args.cells:
        build_cell(name, args.out, template)
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
