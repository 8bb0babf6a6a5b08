Clock buffer, latch and divide-by-2
===================================

The sequential step adds three slices of the plan (architecture, sections
Slices and CML latch and divide-by-2). bislice_cmlclk_1 is two cores in
parallel, each the buffer with a common-mode resistor RCM between its two
loads and VDD, so that its outputs sit VDD / 7 low, at the clock levels of the
latch and the divider. bislice_cmllatch_1 is the thesis latch (fig. 3.12): a
track pair and a cross-coupled hold pair, each over one side of a clock pair,
over one tail on VBNL. bislice_cmldiv2_1 is two such latches in a ring with
crossed feedback (thesis fig. 4.8), sized for rate. The master tracks while
CKP is low and the slave while CKP is high, so QP and QN toggle on each rising
edge of CKP.

.. list-table:: The three slices
   :header-rows: 1

   * - Cell
     - Size
     - Pins on the left edge
     - Pins on the right edge
     - Bias
   * - bislice_cmlclk_1
     - 16.32 x 7.56 um
     - INP 5.88, INN 6.72
     - OUTP 5.88, OUTN 6.72
     - VBN
   * - bislice_cmllatch_1
     - 12.48 x 7.56 um
     - DP 1.68, DN 2.52, CKP 5.88, CKN 6.72
     - QP 5.88, QN 6.72
     - VBNL
   * - bislice_cmldiv2_1
     - 28.8 x 7.56 um
     - CKP 5.88, CKN 6.72
     - QP 5.88, QN 6.72
     - VBNL

Pin heights are in um from the VSS rail of an R0 row.

Template tracks
---------------

The clock inputs sit on the buffer's output tracks and the latch outputs on
its input tracks, so a row of cmlclk, divider and cmlbuf abuts without
routing, as the clock lane's divider row needs. The template refuses a CKP,
CKN, QP or QN track that differs from its partner. The latch also has its data
inputs on the left edge, so DP and DN take tracks of their own, two track
pitches apart from each other and from the clock tracks, since stubs one
track apart would leave 0.1 um of Metal2 between them. A latch therefore
abuts a cmlclk on its left and a cmlbuf on its right, and its data arrives by
routing. An abutment run of cmlclk, divider and cmlbuf, and of cmlbuf, latch,
latch and cmlbuf, with a flipped row above each, was DRC clean when the
layouts were drawn.

RCM
---

RCM is one rppd of R_L's length, 2.65 um, at 1.165 um wide, 7/3 of R_L's
width on the 5 nm grid. The shift I_T RCM is then 3/7 of VSW, which is VDD / 7,
at every corner, and the clock's high level is the bias slice's VCKH of 6/7 VDD
(review finding B6). ihp-gdsfactory 2.0.1 cannot draw an rppd 1.165 um wide
(its head port comes out an odd number of nanometres), so the generator places
the kit's own rppd PCell through klayout.db for RCM.

The clock buffer drives the clock pairs of both of the divider's latches, so
it has two such cores side by side, each with its own tail node, RCM and
common-mode node. The first core takes the input stubs and the second the
output stubs. The cores' inputs and OUTP are joined on Metal4 and OUTN on
Metal3 along its track. Each core runs at the buffer's current density into
half the load, so the levels are those of one core and the shift, swing and
high level rows are unchanged.

Sizing
------

The clock pair and tail are the buffer's, 6 um pairs and two 6 um tails at
L = 0.26 um, at the current density of the VBNL replica, so the latch's tail
node sits where the replica's does and the tail current follows it (the
latch bench gives 99.3% to 100.1% of the replica's at tt and ss).

The track and hold pairs were chosen in a schematic sweep at tt (10 GHz) and ss
(4 GHz, static levels), with the bias slice's schematic, an ideal shifted
clock of 15 ps ramps and a buffer as load. A hold pair narrower than the track
pair let the data overturn the held state. A 4 um track pair held 92.3% of VSW
in track at ss, and 5 um gave 95.4%, so the track pair is 5 um and the hold
pair 6 um, both in two fingers. With these sizes the schematic divider swung
88% at 4 GHz at ss. No size of the sweep reached the 10 GHz rows at tt and the
90% static rows at ss together: every size that swung 70% at 10 GHz at tt held
at most 88.5% of VSW in hold at ss. The output node's R_L C sets that limit,
and the plan's budget fixes R_L and the swing, so the 10 GHz rows stand in the
pending list.

