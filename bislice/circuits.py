from dataclasses import dataclass, field


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    body: str
    width: float
    length: float

    @property
    def nets(self):
        return (self.plus, self.minus, self.body)


@dataclass(frozen=True)
class Instance:
    """A slice placed inside an assembly, with its nets in the slice's port order."""
    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    directions: dict
    devices: tuple = field(default_factory=tuple)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name}: no device {name}")


# CML buffer of the architecture plan (section Circuits, CML buffer). The
# pair is sized at ss by the rule that the fourth stage of a chain reaches
# 95% of VSW. The tail uses L = 0.26 um for output resistance and 12 um in
# all, enough to stay saturated at ss with the pair at balance (see the
# sizing note). It is two devices, one each side of the pair, since the
# kit's device generator stops at 10 um.
CMLBUF_1 = Circuit(
    name="bislice_cmlbuf_1",
    ports=("INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS"),
    directions={"INP": "input", "INN": "input", "OUTP": "output", "OUTN": "output",
                "VBN": "input", "VDD": "power", "VSS": "ground"},
    devices=(
        Mos("pair_p", "sg13_lv_nmos", "OUTN", "INP", "TAIL", "VSS", 6.0, 0.13, 2),
        Mos("pair_n", "sg13_lv_nmos", "OUTP", "INN", "TAIL", "VSS", 6.0, 0.13, 2),
        Mos("tail_a", "sg13_lv_nmos", "TAIL", "VBN", "VSS", "VSS", 6.0, 0.26, 3),
        Mos("tail_b", "sg13_lv_nmos", "TAIL", "VBN", "VSS", "VSS", 6.0, 0.26, 3),
        Resistor("load_p", "rppd", "VDD", "OUTP", "VDD", 0.5, 2.65),
        Resistor("load_n", "rppd", "VDD", "OUTN", "VDD", 0.5, 2.65),
    ),
)



def _divider():
    """The reference string: 21 equal rppd units from VDD to VSS.

    VCKH is taken 3 units down (6/7 VDD) and VREF 7 units down (2/3 VDD,
    which is VDD - VSW). Equal units make both ratios independent of the
    sheet and head resistance.
    """
    nodes = ["VDD"] + [f"DIV{index}" for index in range(1, 21)] + ["VSS"]
    nodes[3] = "VCKH"
    nodes[7] = "VREF"
    return tuple(Resistor(f"div_{index + 1}", "rppd", nodes[index], nodes[index + 1], "VSS", 0.5, 2.65)
                 for index in range(21))


def _ota(prefix, replica, output, tail):
    """Five-transistor OTA: the replica drain on the diode side, VREF on the output side."""
    return (
        Mos(f"{prefix}_in_rep", "sg13_lv_nmos", f"{tail}_DIODE", replica, tail, "VSS", 1.0, 1.0, 1),
        Mos(f"{prefix}_in_ref", "sg13_lv_nmos", output, "VREF", tail, "VSS", 1.0, 1.0, 1),
        Mos(f"{prefix}_load_diode", "sg13_lv_pmos", f"{tail}_DIODE", f"{tail}_DIODE", "VDD", "VDD", 4.0, 0.5, 2),
        Mos(f"{prefix}_load_out", "sg13_lv_pmos", output, f"{tail}_DIODE", "VDD", "VDD", 4.0, 0.5, 2),
        Mos(f"{prefix}_tail", "sg13_lv_nmos", tail, "NB", "VSS", "VSS", 4.0, 1.0, 2),
    )


