"""Rate ladders of the architecture plan, section Electrical budget: a fixed list of rates climbed from the bottom."""

import math
from dataclasses import dataclass
from typing import Any, NamedTuple

# The plan's ladder, in Gb/s for the data lanes and in GHz for the clock lane
PLAN_RATES = (2, 2.5, 3, 4, 5, 6, 8, 10)


class LadderError(RuntimeError):
    pass


class Rung(NamedTuple):
    rate: float
    outcome: Any

    @property
    def passed(self):
        return self.outcome.passed


@dataclass(frozen=True)
class Climb:
    rates: tuple
    rungs: tuple
    highest: float | None
    topped: bool
    miss: Rung | None

    def outcome(self, rate):
        """The outcome of the rung at a rate, None when the climb stopped below it."""
        for rung in self.rungs:
            if rung.rate == rate:
                return rung.outcome
        if rate not in self.rates:
            raise LadderError(f"{rate:g} is not a rung of the ladder {', '.join(f'{r:g}' for r in self.rates)}")
        return None


def check_rates(rates):
    rates = tuple(rates)
    if not rates:
        raise LadderError("the ladder has no rung")
    for rate in rates:
        if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not math.isfinite(rate) or rate <= 0:
            raise LadderError(f"the rung {rate!r} is not a positive rate")
    if any(upper <= lower for lower, upper in zip(rates, rates[1:])):
        raise LadderError(f"the rungs {', '.join(f'{rate:g}' for rate in rates)} do not rise")
    return rates


def climb(rates, run):
    """Run one rung at a time from the bottom and stop at the first miss.

    run(rate) simulates one rung and returns its outcome, whose passed is True
    or False. The rungs above the first miss are never run, so a rung that
    would pass above it cannot raise the rate.
    """
    rates = check_rates(rates)
    rungs, highest = [], None
    for rate in rates:
        rung = Rung(rate, run(rate))
        passed = getattr(rung.outcome, "passed", None)
        if not isinstance(passed, bool):
            raise LadderError(f"the rung at {rate:g} gave no verdict: passed is {passed!r}")
        rungs.append(rung)
        if not passed:
            return Climb(rates, tuple(rungs), highest, False, rung)
        highest = rate
    return Climb(rates, tuple(rungs), highest, True, None)
