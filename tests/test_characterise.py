import itertools
from pathlib import Path

import numpy as np
import pytest

from bislice import characterise, liberty, liberty_reader, library, ngspice, waveforms
from bislice.characterise import CharacterisationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
SPEC = characterise.CELLS["bislice_cmlbuf_1"]
TT = characterise.Corner("tt", "tt", 1.2, 25, "typ", "typ", Path("unused.lib"))
LEVELS = {"INP": ["vdd - vdd / 3", "vdd"], "INN": ["vdd - vdd / 3", "vdd"]}


def setup_of(netlists=(CASES / "ports.spice",)):
    return characterise.Setup(SPEC, LEVELS, "", tuple(netlists), 61.6896)


# Synthetic runs

def ramp(time, centre, duration, start, end):
    share = np.clip((time - centre) / duration + 0.5, 0, 1)
    return start + share * (end - start)


def synthetic(slew=0.03, delay_ns=0.02, rise_ns=0.04, fall_ns=0.025, sense=1, supply_amps=270e-6, pulse_coulombs=0.0,
              input_coulombs=4e-15):
    """A buffer that follows its inputs by delay_ns with straight output ramps, as wrdata would give it."""
    time = np.arange(0, SPEC.stop * 1e-9, 0.2e-12)
    first, second = (event.time * 1e-9 for event in SPEC.events)
    duration = characterise.ramp_ns(slew) * 1e-9
    low, high = 0.8, 1.2
    inp = ramp(time, first, duration, low, high) + ramp(time, second, duration, 0, low - high)
    inn = ramp(time, first, duration, high, low) + ramp(time, second, duration, 0, high - low)

    # Outputs: 20 to 80% times over 0.6 of the ramp
    def output(rising_first):
        up, down = (rise_ns, fall_ns) if rising_first else (fall_ns, rise_ns)
        start, end = (low, high) if rising_first else (high, low)
        first_ramp = ramp(time, first + delay_ns * 1e-9, up / 0.6 * 1e-9, start, end)
        return first_ramp + ramp(time, second + delay_ns * 1e-9, down / 0.6 * 1e-9, 0, start - end)

    outp, outn = output(sense == 1), output(sense != 1)

    # Supply: a standing current with a short extra pulse at each edge
    supply = np.full_like(time, -supply_amps)
    for centre in (first, second):
        inside = np.abs(time - centre) < 5e-12
        supply[inside] -= pulse_coulombs / 10e-12
    pins = {}
    for name, centre_sign in (("inp", 1), ("inn", -1)):
        current = np.zeros_like(time)
        for centre, sign in ((first, centre_sign), (second, -centre_sign)):
            inside = np.abs(time - centre) < 5e-12
            current[inside] = -sign * input_coulombs / 10e-12
        pins[name] = current
    columns = {"v(inp)": inp, "v(inn)": inn, "v(outp)": outp, "v(outn)": outn, "i(vvdd)": supply,
               "i(vinp)": pins["inp"], "i(vinn)": pins["inn"]}
    return waveforms.Waves(Path("synthetic"), time, columns)


def test_measure_reads_delay_and_slew_of_a_known_edge():
    point = characterise.measure(synthetic(), setup_of(), TT, 0.03, 10, "synthetic")
    rise, fall = point.edges["OUTP", 1], point.edges["OUTP", 0]
    assert rise.delay == pytest.approx(20e-12, abs=0.05e-12)
    assert rise.slew == pytest.approx(40e-12, abs=0.05e-12)
    assert fall.slew == pytest.approx(25e-12, abs=0.05e-12)
    assert point.edges["OUTN", 1].slew == pytest.approx(40e-12, abs=0.05e-12)
    assert point.edges["OUTN", 0].slew == pytest.approx(25e-12, abs=0.05e-12)


def test_measure_keeps_rise_and_fall_apart():
    point = characterise.measure(synthetic(rise_ns=0.025, fall_ns=0.04), setup_of(), TT, 0.03, 10, "synthetic")
    assert point.edges["OUTP", 1].slew == pytest.approx(25e-12, abs=0.05e-12)
    assert point.edges["OUTP", 0].slew == pytest.approx(40e-12, abs=0.05e-12)


def test_measure_refuses_an_output_of_the_wrong_sense():
    with pytest.raises(CharacterisationError, match="against INP"):
        characterise.measure(synthetic(sense=-1), setup_of(), TT, 0.03, 10, "synthetic")


def test_energy_is_half_the_drawn_charge_less_the_load():
    load_ff = 10
    point = characterise.measure(synthetic(pulse_coulombs=2e-15), setup_of(), TT, 0.03, load_ff, "synthetic")
    by_hand = 1.2 * 2e-15 / 2 - load_ff * 1e-15 * 1.2 ** 2 / 2
    assert point.edges["OUTP", 1].energy == pytest.approx(by_hand, rel=0.02)


def test_capacitance_is_charge_over_swing():
    point = characterise.measure(synthetic(input_coulombs=4e-15), setup_of(), TT, 0.03, 10, "synthetic")
    assert point.charges["INP", 1] == pytest.approx(4e-15 / 0.4, rel=0.02)


