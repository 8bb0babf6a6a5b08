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

Limits
------

The slices carry their VBN track end to end, so the tiler's VBN strap adds
no connection. The plan's strap-cut fault, in which the tiler omits lane 2's
strap, would leave VBN whole, so that fault must cut the track itself. The
pending list keeps the fault open until the macro of the clock lane and macro
step.
