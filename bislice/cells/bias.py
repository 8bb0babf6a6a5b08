from .. import devices, rules
from ..circuits import BIAS
from ..frame import Frame

# Heights are given in each row's own frame, from its VSS rail, so that the
# VBN loop in row 0 and the VBNL loop in the mirrored row 1 share one plan.

WIDTH = 36.96
DEVICES_X = 5.3

# Everything inside the frame is drawn one rail via stack pitch right of the
# plan below. The Metal2 column at the slice's left edge then stays free for
# the lane's D pin stubs, which sit at the head feed heights that the VBN
# riser would otherwise pass 0.14 um away from.
INTERIOR_X = 0.96

# Metal2 risers between the rail via stacks, one for each net that crosses rows
RISER_X = {"VBN": 0.72, "VBNL": 1.68, "VREF": 2.64, "NB": 3.60, "VCKH": 4.56}

# Metal3 branches from the risers, clear of the bias tracks and of the
# template's head_feed track, which a test of the slice holds them to
NB_BRANCH_Y = 1.68
REP_RUN_Y = 4.2
VREF_BRANCH_Y = 5.04
VCKH_BRANCH_Y = 5.88
NB_RUN_Y = 5.5

# device rows, bottoms of active
TAIL_BOTTOM = 1.03
PAIR_BOTTOM = 0.87
INPUT_BOTTOM = 1.4
PMOS_BOTTOM = 4.85
DECAP_BOTTOM = 0.5
GATE_BAR = 0.30

# loop floor plan, x of each device origin
OTA_TAIL_X = DEVICES_X
REF_DIODE_X = 8.66
INPUT_REP_X = 10.74
INPUT_REF_X = 12.72
REP_TAIL_X = 14.8
STACK_X = 17.32
STACK_GAP = 0.3
DECAP_X = 19.6
DECAP_GAP = 0.32

# strap heights
TAIL_STRAP_Y = 0.645
OTA_STRAP_Y = 0.98
STACK_JUMPER_Y = 0.53
GATE_CONTACT_OFFSET = 0.2
PMOS_DRAIN_VIA_Y = 5.85
DRAIN_VIA_Y = 3.6

# Replica loads in the well band, as the buffer's loads lie. They are
# stacked at the pitch of their EXTBlock so that the blocks, implants and
# salicide blocks of the two merge; any gap below the rules' spacing fails.
LOAD_LOW_Y = 5.01
LOAD_HIGH_Y = 5.86

# reference row
DIVIDER_BOTTOM = 0.88
DIVIDER_PITCH = 0.8
REF_RES_X = 6.0
REF_RES_Y = 5.5

PAD = rules.VIA_PAD
COLUMN = devices.COLUMN_WIDTH
GATE_PAD = rules.GATE_VIA_PAD
TAP_VIA_RISE = 0.3
DECAP_CONTACT_PITCH = 1.0


class Rows:
    """Drawing in the local heights of one row of a lane-height frame."""

    def __init__(self, frame, row):
        self.frame = frame
        self.canvas = frame.canvas
        self.row = row
        self.mirrored = bool(row % 2)

    def y(self, local):
        return self.frame.y(self.row, local)

    def x(self, local):
        return round(local + INTERIOR_X, 6)

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x(x0), self.y(y0), self.x(x1), self.y(y1))

    def centred(self, layer, x, y, width, height):
        self.canvas.centred(layer, self.x(x), self.y(y), width, height)

    def via(self, lower, x, y, lower_pad=None, upper_pad=None):
        self.canvas.via(lower, self.x(x), self.y(y), lower_pad, upper_pad)

    def stack(self, lower, upper, x, y, first_pad=None):
        self.canvas.stack(lower, upper, self.x(x), self.y(y), first_pad)

    def contact(self, x, y):
        self.canvas.contact(self.x(x), self.y(y))

    def place(self, device, x, y, rotation=0):
        component = devices.component(device)
        if self.mirrored:
            self.canvas.place(component, self.x(x), self.y(y), rotation=(-rotation) % 360, mirror=True)
        else:
            self.canvas.place(component, self.x(x), self.y(y), rotation=rotation)

    def wire(self, metal, x0, y0, x1, y1):
        self.canvas.wire(metal, self.x(x0), self.y(y0), self.x(x1), self.y(y1))

    def column(self, x, y0, y1):
        self.box("Metal1", x - COLUMN / 2, y0, x + COLUMN / 2, y1)


def columns(device, x):
    return [x + c for c in devices.column_x(device)]


