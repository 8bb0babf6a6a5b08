Design review
=============

The plan of bislice was examined once before any design work, in the design
review of the architecture. Its nine findings, R1 to R9, were all accepted,
the plan was changed for each, and no requirement was eased. This page keeps
one row for each finding, with the case that fails, the change to the design
and the test or run that must show the change works.

A finding is closed once its test exists and passes in CI. The tests of R7
and of the tail-current half of R5 exist and pass. The last column names the
rows of ``signoff/pending`` that stand for the others until they do, either
as sign-off items (``bislice:CHECK:ITEM``) or as the project's own items
(``plan:KIND:NAME``).

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 22 17

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Pending
   * - R1
     - The platform's PDN script has no macro grid, so no via reaches the
       macro's Metal5 straps and check_power_grid reports its VDD and VSS
       unconnected. ORFS skips that check, so the block still passes with an
       unpowered macro.
     - high
     - The block carries its own PDN_TCL, whose TopMetal1 macro grid is tied
       to the Metal5 straps, and the block checks run check_power_grid on VDD
       and VSS.
     - The power-grid check on the block, which must also fail when the
       macro grid is dropped from PDN_TCL.
     - ``plan:check:power_grid``, ``plan:fault:macro_grid_dropped``
   * - R2
     - The platform's track file steps Metal2 by 0.42 um while the pins sit
       0.48 um apart, so no pin centre of a test floorplan fell on a track
       and a moved pin could not be told from a clean one.
     - high
     - The block carries its own MAKE_TRACKS (0.48 um in x on Metal2 and
       Metal4, 0.42 um in y on Metal1, Metal3 and Metal5, offsets from the
       template), and the macro is placed on that grid.
     - The Metal2 track step is read from the floorplan and compared with
       the template's width grid. The pin-on-track check passes on the clean
       block and fails on the copy with a moved LEF pin.
     - ``plan:check:metal2_track_step``, ``plan:check:pin_on_track``,
       ``plan:fault:pin_off_track``
   * - R3
     - The first estimate for two cores came to 64 minutes, and simulating
       the macro for logic, arcs and benches at two corners alone would take
       90 to 120 CPU minutes.
     - high
     - Assemblies get short vectors with all lanes switching together, a
       short step and a 2 x 2 Liberty grid. The ff corner is characterised
       outside CI, and the two-core total is held at 50 minutes from
       measured step times.
     - .ci/run prints the wall time of every step, and a whole run pinned to
       two cores is timed at each review as a benchmark.
     - ``plan:run:two_core_time``
   * - R4
     - At ss, with a clock shift of only VDD / 8 and the latch biased from
       the buffer replica, the latch tail sat 0.14 V low, the current fell 7
       to 14% short and the swing to 194 to 246 mV. A divider stopped
       dividing at 5 GHz.
     - high
     - A replica of the three-high stack drives VBNL for the latch and the
       divider. RCM is sized for a clock shift of at least 0.15 V at ss, and
       the latch and divider carry their own swing and rate rows.
     - Operating points of the extracted latch in track and in hold (tail
       VDS, current against the replica, swing), and the divider at its rated
       input frequency.
     - ``bislice:spec:latch_track_current``,
       ``bislice:spec:latch_hold_current``,
       ``bislice:spec:latch_track_tail_vds``,
       ``bislice:spec:latch_hold_tail_vds``,
       ``bislice:spec:latch_track_swing``,
       ``bislice:spec:latch_hold_swing``, ``bislice:spec:div2_rate``,
       ``bislice:spec:cmlclk_shift``
   * - R5
     - The replica makes I_T R_L equal to VSW, so the tail current follows
       R_L (1.48, 1.64 and 1.35 kOhm) and left a fixed band of 10% at ss and
       ff. The clock shift I_T RCM shrank with it to 0.135 V at ss.
     - medium
     - The budget gives the tail current as VSW / R_L at each corner (270,
       220 and 325 uA with VSW = VDD / 3), the specification bounds it as a
       share of that, and RCM is sized at ss.
     - The tail current of an extracted buffer on the extracted bias slice,
       and the clock shift of the clock buffer, at tt and ss.
     - ``bislice:spec:cmlclk_shift``; the tail current row
       ``bias_tail_current`` passes at tt and ss on the extracted bias
       slice and buffer
   * - R6
     - At VSW = VDD / 4 a gain of 1.5 at ss needed a 16 um pair and 58 ps,
       while a pair fast enough for 25 ps had a gain of 1.09 and let the
       swing fall to 210 mV along a chain.
     - medium
     - VSW is raised to VDD / 3, and the pair is sized at ss so that the
       fourth buffer of a chain keeps 95% of VSW. A 6 um pair gave 351 of
       360 mV, with 25 ps at tt and 28 ps at ss on the schematic.
     - The buffer bench on the extracted netlist at tt and ss, which prints
       the gain at balance, the swing at the fourth stage and the delay into
       one buffer and 5 fF.
     - ``bislice:spec:cmlbuf_gain``, ``bislice:spec:cmlbuf_stage4_swing``,
       ``bislice:spec:cmlbuf_delay``
   * - R7
     - Generators and the characteriser wrote into the committed views, so CI
       replaced a stale LEF before signoff could compare it, and the stale
       file stayed in the repository.
     - medium
     - Every build step writes under build/, ``make views`` copies the
       results into the committed tree, and each committed view is paired
       with its built one in a ``[[rebuilt]]`` entry.
     - A deliberate-bug patch that moves a pin in a generator alone must fail
       the rebuilt check.
     - none; the fault ``pin_moved_in_generator`` of
       ``signoff/bislice.toml`` is caught by rebuilt
   * - R8
     - A cut in lane 2's VBN strap splits the net, so ``signoff extract``
       refuses the macro and writes no netlist, and an own check that reads
       one would crash instead of catching the fault. The fault itself is
       real, since at ss VBN drifts to about 0.28 V and the tail carries
       about 4 uA.
     - medium
     - The lane bench runs in sign-off and prints figures for each lane. The
       fault entry names lane 2's rows, and an own command runs
       ``signoff sim`` in the fault copy and requires every other lane's rows
       to pass.
     - The cut is planted, lane 2's swing must drop near zero, and the other
       lanes must stay within their rows.
     - ``plan:fault:strap_cut_lane2``, ``plan:check:other_lanes_pass``,
       ``bislice:spec:lane2_swing_tt``, ``bislice:spec:lane2_swing_ss``,
       ``bislice:spec:lane2_delay``
   * - R9
     - Without an initial condition the symmetric divider starts at its
       metastable point. It took about 6 ns to start dividing at tt and never
       left that point at ss, so logic, arcs and the rate bench would judge
       edges before the output moved.
     - medium
     - The sign-off configuration gives the divider and every assembly that
       holds it a ``start`` state, the Verilog model starts in the same
       state, and our own benches set the same ``.ic``.
     - The divider bench from its operating point, once without and once
       with the start state. With it the output must toggle on the first
       clock edge at tt and ss.
     - ``bislice:spec:div2_start``