def test_static_power_of_both_states():
    point = characterise.measure(synthetic(supply_amps=270e-6), setup_of(), TT, 0.03, 10, "synthetic")
    assert point.static[0,] == pytest.approx(1.2 * 270e-6, rel=1e-6)
    assert point.static[1,] == pytest.approx(1.2 * 270e-6, rel=1e-6)


def test_an_output_still_moving_at_the_window_end_fails_just_past_the_limit():
    first_window = (characterise.SETTLE_NS + 0.05) * 1e-9
    limit = characterise.SETTLED_SHARE * 0.4 / (0.1 * first_window)
    for factor, fails in ((0.9, False), (1.1, True)):
        waves = synthetic()
        waves.columns["v(outp)"] = waves.columns["v(outp)"] + factor * limit * waves.time
        if fails:
            with pytest.raises(CharacterisationError, match="not settled"):
                characterise.measure(waves, setup_of(), TT, 0.03, 10, "synthetic")
        else:
            characterise.measure(waves, setup_of(), TT, 0.03, 10, "synthetic")


# Crossings

def test_one_crossing():
    time = np.linspace(0, 1e-9, 101)
    assert characterise.one_crossing(time, time * 1e9, 0.5, 1, "ramp") == pytest.approx(0.5e-9)


def test_no_crossing_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(CharacterisationError, match="never crosses"):
        characterise.one_crossing(time, time * 1e9, 2.0, 1, "ramp")


def test_crossings_spread_past_the_limit_fail_and_inside_pass():
    time = np.linspace(0, 1e-9, 10001)
    spread = characterise.CROSSING_SPREAD_NS * 1e-9
    for gap, fails in ((0.9 * spread, False), (1.1 * spread, True)):
        value = np.where(time < 0.5e-9, 0.0, 1.0)
        value = np.where((time >= 0.5e-9 + gap / 2) & (time < 0.5e-9 + gap), 0.0, value)
        if fails:
            with pytest.raises(CharacterisationError, match="times over"):
                characterise.one_crossing(time, value, 0.5, 1, "ringing")
        else:
            characterise.one_crossing(time, value, 0.5, 1, "ringing")


# Extra points

def test_bend_just_past_the_limit_adds_points_and_just_inside_does_not():
    axis = (1.0, 2.0, 3.0)
    edge = 2.0 / (1 - characterise.BEND)
    assert characterise.bends(axis, [1.0, 0.99 * edge, 3.0]) == []
    assert characterise.bends(axis, [1.0, 1.01 * edge, 3.0]) == [1]
    assert characterise.refined(axis, [1]) == (1.0, 1.5, 2.0, 2.5, 3.0)


def sharp_point(setup, corner, slew, load, runs):
    """A point of a table that bends at every scale."""
    point = characterise.Point(slew, load, static={(0,): 1.0, (1,): 1.0})
    for pin in SPEC.outputs:
        for direction in (1, 0):
            point.edges[pin, direction] = characterise.Edge(1e-11 * (2 + np.sin(1000 * slew) + np.sin(100 * load)), 1e-11, 0.0)
    point.charges = {(pin, direction): 1e-15 for pin in SPEC.inputs for direction in (1, 0)}
    return point


def test_refinement_stops_after_its_rounds(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "simulate", sharp_point)
    batches = []
    real = characterise.run_points

    def counted(setup, corner, pairs, runs, found, jobs):
        batches.append(len([pair for pair in pairs if pair not in found]))
        return real(setup, corner, pairs, runs, found, jobs)

    monkeypatch.setattr(characterise, "run_points", counted)
    slews, loads, found = characterise.characterise_corner(setup_of(), TT, tmp_path, 1)
    assert len([batch for batch in batches if batch]) == characterise.REFINEMENTS + 1
    assert set(itertools.product(slews, loads)) <= set(found)


def test_bend_of_a_straight_line_is_none():
    assert characterise.bends((1.0, 2.0, 4.0), [1.0, 2.0, 4.0]) == []


# Configuration

def test_levels_are_arithmetic_on_vdd():
    assert characterise.volts("vdd - vdd / 3", 1.2) == pytest.approx(0.8)
    assert characterise.volts(0.9, 1.2) == pytest.approx(0.9)


@pytest.mark.parametrize("text", ["vdd ** 2", "vcc - 1", "__import__('os')", "vdd -"])
def test_garbled_levels_fail(text):
    with pytest.raises(CharacterisationError):
        characterise.volts(text, 1.2)


def test_corners_of_the_locked_limits():
    corners = characterise.read_corners(ROOT / "signoff" / "bislice.limits.toml")
    assert [(corner.name, corner.vdd, corner.res) for corner in corners] == [("tt", 1.2, "typ"), ("ss", 1.08, "wcs")]
    assert corners[0].lib.name == "bislice_tt_1p20V_25C.lib"


