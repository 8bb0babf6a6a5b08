import argparse
import importlib
import sys
from pathlib import Path

from . import schematic, template as template_module
from .circuits import CIRCUITS

# cell: module under bislice.cells whose build(template) draws it
GENERATORS = {
    "bislice_cmlbuf_1": "cmlbuf",
    "bislice_bias": "bias",
    "bislice_cmos2cml_1": "cmos2cml",
    "bislice_cml2cmos_1": "cml2cmos",
    "bislice_tap": "tap",
    "bislice_fill": "fill",
    "bislice_lane3": "lane3",
    "bislice_cmlclk_1": "cmlclk",
    "bislice_cmllatch_1": "cmllatch",
    "bislice_cmldiv2_1": "cmldiv2",
}


def generator(name):
    if name not in GENERATORS:
        raise SystemExit(f"no generator for cell {name}")
    return importlib.import_module(f"bislice.cells.{GENERATORS[name]}").build


def build_cell(name, out, template):
    """Draws the cell and writes its views, or raises before writing any of them."""
    from . import lef
    canvas = generator(name)(template)
    abstract = lef.text(canvas, CIRCUITS[name], template)
    canvas.write(out / "gds" / f"{name}.gds")
    schematic.write(CIRCUITS[name], out / "cdl" / f"{name}.cdl")
    lef.write_text(CIRCUITS[name], abstract, out / "lef" / f"{name}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.build")
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--template", type=Path, default=template_module.DEFAULT_PATH)
    args = parser.parse_args(argv)
    from .tiler import TilerError
    try:
        template = template_module.load(args.template)
        for name in args.cells:
            build_cell(name, args.out, template)
            print(f"built {name}")
    except (template_module.TemplateError, TilerError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
