import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from bislice import liberty

OUT = Path(__file__).resolve().parent / "lib"
SEQ_SLEWS, SEQ_LOADS = (0.01, 0.04, 0.16), (2.0, 10.0, 40.0)
BUF_SLEWS, BUF_LOADS = (0.01, 0.04, 0.16), (4.0, 16.0, 40.0)
CHECK_SLEWS = (0.01, 0.08)

# Figures at the table point, in ps, tt then ss
FIGURES = {
    "clk_rise": (24.1, 29.3), "clk_fall": (25.7, 31.2),
    "dq_rise": (30.2, 38.4), "dq_fall": (27.5, 35.1),
    "cq_rise": (36.5, 46.2), "cq_fall": (33.8, 42.9),
    "setup_rise": (18.5, 24.6), "setup_fall": (15.8, 21.3),
    "hold_rise": (-7.2, -9.4), "hold_fall": (2.3, 3.6),
    "div_rise": (41.3, 52.7), "div_fall": (39.6, 50.4),
}
CAPS = {"INP": (11.2, 10.6), "INN": (11.3, 10.7), "DP": (5.4, 5.1), "DN": (5.5, 5.2), "CKP": (6.1, 5.8),
        "CKN": (6.2, 5.9), "DCKP": (6.3, 6.0), "DCKN": (6.4, 6.1)}


def grid(centre_ps, slews, loads, point):
    """A table whose entry at point is centre_ps and whose neighbours differ by whole steps."""
    values = [[(centre_ps + 4 * (r - point[0]) + 9 * (c - point[1])) / 1000 for c in range(len(loads))]
              for r in range(len(slews))]
    return liberty.Table(slews, loads, values)


def arc(related, sense, timing_type, rise, fall, slews, loads, point):
    t = lambda ps: grid(ps, slews, loads, point)
    return liberty.Arc(related, sense, t(rise), t(rise * 0.8), t(fall), t(fall * 0.8), t(1.0), t(1.2), timing_type)


def cells(index):
    f = {name: value[index] for name, value in FIGURES.items()}
    c = {name: value[index] for name, value in CAPS.items()}
    buf = (BUF_SLEWS, BUF_LOADS, (1, 1))
    seq = (SEQ_SLEWS, SEQ_LOADS, (1, 1))
    clock = liberty.Cell("bislice_cmlclk_1", 61.6896, [
        liberty.Pin("VBN", "input"),
        liberty.Pin("INP", "input", capacitance=c["INP"]),
        liberty.Pin("INN", "input", capacitance=c["INN"]),
        liberty.Pin("OUTP", "output", function="INP", max_capacitance=40,
                    arcs=(arc("INP", "positive_unate", "combinational", f["clk_rise"], f["clk_fall"], *buf),)),
        liberty.Pin("OUTN", "output", function="!INP", max_capacitance=40,
                    arcs=(arc("INP", "negative_unate", "combinational", f["clk_fall"] + 1, f["clk_rise"] + 1, *buf),)),
    ], {"INP&!INN": 300000.0 - 50000 * index})
    check = lambda ps: grid(ps, CHECK_SLEWS, CHECK_SLEWS, (0, 0))
    latch = liberty.Cell("bislice_cmllatch_1", 94.3488, [
        liberty.Pin("VBNL", "input"),
        liberty.Pin("DP", "input", capacitance=c["DP"], constraints=(
            liberty.Constraint("CKP", "setup_falling", check(f["setup_rise"]), check(f["setup_fall"])),
            liberty.Constraint("CKP", "hold_falling", check(f["hold_rise"]), check(f["hold_fall"])))),
        liberty.Pin("DN", "input", capacitance=c["DN"]),
        liberty.Pin("CKP", "input", capacitance=c["CKP"], clock=True),
        liberty.Pin("CKN", "input", capacitance=c["CKN"]),
        liberty.Pin("QP", "output", function="IQ", max_capacitance=40, arcs=(
            arc("DP", "positive_unate", "combinational", f["dq_rise"], f["dq_fall"], *seq),
            arc("CKP", "non_unate", "rising_edge", f["cq_rise"], f["cq_fall"], *seq))),
        liberty.Pin("QN", "output", function="IQN", max_capacitance=40, arcs=(
            arc("DP", "negative_unate", "combinational", f["dq_fall"] + 1, f["dq_rise"] + 1, *seq),
            arc("CKP", "non_unate", "rising_edge", f["cq_fall"] + 1, f["cq_rise"] + 1, *seq))),
    ], {"!DP&DN&!CKP&CKN": 410000.0 - 60000 * index},
        liberty.Storage("latch", ("IQ", "IQN"), (("enable", "CKP"), ("data_in", "DP"))))
    divider = liberty.Cell("bislice_cmldiv2_1", 185.0688, [
        liberty.Pin("VBNL", "input"),
        liberty.Pin("CKP", "input", capacitance=c["DCKP"], clock=True),
        liberty.Pin("CKN", "input", capacitance=c["DCKN"]),
        liberty.Pin("QP", "output", function="IQ", max_capacitance=40,
                    arcs=(arc("CKP", "non_unate", "rising_edge", f["div_rise"], f["div_fall"], *seq),)),
        liberty.Pin("QN", "output", function="IQN", max_capacitance=40,
                    arcs=(arc("CKP", "non_unate", "rising_edge", f["div_fall"] + 1, f["div_rise"] + 1, *seq),)),
    ], {"!CKP&CKN": 820000.0 - 120000 * index},
        liberty.Storage("ff", ("IQ", "IQN"), (("clocked_on", "CKP"), ("next_state", "IQN"))))
    return [clock, latch, divider]


HEADER = ("/* Test case for the clock datasheets, in the form of the characterisation's\n"
          "   Liberty, written by make_libs.py beside the lib folder; not measured.\n"
          "   Each figure differs between tt and ss, and each\n"
          "   table's entry at the Verilog model's point differs from its neighbours. */")
for index, (corner, vdd, temp, name) in enumerate((("tt", 1.2, 25, "bislice_tt_1p20V_25C"),
                                               ("ss", 1.08, 125, "bislice_ss_1p08V_125C"))):
    text = liberty.render(name, vdd, temp, cells(index), "case", ["none"], corner)
    body = text[text.index("*/") + 2:].lstrip("\n")
    (OUT / f"{name}.lib").write_text(HEADER + "\n" + body)
