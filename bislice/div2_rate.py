"""The divide-by-2's highest toggle rate at each corner, from the div2 bench's deck on the extracted netlists."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, ladder, ngspice, toggle, waveforms

ROOT = characterise.ROOT
DECK = ROOT / "benches" / "div2.sp"
CELLS = ("bislice_bias", "bislice_cmlbuf_1", "bislice_cmlclk_1", "bislice_cmldiv2_1")

# The bench rows hold the divider to 0.5 and 4 GHz at ss and to 10 GHz at
# tt. The ladder climbs in steps of 1 GHz from 1 GHz, below the slow
# corner's top, since a divider clocked by its clock buffer can miss there.
RATES_GHZ = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10)
STATED_GHZ = {"tt": 10, "ss": 4}

# A rung passes as the rows div2_rate and div2_swing would: division from
# both start states with at least this share of VSW of swing.
SWING_PCT = 70

START_CYCLES = 1


class RateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    divides: int
    swing_pct: float

    @property
    def passed(self):
        return self.divides == 1 and self.swing_pct >= SWING_PCT


def deck(corner, rate_ghz, extracted):
    """The bench's deck under our own header, as signoff runs it under its own."""
    body = DECK.read_text().split("\n", 1)[1]
    lines = [f"* bislice_cmldiv2_1 at {corner.name}, clock {rate_ghz:g} GHz", *characterise.model_lines(corner),
             f".param clock_ghz={rate_ghz:g}"]
    for cell in CELLS:
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise RateError(f"no extracted netlist {path}; run make extract")
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines) + "\n" + body


def run_rung(corner, rate_ghz, extracted, runs):
    folder = Path(runs) / corner.name / f"{rate_ghz:g}GHz"
    where = f"div2 at {corner.name}, {rate_ghz:g} GHz"
    (folder / "div2_waves.txt").unlink(missing_ok=True)
    try:
        ngspice.run(deck(corner, rate_ghz, extracted), folder, expected=(), where=where)
        figures, failures, _ = toggle.toggle_figures(folder / "div2_waves.txt", START_CYCLES)
    except (ngspice.SimulationError, waveforms.WaveformError) as error:
        raise RateError(str(error)) from None
    divides = [value for name, value in figures if name == "divides"]
    swings = [value for name, value in figures if name in ("swing_pct_of_vsw", "complement_swing_pct_of_vsw")]
    if len(divides) != 1 or len(swings) != 2 * len(toggle.STATES):
        raise RateError(f"{where}: the judge gave {len(divides)} division figures and {len(swings)} swings")

    # A start state that never changes gives no first toggle; it does not divide either
    if failures and divides[0]:
        raise RateError(f"{where}: the judge says the divider divides, and also: {'; '.join(failures)}")
    (folder / "div2_waves.txt").unlink()
    return Outcome(int(divides[0]), min(swings))


def climb(corner, extracted, runs):
    return ladder.climb(RATES_GHZ, lambda rate: run_rung(corner, rate, extracted, runs))


def report(climbs):
    corners = {}
    for name, found in climbs.items():
        corners[name] = {"rates_ghz": list(found.rates),
                         "rungs": [{"rate_ghz": rung.rate, "divides": rung.outcome.divides,
                                    "swing_pct": round(rung.outcome.swing_pct, 3), "passed": rung.passed}
                                   for rung in found.rungs],
                         "highest_ghz": found.highest, "topped": found.topped, "stated_ghz": STATED_GHZ.get(name)}
    return {"corners": corners, "source": "python -m bislice.div2_rate on build/extracted"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bislice.div2_rate")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "bislice.limits.toml")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "div2_rate" / "runs")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "div2_rate" / "report.json")
    args = parser.parse_args(argv)
    try:
        corners = characterise.read_corners(args.limits)
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            climbs = dict(zip((corner.name for corner in corners),
                              pool.map(lambda corner: climb(corner, args.extracted, args.runs), corners)))
    except (RateError, ladder.LadderError, characterise.CharacterisationError) as error:
        print(f"div2_rate: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(report(climbs), indent=2) + "\n")
    for name, found in climbs.items():
        highest = f"{found.highest:g} GHz" if found.highest is not None else "below the first rung"
        print(f"div2 at {name}: highest rung passed {highest}{', the top of the ladder' if found.topped else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
