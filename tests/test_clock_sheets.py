import json
import shutil
from pathlib import Path

import pytest

from bislice import characterise, clock_sheets, datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clock_sheets"
TT_LIB = "bislice_tt_1p20V_25C.lib"


def run(tmp_path, capsys, **changed):
    """The three sheets from the cases, with any input replaced; their texts, or the error printed."""
    inputs = {"values": CASES / "values.csv", "report": CASES / "report.json", "lib-dir": CASES / "lib",
              "rate": CASES / "rate.json", **changed}
    argv = ["--out", str(tmp_path / "out"), "--lef", str(CASES / "lef")]
    for option, path in inputs.items():
        argv += [f"--{option}", str(path)]
    code = clock_sheets.main(argv + list(clock_sheets.CELLS))
    if code:
        assert not (tmp_path / "out").exists() or not list((tmp_path / "out").iterdir())
        return capsys.readouterr().err
    return {cell: (tmp_path / "out" / f"{cell}.rst").read_text() for cell in clock_sheets.CELLS}


def cells(*values):
    """Consecutive cells of a list-table row."""
    return "\n".join(f"     - {value}" for value in values)


def test_sheets_hold_the_rows_and_figures_at_tt_and_ss(tmp_path, capsys):
    sheets = run(tmp_path, capsys)
    clock, latch, divider = (sheets[cell] for cell in clock_sheets.CELLS)

    # Sign-off rows, the nearer value of two taken in either order
    assert cells("171.2 mV", "152.5 mV", "150 to 200 mV") in clock
    assert cells("98.7 %", "96.1 %") in clock
    assert cells("-3.2 mV", "-4.5 mV") in clock
    assert "``latch_rate``, clock 4 GHz" in latch and cells("94.1 %", "90.3 %") in latch
    assert cells("88.1 %", "72.2 %") in divider

    # Liberty at the model's table points
    assert cells("24.1 ps", "29.3 ps") in clock and cells("11.2 fF", "10.6 fF") in clock
    assert "Delay from CKP to QP as CKP rises, QP rising\n" + cells("36.5 ps", "46.2 ps") in latch
    assert "Set-up time of DP rising, before CKP falls\n" + cells("18.5 ps", "24.6 ps") in latch
    assert "Hold time of DP rising, after CKP falls\n" + cells("-7.2 ps", "-9.4 ps") in latch
    assert "a DP slew of 0.01 ns and a CKP slew of 0.01 ns" in " ".join(latch.split())
    assert cells("41.3 ps", "52.7 ps") in divider

    # Rate study beside the stated rate
    assert "Stated rate\n" + cells("10 GHz", "4 GHz") in divider
    assert "Highest rung passed\n" + cells("8 GHz", "4 GHz") in divider
    assert "``python -m bislice.div2_rate on build/extracted``" in " ".join(divider.split())


def test_the_divider_pin_table_states_the_undefined_phase(tmp_path, capsys):
    text = run(tmp_path, capsys)[clock_sheets.DIVIDER]
    ports = " ".join(text[text.index(".. list-table:: Ports"):text.index("Corners\n")].split())
    row = ports[ports.index("* - QP"):ports.index("* - QN")]
    assert "toggle on each rising edge of CKP" in row
    assert "QP high in the even or in the odd input cycles" in row
    assert "start with QP low" in row and "on silicon the phase is undefined" in row
    assert "must not rely on it" in row


def test_a_missed_row_is_shown_as_missed(tmp_path, capsys):
    sheets = run(tmp_path, capsys)
    latch, divider = sheets[clock_sheets.LATCH], sheets[clock_sheets.DIVIDER]
    assert "``latch_rate_tt``, clock 10 GHz" in latch and cells("62.4 %, missed", "not run") in latch
    assert "one row of the cell missed its limit" in " ".join(latch.split())
    assert "* ``latch_rate_tt`` at tt, clock 10 GHz: 62.4 % against at least 70 %" in latch
    assert cells("0 (does not divide), missed", "not run") in divider
    assert "two rows of the cell missed their limits" in " ".join(divider.split())
    assert "No row missed" in sheets[clock_sheets.CLOCK]


