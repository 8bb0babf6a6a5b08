from .. import devices, rules
from ..circuits import CML2CMOS_1
from ..frame import Frame
from .cmlbuf import (DEVICE_GAP, DRAIN_VIA_Y, EDGE_GAP, GATE_BAR, GATE_PAD, INN_RISER_X, INN_RUN_Y,
                     INP_RISER_X, NARROW_PAD, PAD, PAIR_BOTTOM, PAIR_GAP, TAIL_BOTTOM, TAIL_NET_Y, extent)

# The input half is the buffer's own floor plan, taken from its generator, so
# that the converter abuts a buffer and loads it as the next buffer would.

# PMOS row in the well band. Active stays between the template's pSD edges
# less the device's own pSD enclosure, and the mirror's gate bar below it
# keeps poly spacing to the pair's gate bars.
PMOS_BOTTOM = 5.04
PSD_ENCLOSURE = 0.30
PSD_OVER_ACTIVE = 0.18
PSD_SPACE = 0.31
METAL2_SPACE = 0.21
STRAP_Y = 5.9

# restoring inverters right of the tail, NMOS under PMOS on common fingers
INVERTER_BOTTOM = 0.87
INVERTER_DRAIN_VIA_Y = 1.2
INVERTER_GATE_Y = 4.0
INVERTER_PITCH_GAP = 0.18
CONTACT_REACH = 0.3

COLUMN = devices.COLUMN_WIDTH


def columns(device, x):
    return [x + c for c in devices.column_x(device)]


def finger_width(device):
    return device.width / device.fingers


def pmos_fits(template, device):
    top = template["psd_edges"][1] - PSD_ENCLOSURE
    return PMOS_BOTTOM + finger_width(device) <= top + 1e-9


def inverter(canvas, template, stage, x):
    """An inverter at x, its NMOS and PMOS on common fingers. Returns the
    gate contact and the drain column."""
    nmos, pmos = stage
    if nmos.fingers != pmos.fingers or nmos.length != pmos.length:
        raise ValueError(f"{nmos.name}, {pmos.name}: an inverter's devices share their fingers")
    canvas.place(devices.nmos(nmos), x, INVERTER_BOTTOM)
    canvas.place(devices.pmos(pmos), x, PMOS_BOTTOM)
    nmos_top = INVERTER_BOTTOM + finger_width(nmos)
    pmos_top = PMOS_BOTTOM + finger_width(pmos)
    xs = columns(nmos, x)

    # sources to the rails
    for source in xs[0::2]:
        canvas.box("Metal1", source - COLUMN / 2, 0, source + COLUMN / 2, INVERTER_BOTTOM)
        canvas.box("Metal1", source - COLUMN / 2, pmos_top, source + COLUMN / 2, template.height)

    # fingers joined through the gap, and a bar out to the contact on the left
    fingers = devices.finger_x(nmos)
    for left, right in fingers:
        canvas.box("GatPoly", x + left, nmos_top, x + right, PMOS_BOTTOM)
    contact_x = x - CONTACT_REACH / 2
    canvas.box("GatPoly", x - CONTACT_REACH, INVERTER_GATE_Y - GATE_BAR / 2,
               x + fingers[-1][1], INVERTER_GATE_Y + GATE_BAR / 2)
    canvas.contact(contact_x, INVERTER_GATE_Y)
    canvas.via("Metal1", contact_x, INVERTER_GATE_Y, lower_pad=GATE_PAD)

    # drains joined on Metal2
    drains = xs[1::2]
    for drain in drains:
        canvas.via("Metal1", drain, INVERTER_DRAIN_VIA_Y)
        canvas.via("Metal1", drain, STRAP_Y)
        canvas.wire("Metal2", drain, INVERTER_DRAIN_VIA_Y, drain, STRAP_Y)
    if len(drains) > 1:
        canvas.wire("Metal2", drains[0], STRAP_Y, drains[-1], STRAP_Y)
    return contact_x, drains[0]