# Replica bias of the architecture plan (section Bias slice). Each replica
# is half a stage built from the buffer's own units: two load resistors in
# series (2 R_L), one 3 um finger of the pair and one 6 um tail half, so it
# carries I_T / 2 at the buffer's current density and drops VSW. The VBNL
# replica adds the latch's clock device, held on at VCKH = 6/7 VDD, which
# stands for the clock buffer's high level (a shift of VDD / 7, 0.154 V at
# ss and 0.171 V at tt). The OTA tails are four times as wide as ref_diode,
# which the rhigh reference feeds, but they work in triode and carry only 3.1
# times its current at tt and 2.2 times at ss. The decoupling devices are
# NMOS capacitors to VSS and set each loop's dominant pole (the bias slice's
# design note gives the reasons for these sizes).
BIAS = Circuit(
    name="bislice_bias",
    ports=("VBN", "VBNL", "VDD", "VSS"),
    directions={"VBN": "output", "VBNL": "output", "VDD": "power", "VSS": "ground"},
    devices=(
        Resistor("rep_load_a", "rppd", "VDD", "REP_MID", "VDD", 0.5, 2.65),
        Resistor("rep_load_b", "rppd", "REP_MID", "REP", "VDD", 0.5, 2.65),
        Mos("rep_pair", "sg13_lv_nmos", "REP", "VDD", "REP_TAIL", "VSS", 3.0, 0.13, 1),
        Mos("rep_tail", "sg13_lv_nmos", "REP_TAIL", "VBN", "VSS", "VSS", 6.0, 0.26, 3),
        Resistor("repl_load_a", "rppd", "VDD", "REPL_MID", "VDD", 0.5, 2.65),
        Resistor("repl_load_b", "rppd", "REPL_MID", "REPL", "VDD", 0.5, 2.65),
        Mos("repl_data", "sg13_lv_nmos", "REPL", "VDD", "REPL_STACK", "VSS", 3.0, 0.13, 1),
        Mos("repl_clock", "sg13_lv_nmos", "REPL_STACK", "VCKH", "REPL_TAIL", "VSS", 3.0, 0.13, 1),
        Mos("repl_tail", "sg13_lv_nmos", "REPL_TAIL", "VBNL", "VSS", "VSS", 6.0, 0.26, 3),
        *_ota("ota", "REP", "VBN", "OTA"),
        *_ota("otal", "REPL", "VBNL", "OTAL"),
        Resistor("ref_res", "rhigh", "VDD", "NB", "VDD", 0.5, 14.0),
        Mos("ref_diode", "sg13_lv_nmos", "NB", "NB", "VSS", "VSS", 1.0, 1.0, 1),
        *_divider(),
        Mos("decap_a", "sg13_lv_nmos", "VSS", "VBN", "VSS", "VSS", 5.0, 7.5, 2),
        Mos("decap_b", "sg13_lv_nmos", "VSS", "VBN", "VSS", "VSS", 5.0, 6.0, 2),
        Mos("decap_c", "sg13_lv_nmos", "VSS", "VBN", "VSS", "VSS", 2.5, 8.4, 1),
        Mos("decapl", "sg13_lv_nmos", "VSS", "VBNL", "VSS", "VSS", 2.5, 6.0, 1),
    ),
)


def _tail(prefix="", suffix="", node="TAIL"):
    return (
        Mos(f"{prefix}tail_a{suffix}", "sg13_lv_nmos", node, "VBN", "VSS", "VSS", 6.0, 0.26, 3),
        Mos(f"{prefix}tail_b{suffix}", "sg13_lv_nmos", node, "VBN", "VSS", "VSS", 6.0, 0.26, 3),
    )


def _inverter(name, input_net, output_net, nmos_width, pmos_width, fingers=1):
    return (
        Mos(f"{name}_n", "sg13_lv_nmos", output_net, input_net, "VSS", "VSS", nmos_width, 0.13, fingers),
        Mos(f"{name}_p", "sg13_lv_pmos", output_net, input_net, "VDD", "VDD", pmos_width, 0.13, fingers),
    )


