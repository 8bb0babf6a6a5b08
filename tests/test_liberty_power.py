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


def report(library, folder):
    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not on PATH")
    if not Path(library).is_file():
        raise PowerError(f"no Liberty {library}; run make lib")
    folder = Path(folder)
    (folder / "chain.v").write_text(CHAIN)
    (folder / "power.tcl").write_text(SCRIPT.format(library=Path(library).resolve()))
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


# Own cases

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
