Block with the data lane
========================

Design
------

``bislice_block`` is the user's third use case on one lane: OpenROAD places
the data lane bislice_lane3 as a hard macro in a block of sg13g2 standard
cells, with a register stage of kit flip-flops that drives D[2:0] and a
register stage that captures Q[2:0], both on the block clock. The block
proves that the lane's tracks, supply straps and pins serve a real flow. Its
speed is not the lane's rate, which the lane benches measure (design note of
the data lane).

.. table:: Ports

   ======  =========  ====================================================
   Port    Direction  Use
   ======  =========  ====================================================
   clk     in         block clock, 500 MHz
   d[2:0]  in         data, registered into launch[2:0], which drives D
   q[2:0]  out        capture[2:0], which registers the lane's Q
   ======  =========  ====================================================

The RTL is ``flow/block/bislice_block.v``. Synthesis maps the six registers
to sg13g2_dfrbpq_1, and the lane stays a black box from its Liberty. The
design is an ORFS design on the ihp-sg13g2 platform in ``flow/block``, and
``make block`` runs it into ``build/block``.

Floor plan
----------

The die is 172.8 x 151.2 um and the core 134.4 x 113.4 um, 30 rows of
3.78 um from (19.2, 18.9) um. The platform's power ring needs a core of
about 100 um, so the block is mostly empty. The lane sits at (42.24, 56.7)
um in R0. Its x is a multiple of the width grid of 0.48 um, and its y is a
multiple of the 0.42 um track pitch on an even row boundary, so that its VSS
rail lies on a VSS rail of the rows.

.. table:: What the block changes from the platform

   ==================  =============================================================
   Item                Block
   ==================  =============================================================
   MAKE_TRACKS         Metal1 to Metal5 on 0.48 um in x from 0.24 um and 0.42 um in y
   PDN_TCL             platform grid, TopMetal2 stripes on 18.9 um, lane macro grid
   TAPCELL_TCL         rows cut 4.8 um beside the lane and one row above and below
   PRE_FLOORPLAN_TCL   the lane marked do-not-touch
   POST_CTS_TCL        the SDC read again once the tree is built, then repair
   Liberty             lane's tt and ss views as ADDITIONAL_TYP_LIBS and _SLOW_LIBS
   DONT_USE_CELLS      every bislice cell
   ==================  =============================================================

The platform's track file puts Metal2 on 0.42 um, which misses both the
technology LEF's pitch and the lane's pins. Our tracks run upright on the
width grid, offset by half a pitch, so a Metal2 track passes through the
centre of every pin stub. The lane's pins lie on the template's pin tracks
(0.24 um plus a multiple of 0.48 um from its left edge), and with the lane on
the width grid those are the block's tracks too.

The lane's rails alternate every 7.56 um while the rows' alternate every
3.78 um, so no row may abut it (design review, finding K2). The rows are cut
4.8 um beside the lane and one row above and below it. That clears the
lane's NWell, which reaches 0.24 um past its sides and 0.39 um above, and
its Metal5 edge straps, which reach 0.6 um past its lower and upper edges.
The routing channel at the pin edges stays free of cells.

The lane's Liberty gives Q = D for each bit, so the resizer would take the
lane for a buffer (finding K3). It is marked do-not-touch before the
floorplan, and every bislice cell is on the don't-use list, since the
library's Liberty also holds the buffers. global_connect skips a
do-not-touch instance, so the PDN script lifts the mark while it joins the
lane's supply pins.

Power grid
----------

The platform's grid never reaches the lane's Metal5 straps (finding K1). The
block's PDN script keeps the platform's ring, Metal1 rails and TopMetal1
stripes, and puts the TopMetal2 stripes on an 18.9 um pitch with VDD and VSS
half a pitch apart. The lane is 22.68 um high, so a whole stripe of each net
crosses it wherever it is placed, and the offset keeps every stripe clear of
its edges where it is now. A macro grid over the lane adds TopMetal1 stripes,
2.2 um wide on a 22.2 um pitch, which land on the lane's two inner Metal5
straps and on the two TopMetal2 stripes across it. pdngen trims each of them
to the span between its lowest and highest connection.
The probe in finding K1 needed ``pdngen -skip_trim``, since its macro grid fed
only the macro's pins. Here the stripes also land on the core grid, pdngen
keeps them, and the plain ``pdngen`` of the flow serves (the TopMetal1 shape
count is 18 with and without ``-skip_trim``).

The edge straps lie half outside the lane's outline, and only 0.6 um of each
is inside, too little for a TopVia1. pdngen warns of that (PDN-0110) and puts
no via there. The edge straps are fed through the lane's own rails and via
stacks.

Timing
------

