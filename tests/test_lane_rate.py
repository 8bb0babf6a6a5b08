import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bislice import characterise, datasheet, lane_rate, ngspice, waveforms
from bislice.lane_rate import DATA, RAIL, SWING, Finding, LaneRateError, Verdict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lane_rate"
LIMITS = ROOT / "signoff" / "bislice.limits.toml"

VDD = 1.2
VSW = VDD / 3
RATE = 4
BIT_TIME = 1e-9 / RATE
EDGE = 0.1
Q_LATENCY = 0.45e-9
INPUT_LATENCY = 0.25e-9


# Synthetic lanes

def levels_wave(levels, latency, bit_time):
    """Flat bits at the given levels, moved by latency, with straight edges of EDGE bits."""
    stop = lane_rate.stop_time(bit_time)
    corners_time, corners_level = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        boundary = index * bit_time + latency
        corners_time += [boundary - EDGE * bit_time / 2, boundary + EDGE * bit_time / 2]
        corners_level += [levels[index - 1], levels[index]]
    corners_time.append(stop + bit_time)
    corners_level.append(levels[-1])
    time = np.linspace(0, stop, 40001)
    return time, np.interp(time, corners_time, corners_level)


class Lane:
    """Each bit's Y levels and cml2cmos input levels, clean until changed."""

    def __init__(self, rate=RATE, vdd=VDD):
        self.rate, self.vdd = rate, vdd
        self.sequences = lane_rate.sequences(1e-9 / rate)
        self.outputs = [[vdd if value else 0.0 for value in sequence] for sequence in self.sequences]
        self.inputs = [[vdd / 3 if value else -vdd / 3 for value in sequence] for sequence in self.sequences]
        self.latency = Q_LATENCY

    def index(self, bit, value, count=0):
        """An isolated judged bit of the lane bit that carries value, the first one or a later one.

        Its neighbours carry the other value, so that no sampling phase can
        take it on an edge towards a neighbour of the same value.
        """
        sequence = self.sequences[bit]
        found = [index for index in lane_rate.judged()
                 if sequence[index] == value and sequence[index - 1] != value and sequence[index + 1] != value]
        return int(found[count])

    def waves(self):
        bit_time = 1e-9 / self.rate
        columns = {}
        for bit in range(lane_rate.BITS):
            time, output = levels_wave(self.outputs[bit], self.latency, bit_time)
            _, difference = levels_wave(self.inputs[bit], INPUT_LATENCY, bit_time)
            common = self.vdd - self.vdd / 6
            columns[f"v(d{bit})"] = output
            columns[f"v(q{bit})"] = output
            columns[f"v(xdut.bit{bit}_p3)"] = common + difference / 2
            columns[f"v(xdut.bit{bit}_n3)"] = common - difference / 2
        return waveforms.Waves(Path("synthetic"), time, columns)

    def judge(self):
        return lane_rate.judge(self.waves(), self.rate, self.vdd)


def missed(verdict):
    return [(finding.bit, finding.check) for finding in verdict.findings if not finding.passed]


# Pattern

def test_prbs5_is_maximal():
    pattern = lane_rate.prbs5()
    assert len(pattern) == 31
    assert sum(pattern) == 16
    text = "".join(map(str, pattern))
    assert "11111" in text and "111111" not in (text + text)
    assert "0000" in text and "00000" not in (text + text)
    assert len({tuple((pattern + pattern)[shift:shift + 5]) for shift in range(31)}) == 31


def test_each_bit_carries_its_own_phase():
    sequences = lane_rate.sequences(BIT_TIME)
    pattern = lane_rate.prbs5()
    judged = lane_rate.judged()
    for bit, sequence in enumerate(sequences):
        window = [sequence[index] for index in judged]
        shift = bit * lane_rate.PHASE_STEP
        assert window == pattern[shift:] + pattern[:shift]
    assert sequences[0] != sequences[1] != sequences[2]


def test_search_stays_below_the_phase_step():
    assert lane_rate.SEARCH_BITS < lane_rate.PHASE_STEP
    for rate in lane_rate.RATES_GBPS:
        bit_time = 1e-9 / rate
        assert lane_rate.span(bit_time) <= lane_rate.SEARCH_BITS * bit_time


