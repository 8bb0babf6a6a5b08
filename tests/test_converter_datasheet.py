from pathlib import Path

import pytest

from bislice import characterise, crosscheck, datasheet
from bislice.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "converter_datasheet"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"
CORNERS = characterise.read_corners(LIMITS)
ROWS = datasheet.read_rows(LIMITS, CORNERS)
CELL = "bislice_cmos2cml_1"
MAGIC, SECOND = crosscheck.MAGIC, crosscheck.KPEX

# Sign-off's figures in the case's values.csv, and the klayout-pex run beside them
FIGURES = {
    ("tt", MAGIC): {"sense": [1.0], "swing_pct_of_vsw": [100.2, 99.8], "delay_ps": [78.5]},
    ("ss", MAGIC): {"sense": [1.0], "swing_pct_of_vsw": [97.6, 97.1], "delay_ps": [112.4]},
    ("tt", SECOND): {"sense": [1.0], "swing_pct_of_vsw": [100.1, 99.7], "delay_ps": [83.9]},
    ("ss", SECOND): {"sense": [1.0], "swing_pct_of_vsw": [97.5, 97.0], "delay_ps": [119.8]},
}

# The kit buffer's runs, 10 fF within 5% of the kit's Liberty
KIT = {
    ("tt", "buffer"): {"delay_ps": 84.26},
    ("ss", "buffer"): {"delay_ps": 128.8},
    ("tt", "10ff"): {"delay_rise_ps": 77.67, "delay_fall_ps": 77.70, "delay_ps": 77.70, "rise_transition_ps": 50.05,
                     "fall_transition_ps": 40.22},
    ("ss", "10ff"): {"delay_rise_ps": 117.8, "delay_fall_ps": 118.2, "delay_ps": 118.2, "rise_transition_ps": 78.06,
                     "fall_transition_ps": 66.19},
}


