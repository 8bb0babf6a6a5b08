Specification
=============

The specification states what every bislice slice and assembly must do on its
extracted netlist, at each corner that CI runs. Its machine-readable part is
``signoff/bislice.limits.toml``, which ``signoff run signoff/bislice.toml``
reads, and each row below is a ``[[spec]]`` row of that file with the same
name. A row passes only if its figure is within the limit at every corner
listed for it.

The limits come from the architecture plan, section Electrical budget, and
from the findings of the design review of the architecture. Where the plan
states a figure we use it as it stands. Where it gives only a target, we chose
a limit that a user of the library can rely on, and the last column says why.

The rows of the bias slice, the buffer, the two converters, the data lane,
the clock buffer, the latch and the divider are measured, and their figures
are in the section Measured rows below. All pass but the buffer's gain at ss,
the divider's two swing rows at 4 GHz at ss, and the three rows at 10 GHz at
tt of the latch and the divider, which stand in ``signoff/pending`` with their
reasons.
Every other row stands there until its bench exists, and its figures will be
added as the benches are run.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.2 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - 125 C
     - wcs

The ff corner (1.32 V, -40 C) is characterised for the datasheets only, so
no row is judged there.

Reference quantities
--------------------

Most rows are written against the swing and the tail current of the replica
bias, so that one limit holds at both corners. VSW is VDD / 3, and R_L is
one rppd of w = 0.5 um and l = 2.65 um, measured with its heads in the same
run at the same corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
   * - single-ended swing VSW = VDD / 3
     - 400 mV
     - 360 mV
   * - load resistor R_L
     - 1.48 kOhm
     - 1.64 kOhm
   * - tail current I_T = VSW / R_L
     - 270 uA
     - 220 uA
   * - output common mode VDD - VSW / 2
     - 1.00 V
     - 0.90 V

Benches
-------

Each bench is a plain ngspice deck that prints its figures by name. Every
bench that holds a CML slice also holds the extracted bias slice, so the
slices run on a real VBN and VBNL.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell judged
     - Set-up
   * - cmlbuf
     - bislice_cmlbuf_1
     - a chain of five buffers driven at full swing by ideal CML sources, each
       output loaded by the next buffer and 5 fF; the first stage gives swing,
       common mode and tail current, the third stage the delay and the fourth
       the chain's swing; one more buffer held at balance, loaded in the same
       way, gives the gain from an AC run at 1 MHz
   * - bias
     - bislice_bias
     - the bias slice with the VBN load of one data lane (fifteen tails and the
       strap), one bislice_cmlbuf_1 on VBN, a 1 us supply ramp, a 5% supply
       step in 100 ps and a 1 GHz clock for counting periods
   * - cmos2cml
     - bislice_cmos2cml_1
     - A driven with 50 ps edges, outputs loaded by one buffer and 5 fF
   * - cml2cmos
     - bislice_cml2cmos_1
     - inputs from a buffer, Y loaded by 10 fF
   * - cmlclk
     - bislice_cmlclk_1
     - the clock buffer and a cmlbuf on the same VBN, the clock buffer
       loaded by the clock inputs of one latch
   * - latch
     - bislice_cmllatch_1
     - operating points in track and in hold, then a transient with data
       toggling at half the clock rate ``clock_ghz``
   * - div2
     - bislice_cmldiv2_1
     - input clock at ``clock_ghz``, started from each of the two start states
   * - data_lane
     - bislice_lane3
     - an operating point of two data lanes, each on a supply source of its
       own, one with every D low and one with every D high; both currents
       are printed under the row's name, so both are judged
   * - lane_rate
     - bislice_lane3
     - our own command, ``python -m bislice.lane_rate``: the rate ladder,
       each D driven by a kit sg13g2_buf_1 from a PRBS-5 source of its own
       phase, each Q loaded by 10 fF; it prints 0 when the first rung misses
   * - lane
     - bislice_edge4
     - the macro with each of the thirteen inputs driven by the same kit buffer,
       each input carrying its own bit sequence