# Pattern checker

def test_clean_lane_passes():
    verdict = Lane().judge()
    assert verdict.passed
    assert verdict.miss is None
    assert verdict.finding(0, RAIL).margin == pytest.approx(lane_rate.RAIL_SHARE * VDD, abs=1e-6)
    assert verdict.finding(0, SWING).margin == pytest.approx(0.3 * VSW, abs=1e-6)


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("share, passed", [(0.701, True), (0.699, False)])
def test_swing_at_seventy_percent_of_vsw(value, share, passed):
    lane = Lane()
    index = lane.index(1, value)
    lane.inputs[1][index] = (1 if value else -1) * share * VSW
    verdict = lane.judge()
    assert verdict.passed is passed
    finding = verdict.finding(1, SWING)
    assert finding.margin == pytest.approx((share - 0.7) * VSW, abs=1e-6)
    if not passed:
        assert missed(verdict) == [(1, SWING)]
        assert finding.index == index
        assert verdict.miss == finding


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_y_within_ten_percent_of_its_rail(value, share, passed):
    lane = Lane()
    index = lane.index(2, value)
    lane.outputs[2][index] = (1 - share) * VDD if value else share * VDD
    verdict = lane.judge()
    assert verdict.passed is passed
    finding = verdict.finding(2, RAIL)
    assert finding.margin == pytest.approx((0.1 - share) * VDD, abs=1e-6)
    if not passed:
        assert missed(verdict) == [(2, RAIL)]
        assert finding.index == index


def test_y_past_its_rail_passes():
    lane = Lane()
    lane.outputs[0][lane.index(0, 1)] = 1.1 * VDD
    lane.outputs[0][lane.index(0, 0)] = -0.1 * VDD
    assert lane.judge().passed


@pytest.mark.parametrize("value", [1, 0])
def test_one_wrong_bit(value):
    lane = Lane()
    index = lane.index(0, value)
    lane.outputs[0][index] = 0.0 if value else VDD
    verdict = lane.judge()
    assert not verdict.passed
    assert verdict.miss.check == DATA
    assert (verdict.miss.bit, verdict.miss.index) == (0, index)
    assert (0, DATA) in missed(verdict)


@pytest.mark.parametrize("rate", [2, 10])
@pytest.mark.parametrize("first, second", [(0, 1), (1, 2), (0, 2)])
def test_two_bits_crossed(rate, first, second):
    lane = Lane(rate)
    lane.latency = 0.4e-9
    lane.outputs[first], lane.outputs[second] = lane.outputs[second], lane.outputs[first]
    verdict = lane.judge()
    assert {(first, DATA), (second, DATA)} <= set(missed(verdict))
    assert verdict.miss.check == DATA
    assert verdict.miss.bit in (first, second)


def test_crossed_cml_inputs_miss_the_swing():
    lane = Lane()
    lane.inputs[0], lane.inputs[1] = lane.inputs[1], lane.inputs[0]
    verdict = lane.judge()
    assert {(0, SWING), (1, SWING)} <= set(missed(verdict))
    assert not {(0, DATA), (1, DATA)} & set(missed(verdict))


def test_inverted_output_misses():
    lane = Lane()
    lane.outputs[1] = [VDD - level for level in lane.outputs[1]]
    assert (1, DATA) in missed(lane.judge())


@pytest.mark.parametrize("latency", [0.1e-9, 1.2e-9])
def test_latency_within_the_search_passes(latency):
    lane = Lane()
    lane.latency = latency
    verdict = lane.judge()
    assert verdict.passed
    offset = verdict.finding(0, RAIL).offset
    assert latency < offset < latency + BIT_TIME


def test_latency_past_the_search_misses():
    lane = Lane()
    lane.latency = lane_rate.span(BIT_TIME) + BIT_TIME / 2
    verdict = lane.judge()
    assert not verdict.passed
    assert verdict.miss.check == DATA


