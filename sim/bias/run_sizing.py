#!/usr/bin/env python3
"""Operating point of the bislice_bias schematic with the VBN load of one lane, at every corner."""

import argparse
import dataclasses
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

# Device changes that a run may try in place of the drawn sizes. "saturated"
# widens the OTA inputs and gives the OTA tails and the reference diode a
# quarter of the drawn W/L's saturation voltage, so the tails stay saturated.
VARIANTS = {
    "drawn": {},
    "saturated": {
        "in_rep": dict(width=2.0), "in_ref": dict(width=2.0),
        "tail": dict(width=8.0, length=0.5, fingers=4), "ref_diode": dict(width=2.0, length=0.5),
    },
}


def variant(name):
    changes = VARIANTS[name]
    devices = []
    for device in BIAS.devices:
        role = device.name.removeprefix("otal_").removeprefix("ota_")
        if device.name.startswith("ota") or device.name == "ref_diode":
            device = dataclasses.replace(device, **changes.get(role, {}))
        devices.append(device)
    return dataclasses.replace(BIAS, devices=tuple(devices))

FIGURES = [
    ("vbn", "V"), ("vbnl", "V"),
    ("vbn_drop_pct", "%"), ("vbnl_drop_pct", "%"),
    ("vbn_offset_mv", "mV"), ("vbnl_offset_mv", "mV"),
    ("tail_current_pct", "%"), ("balance_current_pct", "%"), ("r_load", "ohm"),
    ("bias_supply_ua", "uA"), ("lane_tails_ma", "mA"),
    ("ota_tail_margin_mv", "mV"), ("ota_mirror_ratio", ""),
    ("ota_output_margin_mv", "mV"),
]


def deck(corner, circuit=BIAS):
    buffers = "\n".join(f"xload{index} vdd low vbn_out{index}p vbn_out{index}n vbn vdd 0 bislice_cmlbuf_1"
                        for index in range(LANE_TAILS))
    return f"""bislice_bias operating point at {corner}
{corner_include(corner)}
{schematic.subcircuit(circuit, "spice")}
{schematic.subcircuit(CMLBUF_1, "spice")}
vsupply vdd 0 {{supply}}
vbias vdd_bias 0 {{supply}}
vdut vdd_dut 0 {{supply}}
vbalance vdd_balance 0 {{supply}}
vlow low 0 {{supply - swing}}
vmiddle middle 0 {{supply - swing / 2}}
xbias vbn vbnl vdd_bias 0 bislice_bias
* the lane's tails, each buffer switched as the replica is
{buffers}
xdut vdd_dut low dut_outp dut_outn vbn vdd_dut 0 bislice_cmlbuf_1
* one buffer at balance, both inputs at the common mode
xbalance middle middle balance_outp balance_outn vbn vdd_balance 0 bislice_cmlbuf_1
* R_L at this corner, with VSW across it
xrl vdd rl_low 0 rppd w=0.5u l=2.65u
vrl rl_low 0 {{supply - swing}}

.control
save all
save @n.xbias.xota_tail.nsg13_lv_nmos[vds] @n.xbias.xota_tail.nsg13_lv_nmos[vdss] @n.xbias.xota_tail.nsg13_lv_nmos[ids]
save @n.xbias.xref_diode.nsg13_lv_nmos[ids]
save @n.xbias.xota_in_ref.nsg13_lv_nmos[vds] @n.xbias.xota_in_ref.nsg13_lv_nmos[vdss]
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
let balance_current_pct = -i(vbalance) / i(vrl) * 100
let bias_supply_ua = -i(vbias) * 1e6
let lane_tails_ma = -i(vsupply) * 1e3 - i(vrl) * 1e3
print vbn vbnl vbn_drop_pct vbnl_drop_pct vbn_offset_mv vbnl_offset_mv
print tail_current_pct balance_current_pct r_load bias_supply_ua lane_tails_ma
let ota_tail_margin_mv = (@n.xbias.xota_tail.nsg13_lv_nmos[vds] - @n.xbias.xota_tail.nsg13_lv_nmos[vdss]) * 1000
let ota_mirror_ratio = @n.xbias.xota_tail.nsg13_lv_nmos[ids] / @n.xbias.xref_diode.nsg13_lv_nmos[ids]
let ota_output_margin_mv = (@n.xbias.xota_in_ref.nsg13_lv_nmos[vds] - @n.xbias.xota_in_ref.nsg13_lv_nmos[vdss]) * 1000
print ota_tail_margin_mv ota_mirror_ratio ota_output_margin_mv
.endc
.end
"""


def run(corner, circuit, folder):
    start = time.monotonic()
    figures = ngspice.run(deck(corner, circuit), Path(folder) / corner, [name for name, _ in FIGURES],
                          where=f"bias sizing at {corner}")
    return corner, figures, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--ota", choices=sorted(VARIANTS), default="drawn")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    circuit = variant(args.ota)
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda corner: run(corner, circuit, folder), corners))
    print(f"{'figure':<20} {'unit':<5}" + "".join(f"{corner:>10}" for corner, _, _ in results))
    for name, unit in FIGURES:
        print(f"{name:<20} {unit:<5}" + "".join(f"{figures[name]:>10.4g}" for _, figures, _ in results))
    print("seconds per run: " + " ".join(f"{corner} {seconds:.1f}" for corner, _, seconds in results))


if __name__ == "__main__":
    main()
