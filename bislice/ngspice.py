import math
import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
READING = re.compile(rf"\s*({NUMBER})(?:\s+[a-z]+=\s*{NUMBER})*\s*")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find a valid modelname|measure .* failed|simulation\(s\) aborted",
                   re.I)


ONE_THREAD = "set num_threads=1"


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice set-up of ihp-sg13g2 under {root}")
    return root


def read_figures(output, expected, where):
    """Figures printed as 'name = number', each expected name exactly once.

    A .meas line may carry its trigger and target times after the value.
    """
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        name = match.group(1).lower()
        reading = READING.fullmatch(match.group(2))
        if not reading:
            raise SimulationError(f"{where}: {name} is not a number: {line.strip()!r}")
        value = float(reading.group(1))
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {name} is not finite")
        if name in figures:
            raise SimulationError(f"{where}: {name} printed twice")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return figures


def parse(output, expected, where):
    """Figures of a run of this project's decks, which must report no error."""
    for line in output.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{where}: ngspice reported: {line.strip()}")
    return read_figures(output, expected, where)


def run(deck, folder, expected, where="ngspice"):
    """Run one deck in its own folder, on one thread, and return its figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError(f"{where}: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = kit_root()
    # ngspice 45 runs two threads whatever OMP_NUM_THREADS says, so the run
    # folder's copy of the kit's .spiceinit ends by setting one.
    kit_init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\n" + ONE_THREAD + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(root.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited {result.returncode}; see {folder / 'ngspice.out'}")
    return parse(output, expected, where)