def test_first_judged_bit_after_the_lead_in_is_judged():
    lane = Lane()
    first = int(lane_rate.judged()[0])
    lane.outputs[0][first] = VDD / 2 + (0.1 if lane.sequences[0][first] else -0.1)
    verdict = lane.judge()
    assert verdict.finding(0, RAIL).index == first
    assert not verdict.passed


def test_lead_in_is_not_judged():
    lane = Lane()
    lead = int(lane_rate.judged()[0]) - 1
    lane.outputs[0][lead] = VDD - lane.outputs[0][lead]
    lane.outputs[0][lead - 1] = VDD - lane.outputs[0][lead - 1]
    assert lane.judge().passed


# Worst and least, in both orders

@pytest.mark.parametrize("weaker", [0, 2])
def test_weaker_lane_bit_names_the_miss(weaker):
    lane = Lane()
    other = 2 - weaker
    lane.inputs[weaker][lane.index(weaker, 1)] = 0.60 * VSW
    lane.inputs[other][lane.index(other, 1)] = 0.65 * VSW
    verdict = lane.judge()
    assert set(missed(verdict)) == {(0, SWING), (2, SWING)}
    assert verdict.miss.bit == weaker


@pytest.mark.parametrize("order", [(0.60, 0.65), (0.65, 0.60)])
def test_weaker_judged_bit_names_the_miss(order):
    lane = Lane()
    early, late = lane.index(1, 1, 0), lane.index(1, 1, 3)
    lane.inputs[1][early] = order[0] * VSW
    lane.inputs[1][late] = order[1] * VSW
    finding = lane.judge().finding(1, SWING)
    assert finding.index == (early if order[0] < order[1] else late)
    assert finding.margin == pytest.approx((min(order) - 0.7) * VSW, abs=1e-6)


def finding(bit, check, margin):
    return Finding(bit, check, 0.0, (1.0, margin))


@pytest.mark.parametrize("findings, expected", [
    ([finding(0, RAIL, -0.5), finding(1, SWING, -0.01)], (1, SWING)),
    ([finding(1, SWING, -0.01), finding(0, RAIL, -0.5)], (1, SWING)),
    ([finding(2, SWING, -0.3), finding(0, DATA, -0.001)], (0, DATA)),
    ([finding(0, DATA, -0.001), finding(2, SWING, -0.3)], (0, DATA)),
    ([finding(0, RAIL, -0.02), finding(1, RAIL, -0.03)], (1, RAIL)),
    ([finding(1, RAIL, -0.03), finding(0, RAIL, -0.02)], (1, RAIL)),
    ([finding(2, RAIL, -0.02), finding(0, RAIL, -0.02)], (0, RAIL)),
    ([finding(0, RAIL, 0.0), finding(1, SWING, 0.2)], None),
])
def test_first_miss_order(findings, expected):
    found = lane_rate.first_miss(findings)
    assert (None if found is None else (found.bit, found.check)) == expected


def test_best_phase_takes_the_greatest_least_margin():
    time = np.linspace(0, lane_rate.stop_time(BIT_TIME), 40001)
    sequence = lane_rate.sequences(BIT_TIME)[0]
    for latency in (0.2e-9, 0.9e-9):
        _, wave = levels_wave([1.0 if value else -1.0 for value in sequence], latency, BIT_TIME)
        offset, margins = lane_rate.best_phase(time, wave, sequence, BIT_TIME, lambda samples, signs: signs * samples)
        assert latency + EDGE * BIT_TIME / 2 <= offset + 1e-15 <= latency + BIT_TIME
        assert min(margins) == pytest.approx(1.0)


# Detail of the first miss

def test_miss_text_names_rung_bit_check_slice_and_pattern():
    lane = Lane(5)
    index = lane.index(1, 0, 2)
    lane.inputs[1][index] = -0.5 * VSW
    verdict = lane.judge()
    text = lane_rate.miss_text(verdict)
    assert text.startswith("first miss at 5 Gb/s: bit 1, swing check")
    assert "bit1_buffer_1 to bit1_buffer_3" in text
    assert "BIT1_P3 - BIT1_N3 was -200 mV, against at most -280 mV" in text
    sequence = lane.sequences[1]
    around = "".join(map(str, sequence[index - 5:index])) + "[0]" + "".join(map(str, sequence[index + 1:index + 6]))
    assert text.endswith(f"D[1] about it {around}")
    assert "=" not in text


