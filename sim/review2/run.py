#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from bislice.ngspice import SimulationError, read_figures  # noqa: E402
RUNS = HERE / "runs"
SPREAD_LIMIT_PS = 3.0
FAILED = re.compile(r"^\s*(error|fatal)\b|\berror:|failed!|aborted", re.I)


class ReviewError(Exception):
    pass


def find_kit():
    roots = [os.environ.get("BISLICE_KIT"), os.environ.get("PDK_ROOT"), "/opt/pdk"]
    for root in filter(None, roots):
        for kit in (Path(root), Path(root) / "ihp-sg13g2"):
            if (kit / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
                return kit
    raise ReviewError("ihp-sg13g2 kit not found, set PDK_ROOT")


def run(command, folder, log, env=None):
    folder.mkdir(parents=True, exist_ok=True)
    tool = str(command[0])
    if "/" not in tool and shutil.which(tool, path=(env or os.environ).get("PATH")) is None:
        raise ReviewError(f"{tool} is not on PATH")
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise ReviewError(f"{' '.join(map(str, command))} failed, see {folder / log}")
    return text


# case 1

CASE1_DRIVERS = (("buf_1", "buf", 1), ("dfrbp_1", "reg", 4))
CASE1_SLEWS = ("buf1_slew_rise", "buf2_slew_rise")


def case1_names():
    names = [f"{base}{first + k}_{node}_{edge}"
             for _, base, first in CASE1_DRIVERS for node in ("pin", "front")
             for edge in ("rise", "fall") for k in range(3)]
    return names + list(CASE1_SLEWS)


def read_measures(text, names, log):
    for line in text.splitlines():
        if FAILED.search(line):
            raise ReviewError(f"{log}: {line.strip()}")
    try:
        seconds = read_figures(text, names, log)
    except SimulationError as error:
        raise ReviewError(str(error)) from None
    return {name: value * 1e12 for name, value in seconds.items()}


def case1_rows(values):
    rows = []
    for driver, base, first in CASE1_DRIVERS:
        for node in ("pin", "front"):
            for edge in ("rise", "fall"):
                one, two, extra = (values[f"{base}{first + k}_{node}_{edge}"] for k in range(3))
                rows.append((driver, node, edge, one, two, extra))
    return rows


def worst_skew(rows):
    return max(two - one for _, _, _, one, two, _ in rows)


def spread_verdict(skew):
    return "exceeds" if skew > SPREAD_LIMIT_PS else "within"


def case1():
    folder = RUNS / "case1"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (HERE / "case1_pin_load.spice").read_text().replace("@KIT@", str(find_kit()))
    (folder / "case1_pin_load.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    text = run(["ngspice", "-b", "case1_pin_load.spice"], folder, "ngspice.log", env)
    values = read_measures(text, case1_names(), folder / "ngspice.log")
    rows = case1_rows(values)

    print("case 1: delay into one converter input against two, tt, ps")
    print(f"  {'driver':<10}{'node':<7}{'edge':<6}{'one':>7}{'two':>7}{'+4 fF':>7}"
          f"{'skew two':>10}{'skew 4 fF':>11}")
    for driver, node, edge, one, two, extra in rows:
        print(f"  {driver:<10}{node:<7}{edge:<6}{one:7.1f}{two:7.1f}{extra:7.1f}"
              f"{two - one:10.1f}{extra - one:11.1f}")
    print(f"  pin slew 20-80%: {values['buf1_slew_rise']:.1f} ps with one input, "
          f"{values['buf2_slew_rise']:.1f} ps with two")
    worst = worst_skew(rows)
    print(f"  worst skew {worst:.1f} ps {spread_verdict(worst)} the {SPREAD_LIMIT_PS:.0f} ps spread")


# case 2

PULSE_FORMS = ("path_default", "path_no_reject", "assign_delay", "gate_delay", "transport")


def read_pulse(text, log):
    inputs = re.findall(r"^input rises (\d+)$", text, re.M)
    forms = re.findall(r"^form (\w+) rises (\d+) lag_ps (-?\d+)$", text, re.M)
    if len(inputs) != 1:
        raise ReviewError(f"{log}: expected one input rise count, found {len(inputs)}")
    if [form for form, _, _ in forms] != list(PULSE_FORMS):
        raise ReviewError(f"{log}: expected one line for each of {', '.join(PULSE_FORMS)}")
    return int(inputs[0]), [(form, int(count), int(lag)) for form, count, lag in forms]


def case2_report(label, text, log):
    rises, forms = read_pulse(text, log)
    print(f"  {label}: input rises {rises}")
    for form, count, lag in forms:
        lag_text = f"{lag} ps" if count > 0 else "none"
        print(f"    {form:<16} output rises {count:>3}   first lag {lag_text}")


def case2():
    folder = RUNS / "case2"
    source = HERE / "case2_pulse.v"
    print("case 2: 150 ps path delay, 20 clock periods")
    for half_period, rate in ((50, "10 GHz"), (250, "2 GHz")):
        for specify in ("-gspecify", "-gno-specify"):
            binary = f"icarus{specify}_{half_period}.vvp"
            run(["iverilog", "-g2012", specify, f"-Pcase2.HALF_PERIOD={half_period}",
                 f"-Pcase2.STOP={40 * half_period}", "-o", binary, source],
                folder, f"{binary}.build.log")
            text = run(["vvp", "-n", binary], folder, f"{binary}.log")
            case2_report(f"icarus {specify}, {rate}", text, folder / f"{binary}.log")
        build = f"verilator_{half_period}"
        run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
             "-Wno-style", "--top-module", "case2", f"-GHALF_PERIOD={half_period}",
             f"-GSTOP={40 * half_period}", "-Mdir", build, source],
            folder, f"{build}.build.log")
        text = run([f"{build}/Vcase2"], folder, f"{build}.log")
        case2_report(f"verilator --timing, {rate}", text, folder / f"{build}.log")


