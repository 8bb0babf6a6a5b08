from dataclasses import dataclass

from .. import devices, rules
from ..canvas import Canvas, Placed
from ..circuits import CMLBUF_1
from ..frame import Frame

# floor plan, um
EDGE_GAP = 0.24
DEVICE_GAP = 0.21
PAIR_GAP = 0.28
TAIL_BOTTOM = 1.03
PAIR_BOTTOM = 0.87
EDGE_MARGIN = 0.05

# routing, um
TAIL_NET_Y = 0.645
DRAIN_VIA_Y = 3.6
GATE_BAR = 0.30
INP_RISER_X = 0.3
INN_RISER_X = 0.9
INN_RUN_Y = 5.46
LOAD_HEAD_Y = 5.01
OUTN_DROP_INSET = 0.4

PAD = rules.VIA_PAD
COLUMN = devices.COLUMN_WIDTH
# Lone pads beside a column or a riser stretch along the free axis to meet
# the area rule (0.09 um2 on Metal1, 0.144 um2 above) without crowding it.
GATE_PAD = rules.GATE_VIA_PAD
NARROW_PAD = (PAD, 0.5)


def extent(device):
    return devices.column_x(device)[-1] + devices.COLUMN_INSET


@dataclass(frozen=True)
class Buffer:
    """A drawn buffer and the places that a cell built on it connects to, in the cell's x."""
    frame: Frame
    canvas: Canvas
    centre: float
    outer_heads: tuple
    risers: dict


PORTS = ("INP", "INN", "OUTP", "OUTN")


def build(template):
    return draw(template, CMLBUF_1, template.height).canvas


def floor_plan(template, circuit):
    """x of the pair devices, the centre and the tails, and the width of one buffer."""
    tails = [circuit.device("tail_a"), circuit.device("tail_b")]
    pair_p = circuit.device("pair_p")
    pair_n = circuit.device("pair_n")
    left_x = EDGE_GAP + extent(tails[0]) + DEVICE_GAP
    centre = left_x + extent(pair_p) + PAIR_GAP / 2
    right_x = centre + PAIR_GAP / 2
    tail_x = [EDGE_GAP, right_x + extent(pair_n) + DEVICE_GAP]
    load_extent = circuit.device("load_p").length + 2 * devices.RPPD_EXTENT
    width = template.snap_width(max(centre + load_extent, tail_x[1] + extent(tails[1])) + EDGE_MARGIN)
    return left_x, centre, right_x, tail_x, width


def draw(template, circuit, outer_head_top):
    """Pair, tail and loads of `circuit` on the buffer's floor plan.

    The loads' outer heads run up on Metal1 to outer_head_top, which is the
    VDD rail in the buffer itself.
    """
    width = floor_plan(template, circuit)[-1]
    frame = Frame(template, circuit.name, width, circuit.ports)
    return draw_core(frame, frame.draw(), template, circuit, outer_head_top)