CML buffer
----------

.. list-table::
   :header-rows: 1
   :widths: 18 26 12 8 36

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - cmlbuf_swing
     - cmlbuf.swing_pct_of_vsw
     - 95 to 105 %
     - tt, ss
     - The replica sets I_T R_L = VSW, so a fully switched pair reaches VSW,
       and 5% either way leaves room for residual current in the off device.
       Mismatch between replica and load is not covered, and it can take the
       swing outside this band.
   * - cmlbuf_stage4_swing
     - cmlbuf.stage4_swing_pct_of_vsw
     - at least 95 %
     - tt, ss
     - This is the plan's sizing rule (design review of the architecture,
       finding R6), which keeps the swing from decaying along a lane.
   * - cmlbuf_gain
     - cmlbuf.gain
     - at least 1.5 V/V
     - tt, ss
     - Finding R6 takes a gain of 1.5 at ss as the requirement, and a gain
       well above one is what restores the swing from stage to stage.
   * - cmlbuf_delay
     - cmlbuf.delay_ps
     - at most 35 ps
     - tt, ss
     - The schematic check of the plan gave 25 ps at tt and 28 ps at ss, and
       we allow a quarter more for the wiring of the extracted slice.
   * - cmlbuf_common_mode
     - cmlbuf.common_mode_error_mv
     - -25 to 25 mV
     - tt, ss
     - A tail current 10% off moves the common mode by VSW / 20, which is
       20 mV at tt, so this row holds whenever the tail current does.

Bias slice
----------

.. list-table::
   :header-rows: 1
   :widths: 18 26 12 8 36

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - bias_tail_current
     - bias.tail_current_pct
     - 90 to 110 %
     - tt, ss
     - The earlier specification allowed 10% around a fixed current
       (finding R5), and we keep that tolerance around VSW / R_L.
   * - bias_vbn_regulation
     - bias.vbn_replica_drop_pct
     - 97 to 103 %
     - tt, ss
     - This is the loop's share of the tail-current tolerance, and it leaves
       the rest for mismatch between the replica and the loads.
   * - bias_vbnl_regulation
     - bias.vbnl_replica_drop_pct
     - 97 to 103 %
     - tt, ss
     - The latch replica is held to the same accuracy as the buffer replica.
   * - bias_vbn_startup
     - bias.vbn_startup_periods
     - at most 200 periods
     - tt, ss
     - The OTA's tail mirror has no start-up circuit, so the row is there to
       catch a bias that stays off, and 200 ns after the ramp costs a user
       nothing.
   * - bias_vbnl_startup
     - bias.vbnl_startup_periods
     - at most 200 periods
     - tt, ss
     - The divider row takes its bias from VBNL, so VBNL must start as VBN
       does.
   * - bias_step_overshoot
     - bias.vbn_step_overshoot_pct
     - at most 10 %
     - tt, ss
     - An overshoot below 10% asks the loop for a phase margin of about
       60 degrees with the real load of a lane.
   * - bias_step_settling
     - bias.vbn_step_settling_ns
     - at most 100 ns
     - tt, ss
     - A supply step then moves the swing for no more than about a hundred
       periods of the bench clock.