# case 3

def neighbour_pairs():
    pairs = {(3 * lane + bit, 3 * lane + bit + 1) for lane in range(4) for bit in range(2)}
    for lane in range(3):
        for lower in (3 * lane, 3 * lane + 2):
            for upper in (3 * lane + 3, 3 * lane + 5):
                pairs.add((lower, upper))
    pairs |= {(9, 12), (11, 12)}
    return sorted(pairs)


def opposite_step(first, second):
    for step in range(3):
        a = int(first[step + 1]) - int(first[step])
        b = int(second[step + 1]) - int(second[step])
        if a * b < 0:
            return step
    return None


PINS = [f"D{lane}[{bit}]" for lane in range(4) for bit in range(3)] + ["CLK"]


def read_codes(source, log):
    found = re.findall(r"code\[(\d+)\]\s*=\s*4'b(\S+?);", source)
    codes = {}
    for pin, code in found:
        if not re.fullmatch(r"[01]{4}", code):
            raise ReviewError(f"{log}: code[{pin}] is not four bits: {code}")
        if codes.setdefault(int(pin), code) != code:
            raise ReviewError(f"{log}: code[{pin}] set twice")
    if sorted(codes) != list(range(len(PINS))):
        raise ReviewError(f"{log}: codes for pins {sorted(codes)}, "
                          f"expected 0 to {len(PINS) - 1}")
    return [codes[pin] for pin in range(len(PINS))]


def silent_pairs(codes):
    return [(a, b) for a, b in neighbour_pairs() if opposite_step(codes[a], codes[b]) is None]


def code_problems(codes):
    if len(codes) != len(PINS):
        return [f"{len(codes)} codes for {len(PINS)} pins"]
    garbled = [f"{PINS[pin]} code {code!r} is not four bits"
               for pin, code in enumerate(codes) if not re.fullmatch(r"[01]{4}", code)]
    if garbled:
        return garbled
    problems = []
    for pin, code in enumerate(codes):
        if code in ("0000", "1111"):
            problems.append(f"{PINS[pin]} is constant at {code}")
        if code in codes[:pin]:
            problems.append(f"{PINS[pin]} repeats the code {code} of {PINS[codes.index(code)]}")
    for a, b in silent_pairs(codes):
        problems.append(f"{PINS[a]} and {PINS[b]} never switch oppositely in v0..v3")
    return problems


