from pathlib import Path

import pytest

from bislice import characterise, liberty_reader

ROOT = Path(__file__).resolve().parent.parent
CELL = "bislice_cmlbuf_1"
KPEX = ROOT / "build" / "kpex" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "build" / "lib" / "bislice_tt_1p20V_25C.lib"

# One grid point that every refinement keeps
SLEW_NS = 0.04
LOAD_FF = 10.0

# klayout-pex finds about a quarter less wiring on the outputs than Magic, and
# its netlist, with the models' own wiring estimate off as in Magic's, runs
# 0.4 to 2.3% faster at this point. A factor of 2, or a rise taken for a fall
# (16% apart in delay, 70% in transition), falls outside the band.
TOLERANCE = 0.10

ARCS = {("OUTP", 1): ("cell_rise", "rise_transition"), ("OUTP", 0): ("cell_fall", "fall_transition")}


def table_entries(path, cell, pin, slew, load):
    library = liberty_reader.read(path)
    timing = library.cells[cell].pins[pin].timing[0]
    tables = timing.tables
    row, column = tables["cell_rise"].index_1.index(slew), tables["cell_rise"].index_2.index(load)
    return {kind: tables[kind].entry(row, column) * 1e-9 for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def disagreements(stated, second, tolerance=TOLERANCE):
    """Entries of the Liberty that the second netlist's run misses by more than tolerance."""
    missed = []
    for kind, value in stated.items():
        if kind not in second:
            missed.append(f"{kind}: no value from the second run")
        elif abs(second[kind] - value) > tolerance * abs(second[kind]):
            missed.append(f"{kind}: Liberty {value * 1e12:.2f} ps, klayout-pex netlist {second[kind] * 1e12:.2f} ps")
    return missed


def second_run(folder):
    if not KPEX.is_file():
        pytest.fail(f"no klayout-pex netlist {KPEX}; run make kpex")
    if not LIBRARY.is_file():
        pytest.fail(f"no Liberty {LIBRARY}; run make lib")
    corner = characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml")[0]
    setup = characterise.read_setup(ROOT / "signoff" / "bislice.toml", CELL, EXTRACTED, ROOT / "build" / "lef")
    setup.netlists = (KPEX, *setup.netlists[1:])
    point = characterise.simulate(setup, corner, SLEW_NS, LOAD_FF, folder)
    second = {}
    for (pin, direction), (delay, transition) in ARCS.items():
        second[delay] = point.edges[pin, direction].delay
        second[transition] = point.edges[pin, direction].slew
    return second


def test_characterised_delay_against_a_klayout_pex_netlist(tmp_path):
    stated = table_entries(LIBRARY, CELL, "OUTP", SLEW_NS, LOAD_FF)
    second = second_run(tmp_path)
    missed = disagreements(stated, second)
    assert not missed, "; ".join(missed)


# The comparison itself

STATED = {"cell_rise": 18.9e-12, "cell_fall": 22.0e-12, "rise_transition": 48.0e-12, "fall_transition": 28.4e-12}


def test_agreement_within_the_band_passes():
    second = {kind: value * 0.98 for kind, value in STATED.items()}
    assert disagreements(STATED, second) == []


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_fails(factor):
    second = {kind: value * factor for kind, value in STATED.items()}
    assert len(disagreements(STATED, second)) == 4


def test_swapped_edges_fail():
    second = {"cell_rise": STATED["cell_fall"], "cell_fall": STATED["cell_rise"],
              "rise_transition": STATED["fall_transition"], "fall_transition": STATED["rise_transition"]}
    assert len(disagreements(STATED, second)) == 4


def test_just_past_the_band_fails_and_just_inside_passes():
    for factor, count in ((1 / (1 - 0.99 * TOLERANCE), 0), (1 / (1 - 1.01 * TOLERANCE), 4)):
        second = {kind: value * factor for kind, value in STATED.items()}
        assert len(disagreements(STATED, second)) == count


def test_a_missing_figure_fails():
    second = dict(STATED)
    del second["cell_fall"]
    assert disagreements(STATED, second) == ["cell_fall: no value from the second run"]


def test_a_point_off_the_grid_fails(tmp_path):
    with pytest.raises(ValueError):
        table_entries(LIBRARY, CELL, "OUTP", 0.033, LOAD_FF)