@pytest.mark.parametrize("case, message", [("two_libs.toml", "2 Liberty files"), ("no_corner.toml", "no corner")])
def test_bad_corner_lists_fail(case, message):
    with pytest.raises(CharacterisationError, match=message):
        characterise.read_corners(CASES / case)


def test_unknown_cell_fails():
    with pytest.raises(CharacterisationError, match="no description"):
        characterise.read_setup(ROOT / "signoff" / "bislice.toml", "nokit_inv_1", EXTRACTED, ROOT / "build" / "lef")


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(CharacterisationError, match="bislice_cmlbuf_1: no extracted netlist"):
        characterise.read_setup(ROOT / "signoff" / "bislice.toml", "bislice_cmlbuf_1", tmp_path, ROOT / "cells" / "bislice_cmlbuf_1")


def test_missing_levels_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="no levels for INP, INN"):
        characterise.read_setup(CASES / "no_levels.toml", "bislice_cmlbuf_1", tmp_path, tmp_path)


def test_lef_area(tmp_path):
    assert characterise.lef_area(ROOT / "cells" / "bislice_cmlbuf_1", "bislice_cmlbuf_1") == pytest.approx(8.16 * 7.56)
    (tmp_path / "broken.lef").write_text("MACRO broken\nEND broken\n")
    with pytest.raises(CharacterisationError, match="no SIZE"):
        characterise.lef_area(tmp_path, "broken")


# Runs that go wrong