Converters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 26 12 8 36

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - cmos2cml_sense
     - cmos2cml.sense
     - 1
     - tt, ss
     - An inverted converter still swings fully, so only this row shows it.
   * - cmos2cml_swing
     - cmos2cml.swing_pct_of_vsw
     - 95 to 105 %
     - tt, ss
     - The converter drives the buffer's own pair and so meets the buffer's
       swing, provided its tail stays in saturation with a gate at VDD.
   * - cmos2cml_delay
     - cmos2cml.delay_ps
     - at most 90 ps
     - tt
     - The plan gives no figure, so we allow two inverter delays of up to
       27 ps each ahead of the buffer's 35 ps.
   * - cmos2cml_delay_ss
     - cmos2cml.delay_ps
     - at most 135 ps
     - ss
     - Three kit inverters into the buffer's pair slowed by about 1.45 from
       tt to ss in the review of the rate change (finding V3), so the ss
       limit is the tt limit times 1.5.
   * - cmos2cml_delay_mismatch
     - cmos2cml.delay_mismatch_pct
     - at most 10 %
     - tt, ss
     - Both edges pass two gate delays by design, and we hold them to the
       same 10% as the CML to CMOS converter so that the clock keeps its duty
       cycle.
   * - cml2cmos_sense
     - cml2cmos.sense
     - 1
     - tt, ss
     - Swapped inputs, the plan's converter fault, invert Y and must show here.
   * - cml2cmos_high
     - cml2cmos.high_pct_of_vdd
     - 90 to 110 %
     - tt, ss
     - The plan asks for Y within 10% of VDD, and the band reaches past the
       rail only to allow for overshoot.
   * - cml2cmos_low
     - cml2cmos.low_pct_of_vdd
     - -10 to 10 %
     - tt, ss
     - The plan asks for Y within 10% of VSS, and the band reaches below the
       rail only to allow for undershoot.
   * - cml2cmos_delay
     - cml2cmos.delay_ps
     - at most 150 ps
     - tt
     - The plan gives no figure, so we allow about four buffer delays for a
       mirror-loaded pair and two inverters into 10 fF.
   * - cml2cmos_delay_ss
     - cml2cmos.delay_ps
     - at most 215 ps
     - ss
     - The restoring inverters slow as the CMOS gates of finding V3 do, so
       the ss limit is about 1.45 times the tt limit.
   * - cml2cmos_delay_mismatch
     - cml2cmos.delay_mismatch_pct
     - at most 10 %
     - tt, ss
     - This is the plan's limit for the sizing of the mirror pair.

Converters beside the kit buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each converter's delay is given beside that of the kit's sg13g2_buf_1
driving the same load as the converter's delay row, from CMOS edges of
50 ps. The kit buffer is timed from its input at VDD / 2 to its output at
VDD / 2, and the slower edge is given, as in the converter rows. Both sides
run on netlists that ``signoff extract`` wrote, the kit buffer's from the
kit's own layout. Each converter also runs on the netlist that klayout-pex
extracts from the same layout, with the bias slice and buffers from
``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 12 12

   * - Cell
     - Load
     - Netlist
     - tt
     - ss
   * - bislice_cmos2cml_1
     - one buffer and 5 fF
     - signoff extract
     - 66.25 ps
     - 88.49 ps
   * - bislice_cmos2cml_1
     - one buffer and 5 fF
     - klayout-pex
     - 64.99 ps
     - 86.93 ps
   * - sg13g2_buf_1
     - one buffer and 5 fF
     - signoff extract
     - 84.26 ps
     - 128.8 ps
   * - bislice_cml2cmos_1
     - 10 fF
     - signoff extract
     - 124.8 ps
     - 175.9 ps
   * - bislice_cml2cmos_1
     - 10 fF
     - klayout-pex
     - 121.1 ps
     - 170.3 ps
   * - sg13g2_buf_1
     - 10 fF
     - signoff extract
     - 77.70 ps
     - 118.2 ps

The figures come from ``python -m bislice.crosscheck`` on the drawn layouts
of the converters at commit 3609e43. The converter rows themselves are in the
section Measured rows below, from a whole sign-off run of the same layouts,
whose figures on the netlists of ``signoff extract`` equal these to the
printed digits. The klayout-pex netlist is 1.8 to 3.2% faster, and the
cross-check requires the two within 10%. On both netlists, at both corners,
the sense was 1, the CMOS to CML converter swung 99.3% to 100.8% of VSW and
the high and low levels of Y lay within 0.01% of the rails.

