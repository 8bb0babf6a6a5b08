from pathlib import Path

import pytest

from bislice import characterise, datasheet
from bislice.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "physical_datasheet"
CORNERS = characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml")
ROWS = datasheet.read_rows(ROOT / "signoff" / "bislice.toml", CORNERS)
TAP_SIZE = (1.44, 22.68)


def sheet(cell, size=TAP_SIZE):
    values = datasheet.read_values(CASES / "values.csv")
    found = datasheet.measured_rows(ROWS, values, cell, "values.csv")
    report = {"version": "1.6c", "verdict": "OPEN", "spec": "open"}
    areas = {corner.name: size[0] * size[1] for corner in CORNERS}
    return datasheet.PhysicalSheet(cell, CORNERS, found, report, size, CASES / "values.csv", areas)


def test_the_tap_sheet_gives_its_size_rows_and_area():
    text = sheet("bislice_tap").text()
    assert "1.44 x 22.68 um" in text
    assert "``tap_supply_current``" in text
    assert "32.66 um" in text
    assert "no row missed its limit" in text.lower()


def test_a_current_past_the_limit_is_listed_as_missed():
    text = sheet("bislice_fill", (0.96, 7.56)).text()
    assert "``fill_supply_current`` at ss: 2.5 nA against at most 1 nA" in text


def test_the_configuration_holds_the_tap_and_fill_rows():
    names = {row.name for row in ROWS}
    assert {"tap_supply_current", "fill_supply_current"} <= names


def test_the_area_is_read_from_the_liberty():
    assert datasheet.liberty_area(CASES / "tap_tt.lib", "bislice_tap") == pytest.approx(32.6592)


@pytest.mark.parametrize("cell, path, message", [
    ("bislice_fill", CASES / "tap_tt.lib", "not a number"),
    ("bislice_bias", CASES / "tap_tt.lib", "no cell bislice_bias"),
    ("bislice_tap", CASES / "absent.lib", "no such file"),
])
def test_a_garbled_or_missing_area_fails(cell, path, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.liberty_area(path, cell)


def test_an_area_just_inside_the_tolerance_passes():
    datasheet.check_area("bislice_tap", {"tt": 32.6592 + 0.0009}, TAP_SIZE)


@pytest.mark.parametrize("areas", [{"tt": 32.6592 + 0.0011, "ss": 32.6592}, {"tt": 32.6592, "ss": 32.6592 - 0.0011}])
def test_an_area_that_differs_from_the_lef_at_either_corner_fails(areas):
    with pytest.raises(DatasheetError, match="the LEF 1.44 x 22.68 um"):
        datasheet.check_area("bislice_tap", areas, TAP_SIZE)


def test_a_missing_row_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ntap_supply_current,tt,0,nA,layout\n")
    with pytest.raises(DatasheetError, match="no value of row tap_supply_current at ss"):
        datasheet.measured_rows(ROWS, datasheet.read_values(values), "bislice_tap", "values.csv")