def fake_run(output):
    def run(deck, folder, expected=(), where="ngspice"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if output is None:
            raise ngspice.SimulationError(f"{where}: ngspice reported: Error: singular matrix")
        (folder / "waves.txt").write_text(output)
        return {}
    return run


@pytest.mark.parametrize("output, message", [
    (None, "singular matrix"),
    ("time v(inp)\n0 0.8\n1e-12 0.8", "cut off"),
    ("time v(inp)\n0 0.8\n1e-12 zero\n", "not a row of numbers"),
    ("", "empty"),
])
def test_a_failed_or_garbled_run_names_cell_corner_and_point(monkeypatch, tmp_path, output, message):
    monkeypatch.setattr(ngspice, "run", fake_run(output))
    with pytest.raises(CharacterisationError) as error:
        characterise.simulate(setup_of(), TT, 0.03, 10, tmp_path)
    assert message in str(error.value)
    assert "bislice_cmlbuf_1 at tt, input slew 0.03 ns, load 10 fF" in str(error.value)


def test_a_stale_wave_file_is_not_read(monkeypatch, tmp_path):
    folder = tmp_path / "bislice_cmlbuf_1" / "tt" / "slew0.03_load10"
    folder.mkdir(parents=True)
    (folder / "waves.txt").write_text("time v(inp)\n0 0.8\n1e-12 0.8\n")

    def silent(deck, folder, expected=(), where="ngspice"):
        return {}

    monkeypatch.setattr(ngspice, "run", silent)
    with pytest.raises(CharacterisationError, match="no such file"):
        characterise.simulate(setup_of(), TT, 0.03, 10, tmp_path)


def test_nothing_is_written_when_a_corner_fails(monkeypatch, tmp_path):
    corners = [characterise.Corner(name, name, 1.2, 25, "typ", "typ", tmp_path / f"{name}.lib") for name in ("tt", "ss")]
    real = liberty.render

    def render(name, *args, **kwargs):
        if kwargs["corner"] == "ss":
            raise CharacterisationError("ss failed")
        return real(name, *args, **kwargs)

    monkeypatch.setattr(liberty, "render", render)
    with pytest.raises(CharacterisationError):
        characterise.write_libraries({"tt": [], "ss": []}, corners, ["none"])
    assert not (tmp_path / "tt.lib").exists()


def test_liberty_table_of_the_wrong_shape_fails():
    with pytest.raises(ValueError, match="2 x 2"):
        liberty.Table((0.01, 0.02), (2, 5), [[1, 2, 3], [4, 5, 6]])


# One point on the extracted buffer

def test_one_point_on_the_extracted_buffer(tmp_path):
    setup = characterise.read_setup(ROOT / "signoff" / "bislice.toml", "bislice_cmlbuf_1", EXTRACTED, ROOT / "cells" / "bislice_cmlbuf_1")
    point = characterise.simulate(setup, TT, 0.03, 10, tmp_path)
    for pin, direction in point.edges:
        edge = point.edges[pin, direction]
        assert 5e-12 < edge.delay < 35e-12, f"{pin} {direction}: {edge.delay * 1e12:.2f} ps"

    # The tail current is VSW / R_L, about 270 uA at tt
    assert point.static[0,] / 1.2 == pytest.approx(270e-6, rel=0.05)


# Single CMOS inputs and the converters

LOGIC_CASES = ROOT / "tests" / "cases" / "characterise_logic"
CONVERTER = characterise.CELLS["bislice_cmos2cml_1"]
RESTORER = characterise.CELLS["bislice_cml2cmos_1"]


def converter_setup(spec=CONVERTER):
    levels = {pin: list(characterise.RAILS) for pin in spec.singles}
    levels.update({pin: LEVELS[pin] for pair in spec.pairs for pin in pair})
    return characterise.Setup(spec, levels, "", (LOGIC_CASES / f"{spec.name}.spice",), 65.3184)


def logic_waves(spec, delays_ns, rise_ns=0.04, fall_ns=0.025, slew=0.03, wrong=(), low=0.9, high=1.1, supply_amps=300e-6):
    """A cell whose outputs follow their inputs by delays_ns, with the inputs on the deck's own ramps.

    An output named in wrong moves the other way.
    """
    (first, second), stop = (event.time * 1e-9 for event in spec.events), spec.stop * 1e-9
    time = np.arange(0, stop, 0.2e-12)
    duration = characterise.ramp_ns(slew) * 1e-9
    levels = {pin: (0.0, 1.2) for pin in spec.singles} | {pin: (0.8, 1.2) for pair in spec.pairs for pin in pair}
    columns = {"i(vvdd)": np.full_like(time, -supply_amps)}
    moves = characterise.first_moves(spec)
    for pin, rising_first in moves.items():
        bottom, top = levels[pin]
        start, end = (bottom, top) if rising_first else (top, bottom)
        columns[f"v({pin.lower()})"] = ramp(time, first, duration, start, end) + ramp(time, second, duration, 0, start - end)
        columns[f"i(v{pin.lower()})"] = np.zeros_like(time)
    for pin, related in spec.follows.items():
        rises_first = moves[related] ^ (pin in spec.against) ^ (pin in wrong)
        bottom, top = (low, high) if pin.startswith("OUT") else (0.0, 1.2)
        start, end = (bottom, top) if rises_first else (top, bottom)
        up, down = (rise_ns, fall_ns) if rises_first else (fall_ns, rise_ns)
        delay = delays_ns[pin] * 1e-9
        columns[f"v({pin.lower()})"] = (ramp(time, first + delay, up / 0.6 * 1e-9, start, end)
                                         + ramp(time, second + delay, down / 0.6 * 1e-9, 0, start - end))
    return waveforms.Waves(Path("synthetic"), time, columns)


def test_a_single_input_and_an_output_against_it():
    waves = logic_waves(CONVERTER, {"OUTP": 0.06, "OUTN": 0.08})
    point = characterise.measure(waves, converter_setup(), TT, 0.03, 10, "synthetic")
    assert sorted(point.edges) == [("OUTN", 0), ("OUTN", 1), ("OUTP", 0), ("OUTP", 1)]
    assert point.edges["OUTP", 1].delay == pytest.approx(60e-12, abs=0.05e-12)
    assert point.edges["OUTN", 0].delay == pytest.approx(80e-12, abs=0.05e-12)
    assert point.edges["OUTN", 0].slew == pytest.approx(25e-12, abs=0.05e-12)
    assert point.edges["OUTN", 1].slew == pytest.approx(40e-12, abs=0.05e-12)


@pytest.mark.parametrize("wrong, message", [(("OUTN",), "OUTN goes .* with A"), (("OUTP",), "OUTP goes .* against A")])
def test_an_output_of_the_wrong_sense_fails_either_way(wrong, message):
    waves = logic_waves(CONVERTER, {"OUTP": 0.06, "OUTN": 0.08}, wrong=wrong)
    with pytest.raises(CharacterisationError, match=message):
        characterise.measure(waves, converter_setup(), TT, 0.03, 10, "synthetic")


def test_a_cmos_output_after_a_cml_pair():
    waves = logic_waves(RESTORER, {"Y": 0.12})
    point = characterise.measure(waves, converter_setup(RESTORER), TT, 0.03, 10, "synthetic")
    assert sorted(point.edges) == [("Y", 0), ("Y", 1)]
    assert point.edges["Y", 1].delay == pytest.approx(120e-12, abs=0.05e-12)
    assert point.edges["Y", 0].slew == pytest.approx(25e-12, abs=0.05e-12)


def test_a_cmos_input_threshold_lies_midway_between_the_rails():
    """The same waves timed from A's crossing of 1 V, the middle of a CML input, read 16.7 ps less."""
    waves = logic_waves(CONVERTER, {"OUTP": 0.061, "OUTN": 0.08})
    point = characterise.measure(waves, converter_setup(), TT, 0.03, 10, "synthetic")
    assert point.edges["OUTP", 1].delay == pytest.approx(61e-12, abs=0.05e-12)
    setup = converter_setup()
    setup.levels["A"] = ["vdd - vdd / 3", "vdd"]
    point = characterise.measure(waves, setup, TT, 0.03, 10, "synthetic")
    assert point.edges["OUTP", 1].delay == pytest.approx(61e-12 - 50e-12 / 3, abs=0.05e-12)


def test_deck_drives_a_cmos_input_between_the_rails_and_a_pair_between_its_levels():
    setup = characterise.Setup(CONVERTER, {"A": list(characterise.RAILS)}, "", (LOGIC_CASES / "bislice_cmos2cml_1.spice",), 1)
    text = characterise.deck(setup, TT, 0.03, 10)
    assert "va a 0 pwl(0n 0 1.975n 0 2.025n 1.2 3.975n 1.2 4.025n 0)" in text
    assert "xdut a outp outn vbn vdd vss bislice_cmos2cml_1" in text
    assert "cload_outp outp 0 10f" in text and "cload_outn outn 0 10f" in text
    buffer = characterise.deck(setup_of(), TT, 0.03, 10)
    assert "vinp inp 0 pwl(0n 0.8 1.975n 0.8 2.025n 1.2 3.975n 1.2 4.025n 0.8)" in buffer
    assert "vinn inn 0 pwl(0n 1.2 1.975n 1.2 2.025n 0.8 3.975n 0.8 4.025n 1.2)" in buffer


def test_a_cmos_input_without_levels_takes_the_rails():
    setup = characterise.read_setup(LOGIC_CASES / "rails.toml", "bislice_cmos2cml_1", LOGIC_CASES, LOGIC_CASES)
    assert setup.levels == {"A": ("0", "vdd")}
    assert [path.name for path in setup.netlists] == ["bislice_cmos2cml_1.spice", "bislice_bias.spice"]
    assert setup.area == pytest.approx(8.64 * 7.56)


def test_a_pair_with_a_missing_level_fails():
    with pytest.raises(CharacterisationError, match="bislice_cml2cmos_1 has no levels for INN"):
        characterise.read_setup(LOGIC_CASES / "rails.toml", "bislice_cml2cmos_1", LOGIC_CASES, LOGIC_CASES)


def test_a_garbled_level_fails():
    with pytest.raises(CharacterisationError, match="levels of bislice_cmos2cml_1 pin A are \\['vdd'\\], not a low and a high"):
        characterise.read_setup(LOGIC_CASES / "one_level.toml", "bislice_cmos2cml_1", LOGIC_CASES, LOGIC_CASES)


def test_leakage_conditions_of_pairs_and_single_inputs():
    assert characterise.state_condition(SPEC, (1,)) == "INP&!INN"
    assert characterise.state_condition(SPEC, (0,)) == "!INP&INN"
    assert characterise.state_condition(CONVERTER, (1,)) == "A"
    assert characterise.state_condition(CONVERTER, (0,)) == "!A"
    assert characterise.state_condition(RESTORER, (0,)) == "!INP&INN"


def flat_point(spec, slew, load):
    point = characterise.Point(slew, load, static={(0,): 2e-4, (1,): 3e-4})
    for pin in spec.outputs:
        for direction in (1, 0):
            point.edges[pin, direction] = characterise.Edge((50 + 10 * direction + slew * 100 + load) * 1e-12,
                                                            (30 + 5 * direction) * 1e-12, -1e-15)
    point.charges = {(pin, direction): (10 + direction) * 1e-15 for pin in spec.inputs for direction in (1, 0)}
    return point


def test_liberty_of_the_converter_states_functions_senses_and_states():
    slews, loads = (0.01, 0.04), (2.0, 20.0)
    found = {(slew, load): flat_point(CONVERTER, slew, load) for slew in slews for load in loads}
    cell = characterise.liberty_cell(converter_setup(), TT, slews, loads, found)
    pins = {pin.name: pin for pin in cell.pins}
    assert list(pins) == ["VBN", "A", "OUTP", "OUTN"]
    assert (pins["OUTP"].function, pins["OUTP"].arcs[0].sense) == ("A", "positive_unate")
    assert (pins["OUTN"].function, pins["OUTN"].arcs[0].sense) == ("!A", "negative_unate")
    assert pins["OUTN"].arcs[0].related == "A"
    assert (pins["A"].rise_capacitance, pins["A"].fall_capacitance) == (pytest.approx(11), pytest.approx(10))
    assert cell.leakage == {"!A": pytest.approx(2e5), "A": pytest.approx(3e5)}
    assert pins["OUTN"].arcs[0].cell_rise.values[1][1] == pytest.approx((60 + 4 + 20) * 1e-3)
    assert pins["OUTN"].arcs[0].cell_fall.values[0][0] == pytest.approx((50 + 1 + 2) * 1e-3)


def test_the_converters_refine_as_the_buffer_does(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "simulate", lambda setup, corner, slew, load, runs: sharp_point_of(CONVERTER, slew, load))
    slews, loads, found = characterise.characterise_corner(converter_setup(), TT, tmp_path, 1)
    assert len(slews) > len(characterise.SLEWS_NS) and len(loads) > len(characterise.LOADS_FF)


def sharp_point_of(spec, slew, load):
    point = characterise.Point(slew, load, static={(0,): 1.0, (1,): 1.0})
    for pin in spec.outputs:
        for direction in (1, 0):
            point.edges[pin, direction] = characterise.Edge(1e-11 * (2 + np.sin(1000 * slew) + np.sin(100 * load)), 1e-11, 0.0)
    point.charges = {(pin, direction): 1e-15 for pin in spec.inputs for direction in (1, 0)}
    return point


def test_a_flat_netlist_needs_no_other():
    assert characterise.undefined_cells(LOGIC_CASES / "bislice_cmos2cml_1.spice", ["bislice_cmlbuf_1"]) == []


# The data lane: three single inputs, switched one at a time

LANE_CASES = ROOT / "tests" / "cases" / "characterise_lane"
LANE = characterise.CELLS["bislice_lane3"]
LANE_STATES = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1)]


