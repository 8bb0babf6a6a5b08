from dataclasses import dataclass

import numpy as np
import pytest

from bislice import ladder
from bislice.ladder import LadderError


@dataclass(frozen=True)
class Outcome:
    passed: object


def climb(passing, rates=ladder.PLAN_RATES):
    """A climb whose rungs pass at the given rates, and the rates it ran."""
    run = []

    def rung(rate):
        run.append(rate)
        return Outcome(rate in passing)

    return ladder.climb(rates, rung), run


def test_every_rung_passed():
    found, run = climb(set(ladder.PLAN_RATES))
    assert (found.highest, found.topped, found.miss) == (10, True, None)
    assert run == list(ladder.PLAN_RATES)
    assert [rung.rate for rung in found.rungs] == run


def test_pass_fail_pass_gives_the_rate_below_the_first_miss():
    found, run = climb({2, 2.5, 3, 4, 6, 8, 10})
    assert found.highest == 4
    assert not found.topped
    assert found.miss.rate == 5
    assert not found.miss.passed
    assert run == [2, 2.5, 3, 4, 5]
    assert found.outcome(6) is None


def test_first_rung_missed():
    found, run = climb({2.5, 3})
    assert found.highest is None
    assert not found.topped
    assert found.miss.rate == 2
    assert run == [2]


def test_top_rung_missed():
    found, run = climb(set(ladder.PLAN_RATES[:-1]))
    assert (found.highest, found.topped, found.miss.rate) == (8, False, 10)
    assert run == list(ladder.PLAN_RATES)


def test_miss_keeps_its_detail():
    detail = Outcome(False)
    found = ladder.climb((1, 2), lambda rate: Outcome(True) if rate == 1 else detail)
    assert found.miss.outcome is detail
    assert found.outcome(2) is detail


def test_outcome_of_a_rate_off_the_ladder_fails():
    found, _ = climb(set(ladder.PLAN_RATES))
    with pytest.raises(LadderError, match="not a rung"):
        found.outcome(7)


@pytest.mark.parametrize("rates, message", [
    ((), "no rung"),
    ((2, 4, 3), "do not rise"),
    ((2, 2, 3), "do not rise"),
    ((0, 2), "not a positive rate"),
    ((-1, 2), "not a positive rate"),
    ((2, float("nan")), "not a positive rate"),
    ((2, float("inf")), "not a positive rate"),
    ((True, 2), "not a positive rate"),
    (("2", 3), "not a positive rate"),
])
def test_bad_ladder_fails_before_any_run(rates, message):
    run = []
    with pytest.raises(LadderError, match=message):
        ladder.climb(rates, lambda rate: run.append(rate) or Outcome(True))
    assert run == []


@pytest.mark.parametrize("verdict", [None, 1, 0, "yes", np.True_])
def test_rung_without_a_verdict_fails(verdict):
    with pytest.raises(LadderError, match="gave no verdict"):
        ladder.climb((2, 3), lambda rate: Outcome(verdict))


def test_rung_without_passed_fails():
    with pytest.raises(LadderError, match="gave no verdict"):
        ladder.climb((2, 3), lambda rate: object())


def test_a_failing_simulation_stops_the_climb():
    def rung(rate):
        if rate == 3:
            raise RuntimeError("the run at 3 failed")
        return Outcome(True)

    with pytest.raises(RuntimeError, match="the run at 3 failed"):
        ladder.climb((2, 3, 4), rung)
