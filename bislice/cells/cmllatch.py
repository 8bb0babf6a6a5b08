from .. import devices, rules
from ..canvas import Placed
from ..circuits import CMLLATCH_1
from ..frame import Frame

# floor plan along x, um: tails, clock pair, hold pair, track pair
EDGE_GAP = 0.24
DEVICE_GAP = 0.21
EDGE_MARGIN = 0.05

# floor plan along y, um
TAIL_BOTTOM = 0.87
STRIP_TOP = 3.87
GATE_BAR = 0.30
LOWER_LOAD_Y = 5.40
UPPER_LOAD_Y = 6.72

# routing, um
TAIL_RUN_Y = 1.05
TRACK_RUN_Y = 1.6
HOLD_RUN_Y = 2.1
QN_RUN_Y = 2.9
EXIT_Y = 3.55
QN_RISE_Y = 4.75
QP_RUN_Y = LOWER_LOAD_Y
DP_RISER_X = 0.35
DN_RISER_X = 1.0
DN_LANDING_Y = 1.96
DP_RUN_Y = 3.6
QN_DROP_INSET = 0.4

PAD = rules.VIA_PAD
COLUMN = devices.COLUMN_WIDTH
LONE = rules.LONE_PAD
# Gate contacts sit 0.51 um apart where two strips meet, so their Metal1
# pads are narrowed to 0.32 um and keep the area rule by their height.
GATE_PAD = (0.32, PAD)
# Pads of a stack between tracks that are 0.51 um apart are stretched
# along the free axis instead of grown square.
TALL_PAD = (PAD, 0.5)
WIDE_PAD = (0.5, PAD)


def extent(device):
    return devices.column_x(device)[-1] + devices.COLUMN_INSET


def pitch(device):
    columns = devices.column_x(device)
    return columns[1] - columns[0]


class Placement(Placed):
    """A latch drawn in its own x, placed on the canvas at an origin and
    optionally mirrored about it, so that x runs leftwards."""

    def nmos(self, device, x, y):
        """The device's own origin at local x; the kit's nmos is symmetric in x."""
        left = min(self.x(x), self.x(x + extent(device)))
        self.canvas.place(devices.nmos(device), left, y)

    def rppd(self, device, body_left, y):
        """A load lying along x, its body from local body_left, centred on y."""
        ends = (self.x(body_left), self.x(body_left + device.length))
        self.canvas.place(devices.rppd(device), min(ends), y + device.width / 2, rotation=270)


def strip_columns(first, second, x):
    """Columns of two devices that share the column between them."""
    offset = x + pitch(first) * first.fingers
    return ([x + c for c in devices.column_x(first)],
            [offset + c for c in devices.column_x(second)], offset)


def sources(columns, first):
    """Source columns of a strip device: the shared column and every second column from it."""
    return columns[(len(columns) - 1) % 2::2] if first else columns[0::2]


def drains(columns, first):
    return columns[len(columns) % 2::2] if first else columns[1::2]


def gate_bar(place, device, origin, top, contact_x):
    """Poly bar over the device's fingers, stretched over its gate contact."""
    fingers = devices.finger_x(device)
    low = min(origin + fingers[0][0], contact_x - rules.CONT / 2 - rules.POLY_OVER_CONT)
    high = max(origin + fingers[-1][1], contact_x + rules.CONT / 2 + rules.POLY_OVER_CONT)
    bottom = top + rules.GATE_ENDCAP
    place.box("GatPoly", low, bottom, high, bottom + GATE_BAR)
    return bottom + GATE_BAR / 2


def gate_contact(place, x, y):
    place.contact(x, y)
    place.via("Metal1", x, y, lower_pad=GATE_PAD)


def core_width(circuit, prefix=""):
    """Local x of the right edge of the latch's last device."""
    name = prefix.lower()
    tail_a, tail_b = circuit.device(f"{name}tail_a"), circuit.device(f"{name}tail_b")
    x = EDGE_GAP + pitch(tail_a) * tail_a.fingers + extent(tail_b) + DEVICE_GAP
    for first, second in (("clock_p", "clock_n"), ("hold_p", "hold_n"), ("track_p", "track_n")):
        a, b = circuit.device(f"{name}{first}"), circuit.device(f"{name}{second}")
        x += pitch(a) * a.fingers + extent(b) + DEVICE_GAP
    return round(x - DEVICE_GAP, 6)


