import functools
import os
import sys
from pathlib import Path

import klayout.db as db

from .. import devices, layers, rules
from ..canvas import DBU
from ..circuits import CMLCLK_1, CMLCLK_CORE
from ..frame import Frame
from . import cmlbuf

# load_cm lies across the slice above the loads. Its body starts 0.2 um above
# the loads' SalBlock (Sal.d), where its own SalBlock just meets theirs, since
# a gap between the two would have to be 0.42 um wide (Sal.b).
LOAD_CM_BOTTOM = 5.66
# CM run on Metal1 over load_cm's body, and its Metal2 hop over the VDD head,
# which clears the OUTP stub
CM_RUN_Y = 6.44

PAD = rules.VIA_PAD
METAL1_SPACE = 0.18

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"


# Metal4 joins of the two cores' INP, INN and OUTP risers, each at a height
# inside both risers' spans and clear of the Metal3 runs beside the stacks.
# The stacks' Metal3 pads stand upright, since a square lone pad beside the
# INN drop to the right gate would leave less than M3.b.
JOIN_Y = {"INP": 4.9, "INN": 6.1, "OUTP": 4.4}
UPRIGHT_PAD = (PAD, 0.5)


def build(template):
    circuit = CMLCLK_1
    core_width = cmlbuf.floor_plan(template, CMLCLK_CORE)[-1]
    frame = Frame(template, circuit.name, 2 * core_width, circuit.ports)
    canvas = frame.draw()

    # Two cores side by side: the first has the input stubs, the second the output stubs
    first = cmlbuf.draw_core(frame, canvas, template, CMLCLK_CORE, CM_RUN_Y, stubs=("INP", "INN"))
    second = cmlbuf.draw_core(frame, canvas, template, CMLCLK_CORE, CM_RUN_Y, origin=core_width,
                              stubs=("OUTP", "OUTN"))
    for core in (first, second):
        draw_common_mode(canvas, template, core)

    # inputs and OUTP joined on Metal4
    for port, y in JOIN_Y.items():
        ends = []
        for core in (first, second):
            x, low, high = core.risers[port]
            if not low < y < high:
                raise ValueError(f"{circuit.name}: the {port} join at {y} um is off its riser, {low} to {high} um")
            canvas.via("Metal2", x, y, upper_pad=UPRIGHT_PAD)
            canvas.via("Metal3", x, y, lower_pad=UPRIGHT_PAD)
            ends.append(x)
        canvas.wire("Metal4", ends[0], y, ends[1], y)

    # OUTN joined on Metal3 along its track, over the second core's input risers
    (x0, _, y), (x1, _, _) = first.risers["OUTN"], second.risers["OUTN"]
    canvas.wire("Metal3", x0, y, x1, y)
    return canvas


def draw_common_mode(canvas, template, buffer):
    """load_cm of one core and its CM run."""
    circuit = CMLCLK_CORE
    centre = buffer.centre

    # load_cm, CM head on the left and VDD head on the right
    load_cm = circuit.device("load_cm")
    body_left = centre - load_cm.length / 2
    body_right = centre + load_cm.length / 2
    place_kit_rppd(canvas, load_cm, body_right, LOAD_CM_BOTTOM, rotation=90)
    cm_head = body_left - devices.RPPD_HEAD
    vdd_head = body_right + devices.RPPD_HEAD

    # implant and block across the gap to the loads, which is narrower than pSD.b and EXTB.b
    load_top = cmlbuf.LOAD_HEAD_Y + circuit.device("load_p").width / 2
    reach = load_cm.length / 2 + devices.RPPD_EXTENT
    for layer in ("pSD", "EXTBlock"):
        canvas.box(layer, centre - reach, load_top, centre + reach, LOAD_CM_BOTTOM)

    # VDD head up to the rail
    along = devices.RPPD_HEAD_PAD[0]
    canvas.box("Metal1", vdd_head - along / 2, LOAD_CM_BOTTOM, vdd_head + along / 2, template.height)

    # CM run from the outer heads through the CM head, over the VDD head on Metal2
    left_outer, right_outer = buffer.outer_heads
    hop = along / 2 + METAL1_SPACE + PAD / 2
    canvas.wire("Metal1", left_outer, CM_RUN_Y, vdd_head - hop, CM_RUN_Y)
    canvas.wire("Metal1", vdd_head + hop, CM_RUN_Y, right_outer, CM_RUN_Y)
    for x in (vdd_head - hop, vdd_head + hop):
        canvas.via("Metal1", x, CM_RUN_Y)
    canvas.wire("Metal2", vdd_head - hop, CM_RUN_Y, vdd_head + hop, CM_RUN_Y)
    if not left_outer < cm_head < vdd_head - hop:
        raise ValueError(f"{CMLCLK_1.name}: CM head at {cm_head} is off the CM run")


@functools.cache
def _kit_library():
    for folder in (KIT_PYTHON, KIT_PYTHON / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    # importing the kit's PCell package registers its library
    import sg13g2_pycell_lib  # noqa: F401
    return "SG13_dev"


def place_kit_rppd(canvas, device, x, y, rotation=0):
    """Copy the kit's own rppd PCell into the canvas, flat, as Canvas.place does a gdsfactory device.

    ihp-gdsfactory 2.0.1 cannot draw an rppd 1.165 um wide. Its head port would
    be an odd number of nanometres wide, which kfactory refuses, and its
    shapes snap to 2 nm, off the kit's 5 nm grid. So load_cm comes from the
    kit's SG13_dev library, which the architecture (section Code) names for
    devices that ihp-gdsfactory lacks.
    """
    layout = db.Layout()
    layout.dbu = DBU
    holder = layout.create_cell("holder")
    cell = layout.create_cell("rppd", _kit_library(), {"w": f"{device.width}u", "l": f"{device.length}u"})
    if cell is None:
        raise ValueError(f"{device.name}: the kit library has no rppd PCell")
    holder.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    holder.flatten(True)
    trans = db.ICplxTrans(1, rotation, False, round(x / DBU), round(y / DBU))
    drawn = set(layers.DRAWING.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in drawn:
            continue
        target = canvas.index((info.layer, info.datatype))
        for shape in holder.shapes(index).each():
            if not shape.is_text():
                canvas.cell.shapes(target).insert(shape.polygon.transformed(trans))
