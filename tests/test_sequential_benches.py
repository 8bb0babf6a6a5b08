import re
import shlex
import tomllib
from pathlib import Path

import pytest

from bislice import toggle
from test_toggle import START_CYCLES, clean, write

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"
CONFIG = ROOT / "signoff" / "bislice.toml"

# Figures that the benches print beyond the locked rows: the clock buffer's
# high level against VCKH, and the first toggle of the divider with no start
# state (design review finding R9)
PROJECT_FIGURES = {"cmlclk": {"high_level_error_mv"}, "div2": {"unset_first_toggle_cycle", "complement_swing_pct_of_vsw"}}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VDD = {"tt": 1.2, "ss": 1.08}


# A reading of the decks' parameters and control arithmetic

def evaluate(expression, names):
    """A SPICE or control expression of numbers with scale letters, names, + - * / and one ternary."""
    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)([fpnum])(?![\w])",
                  lambda match: f"({match.group(1)} * {SCALES[match.group(2).lower()]})", expression.strip(), flags=re.I)
    ternary = re.fullmatch(r"(.+?)\?(.+?):(.+)", text)
    if ternary:
        text = f"(({ternary.group(2)}) if ({ternary.group(1)}) else ({ternary.group(3)}))"
    return eval(text, {"__builtins__": {}, "abs": abs, "min": min, "max": max}, dict(names))


def parameters(deck, given):
    """The deck's .param and .csparam values, with signoff's parameters in place of the deck's defaults."""
    names = dict(given)
    for name, value in re.findall(r"^\.(?:cs)?param\s+(\w+)\s*=\s*(.+)$", deck, re.M | re.I):
        if name in given:
            continue
        names[name] = evaluate(value.strip().strip("{}"), names)
    return names


def control(deck, given):
    """The stop time of each analysis and the times that the measurements read, following if and else."""
    names = parameters(deck, given)
    body = deck[deck.index(".control"):deck.index(".endc")]
    taken, stops, reads = [True], [], []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "if":
            taken.append(taken[-1] and bool(evaluate(" ".join(words[1:]), names)))
        elif words[0] == "else":
            taken[-1] = not taken[-1] and taken[-2]
        elif words[0] == "end":
            taken.pop()
        elif not taken[-1]:
            continue
        elif words[0] == "let":
            name, expression = line.split("=", 1)
            try:
                names[name.split()[1]] = evaluate(expression, names)
            except (NameError, SyntaxError, TypeError):
                # Vectors of the simulation, such as v(qp), have no value here
                pass
        elif words[0] == "tran":
            stops.append(value_of(words[2], names))
        elif words[0] == "meas":
            for _, word in re.findall(r"\b(at|from|to)=(\S+)", line):
                reads.append(value_of(word, names))
    return names, stops, reads


def value_of(word, names):
    return names[word[2:]] if word.startswith("$&") else evaluate(word, names)


def pulse(deck, source, names):
    """Delay, ramp and period of a PULSE source of the deck."""
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+PULSE\((.*)\)\s*$", deck, re.M | re.I)
    words = re.findall(r"\{[^}]*\}|\S+", match.group(1))
    values = [evaluate(word.strip("{}"), names) for word in words]
    return values[2], values[3], values[6]


def rows(bench):
    limits = tomllib.loads(LIMITS.read_text())
    return [row for row in limits["spec"] if row["figure"].startswith(f"{bench}.")]


def runs(bench):
    """Each corner with each clock_ghz that the bench's rows set, and no clock_ghz for rows without."""
    result = set()
    for row in rows(bench):
        corners = row.get("corners", list(VDD))
        values = row.get("at", {}).get("clock_ghz")
        values = [None] if values is None else values if isinstance(values, list) else [values]
        result |= {(corner, value) for corner in corners for value in values}
    return sorted(result, key=str)


def given(corner, clock_ghz):
    return {"vdd": VDD[corner]} | ({} if clock_ghz is None else {"clock_ghz": clock_ghz})


def deck(bench):
    return (BENCHES / f"{bench}.sp").read_text()


# Stop times

def latch_short_by(text, corner, clock_ghz):
    """How far the latch deck's run ends before its last reading, or 0."""
    _, stops, reads = control(text, given(corner, clock_ghz))
    assert len(stops) == 1 and reads
    return max(0.0, max(reads) - stops[0])


@pytest.mark.parametrize("corner, clock_ghz", runs("latch"))
def test_the_latch_bench_runs_past_its_readings(corner, clock_ghz):
    assert latch_short_by(deck("latch"), corner, clock_ghz) == 0


def test_a_latch_bench_cut_short_is_told_apart():
    cut = deck("latch").replace("let stop = period / 2 + 2 * period", "let stop = period / 2 + 1.9 * period")
    assert cut != deck("latch")
    assert latch_short_by(cut, "tt", None) > 0
    cut = deck("latch").replace("let stop = held_2_at + step", "let stop = held_2_at - step")
    assert latch_short_by(cut, "ss", 4) > 0