def draw_core(frame, cell_canvas, template, circuit, outer_head_top, origin=0.0, stubs=PORTS):
    """One buffer drawn from origin in a cell of one or more, with stubs only for the ports in stubs.

    A port without its stub is left at its Metal2 riser, whose x and span
    the returned risers give in the cell's x, for the cell to join.
    """
    canvas = Placed(cell_canvas, origin)
    tails = [circuit.device("tail_a"), circuit.device("tail_b")]
    pair_p = circuit.device("pair_p")
    pair_n = circuit.device("pair_n")
    left_x, centre, right_x, tail_x, width = floor_plan(template, circuit)

    def stub(port, side, x):
        if port in stubs:
            frame.stub(port, side, x + origin)
        return template.signal_y(port)

    # devices
    for device, x in zip(tails, tail_x):
        canvas.place(devices.nmos(device), x, TAIL_BOTTOM)
    canvas.place(devices.nmos(pair_p), left_x, PAIR_BOTTOM)
    canvas.place(devices.nmos(pair_n), right_x, PAIR_BOTTOM)
    left_columns = [left_x + x for x in devices.column_x(pair_p)]
    right_columns = [right_x + x for x in devices.column_x(pair_n)]
    pair_top = PAIR_BOTTOM + pair_p.width / pair_p.fingers

    # tail sources to the VSS rail, tail gates to VBN
    vbn_y = template.bias_y("VBN")
    tail_drains = []
    for device, x in zip(tails, tail_x):
        columns = [x + c for c in devices.column_x(device)]
        top = TAIL_BOTTOM + device.width / device.fingers
        for source in columns[0::2]:
            canvas.box("Metal1", source - COLUMN / 2, 0, source + COLUMN / 2, TAIL_BOTTOM)
        tail_drains += columns[1::2]
        fingers = devices.finger_x(device)
        canvas.box("GatPoly", x + fingers[0][0], top + rules.GATE_ENDCAP,
                   x + fingers[-1][1], top + rules.GATE_ENDCAP + GATE_BAR)
        gate_x = columns[len(columns) // 2]
        canvas.contact(gate_x, vbn_y)
        canvas.stack("Metal1", template["bias_tracks.layer"], gate_x, vbn_y, first_pad=GATE_PAD)

    # tail node: tail drains and pair sources on Metal2
    bottom = TAIL_NET_Y - PAD / 2
    tail_node = []
    for columns, device_bottom in ((tail_drains, TAIL_BOTTOM),
                                   (left_columns[0::2] + right_columns[0::2], PAIR_BOTTOM)):
        for x in columns:
            canvas.box("Metal1", x - COLUMN / 2, bottom, x + COLUMN / 2, device_bottom + 0.01)
            canvas.via("Metal1", x, TAIL_NET_Y)
            tail_node.append(x)
    canvas.wire("Metal2", min(tail_node), TAIL_NET_Y, max(tail_node), TAIL_NET_Y)

    # pair gates
    gate_y = pair_top + rules.GATE_ENDCAP + GATE_BAR / 2
    for columns, device, contact_x in ((left_columns, pair_p, left_columns[0]),
                                       (right_columns, pair_n, right_columns[-1])):
        device_x = columns[0] - devices.COLUMN_INSET
        first, last = devices.finger_x(device)[0][0], devices.finger_x(device)[-1][1]
        low = min(device_x + first, contact_x - 0.15)
        high = max(device_x + last, contact_x + 0.15)
        canvas.box("GatPoly", low, gate_y - GATE_BAR / 2, high, gate_y + GATE_BAR / 2)
        canvas.contact(contact_x, gate_y)
        canvas.via("Metal1", contact_x, gate_y, lower_pad=GATE_PAD)

    # INP: stub, riser, run to the left gate
    inp_y = stub("INP", "left", INP_RISER_X)
    canvas.wire("Metal2", INP_RISER_X, inp_y, INP_RISER_X, gate_y)
    canvas.wire("Metal2", INP_RISER_X, gate_y, left_columns[0], gate_y)

    # INN: stub, riser, Metal3 run over the left half, drop to the right gate
    inn_y = stub("INN", "left", INN_RISER_X)
    canvas.wire("Metal2", INN_RISER_X, inn_y, INN_RISER_X, INN_RUN_Y)
    canvas.via("Metal2", INN_RISER_X, INN_RUN_Y)
    canvas.wire("Metal3", INN_RISER_X, INN_RUN_Y, right_columns[-1], INN_RUN_Y)
    canvas.wire("Metal3", right_columns[-1], INN_RUN_Y, right_columns[-1], gate_y)
    canvas.via("Metal2", right_columns[-1], gate_y, lower_pad=NARROW_PAD)

    # loads, inner heads to the drains and outer heads up to VDD
    load = circuit.device("load_n")
    reach = load.length + devices.RPPD_EXTENT
    canvas.place(devices.rppd(load), centre - reach, LOAD_HEAD_Y + load.width / 2, rotation=270)
    canvas.place(devices.rppd(circuit.device("load_p")), centre + reach,
                 LOAD_HEAD_Y - load.width / 2, rotation=90)
    inner_head = devices.RPPD_EXTENT - devices.RPPD_HEAD
    along, across = devices.RPPD_HEAD_PAD
    outer_heads = (centre - reach - devices.RPPD_HEAD, centre + reach + devices.RPPD_HEAD)
    for x in outer_heads:
        canvas.box("Metal1", x - along / 2, LOAD_HEAD_Y - across / 2, x + along / 2, outer_head_top)

    # drains to the loads and outputs
    drain_n = left_columns[1]
    drain_p = right_columns[1]
    for x in (drain_n, drain_p):
        canvas.via("Metal1", x, DRAIN_VIA_Y)
    outn_y = template.signal_y("OUTN")
    outp_y = template.signal_y("OUTP")
    canvas.wire("Metal2", drain_n, DRAIN_VIA_Y, drain_n, outn_y)
    canvas.wire("Metal2", drain_n, LOAD_HEAD_Y, centre - inner_head, LOAD_HEAD_Y)
    canvas.via("Metal1", centre - inner_head, LOAD_HEAD_Y)
    canvas.wire("Metal2", drain_p, DRAIN_VIA_Y, drain_p, outp_y)
    canvas.wire("Metal2", drain_p, LOAD_HEAD_Y, centre + inner_head, LOAD_HEAD_Y)
    canvas.via("Metal1", centre + inner_head, LOAD_HEAD_Y)

    # OUTP straight out, OUTN over the right half on Metal3
    stub("OUTP", "right", drain_p)
    canvas.via("Metal2", drain_n, outn_y)
    if "OUTN" in stubs:
        drop_x = width - OUTN_DROP_INSET
        canvas.wire("Metal3", drain_n, outn_y, drop_x, outn_y)
        canvas.via("Metal2", drop_x, outn_y)
        stub("OUTN", "right", drop_x)
    risers = {"INP": (INP_RISER_X + origin, gate_y, inp_y), "INN": (INN_RISER_X + origin, INN_RUN_Y, inn_y),
             "OUTP": (drain_p + origin, DRAIN_VIA_Y, outp_y), "OUTN": (drain_n + origin, DRAIN_VIA_Y, outn_y)}
    return Buffer(frame, cell_canvas, centre + origin, tuple(x + origin for x in outer_heads), risers)
