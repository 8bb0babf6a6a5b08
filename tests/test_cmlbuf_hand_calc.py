import math
import re
import tomllib
from pathlib import Path

import pytest

from bislice import ngspice
from bislice.circuits import CMLBUF_1
from test_bias_hand_calc import CORNERS, HEADER, cards, load_resistance, probe

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
BENCH = ROOT / "benches" / "cmlbuf.sp"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"
CASES = Path(__file__).resolve().parent / "cases" / "cmlbuf"
CELL = "bislice_cmlbuf_1"

# The bench's capacitor on each output, beside the next buffer
EXTRA_LOAD = 5e-15

# Agreement with the hand calculations
# C_L leaves out the driving buffer's own drain junctions and overlaps and
# the capacitance of its rppd loads, and the input edges are not steps, so
# the delay lies above 0.69 R_L C_L. The band is narrow enough that a factor
# of 2 either way, or an edge timed against the wrong one, falls outside it.
SWING_TOLERANCE = 3.0
DELAY_RATIO = (1.2, 1.9)

PRINTED_ONCE = ["tail_current_ua", "delay_rise_ps", "delay_fall_ps", "delay_ps", "common_mode_error_mv", "gain"]
PRINTED_TWICE = ["swing_pct_of_vsw", "stage4_swing_pct_of_vsw"]


def spec_limit(row, bound):
    rows = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[row][bound]


# Netlists

class NetlistError(ValueError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)", re.I)