Second review of the plan
-------------------------

A second review read the plan and the specification and filed four cases
without simulating them. Each was settled with the shortest run that shows
it, in ``sim/review2`` (``python3 sim/review2/run.py``, ngspice 45 with the
kit's models at tt, Icarus Verilog 13 and Verilator 5.046). The figures
below come from that run. All four cases hold against the plan, the second
only in part. None of the parts they concern is built yet, so each rule
below is what that part must carry when it is built, and its test stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 14 15

   * - Case
     - Failing case
     - Verdict
     - Rule for the part
     - Test
     - Pending
   * - S1
     - CLK drives two cmos2cml inputs and a riser to the divider row, each
       data pin one input. With sg13g2_buf_1 or sg13g2_dfrbp_1 as the
       driver, CLK arrives 10.7 to 13.1 ps after the data at the macro pin
       and 16.6 to 20.6 ps after it at the converter's first inverter. The
       driver behaves like about 4 kOhm, twice the case's estimate. A bench
       that drives the pins from ideal sources sees none of this.
     - holds
     - Every data pin of the macro carries a dummy converter input and the
       same riser wire as CLK, so that the thirteen pin capacitances in the
       macro Liberty agree within 0.2 fF. The spread bench drives all
       thirteen pins through identical sg13g2_buf_1 cells and measures from
       their inputs.
     - The spread rows on that bench, and the same bench with the dummy
       loads removed, which must fail.
     - ``plan:check:pin_load_match``, ``bislice:spec:lane_rise_spread``,
       ``bislice:spec:lane_fall_spread``
   * - S2
     - Of a 150 ps path clocked at 10 GHz, ``assign #150`` and ``buf #150``
       pass no edge in Icarus or Verilator. A specify path passes every edge
       in Icarus with ``-gspecify``, which applies no pulse rejection, and
       Verilator drops the specify delay altogether. At 2 GHz every form
       passes, so a slow test hides the fault.
     - holds in part
     - The model generator writes each Liberty arc as a transport delay,
       a non-blocking assignment with an intra-assignment delay for each
       edge, and puts no delay on assigns or primitives.
     - Cell, lane and macro models run at 10 GHz (tt) and 4 GHz (ss) in
       Icarus and Verilator, with one output edge for each input edge, each
       late by its Liberty delay within 1 ps.
     - ``plan:check:model_transport``
   * - S3
     - A macro model with lanes 1 and 2 exchanged gives 0 mismatches when all
       lanes toggle together, so such a macro passes LVS and logic. Four
       vectors that give each of the thirteen inputs its own code, none all
       0 or all 1, catch it on 5 of 5 vectors, and every pair of rows that
       can be neighbours switches in opposite directions in one of them.
     - holds
     - The lane and macro ``vectors`` give each input its own code. Logic and
       the spread bench use the same vectors, which doubles the transitions
       of the assemblies in the CI budget.
     - A planted exchange of lanes 1 and 2, in both the circuit description
       and the tiler, must fail the logic check.
     - ``plan:fault:lane_exchange``
   * - S4
     - The divider has no reset, and the ``start`` state, the benches' ``.ic``
       and the Verilog initial value all pick the same phase. A check tied
       to that phase fails 6 of 6 edges when the divider starts in the
       other one.
     - holds
     - The pin table and datasheet state that the phase of CLKO2 against CLK
       is undefined after power-up. The Verilog model takes its start value
       from a parameter. Every check of CLKO2 is phase-agnostic.
     - The divider and clock-lane checks run from both start states.
     - ``plan:check:clko2_both_phases``, ``bislice:spec:div2_start``

Review of the template and slice frame
--------------------------------------

The first slice changed the template in ways the plan did not spell out, so
a reader with no part in the template, the frame, the buffer generator and
the LEF writer went through them against the plan and issue 2.
The review built the buffer, tiled it into arrays (two buffers side by side,
a lane of three rows R0, MX, R0, two lanes with the second flipped, and
frames of one and three width grids beside buffers), and ran the kit's
KLayout DRC deck, the kit's LVS deck and two small OpenROAD designs on them.
Every array of the version under review was DRC clean. The findings below were
taken up, and after the fixes the same four arrays were built again from the
new buffer and were clean in the kit's DRC deck with all rules but density.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - T1
     - The slices drew full-width rails on every metal from Metal1 to
       Metal5. In the two-lane array no metal below TopMetal1 was free at
       any row edge, so CLK could not reach the divider row, the bias
       slice's Metal2 riser could not cross its rows, and the tiler had no
       Metal2 feed.
     - high
     - Back to the plan. The rail is on Metal1 only, and Metal1 to Metal5
       via stacks sit at 0.24 + k x 0.96 um from each slice's left edge
       with pads of 0.26 x 0.56 um on Metal2 to Metal5. Any two stacks of
       neighbouring slices or flipped rows coincide or lie at least 0.48 um
       apart, which these pads meet with 0.22 um of spacing.
     - fixed; the unit test of stack positions across an odd and an even
       slice, and signoff's DRC
   * - T2
     - TopVia1 on the 0.44 um Metal5 rail broke TV1.c six times, and
       ``rail_layer`` was never read.
     - medium
     - No Metal5 rail. The tiler's Metal5 straps (``power_straps``, 1.2 um,
       centred on the rails) take TopVia1. The frame draws the rail on
       ``rail_layer``.
     - fixed
   * - T3
     - The LEF obstructed only drawn shapes, so a router put a foreign net
       on Metal3 through the buffer beside the VBNL track with no DRC error.
     - medium
     - The LEF obstructs the whole slice on Metal1 to Metal4, pins aside.
     - fixed
   * - T4
     - VBN was drawn only in slices with a VBN port and VBNL never, so the
       divider row would cut VBN and have no VBNL track.
     - medium
     - Both bias tracks run through every slice, and only a slice that uses
       one labels it as a pin.
     - fixed
   * - T5
     - The frame draws one row, and the template has no tracks for A, Y,
       the latch pins or the Metal3 feeds across the lane head, so the
       lane-height bias and tap slices cannot be built on it.
     - medium
     - The frame draws one row or a lane of rows, alternating R0 and MX, and
       the template's ``head_feed`` key gives the Metal3 track of the head
       feeds, which the bias slice keeps clear. The tracks for A, Y and the
       latch pins come with the converters (issue 5) and the latch.
     - rows and the head feed fixed with the bias slice; the pin tracks open,
       ``plan:frame:pin_tracks``
   * - T6
     - A pin stub from 0 to 0.48 um has its centre at 0.24 um, half a pitch
       off the Metal2 tracks of ``pin_tracks`` (offset 0).
     - low
     - ``pin_tracks.offset`` is 0.24 um, so the tracks run through the pin
       centres.
     - fixed
   * - T7
     - A lone pin stub of the template, 0.48 x 0.29 um, is under the
       minimum Metal2 area of 0.144 um2.
     - low
     - ``signal_tracks.width`` of 0.32 um gives 0.154 um2.
     - fixed
   * - T8
     - The NWell top was stored as an absolute 7.95 um, and nothing states
       how far NWell, pSD and the rails reach past a macro's LEF size.
     - low
     - ``nwell_edges`` holds the bottom edge and the overhang past the top
       edge. The macro halo comes with the tiler.
     - fixed, the halo open with ``plan:cell:bislice_edge4``
   * - T9
     - INN and OUTN ran 0.475 um from the Metal2 and Metal3 VDD rails, which
       loaded the N side with about 0.2 fF more than the P side.
     - low
     - With the rails on Metal1 only, the upper metals near the N track are
       the stack pads alone. The remaining imbalance was not measured.
     - fixed with T1
   * - T10
     - The template said the stacks stay on a 0.96 um grid, but after a
       1.44 um slice they fall 0.48 um off it.
     - low
     - The comment now says what holds: stacks coincide or lie at least one
       width grid apart.
     - fixed
   * - T11
     - The kit's KLayout LVS dropped the X cards of the rppd loads, so the
       buffer failed there while signoff's Magic and Netgen LVS passed.
     - medium
     - The CDL writes rppd as R cards with the substrate node. Both the
       kit's LVS deck (run_lvs.py in deep mode, "Netlists match") and
       signoff's LVS pass on the built buffer.
     - fixed

