Characterisation and models
===========================

Every cell with logic is characterised by our own ngspice runs on the netlist
that ``signoff extract`` writes from its layout. The characteriser,
``python -m bislice.characterise CELL``, writes one Liberty file per corner
of the specification, ``build/lib/bislice_tt_1p20V_25C.lib`` and
``build/lib/bislice_ss_1p08V_125C.lib``. The model generator reads those files
and writes a Verilog model per cell, and the datasheet generator reads them
together with the last whole sign-off run. The cells with logic are the
buffer bislice_cmlbuf_1, the converters bislice_cmos2cml_1 and
bislice_cml2cmos_1, and the data lane bislice_lane3, whose three bit rows
each hold one converter in, three buffers and one converter out.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Outputs
   * - bislice_cmlbuf_1
     - INP, INN (CML pair)
     - OUTP = INP, OUTN = INN (CML)
   * - bislice_cmos2cml_1
     - A (CMOS)
     - OUTP = A, OUTN = !A (CML)
   * - bislice_cml2cmos_1
     - INP, INN (CML pair)
     - Y = INP (CMOS)
   * - bislice_lane3
     - D[2:0] (CMOS)
     - Q[i] = D[i] (CMOS)

Circuit
-------

A slice's extracted netlist runs with the extracted bias slice on VBN, as the
sign-off configuration's fixture puts it. The bias slice has a supply source
of its own, so the slice's supply current, and with it its leakage and
energy, is the slice's alone. The lane holds its own bias slice and takes no
fixture, so its Liberty carries the bias slice's current as well (finding C4). Every output carries the same load capacitor.
A CML pair such as INP and INN is driven together by straight ramps between
the input levels of the configuration, VDD and VDD - VDD / 3, and a CMOS input
such as A by a straight ramp between the rails, since the configuration gives
it no levels. One run holds a rising and a falling edge of the true inputs,
each followed by 2 ns of settling. In the lane the bits switch one at a time,
each edge with the other two inputs held and followed by 1.5 ns, since the
sign-off times each arc with its side inputs held and takes the slowest of
those states. The six edges of one run fit in 10.5 ns.

Thresholds are shares of each pin's own swing, since a CML pin never reaches
the rails. An input's 50% lies midway between its CML levels, or between the
rails for a CMOS input. An output's 20%, 50% and 80% lie between its settled
levels before and after the edge, so the delay runs from the input's middle to
the output's middle and the transition from 20% to 80% of the output's own
step. A CMOS output settles at the rails. The Liberty files state the same
percentages, and the sign-off's arcs check measures in the same way.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is measured
   * - delay and transition
     - on each output at each grid point, for both edges; a threshold crossed
       more than once, an output moving the wrong way, or an output still
       moving by more than 0.1% of its step in the last tenth of the window
       stops the run
   * - input capacitance
     - the charge that the input's source delivers beyond its standing current
       over the edge, divided by the input swing, at the lightest load and
       averaged over the input slews, rising and falling apart
   * - leakage
     - the static power of all sources in each of the two input states, before
       each edge; this is VDD times the cell's tail currents, since the
       leakage of the CMOS inverters is far smaller
   * - internal energy
     - what VDD delivers over the edge beyond its standing current, shared
       between the outputs that switch, less C VDD\ :sup:`2` / 2 of the
       output's load

The internal energy of a CML output is negative. A CML stage draws the same
current whatever its state, so the supply gives almost nothing beyond the
static current at an edge, and the energy that a power tool books for
charging the output net must be taken back in the cell's own figure. OpenSTA's
``report_power`` of three chained buffers toggling at 1 GHz then gives their
static power within 0.1% at tt and ss (``tests/test_liberty_power.py``). A
tool that clamps negative internal power to zero would overstate the power.
The same test holds the lane's ``report_power`` from its own Liberty to
that of its fifteen slices in three chains and the bias slice's own power.

The grid of the buffer and the converters has input slews of 0.01 to 0.16 ns
and loads of 2 to 40 fF. Where linear interpolation from its neighbours
misses a table entry by more than 10%, the characteriser adds a point on each
side of it, for at most two rounds.

The lane has a 2 x 2 grid and no extra points, which keeps its share of
the CI budget small, since each of its runs simulates sixteen slices. The
points are what a lane's ends see by the kit's Liberty. The input slews are 0.04 ns,
the rise transition of sg13g2_dfrbp_1 into about 5 fF at tt, and 0.16 ns, its
transition into 23 fF at ss. The loads are 5 fF, a flip-flop's D input of
1.5 fF with a short route, and 20 fF for a long route. Its settling of 1.5 ns
after each edge is about three times the specification's lane delay limit at
ss.

The runs go in parallel, one ngspice thread each, as many as the
machine's cores, and each run has its own folder under
``build/characterise``. A failed run, a failed measurement or a missing
netlist stops the characteriser with the cell, corner and grid point in the
message, and no Liberty file is written unless every corner finished.

Models
------

