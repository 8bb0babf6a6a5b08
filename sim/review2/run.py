#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUNS = HERE / "runs"
SPREAD_LIMIT_PS = 3.0


def find_kit():
    roots = [os.environ.get("BISLICE_KIT"), os.environ.get("PDK_ROOT"), "/opt/pdk"]
    for root in filter(None, roots):
        for kit in (Path(root), Path(root) / "ihp-sg13g2"):
            if (kit / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
                return kit
    sys.exit("ihp-sg13g2 kit not found, set PDK_ROOT")


def run(command, folder, log, env=None):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = (folder / log).read_text()
    if result.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} failed, see {folder / log}")
    return text


# case 1

def case1():
    folder = RUNS / "case1"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (HERE / "case1_pin_load.spice").read_text().replace("@KIT@", str(find_kit()))
    (folder / "case1_pin_load.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    text = run(["ngspice", "-b", "case1_pin_load.spice"], folder, "ngspice.log", env)

    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values.setdefault(name, float(value) * 1e12)

    print("case 1: delay into one converter input against two, tt, ps")
    print(f"  {'driver':<10}{'node':<7}{'edge':<6}{'one':>7}{'two':>7}{'+4 fF':>7}"
          f"{'skew two':>10}{'skew 4 fF':>11}")
    worst = 0.0
    for driver, base in (("buf_1", "buf"), ("dfrbp_1", "reg")):
        first = 1 if base == "buf" else 4
        for node in ("pin", "front"):
            for edge in ("rise", "fall"):
                one, two, extra = (values[f"{base}{first + k}_{node}_{edge}"] for k in range(3))
                worst = max(worst, two - one)
                print(f"  {driver:<10}{node:<7}{edge:<6}{one:7.1f}{two:7.1f}{extra:7.1f}"
                      f"{two - one:10.1f}{extra - one:11.1f}")
    print(f"  pin slew 20-80%: {values['buf1_slew_rise']:.1f} ps with one input, "
          f"{values['buf2_slew_rise']:.1f} ps with two")
    verdict = "exceeds" if worst > SPREAD_LIMIT_PS else "within"
    print(f"  worst skew {worst:.1f} ps {verdict} the {SPREAD_LIMIT_PS:.0f} ps spread")


# case 2

def case2_report(label, text):
    rises = re.search(r"input rises (\d+)", text).group(1)
    print(f"  {label}: input rises {rises}")
    for form, count, lag in re.findall(r"form (\w+) rises (\d+) lag_ps (-?\d+)", text):
        lag_text = f"{lag} ps" if int(count) > 0 else "none"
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
            case2_report(f"icarus {specify}, {rate}", text)
        if shutil.which("verilator"):
            build = f"verilator_{half_period}"
            run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                 "-Wno-style", "--top-module", "case2", f"-GHALF_PERIOD={half_period}",
                 f"-GSTOP={40 * half_period}", "-Mdir", build, source],
                folder, f"{build}.build.log")
            text = run([f"{build}/Vcase2"], folder, f"{build}.log")
            case2_report(f"verilator --timing, {rate}", text)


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


def case3():
    folder = RUNS / "case3"
    source = HERE / "case3_exchange.v"
    run(["iverilog", "-g2012", "-o", "case3.vvp", source], folder, "build.log")
    text = run(["vvp", "-n", "case3.vvp"], folder, "case3.log")
    codes = dict(re.findall(r"code\[(\d+)\]\s*=\s*4'b([01]{4})", source.read_text()))
    codes = [codes[str(pin)] for pin in range(13)]
    names = [f"D{lane}[{bit}]" for lane in range(4) for bit in range(3)] + ["CLK"]

    print("case 3: lane 1 and lane 2 outputs exchanged")
    for vectors, steps, clean, exchanged in re.findall(
            r"vectors (\w+) steps (\d+) clean_mismatches (\d+) exchanged_mismatches (\d+)", text):
        outcome = "caught" if int(exchanged) else "passes"
        print(f"  {vectors:<9} vectors, {steps} steps: clean model {clean} mismatches, "
              f"exchanged model {exchanged} mismatches ({outcome})")
    print("  codes v0..v3: " + ", ".join(f"{n} {c}" for n, c in zip(names, codes)))
    distinct = len(set(codes)) == 13 and not {"0000", "1111"} & set(codes)
    missing = [(names[a], names[b]) for a, b in neighbour_pairs()
               if opposite_step(codes[a], codes[b]) is None]
    print(f"  13 distinct codes, none constant: {'yes' if distinct else 'no'}")
    print(f"  possible neighbour pairs switching oppositely in v0..v3: "
          f"{len(neighbour_pairs()) - len(missing)} of {len(neighbour_pairs())}")


# case 4

def case4():
    folder = RUNS / "case4"
    run(["iverilog", "-g2012", "-o", "case4.vvp", HERE / "case4_divider.v"], folder, "build.log")
    text = run(["vvp", "-n", "case4.vvp"], folder, "case4.log")
    print("case 4: CLKO2 after each CLK rising edge")
    for line in re.findall(r"^(edge \d+ .*)$", text, re.M):
        print(f"  {line}")
    for line in re.findall(r"^(check .*)$", text, re.M):
        print(f"  {line}")


CASES = {"case1": case1, "case2": case2, "case3": case3, "case4": case4}

if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CASES)
    for name in chosen:
        if name not in CASES:
            sys.exit(f"unknown case {name}; choose from {' '.join(CASES)}")
    for name in chosen:
        CASES[name]()
        print()