def tables(folder, figures=None, kit=None, skip=()):
    """Both cross-check tables in folder, each written after the netlists it names."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A OUTP OUTN VBN VDD VSS\n.ends\n")
    runs = [crosscheck.Run(CELL, corner, extraction, netlist, values)
            for (corner, extraction), values in (figures or FIGURES).items() if (corner, extraction) not in skip]
    crosscheck.write_table(folder / f"{CELL}.csv", runs, {"swing_pct_of_vsw": "%", "delay_ps": "ps"})
    kit_runs = [crosscheck.Run(crosscheck.KIT_BUFFER, corner, load, netlist, {name: [value] for name, value in values.items()})
                for (corner, load), values in (kit or KIT).items()]
    crosscheck.write_table(folder / f"{crosscheck.KIT_BUFFER}.csv", kit_runs, {})
    return folder


def found():
    values = datasheet.read_values(CASES / "values.csv")
    return datasheet.measured_rows(ROWS, values, CELL, "values.csv")


def sheet(tmp_path):
    cross = datasheet.read_crosscheck(CELL, tables(tmp_path / "crosscheck"), LIMITS, CORNERS)
    report = {"version": "1.6c", "verdict": "OPEN", "spec": "open"}
    return datasheet.ConverterSheet(CELL, CORNERS, found(), cross, report, (9.6, 7.56), CASES / "values.csv", ROWS)


def test_the_sheet_gives_sense_swing_and_delay_on_both_extractions_beside_the_kit_buffer(tmp_path):
    made = sheet(tmp_path)
    datasheet.check_against_signoff(made.found, made.cross, CORNERS)
    text = made.text()
    assert "Datasheet of the CMOS to CML converter bislice_cmos2cml_1" in text
    table = text.split("Second extraction")[1].split("Delay beside")[0]
    for line in ("   * - ``cmos2cml_sense``\n     - signoff extract\n     - 1\n     - 1\n",
                 "   * - ``cmos2cml_swing``\n     - klayout-pex\n     - 99.7 %\n     - 97 %\n",
                 "   * - delay, the slower edge\n     - klayout-pex\n     - 83.9 ps\n     - 119.8 ps\n"):
        assert line in table
    kit = text.split("Delay beside sg13g2_buf_1")[1].split("Runs")[0]
    assert "   * - sg13g2_buf_1\n     - signoff extract\n     - 84.26 ps\n     - 128.8 ps\n" in kit
    assert f"     - {78.5 / 84.26:.4f}"[:-1] in kit
    assert "one bislice_cmlbuf_1 input and 5 fF" in kit


@pytest.mark.parametrize("printed, worst", [([100.0, 96.0], 96.0), ([96.0, 100.0], 96.0), ([100.0, 104.5], 104.5),
                                            ([104.5, 100.0], 104.5)])
def test_the_value_nearer_the_limit_is_given_in_either_order(tmp_path, printed, worst):
    figures = {key: dict(values, swing_pct_of_vsw=printed) for key, values in FIGURES.items()}
    cross = datasheet.read_crosscheck(CELL, tables(tmp_path, figures), LIMITS, CORNERS)
    row = next(row for row in cross.rows if row.name == "cmos2cml_swing")
    assert cross.worst(row, "ss", SECOND) == worst


@pytest.mark.parametrize("extraction", [MAGIC, SECOND])
def test_a_wrong_sense_on_either_netlist_fails(tmp_path, extraction):
    figures = dict(FIGURES)
    figures["ss", extraction] = dict(figures["ss", extraction], sense=[0.0])
    with pytest.raises(DatasheetError, match=f"cross-check missed: cmos2cml_sense at ss on the {extraction}"):
        datasheet.read_crosscheck(CELL, tables(tmp_path, figures), LIMITS, CORNERS)


def test_a_swing_just_past_the_band_fails(tmp_path):
    figures = {key: dict(values, swing_pct_of_vsw=[100.0, 94.99]) for key, values in FIGURES.items()}
    with pytest.raises(DatasheetError, match="94.99 against 95 to 105 %"):
        datasheet.read_crosscheck(CELL, tables(tmp_path, figures), LIMITS, CORNERS)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no sense at ss on the klayout-pex netlist"):
        datasheet.read_crosscheck(CELL, tables(tmp_path, skip=[("ss", SECOND)]), LIMITS, CORNERS)


def test_a_missing_kit_table_fails(tmp_path):
    folder = tables(tmp_path)
    (folder / f"{crosscheck.KIT_BUFFER}.csv").unlink()
    with pytest.raises(DatasheetError, match="sg13g2_buf_1.csv: no such file"):
        datasheet.read_crosscheck(CELL, folder, LIMITS, CORNERS)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_kit_buffer_off_its_liberty_fails(tmp_path, factor):
    kit = dict(KIT)
    kit["tt", "10ff"] = {name: value * factor for name, value in KIT["tt", "10ff"].items()}
    with pytest.raises(DatasheetError, match="at tt the kit buffer misses its Liberty"):
        datasheet.read_crosscheck(CELL, tables(tmp_path, kit=kit), LIMITS, CORNERS)


def test_a_kit_buffer_without_the_converters_load_fails(tmp_path):
    kit = {key: values for key, values in KIT.items() if key != ("ss", "buffer")}
    cross = datasheet.read_crosscheck(CELL, tables(tmp_path, kit=kit), LIMITS, CORNERS)
    with pytest.raises(DatasheetError, match="not one delay_ps of sg13g2_buf_1 at ss into the load buffer"):
        cross.kit_delay("ss")


@pytest.mark.parametrize("delay", [78.52, 78.48])
def test_a_table_that_differs_from_the_signoff_run_fails_either_way(tmp_path, delay):
    figures = dict(FIGURES)
    figures["tt", MAGIC] = dict(figures["tt", MAGIC], delay_ps=[delay])
    cross = datasheet.read_crosscheck(CELL, tables(tmp_path, figures), LIMITS, CORNERS)
    with pytest.raises(DatasheetError, match="row cmos2cml_delay at tt: 78.5 in the sign-off run"):
        datasheet.check_against_signoff(found(), cross, CORNERS)


def test_a_table_of_another_cell_fails(tmp_path):
    folder = tables(tmp_path)
    (folder / f"{CELL}.csv").replace(folder / "bislice_cml2cmos_1.csv")
    with pytest.raises(DatasheetError, match="a line of bislice_cmos2cml_1, not of bislice_cml2cmos_1"):
        datasheet.read_crosscheck("bislice_cml2cmos_1", folder, LIMITS, CORNERS)


def test_the_command_writes_nothing_without_the_cross_check(tmp_path, capsys):
    out = tmp_path / "datasheet"
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text())
    code = datasheet.main(["--out", str(out), "--values", str(values), "--report",
                           str(ROOT / "tests" / "cases" / "datasheet" / "report.json"), "--lef", str(CASES),
                           "--crosscheck", str(tmp_path / "nokit"), CELL])
    assert code == 1
    assert "no such file; run python -m bislice.crosscheck" in capsys.readouterr().err
    assert not list(out.glob("*.rst"))


def test_the_command_writes_the_sheet(tmp_path):
    out = tmp_path / "datasheet"
    code = datasheet.main(["--out", str(out), "--values", str(CASES / "values.csv"), "--report",
                           str(ROOT / "tests" / "cases" / "datasheet" / "report.json"), "--lef", str(CASES),
                           "--crosscheck", str(tables(tmp_path / "crosscheck")), CELL])
    assert code == 0
    text = (out / f"{CELL}.rst").read_text()
    assert "9.6 x 7.56 um" in text and "``tests/cases/converter_datasheet/values.csv``" in text
