import os
import shutil
from pathlib import Path

import pytest

from bislice import characterise, crosscheck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crosscheck"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"
CORNERS = characterise.read_corners(LIMITS)
TT = next(corner for corner in CORNERS if corner.name == "tt")
SS = next(corner for corner in CORNERS if corner.name == "ss")
HBT = crosscheck.read_hbt(LIMITS)
EXTRACTED = ROOT / "build" / "extracted"
KPEX = ROOT / "build" / "kpex"
BUFFER = "bislice_cmlbuf_1"

MAGIC, SECOND = crosscheck.MAGIC, crosscheck.KPEX


def case_netlists():
    return {"case_cell": CASES / "case_cell.spice", "case_load": CASES / "case_load.spice"}


def rows(cell):
    bench = crosscheck.BENCHES[cell]
    return crosscheck.read_rows(LIMITS, bench.name, bench.judged, ["tt", "ss"])


# Deck as signoff runs it

def test_the_deck_takes_signoffs_header_and_drops_its_own_copies():
    deck = crosscheck.bench_deck((CASES / "bench.sp").read_text(), "case", SS, HBT["ss"], case_netlists())
    lines = deck.splitlines()
    models = [line.split() for line in lines if line.startswith(".lib")]
    assert [(Path(words[1]).name, words[2]) for words in models] == [
        ("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
        ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_ss")]
    assert [line for line in lines if line.startswith((".temp", ".param", ".option"))] == [
        ".option seed=1", ".temp 125", ".param vdd=1.08", ".param ratio=0.5"]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[0].endswith("sg13g2_bondpad.lib")
    assert includes[1:] == [f'.include "{path.resolve()}"' for path in case_netlists().values()]
    assert ".subckt case_cell IN OUT VDD VSS" not in deck
    assert "crosscheck_case" not in deck
    assert "+ 1.01n {vdd})" in lines and "+ case_load" in lines
    assert "* a comment that stays" in lines


def test_the_cells_are_those_the_deck_instantiates():
    assert crosscheck.instantiated((CASES / "bench.sp").read_text()) == ["case_cell", "case_load"]
    bench = crosscheck.BENCHES["bislice_cmos2cml_1"]
    if bench.deck.is_file():
        assert set(crosscheck.instantiated(bench.deck.read_text())) == {
            "bislice_bias", "bislice_cmos2cml_1", "bislice_cmlbuf_1"}


def test_a_cell_without_a_netlist_fails():
    netlists = case_netlists()
    del netlists["case_load"]
    with pytest.raises(crosscheck.CrosscheckError, match="no netlist given for case_load"):
        crosscheck.bench_deck((CASES / "bench.sp").read_text(), "case", TT, "typ", netlists)


def test_a_missing_netlist_file_fails(tmp_path):
    netlists = dict(case_netlists(), case_load=tmp_path / "nokit.spice")
    with pytest.raises(crosscheck.CrosscheckError, match="no netlist .*nokit.spice of case_load"):
        crosscheck.bench_deck((CASES / "bench.sp").read_text(), "case", TT, "typ", netlists)


def test_a_netlist_of_another_cell_fails():
    netlists = dict(case_netlists(), case_load=CASES / "case_cell.spice")
    with pytest.raises(crosscheck.CrosscheckError, match="no .subckt case_load"):
        crosscheck.bench_deck((CASES / "bench.sp").read_text(), "case", TT, "typ", netlists)


def test_a_deck_subcircuit_without_ends_fails():
    text = (CASES / "bench.sp").read_text().replace(".ends case_cell", "")
    with pytest.raises(crosscheck.CrosscheckError, match="no .ends"):
        crosscheck.bench_deck(text, "case", TT, "typ", case_netlists())


# Printed figures

def test_every_value_printed_under_a_name_is_read():
    figures = crosscheck.printed((CASES / "printed.out").read_text(),
                                 ["sense", "swing_pct_of_vsw", "delay_ps", "delay_rise"], "case")
    assert figures == {"sense": [1.0], "swing_pct_of_vsw": [100.401, 100.366], "delay_ps": [28.1949],
                       "delay_rise": [2.71914e-11]}


@pytest.mark.parametrize("line, message", [
    ("Error: measure  delay_fall  (TRIG) : out of interval", "ngspice reported"),
    ("sense = nan", "not a number"),
    ("sense = 1e999", "not finite"),
    ("delay_ps = 28.19 ps", "not a number"),
])
def test_a_bad_printed_line_fails(line, message):
    text = (CASES / "printed.out").read_text() + line + "\n"
    with pytest.raises(crosscheck.CrosscheckError, match=message):
        crosscheck.printed(text, ["sense", "delay_ps"], "case")


def test_a_figure_not_printed_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="no value for high_pct_of_vdd"):
        crosscheck.printed((CASES / "printed.out").read_text(), ["sense", "high_pct_of_vdd"], "case")


# Judging the two netlists

def run(corner, extraction, **figures):
    return crosscheck.Run("cell", corner, extraction, Path("x.spice"),
                          {name: list(values) for name, values in figures.items()})


def cmos2cml_runs(magic=None, second=None):
    base = {"sense": [1.0], "swing_pct_of_vsw": [100.0, 100.5], "delay_ps": [80.0]}
    runs = []
    for corner in ("tt", "ss"):
        runs.append(run(corner, MAGIC, **dict(base, **(magic or {}))))
        runs.append(run(corner, SECOND, **dict(base, **(second or {}))))
    return runs


def test_sound_converter_passes():
    assert crosscheck.failures(cmos2cml_runs(), rows("bislice_cmos2cml_1"), ["tt", "ss"]) == []


@pytest.mark.parametrize("side", ["magic", "second"])
def test_wrong_sense_on_either_netlist_fails(side):
    found = crosscheck.failures(cmos2cml_runs(**{side: {"sense": [0.0]}}), rows("bislice_cmos2cml_1"), ["tt", "ss"])
    assert any("cmos2cml_sense at tt on the" in text for text in found)
    assert any("cmos2cml_sense at tt: " in text for text in found)


@pytest.mark.parametrize("value, passes", [(95.0, True), (94.99, False), (105.0, True), (105.01, False)])
def test_swing_at_and_just_past_each_bound(value, passes):
    # Both netlists give the value, so they agree and the band alone decides
    swing = {"swing_pct_of_vsw": [100.0, value]}
    found = crosscheck.failures(cmos2cml_runs(swing, swing), rows("bislice_cmos2cml_1"), ["tt", "ss"])
    assert (found == []) == passes, found


@pytest.mark.parametrize("magic, second", [(100.0, 102.01), (102.01, 100.0)])
def test_netlists_apart_by_just_more_than_the_agreement_fail_in_both_orders(magic, second):
    found = crosscheck.failures(cmos2cml_runs({"swing_pct_of_vsw": [100.0, magic]},
                                              {"swing_pct_of_vsw": [100.0, second]}),
                                rows("bislice_cmos2cml_1"), ["tt", "ss"])
    assert len(found) == 2 and all("differ by more than 2 %" in text for text in found), found


@pytest.mark.parametrize("magic, second", [(100.0, 101.99), (101.99, 100.0)])
def test_netlists_just_within_the_agreement_pass_in_both_orders(magic, second):
    found = crosscheck.failures(cmos2cml_runs({"swing_pct_of_vsw": [100.0, magic]},
                                              {"swing_pct_of_vsw": [100.0, second]}),
                                rows("bislice_cmos2cml_1"), ["tt", "ss"])
    assert found == []


@pytest.mark.parametrize("magic, second, passes", [(80.0, 88.8, True), (88.8, 80.0, True), (80.0, 88.9, False),
                                                  (88.9, 80.0, False), (66.25, 132.5, False)])
def test_delays_of_the_two_netlists_agree_within_a_tenth(magic, second, passes):
    found = crosscheck.failures(cmos2cml_runs({"delay_ps": [magic]}, {"delay_ps": [second]}),
                                rows("bislice_cmos2cml_1"), ["tt", "ss"])
    assert (found == []) == passes, found


def test_a_run_without_its_delay_fails():
    runs = cmos2cml_runs()
    del runs[1].figures["delay_ps"]
    assert crosscheck.failures(runs, rows("bislice_cmos2cml_1"), ["tt", "ss"]) == [
        "delay_ps at tt: none on the klayout-pex netlist"]


def test_a_different_count_of_values_fails():
    found = crosscheck.failures(cmos2cml_runs(second={"swing_pct_of_vsw": [100.0]}), rows("bislice_cmos2cml_1"),
                                ["tt", "ss"])
    assert any("2 values on the signoff extract netlist, 1 on the klayout-pex netlist" in text for text in found)


def test_a_run_without_a_judged_figure_fails():
    runs = cmos2cml_runs()
    del runs[3].figures["sense"]
    assert crosscheck.failures(runs, rows("bislice_cmos2cml_1"), ["tt", "ss"]) == [
        "cmos2cml_sense at ss: no sense on the klayout-pex netlist"]


def test_a_missing_run_fails():
    runs = [item for item in cmos2cml_runs() if not (item.corner == "ss" and item.extraction == SECOND)]
    assert crosscheck.failures(runs, rows("bislice_cmos2cml_1"), ["tt", "ss"]) == [
        "no run at ss on the klayout-pex netlist"]


@pytest.mark.parametrize("high, low, passes", [(90.0, 10.0, True), (89.99, 0.0, False), (100.0, 10.01, False),
                                               (100.0, -10.01, False)])
def test_cml2cmos_levels_within_ten_percent_of_each_rail(high, low, passes):
    figures = {"sense": [1.0], "high_pct_of_vdd": [high], "low_pct_of_vdd": [low], "delay_ps": [120.0]}
    runs = [run(corner, extraction, **figures) for corner in ("tt", "ss") for extraction in (MAGIC, SECOND)]
    found = crosscheck.failures(runs, rows("bislice_cml2cmos_1"), ["tt", "ss"])
    assert (found == []) == passes, found


def test_rows_of_another_bench_fail():
    with pytest.raises(crosscheck.CrosscheckError, match="not a figure of bench cml2cmos"):
        crosscheck.read_rows(LIMITS, "cml2cmos", ("cmos2cml_swing",), ["tt"])
    with pytest.raises(crosscheck.CrosscheckError, match="no row nokit_swing"):
        crosscheck.read_rows(LIMITS, "cml2cmos", ("nokit_swing",), ["tt"])


# Netlists of the two extractions

def buffer_folders(tmp_path):
    extracted, kpex, gds = (tmp_path / name for name in ("extracted", "kpex", "gds"))
    for folder in (extracted, kpex, gds):
        folder.mkdir()
    gds.joinpath(f"{BUFFER}.gds").write_text("")
    for cell in ("bislice_bias", BUFFER):
        shutil.copy(CASES / "case_cell.spice", extracted / f"{cell}.spice")
    shutil.copy(CASES / "case_cell.spice", kpex / f"{BUFFER}.spice")
    return extracted, kpex, gds


def test_the_second_set_differs_in_the_cell_under_test_alone(tmp_path):
    extracted, kpex, layout = buffer_folders(tmp_path)
    sets = crosscheck.netlist_sets(BUFFER, crosscheck.BENCHES[BUFFER].deck.read_text(), extracted, kpex, layout)
    assert sets[MAGIC] == {"bislice_bias": extracted / "bislice_bias.spice", BUFFER: extracted / f"{BUFFER}.spice"}
    assert sets[SECOND] == {"bislice_bias": extracted / "bislice_bias.spice", BUFFER: kpex / f"{BUFFER}.spice"}


def test_a_missing_klayout_pex_netlist_fails(tmp_path):
    extracted, kpex, layout = buffer_folders(tmp_path)
    (kpex / f"{BUFFER}.spice").unlink()
    with pytest.raises(crosscheck.CrosscheckError, match="run make kpex"):
        crosscheck.netlist_sets(BUFFER, crosscheck.BENCHES[BUFFER].deck.read_text(), extracted, kpex, layout)


@pytest.mark.parametrize("folder, cell, command", [("kpex", BUFFER, "make kpex"),
                                                 ("extracted", BUFFER, "make extract"),
                                                 ("extracted", "bislice_bias", "make extract")])
def test_a_netlist_older_than_its_layout_fails(tmp_path, folder, cell, command):
    extracted, kpex, layouts = buffer_folders(tmp_path)
    layouts.joinpath("bislice_bias.gds").write_text("")
    stamp = layouts.joinpath(f"{BUFFER}.gds").stat().st_mtime
    os.utime(layouts / "bislice_bias.gds", (stamp, stamp))
    os.utime(tmp_path / folder / f"{cell}.spice", (stamp - 10, stamp - 10))
    with pytest.raises(crosscheck.CrosscheckError, match=f"{cell}.spice is older than the layout .* run {command}"):
        crosscheck.netlist_sets(BUFFER, crosscheck.BENCHES[BUFFER].deck.read_text(), extracted, kpex, layouts)


def test_a_missing_layout_fails(tmp_path):
    extracted, kpex, layout = buffer_folders(tmp_path)
    (layout / f"{BUFFER}.gds").unlink()
    with pytest.raises(crosscheck.CrosscheckError, match="no layout"):
        crosscheck.netlist_sets(BUFFER, crosscheck.BENCHES[BUFFER].deck.read_text(), extracted, kpex, layout)


# Tables

def test_a_table_reads_back(tmp_path):
    netlist = tmp_path / "case_cell.spice"
    shutil.copy(CASES / "case_cell.spice", netlist)
    table = tmp_path / "table.csv"
    runs = [crosscheck.Run("case_cell", "tt", MAGIC, netlist, {"swing_pct_of_vsw": [100.4, 100.3]})]
    crosscheck.write_table(table, runs, {"swing_pct_of_vsw": "%"})
    entries = crosscheck.read_table(table)
    assert [(entry.figure, entry.value, entry.unit, entry.netlist) for entry in entries] == [
        ("swing_pct_of_vsw", 100.4, "%", netlist), ("swing_pct_of_vsw", 100.3, "%", netlist)]


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("cell,figure\n", "header"),
    (",".join(crosscheck.CSV_HEADER) + "\n", "no figures"),
    (",".join(crosscheck.CSV_HEADER) + "\nc,f,tt,signoff extract,abc,%,{netlist}\n", "not a number"),
    (",".join(crosscheck.CSV_HEADER) + "\nc,f,tt,signoff extract,1\n", "5 fields"),
    (",".join(crosscheck.CSV_HEADER) + "\nc,f,tt,signoff extract,1,%,build/nokit.spice\n", "is gone"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    netlist = os.path.relpath(CASES / "case_cell.spice", ROOT)
    table = tmp_path / "table.csv"
    table.write_text(text.replace("{netlist}", netlist))
    with pytest.raises(crosscheck.CrosscheckError, match=message):
        crosscheck.read_table(table)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="no such file"):
        crosscheck.read_table(tmp_path / "nokit.csv")


def test_a_table_older_than_its_netlist_fails(tmp_path):
    netlist = tmp_path / "case_cell.spice"
    shutil.copy(CASES / "case_cell.spice", netlist)
    table = tmp_path / "table.csv"
    crosscheck.write_table(table, [crosscheck.Run("case_cell", "tt", MAGIC, netlist, {"sense": [1.0]})], {})
    stamp = table.stat().st_mtime
    os.utime(netlist, (stamp + 10, stamp + 10))
    with pytest.raises(crosscheck.CrosscheckError, match="newer than the table"):
        crosscheck.read_table(table)


def test_a_table_of_a_netlist_older_than_its_layout_fails(tmp_path):
    netlist = tmp_path / "case_cell.spice"
    shutil.copy(CASES / "case_cell.spice", netlist)
    layouts = tmp_path / "gds"
    layouts.mkdir()
    table = tmp_path / "table.csv"
    crosscheck.write_table(table, [crosscheck.Run("case_cell", "tt", MAGIC, netlist, {"sense": [1.0]})], {})
    assert crosscheck.read_table(table, layouts)
    stamp = netlist.stat().st_mtime
    (layouts / "case_cell.gds").write_bytes(b"")
    os.utime(layouts / "case_cell.gds", (stamp + 10, stamp + 10))
    with pytest.raises(crosscheck.CrosscheckError, match="older than the layout"):
        crosscheck.read_table(table, layouts)


# Kit buffer and its Liberty

def test_kit_libraries_of_the_corners():
    assert crosscheck.kit_library(TT).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert crosscheck.kit_library(SS).name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_a_corner_without_a_kit_library_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="no kit library"):
        crosscheck.kit_library(characterise.Corner("odd", "tt", 1.1, 25, "typ", "typ", Path("x")))