As a second source for the kit buffer, its run into 10 fF came within 5% of
the kit's own Liberty at the same corner, slew and load. The rising and
falling delays were 77.7 and 77.7 ps against the Liberty's 81.0 and 79.8 ps
at tt, and 117.8 and 118.2 ps against 121.5 and 120.1 ps at ss.

Clock buffer, latch and divider
-------------------------------

The latch and divider rows at rate are run at the ends of the input range
that the plan gives for ss, 0.5 and 4 GHz, at both corners. The top of the tt
range, 10 GHz, has rows of its own at tt, since the plan does not ask for it at
ss.

.. list-table::
   :header-rows: 1
   :widths: 18 26 12 8 36

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - cmlclk_shift
     - cmlclk.common_mode_shift_mv
     - 150 to 200 mV
     - tt, ss
     - The lower bound is the 0.15 V at ss with which the divider divided
       (findings R4 and R5), and the upper bound keeps the shift near the
       0.17 V at tt that the budget assumes.
   * - cmlclk_swing
     - cmlclk.swing_pct_of_vsw
     - 95 to 105 %
     - tt, ss
     - The clock buffer is a cmlbuf with RCM above its loads, so it meets the
       buffer's swing.
   * - latch_track_current
     - latch.track_current_pct_of_replica
     - 95 to 105 %
     - tt, ss
     - The VBNL replica copies the latch stack, and 5% is tight enough to
       catch the 7 to 14% deficit of finding R4.
   * - latch_hold_current
     - latch.hold_current_pct_of_replica
     - 95 to 105 %
     - tt, ss
     - As in track, since the hold pair sits over the other clock device of
       the same stack.
   * - latch_track_tail_vds
     - latch.track_tail_vds_mv
     - at least 150 mV
     - tt, ss
     - Finding R4 found the latch tail 0.14 V below the replica's, and this
       floor shows such a loss of headroom directly rather than through the
       current.
   * - latch_hold_tail_vds
     - latch.hold_tail_vds_mv
     - at least 150 mV
     - tt, ss
     - As in track.
   * - latch_track_swing
     - latch.track_swing_pct_of_vsw
     - 90 to 105 %
     - tt, ss
     - The three-high stack leaves the clock device less headroom than a
       buffer's pair, so the latch may fall 5% further short of VSW.
   * - latch_hold_swing
     - latch.hold_swing_pct_of_vsw
     - 90 to 105 %
     - tt, ss
     - As in track.
   * - latch_rate
     - latch.swing_pct_of_vsw
     - at least 70 %
     - tt, ss at 0.5 and 4 GHz
     - The plan lets the latch state a swing below the buffer's, and a
       buffer with a gain of 1.5 brings 70% back to full swing.
   * - latch_rate_tt
     - latch.swing_pct_of_vsw
     - at least 70 %
     - tt at 10 GHz
     - The same limit at the top of the tt range.
   * - div2_rate
     - div2.divides
     - 1
     - tt, ss at 0.5 and 4 GHz
     - These are the ends of the plan's input range at ss, which also lie
       within the range at tt.
   * - div2_rate_tt
     - div2.divides
     - 1
     - tt at 10 GHz
     - The plan's input range at tt reaches 10 GHz.
   * - div2_swing
     - div2.swing_pct_of_vsw
     - at least 70 %
     - tt, ss at 0.5 and 4 GHz
     - As for the latch, the buffer after the divider restores 70% to full
       swing.
   * - div2_swing_tt
     - div2.swing_pct_of_vsw
     - at least 70 %
     - tt at 10 GHz
     - The same limit at the top of the tt range.
   * - div2_start
     - div2.first_toggle_cycle
     - 1
     - tt, ss at 4 GHz
     - With the start state of finding R9 the output must move on the first
       clock edge, and from either state, since the divider has no reset.

Lanes and macro
---------------