def lane_setup():
    levels = {pin: list(characterise.RAILS) for pin in LANE.singles}
    return characterise.Setup(LANE, levels, "", (LANE_CASES / "bislice_lane3.spice",), 88.8 * 22.68)


def test_the_lane_bits_move_one_at_a_time():
    events = LANE.events
    assert [event.time for event in events] == [1.5, 3.0, 4.5, 6.0, 7.5, 9.0] and LANE.stop == 10.5
    assert [(event.moved, event.rising) for event in events] == [((0,), 1), ((1,), 1), ((2,), 1),
                                                                  ((0,), 0), ((1,), 0), ((2,), 0)]
    assert LANE.times(1) == (3.0, 7.5)
    assert (LANE.slews, LANE.loads, LANE.refinements) == ((0.04, 0.16), (5.0, 20.0), 0)


def test_deck_of_the_lane_has_no_bracketed_node():
    text = characterise.deck(lane_setup(), TT, 0.06, 5)
    assert "vd1 d1 0 pwl(0n 0 2.95n 0 3.05n 1.2 7.45n 1.2 7.55n 0)" in text
    assert "xdut d0 d1 d2 q0 q1 q2 vdd vss bislice_lane3" in text
    assert "cload_q2 q2 0 5f" in text and "tran 0.1p 10.5n 0 5p" in text
    assert "wrdata waves.txt v(d0) v(d1) v(d2) v(q0) v(q1) v(q2) i(vvdd) i(vd0) i(vd1) i(vd2)" in text
    assert not [line for line in text.splitlines() if "[" in line and not line.startswith(("*", ".include"))]


