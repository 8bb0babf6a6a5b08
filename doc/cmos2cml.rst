CMOS to CML converter bislice_cmos2cml_1
========================================

Design
------

The converter turns the CMOS input A into the CML pair OUTP and OUTN. Three
static inverters make the pair's gate signals from A. The complement
inverter gives AN in one stage, and the true path gives AT through a first
inverter (AF) and a second one. AT and AN drive a differential pair, tail and
rppd loads that are the buffer's own, so the outputs have the buffer's levels
and VBN sets the tail current as in every other slice. OUTP is the drain of
the AN device, so OUTP is high while A is high.

.. table:: Ports

   ======  =========  ==================================================
   Port    Direction  Use
   ======  =========  ==================================================
   A       in         CMOS input, on the A track (Metal2) at the left edge
   OUTP    out        positive CML output, on the buffer's OUTP track
   OUTN    out        negative CML output, on the buffer's OUTN track
   VBN     in         tail bias, on the VBN track (Metal3)
   VDD     supply     1.2 V nominal
   VSS     supply     ground
   ======  =========  ==================================================

The pair gates swing from rail to rail, so the tail node rides higher than in
the buffer while a gate is at VDD. The tail stays in saturation there. In
the static high state of the extracted slice at ss, a tail finger has a drain
voltage of 0.35 V against a saturation voltage of 0.24 V (0.45 V against
0.21 V at tt) and carries 36 uA, which makes 218 uA for the six fingers.

Light loads
-----------

The pair gates swing from rail to rail, and each gate edge couples into its
drain through the pair device's gate-drain capacitance. Into one buffer and
5 fF, the bench's load, this is small beside the output's own swing. At the
lightest load of the characterisation grid, 2 fF with 0.01 ns edges on A at
tt, the outputs first move the wrong way and then overshoot: OUTN rose to
1.33 V, 130 mV above VDD, and undershot its low level by about 100 mV, and
OUTP did the same on the other edge. The characteriser's transitions are
timed between 20% and 80% of the step and cross each level once, so the
Liberty tables hold, but at 10% and 90% the upper level is crossed twice and
the characteriser refuses the point. A lane loads every converter with a
buffer, so the effect stays out of the lane's path. A converter that must
drive lighter loads would need slower gate edges or a neutralising capacitor
across the pair, which we have not tried.

Layout
------

The slice is 13.44 um wide, 28 width grids. The three inverters stand side by
side at the left, complement, first and true, each NMOS in the VSS half under
its PMOS in the NWell band on shared gate fingers. The PMOS actives keep
their pSD inside the template's pSD band. The buffer's core follows at an
offset of 5.28 um, a whole number of width grids, so its right half, with the
OUTP stub and the OUTN run on Metal3, is the buffer's right half shifted and
abuts a bislice_cmlbuf_1 as one buffer abuts the next. A enters on its stub
at the left edge and runs up on Metal2 to the gates of the complement and
first inverters. AT reaches the left pair gate on Metal2 where the buffer
takes INP, and AN crosses to the right pair gate on Metal3 at the height of
the buffer's INN run. Apart from the A stub and its riser, every shape that
is not part of the frame keeps the buffer's edge gap of 0.24 um from the left
edge.

A converter never follows a buffer in a row, and it cannot. Placed after
one, its A stub comes within 0.145 um of the buffer's tail strap, which ends
on Metal2 near the buffer's right edge, and the kit's deck reports the
Metal2 spacing rule M2.b there.

Sizing
------