def draw(canvas, template, circuit, prefix="", origin=0.0, mirrored=False, runs_y=(TRACK_RUN_Y, HOLD_RUN_Y)):
    """Devices, loads and inner wiring of one latch; returns where its ports are reached.

    runs_y gives the heights of the track node's and the hold node's Metal2
    runs. Each must lie on the fingers of the pair whose sources it joins,
    so a latch whose track fingers are the shorter puts its track run above
    its hold run.

    Every returned point is (x, y) on the canvas. The track and clock gates
    are reached on Metal2 pads (track gates also on a Metal3 pad), VBNL is
    joined to the bias track, QP ends on its Metal2 run and QN on its Metal3
    run at the upper load's head.
    """
    place = Placement(canvas, origin, mirrored)
    name = prefix.lower()

    def device(role):
        return circuit.device(f"{name}{role}")

    # tails share their middle column, then the three pairs each share one
    tail_a, tail_b = device("tail_a"), device("tail_b")
    tail_x = EDGE_GAP
    tail_columns, tail_b_columns, tail_b_x = strip_columns(tail_a, tail_b, tail_x)
    tail_columns = tail_columns + tail_b_columns[1:]
    x = tail_b_x + extent(tail_b) + DEVICE_GAP
    strips = {}
    for first, second in (("clock_p", "clock_n"), ("hold_p", "hold_n"), ("track_p", "track_n")):
        a, b = device(first), device(second)
        left, right, second_x = strip_columns(a, b, x)
        strips[first] = (a, x, left)
        strips[second] = (b, second_x, right)
        x = second_x + extent(b) + DEVICE_GAP

    # devices
    tail_top = TAIL_BOTTOM + tail_a.width / tail_a.fingers
    place.nmos(tail_a, tail_x, TAIL_BOTTOM)
    place.nmos(tail_b, tail_b_x, TAIL_BOTTOM)
    for mos, origin_x, _ in strips.values():
        place.nmos(mos, origin_x, STRIP_TOP - mos.width / mos.fingers)

    # tail sources to the VSS rail, tail gates to the VBNL track
    for source in tail_columns[0::2]:
        place.box("Metal1", source - COLUMN / 2, 0, source + COLUMN / 2, TAIL_BOTTOM)
    gate_x = tail_columns[len(tail_columns) // 2]
    place.box("GatPoly", tail_x + devices.finger_x(tail_a)[0][0], tail_top + rules.GATE_ENDCAP,
              tail_b_x + devices.finger_x(tail_b)[-1][1], tail_top + rules.GATE_ENDCAP + GATE_BAR)
    tail_gate_y = tail_top + rules.GATE_ENDCAP + GATE_BAR / 2
    vbnl_y = template.bias_y("VBNL")
    place.contact(gate_x, tail_gate_y)
    place.via("Metal1", gate_x, tail_gate_y, lower_pad=rules.GATE_VIA_PAD)
    place.wire("Metal2", gate_x, tail_gate_y, gate_x, vbnl_y)
    place.via("Metal2", gate_x, vbnl_y)

    # tail node, track node and hold node on Metal2 inside the strips
    clock_p, clock_n = strips["clock_p"][2], strips["clock_n"][2]
    hold_p, hold_n = strips["hold_p"][2], strips["hold_n"][2]
    track_p, track_n = strips["track_p"][2], strips["track_n"][2]
    track_run_y, hold_run_y = runs_y
    runs = (
        (TAIL_RUN_Y, tail_columns[1::2] + sources(clock_p, True) + sources(clock_n, False)[1:]),
        (track_run_y, drains(clock_p, True) + sources(track_p, True) + sources(track_n, False)[1:]),
        (hold_run_y, drains(clock_n, False) + sources(hold_p, True) + sources(hold_n, False)[1:]),
    )
    for y, columns in runs:
        for column in columns:
            place.via("Metal1", column, y)
        place.wire("Metal2", min(columns), y, max(columns), y)

    # gates: clock gates over their second columns, the outer pair devices'
    # gates over their outer columns and the inner ones' over their last
    # sources, so that the QP drains leave upwards clear of them
    contacts = {
        "clock_p": clock_p[1], "clock_n": clock_n[1],
        "hold_p": hold_p[0], "hold_n": sources(hold_n, False)[-1],
        "track_p": track_p[0], "track_n": sources(track_n, False)[-1],
    }
    for role, contact_x in contacts.items():
        mos, origin_x, _ = strips[role]
        gate_y = gate_bar(place, mos, origin_x, STRIP_TOP, contact_x)
        gate_contact(place, contact_x, gate_y)
    gate_y = STRIP_TOP + rules.GATE_ENDCAP + GATE_BAR / 2
    for role in ("track_p", "track_n"):
        place.via("Metal2", contacts[role], gate_y, lower_pad=TALL_PAD, upper_pad=WIDE_PAD)

    # loads stacked over the hold and track pairs, signal heads over the
    # track pair's QP drain and VDD heads over the hold pair
    load_p, load_n = device("load_p"), device("load_n")
    head_x = track_n[1]
    inner = devices.RPPD_HEAD
    for load, y in ((load_p, LOWER_LOAD_Y), (load_n, UPPER_LOAD_Y)):
        place.rppd(load, head_x - inner - load.length, y)
    along, across = devices.RPPD_HEAD_PAD
    vdd_x = head_x - 2 * inner - load_p.length
    place.box("Metal1", vdd_x - along / 2, LOWER_LOAD_Y - across / 2, vdd_x + along / 2, template.height)

    # QN: a Metal2 run under the QP drain exits, up to the upper load on Metal3
    qn_drains = drains(hold_p, True) + drains(track_p, True)
    qp_drains = drains(hold_n, False) + drains(track_n, False)
    for column in qn_drains:
        place.via("Metal1", column, QN_RUN_Y)
    place.wire("Metal2", qn_drains[0], QN_RUN_Y, qn_drains[-1], QN_RUN_Y)
    place.wire("Metal2", contacts["hold_n"], QN_RUN_Y, contacts["hold_n"], gate_y)
    riser = qn_drains[-1]
    place.wire("Metal2", riser, QN_RUN_Y, riser, QN_RISE_Y)
    place.via("Metal2", riser, QN_RISE_Y)
    place.wire("Metal3", riser, QN_RISE_Y, riser, UPPER_LOAD_Y)
    place.wire("Metal3", riser, UPPER_LOAD_Y, head_x, UPPER_LOAD_Y)
    place.via("Metal1", head_x, UPPER_LOAD_Y, upper_pad=(LONE, LONE))
    place.via("Metal2", head_x, UPPER_LOAD_Y, lower_pad=(LONE, LONE))

    # QP: drains up to a Metal2 run through the lower load's head, with the hold_p gate
    for column in qp_drains:
        place.via("Metal1", column, EXIT_Y)
        place.wire("Metal2", column, EXIT_Y, column, QP_RUN_Y)
    place.wire("Metal2", contacts["hold_p"], gate_y, contacts["hold_p"], QP_RUN_Y)
    place.wire("Metal2", contacts["hold_p"], QP_RUN_Y, head_x, QP_RUN_Y)
    place.via("Metal1", head_x, LOWER_LOAD_Y)

    return {
        "DP": (place.x(contacts["track_p"]), gate_y),
        "DN": (place.x(contacts["track_n"]), gate_y),
        "CKP": (place.x(contacts["clock_p"]), gate_y),
        "CKN": (place.x(contacts["clock_n"]), gate_y),
        "QP": (place.x(head_x), QP_RUN_Y),
        "QN": (place.x(head_x), UPPER_LOAD_Y),
        "QN_RISE": (place.x(riser), QN_RISE_Y),
        "QP_DRAIN": (place.x(qp_drains[-1]), EXIT_Y),
        "QP_END": (place.x(contacts["hold_p"]), QP_RUN_Y),
    }


def build(template):
    circuit = CMLLATCH_1
    width = template.snap_width(core_width(circuit) + EDGE_MARGIN)
    frame = Frame(template, circuit.name, width, circuit.ports)
    canvas = frame.draw()
    ports = draw(canvas, template, circuit)

    # DP: stub, stack to Metal4, run over the devices, stack down to the gate
    dp_x, gate_y = ports["DP"]
    dp_y = frame.stub("DP", "left", DP_RISER_X)
    canvas.stack("Metal2", "Metal4", DP_RISER_X, dp_y)
    canvas.wire("Metal4", DP_RISER_X, dp_y, DP_RISER_X, DP_RUN_Y)
    canvas.wire("Metal4", DP_RISER_X, DP_RUN_Y, dp_x, DP_RUN_Y)
    canvas.wire("Metal4", dp_x, DP_RUN_Y, dp_x, gate_y)
    canvas.via("Metal3", dp_x, gate_y, lower_pad=WIDE_PAD)

    # DN: stub, Metal2 drop under the VBNL track, stack to Metal4, run, stack down
    dn_x, _ = ports["DN"]
    dn_y = frame.stub("DN", "left", DN_RISER_X)
    canvas.wire("Metal2", DN_RISER_X, dn_y, DN_RISER_X, DN_LANDING_Y)
    canvas.stack("Metal2", "Metal4", DN_RISER_X, DN_LANDING_Y)
    canvas.wire("Metal4", DN_RISER_X, DN_LANDING_Y, dn_x, DN_LANDING_Y)
    canvas.wire("Metal4", dn_x, DN_LANDING_Y, dn_x, gate_y)
    canvas.via("Metal3", dn_x, gate_y, lower_pad=WIDE_PAD)

    # clocks on Metal2 from their stubs down to the gates
    for port in ("CKP", "CKN"):
        x, y = ports[port]
        stub_y = frame.stub(port, "left", x)
        canvas.wire("Metal2", x, stub_y, x, y)

    # outputs straight out
    qp_x, qp_y = ports["QP"]
    stub_y = template.signal_y("QP")
    canvas.wire("Metal2", qp_x, qp_y, qp_x, stub_y)
    frame.stub("QP", "right", qp_x)
    qn_x, qn_y = ports["QN"]
    drop_x = width - QN_DROP_INSET
    canvas.wire("Metal3", qn_x, qn_y, drop_x, qn_y)
    canvas.via("Metal2", drop_x, qn_y)
    frame.stub("QN", "right", drop_x)
    return canvas