def gate_bar(rows, device, x, bottom, low=None, high=None, above=True):
    """Poly bar joining the fingers above (or below) the active; returns its centre height."""
    fingers = devices.finger_x(device)
    left = x + fingers[0][0] if low is None else low
    right = x + fingers[-1][1] if high is None else high
    if above:
        y0 = bottom + device.width / device.fingers + rules.GATE_ENDCAP
    else:
        y0 = bottom - rules.GATE_ENDCAP - GATE_BAR
    rows.box("GatPoly", left, y0, right, y0 + GATE_BAR)
    return y0 + GATE_BAR / 2


def sources_to_vss(rows, device, x, bottom):
    for source in columns(device, x)[0::2]:
        rows.column(source, 0, bottom)


def pad_column(rows, x, y_from, y_to):
    """A device column stretched to a via pad."""
    rows.box("Metal1", x - COLUMN / 2, min(y_from, y_to), x + COLUMN / 2, max(y_from, y_to))


def gate_contact(rows, x, y):
    rows.contact(x, y)
    rows.via("Metal1", x, y, lower_pad=GATE_PAD)


def to_track(rows, template, x, y, net):
    """From a gate contact at height y up to the row's bias track of `net`."""
    track = template.bias_y(net)
    if abs(track - y) < 1e-9:
        rows.stack("Metal1", "Metal3", x, y, first_pad=GATE_PAD)
        return
    rows.via("Metal1", x, y, lower_pad=GATE_PAD)
    rows.wire("Metal2", x, y, x, track)
    rows.via("Metal2", x, track)