The lane bench runs on the macro and prints one set of figures for each data
lane, so a fault in one lane fails that lane's rows alone. A lane's swing is
the smallest single-ended swing at its three cml2cmos inputs, and its delay is
the slowest edge from a D pin to its Q pin. The delays are timed from the
inputs of the kit buffers that drive the pins, so the second cmos2cml input on
CLK stays inside the measured path.

.. list-table::
   :header-rows: 1
   :widths: 18 26 12 8 36

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - lane0_swing_tt
     - lane.lane0_swing_mv
     - 380 to 420 mV
     - tt
     - The last buffer of a row is its fourth CML stage, so each lane takes
       the buffer's 95% to 105% of VSW, written in mV for each corner.
   * - lane0_swing_ss
     - lane.lane0_swing_mv
     - 342 to 378 mV
     - ss
     - The same band at ss.
   * - lane0_delay
     - lane.lane0_delay_ps
     - at most 350 ps
     - tt
     - This is the sum of the slice limits, 90 + 3 x 35 + 150 ps, so a lane
       with sound slices passes and a lane with a dead bias does not.
   * - lane0_delay_ss
     - lane.lane0_delay_ps
     - at most 480 ps
     - ss
     - The sum of the ss slice limits, 135 + 3 x 35 + 215 ps, rounded up,
       since the CMOS ends slow by about 1.45 at ss (finding V3).
   * - lane1_swing_tt
     - lane.lane1_swing_mv
     - 380 to 420 mV
     - tt
     - As lane0_swing_tt, for lane 1.
   * - lane1_swing_ss
     - lane.lane1_swing_mv
     - 342 to 378 mV
     - ss
     - As lane0_swing_ss, for lane 1.
   * - lane1_delay
     - lane.lane1_delay_ps
     - at most 350 ps
     - tt
     - As lane0_delay, for lane 1.
   * - lane1_delay_ss
     - lane.lane1_delay_ps
     - at most 480 ps
     - ss
     - As lane0_delay_ss, for lane 1.
   * - lane2_swing_tt
     - lane.lane2_swing_mv
     - 380 to 420 mV
     - tt
     - As lane0_swing_tt, for lane 2.
   * - lane2_swing_ss
     - lane.lane2_swing_mv
     - 342 to 378 mV
     - ss
     - As lane0_swing_ss, for lane 2.
   * - lane2_delay
     - lane.lane2_delay_ps
     - at most 350 ps
     - tt
     - As lane0_delay, for lane 2.
   * - lane2_delay_ss
     - lane.lane2_delay_ps
     - at most 480 ps
     - ss
     - As lane0_delay_ss, for lane 2.
   * - lane3_swing_tt
     - lane.lane3_swing_mv
     - 380 to 420 mV
     - tt
     - As lane0_swing_tt, for lane 3.
   * - lane3_swing_ss
     - lane.lane3_swing_mv
     - 342 to 378 mV
     - ss
     - As lane0_swing_ss, for lane 3.
   * - lane3_delay
     - lane.lane3_delay_ps
     - at most 350 ps
     - tt
     - As lane0_delay, for lane 3.
   * - lane3_delay_ss
     - lane.lane3_delay_ps
     - at most 480 ps
     - ss
     - As lane0_delay_ss, for lane 3.
   * - lane_rise_spread
     - lane.rise_spread_ps
     - at most 3 ps
     - tt, ss
     - This is the plan's figure for the thirteen paths, taken over the
       rising edges.
   * - lane_fall_spread
     - lane.fall_spread_ps
     - at most 3 ps
     - tt, ss
     - The same over the falling edges, kept apart from the rising ones since
       the converters may differ between edges by more than 3 ps.
   * - lane_coupling_shift
     - lane.coupling_shift_ps
     - at most 1 ps
     - tt, ss
     - The largest change of any of the thirteen path delays, rising or
       falling, between its neighbouring rows switching with it and against
       it, each pin driven by the same kit buffer.
   * - data_lane_supply_current
     - data_lane.supply_current_ma
     - 3.2 to 5.0 mA
     - tt, ss
     - The band runs from the budget's 3.6 mA at ss less 10% to its 4.5 mA
       at tt plus 10%, the tail-current tolerance.
   * - macro_supply_current
     - lane.supply_current_ma
     - at most 22 mA
     - tt, ss
     - The budget puts the macro near 20 mA at tt, and we allow the same 10%
       above it.

