from ..circuits import CMLDIV2_1
from ..frame import Frame
from . import cmllatch

# routing, um
CKN_ENTRY_X = 0.6
CKP_RUN_Y = 1.2
CKN_RUN_Y = 6.96
# The high clock run is narrowed to keep the Metal4 space to the VDD rail's
# via stacks while it stays clear of the Metal3 at the upper loads' heads.
CKN_RUN_WIDTH = 0.2
DROP_INSET = cmllatch.QN_DROP_INSET
QN_OUT_Y = 6.3

LONE = cmllatch.LONE

# The divider's track fingers are shorter than its hold fingers, so the
# track node's run lies above the hold node's
RUNS_Y = (cmllatch.HOLD_RUN_Y, cmllatch.TRACK_RUN_Y)


def stack_down(canvas, x, y):
    """From Metal4 down to a gate's Metal2 pad."""
    canvas.via("Metal3", x, y, lower_pad=(LONE, LONE))
    canvas.via("Metal2", x, y, lower_pad=(LONE, LONE))


def build(template):
    circuit = CMLDIV2_1
    halves = [cmllatch.core_width(circuit, prefix) for prefix in ("MASTER_", "SLAVE_")]
    width = template.snap_width(sum(halves) + cmllatch.DEVICE_GAP)
    frame = Frame(template, circuit.name, width, circuit.ports)
    canvas = frame.draw()

    # The slave is the master mirrored about the divider's right edge, so the
    # two track pairs face each other across the middle and the crossed
    # feedback stays short.
    master = cmllatch.draw(canvas, template, circuit, "MASTER_", runs_y=RUNS_Y)
    slave = cmllatch.draw(canvas, template, circuit, "SLAVE_", origin=width, mirrored=True, runs_y=RUNS_Y)
    gate_y = master["DP"][1]

    # MP to the slave's track_p gate: Metal4 over the middle
    mp_x, mp_y = master["QP"]
    target_x, _ = slave["DP"]
    canvas.stack("Metal2", "Metal4", mp_x, mp_y)
    canvas.wire("Metal4", mp_x, mp_y, target_x, mp_y)
    canvas.wire("Metal4", target_x, mp_y, target_x, gate_y)
    canvas.via("Metal3", target_x, gate_y, lower_pad=cmllatch.WIDE_PAD)

    # MN to the slave's track_n gate: the master's QN riser on along Metal3
    rise_x, rise_y = master["QN_RISE"]
    target_x, _ = slave["DN"]
    canvas.wire("Metal3", rise_x, rise_y, target_x, rise_y)
    canvas.wire("Metal3", target_x, rise_y, target_x, gate_y)

    # QP to the master's track_n gate: Metal2 under the slave's track_n gate pad
    drain_x, drain_y = slave["QP_DRAIN"]
    target_x, _ = master["DN"]
    canvas.wire("Metal2", drain_x, drain_y, target_x, drain_y)
    canvas.wire("Metal2", target_x, drain_y, target_x, gate_y)

    # QN to the master's track_p gate: Metal4 at the gate height
    rise_x, rise_y = slave["QN_RISE"]
    target_x, _ = master["DP"]
    canvas.via("Metal3", rise_x, rise_y)
    canvas.wire("Metal4", rise_x, rise_y, rise_x, gate_y)
    canvas.wire("Metal4", rise_x, gate_y, target_x, gate_y)
    canvas.via("Metal3", target_x, gate_y, lower_pad=cmllatch.WIDE_PAD)

    # CKP: stub to the master's clock_n gate, then a low Metal4 run to the slave's clock_p gate
    ckp_x, _ = master["CKN"]
    stub_y = frame.stub("CKP", "left", ckp_x)
    canvas.wire("Metal2", ckp_x, stub_y, ckp_x, gate_y)
    canvas.via("Metal2", ckp_x, gate_y, upper_pad=(LONE, LONE))
    canvas.via("Metal3", ckp_x, gate_y, lower_pad=(LONE, LONE))
    target_x, _ = slave["CKP"]
    canvas.wire("Metal4", ckp_x, gate_y, ckp_x, CKP_RUN_Y)
    canvas.wire("Metal4", ckp_x, CKP_RUN_Y, target_x, CKP_RUN_Y)
    canvas.wire("Metal4", target_x, CKP_RUN_Y, target_x, gate_y)
    stack_down(canvas, target_x, gate_y)

    # CKN: stub onto Metal3 over CKP to the master's clock_p gate, and a high
    # Metal4 run to the slave's clock_n gate
    ckn_x, _ = master["CKP"]
    stub_y = frame.stub("CKN", "left", CKN_ENTRY_X)
    canvas.via("Metal2", CKN_ENTRY_X, stub_y)
    canvas.wire("Metal3", CKN_ENTRY_X, stub_y, ckn_x, stub_y)
    canvas.wire("Metal3", ckn_x, stub_y, ckn_x, gate_y)
    canvas.via("Metal2", ckn_x, gate_y, lower_pad=(LONE, LONE))
    canvas.via("Metal3", CKN_ENTRY_X, stub_y)
    canvas.wire("Metal4", CKN_ENTRY_X, stub_y, CKN_ENTRY_X, CKN_RUN_Y, width=CKN_RUN_WIDTH)
    target_x, _ = slave["CKN"]
    canvas.wire("Metal4", CKN_ENTRY_X, CKN_RUN_Y, target_x, CKN_RUN_Y, width=CKN_RUN_WIDTH)
    canvas.wire("Metal4", target_x, CKN_RUN_Y, target_x, gate_y, width=CKN_RUN_WIDTH)
    stack_down(canvas, target_x, gate_y)

    # outputs: QP on along its run at the lower load's height, QN on Metal3
    # from its riser, between QP and the high clock run
    end_x, end_y = slave["QP_END"]
    drop_x = width - DROP_INSET
    stub_y = template.signal_y("QP")
    canvas.wire("Metal2", end_x, end_y, drop_x, end_y)
    canvas.wire("Metal2", drop_x, end_y, drop_x, stub_y)
    frame.stub("QP", "right", drop_x)
    qn_x, _ = slave["QN_RISE"]
    stub_y = template.signal_y("QN")
    canvas.wire("Metal3", qn_x, QN_OUT_Y, drop_x, QN_OUT_Y)
    canvas.wire("Metal3", drop_x, QN_OUT_Y, drop_x, stub_y)
    canvas.via("Metal2", drop_x, stub_y)
    frame.stub("QN", "right", drop_x)
    return canvas