Review of the bias slice
------------------------

The bias slice added a lane-height frame, the template's head feed track, and
the replica circuit with the clock level VCKH = 6/7 VDD that the latch
replica assumes, so the change went through the same review as the plan. A
reviewer with no part in it read the plan, issue 3 and the change up to the
slice's first commit, and ran its own decks and layout scripts on schematic
netlists, the built GDS and the kit's DRC deck. The six findings are below,
with what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - B1
     - The OTA tails work in triode at every corner (tail node 0.149 V at
       tt and 0.107 V at ss against saturation voltages of 0.26 and 0.32 V),
       so they carry 3.1 times the reference current at tt and 2.2 times at
       ss rather than four times, and the loop's DC gain is about 30 dB.
     - medium
     - Taken in part. The design note now states the ratio and the gain.
       The proposed sizes, wider inputs and a tail with a quarter of the
       saturation voltage, still left the tail in triode at ss and moved
       the replica drop there from 99.4% to 97.2% of VSW
       (``sim/bias/run_sizing.py --ota saturated``), so the drawn sizes
       stay. The regulation rows pass at tt and ss.
     - kept; ``run_sizing.py`` prints the tail's margin and current ratio
       at each corner
   * - B2
     - A data lane comes to 4.48 mA at tt with its inputs held (fifteen
       tails and the bias slice, schematic), and the reviewer's estimate of
       toggling CMOS ends at 4 Gb/s adds 0.68 mA, over the 5.0 mA limit of
       data_lane_supply_current. The VBNL loop, unused in data lanes, costs
       about 0.18 mA of it.
     - medium
     - None yet. The specification's row is written with the inputs held,
       where the schematic gives 4.48 mA. Leaving the VBNL loop out of the
       data lanes' bias slices, or replicas at a quarter of I_T, are the
       ways out if the lane bench misses.
     - open, ``bislice:spec:data_lane_supply_current``
   * - B3
     - ngspice 45 ignores OMP_NUM_THREADS and ran two threads in the
       project's runner, 7.43 s of CPU time in 3.87 s of wall time.
     - medium
     - ``bislice/ngspice.py`` ends the run folder's .spiceinit with
       ``set num_threads=1``.
     - fixed; ``test_run_folder_asks_for_one_thread``
   * - B4
     - The LEF obstructs all of Metal3 over the slice, the head feed track
       included, so a LEF-level check of the lane would see the feed as a
       violation.
     - low
     - None. The tiler draws the feeds into the lane's GDS and writes the
       lane's own LEF from it, so no router sees the slice's LEF there, and
       a router that places the slice alone is kept off its wiring.
     - not taken
   * - B5
     - The replica copies the switched state. A buffer at balance carries
       96.3% of I_T at tt and 94.9% at ss.
     - low
     - The design note states the balance current
       (``sim/bias/run_sizing.py``). The gain and delay rows of the buffer
       bench (issue 4) run on this bias and include it.
     - stated
   * - B6
     - VCKH stands for a clock shift of VDD / 7, which the clock buffer does
       not exist to match yet. A stand-in latch at ss lost 6% of its current
       with a real shift of 0.20 V and 24% with 0.30 V.
     - low
     - The clock buffer must take RCM = 3/7 R_L from the same rppd units,
       and its bench compares its high level with VCKH.
     - open, ``plan:check:cmlclk_high_level``

