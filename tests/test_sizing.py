import importlib.util
import re
import sys
from pathlib import Path

import pytest

from bislice.circuits import CMLBUF_1

SIZING = Path(__file__).resolve().parent.parent / "sim" / "sizing"
CASES = Path(__file__).resolve().parent / "cases" / "sizing"

spec = importlib.util.spec_from_file_location("run_sizing", SIZING / "run_sizing.py")
run_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_sizing)


def canned(name):
    return (CASES / name).read_text()


def deck_figures(deck):
    """Names a deck prints or measures in its control section."""
    names = set()
    for line in (SIZING / deck).read_text().splitlines():
        words = line.split()
        if words[:1] == ["print"]:
            names.update(words[1:])
        elif words[:1] == ["meas"]:
            names.add(words[2])
    return names


# log reading

def test_read_log_takes_plain_and_measure_lines():
    chain = run_sizing.read_log("chain.sp", "ss", canned("chain_ss.out"))
    assert set(chain) == {name for name, _ in run_sizing.DECKS["chain.sp"]}
    assert chain["swing4_w6"] == 3.510630e-01
    assert chain["ratio4_w4"] == 9.223060e-01

    delay = run_sizing.read_log("delay.sp", "ss", canned("delay_ss.out"))
    assert delay["tpd_rise"] == 2.890421e-11
    assert delay["level_tail"] == 9.742237e-01


def test_missing_figure_names_deck_and_corner():
    text = canned("chain_ss.out").replace("swing4_w6 = 3.510630e-01\n", "")
    with pytest.raises(run_sizing.RunError, match=r"chain\.sp at ss .*no value for swing4_w6"):
        run_sizing.read_log("chain.sp", "ss", text)


@pytest.mark.parametrize("garbled", [
    "3.5106.30e-01", "3.510630e-01V", "3.510630e-01 mV", "nan", "-nan", "inf", "", "e-01",
])
def test_garbled_number_fails(garbled):
    text = canned("chain_ss.out").replace("swing4_w6 = 3.510630e-01", f"swing4_w6 = {garbled}")
    with pytest.raises(run_sizing.RunError, match=r"chain\.sp at ss .*swing4_w6 is not a number"):
        run_sizing.read_log("chain.sp", "ss", text)


def test_overflowing_number_fails():
    text = canned("chain_ss.out").replace("swing4_w6 = 3.510630e-01", "swing4_w6 = 3.5e+999")
    with pytest.raises(run_sizing.RunError, match=r"chain\.sp at ss .*swing4_w6 is not finite"):
        run_sizing.read_log("chain.sp", "ss", text)


def test_figure_printed_twice_fails():
    text = canned("chain_ss.out") + "swing4_w6 = 3.6e-01\n"
    with pytest.raises(run_sizing.RunError, match=r"chain\.sp at ss .*swing4_w6 printed twice"):
        run_sizing.read_log("chain.sp", "ss", text)


def test_ngspice_error_fails_with_either_exit_status():
    text = canned("chain_ss_unknown_subcircuit.out")
    with pytest.raises(run_sizing.RunError,
                       match=r"chain\.sp at ss .*exited with 1, Error: unknown subckt"):
        run_sizing.read_log("chain.sp", "ss", text, returncode=1)

    # ngspice exits 0 after an error in the control section, so the line alone must fail
    invalid = 'Error: RHS "swing4_w6 / (v(vdd) - v(low))" invalid\n'
    with pytest.raises(run_sizing.RunError, match=r"chain\.sp at ss .*Error: RHS"):
        run_sizing.read_log("chain.sp", "ss", canned("chain_ss.out") + invalid)


def test_failed_measure_fails():
    with pytest.raises(run_sizing.RunError, match=r"delay\.sp at ss .*measure\s+tpd_rise"):
        run_sizing.read_log("delay.sp", "ss", canned("delay_ss_short_transient.out"))

    # the failed message alone, without the error line that ngspice puts on stderr
    failed = " meas tran tpd_rise trig d2 val=0 rise=2 targ d3 val=0 rise=2 failed!"
    text = re.sub(r"^tpd_rise .*$", failed, canned("delay_ss.out"), count=1, flags=re.M)
    with pytest.raises(run_sizing.RunError, match=r"delay\.sp at tt .*tpd_rise .*failed!"):
        run_sizing.read_log("delay.sp", "tt", text)


# runner exit