# CMOS to CML converter of the architecture plan (section Circuits). A
# drives the complement inverter and the first inverter of the true path,
# and the buffer's own pair, tail and loads follow. The converter's note
# gives the reasons for the inverter sizes.
CMOS2CML_1 = Circuit(
    name="bislice_cmos2cml_1",
    ports=("A", "OUTP", "OUTN", "VBN", "VDD", "VSS"),
    directions={"A": "input", "OUTP": "output", "OUTN": "output",
                "VBN": "input", "VDD": "power", "VSS": "ground"},
    devices=(
        *_inverter("inv_complement", "A", "AN", 2.0, 3.6, 2),
        *_inverter("inv_first", "A", "AF", 2.0, 3.6, 2),
        *_inverter("inv_true", "AF", "AT", 2.75, 3.6, 2),
        Mos("pair_p", "sg13_lv_nmos", "OUTN", "AT", "TAIL", "VSS", 6.0, 0.13, 2),
        Mos("pair_n", "sg13_lv_nmos", "OUTP", "AN", "TAIL", "VSS", 6.0, 0.13, 2),
        *_tail(),
        Resistor("load_p", "rppd", "VDD", "OUTP", "VDD", 0.5, 2.65),
        Resistor("load_n", "rppd", "VDD", "OUTN", "VDD", 0.5, 2.65),
    ),
)

# CML to CMOS converter of the architecture plan (section Circuits). The
# mirror's output sits on the INN side, so that Y is high while INP is
# above INN after the two restoring inverters. The pair and tail are the
# buffer's, so the last buffer of a lane sees a buffer's load. PMOS fingers
# stay within the well band's pSD edges, and each inverter's NMOS and PMOS
# share their fingers. The mirror and inverters split the rise and fall
# mismatch between tt and ss, as the converter's note describes.
CML2CMOS_1 = Circuit(
    name="bislice_cml2cmos_1",
    ports=("INP", "INN", "Y", "VBN", "VDD", "VSS"),
    directions={"INP": "input", "INN": "input", "Y": "output",
                "VBN": "input", "VDD": "power", "VSS": "ground"},
    devices=(
        Mos("pair_p", "sg13_lv_nmos", "DIODE", "INP", "TAIL", "VSS", 6.0, 0.13, 2),
        Mos("pair_n", "sg13_lv_nmos", "MIRROR", "INN", "TAIL", "VSS", 6.0, 0.13, 2),
        *_tail(),
        Mos("mirror_diode", "sg13_lv_pmos", "DIODE", "DIODE", "VDD", "VDD", 6.8, 0.13, 4),
        Mos("mirror_out", "sg13_lv_pmos", "MIRROR", "DIODE", "VDD", "VDD", 6.8, 0.13, 4),
        *_inverter("inv_restore", "MIRROR", "YN", 1.36, 3.4, fingers=2),
        *_inverter("inv_out", "YN", "Y", 2.4, 2.6, fingers=2),
    ),
)

# Tap and end slice of a lane (lane-height) and the filler (one row). Their
# wells, taps and rails come from the frame alone.
TAP = Circuit(
    name="bislice_tap",
    ports=("VDD", "VSS"),
    directions={"VDD": "power", "VSS": "ground"},
)

FILL = Circuit(
    name="bislice_fill",
    ports=("VDD", "VSS"),
    directions={"VDD": "power", "VSS": "ground"},
)

def _bit(index):
    """One bit row of a data lane: nets BIT<index>_P0 to _P3 and _N0 to _N3 join its slices."""
    true = [f"BIT{index}_P{stage}" for stage in range(4)]
    complement = [f"BIT{index}_N{stage}" for stage in range(4)]
    prefix = f"bit{index}"
    return (
        Instance(f"{prefix}_convert_in", "bislice_cmos2cml_1",
                 (f"D[{index}]", true[0], complement[0], "VBN", "VDD", "VSS")),
        *(Instance(f"{prefix}_buffer_{stage}", "bislice_cmlbuf_1",
                   (true[stage - 1], complement[stage - 1], true[stage], complement[stage], "VBN", "VDD", "VSS"))
          for stage in (1, 2, 3)),
        Instance(f"{prefix}_convert_out", "bislice_cml2cmos_1",
                 (true[3], complement[3], f"Q[{index}]", "VBN", "VDD", "VSS")),
    )


