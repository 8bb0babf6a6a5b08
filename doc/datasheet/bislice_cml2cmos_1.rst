Datasheet of the CML to CMOS converter bislice_cml2cmos_1
=========================================================

Design
------

bislice_cml2cmos_1 turns the CML pair INP and INN into the CMOS output Y, 12 x
7.56 um. A differential pair with a PMOS current-mirror load, whose tail
current the bias slice sets through VBN, gives one single-ended signal, and
two inverters in series restore it to the rails, so that Y is high while INP
lies above INN. The figures below were measured on the netlists that ``signoff
extract`` wrote from the layout, with the extracted bias slice on VBN, and
again with the converter's netlist from klayout-pex. Each one names its run,
and the section Runs says what each run was.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - INP
     - in
     - true CML input, Metal2 stub on the left edge on the buffer's OUTP track
   * - INN
     - in
     - complement CML input, Metal2 stub on the left edge on the buffer's OUTN
       track
   * - Y
     - out
     - CMOS output, high while INP is above INN, Metal2 stub on the right edge
       on the Y track
   * - VBN
     - bias in
     - tail gate bias from the bias slice, Metal3 track across the slice
   * - VDD
     - supply
     - Metal1 rail centred on the top edge, with via stacks to Metal5 pads
   * - VSS
     - supply
     - Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads

Corners
-------

.. list-table:: Corners that were run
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

The ff corner (1.32 V, -40 C), which the plan keeps for the datasheets, was
not run, so no figure here is given at ff.

Measured rows
-------------

The cml2cmos bench drives INP and INN through one bislice_cmlbuf_1 from ideal
CML sources, with bits of 400 ps and a long low bit, and loads Y with 10 fF.
The levels are sampled at the end of each bit. Every figure of this table
comes from the sign-off run.

.. list-table:: Specification rows of bislice_cml2cmos_1 (sign-off run)
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``cml2cmos_sense``
     - 1 when Y is high exactly while INP is above INN, in both static states
       and after each edge
     - 1
     - 1
     - at least 1
   * - ``cml2cmos_high``
     - Lowest high level of Y into 10 fF over a toggling pattern, as a share
       of VDD
     - 100 %
     - 100 %
     - 90 to 110 %
   * - ``cml2cmos_low``
     - Highest low level of Y into 10 fF over a toggling pattern, as a share
       of VDD
     - 0.000009769 %
     - 0.00004123 %
     - -10 to 10 %
   * - ``cml2cmos_delay``
     - Delay from the differential crossing of INP and INN to Y at VDD / 2
       into 10 fF, the slower edge
     - 124.8 ps
     - not run
     - at most 150 ps
   * - ``cml2cmos_delay_ss``
     - The same at ss
     - not run
     - 175.9 ps
     - at most 215 ps
   * - ``cml2cmos_delay_mismatch``
     - Difference of the rising and falling delays of Y as a share of their
       mean
     - 7.398 %
     - 6.601 %
     - at most 10 %

Cases that missed
-----------------

No row missed its limit at any corner that was run.

Second extraction
-----------------

klayout-pex extracts the converter a second time with its 2.5D engine. We run
the same bench deck with the header that signoff gives it, once with every
cell from ``signoff extract`` and once with the converter from klayout-pex and
the bias slice and buffers from ``signoff extract``. Where the bench prints a
figure once for each output, the value nearer the limit is given. The cross-
check fails when a level misses its row on either netlist, when the sense is
not 1, when the two netlists differ by more than 2 points on a level, or when
their delays differ by more than 10%. Our run on the netlists of ``signoff
extract`` gave the sign-off run's figures.

.. list-table:: Sense, levels and delay on both extractions (cross-check)
   :header-rows: 1
   :widths: 24 20 14 14 28

   * - Figure
     - Netlist
     - tt
     - ss
     - Limit
   * - ``cml2cmos_sense``
     - signoff extract
     - 1
     - 1
     - at least 1
   * - ``cml2cmos_sense``
     - klayout-pex
     - 1
     - 1
     - at least 1
   * - ``cml2cmos_high``
     - signoff extract
     - 100 %
     - 100 %
     - 90 to 110 %
   * - ``cml2cmos_high``
     - klayout-pex
     - 100 %
     - 100 %
     - 90 to 110 %
   * - ``cml2cmos_low``
     - signoff extract
     - 0.000009769 %
     - 0.00004123 %
     - -10 to 10 %
   * - ``cml2cmos_low``
     - klayout-pex
     - 0.000006748 %
     - 0.00004121 %
     - -10 to 10 %
   * - delay, the slower edge
     - signoff extract
     - 124.8 ps
     - 175.9 ps
     - at most 150 ps at tt, at most 215 ps at ss
   * - delay, the slower edge
     - klayout-pex
     - 121.1 ps
     - 170.3 ps
     - at most 150 ps at tt, at most 215 ps at ss

Delay beside sg13g2_buf_1
-------------------------

The kit's sg13g2_buf_1, extracted by ``signoff extract`` from the kit's
layout, drives the converter's load, 10 fF, from a CMOS ramp with 50 ps edges.
It is timed from its input at VDD / 2 to its output at VDD / 2, as the
converter's delay row is timed from the crossing of INP and INN to Y at VDD /
2, and the slower edge is given.

.. list-table:: Delay of the slower edge beside sg13g2_buf_1, into 10 fF
   :header-rows: 1
   :widths: 36 24 20 20

   * - Cell
     - Netlist
     - tt
     - ss
   * - bislice_cml2cmos_1
     - signoff extract
     - 124.8 ps
     - 175.9 ps
   * - bislice_cml2cmos_1
     - klayout-pex
     - 121.1 ps
     - 170.3 ps
   * - sg13g2_buf_1
     - signoff extract
     - 77.7 ps
     - 118.2 ps
   * - bislice_cml2cmos_1 over sg13g2_buf_1
     - signoff extract
     - 1.606
     - 1.487

As a second source for the kit buffer's figure, its run into 10 fF is compared
with the kit's own Liberty at the same corner, interpolated to the same slew
and load. The rising and falling delays were at tt 77.67 and 77.7 ps against
80.96 and 79.75 ps; at ss 117.8 and 118.2 ps against 121.5 and 120.1 ps.
Delays and transitions must agree within 10%, or the datasheet is not written.

Runs
----

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 20 80

   * - Run
     - What was run
   * - sign-off
     - The spec check of the whole run of ``signoff run signoff/bislice.toml``
       (signoff 1.6c). The run's verdict was OPEN, and its spec check's status
       was open. A bench that prints a row twice at a corner, once for each
       output, has the value nearer the limit given here. The values are in
       ``build/signoff/bislice/spec/values.csv``.
   * - cross-check
     - ``python -m bislice.crosscheck bislice_cml2cmos_1``, the bench deck
       with signoff's header on both sets of netlists at tt and ss, ngspice on
       one thread a run. The figures are in
       ``build/crosscheck/bislice_cml2cmos_1.csv``.
   * - kit buffer
     - ``python -m bislice.crosscheck sg13g2_buf_1``, ngspice on
       ``build/extracted/sg13g2_buf_1.spice``, and the kit's Liberty files of
       sg13g2_buf_1. The figures are in ``build/crosscheck/sg13g2_buf_1.csv``.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. This sheet gives no
Liberty figures of the converter. The kit buffer is driven by a CMOS ramp,
while the converter is driven by a CML buffer, so the two delays start from
different edges.