def build(template):
    circuit = CML2CMOS_1
    tails = [circuit.device("tail_a"), circuit.device("tail_b")]
    pair_p = circuit.device("pair_p")
    pair_n = circuit.device("pair_n")
    diode = circuit.device("mirror_diode")
    mirror = circuit.device("mirror_out")
    restore = (circuit.device("inv_restore_n"), circuit.device("inv_restore_p"))
    output = (circuit.device("inv_out_n"), circuit.device("inv_out_p"))
    for device in (diode, mirror, restore[1], output[1]):
        if not pmos_fits(template, device):
            raise ValueError(f"{device.name}: fingers of {finger_width(device):g} um leave the pSD band")

    # tail half, left pair device, right pair device, tail half, as in the buffer
    left_x = EDGE_GAP + extent(tails[0]) + DEVICE_GAP
    centre = left_x + extent(pair_p) + PAIR_GAP / 2
    right_x = centre + PAIR_GAP / 2
    tail_x = [EDGE_GAP, right_x + extent(pair_n) + DEVICE_GAP]
    left_columns = columns(pair_p, left_x)
    right_columns = columns(pair_n, right_x)
    drain_p = left_columns[1]
    drain_n = right_columns[1]

    # mirror over the pair, a drain of each device in line with its pair drain,
    # the diode growing to the left and the output device to the right
    diode_x = drain_p - devices.column_x(diode)[1::2][-1]
    mirror_x = drain_n - devices.column_x(mirror)[1]
    restore_x = tail_x[1] + extent(tails[1]) + DEVICE_GAP
    if diode_x + devices.column_x(diode)[1] - PAD / 2 < INN_RISER_X + PAD / 2 + METAL2_SPACE:
        raise ValueError(f"{diode.name}: its drains reach the INN riser")
    if mirror_x + extent(mirror) + 2 * PSD_OVER_ACTIVE + PSD_SPACE > restore_x:
        raise ValueError(f"{mirror.name}: its pSD reaches the first inverter's")

    # inverters right of the tail half
    output_x = restore_x + extent(restore[0]) + CONTACT_REACH + INVERTER_PITCH_GAP
    width = template.snap_width(output_x + extent(output[0]) + PSD_OVER_ACTIVE + EDGE_GAP)
    frame = Frame(template, circuit.name, width, circuit.ports)
    canvas = frame.draw()

    # input devices
    for device, x in zip(tails, tail_x):
        canvas.place(devices.nmos(device), x, TAIL_BOTTOM)
    canvas.place(devices.nmos(pair_p), left_x, PAIR_BOTTOM)
    canvas.place(devices.nmos(pair_n), right_x, PAIR_BOTTOM)
    pair_top = PAIR_BOTTOM + finger_width(pair_p)

    # tail sources to the VSS rail, tail gates to VBN
    vbn_y = template.bias_y("VBN")
    tail_drains = []
    for device, x in zip(tails, tail_x):
        xs = columns(device, x)
        top = TAIL_BOTTOM + finger_width(device)
        for source in xs[0::2]:
            canvas.box("Metal1", source - COLUMN / 2, 0, source + COLUMN / 2, TAIL_BOTTOM)
        tail_drains += xs[1::2]
        fingers = devices.finger_x(device)
        canvas.box("GatPoly", x + fingers[0][0], top + rules.GATE_ENDCAP,
                   x + fingers[-1][1], top + rules.GATE_ENDCAP + GATE_BAR)
        gate_x = xs[len(xs) // 2]
        canvas.contact(gate_x, vbn_y)
        canvas.stack("Metal1", template["bias_tracks.layer"], gate_x, vbn_y, first_pad=GATE_PAD)

    # tail node: tail drains and pair sources on Metal2
    bottom = TAIL_NET_Y - PAD / 2
    tail_node = []
    for xs, device_bottom in ((tail_drains, TAIL_BOTTOM),
                              (left_columns[0::2] + right_columns[0::2], PAIR_BOTTOM)):
        for x in xs:
            canvas.box("Metal1", x - COLUMN / 2, bottom, x + COLUMN / 2, device_bottom + 0.01)
            canvas.via("Metal1", x, TAIL_NET_Y)
            tail_node.append(x)
    canvas.wire("Metal2", min(tail_node), TAIL_NET_Y, max(tail_node), TAIL_NET_Y)

    # pair gates
    gate_y = pair_top + rules.GATE_ENDCAP + GATE_BAR / 2
    for xs, device, contact_x in ((left_columns, pair_p, left_columns[0]),
                                  (right_columns, pair_n, right_columns[-1])):
        origin = xs[0] - devices.COLUMN_INSET
        first, last = devices.finger_x(device)[0][0], devices.finger_x(device)[-1][1]
        low = min(origin + first, contact_x - 0.15)
        high = max(origin + last, contact_x + 0.15)
        canvas.box("GatPoly", low, gate_y - GATE_BAR / 2, high, gate_y + GATE_BAR / 2)
        canvas.contact(contact_x, gate_y)
        canvas.via("Metal1", contact_x, gate_y, lower_pad=GATE_PAD)

    # INP: stub, riser, run to the left gate
    inp_y = template.signal_y("INP")
    frame.stub("INP", "left", INP_RISER_X)
    canvas.wire("Metal2", INP_RISER_X, inp_y, INP_RISER_X, gate_y)
    canvas.wire("Metal2", INP_RISER_X, gate_y, left_columns[0], gate_y)

    # INN: stub, riser, Metal3 run over the left half, drop to the right gate
    inn_y = template.signal_y("INN")
    frame.stub("INN", "left", INN_RISER_X)
    canvas.wire("Metal2", INN_RISER_X, inn_y, INN_RISER_X, INN_RUN_Y)
    canvas.via("Metal2", INN_RISER_X, INN_RUN_Y)
    canvas.wire("Metal3", INN_RISER_X, INN_RUN_Y, right_columns[-1], INN_RUN_Y)
    canvas.wire("Metal3", right_columns[-1], INN_RUN_Y, right_columns[-1], gate_y)
    canvas.via("Metal2", right_columns[-1], gate_y, lower_pad=NARROW_PAD)

    # mirror, sources up to VDD, one gate bar under both devices
    for device, x in ((diode, diode_x), (mirror, mirror_x)):
        canvas.place(devices.pmos(device), x, PMOS_BOTTOM)
        top = PMOS_BOTTOM + finger_width(device)
        for source in columns(device, x)[0::2]:
            canvas.box("Metal1", source - COLUMN / 2, top, source + COLUMN / 2, template.height)
    bar_top = PMOS_BOTTOM - rules.GATE_ENDCAP
    bar_y = bar_top - GATE_BAR / 2
    canvas.box("GatPoly", diode_x + devices.finger_x(diode)[0][0], bar_top - GATE_BAR,
               mirror_x + devices.finger_x(mirror)[-1][1], bar_top)

    # DIODE: diode drains to the bar and to the left pair drain
    diode_drains = columns(diode, diode_x)[1::2]
    for x in diode_drains:
        canvas.contact(x, bar_y)
        canvas.box("Metal1", x - COLUMN / 2, bar_y, x + COLUMN / 2, PMOS_BOTTOM + 0.01)
        canvas.via("Metal1", x, STRAP_Y)
    canvas.wire("Metal2", diode_drains[0], STRAP_Y, diode_drains[-1], STRAP_Y)
    canvas.via("Metal1", drain_p, DRAIN_VIA_Y)
    canvas.wire("Metal2", drain_p, DRAIN_VIA_Y, drain_p, STRAP_Y)

    # MIRROR: output drains and the right pair drain, over to the first inverter
    restore_gate, restore_drain = inverter(canvas, template, restore, restore_x)
    mirror_drains = columns(mirror, mirror_x)[1::2]
    for x in mirror_drains:
        canvas.via("Metal1", x, STRAP_Y)
    canvas.via("Metal1", drain_n, DRAIN_VIA_Y)
    canvas.wire("Metal2", drain_n, DRAIN_VIA_Y, drain_n, STRAP_Y)
    canvas.wire("Metal2", drain_n, STRAP_Y, restore_gate, STRAP_Y)
    canvas.wire("Metal2", restore_gate, STRAP_Y, restore_gate, INVERTER_GATE_Y)

    # YN to the output inverter, Y down to its stub
    output_gate, output_drain = inverter(canvas, template, output, output_x)

    # The inverters' pSD stand closer than the pSD spacing, so the gap is filled.
    top = PMOS_BOTTOM + min(finger_width(restore[1]), finger_width(output[1])) + PSD_ENCLOSURE
    canvas.box("pSD", restore_x + extent(restore[1]), PMOS_BOTTOM - PSD_ENCLOSURE, output_x, top)
    canvas.wire("Metal2", restore_drain, INVERTER_GATE_Y, output_gate, INVERTER_GATE_Y)
    y_track = template.signal_y("Y")
    canvas.wire("Metal2", output_drain, y_track, output_drain, INVERTER_DRAIN_VIA_Y)
    frame.stub("Y", "right", output_drain)
    return canvas
