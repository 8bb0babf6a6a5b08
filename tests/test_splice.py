import re
import shutil

import pytest

from bislice import liberty, liberty_reader, splice
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "splice"
CORNERS = ("case_tt", "case_ss")
CELL = "case_buf_1"


def corners(clean, new, out):
    return [(clean / f"{name}.lib", new / f"{name}.lib", out / f"{name}.lib") for name in CORNERS]


@pytest.fixture
def folders(tmp_path):
    clean, new = tmp_path / "clean", tmp_path / "new"
    shutil.copytree(CASES / "clean", clean)
    shutil.copytree(CASES / "new", new)
    return clean, new, tmp_path / "out"


def group_text(path, cell):
    found = splice.layout(path)
    return found.text[slice(*found.cells[cell])]


def test_every_clean_cell_is_there_once(folders):
    clean, new, out = folders
    splice.splice(CELL, corners(clean, new, out))
    for name in CORNERS:
        text = (out / f"{name}.lib").read_text()
        written = re.findall(r"^\s*cell \((\w+)\)", text, re.M)
        assert written == ["case_inv_1", "case_buf_1", "case_tap"]
        assert sorted(liberty_reader.read(out / f"{name}.lib").cells) == sorted(written)


def test_the_spliced_group_is_the_new_one_and_the_rest_are_the_clean_ones(folders):
    clean, new, out = folders
    splice.splice(CELL, corners(clean, new, out))
    for name in CORNERS:
        spliced = out / f"{name}.lib"
        assert group_text(spliced, CELL) == group_text(new / f"{name}.lib", CELL)
        assert group_text(spliced, CELL) != group_text(clean / f"{name}.lib", CELL)
        for other in ("case_inv_1", "case_tap"):
            assert group_text(spliced, other).encode() == group_text(clean / f"{name}.lib", other).encode()


def test_the_corners_are_not_crossed(folders):
    clean, new, out = folders
    splice.splice(CELL, corners(clean, new, out))
    assert "0.027, 0.057" in group_text(out / "case_ss.lib", CELL)
    assert "0.025, 0.055" in group_text(out / "case_tt.lib", CELL)
    assert liberty_reader.read(out / "case_ss.lib").name == "case_ss"


def test_a_template_that_only_the_new_library_has_comes_along(folders):
    clean, new, out = folders
    splice.splice(CELL, corners(clean, new, out))
    library = liberty_reader.read(out / "case_tt.lib")
    assert set(library.templates) == {"delay_2x2", "delay_3x2"}
    table = library.cells[CELL].pins["Y"].timing[0].tables["cell_rise"]
    assert table.index_1 == [0.01, 0.05, 0.1]


def test_the_spliced_file_says_so(folders):
    clean, new, out = folders
    splice.splice(CELL, corners(clean, new, out))
    assert f"/* {CELL} spliced in by bislice.splice from " in (out / "case_tt.lib").read_text()


def test_splicing_over_the_clean_files(folders):
    clean, new, _ = folders
    splice.splice(CELL, corners(clean, new, clean))
    assert "0.025, 0.055" in group_text(clean / "case_tt.lib", CELL)
    assert not list(clean.glob("*.partial"))


def written(folder):
    return sorted(path.name for path in folder.rglob("*")) if folder.exists() else []


def test_a_missing_clean_library_fails_and_writes_nothing(folders):
    clean, new, out = folders
    (clean / "case_ss.lib").unlink()
    with pytest.raises(splice.SpliceError, match="case_ss.lib: no such Liberty file"):
        splice.splice(CELL, corners(clean, new, out))
    assert written(out) == []


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "truncated"),
    (lambda text: text.replace("area : 3.0;", "area : 3.0", 1), "expected ';'"),
    (lambda text: text.replace("cell (case_tap)", "cell (case_inv_1)", 1), "cell case_inv_1 defined again"),
    (lambda text: "", "the file is empty"),
])
def test_a_garbled_clean_library_fails_and_writes_nothing(folders, damage, message):
    clean, new, out = folders
    path = clean / "case_ss.lib"
    path.write_text(damage(path.read_text()))
    with pytest.raises(splice.SpliceError, match=message):
        splice.splice(CELL, corners(clean, new, out))
    assert written(out) == []


@pytest.mark.parametrize("folder", ["clean", "new"])
def test_a_cell_that_shares_a_line_with_another_statement_fails(folders, folder):
    clean, new, out = folders
    path = (clean if folder == "clean" else new) / "case_tt.lib"
    text = path.read_text()
    closing = text.rindex("  }\n}")
    path.write_text(text[:closing] + "  } area_note : 1;\n}" + text[closing + len("  }\n}"):])
    liberty_reader.read(path)
    with pytest.raises(splice.SpliceError, match="does not stand on lines of its own"):
        splice.splice(CELL, corners(clean, new, out))
    assert written(out) == []


def test_a_garbled_new_library_fails_and_writes_nothing(folders):
    clean, new, out = folders
    path = new / "case_tt.lib"
    path.write_text(path.read_text().replace('values ("0.025', 'values ("0.0x5', 1))
    with pytest.raises(splice.SpliceError, match="not a number"):
        splice.splice(CELL, corners(clean, new, out))
    assert written(out) == []


def test_a_cell_in_neither_file_fails_and_writes_nothing(folders):
    clean, new, out = folders
    with pytest.raises(splice.SpliceError, match="cell nokit_buf_1 is not in .*case_tt.lib nor in .*case_tt.lib"):
        splice.splice("nokit_buf_1", corners(clean, new, out))
    assert written(out) == []