The reviewer also found sound, in its own runs: start-up from ramps of
100 ps, 10 ns and 10 us and from ramps held at 0.4, 0.6 and 0.8 V; phase
margins of 85 to 89 degrees on VBN with one buffer, a lane and a clock-lane
load; and DRC of three lanes with head feeds and Metal5 straps drawn in.

Review of the characterisation
------------------------------

The characterisation fixed conventions that the plan leaves open: thresholds
taken against each pin's own CML swing, a negative internal energy, the bias
slice on a supply of its own in the characterisation circuit, and the table
point of the Verilog models. A reviewer with no part in the work read the
plan, issue 4 and the change (the characteriser, the Liberty writer and its
files, the buffer's sign-off entries and bench, and the model generator), and
ran its own ngspice decks on the extracted netlists and OpenSTA on the Liberty
files. Its five findings are below. It also checked the grid: between grid
points, bilinear interpolation of the tables agreed with fresh runs within
0.15 ps in delay and 1.6 ps in transition, at 0.07 ns and 12.5 fF and at
0.05 ns and 17.5 fF, tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - C1
     - The gain row misses at ss, 1.447 V/V against 1.5, while the delay row
       holds with 32.6 ps against 35. Resized copies of the extracted netlist
       at ss gave 1.512 and 34.98 ps with a 7 um pair, 1.570 and 37.31 ps with
       8 um, and 1.531 and 33.35 ps with a 9 um pair and an rppd of l = 2.1 um,
       which raises I_T by 23%. A longer pair lowers the gain (1.399 at
       L = 0.15 um), and the two-finger pair already shares its drain.
     - high
     - None yet. No pair width meets both rows with margin at the plan's
       current, so the choice lies between more current per stage and the
       specification's gain limit, which protects the fourth-stage swing
       (96.7% at ss, limit 95%).
     - open, ``bislice:spec:cmlbuf_gain``
   * - C2
     - OpenSTA's ``report_power`` stopped with "unsupported table axes" on the
       Liberty, whose power template named ``input_net_transition``.
       ``read_liberty`` printed nothing, so a check that only loads the file
       passed.
     - high
     - The power template names ``input_transition_time``. A test runs
       ``report_power`` on three chained buffers at tt and ss and requires
       the total within 1% of their static power, and a copy with the old
       axis must fail.
     - fixed, ``tests/test_liberty_power.py``
   * - C3
     - Each arc is characterised with INP and INN on one ramp, while in a
       chain the rising input is slower than the falling one. OpenSTA on a
       chain of five extracted buffers was early at the fourth stage by 1.6 to
       3.9 ps at tt and 4.7 to 6.1 ps at ss, and its fall slews were 31 to 38%
       short.
     - medium
     - None yet. The characterisation should drive each cell through a
       buffer, or state differential arcs as the bench measures them.
     - open, ``plan:check:chain_timing``
   * - C4
     - The bias slice draws 412 uA at tt and 311 uA at ss, about one and a half
       buffers, and appears in no Liberty, so a lane's power report would
       miss about 0.5 mW. The buffer's own leakage is right, 1.2 V times
       271.3 uA at tt.
     - medium
     - The data lane holds its own bias slice, so the lane's Liberty
       carries the slice's current in every leakage state. Its leakage
       exceeds the sum of its fifteen slices' by 0.97 to 1.08 times the
       bias slice's own power from a DC operating point of its extracted
       netlist.
     - fixed, ``tests/test_liberty_power.py``
   * - C5
     - The Verilog delay was the table entry at 0.03 ns and 10 fF, 18.9 ps at
       tt, while a buffer in a chain drives one buffer's input of 11 fF and
       5 fF with 33 to 50 ps edges and takes about 28 ps.
     - low
     - The models take the entry at 0.04 ns and 15 fF, 24.0 ps rising and
       26.0 ps falling on OUTP at tt. The remaining gap to the chain is C3.
     - fixed

Review of the converters, tap, fill and bit row
-----------------------------------------------

The converters, the tap and fill slices and the bit row brought the template
its A and Y tracks, the assemblies' instance lines in the circuit
descriptions, and our second extraction's cross-check. A reviewer with no part
in the work read the plan, issue 5 and the change from the characterisation's
last commit, and ran its own ngspice decks on the extracted netlists, the kit's
DRC deck on scratch rows and connectivity probes, and ``signoff extract`` in
scratch copies of the tree. Its eleven findings are below. It also found the
planted converter fault to be the plan's (the copy's layout matched its
schematic with INP on the mirror side, and logic failed for the converter and
the bit row at tt and ss), the bit row's LVS to catch a VBN track cut at one
junction, and the bit row's Liberty to agree with its lane deck within 1.0 to
1.8% at a flip-flop's slews.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - D1
     - The tap slice's Metal4 strap that joins its VSS rails ran to
       x = 1.80 um, past its 1.44 um boundary, onto the first rail via stack
       of the slice on its right, which is a VDD stack at y = 7.56 um. With a
       tap in front of the bit row, ``signoff extract`` reported VDD and VSS
       shorted. The kit's DRC passed on the same row.
     - high
     - The tap is four width grids, 1.92 um. A test requires every shape on
       active, poly, cuts and metals of every slice to stay within its side
       edges, and fails on the 1.44 um tap and on a planted strap.
     - fixed, ``tests/test_tap_fill.py``
   * - D2
     - The true path of bislice_cmos2cml_1 lags the complement by 20 to 22 ps
       at tt and 32 to 35 ps at ss, so its outputs do not cross together and
       the output common mode jumps by about 150 mV at each edge (1.145 V
       against 1.00 V at tt).
     - medium
     - None yet. A complement path of one inverter and an always-on pass
       gate would match the two inverters of the true path, and the bench
       would print the skew of AT and AN.
     - open, ``plan:check:cmos2cml_path_skew``
   * - D3
     - The cmos2cml rows hold for the bench's 50 ps edges. Driven by a kit
       sg13g2_dfrbp_1, whose Q edge into A's 18 fF took 69 to 149 ps, the
       converter took 86.2 ps at tt and 134.0 ps at ss against 90 and 135, and
       its rising and falling delays parted by 12.9% and 16.7% against 10%.
     - medium
     - The lane_rate bench drives each D pin through a kit sg13g2_buf_1,
       whose output inverter is the Q stage of sg13g2_dfrbp_1, into the
       lane's own 23.2 fF. The lane passed 6 Gb/s at tt and 4 Gb/s at ss
       against 4 and 2.5, and the cml2cmos, not the cmos2cml, set its first
       miss. The converter's own rows still use 50 ps edges.
     - fixed for the lane, the lane_rate rows in sign-off
   * - D4
     - The cross-check of the two extractions compared sense and levels only.
       Delays of 66.25 ps and 132.5 ps passed.
     - medium
     - The slower edge's delay on the two netlists must agree within 10%.
       The measured gaps are 1.8 to 3.2%. The kit buffer's run into one
       buffer and 5 fF is still checked against nothing, since the kit's
       Liberty has no such load.
     - fixed in part, ``tests/test_crosscheck.py``
   * - D5
     - bislice_cml2cmos_1's rising and falling delays part by 7.4% at tt and
       6.6% at ss, because the sizing splits the shift between the corners,
       and by 20.1% at ff (1.32 V, -40 C). In a lane after three buffers the
       figure was 8.0 to 8.8% at tt.
     - medium
     - None yet. Driving both edges of the mirror node actively would give
       margin at every corner. The ff corner is characterised at step 8 of
       the plan's order of work.
     - open, ``plan:check:cml2cmos_ff_balance``
   * - D6
     - The tapfill bench and the tap's own tests judge nothing that LVS does
       not. Each lone slice's netlist holds only capacitors, so its current is
       0 nA at both corners, with the D1 overhang as well.
     - medium
     - The data lane places the tap between the bias slice and the rows,
       so the lane's DRC and LVS judge it between two real neighbours, with
       VDD and VSS apart.
     - fixed, the lane's drc and lvs items in sign-off
   * - D7
     - The pending list cited a review finding that did not exist, and the
       converter, tap and fill datasheets were not in ``doc/datasheet``.
     - low
     - The rows are written here and the datasheets are committed.
     - fixed
   * - D8
     - A cmos2cml to the right of a buffer fails the kit's M2.b at
       (8.16, 0.68), where its A stub meets the buffer's tail strap. Only the
       converter's design note says so.
     - low
     - The tiler refuses a cmos2cml to the right of a buffer and writes no
       file.
     - fixed, ``tests/test_tiler.py``
   * - D9
     - The template gave 0.84 um for A, Y and the head feed, and nothing tied
       A to the head feed.
     - low
     - The template loader refuses an A track off ``head_feed.y``.
     - fixed, ``tests/test_template.py``
   * - D10
     - The cross-check's table reader did not compare the netlists with their
       layouts, so a table newer than a netlist that was older than its layout
       was read without error.
     - low
     - The reader fails on a netlist older than its cell's layout.
     - fixed, ``tests/test_crosscheck.py``
   * - D11
     - The reason given for the bit row's grid named a flip-flop into 5 fF,
       while A alone is 18 fF.
     - low
     - The reason now gives the flip-flop's measured edges into A.
     - fixed

