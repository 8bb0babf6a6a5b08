import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bislice import characterise, circuits, liberty, liberty_reader, ngspice

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = {"tt": ROOT / "build" / "lib" / "bislice_tt_1p20V_25C.lib",
             "ss": ROOT / "build" / "lib" / "bislice_ss_1p08V_125C.lib"}

CHAIN = """module chain (inp, inn, vbn, outp, outn);
  input inp, inn, vbn;
  output outp, outn;
  wire p1, n1, p2, n2;
  bislice_cmlbuf_1 b1 (.INP(inp), .INN(inn), .VBN(vbn), .OUTP(p1), .OUTN(n1));
  bislice_cmlbuf_1 b2 (.INP(p1), .INN(n1), .VBN(vbn), .OUTP(p2), .OUTN(n2));
  bislice_cmlbuf_1 b3 (.INP(p2), .INN(n2), .VBN(vbn), .OUTP(outp), .OUTN(outn));
endmodule
"""

SCRIPT = """read_liberty {library}
read_verilog chain.v
link_design chain
create_clock -name clock -period 1.0
set_input_delay 0 -clock clock [get_ports {{inp inn}}]
set_input_transition 0.04 [get_ports {{inp inn}}]
set_load 11.5 [get_ports {{outp outn}}]
set_power_activity -input -activity 0.5
set_power_activity -input_port vbn -activity 0
report_power -digits 6
"""

# One lane as a cell of its own, and as its fifteen slices in three chains of
# five. The library has no bias slice, so the slices' VBN is a bare wire, and
# the bias slice's own power, which the lane carries, is added to theirs.
LANE = "bislice_lane3"
LANE_BITS = 3

LANE_DESIGN = """module lane (d, q);
  input [2:0] d;
  output [2:0] q;
  bislice_lane3 lane (.D(d), .Q(q));
endmodule
"""

BIT_CHAIN = """  wire bit{bit}_p0, bit{bit}_n0, bit{bit}_p1, bit{bit}_n1, bit{bit}_p2, bit{bit}_n2, bit{bit}_p3, bit{bit}_n3;
  bislice_cmos2cml_1 bit{bit}_convert_in (.A(d[{bit}]), .VBN(vbn), .OUTP(bit{bit}_p0), .OUTN(bit{bit}_n0));
  bislice_cmlbuf_1 bit{bit}_buffer_1 (.INP(bit{bit}_p0), .INN(bit{bit}_n0), .VBN(vbn), .OUTP(bit{bit}_p1), .OUTN(bit{bit}_n1));
  bislice_cmlbuf_1 bit{bit}_buffer_2 (.INP(bit{bit}_p1), .INN(bit{bit}_n1), .VBN(vbn), .OUTP(bit{bit}_p2), .OUTN(bit{bit}_n2));
  bislice_cmlbuf_1 bit{bit}_buffer_3 (.INP(bit{bit}_p2), .INN(bit{bit}_n2), .VBN(vbn), .OUTP(bit{bit}_p3), .OUTN(bit{bit}_n3));
  bislice_cml2cmos_1 bit{bit}_convert_out (.INP(bit{bit}_p3), .INN(bit{bit}_n3), .VBN(vbn), .Y(q[{bit}]));
"""

SLICES = ("module lane (d, q);\n  input [2:0] d;\n  output [2:0] q;\n  wire vbn;\n"
          + "".join(BIT_CHAIN.format(bit=bit) for bit in range(LANE_BITS)) + "endmodule\n")

LANE_CELLS = (LANE, "bislice_cmos2cml_1", "bislice_cmlbuf_1", "bislice_cml2cmos_1")

LANE_SCRIPT = """read_liberty {library}
read_verilog chain.v
link_design lane
create_clock -name clock -period 1.0
set_input_delay 0 -clock clock [get_ports d*]
set_input_transition 0.04 [get_ports d*]
set_load 5 [get_ports q*]
set_power_activity -input -activity 0.5
report_power -digits 6
"""