@pytest.mark.parametrize("value, missed", [(70.0, False), (69.99, True)])
def test_a_value_just_past_the_limit_is_missed(value, missed):
    row = datasheet.Row("latch_rate_tt", clock_sheets.LATCH, 70, None, "%", "", ("tt",))
    assert clock_sheets.Figure(row, "tt", (), value).missed is missed


def garble(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def rate_with(tmp_path, change):
    report = json.loads((CASES / "rate.json").read_text())
    change(report["corners"])
    return garble(tmp_path, "rate.json", json.dumps(report))


def lib_dir_with(tmp_path, text):
    folder = tmp_path / "lib"
    shutil.copytree(CASES / "lib", folder)
    (folder / TT_LIB).write_text(text)
    return folder


def values_without(tmp_path, row):
    lines = (CASES / "values.csv").read_text().splitlines(keepends=True)
    return garble(tmp_path, "values.csv", "".join(line for line in lines if not line.startswith(row + ",")))


@pytest.mark.parametrize("make, message", [
    (lambda tmp: {"values": tmp / "absent.csv"}, "no such file; run make signoff"),
    (lambda tmp: {"values": garble(tmp, "values.csv", "row,where,value\n")}, "is not the header"),
    (lambda tmp: {"values": values_without(tmp, "div2_start")}, "no value of row div2_start at tt, clock 4 GHz"),
    (lambda tmp: {"values": garble(tmp, "values.csv", (CASES / "values.csv").read_text()
                                   .replace("tt clock_ghz=0.5", "tt clock_ghz=half"))}, "cannot read"),
    (lambda tmp: {"report": tmp / "absent.json"}, "no such file"),
    (lambda tmp: {"report": garble(tmp, "report.json", '{"version": "1.6c", "verdict"')}, "not JSON"),
    (lambda tmp: {"report": garble(tmp, "report.json", (CASES / "report.json").read_text()
                                   .replace("OPEN", "PARTIAL"))}, "not a whole run"),
    (lambda tmp: {"lib-dir": tmp}, "no such Liberty file"),
    (lambda tmp: {"lib-dir": lib_dir_with(tmp, "".join((CASES / "lib" / TT_LIB).read_text().splitlines(keepends=True)[:300]))},
     "truncated"),
    (lambda tmp: {"lib-dir": lib_dir_with(tmp, (CASES / "lib" / TT_LIB).read_text()
                                          .replace("setup_falling", "setup_rising"))}, "0 setup_falling"),
    (lambda tmp: {"rate": tmp / "absent.json"}, "no such file; run python -m bislice.div2_rate"),
    (lambda tmp: {"rate": garble(tmp, "rate.json", '{"corners": {"tt": ')}, "not JSON"),
    (lambda tmp: {"rate": rate_with(tmp, lambda corners: corners.pop("ss"))}, "no corner ss"),
    (lambda tmp: {"rate": rate_with(tmp, lambda corners: corners["tt"]["rungs"][4].update(swing_pct=69.9))},
     "passed is true, but divides is 1 and the swing 69.9%"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, capsys, make, message):
    error = run(tmp_path, capsys, **make(tmp_path))
    assert isinstance(error, str) and message in error


def test_the_divider_start_state_must_hold_qp_low(tmp_path):
    config = tmp_path / "bislice.toml"
    text = (ROOT / "signoff" / "bislice.toml").read_text()
    config.write_text(text.replace('start = {QP = "vdd - vdd / 3", QN = "vdd"}',
                                   'start = {QP = "vdd", QN = "vdd - vdd / 3"}'))
    corners = characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml")
    with pytest.raises(datasheet.DatasheetError, match="does not start with QP below QN"):
        clock_sheets.start_text(config, corners)