Review of the block-first order
-------------------------------

The third review of the plan, in the shared design review, found that the CI
budget no longer fitted two cores once the lane, the block, the sequential
cells and the macro arrive (W1), and that a fault which characterises one cell
would write a library of one cell (W2). The CI budget repair answers both.
Findings W3 to W5 belong to the block flow and the clock lane, and their rows
come with those steps.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - W1
     - A whole CI run pinned to two cores took 22 min 19 s and 39 CPU
       minutes with the seven cells of the first three steps, and the four
       steps still to come add about 60 CPU minutes.
     - high
     - pytest runs on every core. The faults name the item that catches them
       and rebuild only the cell that their patch touches, the planted
       characteriser fault characterises one cell, the bias bench runs
       1.5 us with a largest step of 200 ps, and the venv keeps the bytecode
       of what it imports. Each step prints its wall and CPU time.
     - fixed, a whole run pinned to two cores fell from 43.3 to 24.9 CPU
       minutes (``doc/ci_budget.rst``)
   * - W2
     - With only bislice_cmlbuf_1 characterised, the model step stops on the
       missing converters and the fault's build fails, which signoff counts
       as no catch.
     - high
     - ``make splice`` characterises the one cell, splices it into a copy of
       the clean Liberty of each corner with ``bislice/splice.py`` and writes
       the models again. slew_thresholds_narrower builds that way and names
       ``arcs:bislice_cmlbuf_1/tt/slew/INP-OUTP/rise``. The listed miss
       slew_thresholds_differ is unchanged.
     - fixed, ``tests/test_splice.py`` and the faults check

