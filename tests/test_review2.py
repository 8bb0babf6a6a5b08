import importlib.util
import re
from pathlib import Path

import pytest

REVIEW2 = Path(__file__).resolve().parent.parent / "sim" / "review2"
CASES = Path(__file__).resolve().parent / "cases" / "review2"

spec = importlib.util.spec_from_file_location("review2_run", REVIEW2 / "run.py")
review2 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review2)
ReviewError = review2.ReviewError


def canned(name):
    return (CASES / name).read_text()


def plan_codes():
    source = REVIEW2 / "case3_exchange.v"
    return review2.read_codes(source.read_text(), source)


# case 3 neighbours

def test_neighbour_pairs():
    pairs = review2.neighbour_pairs()
    assert len(pairs) == len(set(pairs)) == 22
    assert all(a < b for a, b in pairs)
    for pair in [(0, 1), (1, 2), (0, 3), (0, 5), (2, 3), (2, 5), (6, 9), (8, 11), (9, 12), (11, 12)]:
        assert pair in pairs
    for pair in [(0, 2), (1, 4), (2, 4), (0, 6), (3, 9), (10, 12), (8, 12)]:
        assert pair not in pairs


def test_opposite_step_either_order():
    for first, second, step in [("0001", "1110", 2), ("0101", "1010", 0), ("0001", "0010", 2),
                                ("0110", "1001", 0), ("1100", "0011", 1)]:
        assert review2.opposite_step(first, second) == step
        assert review2.opposite_step(second, first) == step


def test_opposite_step_ignores_same_direction_and_the_wrap():
    assert review2.opposite_step("0011", "0011") is None
    assert review2.opposite_step("0011", "0111") is None
    # v3 back to v0 is the fourth step of the cycle, outside v0..v3
    assert review2.opposite_step("1000", "0001") is None


# case 3 code set

def test_plan_codes_pass():
    codes = plan_codes()
    assert codes[:3] == ["0001", "1110", "1001"] and codes[12] == "0111"
    assert review2.code_problems(codes) == []


def test_equal_codes_fail():
    codes = plan_codes()
    codes[5] = codes[4]
    assert "D1[2] repeats the code 1100 of D1[1]" in review2.code_problems(codes)


@pytest.mark.parametrize("constant", ["0000", "1111"])
def test_constant_code_fails(constant):
    codes = plan_codes()
    codes[12] = constant
    assert f"CLK is constant at {constant}" in review2.code_problems(codes)


def test_silent_neighbours_fail():
    codes = plan_codes()
    codes[1] = "1101"
    problems = review2.code_problems(codes)
    assert "D0[0] and D0[1] never switch oppositely in v0..v3" in problems
    assert not any("repeats" in problem or "constant" in problem for problem in problems)


def test_garbled_code_set_fails():
    codes = plan_codes()
    for garbled in [codes[:12], codes + ["0110"], codes[:3] + ["01x1"] + codes[4:],
                    codes[:3] + ["011"] + codes[4:]]:
        assert review2.code_problems(garbled), garbled


def test_read_codes_refuses_bad_source():
    source = (REVIEW2 / "case3_exchange.v").read_text()
    for garbled in [source.replace("code[7]  = 4'b0011;", ""),
                    source.replace("4'b0011", "4'b00x1"),
                    source.replace("code[7]  = 4'b0011;", "code[7]  = 4'b0011; code[7] = 4'b1101;"),
                    ""]:
        with pytest.raises(ReviewError, match="case3_exchange.v"):
            review2.read_codes(garbled, "case3_exchange.v")


# case 3 simulator output

def test_read_exchange():
    text = canned("case3.out")
    assert review2.read_exchange(text, "case3.log") == {"together": (3, 0, 0), "distinct": (5, 0, 5)}
    assert review2.vector_codes(review2.read_vectors(text, "case3.log")) == plan_codes()

    distinct = next(line for line in text.splitlines() if line.startswith("vectors distinct"))
    for garbled in [text.replace(distinct, ""), text + distinct + "\n",
                    text.replace("exchanged_mismatches 5", "exchanged_mismatches x"), ""]:
        with pytest.raises(ReviewError, match="case3.log"):
            review2.read_exchange(garbled, "case3.log")
    for garbled in [re.sub(r"^vector 2 .*\n", "", text, flags=re.M),
                    text.replace("vector 3 1100110000101", "vector 3 110011000010")]:
        with pytest.raises(ReviewError, match="case3.log"):
            review2.read_vectors(garbled, "case3.log")