def test_deck_of_the_lane_ends_at_its_own_window():
    assert LANE.settle == characterise.LANE_SETTLE_NS == 1.5
    text = characterise.deck(lane_setup(), TT, 0.06, 5)
    assert "vd0 d0 0 pwl(0n 0 1.45n 0 1.55n 1.2 5.95n 1.2 6.05n 0)" in text
    assert "vd2 d2 0 pwl(0n 0 4.45n 0 4.55n 1.2 8.95n 1.2 9.05n 0)" in text
    assert "tran 0.1p 10.5n 0 5p" in text


def test_ports_that_would_share_a_node_fail():
    setup = lane_setup()
    setup.netlists = (LANE_CASES / "clash" / "bislice_lane3.spice",)
    with pytest.raises(CharacterisationError, match=r"ports D\[0\] and D0 of bislice_lane3 would share the node d0"):
        characterise.deck(setup, TT, 0.04, 5)


def test_a_lane_that_includes_its_slices_needs_no_other_netlist():
    setup = characterise.read_setup(LANE_CASES / "lane.toml", "bislice_lane3", LANE_CASES, LANE_CASES)
    assert setup.netlists == (LANE_CASES / "bislice_lane3.spice",)
    assert setup.levels == {pin: ("0", "vdd") for pin in LANE.singles}
    assert setup.fixture == "" and setup.area == pytest.approx(88.8 * 22.68)


def test_a_missing_include_fails():
    folder = LANE_CASES / "missing_include"
    with pytest.raises(CharacterisationError, match=r"includes .*slices\.spice, which does not exist"):
        characterise.read_setup(LANE_CASES / "lane.toml", "bislice_lane3", folder, folder)