@pytest.mark.parametrize("cell, lacking", [("case_inv_1", "new"), ("case_tap", "new")])
def test_a_cell_only_the_clean_library_has_fails(folders, cell, lacking):
    clean, new, out = folders
    with pytest.raises(splice.SpliceError, match=rf"cell {cell} is not in \S*{lacking}/case_tt.lib$"):
        splice.splice(cell, corners(clean, new, out))
    assert written(out) == []


def test_a_cell_only_the_new_library_has_fails(folders):
    clean, new, out = folders
    for name in CORNERS:
        path = new / f"{name}.lib"
        path.write_text(path.read_text().replace("case_buf_1", "case_buf_2"))
    with pytest.raises(splice.SpliceError, match=r"cell case_buf_2 is not in \S*clean/case_tt.lib$"):
        splice.splice("case_buf_2", corners(clean, new, out))
    assert written(out) == []


def test_a_library_of_another_corner_fails(folders):
    clean, new, out = folders
    shutil.copy(new / "case_ss.lib", new / "case_tt.lib")
    with pytest.raises(splice.SpliceError, match="is library case_ss, not case_tt"):
        splice.splice(CELL, corners(clean, new, out))
    assert written(out) == []


def test_a_failure_at_the_second_corner_leaves_the_first_unwritten(folders):
    clean, new, _ = folders
    before = (clean / "case_tt.lib").read_text()
    (new / "case_ss.lib").unlink()
    with pytest.raises(splice.SpliceError, match="case_ss.lib: no such Liberty file"):
        splice.splice(CELL, corners(clean, new, clean))
    assert (clean / "case_tt.lib").read_text() == before
    assert not list(clean.glob("*.partial"))


def limits_of(tmp_path):
    path = tmp_path / "case.limits.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name[5:]}"\nprocess = "{name[5:]}"\nvdd = 1.2\ntemp = 25\n'
                            f'res = "typ"\ncap = "typ"\nlib = ["lib/{name}.lib"]\n' for name in CORNERS))
    return path


def test_the_command_writes_every_corner(folders, tmp_path, capsys):
    clean, new, out = folders
    assert splice.main([CELL, "--new", str(new), "--clean", str(clean), "--out", str(out),
                        "--limits", str(limits_of(tmp_path))]) == 0
    assert written(out) == ["case_ss.lib", "case_tt.lib"]
    assert capsys.readouterr().out.count(f"spliced {CELL} into ") == 2


def test_the_command_fails_on_a_cell_in_neither_file(folders, tmp_path, capsys):
    clean, new, out = folders
    assert splice.main(["nokit_buf_1", "--new", str(new), "--clean", str(clean), "--out", str(out),
                        "--limits", str(limits_of(tmp_path))]) == 1
    assert "splice: cell nokit_buf_1 is not in" in capsys.readouterr().err
    assert written(out) == []


def test_the_project_library_splices_into_itself_unchanged_but_for_the_note(tmp_path):
    library = ROOT / "lib" / "bislice_tt_1p20V_25C.lib"
    text = splice.spliced_text(library, library, "bislice_cmlbuf_1")
    note = "/* bislice_cmlbuf_1 spliced in by bislice.splice from lib/bislice_tt_1p20V_25C.lib */\n"
    assert text.replace(note, "", 1) == library.read_text()


# Buses and their types

def bus_library(folder, corner, width):
    """A library of an inverter and a lane whose bus D has width bits, by the characteriser's writer."""
    cells = [liberty.Cell("case_inv_1", 2.0, [liberty.Pin("A", "input", capacitance=1.0)]),
             liberty.Cell("case_lane", 9.0, [liberty.Pin(f"D[{bit}]", "input", capacitance=18.0) for bit in range(width)])]
    path = folder / f"{corner}.lib"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.render(corner, 1.2, 25, cells, "tests/test_splice.py", ["none"], corner.removeprefix("case_")))
    return path


def bus_corners(tmp_path, clean_width=2, new_width=3):
    for name in CORNERS:
        bus_library(tmp_path / "clean", name, clean_width)
        bus_library(tmp_path / "new", name, new_width)
    return corners(tmp_path / "clean", tmp_path / "new", tmp_path / "out")


def test_a_bus_type_that_only_the_new_library_has_comes_along(tmp_path):
    splice.splice("case_lane", bus_corners(tmp_path))
    library = liberty_reader.read(tmp_path / "out" / "case_tt.lib")
    assert sorted(library.types) == ["bus_1_0", "bus_2_0"]
    assert list(library.cells["case_lane"].pins) == ["D[0]", "D[1]", "D[2]"]
    assert library.cells["case_lane"].buses["D"].bits == ["D[2]", "D[1]", "D[0]"]


def test_a_bus_type_of_the_same_name_and_another_range_fails_and_writes_nothing(tmp_path):
    found = bus_corners(tmp_path, clean_width=3)
    for clean, _, _ in found:
        clean.write_text(clean.read_text().replace("    downto : true;\n", "    downto : false;\n", 1))
    with pytest.raises(splice.SpliceError, match=r"type bus_2_0 of .*new/case_tt.lib differs from that of .*clean/case_tt.lib"):
        splice.splice("case_lane", found)
    assert written(tmp_path / "out") == []


def test_a_lane_splices_into_its_own_library_unchanged_but_for_the_note(tmp_path):
    found = bus_corners(tmp_path, clean_width=3)
    clean = found[0][0]
    text = splice.spliced_text(clean, tmp_path / "new" / "case_tt.lib", "case_lane")
    assert re.sub(r"/\* case_lane spliced in .*\*/\n", "", text) == clean.read_text()
