import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bislice import liberty_reader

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

# One bit row as a cell of its own, and as its five slices in a chain
ROW = """module lane (a, vbn, y);
  input a, vbn;
  output y;
  bislice_bitrow row (.A(a), .VBN(vbn), .Y(y));
endmodule
"""

SLICES = """module lane (a, vbn, y);
  input a, vbn;
  output y;
  wire p0, n0, p1, n1, p2, n2, p3, n3;
  bislice_cmos2cml_1 convert_in (.A(a), .VBN(vbn), .OUTP(p0), .OUTN(n0));
  bislice_cmlbuf_1 buffer_1 (.INP(p0), .INN(n0), .VBN(vbn), .OUTP(p1), .OUTN(n1));
  bislice_cmlbuf_1 buffer_2 (.INP(p1), .INN(n1), .VBN(vbn), .OUTP(p2), .OUTN(n2));
  bislice_cmlbuf_1 buffer_3 (.INP(p2), .INN(n2), .VBN(vbn), .OUTP(p3), .OUTN(n3));
  bislice_cml2cmos_1 convert_out (.INP(p3), .INN(n3), .VBN(vbn), .Y(y));
endmodule
"""

LANE_CELLS = ("bislice_bitrow", "bislice_cmos2cml_1", "bislice_cmlbuf_1", "bislice_cml2cmos_1")

LANE_SCRIPT = """read_liberty {library}
read_verilog chain.v
link_design lane
create_clock -name clock -period 1.0
set_input_delay 0 -clock clock [get_ports a]
set_input_transition 0.04 [get_ports a]
set_load 5 [get_ports y]
set_power_activity -input -activity 0.5
set_power_activity -input_port vbn -activity 0
report_power -digits 6
"""

# The bit row's power from its own Liberty and from its slices' must agree
# within AGREEMENT in total, and their parts above leakage within the factor
# to which the sign-off holds each pin's energy to its own simulation.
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


def compare_lanes(row, slices):
    """Problems of the bit row's report against its slices': each a tuple of internal, switching, leakage and total."""
    problems = []
    if abs(row[3] - slices[3]) > AGREEMENT * slices[3]:
        problems.append(f"total {row[3] * 1e6:.2f} uW against {slices[3] * 1e6:.2f} uW from the slices")
    above = [total - leakage for _, _, leakage, total in (row, slices)]
    if min(above) <= 0 or max(above) > ENERGY_FACTOR * min(above):
        problems.append(f"power above leakage {above[0] * 1e6:.2f} uW against {above[1] * 1e6:.2f} uW from the slices")
    return problems


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_power_of_a_bit_row_is_that_of_its_slices(corner, tmp_path):
    cells = liberty_reader.read(LIBRARIES[corner]).cells
    missing = [name for name in LANE_CELLS if name not in cells]
    assert not missing, f"{LIBRARIES[corner]} has no {', '.join(missing)}; run make lib"
    (tmp_path / "row").mkdir()
    (tmp_path / "slices").mkdir()
    row = report(LIBRARIES[corner], tmp_path / "row", ROW, LANE_SCRIPT)
    slices = report(LIBRARIES[corner], tmp_path / "slices", SLICES, LANE_SCRIPT)
    assert compare_lanes(row, slices) == []


# Own cases

def test_lanes_apart_just_past_the_limits_fail():
    total = 1516e-6
    slices = (-20e-6, 36e-6, total - 16e-6, total)
    for factor, fails in ((0.99, False), (1.01, True)):
        for sign in (1, -1):
            shifted = total * (1 + sign * factor * AGREEMENT)
            problems = compare_lanes((14e-6, 2e-6, shifted - 16e-6, shifted), slices)
            assert [problem.split()[0] for problem in problems] == (["total"] if fails else []), (factor, sign)
    for factor, fails in ((0.99, False), (1.01, True)):
        for above, other in ((16e-6 * ENERGY_FACTOR * factor, 16e-6), (16e-6, 16e-6 * ENERGY_FACTOR * factor)):
            row, lane = (0, 0, 1500e-6, 1500e-6 + above), (0, 0, 1500e-6, 1500e-6 + other)
            assert bool(compare_lanes(row, lane)) == fails, (factor, above, other)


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