def kit_table():
    from bislice import liberty_reader
    return liberty_reader.Table("t", [0.02, 0.1], [0.001, 0.021], [[10.0, 30.0], [20.0, 40.0]], 1)


@pytest.mark.parametrize("slew, load, value", [(0.02, 0.001, 10.0), (0.1, 0.021, 40.0), (0.06, 0.011, 25.0),
                                               (0.02, 0.011, 20.0)])
def test_interpolation_between_grid_points(slew, load, value):
    assert crosscheck.interpolate(kit_table(), slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.019, 0.01), (0.05, 0.0211)])
def test_a_point_off_the_table_fails(slew, load):
    with pytest.raises(crosscheck.CrosscheckError, match="off the table"):
        crosscheck.interpolate(kit_table(), slew, load)


def test_the_kit_liberty_at_tt():
    point = crosscheck.liberty_point(crosscheck.kit_library(TT), TT, 10.0)
    # 50 ps edges are 30 ps from 20 to 80%; by hand from the table around 0.03 ns and 0.01 pF
    assert point["delay_rise_ps"] == pytest.approx(80.96, abs=0.05)
    assert point["fall_transition_ps"] == pytest.approx(40.88, abs=0.05)


def test_a_liberty_of_another_voltage_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="nom_voltage 1.08 V, the corner tt has 1.2 V"):
        crosscheck.liberty_point(crosscheck.kit_library(SS), TT, 10.0)