def loop(frame, template, row, kind):
    """One replica and its OTA: kind "VBN" (two-high stack) or "VBNL" (three-high)."""
    rows = Rows(frame, row)
    c = BIAS
    if kind == "VBN":
        prefix, replica, out = "ota", "rep", "VBN"
        stack = [c.device("rep_pair")]
    else:
        prefix, replica, out = "otal", "repl", "VBNL"
        stack = [c.device("repl_clock"), c.device("repl_data")]
    ota_tail = c.device(f"{prefix}_tail")
    input_rep = c.device(f"{prefix}_in_rep")
    input_ref = c.device(f"{prefix}_in_ref")
    load_diode = c.device(f"{prefix}_load_diode")
    load_out = c.device(f"{prefix}_load_out")
    tail = c.device(f"{replica}_tail")

    # OTA tail, and in row 0 the reference diode on the same gate bar
    rows.place(ota_tail, OTA_TAIL_X, TAIL_BOTTOM)
    sources_to_vss(rows, ota_tail, OTA_TAIL_X, TAIL_BOTTOM)
    ota_tail_drain = columns(ota_tail, OTA_TAIL_X)[1]
    bar_high = None
    if kind == "VBN":
        diode = c.device("ref_diode")
        diode_bottom = TAIL_BOTTOM + ota_tail.width / ota_tail.fingers - diode.width
        rows.place(diode, REF_DIODE_X, diode_bottom)
        diode_source, diode_drain = columns(diode, REF_DIODE_X)
        rows.column(diode_source, 0, diode_bottom)
        bar_high = diode_drain + 0.15
    nb_y = gate_bar(rows, ota_tail, OTA_TAIL_X, TAIL_BOTTOM, high=bar_high)
    gate_contact(rows, ota_tail_drain, nb_y)
    rows.wire("Metal2", ota_tail_drain, nb_y, ota_tail_drain, NB_BRANCH_Y)
    rows.via("Metal2", ota_tail_drain, NB_BRANCH_Y)
    rows.wire("Metal3", RISER_X["NB"], NB_BRANCH_Y, ota_tail_drain, NB_BRANCH_Y)
    rows.via("Metal2", RISER_X["NB"], NB_BRANCH_Y)
    if kind == "VBN":
        rows.contact(diode_drain, nb_y)
        pad_column(rows, diode_drain, diode_bottom + diode.width, nb_y)

    # input pair: replica side on the left, reference side on the right
    rep_drain, rep_source = columns(input_rep, INPUT_REP_X)
    ref_source, ref_drain = columns(input_ref, INPUT_REF_X)
    input_top = INPUT_BOTTOM + input_rep.width
    for device, x in ((input_rep, INPUT_REP_X), (input_ref, INPUT_REF_X)):
        rows.place(device, x, INPUT_BOTTOM)
    rep_gate_x = INPUT_REP_X + sum(devices.finger_x(input_rep)[0]) / 2
    ref_gate_x = INPUT_REF_X + sum(devices.finger_x(input_ref)[0]) / 2
    input_gate_y = gate_bar(rows, input_rep, INPUT_REP_X, INPUT_BOTTOM)
    gate_bar(rows, input_ref, INPUT_REF_X, INPUT_BOTTOM)
    gate_contact(rows, rep_gate_x, input_gate_y)
    gate_contact(rows, ref_gate_x, input_gate_y)

    # OTA tail node on Metal2 below the devices
    for x, bottom in ((ota_tail_drain, TAIL_BOTTOM), (rep_source, INPUT_BOTTOM), (ref_source, INPUT_BOTTOM)):
        pad_column(rows, x, OTA_STRAP_Y - PAD / 2, bottom + 0.01)
        rows.via("Metal1", x, OTA_STRAP_Y)
    rows.wire("Metal2", ota_tail_drain, OTA_STRAP_Y, ref_source, OTA_STRAP_Y)

    # VREF from its riser to the reference input
    rows.wire("Metal2", ref_gate_x, input_gate_y, ref_gate_x, VREF_BRANCH_Y)
    rows.via("Metal2", ref_gate_x, VREF_BRANCH_Y)
    rows.wire("Metal3", RISER_X["VREF"], VREF_BRANCH_Y, ref_gate_x, VREF_BRANCH_Y)
    rows.via("Metal2", RISER_X["VREF"], VREF_BRANCH_Y)

    # PMOS mirror over the input pair, drains in line with the input drains
    pmos_top = PMOS_BOTTOM + load_diode.width / load_diode.fingers
    diode_x = rep_drain - devices.column_x(load_diode)[1]
    out_x = ref_drain - devices.column_x(load_out)[1]
    for device, x in ((load_diode, diode_x), (load_out, out_x)):
        rows.place(device, x, PMOS_BOTTOM)
        for source in columns(device, x)[0::2]:
            rows.column(source, pmos_top, template.height)
    mirror_y = gate_bar(rows, load_diode, diode_x, PMOS_BOTTOM,
                        high=out_x + devices.finger_x(load_out)[-1][1], above=False)
    rows.contact(rep_drain, mirror_y)
    pad_column(rows, rep_drain, mirror_y, PMOS_BOTTOM + 0.01)
    for x in (rep_drain, ref_drain):
        rows.via("Metal1", x, PMOS_DRAIN_VIA_Y)
        rows.via("Metal1", x, (INPUT_BOTTOM + input_top) / 2)
        rows.wire("Metal2", x, (INPUT_BOTTOM + input_top) / 2, x, PMOS_DRAIN_VIA_Y)
    rows.via("Metal2", ref_drain, template.bias_y(out))

    # replica tail, gate to its own bias track
    rows.place(tail, REP_TAIL_X, TAIL_BOTTOM)
    sources_to_vss(rows, tail, REP_TAIL_X, TAIL_BOTTOM)
    tail_columns = columns(tail, REP_TAIL_X)
    tail_gate_y = gate_bar(rows, tail, REP_TAIL_X, TAIL_BOTTOM)
    tail_gate_x = tail_columns[2]
    rows.contact(tail_gate_x, tail_gate_y)
    to_track(rows, template, tail_gate_x, tail_gate_y, out)

    # stack over the tail: pair device, or clock and data devices
    stack_x = []
    x = STACK_X
    for device in stack:
        rows.place(device, x, PAIR_BOTTOM)
        stack_x.append(x)
        x += devices.column_x(device)[-1] + devices.COLUMN_INSET + STACK_GAP
    strap = tail_columns[1::2] + [columns(stack[0], stack_x[0])[0]]
    for x_column in strap:
        bottom = TAIL_BOTTOM if x_column in tail_columns else PAIR_BOTTOM
        pad_column(rows, x_column, TAIL_STRAP_Y - PAD / 2, bottom + 0.01)
        rows.via("Metal1", x_column, TAIL_STRAP_Y)
    rows.wire("Metal2", min(strap), TAIL_STRAP_Y, max(strap), TAIL_STRAP_Y)
    if len(stack) == 2:
        lower_drain = columns(stack[0], stack_x[0])[1]
        upper_source = columns(stack[1], stack_x[1])[0]
        for x_column in (lower_drain, upper_source):
            pad_column(rows, x_column, STACK_JUMPER_Y - 0.08, PAIR_BOTTOM + 0.01)
        rows.box("Metal1", lower_drain - COLUMN / 2, STACK_JUMPER_Y - 0.08,
                 upper_source + COLUMN / 2, STACK_JUMPER_Y + 0.08)
    gates = []
    for device, x_device in zip(stack, stack_x):
        contact_x = x_device - GATE_CONTACT_OFFSET
        y_gate = gate_bar(rows, device, x_device, PAIR_BOTTOM, low=contact_x - 0.15)
        rows.contact(contact_x, y_gate)
        gates.append((contact_x, y_gate))
    top = stack[-1]
    replica_drain = columns(top, stack_x[-1])[1]

    # replica drain to the load, and across to the replica input of the OTA
    rows.via("Metal1", replica_drain, DRAIN_VIA_Y)
    rows.wire("Metal2", replica_drain, DRAIN_VIA_Y, replica_drain, LOAD_LOW_Y)
    rows.via("Metal2", replica_drain, REP_RUN_Y)
    rows.wire("Metal3", rep_gate_x, REP_RUN_Y, replica_drain, REP_RUN_Y)
    rows.wire("Metal2", rep_gate_x, input_gate_y, rep_gate_x, REP_RUN_Y)
    rows.via("Metal2", rep_gate_x, REP_RUN_Y)

    # loads: low resistor from the drain (left head) to the middle node
    # (right heads), high resistor from there back to VDD (left head)
    load = c.device(f"{replica}_load_b")
    reach = load.length + devices.RPPD_EXTENT
    head = devices.RPPD_EXTENT - devices.RPPD_HEAD
    load_left = replica_drain - head
    for name, y in ((f"{replica}_load_b", LOAD_LOW_Y), (f"{replica}_load_a", LOAD_HIGH_Y)):
        resistor = c.device(name)
        rows.place(resistor, load_left + devices.RPPD_EXTENT, y + resistor.width / 2, rotation=270)
    along = devices.RPPD_HEAD_PAD[0]
    right_head = load_left + reach + devices.RPPD_HEAD
    rows.via("Metal1", replica_drain, LOAD_LOW_Y)
    rows.box("Metal1", right_head - along / 2, LOAD_LOW_Y, right_head + along / 2, LOAD_HIGH_Y)
    rows.box("Metal1", replica_drain - along / 2, LOAD_HIGH_Y, replica_drain + along / 2, template.height)

    # gates of the stack: VDD up to the load's VDD head, VCKH to its riser
    for device, (contact_x, y_gate) in zip(stack, gates):
        if device.gate == "VDD":
            rows.column(contact_x, y_gate, LOAD_HIGH_Y)
            rows.box("Metal1", contact_x - COLUMN / 2, LOAD_HIGH_Y - COLUMN / 2,
                     replica_drain, LOAD_HIGH_Y + COLUMN / 2)
            rows.centred("Metal1", contact_x, y_gate, PAD, PAD)
        else:
            rows.via("Metal1", contact_x, y_gate, lower_pad=GATE_PAD)
            rows.wire("Metal2", contact_x, y_gate, contact_x, VCKH_BRANCH_Y)
            rows.via("Metal2", contact_x, VCKH_BRANCH_Y)
            rows.wire("Metal3", RISER_X["VCKH"], VCKH_BRANCH_Y, contact_x, VCKH_BRANCH_Y)
            rows.via("Metal2", RISER_X["VCKH"], VCKH_BRANCH_Y)
    return rows


