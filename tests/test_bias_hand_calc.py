import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from bislice import ngspice, schematic
from bislice.circuits import BIAS, CMLBUF_1

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "bislice_bias.spice"

CORNERS = {
    "tt": dict(vdd=1.2, temp=25, mos="mos_tt", res="res_typ", cap="cap_typ"),
    "ss": dict(vdd=1.08, temp=125, mos="mos_ss", res="res_wcs", cap="cap_wcs"),
}

# Buffers on VBN in the bias bench: fifteen of the lane and the measured one
BUFFERS_ON_VBN = 16

HEADER = """* {title}, {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.option seed=1
.temp {temp}
"""


def load_resistance(corner, width=0.5, length=2.65):
    """One rppd by hand, in ohms, from the kit's model cards.

    cornerRES.lib gives rsh_rppd: 260 ohm/sq (res_typ), 286 ohm/sq (res_wcs).
    Subcircuit rppd in resistors_mod.lib, with b = 0: leff = l,
    weff = w + 0.006 um, and each head rz = rzspec / w with rzspec = 35e-6 ohm m.
    Model res_rppd (r3_cmc) adds xw = 0.006 um of width, takes depletion as
    1 - dfinf sqrt(dp) with dfinf = 1e-4 and dp = 1000, and has tc1 = 170e-6 /K
    and tc2 = 0.4e-6 /K^2 on the body and tc1rc = -950e-6 /K on the heads,
    all about tnom = 27 C, r3_cmc's default, since the card sets none.
    """
    sheet = {"res_typ": 260.0, "res_wcs": 286.0}[corner["res"]]
    delta = corner["temp"] - 27.0
    body_width = width + 0.006 + 0.006
    body = sheet * length / body_width * (1 - 1e-4 * math.sqrt(1000.0)) * (1 + delta * (170e-6 + delta * 0.4e-6))
    head = 35e-6 / (width * 1e-6) * (1 + delta * -950e-6)
    return body + 2 * head


# Netlist cards

@dataclass(frozen=True)
class Card:
    name: str
    nodes: tuple
    model: str
    words: tuple

    def width(self):
        """Width in um, as both our netlists write it."""
        for word in self.words:
            key, _, value = word.partition("=")
            if key.lower() == "w" and value.lower().endswith("u"):
                return float(value[:-1])
        raise ValueError(f"{self.name} has no width in um")


def cards(text):
    """The X and C cards of a subcircuit text, continuation lines joined."""
    joined = text.replace("\n+", " ")
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "XC":
            continue
        if words[0][0].upper() == "C":
            found.append(Card(words[0], (words[1].lower(), words[2].lower()), "", tuple(words[3:])))
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        found.append(Card(words[0], tuple(word.lower() for word in words[1:first - 1]), words[first - 1].lower(),
                          tuple(words[first:])))
    return found


def transistors(text, model, gate, channel):
    """The MOS cards of a model with this gate and these two channel nets, either way round."""
    return [card for card in cards(text)
            if card.model == model and card.nodes[1] == gate and {card.nodes[0], card.nodes[2]} == set(channel)]


def open_loop(text):
    """A copy of the bias slice whose replica tail takes its gate from a port of its own, VBN_LOOP.

    The tail is found by its nets, since signoff renumbers extracted devices.
    """
    tails = {card.name for card in transistors(text, "sg13_lv_nmos", "vbn", ("rep_tail", "vss"))}
    lines = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0] in tails:
            words[2] = "VBN_LOOP"
            line = " ".join(words)
        elif words and words[0].lower() == ".subckt":
            line = " ".join([".subckt", "bislice_bias_open", *words[2:], "VBN_LOOP"])
        elif words and words[0].lower() == ".ends":
            line = ".ends"
        lines.append(line)
    return "\n".join(lines) + "\n", tails


def probe(instance, model, parameter):
    """An operating-point parameter of a kit transistor, whose subcircuit holds one device named n<model>."""
    return f"@n.{instance.lower()}.n{model}[{parameter}]"


# Netlists under test

def schematic_bias():
    return schematic.subcircuit(BIAS, "spice")


def extracted_bias():
    assert EXTRACTED.is_file(), (f"no extracted bias slice at {EXTRACTED.relative_to(ROOT)}; "
                                 "run signoff extract signoff/bislice.toml bislice_bias")
    return EXTRACTED.read_text()


# The buffers are the schematic's in both cases, so the extracted case
# judges the extracted bias slice alone.
BUFFER = schematic.subcircuit(CMLBUF_1, "spice")


# Tail current against VSW / R_L

TAIL_DECK = HEADER + """{bias}
{buffer}
Vsupply vdd 0 {vdd}
Einp inp 0 vdd 0 1
Einn inn 0 vdd 0 0.666666666667
Xbias vbn vbnl vdd 0 bislice_bias
Vmeasured vdd vdd_measured 0
Xbuffer inp inn outp outn vbn vdd_measured 0 bislice_cmlbuf_1
Xload vdd load_low vdd rppd w=0.5u l=2.65u
Vload load_low load_bottom 0
Eload load_bottom 0 vdd 0 0.666666666667
.control
op
let tail_current = i(vmeasured)
let load_current = i(vload)
let swing = v(vdd) - v(load_low)
echo "tail_current = $&tail_current"
echo "load_current = $&load_current"
echo "swing = $&swing"
.endc
.end
"""