def test_a_truncated_liberty_fails(tmp_path):
    text = crosscheck.kit_library(TT).read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.liberty_point(truncated, TT, 10.0)


# Our run at tt into 10 fF, as the kit-buffer table of the specification gives it
OURS = {"delay_rise_ps": 77.67, "delay_fall_ps": 77.70, "rise_transition_ps": 50.05, "fall_transition_ps": 40.22}
KIT = {"delay_rise_ps": 80.96, "delay_fall_ps": 79.75, "rise_transition_ps": 50.83, "fall_transition_ps": 40.88}


def test_the_measured_point_agrees_with_the_kit():
    assert crosscheck.liberty_misses(OURS, KIT) == []


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_either_way_fails(factor):
    assert len(crosscheck.liberty_misses({name: value * factor for name, value in OURS.items()}, KIT)) == 4


def test_swapped_edges_fail():
    swapped = {"delay_rise_ps": OURS["delay_fall_ps"], "delay_fall_ps": OURS["delay_rise_ps"],
               "rise_transition_ps": OURS["fall_transition_ps"], "fall_transition_ps": OURS["rise_transition_ps"]}
    missed = crosscheck.liberty_misses(swapped, KIT)
    assert [text.split(":")[0] for text in missed] == ["rise_transition_ps", "fall_transition_ps"]


