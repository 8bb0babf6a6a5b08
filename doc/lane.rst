Data lane bislice_lane3
=======================

Design
------

bislice_lane3 is one data lane of the macro: three bit rows that carry CMOS
data from D[2:0] to Q[2:0] through a CMOS to CML converter, three CML buffers
and a CML to CMOS converter each, with the lane's own bias slice and tap
slice at its left end. The tiler in ``bislice/tiler.py`` places the slices by
the template alone, and the lane is a cell of the sign-off configuration, so
signoff runs DRC, LVS and extraction on the abutted slices.

.. table:: Ports

   ======  =========  ================================================================
   Port    Direction  Use
   ======  =========  ================================================================
   D[0]    in         CMOS data of bit 0, Metal2 stub on the left edge at y = 0.84 um
   D[1]    in         bit 1, at y = 14.28 um
   D[2]    in         bit 2, at y = 15.96 um
   Q[0]    out        CMOS data of bit 0, Metal2 stub on the right edge at y = 0.84 um
   Q[1]    out        bit 1, at y = 14.28 um
   Q[2]    out        bit 2, at y = 15.96 um
   VDD     supply     Metal5 straps at y = 7.56 and 22.68 um
   VSS     supply     Metal5 straps at y = 0 and 15.12 um
   ======  =========  ================================================================

The lane is 88.8 x 22.68 um. Every signal pin is a stub one width grid long
whose centre lies on a Metal2 pin track of the template (0.24 um plus a
multiple of 0.48 um), so a block router meets it on its own track.

Floor plan
----------

From the left, the lane holds the bias slice (36.96 um), the tap slice
(1.92 um) and three rows of bislice_cmos2cml_1, three bislice_cmlbuf_1 and
bislice_cml2cmos_1 (13.44, 3 x 8.16 and 12.0 um). Row 0 is drawn R0, row 1
MX and row 2 R0, so neighbouring rows share a rail, and the lane-height head
slices draw their own three rows in the same order. The tap stands between
the bias slice and the rows, so DRC and LVS see it between two real
neighbours (review finding D6).

The tiler adds only four things to the slices, and no Metal1.

* A Metal2 stub for each D pin at the left edge, a Metal3 feed on the
  template's head feed track across the bias and tap slices, and one Via2 at
  each end. The feed lands on the converter's A stub, which sits at the same
  height.
* The label of each Q pin on the Y stub of the row's last converter.
* A Metal3 VBN strap on the VBN track of every row, from the bias slice's
  riser to the lane's right edge. The slices draw the same track themselves,
  so the strap doubles a wire that abutment already makes (see Limits below).
* A Metal5 strap, 1.2 um wide, over every rail. The straps land on the rail
  via stacks that every slice draws at the same pitch, and they are the
  lane's only supply pins.

Bias never runs on a rail, and the slices' own pin labels are dropped, since
every slice labels its own INP, OUTP, VBN and rails and LVS would join all
labels of one name.

The tiler refuses, with an error and no file written, a lane with no rows or
no slices in its rows, a slice that has no generator, a slice whose height
is not one row (or three rows for a head slice) or whose width is off the
width grid, a template whose lane pitch is not its rows times the slice
height, and a cmos2cml to the right of a buffer, whose A stub would meet the
buffer's tail strap under M2.b (review finding D8). ``tests/test_tiler.py``
holds a case for each.

Bias slice and the D pins
~~~~~~~~~~~~~~~~~~~~~~~~~

The bias slice's VBN riser crosses the head feed heights of rows 1 and 2, and
at its first place, 0.72 um from the slice's left edge, it would have passed
0.14 um from the end of a D stub, under the 0.21 um of M2.b. The bias slice's
whole interior was moved one rail via stack pitch (0.96 um) to the right, and
the slice grew from 36.0 to 36.96 um. The pitch keeps every device where it
was against the rail via stacks and the taps.

LEF
---