# The lane's power from its own Liberty and from its slices' and bias slice's
# must agree within AGREEMENT in total, and their parts above leakage within
# the factor to which the sign-off holds each pin's energy to its own
# simulation. The bias slice draws about a tenth of the lane's power, so
# slices without it, or with it twice, miss by seven times AGREEMENT or more.
ENERGY_FACTOR = 1.35

# The buffer's internal energy cancels the switching power of its outputs,
# so a chain toggling at 1 GHz draws its static power alone, within this.
AGREEMENT = 0.01


class PowerError(RuntimeError):
    pass


def total_power(output):
    """Internal, switching, leakage and total of the Total row of report_power, in W."""
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["Total"] and len(words) >= 5:
            try:
                return tuple(float(word) for word in words[1:5])
            except ValueError:
                break
    raise PowerError(f"no Total row of numbers in the report:\n{output[-2000:]}")


def report(library, folder, design=CHAIN, script=SCRIPT):
    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not on PATH")
    if not Path(library).is_file():
        raise PowerError(f"no Liberty {library}; run make lib")
    folder = Path(folder)
    (folder / "chain.v").write_text(design)
    (folder / "power.tcl").write_text(script.format(library=Path(library).resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning|Critical)\b", line)]
    if result.returncode != 0 or complaints:
        raise PowerError(f"sta exited {result.returncode}: {' '.join(complaints) or output[-500:]}")
    return total_power(output)


def static_power(library):
    cell = liberty_reader.read(Path(library)).cells["bislice_cmlbuf_1"]
    unit = 1e-9
    return float(cell.attributes["cell_leakage_power"]) * unit


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_power_of_a_chain_is_its_static_power(corner, tmp_path):
    internal, switching, leakage, total = report(LIBRARIES[corner], tmp_path)
    expected = 3 * static_power(LIBRARIES[corner])
    assert internal < 0 < switching
    assert abs(total - expected) <= AGREEMENT * expected, (
        f"{corner}: report_power gives {total * 1e6:.2f} uW, three buffers' static power {expected * 1e6:.2f} uW")


def compare_lanes(lane, parts):
    """Problems of the lane's report against its parts': each a tuple of internal, switching, leakage and total."""
    problems = []
    if abs(lane[3] - parts[3]) > AGREEMENT * parts[3]:
        problems.append(f"total {lane[3] * 1e6:.2f} uW against {parts[3] * 1e6:.2f} uW from the slices")
    above = [total - leakage for _, _, leakage, total in (lane, parts)]
    if min(above) <= 0 or max(above) > ENERGY_FACTOR * min(above):
        problems.append(f"power above leakage {above[0] * 1e6:.2f} uW against {above[1] * 1e6:.2f} uW from the slices")
    return problems


def with_bias(slices, bias_watts):
    """The slices' report with the bias slice's static power added to their leakage and total."""
    internal, switching, leakage, total = slices
    return internal, switching, leakage + bias_watts, total + bias_watts


@pytest.mark.parametrize("corner", characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml"),
                         ids=lambda corner: corner.name)
def test_power_of_the_lane_is_that_of_its_slices_and_bias_slice(corner, tmp_path):
    assert LIBRARIES[corner.name] == corner.lib
    cells = liberty_reader.read(corner.lib).cells
    missing = [name for name in LANE_CELLS if name not in cells]
    assert not missing, f"{corner.lib} has no {', '.join(missing)}; run make lib"
    (tmp_path / "lane").mkdir()
    (tmp_path / "slices").mkdir()
    lane = report(corner.lib, tmp_path / "lane", LANE_DESIGN, LANE_SCRIPT)
    slices = report(corner.lib, tmp_path / "slices", SLICES, LANE_SCRIPT)
    bias_watts = bias_power(corner, tmp_path / "bias")
    print(f"{corner.name}: lane {lane[3] * 1e6:.1f} uW, slices {slices[3] * 1e6:.1f} uW, bias slice {bias_watts * 1e6:.1f} uW")
    assert compare_lanes(lane, with_bias(slices, bias_watts)) == []


# Own cases

def test_lanes_apart_just_past_the_limits_fail():
    total = 5340e-6
    parts = (-40e-6, 110e-6, total - 70e-6, total)
    for factor, fails in ((0.99, False), (1.01, True)):
        for sign in (1, -1):
            shifted = total * (1 + sign * factor * AGREEMENT)
            problems = compare_lanes((65e-6, 5e-6, shifted - 70e-6, shifted), parts)
            assert [problem.split()[0] for problem in problems] == (["total"] if fails else []), (factor, sign)
    for factor, fails in ((0.99, False), (1.01, True)):
        for above, other in ((70e-6 * ENERGY_FACTOR * factor, 70e-6), (70e-6, 70e-6 * ENERGY_FACTOR * factor)):
            lane, slices = (0, 0, 5270e-6, 5270e-6 + above), (0, 0, 5270e-6, 5270e-6 + other)
            assert bool(compare_lanes(lane, slices)) == fails, (factor, above, other)


@pytest.mark.parametrize("share, fails", [(1.0, False), (0.0, True), (2.0, True)])
def test_slices_without_the_bias_slice_or_with_it_twice_fail(share, fails):
    """Round figures of tt: the lane 5365 uW, its fifteen slices 4852 uW and the bias slice 495 uW."""
    lane, slices = (70e-6, 5e-6, 5290e-6, 5365e-6), (-39e-6, 110e-6, 4781e-6, 4852e-6)
    problems = compare_lanes(lane, with_bias(slices, share * 495e-6))
    assert [problem.split()[0] for problem in problems] == (["total"] if fails else []), problems


def test_the_slices_design_is_the_lane_less_its_bias_and_tap():
    instances = re.findall(r"^  (bislice_\w+) (\w+) \(", SLICES, re.M)
    wanted = [(device.cell, device.name) for device in circuits.LANE3.devices
              if device.cell not in ("bislice_bias", "bislice_tap")]
    assert len(wanted) == 15 and instances == wanted


def test_lanes_without_power_above_leakage_fail():
    assert compare_lanes((0, 0, 1e-3, 1e-3), (0, 0, 1e-3, 1.00001e-3))[0].startswith("power above leakage")


def test_a_power_table_over_input_net_transition_fails(tmp_path):
    text = LIBRARIES["tt"].read_text()
    broken = re.sub(r"(power_lut_template \(\w+\) \{\s*variable_1 : )input_transition_time", r"\1input_net_transition", text)
    assert broken != text
    library = tmp_path / "broken.lib"
    library.write_text(broken)
    with pytest.raises(PowerError):
        report(library, tmp_path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(PowerError, match="no Liberty"):
        report(tmp_path / "none.lib", tmp_path)


def test_a_report_without_a_total_row_fails():
    with pytest.raises(PowerError, match="no Total row"):
        total_power("Group  Internal  Switching  Leakage  Total\nSequential 0 0 0 0\n")
    with pytest.raises(PowerError, match="no Total row"):
        total_power("Total  1.0e-03  two  3.0e-04  4.0e-04  100%\n")


def test_the_total_row_is_read_in_order():
    assert total_power("Total  -2.5e-05  2.4e-05  9.7e-04  9.69e-04  100.0%\n") == (-2.5e-05, 2.4e-05, 9.7e-04, 9.69e-04)


# The lane's leakage carries its own bias slice (review finding C4)

# Slices of one bit and the leakage state of each when the bit is high or low
BIT_SLICES = (("bislice_cmos2cml_1", 1, ("A", "!A")),
              ("bislice_cmlbuf_1", 3, ("INP&!INN", "!INP&INN")),
              ("bislice_cml2cmos_1", 1, ("INP&!INN", "!INP&INN")))
BIAS_NETLIST = ROOT / "build" / "extracted" / "bislice_bias.spice"

# What a lane state draws beyond its fifteen slices must be the bias slice's
# own supply power within this share, which a lane without its bias slice
# (nothing) or with it twice (double) misses either way.
BIAS_BAND = 0.2

BIAS_DECK = """* bislice_bias alone at {corner}: the supply current of its operating point
{models}
.include "{netlist}"
vvdd vdd 0 {vdd}
xbias vbn vbnl vdd 0 bislice_bias
.control
op
let bias_supply_current = -i(vvdd)
echo "bias_supply_current = $&bias_supply_current"
.endc
.end
"""


class LeakageError(RuntimeError):
    pass


def lane_state(when):
    """The levels of D[0] to D[2] in a lane leakage state, which must name one state of the three bits."""
    function = liberty_reader.Function(when)
    pins = [f"D[{bit}]" for bit in range(LANE_BITS)]
    if sorted(function.pins) != sorted(pins):
        raise LeakageError(f"lane leakage state {when!r} does not name each of {', '.join(pins)}")
    states = [levels for levels in itertools.product((0, 1), repeat=LANE_BITS)
              if function.evaluate(dict(zip(pins, levels)))]
    if len(states) != 1:
        raise LeakageError(f"lane leakage state {when!r} holds {len(states)} states of the bits, not one")
    return states[0]


def slices_leakage(cells, levels):
    """What the lane's fifteen slices draw in a state of its bits, by their own Liberty, in the library's unit."""
    total = 0.0
    for level in levels:
        for name, count, (high, low) in BIT_SLICES:
            if name not in cells:
                raise LeakageError(f"the library has no {name}; run make lib")
            states = cells[name].leakage
            when = high if level else low
            if when not in states:
                raise LeakageError(f"{name} has no leakage state {when!r}")
            total += count * states[when]
    return total


def bias_problems(library, bias_watts):
    """Each lane state whose excess over its slices is not the bias slice's own power within BIAS_BAND."""
    cells = library.cells
    if LANE not in cells:
        raise LeakageError(f"{library.path} has no {LANE}; the characterisation of the lane must write it")
    states = cells[LANE].leakage
    if not states:
        raise LeakageError(f"{library.path}: {LANE} has no leakage state")
    problems = []
    for when, value in states.items():
        excess = (value - slices_leakage(cells, lane_state(when))) * library.units["leakage"]
        if abs(excess / bias_watts - 1) > BIAS_BAND:
            problems.append(f"{when}: {excess * 1e6:.1f} uW over the slices, the bias slice {bias_watts * 1e6:.1f} uW")
    return problems


def bias_power(corner, folder, netlist=BIAS_NETLIST):
    """VDD times the supply current of the extracted bias slice's operating point, in W."""
    if not netlist.is_file():
        raise LeakageError(f"no extracted bias slice at {netlist}; run make extract")
    deck = BIAS_DECK.format(corner=corner.name, models="\n".join(characterise.model_lines(corner)),
                            netlist=netlist, vdd=corner.vdd)
    figures = ngspice.run(deck, folder, ["bias_supply_current"], f"bias slice at {corner.name}")
    return corner.vdd * figures["bias_supply_current"]


@pytest.mark.parametrize("corner", characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml"),
                         ids=lambda corner: corner.name)
def test_lane_leakage_carries_its_bias_slice(corner, tmp_path):
    assert LIBRARIES[corner.name] == corner.lib
    library = liberty_reader.read(corner.lib)
    bias_watts = bias_power(corner, tmp_path)

    # The bias slice's current by hand: 412 uA at tt and 311 uA at ss (review finding C4)
    assert bias_watts / corner.vdd == pytest.approx({"tt": 412e-6, "ss": 311e-6}[corner.name], rel=0.1)
    assert bias_problems(library, bias_watts) == []


# Own cases: a lane written by the characteriser's writer over slices with known leakage

CASE_SLICES = {"bislice_cmos2cml_1": ((325e3, "A"), (325e3, "!A")),
               "bislice_cmlbuf_1": ((325e3, "INP&!INN"), (325e3, "!INP&INN")),
               "bislice_cml2cmos_1": ((314e3, "INP&!INN"), (269e3, "!INP&INN"))}
CASE_BIAS_NW = 495e3


def case_library(tmp_path, bias_share=1.0, states=None):
    cells = [liberty.Cell(name, 1.0, [], {when: value for value, when in pair}) for name, pair in CASE_SLICES.items()]
    lane = {}
    for levels in states or [(0, 0, 0), (1, 0, 0), (1, 1, 1)]:
        when = characterise.state_condition(characterise.CELLS[LANE], levels)
        slices = sum(count * CASE_SLICES[name][1 - level][0] for level in levels for name, count, _ in BIT_SLICES)
        lane[when] = slices + bias_share * CASE_BIAS_NW
    cells.append(liberty.Cell(LANE, 2014.0, [], lane))
    path = tmp_path / "case.lib"
    path.write_text(liberty.render("case", 1.2, 25, cells, "tests/test_liberty_power.py", ["none"], "tt"))
    return liberty_reader.read(path)


def test_a_lane_with_its_bias_slice_passes(tmp_path):
    assert bias_problems(case_library(tmp_path), CASE_BIAS_NW * 1e-9) == []


@pytest.mark.parametrize("share, fails", [(0.0, True), (2.0, True), (1 - 1.01 * BIAS_BAND, True), (1 + 1.01 * BIAS_BAND, True),
                                          (1 - 0.99 * BIAS_BAND, False), (1 + 0.99 * BIAS_BAND, False)])
def test_a_lane_without_its_bias_slice_or_with_it_twice_fails(tmp_path, share, fails):
    problems = bias_problems(case_library(tmp_path, share), CASE_BIAS_NW * 1e-9)
    assert len(problems) == (3 if fails else 0), problems


def test_each_state_takes_the_slices_of_its_own_bits(tmp_path):
    """The cml2cmos draws 45 uW more high than low, so states read with their bits reversed miss by 135 uW."""
    library = case_library(tmp_path)
    assert bias_problems(library, CASE_BIAS_NW * 1e-9) == []
    high = library.cells[LANE].leakage["D[0]&D[1]&D[2]"]
    low = library.cells[LANE].leakage["!D[0]&!D[1]&!D[2]"]
    assert high - low == pytest.approx(3 * 45e3)
    assert slices_leakage(library.cells, (1, 1, 1)) - slices_leakage(library.cells, (0, 0, 0)) == pytest.approx(3 * 45e3)


@pytest.mark.parametrize("when, message", [("D[0]&!D[1]", "does not name each of"), ("D[0]&D[1]&D[2]|!D[0]&D[1]&D[2]", "holds 2 states"),
                                           ("D[0]&D[1]&D[3]", "does not name each of")])
def test_a_lane_state_that_is_not_one_state_fails(when, message):
    with pytest.raises(LeakageError, match=message):
        lane_state(when)


def test_a_library_without_the_lane_fails(tmp_path):
    library = case_library(tmp_path)
    del library.cells[LANE]
    with pytest.raises(LeakageError, match="has no bislice_lane3"):
        bias_problems(library, CASE_BIAS_NW * 1e-9)


def test_a_slice_without_the_state_fails(tmp_path):
    library = case_library(tmp_path)
    del library.cells["bislice_cml2cmos_1"].leakage["INP&!INN"]
    with pytest.raises(LeakageError, match="bislice_cml2cmos_1 has no leakage state 'INP&!INN'"):
        bias_problems(library, CASE_BIAS_NW * 1e-9)
    del library.cells["bislice_cmlbuf_1"]
    with pytest.raises(LeakageError, match="the library has no bislice_cmlbuf_1"):
        bias_problems(library, CASE_BIAS_NW * 1e-9)


def test_a_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(LeakageError, match="no extracted bias slice"):
        bias_power(characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml")[0], tmp_path, tmp_path / "none.spice")