@pytest.fixture
def canned_ngspice(tmp_path, monkeypatch):
    """A kit holding only .spiceinit and an ngspice that prints a canned log."""
    spiceinit = tmp_path / "pdk" / run_sizing.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text('#!/bin/sh\ncat "$CANNED_LOG"\nexit "$CANNED_STATUS"\n')
    ngspice.chmod(0o755)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setattr(run_sizing, "RUNS", tmp_path / "runs")
    return tmp_path


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["run_sizing.py", *arguments])
    with pytest.raises(SystemExit) as stop:
        run_sizing.main()
    assert stop.value.code not in (None, 0)
    return stop.value.code


def test_main_exits_on_ngspice_error(canned_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("CANNED_LOG", str(CASES / "chain_ss_unknown_subcircuit.out"))
    monkeypatch.setenv("CANNED_STATUS", "1")
    run_main(monkeypatch, "--deck", "chain.sp", "--corner", "ss")
    assert re.search(r"chain\.sp at ss .*exited with 1", capsys.readouterr().err)


def test_main_exits_on_failed_measure(canned_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("CANNED_LOG", str(CASES / "delay_ss_short_transient.out"))
    monkeypatch.setenv("CANNED_STATUS", "0")
    run_main(monkeypatch, "--deck", "delay.sp", "--corner", "ss")
    assert re.search(r"delay\.sp at ss .*tpd_rise", capsys.readouterr().err)


def test_main_reads_canned_log(canned_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("CANNED_LOG", str(CASES / "chain_ss.out"))
    monkeypatch.setenv("CANNED_STATUS", "0")
    monkeypatch.setattr(sys, "argv", ["run_sizing.py", "--deck", "chain.sp", "--corner", "ss"])
    run_sizing.main()
    assert re.search(r"^chain\s+swing4_w6\s+mV\s+351\.1$", capsys.readouterr().out, re.M)


def test_main_exits_without_ngspice(canned_ngspice, monkeypatch):
    monkeypatch.setenv("PATH", str(canned_ngspice / "empty"))
    assert "ngspice is not on PATH" in run_main(monkeypatch, "--deck", "chain.sp")


def test_main_exits_without_kit(canned_ngspice, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(canned_ngspice / "nokit"))
    assert "nokit" in run_main(monkeypatch, "--deck", "chain.sp")


def test_main_exits_without_deck(canned_ngspice, monkeypatch, capsys):
    monkeypatch.setattr(run_sizing, "HERE", canned_ngspice / "empty")
    run_main(monkeypatch, "--deck", "rload.sp", "--corner", "ff")
    assert re.search(r"rload\.sp at ff: .*No such file", capsys.readouterr().err)


def test_every_listed_figure_is_printed_by_its_deck():
    for deck, figures in run_sizing.DECKS.items():
        missing = {name for name, _ in figures} - deck_figures(deck)
        assert not missing, f"{deck} prints no {sorted(missing)}"


# swing rule

def meets_swing_rule(swing, vsw):
    return swing >= 0.95 * vsw


def test_swing_rule_limit():
    assert meets_swing_rule(0.95 * 0.36, 0.36)
    assert not meets_swing_rule(0.95 * 0.36 - 1e-6, 0.36)


def test_chain_at_ss_keeps_the_6um_pair(tmp_path, monkeypatch):
    monkeypatch.setattr(run_sizing, "RUNS", tmp_path)
    _, _, values, _, _ = run_sizing.run_one("chain.sp", "ss", run_sizing.run_environment())
    vsw = run_sizing.CORNERS["ss"]["supply"] / 3
    printed = deck_figures("chain.sp")

    assert "swing4_w6" in printed
    assert values["ratio4_w6"] == pytest.approx(values["swing4_w6"] / vsw, abs=1e-4)
    assert meets_swing_rule(values["swing4_w6"], vsw), values
    if "swing4_w4" in printed:
        assert not meets_swing_rule(values["swing4_w4"], vsw), values


# drift against the circuit description

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
ROLES = {"xinp": "pair", "xinn": "pair", "xpair": "pair", "xtail": "tail",
         "xload": "load", "xloadp": "load", "xloadn": "load"}
MODELS = {"pair": "sg13_lv_nmos", "tail": "sg13_lv_nmos", "load": "rppd"}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def resolve(value, scope):
    if not isinstance(value, str):
        return value
    reference = re.fullmatch(r"\{(\w+)\}", value)
    if reference:
        return resolve(scope[reference.group(1)], scope)
    return spice_number(value)


def split_card(words):
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    return positional, parameters


def read_netlist(text):
    """Top-level x cards, .param values and subcircuits of one SPICE file."""
    instances, parameters, subcircuits, inside = [], {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            _, defaults = split_card(words[2:])
            inside = subcircuits[words[1]] = {"defaults": defaults, "devices": []}
        elif keyword == ".ends":
            inside = None
        elif keyword == ".param":
            parameters.update(split_card(words[1:])[1])
        elif keyword.startswith("x"):
            positional, values = split_card(words)
            card = (positional[0], positional[-1], values)
            (inside["devices"] if inside else instances).append(card)
    return instances, parameters, subcircuits


def chosen_instance(deck, name):
    """Instances of the chosen buffer; _w4 and _w8 are the other pairs tried."""
    width = re.search(r"_w(\d+)$", name)
    return deck != "tail_sweep.sp" and (width is None or width.group(1) == "6")


def device_sizes(deck, text, subcircuits):
    """(role, W um, L um, ng) of every device in the chosen instances of a deck."""
    instances, deck_parameters, _ = read_netlist(text)
    sizes = []
    for name, model, values in instances:
        if model not in subcircuits or not chosen_instance(deck, name):
            continue
        scope = dict(subcircuits[model]["defaults"])
        scope.update({key: resolve(value, deck_parameters) for key, value in values.items()})
        for device, device_model, parameters in subcircuits[model]["devices"]:
            role = ROLES[device]
            assert device_model == MODELS[role], f"{model}.{device} is {device_model}"
            width, length = (resolve(parameters[key], scope) * 1e6 for key in ("w", "l"))
            fingers = round(resolve(parameters.get("ng", "1"), scope))
            sizes.append((role, width, length, fingers))
    return sizes


def test_decks_use_the_circuit_sizes():
    _, _, subcircuits = read_netlist((SIZING / "cml.inc").read_text())
    pair = [CMLBUF_1.device(name) for name in ("pair_p", "pair_n")]
    tail = [CMLBUF_1.device(name) for name in ("tail_a", "tail_b")]
    load = [CMLBUF_1.device(name) for name in ("load_p", "load_n")]

    found = {}
    for deck in ("chain.sp", "delay.sp", "gain.sp", "tail.sp"):
        for role, width, length, fingers in device_sizes(
                deck, (SIZING / deck).read_text(), subcircuits):
            found.setdefault(deck, set()).add(role)
            where = f"{deck}: {role} {width} um / {length} um, ng={fingers}"
            if role == "pair":
                for device in pair:
                    assert (width, fingers) == (pytest.approx(device.width), device.fingers), where
                    assert length == pytest.approx(device.length), where
            elif role == "tail":
                # the slice splits the tail in two halves, so compare total W only
                assert width == pytest.approx(sum(device.width for device in tail)), where
                for device in tail:
                    assert length == pytest.approx(device.length), where
            else:
                for device in load:
                    assert (width, length) == (pytest.approx(device.width),
                                               pytest.approx(device.length)), where

    assert found == {"chain.sp": {"pair", "load"}, "delay.sp": {"pair", "tail", "load"},
                     "gain.sp": {"pair", "load"}, "tail.sp": {"pair", "tail", "load"}}

    instances, _, _ = read_netlist((SIZING / "rload.sp").read_text())
    cards = {name: values for name, model, values in instances if model == "rppd"}
    for device in load:
        assert spice_number(cards["xload"]["w"]) * 1e6 == pytest.approx(device.width)
        assert spice_number(cards["xload"]["l"]) * 1e6 == pytest.approx(device.length)
    assert spice_number(cards["xlong"]["l"]) == pytest.approx(2 * spice_number(cards["xload"]["l"]))


def test_drift_reader_refuses_unknown_cards():
    _, _, subcircuits = read_netlist((SIZING / "cml.inc").read_text())
    with pytest.raises(KeyError, match="tail_width"):
        device_sizes("tail.sp", "x1 a b c d vdd vbn cmlbuf tail_w={tail_width}\n", subcircuits)
    with pytest.raises(ValueError, match="not a SPICE number"):
        device_sizes("tail.sp", "x1 a b c d vdd vbn cmlbuf tail_w=12x\n", subcircuits)

    extra = (SIZING / "cml.inc").read_text().replace(
        ".ends cmlbuf_ideal", "xextra outp outn 0 rppd w=1u l=1u\n.ends cmlbuf_ideal")
    _, _, subcircuits = read_netlist(extra)
    with pytest.raises(KeyError, match="xextra"):
        device_sizes("gain.sp", "x1 a b c d vdd it cmlbuf_ideal\n", subcircuits)
