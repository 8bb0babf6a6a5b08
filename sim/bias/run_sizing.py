#!/usr/bin/env python3
"""Operating point of the bislice_bias schematic with the VBN load of one lane, at every corner."""

import argparse
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE.parent / "sizing"))
from bislice import ngspice, schematic  # noqa: E402
from bislice.circuits import BIAS, CMLBUF_1  # noqa: E402
from run_sizing import CORNERS, corner_include  # noqa: E402

LANE_TAILS = 15

FIGURES = [
    ("vbn", "V"), ("vbnl", "V"),
    ("vbn_drop_pct", "%"), ("vbnl_drop_pct", "%"),
    ("vbn_offset_mv", "mV"), ("vbnl_offset_mv", "mV"),
    ("tail_current_pct", "%"), ("r_load", "ohm"),
    ("bias_supply_ua", "uA"), ("lane_tails_ma", "mA"),
]


def deck(corner):
    buffers = "\n".join(f"xload{index} vdd low vbn_out{index}p vbn_out{index}n vbn vdd 0 bislice_cmlbuf_1"
                        for index in range(LANE_TAILS))
    return f"""bislice_bias operating point at {corner}
{corner_include(corner)}
{schematic.subcircuit(BIAS, "spice")}
{schematic.subcircuit(CMLBUF_1, "spice")}
vsupply vdd 0 {{supply}}
vbias vdd_bias 0 {{supply}}
vdut vdd_dut 0 {{supply}}
vlow low 0 {{supply - swing}}
xbias vbn vbnl vdd_bias 0 bislice_bias
* the lane's tails, each buffer switched as the replica is
{buffers}
xdut vdd_dut low dut_outp dut_outn vbn vdd_dut 0 bislice_cmlbuf_1
* R_L at this corner, with VSW across it
xrl vdd rl_low 0 rppd w=0.5u l=2.65u
vrl rl_low 0 {{supply - swing}}

.control
op
let swing = v(vdd) / 3
let vbn = v(vbn)
let vbnl = v(vbnl)
let vbn_drop_pct = (v(vdd) - v(xbias.rep)) / swing * 100
let vbnl_drop_pct = (v(vdd) - v(xbias.repl)) / swing * 100
let vbn_offset_mv = (v(xbias.rep) - v(xbias.vref)) * 1000
let vbnl_offset_mv = (v(xbias.repl) - v(xbias.vref)) * 1000
let r_load = swing / i(vrl)
let tail_current_pct = -i(vdut) / i(vrl) * 100
let bias_supply_ua = -i(vbias) * 1e6
let lane_tails_ma = -i(vsupply) * 1e3 - i(vrl) * 1e3
print vbn vbnl vbn_drop_pct vbnl_drop_pct vbn_offset_mv vbnl_offset_mv
print tail_current_pct r_load bias_supply_ua lane_tails_ma
.endc
.end
"""


def run(corner, folder):
    start = time.monotonic()
    figures = ngspice.run(deck(corner), Path(folder) / corner, [name for name, _ in FIGURES],
                          where=f"bias sizing at {corner}")
    return corner, figures, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda corner: run(corner, folder), corners))
    print(f"{'figure':<20} {'unit':<5}" + "".join(f"{corner:>10}" for corner, _, _ in results))
    for name, unit in FIGURES:
        print(f"{name:<20} {unit:<5}" + "".join(f"{figures[name]:>10.4g}" for _, figures, _ in results))
    print("seconds per run: " + " ".join(f"{corner} {seconds:.1f}" for corner, _, seconds in results))


if __name__ == "__main__":
    main()