def hierarchy_netlists(folder):
    """The lane extracted with its hierarchy and its slices' netlists, the cml2cmos one written last."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (LANE_CASES / "hierarchy").iterdir():
        (folder / path.name).write_text(path.read_text())
    (folder / "bislice_cml2cmos_1.spice").write_text(".subckt bislice_cml2cmos_1 INP INN Y VBN VDD VSS\n.ends\n")
    return folder


def test_a_lane_extracted_with_its_hierarchy_takes_its_slices(tmp_path):
    folder = hierarchy_netlists(tmp_path)
    setup = characterise.read_setup(LANE_CASES / "lane.toml", "bislice_lane3", folder, folder)
    assert [path.name for path in setup.netlists] == ["bislice_lane3.spice", "bislice_bias.spice", "bislice_tap.spice",
                                                       "bislice_cmos2cml_1.spice", "bislice_cmlbuf_1.spice",
                                                       "bislice_cml2cmos_1.spice"]
    assert setup.levels == {pin: ("0", "vdd") for pin in LANE.singles}


def test_a_lane_without_a_slice_netlist_fails():
    folder = LANE_CASES / "hierarchy"
    with pytest.raises(CharacterisationError, match="bislice_lane3: no extracted netlist .*bislice_cml2cmos_1.spice"):
        characterise.read_setup(LANE_CASES / "lane.toml", "bislice_lane3", folder, folder)


def test_a_lane_with_a_fixture_fails():
    with pytest.raises(CharacterisationError, match="bislice_lane3 holds its own bias slice.* takes no fixture"):
        characterise.read_setup(LANE_CASES / "fixture.toml", "bislice_lane3", LANE_CASES, LANE_CASES)


def lane_waves(delays_ns, follows=None, slew=0.04, bump=None, idle_amps=4.4e-3, high_amps=20e-6):
    """A lane whose outputs follow their inputs by delays_ns, and whose supply current rises with each high input.

    follows maps an output to another input than its own, and bump adds
    (output, volts) as a short pulse 0.5 ns after the first edge.
    """
    time = np.arange(0, LANE.stop * 1e-9, 0.5e-12)
    duration = characterise.ramp_ns(slew) * 1e-9
    columns, inputs = {}, {}
    for index, (pin,) in enumerate(LANE.groups):
        rise, fall = (value * 1e-9 for value in LANE.times(index))
        inputs[pin] = ramp(time, rise, duration, 0, 1.2) + ramp(time, fall, duration, 0, -1.2)
        columns[f"v({characterise.node(pin)})"] = inputs[pin]
        columns[f"i(v{characterise.node(pin)})"] = np.zeros_like(time)
    columns["i(vvdd)"] = -(idle_amps + high_amps * sum(inputs.values()) / 1.2)
    for pin, related in LANE.follows.items():
        related = (follows or {}).get(pin, related)
        index = LANE.inputs.index(related)
        rise, fall = (value * 1e-9 + delays_ns[pin] * 1e-9 for value in LANE.times(index))
        value = ramp(time, rise, 0.04e-9 / 0.6, 0, 1.2) + ramp(time, fall, 0.025e-9 / 0.6, 0, -1.2)
        if bump and bump[0] == pin:
            value = value + bump[1] * (np.abs(time - LANE.events[0].time * 1e-9 - 0.5e-9) < 10e-12)
        columns[f"v({characterise.node(pin)})"] = value
    return waveforms.Waves(Path("synthetic"), time, columns)


LANE_DELAYS = {"Q[0]": 0.24, "Q[1]": 0.246, "Q[2]": 0.253}


def test_measure_times_each_bit_at_its_own_edge():
    point = characterise.measure(lane_waves(LANE_DELAYS), lane_setup(), TT, 0.04, 5, "synthetic")
    assert sorted(point.edges) == [(pin, direction) for pin in LANE.outputs for direction in (0, 1)]
    for pin, delay in LANE_DELAYS.items():
        assert point.edges[pin, 1].delay == pytest.approx(delay * 1e-9, abs=0.05e-12)
        assert point.edges[pin, 0].delay == pytest.approx(delay * 1e-9, abs=0.05e-12)
        assert point.edges[pin, 1].slew == pytest.approx(40e-12, abs=0.1e-12)
        assert point.edges[pin, 0].slew == pytest.approx(25e-12, abs=0.1e-12)


def test_static_power_of_each_state_before_an_edge():
    point = characterise.measure(lane_waves(LANE_DELAYS), lane_setup(), TT, 0.04, 5, "synthetic")
    assert sorted(point.static) == sorted(LANE_STATES)
    for state in LANE_STATES:
        assert point.static[state] == pytest.approx(1.2 * (4.4e-3 + 20e-6 * sum(state)), rel=1e-9), state


@pytest.mark.parametrize("factor, fails", [(0.9, False), (1.1, True)])
def test_a_held_output_that_moves_fails_just_past_the_limit(factor, fails):
    waves = lane_waves(LANE_DELAYS, bump=("Q[2]", factor * characterise.HELD_SHARE * 1.2))
    if fails:
        with pytest.raises(CharacterisationError, match=r"output Q\[2\] moves by .* at the edge of D\[0\], though D\[2\]"):
            characterise.measure(waves, lane_setup(), TT, 0.04, 5, "synthetic")
    else:
        characterise.measure(waves, lane_setup(), TT, 0.04, 5, "synthetic")


def test_the_lane_settles_within_its_own_window_just_past_the_limit():
    first_window = (LANE.settle + 0.05) * 1e-9
    limit = characterise.SETTLED_SHARE * 1.2 / (0.1 * first_window)
    for factor, fails in ((0.9, False), (1.1, True)):
        waves = lane_waves(LANE_DELAYS)
        waves.columns["v(q0)"] = waves.columns["v(q0)"] + factor * limit * waves.time
        if fails:
            with pytest.raises(CharacterisationError, match=r"output Q\[0\] has not settled"):
                characterise.measure(waves, lane_setup(), TT, 0.04, 5, "synthetic")
        else:
            characterise.measure(waves, lane_setup(), TT, 0.04, 5, "synthetic")


def test_crossed_bits_fail():
    waves = lane_waves(LANE_DELAYS, follows={"Q[0]": "D[1]", "Q[1]": "D[0]"})
    with pytest.raises(CharacterisationError, match=r"output Q\[[01]\]"):
        characterise.measure(waves, lane_setup(), TT, 0.04, 5, "synthetic")


def test_leakage_conditions_of_the_lane_name_every_bit():
    assert characterise.state_condition(LANE, (1, 0, 0)) == "D[0]&!D[1]&!D[2]"
    assert characterise.state_condition(LANE, (0, 1, 1)) == "!D[0]&D[1]&D[2]"
    with pytest.raises(ValueError):
        characterise.state_condition(LANE, (1,))


def lane_point(slew, load):
    point = characterise.Point(slew, load, static={state: (4.4e-3 + 20e-6 * sum(state)) * 1.2 for state in LANE_STATES})
    for bit, pin in enumerate(LANE.outputs):
        for direction in (1, 0):
            point.edges[pin, direction] = characterise.Edge((240 + 6 * bit + 10 * direction + 300 * slew + load) * 1e-12,
                                                            (20 + load) * 1e-12, 1e-15)
    point.charges = {(pin, direction): 18e-15 for pin in LANE.inputs for direction in (1, 0)}
    return point


def test_liberty_of_the_lane_has_three_arcs_and_six_states():
    found = {(slew, load): lane_point(slew, load) for slew in LANE.slews for load in LANE.loads}
    cell = characterise.liberty_cell(lane_setup(), TT, LANE.slews, LANE.loads, found)
    pins = {pin.name: pin for pin in cell.pins}
    assert list(pins) == ["D[0]", "D[1]", "D[2]", "Q[0]", "Q[1]", "Q[2]"]
    assert [(pins[f"Q[{bit}]"].function, pins[f"Q[{bit}]"].arcs[0].related) for bit in range(3)] == [
        ("D[0]", "D[0]"), ("D[1]", "D[1]"), ("D[2]", "D[2]")]
    assert cell.leakage["D[0]&D[1]&!D[2]"] == pytest.approx(1.2 * 4.44e-3 * 1e9)
    assert len(cell.leakage) == 6
    # 240 ps, 6 ps for each bit, 10 ps for a rise, 12 ps for 0.04 ns and 5 ps for 5 fF
    assert pins["Q[2]"].arcs[0].cell_rise.values[0][0] == pytest.approx((240 + 12 + 10 + 12 + 5) * 1e-3)


@pytest.mark.parametrize("point", [lane_point, lambda slew, load: sharp_point_of(LANE, slew, load)],
                         ids=["straight", "sharp"])
def test_the_lane_runs_its_four_points_and_no_more(monkeypatch, tmp_path, point):
    monkeypatch.setattr(characterise, "simulate", lambda setup, corner, slew, load, runs: point(slew, load))
    slews, loads, found = characterise.characterise_corner(lane_setup(), TT, tmp_path, 1)
    assert (slews, loads) == (characterise.LANE_SLEWS_NS, characterise.LANE_LOADS_FF)
    assert sorted(found) == sorted(itertools.product(slews, loads)) and len(found) == 4


def test_the_lane_liberty_reads_back_with_its_buses(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "simulate", lambda setup, corner, slew, load, runs: lane_point(slew, load))
    assert library.main(["bislice_lane3", "--config", str(LANE_CASES / "lane.toml"), "--extracted", str(LANE_CASES),
                              "--lef", str(LANE_CASES), "--runs", str(tmp_path / "runs"),
                              "--lib-out", str(tmp_path / "lib")]) == 0
    written = liberty_reader.read(tmp_path / "lib" / "bislice_tt_1p20V_25C.lib")
    cell = written.cells["bislice_lane3"]
    assert sorted(cell.buses) == ["D", "Q"] and list(cell.pins) == ["D[0]", "D[1]", "D[2]", "Q[0]", "Q[1]", "Q[2]"]
    assert cell.pins["Q[1]"].timing[0].related_pin == "D[1]"


def test_liberty_goes_to_the_folder_given(monkeypatch, tmp_path):
    netlists = hierarchy_netlists(tmp_path / "netlists")
    monkeypatch.setattr(characterise, "simulate", lambda setup, corner, slew, load, runs: lane_point(slew, load))
    assert library.main(["bislice_lane3", "--config", str(LANE_CASES / "lane.toml"), "--extracted", str(netlists),
                              "--lef", str(netlists), "--runs", str(tmp_path / "runs"), "--lib-out", str(tmp_path / "lib")]) == 0
    written = sorted(path.name for path in (tmp_path / "lib").iterdir())
    assert written == ["bislice_ss_1p08V_125C.lib", "bislice_tt_1p20V_25C.lib"]
    text = (tmp_path / "lib" / "bislice_tt_1p20V_25C.lib").read_text()
    assert "cell (bislice_lane3)" in text and 'index_1 ("0.04, 0.16");' in text and 'when : "!D[0]&!D[1]&!D[2]";' in text