Rates
-----

The CMOS ends set the rate of a lane. The rate benches climb the plan's
ladder of 2, 2.5, 3, 4, 5, 6, 8 and 10 from the bottom, one simulation a
rung, stop at the first rung that misses and print the highest rung passed.
A data lane passes a rung when every bit carries its own 31-bit PRBS-5
pattern with each Q equal to its D after the lane latency, the cml2cmos
inputs swing at least 70% of VSW and Y comes within 10% of each rail. The
clock lane passes a rung when, over the last ten CLK periods, CLKO has one
period for each CLK period and CLKO2 one for every two, both within 10% of
the rails, with a CLKO duty cycle of 40% to 60%, from either start state of
the divider.

.. list-table::
   :header-rows: 1
   :widths: 18 26 12 8 36

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - lane_rate_tt
     - lane_rate.max_rate_gbps
     - at least 4 Gb/s
     - tt
     - A chain of kit inverters lost a full-swing clock at 5 GHz at tt, and
       extraction costs another 12 to 14%, so a data lane, which toggles at
       most at half its bit rate, is rated at 4 Gb/s.
   * - lane_rate_ss
     - lane_rate.max_rate_gbps
     - at least 2.5 Gb/s
     - ss
     - The same chain lost the clock at 3.3 GHz at ss, which rates a data
       lane at 2.5 Gb/s.
   * - clock_rate_tt
     - clock_rate.max_clock_ghz
     - at least 3 GHz
     - tt
     - The inverter chain carried 4.5 GHz at tt, and the clock lane is rated
       one rung lower to leave room for extraction (finding V2).
   * - clock_rate_ss
     - clock_rate.max_clock_ghz
     - at least 2 GHz
     - ss
     - The chain carried 3 GHz at ss, and the clock lane is again rated one
       rung lower.

Block around the macro
----------------------

The block in which OpenROAD places the macro between two register stages of
kit flip-flops has a specification of its own, ``signoff/bislice_block.limits.toml``,
which the block's configuration ``signoff/bislice_block.toml`` includes. The
block holds the data lane until the clock lane and macro step brings the
macro. Its design and figures are in the design note of the block.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - Kit
     - ihp-sg13g2
   * - Planned cells
     - 80, and the synthesised netlist may have at most 120
   * - Clock period
     - at most 2.0 ns on every clock
   * - Clock uncertainty
     - at least 0.05 ns for hold and 0.1 ns for setup
   * - Longest set_max_delay
     - 2.0 ns
   * - Input delay of every port
     - a minimum of at most 0.1 ns and a maximum of at least 0.8 ns
   * - Output delay of every port
     - a minimum of at most 0.0 ns and a maximum of at least 0.8 ns
   * - Driver and load of every port
     - sg13g2_buf_4 and 10 fF

The block met every limit at the kit's three corners in its sign-off of the
whole CI run of commit bd10e3d (design note of the block). The worst setup slack was 0.678 ns
at the slow corner and the worst hold slack 0.094 ns at the fast one, and
synthesis gave 7 cells.

Measured rows
-------------