@pytest.mark.parametrize("share, count", [(0.99, 0), (1.01, 4)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past_the_liberty_band_both_ways(share, count, sign):
    # The band is a share of our figure
    ours = {name: value / (1 + sign * share * crosscheck.LIBERTY_AGREEMENT) for name, value in KIT.items()}
    assert len(crosscheck.liberty_misses(ours, KIT)) == count


def test_a_figure_missing_from_our_run_fails():
    ours = dict(OURS)
    del ours["delay_fall_ps"]
    assert crosscheck.liberty_misses(ours, KIT) == ["delay_fall_ps: no value from our run"]


# Command

def test_a_cell_without_a_bench_exits_non_zero(capsys):
    assert crosscheck.main(["nokit_cell"]) == 2
    assert "no bench for nokit_cell" in capsys.readouterr().err


def test_a_missing_netlist_exits_non_zero(tmp_path, capsys):
    assert crosscheck.main([BUFFER, "--extracted", str(tmp_path), "--out", str(tmp_path / "out"),
                            "--runs", str(tmp_path / "runs")]) == 1
    assert "crosscheck: no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# Simulations on the buffer's two netlists

def require_netlists():
    for path in (EXTRACTED / f"{BUFFER}.spice", EXTRACTED / "bislice_bias.spice", KPEX / f"{BUFFER}.spice"):
        assert path.is_file(), f"no netlist {path}; run make extract and make kpex"


def test_the_buffer_bench_on_both_netlists_reproduces_signoff(tmp_path):
    require_netlists()
    sets = {MAGIC: {"bislice_bias": EXTRACTED / "bislice_bias.spice", BUFFER: EXTRACTED / f"{BUFFER}.spice"},
            SECOND: {"bislice_bias": EXTRACTED / "bislice_bias.spice", BUFFER: KPEX / f"{BUFFER}.spice"}}
    text = crosscheck.BENCHES[BUFFER].deck.read_text()
    results = []
    for extraction, netlists in sets.items():
        deck = crosscheck.bench_deck(text, "cmlbuf", TT, HBT["tt"], netlists)
        figures = crosscheck.simulate(deck, tmp_path / extraction.split()[0], ["swing_pct_of_vsw", "delay_ps"],
                                      "cmlbuf")
        results.append(crosscheck.Run(BUFFER, "tt", extraction, netlists[BUFFER], figures))
    assert crosscheck.failures(results, rows(BUFFER), ["tt"]) == []
    # The spec check's own run of this bench at tt gave 100.401 and 100.366 %
    assert results[0].figures["swing_pct_of_vsw"] == pytest.approx([100.401, 100.366], abs=0.01)


def test_a_buffer_with_halved_loads_fails_its_swing_and_the_agreement(tmp_path):
    require_netlists()
    planted = tmp_path / f"{BUFFER}.spice"
    text = (KPEX / f"{BUFFER}.spice").read_text()
    assert text.count("rppd w=5e-07") == 2
    planted.write_text(text.replace("rppd w=5e-07", "rppd w=1e-06"))
    sets = {MAGIC: {"bislice_bias": EXTRACTED / "bislice_bias.spice", BUFFER: EXTRACTED / f"{BUFFER}.spice"},
            SECOND: {"bislice_bias": EXTRACTED / "bislice_bias.spice", BUFFER: planted}}
    deck_text = crosscheck.BENCHES[BUFFER].deck.read_text()
    results = []
    for extraction, netlists in sets.items():
        deck = crosscheck.bench_deck(deck_text, "cmlbuf", TT, HBT["tt"], netlists)
        figures = crosscheck.simulate(deck, tmp_path / extraction.split()[0], ["swing_pct_of_vsw", "delay_ps"],
                                      "cmlbuf")
        results.append(crosscheck.Run(BUFFER, "tt", extraction, netlists[BUFFER], figures))
    found = crosscheck.failures(results, rows(BUFFER), ["tt"])
    assert any("on the klayout-pex netlist:" in text and "against 95 to 105 %" in text for text in found), found
    assert any("differ by more than" in text for text in found), found


def test_a_failed_ngspice_run_fails(tmp_path):
    deck = "* nokit\nvsupply vdd 0 1.2\nxbad vdd 0 nokit_cell\n.control\nop\necho \"sense = 1\"\n.endc\n.end\n"
    with pytest.raises(crosscheck.CrosscheckError, match="nokit"):
        crosscheck.simulate(deck, tmp_path / "run", ["sense"], "nokit")