def check_tail_current(bias, corner_name, folder):
    corner = CORNERS[corner_name]
    deck = TAIL_DECK.format(title="bislice_bias tail current", corner=corner_name, bias=bias, buffer=BUFFER, **corner)
    figures = ngspice.run(deck, folder, ["tail_current", "load_current", "swing"], f"tail current at {corner_name}")
    swing = corner["vdd"] / 3
    resistance = load_resistance(corner)
    hand = swing / resistance
    simulated_resistance = figures["swing"] / figures["load_current"]
    print(f"{corner_name}: R_L by hand {resistance:.1f} ohm, simulated {simulated_resistance:.1f} ohm; "
          f"I_T by hand {hand * 1e6:.1f} uA, buffer {figures['tail_current'] * 1e6:.1f} uA")

    assert figures["swing"] == pytest.approx(swing, rel=1e-6)
    assert simulated_resistance == pytest.approx(resistance, rel=0.02), figures
    assert figures["tail_current"] == pytest.approx(hand, rel=0.10), (hand, figures)


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_tail_current_is_vsw_over_r_load(corner, tmp_path):
    check_tail_current(schematic_bias(), corner, tmp_path)


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_tail_current_is_vsw_over_r_load(corner, tmp_path):
    check_tail_current(extracted_bias(), corner, tmp_path)


# Dominant pole of the loop against R_out C_VBN

# The loop opens at the replica tail's gate for AC only: a large inductor
# from VBN holds the gate at VBN's operating point, and a large capacitor
# injects the test signal. The corner of that pair lies near 5 uHz.
POLE_DECK = HEADER + """{bias}
{buffer}
Vsupply vdd 0 {vdd}
Einp inp 0 vdd 0 1
Einn inn 0 vdd 0 0.666666666667
Xbias vbn vbnl vdd 0 vbn_loop bislice_bias_open
Lloop vbn vbn_loop 1e9
Cinject vbn_loop inject 1
Vinject inject 0 dc 0 ac 1
{buffers}
.control
op
{probes}
ac dec 100 1 10g
let gain = mag(v(vbn))
let dc_gain = gain[0]
let below = gain - dc_gain / sqrt(2)
meas ac pole_hz when below=0 fall=1
echo "dc_gain = $&dc_gain"
.endc
.end
"""


def check_dominant_pole(bias, corner_name, folder):
    corner = CORNERS[corner_name]
    opened, tails = open_loop(bias)
    replica_tail = BIAS.device("rep_tail")
    assert sum(card.width() for card in cards(opened) if card.name in tails) == pytest.approx(replica_tail.width)

    output_devices = (transistors(opened, "sg13_lv_nmos", "vref", ("vbn", "ota"))
                      + transistors(opened, "sg13_lv_pmos", "ota_diode", ("vbn", "vdd")))
    output_widths = {model: sum(card.width() for card in output_devices if card.model == model)
                     for model in ("sg13_lv_nmos", "sg13_lv_pmos")}
    assert output_widths == pytest.approx({"sg13_lv_nmos": BIAS.device("ota_in_ref").width,
                                           "sg13_lv_pmos": BIAS.device("ota_load_out").width})

    gates = [(f"xbias.{card.name}", card.model) for card in cards(opened)
             if card.model.startswith("sg13_lv") and card.nodes[1] == "vbn"]
    buffer_gates = [card for card in cards(BUFFER) if card.model.startswith("sg13_lv") and card.nodes[1] == "vbn"]
    gates += [(f"xlane{lane}.{card.name}", card.model) for lane in range(BUFFERS_ON_VBN) for card in buffer_gates]
    wires = sum(float(card.words[0]) for card in cards(opened) if card.model == "" and "vbn" in card.nodes)

    # PSP's cgg leaves out the overlap capacitances, which it gives as cgsol
    # and cgdol; at L = 0.26 um they are 40% of a buffer tail's gate.
    lines, names = [], []
    for index, (path, model) in enumerate(gates):
        terms = " + ".join(probe(path, model, part) for part in ("cgg", "cgsol", "cgdol"))
        lines.append(f"let gate_{index} = {terms}")
        names.append(f"gate_{index}")
    for index, card in enumerate(output_devices):
        lines.append(f"let gds_{index} = {probe(f'xbias.{card.name}', card.model, 'gds')}")
        names.append(f"gds_{index}")
    lines += [f'echo "{name} = $&{name}"' for name in names]
    buffers = "\n".join(f"Xlane{lane} inp inn outp{lane} outn{lane} vbn vdd 0 bislice_cmlbuf_1"
                        for lane in range(BUFFERS_ON_VBN))

    deck = POLE_DECK.format(title="bislice_bias open loop", corner=corner_name, bias=opened, buffer=BUFFER,
                            buffers=buffers, probes="\n".join(lines), **corner)
    figures = ngspice.run(deck, folder, names + ["pole_hz", "dc_gain"], f"open loop at {corner_name}")

    output_resistance = 1 / sum(figures[f"gds_{index}"] for index in range(len(output_devices)))
    capacitance = wires + sum(figures[f"gate_{index}"] for index in range(len(gates)))
    hand = 1 / (2 * math.pi * output_resistance * capacitance)
    print(f"{corner_name}: R_out {output_resistance / 1e3:.1f} kohm, C_VBN {capacitance * 1e15:.0f} fF "
          f"({wires * 1e15:.1f} fF of wire), pole by hand {hand / 1e6:.3f} MHz, "
          f"simulated {figures['pole_hz'] / 1e6:.3f} MHz, loop gain {figures['dc_gain']:.1f}")

    assert figures["dc_gain"] > 10, figures
    assert figures["pole_hz"] == pytest.approx(hand, rel=0.35), (hand, figures)


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_dominant_pole_is_r_out_c_vbn(corner, tmp_path):
    check_dominant_pole(schematic_bias(), corner, tmp_path)


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_dominant_pole_is_r_out_c_vbn(corner, tmp_path):
    check_dominant_pole(extracted_bias(), corner, tmp_path)