def test_the_latch_static_windows_lie_in_their_phases():
    """Track windows after the clock has opened, hold windows after the data has flipped."""
    text = deck("latch")
    names, _, _ = control(text, given("ss", None))
    delay, ramp, period = pulse(text, "Vckp", names)
    data_delay, _, _ = pulse(text, "Vdp", names)
    for cycle in (0, 1):
        opened = delay + cycle * period + ramp
        closed = delay + cycle * period + period / 2
        flipped = data_delay + (cycle + 1) * period + ramp
        assert opened < names[f"track_{cycle}_from"] < names[f"track_{cycle}_to"] < closed
        assert closed + ramp < flipped < names[f"hold_{cycle}_from"] < names[f"hold_{cycle}_to"] < opened + period - ramp


def post_start_cycles(config):
    benches = [bench for bench in tomllib.loads(config).get("bench", []) if bench["name"] == "div2"]
    assert len(benches) == 1, "the configuration needs one [[bench]] div2, whose post is bislice.toggle"
    words = shlex.split(benches[0]["post"])
    return int(words[words.index("--start-cycles") + 1]), words


def div2_short_by(text, corner, clock_ghz, start_cycles):
    """How far the div2 deck's run ends before the rising edge that closes the last judged period, or 0."""
    names, stops, _ = control(text, given(corner, clock_ghz))
    assert names["start_cycles"] == start_cycles
    assert names["judged_cycles"] == toggle.JUDGED_PERIODS
    delay, ramp, period = pulse(text, "Vinp", names)

    # The clock reaches the divider through two buffers, which the lag allows for
    last_edge = delay + (start_cycles + toggle.JUDGED_PERIODS) * period + ramp / 2 + names["lag"]
    (stop,) = stops
    return max(0.0, last_edge - stop)


@pytest.mark.parametrize("corner, clock_ghz", runs("div2"))
def test_the_div2_bench_runs_past_the_last_judged_period(corner, clock_ghz):
    start_cycles, _ = post_start_cycles(CONFIG.read_text())
    assert div2_short_by(deck("div2"), corner, clock_ghz, start_cycles) == 0


def test_a_div2_bench_cut_short_is_told_apart():
    cut = deck("div2").replace("* period + ramp + lag\n", "* period + ramp\n")
    assert cut != deck("div2")
    assert div2_short_by(cut, "tt", 4, 1) > 0
    cut = deck("div2").replace("* period + ramp + lag\n", "* period + lag\n")
    assert cut != deck("div2")
    assert div2_short_by(cut, "ss", 0.5, 1) > 0


def test_the_div2_post_reads_what_the_bench_writes():
    _, words = post_start_cycles(CONFIG.read_text())
    written = re.search(r"^wrdata\s+(\S+)\s+(.*)$", deck("div2"), re.M)
    assert words[words.index("bislice.toggle") + 1] == f"$SIGNOFF_DIR/{written.group(1)}"
    assert written.group(2).split() == list(toggle.COLUMNS)


def test_the_div2_start_states_are_set_as_the_post_expects():
    found = re.findall(r"^\.ic\s+v\(qp_(\w+)\)=\{([^}]*)\}\s+v\(qn_(\w+)\)=\{([^}]*)\}\s*$", deck("div2"), re.M)
    assert all(name == other for name, _, other, _ in found)
    starts = {name: (qp, qn) for name, qp, _, qn in found}
    assert set(starts) == set(toggle.STATES)
    for name, sign in toggle.STATES.items():
        qp, qn = (evaluate(value, {"vdd": 1.2}) for value in starts[name])
        assert (qp - qn) * sign > 0
    # State 0 of the sign-off, QP low, is instance a
    assert starts["a"] == ("vdd - vdd / 3", "vdd")


def test_the_cmlclk_bench_runs_no_transient():
    """Its rows are settled levels, read at the two points of one dc sweep, so it has no stop time."""
    text = deck("cmlclk")
    assert not re.search(r"^\s*tran\b", text, re.M)
    assert re.search(r"^dc\s+vstate\s+0\s+1\s+1\s*$", text, re.M)
    assert set(re.findall(r"\)\[(\d+)\]", text)) == {"0", "1"}


# Figure names

def printed(text):
    """Names that the deck echoes as figures, and names of its measures."""
    echoed = set(re.findall(r'^\s*echo\s+"(\w+)\s*=', text, re.M))
    measured = set(re.findall(r"^\s*meas\s+\w+\s+(\w+)", text, re.M))
    return echoed, measured


@pytest.mark.parametrize("bench", ["cmlclk", "latch"])
def test_deck_figures_are_the_locked_rows(bench):
    echoed, measured = printed(deck(bench))
    locked = {row["figure"].split(".", 1)[1] for row in rows(bench)}
    own = PROJECT_FIGURES.get(bench, set())
    assert echoed == locked | own
    assert not measured & (locked | own)


def test_div2_figures_are_the_locked_rows(tmp_path, capsys):
    path = write(tmp_path / "waves.txt", clean(u=clean()["a"]))
    assert toggle.main([str(path), "--start-cycles", str(START_CYCLES)]) == 0
    names = {line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()}
    locked = {row["figure"].split(".", 1)[1] for row in rows("div2")}
    assert names == locked | PROJECT_FIGURES["div2"]
    echoed, measured = printed(deck("div2"))
    assert not echoed and not measured


def test_a_misspelt_figure_is_told_apart():
    text = deck("latch").replace('echo "hold_tail_vds_mv =', 'echo "hold_tail_vds =')
    assert text != deck("latch")
    echoed, _ = printed(text)
    assert echoed != {row["figure"].split(".", 1)[1] for row in rows("latch")}