def test_miss_text_of_a_rail_and_a_wrong_bit():
    lane = Lane()
    lane.outputs[2][lane.index(2, 1)] = 0.85 * VDD
    text = lane_rate.miss_text(lane.judge())
    assert "rail check" in text and "Q[2] was 1020 mV, against at least 1080 mV" in text
    assert "set by bit2_convert_out" in text
    lane = Lane()
    lane.outputs[0][lane.index(0, 0)] = VDD
    text = lane_rate.miss_text(lane.judge())
    assert "data check" in text and "Q[0] was high" in text and "any slice of bit 0" in text
    assert "=" not in text


def test_pattern_text_at_the_start():
    assert lane_rate.pattern_text([1, 0, 1, 1], 0) == "[1]011"
    assert lane_rate.pattern_text([1, 0, 1, 1, 0, 0, 0, 1], 4, around=2) == "11[0]00"


# Ladder through the bench's command

def synthetic_rung(passing, run):
    def rung(setup, rate):
        run.append(rate)
        lane = Lane(rate, setup.vdd)
        if rate not in passing:
            lane.outputs[1][lane.index(1, 1, 3)] = 0.0
        return lane.judge()
    return rung


def environment(monkeypatch, tmp_path, corner="tt", vdd="1.2"):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lane3_reordered.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def figures(output):
    """The figures as signoff reads them, and no other line that could pass for one."""
    lines = [line for line in output.splitlines() if "=" in line]
    assert len(lines) == 1
    return ngspice.read_figures(output, (lane_rate.FIGURE,), "lane_rate")


def limit_rows():
    corners = characterise.read_corners(LIMITS)
    return {row.name: row for row in datasheet.read_rows(LIMITS, corners)}