# One data lane of the architecture plan (sections Slices and Template):
# the lane-height bias and tap slices, then three bit rows. VBNL of the bias
# slice reaches only the rows' idle VBNL tracks, as a data lane has no latch.
LANE_BITS = 3
LANE3 = Circuit(
    name="bislice_lane3",
    ports=(*(f"D[{index}]" for index in range(LANE_BITS)), *(f"Q[{index}]" for index in range(LANE_BITS)), "VDD", "VSS"),
    directions={**{f"D[{index}]": "input" for index in range(LANE_BITS)},
                **{f"Q[{index}]": "output" for index in range(LANE_BITS)},
                "VDD": "power", "VSS": "ground"},
    devices=(
        Instance("bias", "bislice_bias", ("VBN", "VBNL", "VDD", "VSS")),
        Instance("tap", "bislice_tap", ("VDD", "VSS")),
        *(device for index in range(LANE_BITS) for device in _bit(index)),
    ),
)

# CML clock buffer of the architecture plan (section CML latch and
# divide-by-2): the buffer with RCM between its loads and VDD. RCM is one
# rppd of R_L's length at 7/3 of its width (1.165 um on the 5 nm grid), so
# the shift I_T RCM is VDD / 7 at every corner and the clock's high level is
# the bias slice's VCKH.
def _clock_core(suffix=""):
    tail, cm = f"TAIL{suffix.upper()}", f"CM{suffix.upper()}"
    return (
        Mos(f"pair_p{suffix}", "sg13_lv_nmos", "OUTN", "INP", tail, "VSS", 6.0, 0.13, 2),
        Mos(f"pair_n{suffix}", "sg13_lv_nmos", "OUTP", "INN", tail, "VSS", 6.0, 0.13, 2),
        *_tail(suffix=suffix, node=tail),
        Resistor(f"load_p{suffix}", "rppd", cm, "OUTP", "VDD", 0.5, 2.65),
        Resistor(f"load_n{suffix}", "rppd", cm, "OUTN", "VDD", 0.5, 2.65),
        Resistor(f"load_cm{suffix}", "rppd", "VDD", cm, "VDD", 1.165, 2.65),
    )


CLOCK_PORTS = ("INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS")
CLOCK_DIRECTIONS = {"INP": "input", "INN": "input", "OUTP": "output", "OUTN": "output",
                    "VBN": "input", "VDD": "power", "VSS": "ground"}

# One core of the clock buffer, the geometry that the layout draws twice
CMLCLK_CORE = Circuit(name="bislice_cmlclk_core", ports=CLOCK_PORTS, directions=CLOCK_DIRECTIONS,
                      devices=_clock_core())

# The clock buffer is two cores in parallel, each with its own RCM and tail
# node, since it drives the clock pairs of both of the divider's latches
# (design note of the latch and divider, section Rate). Each core keeps the
# buffer's current density, so the levels are those of one core.
CMLCLK_1 = Circuit(name="bislice_cmlclk_1", ports=CLOCK_PORTS, directions=CLOCK_DIRECTIONS,
                   devices=(*_clock_core("_a"), *_clock_core("_b")))


@dataclass(frozen=True)
class LatchSizes:
    """Widths in um and finger counts of a latch's three pairs."""
    track: float
    track_fingers: int
    hold: float
    hold_fingers: int
    clock: float
    clock_fingers: int


# The latch cell's pairs. The track pair is 5 um, the narrowest that keeps
# the static swing at ss above 90% of VSW, and the hold pair 6 um, since a
# hold pair narrower than the track pair let the data overturn the held
# state (the latch's design note gives the sweep). The clock pair is the
# buffer's, at the current density of the bias slice's VBNL replica.
LATCH_SIZES = LatchSizes(track=5.0, track_fingers=2, hold=6.0, hold_fingers=2, clock=6.0, clock_fingers=2)

