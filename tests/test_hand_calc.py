import pytest

from bislice import ngspice, schematic
from bislice.circuits import CMLBUF_1

# VSW across one load-sized rppd gives VSW / R_L; an ideal current-controlled
# copy of it feeds a diode-connected tail replica, which sets VBN.
DECK = """* bislice_cmlbuf_1 swing against I_T R_L, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
{subcircuit}
.param vdd=1.2 vsw={{vdd/3}}
Vdd VDD 0 {{vdd}}
Vbuffer VDDB 0 {{vdd}}
Vss VSS 0 0
Vsw RTOP 0 {{vsw}}
Xsense RTOP RBOTTOM VDD rppd w=0.5u l=2.65u
Vsense RBOTTOM 0 0
Fcopy VDD VBN Vsense 1
Xreplica VBN VBN VSS VSS sg13_lv_nmos w={tail_w}u l={tail_l}u ng={tail_ng}
Vinp INP 0 {{vdd}}
Vinn INN 0 {{vdd - vsw}}
Xdut INP INN OUTP OUTN VBN VDDB VSS bislice_cmlbuf_1
.control
op
let vsw = v(rtop)
let r_load = v(rtop) / i(vsense)
let i_tail = -i(vbuffer)
let swing = v(outp) - v(outn)
echo "vsw = $&vsw"
echo "r_load = $&r_load"
echo "i_tail = $&i_tail"
echo "swing = $&swing"
.endc
.end
"""


def test_swing_is_i_tail_times_r_load(tmp_path):
    tail = CMLBUF_1.device("tail_a")
    deck = DECK.format(subcircuit=schematic.subcircuit(CMLBUF_1, "spice"),
                       tail_w=2 * tail.width, tail_l=tail.length, tail_ng=2 * tail.fingers)
    figures = ngspice.run(deck, tmp_path, ["vsw", "r_load", "i_tail", "swing"], "cmlbuf hand calculation")
    vsw = figures["vsw"]
    hand = figures["i_tail"] * figures["r_load"]

    assert vsw == pytest.approx(0.4)
    assert 1.2e3 < figures["r_load"] < 1.8e3
    assert abs(hand - vsw) <= 0.05 * vsw, figures
    assert abs(figures["swing"] - hand) <= 0.05 * vsw, figures


def test_parse_refuses_bad_output():
    good = "vsw = 4.0e-01\nswing = 3.9e-01\n"
    assert ngspice.parse(good, ["vsw", "swing"], "probe") == {"vsw": 0.4, "swing": 0.39}
    with pytest.raises(ngspice.SimulationError, match="no value for swing"):
        ngspice.parse("vsw = 0.4\n", ["vsw", "swing"], "probe")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.parse("vsw = 0.4V\nswing = 0.39\n", ["vsw", "swing"], "probe")
    with pytest.raises(ngspice.SimulationError, match="vsw is not a number"):
        ngspice.parse("vsw = nan\nswing = 0.39\n", ["vsw", "swing"], "probe")
    with pytest.raises(ngspice.SimulationError, match="vsw is not finite"):
        ngspice.parse("vsw = 1e999\nswing = 0.39\n", ["vsw", "swing"], "probe")
    # a measure line keeps its trigger and target times after the value
    measured = "swing = 3.9e-01 targ= 1.2e-09 trig= 1.0e-09\nvsw = 0.4\n"
    assert ngspice.parse(measured, ["vsw", "swing"], "probe")["swing"] == 0.39
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.parse("vsw = 0.4\nvsw = 0.4\nswing = 0.39\n", ["vsw", "swing"], "probe")
    with pytest.raises(ngspice.SimulationError, match="reported"):
        ngspice.parse("Error: unknown subckt: xdut\nvsw = 0.4\nswing = 0.39\n", ["vsw", "swing"], "probe")


def test_a_broken_deck_fails(tmp_path):
    deck = "* broken\nXdut a b nokit_device\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, ["swing"], "broken deck")


def test_run_folder_asks_for_one_thread(tmp_path):
    deck = "one thread\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path, ["level"], "thread probe") == {"level": 1.0}
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[-1] == ngspice.ONE_THREAD
    assert any(line.startswith("osdi") for line in lines)