The SDC, ``flow/block/bislice_block.sdc``, holds the block's specification:
a 2 ns clock with 0.1 ns setup and 0.05 ns hold uncertainty, sg13g2_buf_4 on
every input, 10 fF on every output, and port budgets of 0.1 to 0.8 ns in and
0 to 0.8 ns out, counted from the mean clock arrival at the registers
(``at_mean_arrival`` of signoff's SDC helpers). Cells and nets are derated by
5% early and late. The lane has no fast view until the step of the ff corner,
so at the fast corner it is timed on its typical view with the 10% derate
that signoff requires of such an instance. The SDC applies that derate when
the session's role is fast. signoff took it at all three corners.

The flow repairs at the slow and the fast corner (CORNERS = slow fast), with
the lane's typical view standing in at fast. It builds the clock tree with no
repair and then reads the SDC again in POST_CTS_TCL, so that the port budgets
follow the tree, as signoff's notes on closing advise.

Sign-off
--------

``signoff run signoff/bislice_block.toml`` signs the block off. The lane is
its [[macro]], with the LEF, the GDS, the tt and ss Liberty by role and the
Verilog model that the library ships. DRC and LVS take the lane as a black
box whose own GDS passed DRC and LVS in the library's run, so CI runs the
block's sign-off after the library's, on the same lane GDS. The bench,
``flow/block/bislice_block_tb.sv``, sends PRBS-7, PRBS-9 and PRBS-11 through
the three bits, one sequence each, so no bit equals, inverts or trails
another, and checks every word two cycles later.

The block's main figures are recorded in ``runs/signoff.csv``, and the
record check holds a later run within 2% of them. CI cannot record, so a
change that moves them is committed with a new record.

Own checks
----------

``make block-checks`` runs ``bislice/block_checks.py`` on the database and
logs that the flow has just written. OpenROAD's Python reads the database
(``bislice/block_dump.py``), and each check fails when its database, log or
report section is missing or cannot be read. The power grid is signoff's to
judge (review finding W4), so there is no own grid check.

.. table:: Own checks

   ===============  ==================================================================
   Check            Passes when
   ===============  ==================================================================
   track_step       the Metal2 track step equals the template's width grid
   pins_on_track    every macro signal pin centre lies on a Metal2 track and on the
                    template's pin track
   route_overflow   the global router's final congestion report has no overflow on
                    any layer nor in total
   pin_access       the router found an access point on every macro pin, and a routed
                    wire of the pin's net reaches each pin that the LEF lists
   ===============  ==================================================================

Faults
------

Both plan faults of the block are [[fault]] entries of its configuration,
planted by a patch in signoff's copy of the project.

.. table:: Faults

   ==================  ===============================================  ===============================
   Fault               Planted                                          Caught by
   ==================  ===============================================  ===============================
   pin_off_track       D[1] of the lane LEF moved 0.12 um to the        our pin check on the floorplan
                       right, the floorplan made again                  made with that LEF
   macro_grid_dropped  the macro grid left out of the PDN script,       signoff's grid check, which finds
                       the flow run again                               u_lane/VDD cut off
   ==================  ===============================================  ===============================

With the macro grid dropped, the flow's final report stops on the lane's
unconnected supply pins (PSM-0069) after it has written the database. The
fault's build asks only for that database, since the grid check reads
nothing else.

Results
-------

The figures come from the block's sign-off in a whole run of ``bash
.ci/run`` on a clean clone of commit bd10e3d, on eight cores. The record in
``runs/signoff.csv`` was written by ``signoff run signoff/bislice_block.toml
--record`` on the development tree of the same commit, which gave the same
figures. The flow's result did not depend on the number of cores: the final
DEF of a run on two cores equalled that of a run on eight.

.. table:: Block figures

   ==========================================  ==============================
   Figure                                      Value
   ==========================================  ==============================
   Die area                                    26127 um2 (172.8 x 151.2 um)
   Core area                                   15241 um2 (134.4 x 113.4 um)
   Standard cells placed (area)                21 (424.6 um2)
   Synthesised cells                           6 flip-flops and 1 tie cell
   Utilisation (cells and macro over core)     16%
   Signal wire length                          484 um, 76 vias
   Wire length on Metal2, Metal3, Metal4       136.1, 337.9, 10.1 um
   Global route overflow                       0 on every layer
   Macro pins reached                          6 of 6, 18 planar access points
   Router violations                           0
   Setup slack at slow, typ, fast              0.678, 0.835, 0.926 ns
   Hold slack at slow, typ, fast               0.149, 0.117, 0.094 ns
   Clock latency (slow) and skew               0.297 ns, 0.2 ps
   Power at typ, of which the lane             5.66 mW, 5.32 mW
   Static IR drop                              7.7 mV (0.64%)
   ==========================================  ==============================

The worst setup paths end at the q ports, whose budget leaves 0.8 ns of the
period outside, and the worst hold paths start at the d ports. The path
through the lane, launch[1] to capture[1], has 0.973 ns of setup slack for a
rising and 1.031 ns for a falling bit at the slow corner, with an ideal clock
and no wire parasitics. ``tests/test_block_timing.py`` works the same sum
from the Liberty tables stage by stage (the flip-flop's clock to Q, the lane's
D[1] to Q[1] and the capture flip-flop's set-up) and agrees with OpenSTA
within 1 fs.

The lane's power is its held supply current in its Liberty leakage, 4.4 mA
at 1.2 V, which signoff takes as given, so the power and IR drop are
estimates.

.. figure:: block_routed.png
   :width: 100%

   The routed block, as the flow's own image writer drew it in the run
   above (the same image, byte for byte, as the development tree's). The lane is the green box in the middle, with its four TopMetal1
   stripe pairs, the register stages sit in the cut rows to its left and
   right, and the TopMetal2 stripes cross it twice.

Limits
------

* The lane's edge Metal5 straps get no via from the macro grid, as above.
* The lane is timed at the fast corner on its typical view with a 10%
  derate, until the step of the ff corner brings its ff view.
* The block holds one lane. The clock lane and macro step moves it to
  bislice_edge4 with its capture stage on CLKO.