def spice_number(word):
    match = VALUE.fullmatch(word)
    if not match:
        raise NetlistError(f"{word!r} is not a value")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def extracted(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    assert path.is_file(), f"no extracted netlist at {path}; run make extract"
    return path.read_text()


def subcircuit_lines(text, cell):
    """The lines of one subcircuit, continuations joined, from .subckt to its .ends."""
    lines = text.replace("\n+", " ").splitlines()
    start = next((index for index, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return lines[start:end + 1]
        if words and words[0].lower() == ".subckt":
            break
    raise NetlistError(f"subcircuit {cell} has no .ends")


def subcircuit_text(text):
    return "\n".join(subcircuit_lines(text, CELL))


def wiring_capacitance(text, cell, net):
    """The capacitors of the extracted subcircuit with one end on NET, summed, in farads."""
    total, found = 0.0, 0
    for line in subcircuit_lines(text, cell)[1:-1]:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise NetlistError(f"{cell}: capacitor without a value: {line.strip()!r}")
        value = spice_number(words[3])
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += value
            found += 1
    if not found:
        raise NetlistError(f"{cell}: no wiring capacitance on {net}")
    return total


# Bench

def printed_twice(output, name, where):
    """The two values that the bench prints under NAME, one for each output."""
    values = []
    for line in output.splitlines():
        match = ngspice.FIGURE.match(line)
        if not match or match.group(1).lower() != name:
            continue
        reading = ngspice.READING.fullmatch(match.group(2))
        if not reading:
            raise ngspice.SimulationError(f"{where}: {name} is not a number: {line.strip()!r}")
        value = float(reading.group(1))
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{where}: {name} is not finite")
        values.append(value)
    if len(values) != 2:
        raise ngspice.SimulationError(f"{where}: {name} printed {len(values)} times, not twice")
    return values


def run_bench(header, cells, folder, where):
    """benches/cmlbuf.sp under our own header, as signoff runs it with its own."""
    body = BENCH.read_text().split("\n", 1)[1]
    figures = ngspice.run(header + cells + "\n" + body, folder, PRINTED_ONCE, where)
    output = (Path(folder) / "ngspice.out").read_text()
    for name in PRINTED_TWICE:
        figures[name] = printed_twice(output, name, where)
    return figures


# Comparisons

def check_swing(swing_pct, hand_pct):
    assert abs(swing_pct - hand_pct) <= SWING_TOLERANCE, (
        f"swing {swing_pct:.2f}% of VSW, I_T R_L {hand_pct:.2f}% of VSW, "
        f"{swing_pct - hand_pct:+.2f} points against a tolerance of {SWING_TOLERANCE}")


def check_delay(edge, delay, hand):
    ratio = delay / hand
    low, high = DELAY_RATIO
    assert low <= ratio <= high, (
        f"{edge} delay {delay * 1e12:.2f} ps is {ratio:.3f} times 0.69 R_L C_L = {hand * 1e12:.2f} ps, "
        f"outside {low} to {high}")
    return ratio


# Input capacitance of the next buffer

# The kit's PSP model at balance gives cgg and the two overlaps. The drain
# overlap counts twice, since in a switch the drain moves by VSW against the
# gate's VSW.
GATE_DECK = HEADER + """.param vdd={vdd}
{bias}
{buffer}
Vsupply vdd 0 {{vdd}}
Xbias vbn vbnl vdd 0 bislice_bias
Vbalance balance 0 {{vdd - vdd / 6}}
Xnext balance balance outp outn vbn vdd 0 bislice_cmlbuf_1
.control
op
{probes}
.endc
.end
"""


def input_capacitance(buffer, bias, corner_name, folder):
    """Gate capacitance of the buffer's INP and of its INN, in farads."""
    pair = CMLBUF_1.device("pair_p")
    devices = {}
    for net in ("inp", "inn"):
        devices[net] = [card for card in cards(subcircuit_text(buffer))
                        if card.model == "sg13_lv_nmos" and card.nodes[1] == net]
        assert sum(card.width() for card in devices[net]) == pytest.approx(pair.width), (net, devices[net])

    lines, names = [], []
    for net, found in devices.items():
        for index, card in enumerate(found):
            name = f"{net}_{index}"
            path = f"xnext.{card.name}"
            lines.append(f"let {name} = " + " + ".join(
                [probe(path, card.model, "cgg"), probe(path, card.model, "cgsol"), f"2 * {probe(path, card.model, 'cgdol')}"]))
            names.append(name)
    lines += [f'echo "{name} = $&{name}"' for name in names]

    corner = CORNERS[corner_name]
    deck = GATE_DECK.format(title="bislice_cmlbuf_1 input capacitance", corner=corner_name, bias=bias,
                            buffer=buffer, probes="\n".join(lines), **corner)
    figures = ngspice.run(deck, folder, names, f"input capacitance at {corner_name}")
    return {net: sum(figures[f"{net}_{index}"] for index in range(len(found))) for net, found in devices.items()}


def load_capacitance(buffer, gates):
    """C_L of each output in the chain: its wiring, the next buffer's input wiring and gates, and the 5 fF."""
    return {output: wiring_capacitance(buffer, CELL, output) + wiring_capacitance(buffer, CELL, following)
            + gates[following.lower()] + EXTRA_LOAD
            for output, following in (("OUTP", "INP"), ("OUTN", "INN"))}


# Extracted buffer and bias slice at tt and ss

def test_extracted_netlists_are_present():
    for cell in (CELL, "bislice_bias"):
        extracted(cell)


@pytest.fixture(scope="module", params=list(CORNERS))
def extracted_run(request, tmp_path_factory):
    corner_name = request.param
    corner = CORNERS[corner_name]
    buffer, bias = extracted(CELL), extracted("bislice_bias")
    folder = tmp_path_factory.mktemp(f"cmlbuf_{corner_name}")
    header = HEADER.format(title="bislice_cmlbuf_1 bench", corner=corner_name, **corner) + f".param vdd={corner['vdd']}\n"
    figures = run_bench(header, bias + buffer, folder / "bench", f"cmlbuf bench at {corner_name}")
    gates = input_capacitance(buffer, bias, corner_name, folder / "gates")
    return corner_name, buffer, figures, gates


def test_extracted_swing_is_i_tail_times_r_load(extracted_run):
    corner_name, _, figures, _ = extracted_run
    corner = CORNERS[corner_name]
    resistance = load_resistance(corner)
    hand = 100 * figures["tail_current_ua"] * 1e-6 * resistance / (corner["vdd"] / 3)
    print(f"{corner_name}: I_T {figures['tail_current_ua']:.1f} uA, R_L {resistance:.1f} ohm, "
          f"I_T R_L {hand:.2f}% of VSW, swing {figures['swing_pct_of_vsw']}")

    for swing in figures["swing_pct_of_vsw"]:
        check_swing(swing, hand)


def test_extracted_delay_is_0p69_r_load_c_load(extracted_run):
    corner_name, buffer, figures, gates = extracted_run
    resistance = load_resistance(CORNERS[corner_name])
    loads = load_capacitance(buffer, gates)

    # The differential crossing sees the mean of the two outputs' loads
    capacitance = sum(loads.values()) / 2
    hand = 0.69 * resistance * capacitance
    print(f"{corner_name}: C_L {loads['OUTP'] * 1e15:.2f} fF (OUTP), {loads['OUTN'] * 1e15:.2f} fF (OUTN), "
          f"input gates {gates['inp'] * 1e15:.2f} fF, R_L {resistance:.1f} ohm, 0.69 R_L C_L {hand * 1e12:.2f} ps, "
          f"delay {figures['delay_rise_ps']:.2f} ps rising, {figures['delay_fall_ps']:.2f} ps falling, "
          f"ratio {figures['delay_rise_ps'] * 1e-12 / hand:.3f} and {figures['delay_fall_ps'] * 1e-12 / hand:.3f}")

    check_delay("rising", figures["delay_rise_ps"] * 1e-12, hand)
    check_delay("falling", figures["delay_fall_ps"] * 1e-12, hand)
    assert figures["delay_ps"] == pytest.approx(max(figures["delay_rise_ps"], figures["delay_fall_ps"]), rel=1e-5)


# The bench on stand-in cells

STANDIN_HEADER = """* bislice_cmlbuf_1 bench on stand-in cells
.param vdd=1.2 offset={offset} sense={sense} tail={tail}
.temp 25
"""


def run_standin(folder, offset=0.0, sense=1, tail=1):
    header = STANDIN_HEADER.format(offset=offset, sense=sense, tail=tail)
    cells = (CASES / "standin_cells.spice").read_text()
    return run_bench(header, cells, folder, "cmlbuf bench on stand-in cells")


def test_bench_figures_of_a_known_buffer(tmp_path):
    figures = run_standin(tmp_path)
    settled = 100 * math.tanh(0.4 / 0.1)

    assert figures["tail_current_ua"] == pytest.approx(0.4 / 1.5e3 * 1e6, rel=1e-4)
    assert figures["swing_pct_of_vsw"] == pytest.approx([settled, settled], abs=0.05)
    assert figures["stage4_swing_pct_of_vsw"] == pytest.approx([settled, settled], abs=0.05)
    assert figures["common_mode_error_mv"] == pytest.approx(0, abs=0.1)
    assert figures["gain"] == pytest.approx(0.4 / 0.1, rel=1e-3)
    assert figures["delay_rise_ps"] == pytest.approx(figures["delay_fall_ps"], abs=0.1)
    assert 10 < figures["delay_ps"] < 100


@pytest.mark.parametrize("offset, slower", [(0.05, "delay_rise_ps"), (-0.05, "delay_fall_ps")])
def test_bench_takes_the_slower_edge(offset, slower, tmp_path):
    figures = run_standin(tmp_path, offset=offset)
    faster = {"delay_rise_ps", "delay_fall_ps"} - {slower}

    assert figures[slower] > figures[faster.pop()] + 2, figures
    assert figures["delay_ps"] == pytest.approx(figures[slower], rel=1e-6)


def test_bench_fails_a_buffer_of_the_wrong_sense(tmp_path):
    figures = run_standin(tmp_path, sense=-1)

    assert figures["delay_ps"] > spec_limit("cmlbuf_delay", "max"), figures
    assert max(figures["swing_pct_of_vsw"]) < spec_limit("cmlbuf_swing", "min"), figures


def test_bench_fails_a_buffer_without_tail_current(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"measure\s+delay_fall"):
        run_standin(tmp_path, tail=0)


# Comparisons, just inside and just past each tolerance

def test_swing_tolerance():
    check_swing(100.0 + SWING_TOLERANCE - 0.01, 100.0)
    check_swing(100.0 - SWING_TOLERANCE + 0.01, 100.0)
    with pytest.raises(AssertionError, match="points"):
        check_swing(100.0 + SWING_TOLERANCE + 0.01, 100.0)
    with pytest.raises(AssertionError, match="points"):
        check_swing(100.0 - SWING_TOLERANCE - 0.01, 100.0)
    with pytest.raises(AssertionError):
        check_swing(50.0, 100.0)


def test_delay_ratio_bounds():
    low, high = DELAY_RATIO
    hand = 20e-12
    assert check_delay("rising", low * 1.001 * hand, hand) == pytest.approx(low * 1.001)
    assert check_delay("rising", high * 0.999 * hand, hand) == pytest.approx(high * 0.999)
    for ratio in (low * 0.999, high * 1.001):
        with pytest.raises(AssertionError, match="outside"):
            check_delay("falling", ratio * hand, hand)


def test_delay_ratio_catches_a_factor_of_two():
    low, high = DELAY_RATIO
    middle = math.sqrt(low * high)
    hand = 20e-12
    check_delay("rising", middle * hand, hand)
    for factor in (2, 0.5):
        with pytest.raises(AssertionError, match="outside"):
            check_delay("rising", factor * middle * hand, hand)


def test_delay_ratio_catches_a_swapped_edge():
    hand = 20e-12
    for delay in (-777e-12, 822e-12):
        with pytest.raises(AssertionError, match="outside"):
            check_delay("rising", delay, hand)


# Netlist reading

def test_wiring_capacitance_of_a_known_netlist():
    text = (CASES / "wiring.spice").read_text()

    assert wiring_capacitance(text, CELL, "OUTP") == pytest.approx(0.71e-15)
    assert wiring_capacitance(text, CELL, "outn") == pytest.approx(0.25e-15)
    assert wiring_capacitance(text, CELL, "INP") == pytest.approx(0.6e-15)
    assert wiring_capacitance(text, CELL, "INN") == pytest.approx(0.2e-15)


@pytest.mark.parametrize("case, message", [
    ("garbled_capacitor.spice", "not a value"),
    ("truncated.spice", "no .ends"),
    ("no_wiring.spice", "no wiring capacitance on OUTP"),
])
def test_wiring_capacitance_refuses_a_bad_netlist(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(NetlistError, match=message):
        wiring_capacitance(text, CELL, "OUTP")


def test_wiring_capacitance_needs_the_cell():
    text = (CASES / "wiring.spice").read_text()
    with pytest.raises(NetlistError, match="no subcircuit bislice_bias"):
        wiring_capacitance(text, "bislice_bias", "VBN")


def test_spice_numbers():
    assert spice_number("2.0518e-16") == pytest.approx(2.0518e-16)
    assert spice_number("0.25f") == pytest.approx(0.25e-15)
    assert spice_number("1.5MEG") == pytest.approx(1.5e6)
    for word in ("3,0e-16", "1e-16x", "f", ""):
        with pytest.raises(NetlistError):
            spice_number(word)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="no extracted netlist"):
        extracted(CELL, tmp_path)


def test_bench_output_needs_both_outputs():
    assert printed_twice("swing_pct_of_vsw = 99.1\nswing_pct_of_vsw = 99.3\n", "swing_pct_of_vsw", "probe") == [99.1, 99.3]
    with pytest.raises(ngspice.SimulationError, match="1 times"):
        printed_twice("swing_pct_of_vsw = 99.1\n", "swing_pct_of_vsw", "probe")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        printed_twice("swing_pct_of_vsw = 99.1\nswing_pct_of_vsw = \n", "swing_pct_of_vsw", "probe")
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        printed_twice("swing_pct_of_vsw = 99.1\nswing_pct_of_vsw = 1e999\n", "swing_pct_of_vsw", "probe")