Findings of the data lane step
------------------------------

The tiler, the lane's views and its benches turned up the points below while
they were built and run. No reviewer outside the work took part, so these
rows are the step's own and not a review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - L1
     - The bias slice's VBN riser, 0.72 um from its left edge, crosses the
       head feed heights of rows 1 and 2 and came 0.14 um from the end of a
       D pin stub, under the 0.21 um of M2.b.
     - high
     - The bias slice's interior moved one rail via stack pitch to the
       right, and the slice grew from 36.0 to 36.96 um.
     - fixed, the lane's drc item in sign-off
   * - L2
     - The slices carry their VBN track end to end, so the tiler's Metal3
       strap adds no connection. The plan's strap-cut fault, a tiler that
       omits lane 2's strap, would leave VBN whole and fail nothing.
     - medium
     - The strap is drawn as the plan asks. The fault must cut the track
       itself when the macro brings it.
     - open, ``plan:fault:strap_cut_lane2``
   * - L3
     - With bus bits written as ``pin ("D[0]")``, OpenSTA made a scalar pin
       named ``D\[0\]`` and a Verilog ``[2:0] D`` did not connect to it
       (Warning 201, no paths), and Yosys 0.69 stopped on an assertion.
     - high
     - The Liberty writes a bus group with a bus type, which both read
       without a warning, and the models have vector ports.
     - fixed, ``tests/test_verilog.py`` runs OpenSTA and Yosys on it
   * - L4
     - Icarus with -gspecify gives the bits of a vector path one delay, the
       lowest bit's, and warns about paths from bit selects.
     - low
     - A bus has one specify path with the least of its bits' delays, and
       each bit's transport delay in the body prevails.
     - fixed, the lane's transport test in ``tests/test_verilog.py``
   * - L5
     - A D pin of the lane loads its driver with 23.2 fF at tt, against
       18.4 fF at the converter's own A, since the Metal3 feed across the
       38.9 um lane head adds about 5 fF.
     - low
     - The lane's Liberty states the figure, and the lane_rate bench drives
       each D through a kit cell into that load.
     - measured; the load match of the macro's pins waits for the macro
       (``plan:check:pin_load_match``)
   * - L6
     - The lane's D to Q delay lies 0.3 to 7.6% above the sum of its
       slices' Liberty delays, and its rising and falling delays differ by
       only 3 to 5%. The comparison's 15% band therefore catches a factor of
       2 but not swapped edges on the real tables.
     - low
     - Swapped edges are caught on synthetic tables only.
     - listed weakness, ``tests/test_supply.py``

