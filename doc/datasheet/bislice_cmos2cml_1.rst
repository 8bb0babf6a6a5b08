Datasheet of the CMOS to CML converter bislice_cmos2cml_1
=========================================================

Design
------

bislice_cmos2cml_1 turns the CMOS input A of a lane into the CML pair OUTP and
OUTN, 13.44 x 7.56 um. Three inverters make the pair's gate signals, the
complement AN in one stage and the true AT in two, so AT lags AN by about one
gate delay (finding D2 of the converter review). They drive a differential
pair like the buffer's, whose tail current the bias slice sets through VBN, so
each output swings by VSW = VDD / 3 below VDD, and OUTP lies above OUTN while
A is high. The figures below were measured on the netlists that ``signoff
extract`` wrote from the layout, with the extracted bias slice on VBN, and
again with the converter's netlist from klayout-pex. Each one names its run,
and the section Runs says what each run was.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - A
     - in
     - CMOS input, Metal2 stub on the left edge on the A track
   * - OUTP
     - out
     - true CML output, above OUTN while A is high, Metal2 stub on the right
       edge on the buffer's INP track
   * - OUTN
     - out
     - complement CML output, Metal2 stub on the right edge on the buffer's
       INN track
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

The cmos2cml bench drives A from 0 to VDD with 50 ps edges and loads each
output with one bislice_cmlbuf_1 and 5 fF. A second converter, held with A
high and loaded in the same way, gives the static high state. Every figure of
this table comes from the sign-off run.

.. list-table:: Specification rows of bislice_cmos2cml_1 (sign-off run)
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``cmos2cml_sense``
     - 1 when OUTP is above OUTN exactly while A is high, in both static
       states and after each edge
     - 1
     - 1
     - at least 1
   * - ``cmos2cml_swing``
     - Single-ended output swing into one buffer and 5 fF, as a share of VSW
     - 100.8 %
     - 99.28 %
     - 95 to 105 %
   * - ``cmos2cml_delay``
     - Delay from A at VDD / 2 to the differential crossing into one buffer
       and 5 fF, with 50 ps input edges, the slower edge
     - 66.25 ps
     - not run
     - at most 90 ps
   * - ``cmos2cml_delay_ss``
     - The same at ss
     - not run
     - 88.49 ps
     - at most 135 ps
   * - ``cmos2cml_delay_mismatch``
     - Difference of the rising and falling delays as a share of their mean
     - 3.62 %
     - 3.151 %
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
   * - ``cmos2cml_sense``
     - signoff extract
     - 1
     - 1
     - at least 1
   * - ``cmos2cml_sense``
     - klayout-pex
     - 1
     - 1
     - at least 1
   * - ``cmos2cml_swing``
     - signoff extract
     - 100.8 %
     - 99.28 %
     - 95 to 105 %
   * - ``cmos2cml_swing``
     - klayout-pex
     - 100.8 %
     - 99.33 %
     - 95 to 105 %
   * - delay, the slower edge
     - signoff extract
     - 66.25 ps
     - 88.49 ps
     - at most 90 ps at tt, at most 135 ps at ss
   * - delay, the slower edge
     - klayout-pex
     - 64.99 ps
     - 86.93 ps
     - at most 90 ps at tt, at most 135 ps at ss

Delay beside sg13g2_buf_1
-------------------------

The kit's sg13g2_buf_1, extracted by ``signoff extract`` from the kit's
layout, drives the converter's load, one bislice_cmlbuf_1 input and 5 fF, from
a CMOS ramp with 50 ps edges. It is timed from its input at VDD / 2 to its
output at VDD / 2, as the converter's delay row is timed from A at VDD / 2 to
the differential crossing, and the slower edge is given.

.. list-table:: Delay of the slower edge beside sg13g2_buf_1, into one bislice_cmlbuf_1 input and 5 fF
   :header-rows: 1
   :widths: 36 24 20 20

   * - Cell
     - Netlist
     - tt
     - ss
   * - bislice_cmos2cml_1
     - signoff extract
     - 66.25 ps
     - 88.49 ps
   * - bislice_cmos2cml_1
     - klayout-pex
     - 64.99 ps
     - 86.93 ps
   * - sg13g2_buf_1
     - signoff extract
     - 84.26 ps
     - 128.8 ps
   * - bislice_cmos2cml_1 over sg13g2_buf_1
     - signoff extract
     - 0.7863
     - 0.6871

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
     - ``python -m bislice.crosscheck bislice_cmos2cml_1``, the bench deck
       with signoff's header on both sets of netlists at tt and ss, ngspice on
       one thread a run. The figures are in
       ``build/crosscheck/bislice_cmos2cml_1.csv``.
   * - kit buffer
     - ``python -m bislice.crosscheck sg13g2_buf_1``, ngspice on
       ``build/extracted/sg13g2_buf_1.spice``, and the kit's Liberty files of
       sg13g2_buf_1. The figures are in ``build/crosscheck/sg13g2_buf_1.csv``.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. This sheet gives no
Liberty figures of the converter.