def test_pass_fail_pass_prints_the_rate_below_the_first_miss(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    run = []
    monkeypatch.setattr(lane_rate, "run_rung", synthetic_rung({2, 2.5, 3, 4, 6, 8, 10}, run))
    assert lane_rate.main([]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"max_rate_gbps": 4}
    assert run == [2, 2.5, 3, 4, 5]
    assert "first miss at 5 Gb/s: bit 1, data check" in output
    assert "rung 6 Gb/s" not in output


def test_first_rung_missing_fails_both_rows(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    run = []
    monkeypatch.setattr(lane_rate, "run_rung", synthetic_rung({2.5, 3, 4, 5}, run))
    assert lane_rate.main([]) == 0
    output = capsys.readouterr().out
    value = figures(output)["max_rate_gbps"]
    assert run == [2]
    assert "below 2 Gb/s" in output
    rows = limit_rows()
    for name in ("lane_rate_tt", "lane_rate_ss"):
        assert datasheet.margin(rows[name], value) < 0


def test_top_rung_passed(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, "ss", "1.08")
    monkeypatch.setattr(lane_rate, "run_rung", synthetic_rung(set(lane_rate.RATES_GBPS), []))
    assert lane_rate.main([]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"max_rate_gbps": 10}
    assert "at least 10 Gb/s" in output


def test_rows_read_the_printed_figure():
    rows = limit_rows()
    for name in ("lane_rate_tt", "lane_rate_ss"):
        assert rows[name].figure == f"lane_rate.{lane_rate.FIGURE}"
        assert rows[name].cell == lane_rate.CELL


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"])
def test_missing_setting_fails(monkeypatch, tmp_path, capsys, unset):
    environment(monkeypatch, tmp_path)
    monkeypatch.delenv(unset)
    assert lane_rate.main([]) == 1
    captured = capsys.readouterr()
    assert unset in captured.err
    assert "max_rate_gbps" not in captured.out


@pytest.mark.parametrize("vdd", ["1.2.1", "nan", "-1.2", ""])
def test_bad_vdd_fails(monkeypatch, tmp_path, capsys, vdd):
    environment(monkeypatch, tmp_path, vdd=vdd)
    assert lane_rate.main([]) == 1
    assert "max_rate_gbps" not in capsys.readouterr().out


# Deck

def setup(tmp_path, netlist=CASES / "lane3_reordered.spice"):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return lane_rate.Setup(header, netlist, tmp_path / "runs", "tt", VDD)


def test_deck_drives_each_d_through_the_kit_cell(tmp_path):
    text = lane_rate.deck(setup(tmp_path), 4)
    lines = text.splitlines()
    assert f'.include "{(tmp_path / "header.spice").resolve()}"' in lines
    assert any(line.startswith(".include") and line.endswith('sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
               for line in lines)
    for bit in range(3):
        assert f"xdrive{bit} d{bit} a{bit} vdd vss sg13g2_buf_1" in lines
        assert f"cload{bit} q{bit} 0 10f" in lines
        assert any(line.startswith(f"vsource{bit} a{bit} 0 pwl(") for line in lines)
    assert "xdut vss q2 d0 vdd q0 d2 q1 d1 bislice_lane3" in lines
    assert "tran 5.000000e-12" in text and " 0 5.000000e-12" in text
    assert not re.search(r"(?m)^x.*\bm\s*=", text)
    assert lane_rate.OPTIONS in lines


def test_deck_source_follows_the_pattern(tmp_path):
    text = lane_rate.deck(setup(tmp_path), 4)
    line = next(line for line in text.splitlines() if line.startswith("vsource1 "))
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("pwl(")[1])]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    sequence = lane_rate.sequences(BIT_TIME)[1]
    middles = (np.arange(len(sequence)) + 0.5) * BIT_TIME
    assert list(np.interp(middles, times, levels) > VDD / 2) == [bool(value) for value in sequence]


@pytest.mark.parametrize("name, message", [
    ("no_lane.spice", "no .subckt bislice_lane3"),
    ("lane3_missing_port.spice", "has no port q\\[2\\]"),
])
def test_deck_of_a_wrong_netlist_fails(tmp_path, name, message):
    with pytest.raises(LaneRateError, match=message):
        lane_rate.deck(setup(tmp_path, CASES / name), 4)


# Failed simulations

def fake_ngspice(monkeypatch, log, waves=None, code=0):
    """ngspice replaced by a process that prints a fixture log and leaves a fixture waveform file."""
    def run(command, cwd, **_):
        if waves is not None:
            shutil.copy(waves, Path(cwd) / "waves.txt")
        return subprocess.CompletedProcess(command, code, stdout=Path(log).read_text(), stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", run)


@pytest.mark.parametrize("log, waves, code, message", [
    ("timestep_too_small.out", None, 0, "simulation\\(s\\) aborted"),
    ("unknown_subckt.out", None, 0, "unknown subckt"),
    ("timestep_too_small.out", None, 1, "exited 1"),
    ("clean.out", None, 0, "waves.txt: no such file"),
    ("clean.out", "waves_empty.txt", 0, "the file is empty"),
    ("clean.out", "waves_garbled.txt", 0, "line 3 is not a row of numbers"),
    ("clean.out", "waves_last_line_cut.txt", 0, "the last line is cut off"),
    ("clean.out", "waves_no_q2.txt", 0, "no column v\\(q2\\)"),
    ("clean.out", "waves_cut_short.txt", 0, "not over the judged bits"),
])
def test_failed_run_fails_the_rung(monkeypatch, tmp_path, log, waves, code, message):
    fake_ngspice(monkeypatch, CASES / log, None if waves is None else CASES / waves, code)
    with pytest.raises(LaneRateError, match=message):
        lane_rate.run_rung(setup(tmp_path), 2)


def test_failed_run_exits_non_zero_without_a_figure(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, CASES / "timestep_too_small.out")
    assert lane_rate.main([]) == 1
    captured = capsys.readouterr()
    assert "max_rate_gbps" not in captured.out
    assert "at tt, 2 Gb/s" in captured.err
