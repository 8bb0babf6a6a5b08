Characterisation and models
===========================

Every cell with logic is characterised by our own ngspice runs on the netlist
that ``signoff extract`` writes from its layout. The characteriser,
``python -m bislice.characterise CELL``, writes one Liberty file per corner
of the specification, ``build/lib/bislice_tt_1p20V_25C.lib`` and
``build/lib/bislice_ss_1p08V_125C.lib``. The model generator reads those files
and writes a Verilog model per cell, and the datasheet generator reads them
together with the last whole sign-off run. Today the buffer bislice_cmlbuf_1
is the only cell with logic.

Circuit
-------

The cell's extracted netlist runs with the extracted bias slice on VBN, as the
sign-off configuration's fixture puts it. The bias slice has a supply source
of its own, so the buffer's supply current, and with it its leakage and
energy, is the buffer's alone. Both outputs carry the same load capacitor, and
INP and INN are driven together by straight ramps between the input levels of
the configuration, VDD and VDD - VDD / 3. One run holds a rising and a falling
edge, each followed by 2 ns of settling.

Thresholds are shares of each pin's own swing, since a CML pin never reaches
the rails. An input's 50% lies midway between its CML levels. An output's 20%,
50% and 80% lie between its settled levels before and after the edge, so the
delay runs from the input's middle to the output's middle and the transition
from 20% to 80% of the output's own step. The Liberty files state the same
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
       each edge; for a CML cell this is VDD times the tail current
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

The grid has input slews of 0.01 to 0.16 ns and loads of 2 to 40 fF. Where
linear interpolation from its neighbours misses a table entry by more than
10%, the characteriser adds a point on each side of it, for at most two
rounds. The runs go in parallel, one ngspice thread each, as many as the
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
delays (``tests/test_verilog.py``).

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

The characterisation is checked twice outside the sign-off.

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
buffer's signal nets. The characteriser's measurement at 0.04 ns and 10 fF, tt,
run on it, lies within 10% of the Liberty entry
(``tests/test_second_extraction.py``):

.. list-table::
   :header-rows: 1

   * - OUTP
     - Liberty (Magic netlist)
     - klayout-pex netlist
   * - delay, rising
     - 18.90 ps
     - 20.14 ps
   * - delay, falling
     - 22.03 ps
     - 23.20 ps
   * - transition, rising
     - 47.97 ps
     - 48.54 ps
   * - transition, falling
     - 28.38 ps
     - 28.28 ps

Limits
------

Each arc is characterised with both inputs on one ramp, while in a chain of
buffers the rising input is slower than the falling one. OpenSTA on a chain
of five extracted buffers is therefore early at the fourth stage by up to 4%
at tt and 5% at ss, and its fall slews are a third short (review finding C3,
open). The bias slice's own current is in no Liberty yet (finding C4). The ff
corner is not characterised.