The LEF is CLASS BLOCK. D and Q are Metal2 pins, VDD and VSS are Metal5 pins
with USE POWER and USE GROUND, Metal1 to Metal4 are obstructed over the whole
lane but for the pins, and Metal5 carries nothing but the straps. Each input
states ANTENNAGATEAREA and each output ANTENNADIFFAREA, from a trace of the
pin's net through the layout (``bislice/antenna.py``) down to the gates and
drain islands it reaches.

.. table:: Antenna areas

   ======  ==================  ==========  ============================================
   Pin     Kind                Area        Hand calculation
   ======  ==================  ==========  ============================================
   D[i]    gate                1.456 um2   the converter's two input inverters,
                                           2 x (2.0 + 3.6) um x 0.13 um
   Q[i]    drain diffusion     0.95 um2    inv_out's shared drains, (1.2 + 1.3) um wide
                                           and 0.38 um long (a 0.16 um contact and
                                           0.11 um to each gate)
   ======  ==================  ==========  ============================================

Measured figures
----------------

The figures below come from the whole run of ``bash .ci/run`` on a fresh
clone of commit 86bd7f2 (signoff 1.6c, ngspice 45, the kit's models), on the
netlist that ``signoff extract`` wrote from the lane's layout. The lane's
datasheet gives the full tables.

.. table:: Specification rows of the lane

   ===========================  ===================  ===================  ==============
   Row                          tt                   ss                   Limit
   ===========================  ===================  ===================  ==============
   data_lane_supply_current     4.339 and 4.448 mA   3.427 and 3.548 mA   3.2 to 5.0 mA
   lane_rate_tt                 6 Gb/s                                    at least 4
   lane_rate_ss                                      4 Gb/s               at least 2.5
   ===========================  ===================  ===================  ==============

The two held currents are those with every D low and every D high. The hand
calculation of the datasheet, fifteen tails at I_T, the bias slice's
replicas, reference and OTA tails, and no current in the held CMOS ends,
gives 4.474 mA at tt and 3.650 mA at ss. The bench lies 0.6 to 6.1% below it,
since a cml2cmos carries less than I_T while its mirror side is off.

The rate ladder missed first at 8 Gb/s at tt and at 5 Gb/s at ss, both times
on bit 1 at an isolated one after a run of zeros, 00100[1]01100. A scratch
deck of the same rungs with every stage of bit 1 probed, run outside CI,
showed each of the four CML stages carrying all 31 bits at full swing (about
400 mV at tt and 350 mV at ss at the cml2cmos input during the isolated
one), while Q[1] missed that bit and the isolated one of 10000[1]00101. So
bislice_cml2cmos_1 sets the lane's rate, as the plan expects of the CMOS
ends. The bench's own message names no slice for a wrong bit, since it
samples every check at one phase for all bits.

The D to Q delays at a D slew of 0.04 ns into 5 fF are 239.8 to 240.3 ps
rising and 251.4 to 252.7 ps falling at tt, and 329.2 to 329.9 ps and 318.0
to 319.5 ps at ss. The sums of the slices' Liberty delays are 230.1 and
249.3 ps at tt and 309.6 and 312.8 ps at ss, so the lane is 1 to 7% slower
than the sum. The datasheet is written only while every bit, edge and grid
point lies within 15% of the sum.

Under PRBS-5 data at 2.5 Gb/s on every bit, the lane on one supply drew
4550 uA with 1707 uA peak to peak at tt and 3619 uA with 998 uA at ss. Its
CML core drew 453 and 321 uA peak to peak, its converters 1712 and 987 uA,
and a chain of five kit sg13g2_buf_1 a bit carrying the same data 598 and
414 uA. The kit chain is the quieter, by 2.9 times at tt and 2.4 times at
ss, and the converters, not the CML core, set the lane's supply noise
(finding P1 of the shared design review).

Limits
------

The slices carry their VBN track end to end, so the tiler's VBN strap adds
no connection. The plan's strap-cut fault, in which the tiler omits lane 2's
strap, would leave VBN whole, so that fault must cut the track itself. The
pending list keeps the fault open until the macro of the clock lane and macro
step.
