#!/usr/bin/env python3
"""Run the bislice_cmlbuf_1 sizing decks at every corner and print one table."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from bislice.ngspice import SimulationError, read_figures  # noqa: E402
RUNS = HERE / "runs"
KIT = "ihp-sg13g2"
SHARED = ["cml.inc"]

CORNERS = {
    "tt": dict(supply=1.20, temp=25, mos="mos_tt", res="res_typ", cap="cap_typ"),
    "ss": dict(supply=1.08, temp=125, mos="mos_ss", res="res_wcs", cap="cap_wcs"),
    "ff": dict(supply=1.32, temp=-40, mos="mos_ff", res="res_bcs", cap="cap_bcs"),
}

UNITS = {"V": 1.0, "mV": 1e-3, "uA": 1e-6, "ohm": 1.0, "kohm": 1e3,
         "ps": 1e-12, "GHz": 1e9, "dB": 1.0, "": 1.0}

TAIL_CANDIDATES = [(finger, fingers) for fingers in (2, 4)
                   for finger in ("1p0", "1p5", "2p0", "2p5", "3p0")]
TAIL_CANDIDATES += [("3p0", 6), ("3p0", 8)]

DECKS = {
    "rload.sp": [
        ("r_load", "ohm"), ("r_heads", "ohm"), ("i_tail", "uA"),
    ],
    "tail_sweep.sp": [
        (f"{quantity}_f{finger}_ng{fingers}", unit)
        for finger, fingers in TAIL_CANDIDATES
        for quantity, unit in (("vbn", "V"), ("margin_switched", "mV"),
                               ("margin_balance", "mV"), ("margin_low", "mV"),
                               ("ratio_low", ""))
    ],
    "tail.sp": [
        ("vbn", "V"), ("i_bias", "uA"),
        ("vtail_switched", "V"), ("vtail_balance", "V"), ("vtail_low", "V"),
        ("itail_switched", "uA"), ("itail_balance", "uA"), ("itail_low", "uA"),
        ("margin_switched", "mV"), ("margin_balance", "mV"), ("margin_low", "mV"),
        ("rout_tail", "kohm"),
    ],
    "chain.sp": [
        ("i_tail", "uA"), ("r_load", "ohm"), ("ir_drop", "mV"),
        ("swing1_w6", "mV"), ("ioff1_w6", "uA"), ("swing4_w6", "mV"),
        ("ratio4_w6", ""), ("vtail1_w6", "V"),
        ("swing1_w4", "mV"), ("swing4_w4", "mV"), ("ratio4_w4", ""),
    ],
    "delay.sp": [
        ("tpd_rise", "ps"), ("tpd_fall", "ps"), ("tpd", "ps"),
        ("trans_rise", "ps"), ("trans_fall", "ps"),
        ("tpd_tail", "ps"), ("level", ""), ("level_tail", ""), ("vbn", "V"),
    ],
    "gain.sp": [
        ("gain", ""), ("gain_db", "dB"), ("f3db", "GHz"),
        ("gain_w8", ""), ("f3db_w8", "GHz"),
    ],
}

TROUBLE = re.compile(
    r"error|failed|not available|aborted|too small|"
    r"no convergence|could not find|unknown|fatal",
    re.IGNORECASE,
)
WARNING = re.compile(r"warning", re.IGNORECASE)


class RunError(Exception):
    pass


def corner_include(corner):
    c = CORNERS[corner]
    return (
        f".param supply={c['supply']} swing={{supply/3}}\n"
        f".temp {c['temp']}\n"
        f".lib cornerMOSlv.lib {c['mos']}\n"
        f".lib cornerRES.lib {c['res']}\n"
        f".lib cornerCAP.lib {c['cap']}\n"
    )


def run_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = KIT
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def spiceinit_path(environment):
    return Path(environment["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit"


def read_log(deck, corner, output, returncode=0, log="ngspice.log"):
    where = f"{deck} at {corner} (log {log})"
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if returncode != 0:
        detail = f", {trouble[0]}" if trouble else ""
        raise RunError(f"{where}: ngspice exited with {returncode}{detail}")
    if trouble:
        raise RunError(f"{where}: {trouble[0]}")

    try:
        return read_figures(output, [name for name, _ in DECKS[deck]], where)
    except SimulationError as error:
        raise RunError(str(error)) from None


def run_one(deck, corner, environment):
    folder = RUNS / deck.removesuffix(".sp") / corner
    log = folder / "ngspice.log"
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(spiceinit_path(environment), folder / ".spiceinit")
        for name in [deck] + SHARED:
            shutil.copy(HERE / name, folder / name)
        (folder / "corner.inc").write_text(corner_include(corner))

        start = time.monotonic()
        result = subprocess.run(
            ["ngspice", "-b", deck],
            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        elapsed = time.monotonic() - start
        log.write_text(result.stdout)
    except OSError as problem:
        raise RunError(f"{deck} at {corner}: {problem}") from None

    values = read_log(deck, corner, result.stdout, result.returncode, log)
    warnings = sum(1 for line in result.stdout.splitlines() if WARNING.search(line))
    return deck, corner, values, elapsed, warnings


def print_table(results, decks, corners):
    header = f"{'deck':<14} {'name':<26} {'unit':<5}" + "".join(f"{c:>11}" for c in corners)
    print(header)
    print("-" * len(header))
    for deck in decks:
        for name, unit in DECKS[deck]:
            row = f"{deck.removesuffix('.sp'):<14} {name:<26} {unit:<5}"
            for corner in corners:
                value = results[deck, corner][name] / UNITS[unit]
                row += f"{value:>11.4g}"
            print(row)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", action="append", choices=sorted(DECKS))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    decks = args.deck or list(DECKS)
    corners = args.corner or list(CORNERS)

    environment = run_environment()
    if shutil.which("ngspice") is None:
        sys.exit("run_sizing: ngspice is not on PATH")
    if not spiceinit_path(environment).is_file():
        sys.exit(f"run_sizing: no {spiceinit_path(environment)}, check PDK_ROOT")

    jobs = [(deck, corner) for deck in decks for corner in corners]
    start = time.monotonic()
    results, timings, warnings, failures = {}, {}, {}, []
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 4))) as pool:
        futures = [pool.submit(run_one, deck, corner, environment) for deck, corner in jobs]
        for future in futures:
            try:
                deck, corner, values, elapsed, count = future.result()
            except RunError as problem:
                failures.append(str(problem))
                continue
            results[deck, corner] = values
            timings[deck, corner] = elapsed
            warnings[deck, corner] = count

    if failures:
        for problem in failures:
            print(f"run_sizing: {problem}", file=sys.stderr)
        sys.exit(1)

    print_table(results, decks, corners)
    print()
    for deck in decks:
        spent = " ".join(f"{corner} {timings[deck, corner]:.1f}" for corner in corners)
        print(f"seconds per run, {deck}: {spent}")
    print(f"seconds for all runs: {time.monotonic() - start:.1f}")
    for (deck, corner), count in sorted(warnings.items()):
        if count:
            print(f"warnings in the log, {deck} at {corner}: {count}")


if __name__ == "__main__":
    main()
