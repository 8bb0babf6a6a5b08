from .. import devices, rules
from ..circuits import CMOS2CML_1
from ..frame import Frame
from . import cmlbuf

# floor plan, um
# The PMOS pSD reaches 0.18 um left of the first inverter, so it starts far
# enough in to keep the pSD at the buffer's 0.26 um from the slice edge.
INVERTER_X = 0.44
INVERTER_GAP = 0.3
CORE_GAP = 0.3
NMOS_TOP = 2.2
PMOS_BOTTOM = 4.92

# The ihp-gdsfactory pmos draws its pSD this far past its active, and the
# template's pSD band must hold it.
PSD_OVER_ACTIV = 0.3

# routing, um
AF_RISE = 0.6
AN_RUN_Y = cmlbuf.INN_RUN_Y

PAD = rules.VIA_PAD
COLUMN = devices.COLUMN_WIDTH
GATE_PAD = rules.GATE_VIA_PAD
GATE_BAR = cmlbuf.GATE_BAR


def inverter(canvas, template, circuit, name, x):
    """One inverter, NMOS under PMOS on two shared gate fingers around one
    drain column; returns the gate contact (x, y) and the drain's x."""
    nmos = circuit.device(f"{name}_n")
    pmos = circuit.device(f"{name}_p")
    if nmos.fingers != 2 or pmos.fingers != 2:
        raise ValueError(f"{name}: NMOS and PMOS need two fingers each")
    nmos_bottom = NMOS_TOP - nmos.width / nmos.fingers
    pmos_top = PMOS_BOTTOM + pmos.width / pmos.fingers
    low, high = template["psd_edges"]
    if PMOS_BOTTOM - PSD_OVER_ACTIV < low - 1e-9 or pmos_top + PSD_OVER_ACTIV > high + 1e-9:
        raise ValueError(f"{name}: PMOS fingers of {pmos.width / pmos.fingers} um leave the pSD band")
    canvas.place(devices.nmos(nmos), x, nmos_bottom)
    canvas.place(devices.pmos(pmos), x, PMOS_BOTTOM)
    columns = [x + c for c in devices.column_x(nmos)]

    # sources to the rails
    for source in columns[0::2]:
        canvas.box("Metal1", source - COLUMN / 2, 0, source + COLUMN / 2, nmos_bottom)
        canvas.box("Metal1", source - COLUMN / 2, pmos_top, source + COLUMN / 2, template.height)

    # gate fingers from the NMOS up to the PMOS, joined by a bar under the contact
    fingers = devices.finger_x(nmos)
    for left, right in fingers:
        canvas.box("GatPoly", x + left, NMOS_TOP, x + right, PMOS_BOTTOM)
    gate_y = NMOS_TOP + rules.GATE_ENDCAP + GATE_BAR / 2
    contact_x = columns[0]
    canvas.box("GatPoly", contact_x - 0.15, gate_y - GATE_BAR / 2, x + fingers[-1][1], gate_y + GATE_BAR / 2)
    canvas.contact(contact_x, gate_y)
    canvas.via("Metal1", contact_x, gate_y, lower_pad=GATE_PAD)

    # drain column from the NMOS up through the PMOS, as high as the AN run
    drain = columns[1]
    canvas.box("Metal1", drain - COLUMN / 2, nmos_bottom, drain + COLUMN / 2, max(pmos_top, AN_RUN_Y + PAD / 2))
    return (contact_x, gate_y), drain


def inverter_extent(circuit, name):
    return cmlbuf.extent(circuit.device(f"{name}_n"))