The divider's latches have sizes of their own, since they drive only each
other and the output load. Clock pairs of 9 um give the tail more headroom in
the three-high stack at ss, track pairs of 3.8 um lighten the output nodes,
and hold pairs of 9 um regenerate faster. The track fingers are then shorter
than the hold fingers, so the divider puts its track node's Metal2 run above
its hold node's. The clock pair stops at three fingers of 3 um, since the
floor plan joins the clock sources to the tail run at the foot of the strip
and the kit's device generator stops at 10 um. The tails are the latch's.

Start state
-----------

A symmetric divider rests at its metastable point in a DC operating point
(review finding R9). The sign-off entry of the divider therefore has
``start = {QP = "vdd - vdd / 3", QN = "vdd"}``, which Liberty takes as state
0. The Verilog model starts with QP at 0, the characteriser sets the same
``.ic``, and the div2 bench runs one divider from each start state and one
with none. In the run of the sequential step the divider with no start state
first changed in the second to fifth input cycle, where both start states
changed in the first. The phase of the outputs on silicon is undefined, which
the datasheet's pin table says.

Characterisation
----------------

``python -m bislice.library`` writes the Liberty of every cell. The clock
buffer goes through the combinational characteriser on a 5 x 5 grid. The latch
and the divider go through ``bislice.sequential``. An arcs run takes the latch
through closing, a data edge while it holds, opening (clock to Q) and data
edges while it is open (D to Q), on a 3 x 3 grid of slew and load. Set-up and
hold of DP against the falling edge of CKP are learnt by bisection on a 2 x 2
grid of data and clock slews, with ten halvings of a fixed bracket (0.27 ps or
less at the end), all searches stepping together so that one ngspice run
serves each round. An offset works when the latch stores the right value, the
D to Q delay grows by at most 10% over its delay with the data far ahead of
the clock, and a held output moves by less than a quarter of its swing. Both
outputs are judged, each against its own delay at the top of the search,
since during a slow clock edge the outputs' common mode moves and delays only
the falling side (design review, finding Q1). A 10 ps data edge alone moves a
held output by about a tenth of its swing through the track pair's gate-drain
capacitance, so the glitch bound sits above that.
The sign-off's arcs check found the latch working at each set-up and hold
time and disturbed 30% short of it, at tt and ss.

Rate
----

The div2 bench clocks each divider as its pin table says, through its own
bislice_cmlclk_1, which a bislice_cmlbuf_1 drives from an ideal CML clock at
the data levels with ramps of 20 ps, with 5 fF on each of the buffer's
outputs. Each divider's swing is read at the rising edges of the clock at its
own pins. The latch bench still clocks the latch from an ideal CML clock at
the shifted levels with ramps of 20 ps.

``python -m bislice.div2_rate`` climbs the div2 bench's deck on the extracted
netlists from 1 GHz in steps of 1 GHz and stops at the first rung that does
not divide from both start states with 70% of VSW. In the make test run of
the divider's mend the divider passed 4 GHz at tt (75.7%, 44.2% at 5 GHz) and
3 GHz at ss (76.0%, 52.5% at 4 GHz), against the plan's stated 10 and 4 GHz.
At 4 GHz at ss it divides but swings 52.5% of VSW, and the rows div2_swing
and div2_complement_swing stand in the pending list. With a cmlclk clock the
divider therefore reaches 70% of VSW only up to 3 GHz at ss.

The clock buffer's two cores carry the clock pairs of both latches, about
33 fF on each clock pin, and its edges into them are slower than an ideal
clock's, so both latches conduct during each crossing. The div2 deck with the
ideal clock of 20 ps ramps at the shifted levels put in place of the clock
path gave 77.2% at 4 GHz at ss on the same extracted netlists. A third core
would load the driving cmlbuf by as much again as it adds drive.

Planted cases
-------------

The fault constraints_swapped writes the latch's hold tables under
setup_falling and its set-up tables under hold_falling, and signoff's arcs
check must find the latch disturbed at the few picoseconds of set-up that the
Liberty then states. The fault setup_timed_from_ramp_start times the set-up
runs from the start of the clock's falling ramp instead of its crossing of
the input threshold, which shortens set-up by half a clock ramp, 8.3 ps at
10 ps slews. It is a listed miss: at tt the set-up came out 18.9 ps against
27.1 ps, and signoff's arcs check found the latch working at 20.9 ps, since its
test of working is looser than our 10% push-out. Both faults characterise the
latch at tt alone and splice it into a copy of the clean Liberty.