Review of the block flow step
-----------------------------

The block flow took in findings K1 to K5 of the probe and W4 and W5 of the
third review, all in the shared design review. A reviewer who took no part in
the work then read the plan, the issue and the change, ran the flow in a
scratch copy with the lane moved and with a pin of another use, and filed F1
to F3. All three were fixed before the step closed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - K1
     - The stock grid never reaches the lane's Metal5 straps, and the
       probe's macro grid, which fed only the macro's pins, was trimmed away
       unless pdngen ran with -skip_trim.
     - high
     - The block's PDN script adds a macro grid of TopMetal1 stripes over
       the lane and puts the core grid's TopMetal2 stripes on 18.9 um, so
       they cross the lane. The macro grid lands on both, pdngen keeps it,
       and the flow's one plain pdngen call serves, with no -skip_trim and
       no second call.
     - fixed, signoff's grid and macros checks and the macro_grid_dropped
       fault
   * - K2
     - A row that abuts the lane puts a cell rail of the other net against
       the lane's rail.
     - high
     - The rows are cut 4.8 um beside the lane and one row above and below.
     - fixed, the block's drc and lvs
   * - K3
     - The resizer could take the lane for a buffer.
     - medium
     - The lane is do-not-touch from the floorplan on, every bislice cell is
       don't-use, and the PDN script lifts the mark while global_connect
       joins the lane's supply pins, which it would otherwise skip.
     - fixed, the block's equiv, rtl and lvs
   * - K4
     - Without ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS the lane had no
       timing.
     - medium
     - Both carry the lane's Liberty, and ADDITIONAL_FAST_LIBS its typical
       view for the flow's fast corner.
     - fixed, the block's slack items
   * - K5
     - Synthesis failed with two jobs.
     - low
     - The flow runs in a make of its own without the caller's flags.
     - fixed, the block flow in CI
   * - W4
     - An own power-grid check would repeat signoff's.
     - medium
     - There is none, and macro_grid_dropped names signoff's grid check.
     - fixed, the fault is caught by grid:connected/VDD
   * - W5
     - The block needs a fast corner with minimum RC, where the lane has no
       view.
     - medium
     - The lane is timed at fast on its typical view, and the SDC derates
       it 10% when the session's role is fast. signoff accepted it.
     - fixed, the block's corners and sdc items; the ff view waits for the
       step of the ff corner
   * - F1
     - The database dump kept only pins of USE SIGNAL, and the pin check
       did not compare what it checked with the LEF. A copy of the lane LEF
       with D[1] of USE CLOCK, moved off its track, passed the pin check.
     - low
     - The dump keeps every pin that is not a supply, and both pin checks
       fail each LEF pin that the dump lacks.
     - fixed, ``tests/test_block_checks.py``
   * - F2
     - With TopMetal2 stripes on 37.8 um, the lane moved one bit row up
       left its VSS stripes floating (PSM-0069), so the grid fed both nets
       only at the lane's first place.
     - low
     - The TopMetal2 pitch became 18.9 um with the nets half a pitch apart.
     - fixed, check_power_grid clean on VDD and VSS with the lane at five
       heights from 56.7 to 90.72 um in a scratch copy
   * - F3
     - ``make block-floorplan`` wrote its log into a folder that it did not
       make, so the pin_off_track fault's build needed a built block.
     - low
     - The target makes the folder first.
     - fixed

Review of the sequential step
-----------------------------