# case 4 simulator output

def test_read_divider():
    text = canned("case4.out")
    edges, checks = review2.read_divider(text, "case4.log")
    assert edges[0] == ("1", "1", "0", "x") and len(edges) == 6
    assert checks == {"fixed_phase": (0, 6, 6), "phase_agnostic": (0, 0, 1)}

    for garbled in [re.sub(r"^check phase_agnostic .*\n", "", text, flags=re.M),
                    re.sub(r"^edge 4 .*\n", "", text, flags=re.M),
                    text + "check fixed_phase start0_errors 0 start1_errors 0 unset_errors 0\n",
                    text.replace("start1_errors 6", "start1_errors six"), ""]:
        with pytest.raises(ReviewError, match="case4.log"):
            review2.read_divider(garbled, "case4.log")


# case 2 simulator output

def test_read_pulse():
    text = canned("case2_icarus_specify_10ghz.out")
    rises, forms = review2.read_pulse(text, "case2.log")
    assert rises == 20
    assert forms[0] == ("path_default", 18, 150) and forms[2] == ("assign_delay", 0, -51)

    for garbled in [text.replace("input rises 20\n", ""), text + "input rises 20\n",
                    re.sub(r"^form transport .*\n", "", text, flags=re.M),
                    text.replace("lag_ps 150", "lag_ps ?"), ""]:
        with pytest.raises(ReviewError, match="case2.log"):
            review2.read_pulse(garbled, "case2.log")


# case 1 ngspice output

def test_read_measures():
    values = review2.read_measures(canned("case1.out"), review2.case1_names(), "ngspice.log")
    assert values["buf1_pin_rise"] == pytest.approx(66.88006)
    assert review2.worst_skew(review2.case1_rows(values)) == pytest.approx(20.60521)


def test_read_measures_refuses_bad_output():
    text = canned("case1.out")
    names = review2.case1_names()
    first = "buf2_front_fall     =  1.139123e-10"
    failed = " .meas tran reg6_front_fall trig v(c6) val=0.6 rise=3 targ v(front6) val=0.6 rise=1 failed!"
    for garbled, message in [
            (re.sub(r"^reg6_front_fall .*\n", failed + "\n", text, flags=re.M), "failed!"),
            (re.sub(r"^buf2_slew_rise .*\n", "", text, flags=re.M), "no value for buf2_slew_rise"),
            (text.replace(first, "buf2_front_fall     =  1.13.9123e-10"), "not a number"),
            (text.replace(first, "buf2_front_fall     =  1.139123e-10ps"), "not a number"),
            (text.replace(first, "buf2_front_fall     =  nan"), "not a number"),
            (text.replace(first, "buf2_front_fall     =  1e999"), "not finite"),
            (text.replace(first, first + "\n" + first, 1), "buf2_front_fall printed twice"),
            ("", "no value")]:
        with pytest.raises(ReviewError, match=f"ngspice.log: .*{re.escape(message)}"):
            review2.read_measures(garbled, names, "ngspice.log")


def skew_rows(*skews):
    return [("buf_1", "pin", "rise", 60.0, 60.0 + skew, 70.0) for skew in skews]


def test_worst_skew_either_order():
    assert review2.worst_skew(skew_rows(12.5, 3.0, 20.5)) == 20.5
    assert review2.worst_skew(skew_rows(20.5, 3.0, 12.5)) == 20.5
    assert review2.worst_skew(skew_rows(-2.0, -1.0)) == -1.0


def test_spread_verdict_limit():
    assert review2.spread_verdict(review2.SPREAD_LIMIT_PS) == "within"
    assert review2.spread_verdict(review2.SPREAD_LIMIT_PS + 1e-6) == "exceeds"


# Icarus runs

def test_case3_in_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(review2, "RUNS", tmp_path)
    results = review2.case3()
    assert results == {"together": (3, 0, 0), "distinct": (5, 0, 5)}
    assert "22 of 22" in capsys.readouterr().out


def test_case4_in_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(review2, "RUNS", tmp_path)
    assert review2.case4() == {"fixed_phase": (0, 6, 6), "phase_agnostic": (0, 0, 1)}


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(review2, "RUNS", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ReviewError, match="iverilog is not on PATH"):
        review2.case4()