def decap(rows, template, device, x):
    """An NMOS capacitor to VSS, its gate contacted along its length under the
    VBN track and joined to the track of its own net."""
    rows.place(device, x, DECAP_BOTTOM)
    for column_x in columns(device, x):
        rows.column(column_x, 0, DECAP_BOTTOM)
    fingers = devices.finger_x(device)
    left, right = fingers[0][0], fingers[-1][1]
    track = template.bias_y("VBN")
    top = DECAP_BOTTOM + device.width / device.fingers
    rows.box("GatPoly", x + left, top + rules.GATE_ENDCAP, x + right, track + rules.CONT / 2 + rules.POLY_OVER_CONT)
    first = x + left + 0.4
    count = int((right - left - 0.8) // DECAP_CONTACT_PITCH) + 1
    points = [round(first + index * DECAP_CONTACT_PITCH, 3) for index in range(count)]
    for point in points:
        rows.centred("Cont", point, track, rules.CONT, rules.CONT)
    half = rules.CONT / 2 + rules.METAL1_OVER_CONT
    rows.box("Metal1", points[0] - half, track - half, points[-1] + half, track + half)
    for point in points[::2]:
        to_track(rows, template, point, track, device.gate)


def reference_row(frame, template):
    rows = Rows(frame, 2)
    c = BIAS
    along = devices.RPPD_HEAD_PAD[0]

    # divider, 21 vertical units with alternate heads joined
    units = [c.device(f"div_{index}") for index in range(1, 22)]
    xs = [DEVICES_X + index * DIVIDER_PITCH for index in range(len(units))]
    for unit, x in zip(units, xs):
        rows.place(unit, x, DIVIDER_BOTTOM)
    # The units' pSD ends 0.09 um short of the tap implant on the VSS rail,
    # under the pSD spacing rule, so the two are joined.
    rows.box("pSD", xs[0] - 0.18, 0.1, xs[-1] + units[-1].width + 0.18, DIVIDER_BOTTOM - devices.RPPD_EXTENT + 0.01)
    bottom_head = DIVIDER_BOTTOM - devices.RPPD_HEAD
    top_head = DIVIDER_BOTTOM + units[0].length + devices.RPPD_HEAD
    centre = units[0].width / 2
    taps = {}
    for index in range(len(units) - 1):
        y = bottom_head if index % 2 == 0 else top_head
        rows.box("Metal1", xs[index] + centre, y - along / 2, xs[index + 1] + centre, y + along / 2)
        node = units[index].minus
        taps[node] = ((xs[index] + xs[index + 1]) / 2 + centre, y)
    rows.column(xs[0] + centre, top_head, template.height)
    rows.column(xs[-1] + centre, 0, bottom_head)

    # Taps to their risers. Each via sits a little above its jumper so that
    # its Metal2 pad clears the rail via stack pads on the VSS rail.
    for net, branch in (("VCKH", NB_BRANCH_Y), ("VREF", VREF_BRANCH_Y)):
        x, y = taps[net]
        rows.box("Metal1", x - PAD / 2, y, x + PAD / 2, y + TAP_VIA_RISE)
        y += TAP_VIA_RISE
        rows.via("Metal1", x, y)
        rows.wire("Metal2", x, y, x, branch)
        rows.via("Metal2", x, branch)
        rows.wire("Metal3", RISER_X[net], branch, x, branch)
        rows.via("Metal2", RISER_X[net], branch)

    # reference resistor in the well band: NB head on the left, VDD on the right
    resistor = c.device("ref_res")
    reach = resistor.length + 2 * devices.RPPD_EXTENT
    rows.place(resistor, REF_RES_X + devices.RPPD_EXTENT, REF_RES_Y + resistor.width / 2, rotation=270)
    head = devices.RPPD_EXTENT - devices.RPPD_HEAD
    nb_head = REF_RES_X + head
    vdd_head = REF_RES_X + reach - head
    rows.via("Metal1", nb_head, REF_RES_Y)
    rows.wire("Metal2", RISER_X["NB"], REF_RES_Y, nb_head, REF_RES_Y)
    rows.box("Metal1", vdd_head - along / 2, REF_RES_Y, vdd_head + along / 2, template.height)
    return rows, xs[-1] + units[-1].width


def risers(frame, template):
    rows = [Rows(frame, row) for row in range(frame.rows)]
    spans = {
        "VBN": [(row, template.bias_y("VBN")) for row in range(3)],
        "VBNL": [(row, template.bias_y("VBNL")) for row in range(3)],
        "VREF": [(0, VREF_BRANCH_Y), (1, VREF_BRANCH_Y), (2, VREF_BRANCH_Y)],
        "NB": [(0, NB_BRANCH_Y), (1, NB_BRANCH_Y), (2, REF_RES_Y)],
        "VCKH": [(1, VCKH_BRANCH_Y), (2, NB_BRANCH_Y)],
    }
    for net, points in spans.items():
        x = rows[0].x(RISER_X[net])
        ys = [rows[row].y(local) for row, local in points]
        frame.canvas.box("Metal2", x - rules.VIA / 2 - 0.005, min(ys), x + rules.VIA / 2 + 0.005, max(ys))
        if net in ("VBN", "VBNL"):
            for row, local in points:
                rows[row].via("Metal2", RISER_X[net], local)


def build(template):
    frame = Frame(template, BIAS.name, WIDTH, BIAS.ports, rows=template["rows_per_lane"])
    frame.draw()
    risers(frame, template)
    loop_vbn = loop(frame, template, 0, "VBN")
    loop_vbnl = loop(frame, template, 1, "VBNL")
    reference, divider_end = reference_row(frame, template)

    c = BIAS
    decap(loop_vbn, template, c.device("decap_a"), DECAP_X)
    decap(loop_vbnl, template, c.device("decapl"), DECAP_X)
    decap_c_x = DECAP_X + c.device("decapl").length + 2 * devices.COLUMN_INSET + 2 * devices.GATE_TO_COLUMN + COLUMN + DECAP_GAP
    decap(loop_vbnl, template, c.device("decap_c"), round(decap_c_x, 3))
    decap(reference, template, c.device("decap_b"), round(divider_end + 0.2 + DECAP_GAP + 0.2, 3))
    return frame.canvas