The clock buffer, the latch and the divider brought the template's clock,
data and output tracks, a sequential characteriser and three benches. A
reviewer who took no part in the work read the plan, the issue and the change,
ran the constraint decks on the extracted latch and the divider judge on test
waveforms in a scratch folder, and filed Q1 to Q5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - Q1
     - Set-up and hold were judged on QP alone. With a 0.08 ns clock edge the
       outputs' common mode moves and delays only the falling side, so at
       60 ps of set-up for a rising DP QN was pushed out by 35% while QP was
       not, and the Liberty gave 17.9 ps where the falling DP gave 73 ps.
     - high
     - The judge takes the stored value, the push-out and the glitch of both
       outputs, each against its own delay at the top of the search. The
       rising entry at that point is now 76 ps, as the falling one.
     - fixed, tests/test_sequential.py with one output pushed out in either
       order, and signoff's arcs check
   * - Q2
     - The divider judge took the swing from QP alone, so a divider whose QN
       stands still passed, since QP - QN still crosses the judge's band.
     - medium
     - The judge prints QN's swing as well, and the project's own row
       div2_complement_swing holds it to the same 70% as div2_swing.
     - fixed, tests/test_toggle.py with a dead QN
   * - Q3
     - With a cmlclk abutted on its left, the latch's DP and DN are reached
       neither on Metal2, which both cells obstruct up to the edge, nor on
       Metal3, where DN's track lies under the VBNL strap.
     - medium
     - None yet. DN needs a track off the VBNL band and the latch a Metal3
       opening over its data stubs, or the template must state that a
       latch takes its data from a routed gap on its left.
     - open, pending row plan:check:latch_data_access
   * - Q4
     - The top of each set-up search was simulated twice, once for the
       push-out reference and once as the search's top.
     - low
     - The search takes the verdicts it already holds.
     - fixed, tests/test_sequential.py counts the trials
   * - Q5
     - The Verilog model takes set-up and hold at the 0.01 ns column of the
       0.01 and 0.08 ns grid, while a cmlclk's edges into one latch are 39 to
       66 ps from 10% to 90%, where set-up is near 76 ps.
     - low
     - None yet. The model's constraint point follows its delay point of
       0.04 ns, which the constraint grid lacks.
     - open, pending row plan:check:latch_model_constraint_point

Review of the divider's mend
----------------------------

The div2 bench now clocks the divider through its own clock buffer, the clock
buffer became two cores and the divider's latches took sizes of their own. A
reviewer who took no part in the work read the plan, the issue and the change,
ran ngspice on copies of the extracted netlists in a scratch folder, and filed
M1 to M8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Finding
     - Failing case
     - Severity
     - Change
     - State
   * - M1
     - At 4 GHz at ss the divider swings 52.5% of VSW (QN 52.7%) against the
       specification's 70%. The rate study passes 3 GHz at ss and 4 GHz at
       tt.
     - high
     - None after three attempts, recorded in the mend's commit.
     - open, pending rows div2_swing and div2_complement_swing
   * - M2
     - The two-core clock buffer's edges into the divider take 67.5 ps from
       20% to 80% and reach 71.7% of VSW, no faster than one core's into the
       old divider. The clock pin load rose to 32.5 fF, and the cell's own
       OUTP wiring is 5.2 fF against 1.75 fF in the cmlbuf.
     - medium
     - None yet. The joins of the two cores are part of what M1 leaves.
     - open, under div2_swing
   * - M3
     - The clock buffer's INP is 23.4 fF at ss, against 10.8 fF for a cmlbuf.
       A bislice_cmos2cml_1 driving it falls from 102.9% to 88.0% of VSW at
       3 GHz at tt. The clock lane's divider row, from a kit buffer through
       the converter, gave 84.5% at 2 GHz at ss and 87.0% at 3 GHz at tt.
     - medium
     - None. The clock lane's benches judge the row when it is built.
     - open, pending rows clock_rate_tt and clock_rate_ss
   * - M4
     - The clock buffer's locked rows hold (shift 152.5 mV and swing 96.1% at
       ss). A core with 10% narrower tails moves the shift to 135.5 mV, and
       the outputs take the average of the two cores.
     - low
     - None. The margins at ss are 2.5 mV on the shift and 1.1 points on the
       swing, as with one core.
     - accepted
   * - M5
     - With the unset divider's clock held still, the judge voided the whole
       run with a message that blamed a run cut short.
     - low
     - The message also names a clock that does not switch.
     - fixed, tests/test_toggle.py with a dead clock
   * - M6
     - The plan calls the clock buffer a cmlbuf with RCM, gives the VBNL
       replica a clock device of half a latch's clock pair, rates the divider
       to 4 GHz at ss, and the divider row grows by 12.48 um.
     - medium
     - The design note of the latch and divider states the two cores and
       the divider's sizes. The plan is left as it is.
     - open, named in the closing note of the mend
   * - M7
     - The pending rows of the bench change gave 45.4% and 1 GHz at ss, and
       the strict listed miss of the hand rate at ss was written on them.
     - low
     - The rows give the mend's figures, and the hand calculation takes the
       divider's own clock to Q, which holds at both corners.
     - fixed, tests/test_latch_hand_calc.py
   * - M8
     - Both start states first toggle in cycle 1 from 0.5 to 4 GHz at tt and
       ss, the 200 ps lag covers the chain's 64.7 to 73.8 ps at ss, readings
       10 ps off the clock edge give less swing, and a divider on the wrong
       edge fails div2_start at 4 GHz.
     - none
     - None.
     - no fault found