These figures come from the spec check of one whole run of ``signoff run
signoff/bislice.toml``, as ``bash .ci/run`` calls it on a fresh clone of
commit 06e860c, with ngspice 45 and the kit's models, on the netlists that
``signoff extract`` wrote for the 36.0 um bias slice and the buffer. Where a
bench prints a row once for each output, the value nearer the limit is
given. The bias bench holds the extracted bias slice with fifteen extracted
buffers on VBN, the load of one data lane, and one more buffer whose supply
current is the tail current. The CI budget repair shortened that bench to
1.5 us with a largest step of 200 ps, and its rows come from the whole run of
commit d47f30d instead. Only the settling at tt moved, from 0.92 to 0.91 ns.
The data lane step moved the bias slice's interior 0.96 um to the right
(design note of the data lane, section Bias slice and the D pins). The whole
CI run of commit 86bd7f2 on a fresh clone gave every row below and every
converter row to the digits given, but the settling at tt, 0.90 ns.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Limit
   * - cmlbuf_swing
     - 100.37 %
     - 97.45 %
     - 95 to 105 %
   * - cmlbuf_stage4_swing
     - 100.35 %
     - 96.70 %
     - at least 95 %
   * - cmlbuf_gain
     - 1.709
     - 1.447, missed
     - at least 1.5
   * - cmlbuf_delay
     - 28.19 ps
     - 32.62 ps
     - at most 35 ps
   * - cmlbuf_common_mode
     - -1.62 mV
     - 0.94 mV
     - -25 to 25 mV
   * - bias_tail_current
     - 100.76 %
     - 99.45 %
     - 90 to 110 %
   * - bias_vbn_regulation
     - 100.75 %
     - 99.36 %
     - 97 to 103 %
   * - bias_vbnl_regulation
     - 100.52 %
     - 98.85 %
     - 97 to 103 %
   * - bias_vbn_startup
     - 0 periods
     - 0 periods
     - at most 200
   * - bias_vbnl_startup
     - 0 periods
     - 0 periods
     - at most 200
   * - bias_step_overshoot
     - 0 %
     - 0 %
     - at most 10 %
   * - bias_step_settling
     - 0.91 ns
     - 26.1 ns
     - at most 100 ns

The buffer's tail current on the extracted bias slice is therefore 100.76% of
I_T at tt and 99.45% at ss. With the R_L that ``sim/sizing/run_sizing.py``
gives for the load resistor, 1486 Ohm at tt and 1638 Ohm at ss, that is
271 uA and 219 uA against I_T of 269 and 220 uA.

The gain at ss misses by 3.5%. The schematic sizing run had already put it
at 1.495, and the extracted layout lowers it further. Resizing cannot meet
both the gain and the delay rows with margin at the plan's current (review
finding C1 in the design review), so the row stays pending.

The converter rows come from the spec check of a later whole run of
``signoff run signoff/bislice.toml``, in the work tree at commit 3609e43, on
the netlists that ``signoff extract`` wrote for the 13.44 um CMOS to CML
converter and the 12.0 um CML to CMOS converter.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Limit
   * - cmos2cml_sense
     - 1
     - 1
     - at least 1
   * - cmos2cml_swing
     - 100.66 %
     - 99.28 %
     - 95 to 105 %
   * - cmos2cml_delay
     - 66.25 ps
     -
     - at most 90 ps, tt
   * - cmos2cml_delay_ss
     -
     - 88.49 ps
     - at most 135 ps, ss
   * - cmos2cml_delay_mismatch
     - 3.62 %
     - 3.15 %
     - at most 10 %
   * - cml2cmos_sense
     - 1
     - 1
     - at least 1
   * - cml2cmos_high
     - 100.00 %
     - 99.999 %
     - 90 to 110 %
   * - cml2cmos_low
     - 0.00001 %
     - 0.00004 %
     - -10 to 10 %
   * - cml2cmos_delay
     - 124.79 ps
     -
     - at most 150 ps, tt
   * - cml2cmos_delay_ss
     -
     - 175.87 ps
     - at most 215 ps, ss
   * - cml2cmos_delay_mismatch
     - 7.40 %
     - 6.60 %
     - at most 10 %

The same run gave 0 nA for the library's own rows ``tap_supply_current`` and
``fill_supply_current`` at both corners. The tap was then 1.44 um wide, before
the converter review's finding D1 widened it to 1.92 um, and the figure holds
at either width, since the lone slice's netlist holds capacitors only (finding
D6).