def read_exchange(text, log):
    found = re.findall(r"^vectors (\w+) steps (\d+) clean_mismatches (\d+) "
                       r"exchanged_mismatches (\d+)$", text, re.M)
    results = {vectors: tuple(map(int, counts)) for vectors, *counts in found}
    missing = [vectors for vectors in ("together", "distinct") if vectors not in results]
    if missing or len(found) != len(results):
        raise ReviewError(f"{log}: expected one line each for vectors together and distinct")
    return results


def read_vectors(text, log):
    found = re.findall(r"^vector (\d+) ([01]{13})$", text, re.M)
    if [int(step) for step, _ in found] != list(range(4)):
        raise ReviewError(f"{log}: expected vectors 0 to 3")
    return [bits for _, bits in found]


def vector_codes(vectors):
    # $display prints the vector MSB first, and bit i belongs to pin i.
    return ["".join(vector[-1 - pin] for vector in vectors) for pin in range(len(PINS))]


def case3():
    folder = RUNS / "case3"
    source = HERE / "case3_exchange.v"
    codes = read_codes(source.read_text(), source)
    run(["iverilog", "-g2012", "-o", "case3.vvp", source], folder, "build.log")
    text = run(["vvp", "-n", "case3.vvp"], folder, "case3.log")
    results = read_exchange(text, folder / "case3.log")
    if vector_codes(read_vectors(text, folder / "case3.log")) != codes:
        raise ReviewError(f"{folder / 'case3.log'}: applied vectors differ from the codes in {source}")

    print("case 3: lane 1 and lane 2 outputs exchanged")
    for vectors, (steps, clean, exchanged) in results.items():
        outcome = "caught" if exchanged else "passes"
        print(f"  {vectors:<9} vectors, {steps} steps: clean model {clean} mismatches, "
              f"exchanged model {exchanged} mismatches ({outcome})")
    print("  codes v0..v3: " + ", ".join(f"{n} {c}" for n, c in zip(PINS, codes)))
    distinct = len(set(codes)) == len(PINS) and not {"0000", "1111"} & set(codes)
    pairs, silent = neighbour_pairs(), silent_pairs(codes)
    print(f"  13 distinct codes, none constant: {'yes' if distinct else 'no'}")
    print(f"  possible neighbour pairs switching oppositely in v0..v3: "
          f"{len(pairs) - len(silent)} of {len(pairs)}")
    problems = code_problems(codes)
    if problems:
        raise ReviewError("case 3 vector set: " + "; ".join(problems))
    return results


# case 4

def read_divider(text, log):
    edges = re.findall(r"^edge (\d+) start0 ([01xz]) start1 ([01xz]) unset ([01xz])$", text, re.M)
    if [int(edge[0]) for edge in edges] != list(range(1, 7)):
        raise ReviewError(f"{log}: expected edges 1 to 6")
    checks = {}
    for check, *errors in re.findall(r"^check (\w+) start0_errors (\d+) start1_errors (\d+) "
                                     r"unset_errors (\d+)$", text, re.M):
        if check in checks:
            raise ReviewError(f"{log}: check {check} printed twice")
        checks[check] = tuple(map(int, errors))
    if sorted(checks) != ["fixed_phase", "phase_agnostic"]:
        raise ReviewError(f"{log}: expected checks fixed_phase and phase_agnostic")
    return edges, checks


def case4():
    folder = RUNS / "case4"
    run(["iverilog", "-g2012", "-o", "case4.vvp", HERE / "case4_divider.v"], folder, "build.log")
    text = run(["vvp", "-n", "case4.vvp"], folder, "case4.log")
    edges, checks = read_divider(text, folder / "case4.log")
    print("case 4: CLKO2 after each CLK rising edge")
    for edge, start0, start1, unset in edges:
        print(f"  edge {edge} start0 {start0} start1 {start1} unset {unset}")
    for check, (start0, start1, unset) in checks.items():
        print(f"  check {check} start0_errors {start0} start1_errors {start1} unset_errors {unset}")
    return checks


CASES = {"case1": case1, "case2": case2, "case3": case3, "case4": case4}

if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CASES)
    for name in chosen:
        if name not in CASES:
            sys.exit(f"unknown case {name}; choose from {' '.join(CASES)}")
    for name in chosen:
        try:
            CASES[name]()
        except ReviewError as problem:
            sys.exit(f"{name}: {problem}")
        print()