# The divider's latches drive only each other and the output load, so they
# are sized for rate (design note of the latch and divider, section Rate). A
# wider clock pair leaves the tail more headroom in the three-high stack at
# ss, a narrower track pair and a wider hold pair lighten the output nodes
# and regenerate faster, and their fingers keep every strip on the latch's
# floor plan.
DIVIDER_SIZES = LatchSizes(track=3.8, track_fingers=2, hold=9.0, hold_fingers=3, clock=9.0, clock_fingers=3)


def _latch(prefix, data_p, data_n, clock_p, clock_n, out_p, out_n, sizes=LATCH_SIZES):
    """The thesis latch: track and hold pairs over a clock pair over one tail on VBNL.

    The track pair follows DP while CKP is high, and the cross-coupled hold
    pair keeps the state while CKN is high. The tail is the buffer's, so the
    tail current follows the VBNL replica.
    """
    track, hold, tail = f"{prefix}TRACK", f"{prefix}HOLD", f"{prefix}TAIL"
    name = prefix.lower()
    return (
        Mos(f"{name}track_p", "sg13_lv_nmos", out_n, data_p, track, "VSS", sizes.track, 0.13, sizes.track_fingers),
        Mos(f"{name}track_n", "sg13_lv_nmos", out_p, data_n, track, "VSS", sizes.track, 0.13, sizes.track_fingers),
        Mos(f"{name}hold_p", "sg13_lv_nmos", out_n, out_p, hold, "VSS", sizes.hold, 0.13, sizes.hold_fingers),
        Mos(f"{name}hold_n", "sg13_lv_nmos", out_p, out_n, hold, "VSS", sizes.hold, 0.13, sizes.hold_fingers),
        Mos(f"{name}clock_p", "sg13_lv_nmos", track, clock_p, tail, "VSS", sizes.clock, 0.13, sizes.clock_fingers),
        Mos(f"{name}clock_n", "sg13_lv_nmos", hold, clock_n, tail, "VSS", sizes.clock, 0.13, sizes.clock_fingers),
        Mos(f"{name}tail_a", "sg13_lv_nmos", tail, "VBNL", "VSS", "VSS", 6.0, 0.26, 3),
        Mos(f"{name}tail_b", "sg13_lv_nmos", tail, "VBNL", "VSS", "VSS", 6.0, 0.26, 3),
        Resistor(f"{name}load_p", "rppd", "VDD", out_p, "VDD", 0.5, 2.65),
        Resistor(f"{name}load_n", "rppd", "VDD", out_n, "VDD", 0.5, 2.65),
    )


CMLLATCH_1 = Circuit(
    name="bislice_cmllatch_1",
    ports=("DP", "DN", "CKP", "CKN", "QP", "QN", "VBNL", "VDD", "VSS"),
    directions={"DP": "input", "DN": "input", "CKP": "input", "CKN": "input",
                "QP": "output", "QN": "output", "VBNL": "input", "VDD": "power", "VSS": "ground"},
    devices=_latch("", "DP", "DN", "CKP", "CKN", "QP", "QN"),
)

# Divide-by-2 of the thesis (fig. 4.8): the master tracks while CKP is low
# and takes the slave's output crossed, the slave tracks while CKP is high,
# so QP toggles on each rising edge of CKP.
CMLDIV2_1 = Circuit(
    name="bislice_cmldiv2_1",
    ports=("CKP", "CKN", "QP", "QN", "VBNL", "VDD", "VSS"),
    directions={"CKP": "input", "CKN": "input", "QP": "output", "QN": "output",
                "VBNL": "input", "VDD": "power", "VSS": "ground"},
    devices=(
        *_latch("MASTER_", "QN", "QP", "CKN", "CKP", "MP", "MN", DIVIDER_SIZES),
        *_latch("SLAVE_", "MP", "MN", "CKP", "CKN", "QP", "QN", DIVIDER_SIZES),
    ),
)

CIRCUITS = {circuit.name: circuit for circuit in
            (CMLBUF_1, BIAS, CMOS2CML_1, CML2CMOS_1, TAP, FILL, LANE3, CMLCLK_1, CMLLATCH_1, CMLDIV2_1)}