The data lane's rows come from the spec check of the same run of commit
86bd7f2, on the netlist that ``signoff extract`` wrote for the 88.8 um lane.
The held current is printed with every D low and with every D high, and both
values are given.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Limit
   * - data_lane_supply_current
     - 4.339 and 4.448 mA
     - 3.427 and 3.548 mA
     - 3.2 to 5.0 mA
   * - lane_rate_tt
     - 6 Gb/s
     -
     - at least 4 Gb/s, tt
   * - lane_rate_ss
     -
     - 4 Gb/s
     - at least 2.5 Gb/s, ss

The ladder missed first at 8 Gb/s at tt and 5 Gb/s at ss, where the
cml2cmos lost an isolated one after a run of zeros (design note of the data
lane, section Measured figures).

The cml2cmos mismatch has the least margin. Its sizing splits the shift of
the mirror node's edges between tt and ss, and the review measured 20.1% at
ff, which the specification does not judge (finding D5).

The rows of the clock buffer, the latch and the divider come from the spec
check of the whole sign-off run of the divider's mend in its work tree, on
the netlists that ``signoff extract`` wrote for the 16.32 um clock buffer of
two cores, the 12.48 um latch and the 28.8 um divider. The div2 bench clocks
each divider through its own clock buffer, which a bislice_cmlbuf_1 drives. The row cmlclk_high_level is the
project's own, in ``signoff/bislice.toml``, for review finding B6. The
divider's figures hold from both start states, and the value nearer the limit
is given.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Limit
   * - cmlclk_shift
     - 171.59 mV
     - 152.47 mV
     - 150 to 200 mV
   * - cmlclk_swing
     - 99.20 %
     - 96.11 %
     - 95 to 105 %
   * - cmlclk_high_level
     - -3.28 mV
     - -4.18 mV
     - -10 to 10 mV
   * - latch_track_current
     - 99.61 %
     - 99.28 %
     - 95 to 105 %
   * - latch_hold_current
     - 100.12 %
     - 100.09 %
     - 95 to 105 %
   * - latch_track_tail_vds
     - 270.1 mV
     - 181.5 mV
     - at least 150 mV
   * - latch_hold_tail_vds
     - 275.1 mV
     - 185.2 mV
     - at least 150 mV
   * - latch_track_swing
     - 99.44 %
     - 95.44 %
     - 90 to 105 %
   * - latch_hold_swing
     - 99.20 %
     - 92.56 %
     - 90 to 105 %
   * - latch_rate, 0.5 GHz
     - 99.13 %
     - 92.53 %
     - at least 70 %
   * - latch_rate, 4 GHz
     - 99.41 %
     - 90.29 %
     - at least 70 %
   * - latch_rate_tt, 10 GHz
     - 48.76 %, missed
     - not run
     - at least 70 %
   * - div2_rate, 0.5 and 4 GHz
     - 1
     - 1
     - at least 1
   * - div2_rate_tt, 10 GHz
     - 0, missed
     - not run
     - at least 1
   * - div2_swing, 0.5 GHz
     - 95.37 %
     - 95.33 %
     - at least 70 %
   * - div2_swing, 4 GHz
     - 75.75 %
     - 52.46 %, missed
     - at least 70 %
   * - div2_swing_tt, 10 GHz
     - 6.87 %, missed
     - not run
     - at least 70 %
   * - div2_start, 4 GHz
     - 1 cycle
     - 1 cycle
     - exactly 1 cycle

At 10 GHz at tt the extracted divider no longer divides and the latch swings
less than half of VSW. At 4 GHz at ss the divider divides but swings only
52.46% of VSW with the buffered clock. The divider's highest passing rung of
the rate study, ``python -m bislice.div2_rate``, is 4 GHz at tt and 3 GHz at
ss (design note of the latch and divider, section Rate).