def build(template):
    circuit = CMOS2CML_1
    names = ("inv_complement", "inv_first", "inv_true")

    # inverters from the left edge, then the buffer's core on the width grid
    inverter_x = []
    x = INVERTER_X
    for name in names:
        inverter_x.append(x)
        x += inverter_extent(circuit, name) + INVERTER_GAP
    core_x = template.snap_width(x - INVERTER_GAP + CORE_GAP - cmlbuf.EDGE_GAP)

    tails = [circuit.device("tail_a"), circuit.device("tail_b")]
    pair_p = circuit.device("pair_p")
    pair_n = circuit.device("pair_n")
    left_x = core_x + cmlbuf.EDGE_GAP + cmlbuf.extent(tails[0]) + cmlbuf.DEVICE_GAP
    centre = left_x + cmlbuf.extent(pair_p) + cmlbuf.PAIR_GAP / 2
    right_x = centre + cmlbuf.PAIR_GAP / 2
    tail_x = [core_x + cmlbuf.EDGE_GAP, right_x + cmlbuf.extent(pair_n) + cmlbuf.DEVICE_GAP]
    load_extent = circuit.device("load_p").length + 2 * devices.RPPD_EXTENT
    width = template.snap_width(max(centre + load_extent, tail_x[1] + cmlbuf.extent(tails[1])) + cmlbuf.EDGE_MARGIN)
    frame = Frame(template, circuit.name, width, circuit.ports)
    canvas = frame.draw()

    # inverters
    gates = {}
    drains = {}
    for name, x in zip(names, inverter_x):
        gates[name], drains[name] = inverter(canvas, template, circuit, name, x)

    # A: stub, riser, run along the gate contacts of both inverters it drives
    a_y = template.signal_y("A")
    riser_x, gate_y = gates["inv_complement"]
    frame.stub("A", "left", riser_x)
    canvas.wire("Metal2", riser_x, a_y, riser_x, gate_y)
    canvas.wire("Metal2", riser_x, gate_y, gates["inv_first"][0], gate_y)

    # AF from the first inverter's drain to the true inverter's gate, above
    # the end of the A run
    af_x = drains["inv_first"]
    true_gate_x, true_gate_y = gates["inv_true"]
    af_y = true_gate_y + AF_RISE
    canvas.via("Metal1", af_x, af_y)
    canvas.wire("Metal2", af_x, af_y, true_gate_x, af_y)
    canvas.wire("Metal2", true_gate_x, af_y, true_gate_x, true_gate_y)

    # core devices, placed as in the buffer
    for device, x in zip(tails, tail_x):
        canvas.place(devices.nmos(device), x, cmlbuf.TAIL_BOTTOM)
    canvas.place(devices.nmos(pair_p), left_x, cmlbuf.PAIR_BOTTOM)
    canvas.place(devices.nmos(pair_n), right_x, cmlbuf.PAIR_BOTTOM)
    left_columns = [left_x + x for x in devices.column_x(pair_p)]
    right_columns = [right_x + x for x in devices.column_x(pair_n)]
    pair_top = cmlbuf.PAIR_BOTTOM + pair_p.width / pair_p.fingers

    # tail sources to the VSS rail, tail gates to VBN
    vbn_y = template.bias_y("VBN")
    tail_drains = []
    for device, x in zip(tails, tail_x):
        columns = [x + c for c in devices.column_x(device)]
        top = cmlbuf.TAIL_BOTTOM + device.width / device.fingers
        for source in columns[0::2]:
            canvas.box("Metal1", source - COLUMN / 2, 0, source + COLUMN / 2, cmlbuf.TAIL_BOTTOM)
        tail_drains += columns[1::2]
        fingers = devices.finger_x(device)
        canvas.box("GatPoly", x + fingers[0][0], top + rules.GATE_ENDCAP,
                   x + fingers[-1][1], top + rules.GATE_ENDCAP + GATE_BAR)
        gate_x = columns[len(columns) // 2]
        canvas.contact(gate_x, vbn_y)
        canvas.stack("Metal1", template["bias_tracks.layer"], gate_x, vbn_y, first_pad=GATE_PAD)

    # tail node: tail drains and pair sources on Metal2
    bottom = cmlbuf.TAIL_NET_Y - PAD / 2
    tail_node = []
    for columns, device_bottom in ((tail_drains, cmlbuf.TAIL_BOTTOM),
                                   (left_columns[0::2] + right_columns[0::2], cmlbuf.PAIR_BOTTOM)):
        for x in columns:
            canvas.box("Metal1", x - COLUMN / 2, bottom, x + COLUMN / 2, device_bottom + 0.01)
            canvas.via("Metal1", x, cmlbuf.TAIL_NET_Y)
            tail_node.append(x)
    canvas.wire("Metal2", min(tail_node), cmlbuf.TAIL_NET_Y, max(tail_node), cmlbuf.TAIL_NET_Y)

    # pair gates
    pair_gate_y = pair_top + rules.GATE_ENDCAP + GATE_BAR / 2
    for columns, device, contact_x in ((left_columns, pair_p, left_columns[0]),
                                       (right_columns, pair_n, right_columns[-1])):
        origin = columns[0] - devices.COLUMN_INSET
        first, last = devices.finger_x(device)[0][0], devices.finger_x(device)[-1][1]
        low = min(origin + first, contact_x - 0.15)
        high = max(origin + last, contact_x + 0.15)
        canvas.box("GatPoly", low, pair_gate_y - GATE_BAR / 2, high, pair_gate_y + GATE_BAR / 2)
        canvas.contact(contact_x, pair_gate_y)
        canvas.via("Metal1", contact_x, pair_gate_y, lower_pad=GATE_PAD)

    # AT on Metal2 to the left pair gate, where the buffer takes INP
    at_x = drains["inv_true"]
    canvas.via("Metal1", at_x, pair_gate_y)
    canvas.wire("Metal2", at_x, pair_gate_y, left_columns[0], pair_gate_y)

    # AN on Metal3 over the true path and the left half, dropping to the
    # right pair gate, where the buffer takes INN
    an_x = drains["inv_complement"]
    canvas.stack("Metal1", "Metal3", an_x, AN_RUN_Y)
    canvas.wire("Metal3", an_x, AN_RUN_Y, right_columns[-1], AN_RUN_Y)
    canvas.wire("Metal3", right_columns[-1], AN_RUN_Y, right_columns[-1], pair_gate_y)
    canvas.via("Metal2", right_columns[-1], pair_gate_y, lower_pad=cmlbuf.NARROW_PAD)

    # loads, inner heads to the drains and outer heads up to VDD
    load = circuit.device("load_n")
    reach = load.length + devices.RPPD_EXTENT
    canvas.place(devices.rppd(load), centre - reach, cmlbuf.LOAD_HEAD_Y + load.width / 2, rotation=270)
    canvas.place(devices.rppd(circuit.device("load_p")), centre + reach,
                 cmlbuf.LOAD_HEAD_Y - load.width / 2, rotation=90)
    inner_head = devices.RPPD_EXTENT - devices.RPPD_HEAD
    along, across = devices.RPPD_HEAD_PAD
    for x in (centre - reach - devices.RPPD_HEAD, centre + reach + devices.RPPD_HEAD):
        canvas.box("Metal1", x - along / 2, cmlbuf.LOAD_HEAD_Y - across / 2, x + along / 2, template.height)

    # drains to the loads and outputs
    drain_n = left_columns[1]
    drain_p = right_columns[1]
    for x in (drain_n, drain_p):
        canvas.via("Metal1", x, cmlbuf.DRAIN_VIA_Y)
    outn_y = template.signal_y("OUTN")
    outp_y = template.signal_y("OUTP")
    head_y = cmlbuf.LOAD_HEAD_Y
    canvas.wire("Metal2", drain_n, cmlbuf.DRAIN_VIA_Y, drain_n, outn_y)
    canvas.wire("Metal2", drain_n, head_y, centre - inner_head, head_y)
    canvas.via("Metal1", centre - inner_head, head_y)
    canvas.wire("Metal2", drain_p, cmlbuf.DRAIN_VIA_Y, drain_p, outp_y)
    canvas.wire("Metal2", drain_p, head_y, centre + inner_head, head_y)
    canvas.via("Metal1", centre + inner_head, head_y)

    # OUTP straight out, OUTN over the right half on Metal3
    frame.stub("OUTP", "right", drain_p)
    canvas.via("Metal2", drain_n, outn_y)
    drop_x = width - cmlbuf.OUTN_DROP_INSET
    canvas.wire("Metal3", drain_n, outn_y, drop_x, outn_y)
    canvas.via("Metal2", drop_x, outn_y)
    frame.stub("OUTN", "right", drop_x)
    return canvas