``python -m bislice.verilog`` writes ``build/verilog/CELL.v``. Each output
follows its Liberty function by a transport delay, a non-blocking assignment
with its own rise and fall delay, and a ``specify`` block repeats the same
delays for tools that annotate them. The delays are the tt table entries at
an input slew of 0.04 ns and a load of 15 fF, the index nearest one buffer's
input and 5 fF. The models pass the transport test of the second review in
Icarus and Verilator at 10 GHz with the tt delays and at 4 GHz with the ss
delays (``tests/test_verilog.py``), and so do models of the converters and
the lane written from synthetic tables. The lane's buses become vector
ports with a transport delay for each bit, and its specify block has one
path from D to Q with the least of the bits' delays, since Icarus gives the
bits of a vector path a single delay (finding L4). Icarus with -gspecify times a path
from its input's last edge, so for these slower cells its clock is slowed
until the half period exceeds the longest delay by 10 ps.

Results
-------

The figures below are entries of the Liberty files that ``bash .ci/run``
wrote on a fresh clone of commit 06e860c, the same as the committed ones in
``lib/``. The sign-off's arcs check in that run simulated one grid point for
each arc and edge on the same netlists. Its delays agreed with the tables
within 0.12 ps and its transitions within 0.3 ps, the capacitances within
0.2%, and the leakage to four digits.

.. list-table:: bislice_cmlbuf_1, OUTP, input slew 0.04 ns, load 15 fF
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - delay, rising
     - 24.0 ps
     - 27.6 ps
   * - delay, falling
     - 26.0 ps
     - 29.1 ps
   * - input capacitance of INP, INN
     - 11.3 fF, 11.7 fF
     - 10.8 fF, 11.3 fF
   * - static supply current (leakage over VDD)
     - 271.3 uA
     - 218.6 uA
   * - grid after refinement
     - 8 slews by 7 loads
     - 9 slews by 8 loads

Rising transitions are slower than falling ones, 50 ps against 33 ps at 15 fF
and tt, since a rising output charges through the load resistor while a
falling one is pulled down by the tail current.

Cross-checks
------------

The buffer's characterisation is checked twice outside the sign-off.

The hand calculations of ``tests/test_cmlbuf_hand_calc.py`` put the buffer
bench's figures against I_T R_L and 0.69 R_L C_L, with C_L the wiring of the
extracted netlist, the 5 fF and the next buffer's gate capacitance from the
kit's model. The swing came to 100.37% of VSW against 100.52% by hand at tt,
and 97.45% against 99.19% at ss. The delay lay at 1.49 times 0.69 R_L C_L at
tt and 1.60 times at ss, inside the test's band of 1.2 to 1.9, since C_L
leaves out the driving stage's own capacitance and the input edges are not
steps.

A second extraction by klayout-pex's 2.5D engine (``python -m bislice.kpex``)
gives a netlist with 12 to 30% less wiring capacitance than Magic's on the
buffer's signal nets. Its MOS lines carry ``pre_layout=0``, as Magic's do, so
that the kit's models add no wiring estimate of their own to the extracted
capacitors. The characteriser's measurement at 0.04 ns and 10 fF, tt, run on
it, lies within 10% of the Liberty entry
(``tests/test_second_extraction.py``). The figures below are those of its
run after the ``pre_layout=0`` change, on the buffer's layout of commit
3609e43:

.. list-table::
   :header-rows: 1

   * - OUTP
     - Liberty (Magic netlist)
     - klayout-pex netlist
   * - delay, rising
     - 18.90 ps
     - 18.50 ps
   * - delay, falling
     - 22.03 ps
     - 21.53 ps
   * - transition, rising
     - 47.97 ps
     - 47.15 ps
   * - transition, falling
     - 28.38 ps
     - 28.28 ps

The converters and the bit row were checked by a separate deck of our own,
with a pulse source, ``.meas`` statements and a step of at most 0.5 ps, on the
first extracted netlists of the converters and a bit row made of the extracted
slices. Every delay agreed with the characteriser's table within 0.43 ps and
every transition within 0.51 ps. The bit row has since left the library,
since the data lane holds the same junctions, and its line stays as the
record of that check.

.. list-table:: Delays by the characteriser and by the separate deck, in ps
   :header-rows: 1

   * - Arc, point
     - tt
     - ss
   * - bislice_cmos2cml_1, A to OUTP rising, 0.04 ns, 20 fF
     - 60.55, 60.57
     - 73.47, 73.58
   * - bislice_cmos2cml_1, A to OUTN falling, 0.04 ns, 20 fF
     - 74.40, 74.27
     - 104.36, 104.09
   * - bislice_cml2cmos_1, INP to Y rising, 0.04 ns, 20 fF
     - 108.37, 108.20
     - 159.56, 159.34
   * - bislice_cml2cmos_1, INP to Y falling, 0.04 ns, 20 fF
     - 138.91, 138.62
     - 184.15, 183.88
   * - bislice_bitrow, A to Y rising, 0.04 ns and 5 fF at tt, 0.16 ns and 20 fF at ss
     - 229.75, 229.46
     - 379.37, 378.94

Limits
------

Each arc is characterised with both inputs on one ramp, while in a chain of
buffers the rising input is slower than the falling one. OpenSTA on a chain
of five extracted buffers is therefore early at the fourth stage by up to 4%
at tt and 5% at ss, and its fall slews are a third short (review finding C3,
open). The ff corner is not characterised. The lane's tables are linear
between their two points on each axis, and a tool that reads them outside
0.04 to 0.16 ns or 5 to 20 fF extrapolates.