.. table:: Devices

   ================  ============  =========  ==  =======
   Device            Cell          W (total)  ng  L
   ================  ============  =========  ==  =======
   inv_complement_n  sg13_lv_nmos  2.0 um     2   0.13 um
   inv_complement_p  sg13_lv_pmos  3.6 um     2   0.13 um
   inv_first_n       sg13_lv_nmos  2.0 um     2   0.13 um
   inv_first_p       sg13_lv_pmos  3.6 um     2   0.13 um
   inv_true_n        sg13_lv_nmos  2.75 um    2   0.13 um
   inv_true_p        sg13_lv_pmos  3.6 um     2   0.13 um
   pair (x2)         sg13_lv_nmos  6 um       2   0.13 um
   tail (x2)         sg13_lv_nmos  6 um       3   0.26 um
   load (x2)         rppd          0.5 um         2.65 um
   ================  ============  =========  ==  =======

The pair, tail and loads are the buffer's, unchanged. The inverters were
sized on the schematic at tt and ss together with ngspice, on scratch copies
of the cmos2cml bench in which only the converter's subcircuit changed.

The differential crossing follows the later of AT and AN on both edges,
14 to 18 ps after it, and AT was the later one in every run of the sizing,
since it passes two stages. The delay is therefore set by the true path, and enlarging the
complement inverter bought almost nothing. The first sizes of the circuit
description (1 um NMOS, 2 um PMOS) gave 73 ps at tt and 102 ps at ss on the
schematic. Making all three inverters 2 um and 4 um brought this to 64 ps
and 83 ps. The PMOS were then held to 3.6 um in two fingers of 1.8 um, the
widest finger whose pSD stays inside the template's band, so that each
inverter is one column of two fingers.

The rise and fall delays part in opposite directions at the two corners. At
tt the falling edge is the slower one and at ss the rising edge, so a change
that helps one corner costs the other. The NMOS of the second inverter pulls
AT down on the falling edge. With 2.5 um it gave 4.8% at tt and 1.6% at ss on
the extracted netlist, and with 2.75 um the two corners balance at 3.6% and
3.2%, which is the chosen size.

Results
-------

All figures come from the cmos2cml bench. A source with 50 ps edges drives
A, each output is loaded by one bislice_cmlbuf_1 and 5 fF, and the bias slice
drives VBN. The delay is taken from A at VDD / 2 to the crossing of OUTP and OUTN,
and sense asks OUTP to lead OUTN by at least VSW / 2 while A is high and to
trail it by as much while A is low, in both static states and after each
edge.

.. table:: Extracted netlists, ``signoff sim signoff/bislice.toml cmos2cml --corner tt`` (and ``--corner ss``)

   ==================  ==========  ==========  ===================
   Figure              tt          ss          Limit
   ==================  ==========  ==========  ===================
   sense               1           1           at least 1
   swing, OUTP         100.8 %     99.4 %      95 to 105 %
   swing, OUTN         100.7 %     99.3 %      95 to 105 %
   rising delay        63.9 ps     88.5 ps
   falling delay       66.3 ps     85.7 ps
   delay, slower edge  66.3 ps     88.5 ps     90 ps tt, 135 ps ss
   delay mismatch      3.6 %       3.2 %       at most 10 %
   ==================  ==========  ==========  ===================

.. table:: Schematic, the same commands with ``--schematic``

   ==================  ==========  ==========
   Figure              tt          ss
   ==================  ==========  ==========
   rising delay        62.0 ps     85.4 ps
   falling delay       63.8 ps     82.4 ps
   delay mismatch      2.9 %       3.6 %
   swing               100.8 %     99.4 %
   ==================  ==========  ==========

Extraction adds 2 to 3.5 ps to each edge. The kit's DRC deck reports no
violations on the slice alone, on the slice abutted with a
bislice_cmlbuf_1 on its right, and on the rows tap, converter, buffer and
bias, converter, buffer. ``signoff extract`` matches the layout against the
schematic.

A scratch copy of the tt run on the extracted netlist, with the outputs of
the converter exchanged, gave sense 0, a swing of -101% and a rising delay of
1067 ps, since its outputs cross only after the next edge. The bench's own
tests run it on stand-in cells for this case, for either edge being the
slower, and for a converter that switches only part of its swing.
