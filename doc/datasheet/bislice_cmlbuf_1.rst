Datasheet of the CML buffer bislice_cmlbuf_1
============================================

Design
------

bislice_cmlbuf_1 is the CML buffer of the lanes, 8.16 x 7.56 um. A
differential pair steers the tail current I_T, which the bias slice sets
through VBN, into one of two rppd loads R_L, so each output swings by VSW =
VDD / 3 below VDD and OUTP follows INP. The figures below were measured on the
netlists that ``signoff extract`` wrote from the layout, with the extracted
bias slice on VBN. Each one names its run, and the section Runs says what each
run was.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - INP
     - in
     - true input, Metal2 stub on the left edge
   * - INN
     - in
     - complement input, Metal2 stub on the left edge
   * - OUTP
     - out
     - true output, which follows INP, Metal2 stub on the right edge on the
       track of INP
   * - OUTN
     - out
     - complement output, Metal2 stub on the right edge on the track of INN
   * - VBN
     - bias in
     - tail gate bias from the bias slice, Metal3 track across the slice
   * - VDD
     - supply
     - Metal1 rail centred on the top edge, with via stacks to Metal5 pads for
       the tiler's straps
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

Measured figures
----------------

The swing, gain, delay and common mode are the specification's rows of the
buffer, and the tail current is given twice: as the static supply current of
the characterisation and as the bias bench's row, a share of I_T = VSW / R_L.
The Liberty delay is the slower of OUTP and OUTN at the table entry nearest an
input slew of 0.04 ns and a load of 16 fF, one buffer's input and 5 fF, as in
the Verilog model. The bench's delay is another figure, since its stage is
driven by a buffer rather than a ramp and drives one buffer and 5 fF.

.. list-table:: Measured figures
   :header-rows: 1
   :widths: 40 13 13 13 21

   * - Figure
     - tt
     - ss
     - Limit
     - Run
   * - Single-ended swing of a buffer driven at full swing into one buffer and
       5 fF, as a share of VSW = VDD / 3
     - 100.4 %
     - 97.45 %
     - 95 to 105 %
     - sign-off, ``cmlbuf_swing``
   * - Single-ended swing at the fourth buffer of a chain, as a share of VSW
     - 100.4 %
     - 96.7 %
     - at least 95 %
     - sign-off, ``cmlbuf_stage4_swing``
   * - Differential small-signal gain at balance, loaded by one buffer and 5
       fF
     - 1.709 V/V
     - 1.447 V/V, missed
     - at least 1.5 V/V
     - sign-off, ``cmlbuf_gain``
   * - Delay between differential crossings into one buffer and 5 fF, the
       slower edge
     - 28.19 ps
     - 32.62 ps
     - at most 35 ps
     - sign-off, ``cmlbuf_delay``
   * - Output common mode less VDD - VSW / 2
     - -1.623 mV
     - 0.9394 mV
     - -25 to 25 mV
     - sign-off, ``cmlbuf_common_mode``
   * - Tail current of a bislice_cmlbuf_1 on VBN, as a share of I_T = VSW /
       R_L with R_L measured at the corner
     - 100.8 %
     - 99.45 %
     - 90 to 110 %
     - sign-off, ``bias_tail_current``
   * - Static supply current of the characterisation, the cell's leakage power
       over VDD
     - 271.3 uA
     - 218.6 uA
     -
     - characterisation
   * - Delay of the slower output, rising, from the Liberty table at an input
       slew of 0.04 ns and a load of 15 fF
     - 24.05 ps
     - 27.57 ps
     -
     - characterisation
   * - Delay of the slower output, falling, from the Liberty table at an input
       slew of 0.04 ns and a load of 15 fF
     - 25.97 ps
     - 29.13 ps
     -
     - characterisation
   * - Slope of the transfer curve at zero input
     - 1.709 V/V
     - 1.447 V/V
     -
     - transfer sweep
   * - Maximum rate of a chain of four buffers (section Maximum rate)
     - 10 Gb/s
     - 8 Gb/s
     -
     - rate ladder
   * - The same for a linear chain of four first-order stages with the bench's
       delay, by hand
     - 5.899 Gb/s
     - 5.1 Gb/s
     -
     - hand calculation

Cases that missed
-----------------

These rows missed their limits in the sign-off run.

* ``cmlbuf_gain`` at ss: 1.447 V/V against at least 1.5 V/V

Transfer curve
--------------

One buffer, loaded by a second one, has its differential input swept from -VSW
to VSW around the balance common mode VDD - VSW / 2. The slope at zero is the
gain at balance, 1.709 at tt and 1.447 at ss.

.. figure:: bislice_cmlbuf_1_transfer.png
   :alt: Differential output against differential input of one buffer loaded by another, from the transfer sweep at tt and ss

   Differential output against differential input of one buffer loaded by
   another, from the transfer sweep at tt and ss.

Maximum rate
------------

A chain of four buffers on one extracted bias slice, each output loaded by the
next buffer and 5 fF, is driven by ideal CML sources. INP and INN move between
VDD and VDD - VSW with 20 ps edges through the pattern 0100110111000101,
twice, which holds isolated ones and zeros and runs of three. The first copy
is not judged. A rung passes when, at the best sampling phase, every bit of
the second copy at the fourth stage's differential output lies on the side of
zero that its input bit gives, by at least VSW / 2, so that the eye is open by
half the full differential swing 2 VSW. The samples may lie up to 0.5 ns, or
one bit if that is longer, behind their input bits.

The ladder is the plan's 2, 2.5, 3, 4, 5, 6, 8 and 10 Gb/s, continued with
12.5, 16, 20 and 25 Gb/s, since no CMOS end limits a chain of buffers. Each
corner climbs it from the bottom, one run a rung, and stops at the first rung
that misses. The maximum rate is the highest rung passed below it, and the
rungs above it are not run.

.. list-table:: Rungs of the rate ladder, with the eye's margin past VSW / 2
   :header-rows: 1
   :widths: 30 35 35

   * - Rate
     - tt
     - ss
   * - 2 Gb/s
     - passed, 201.6 mV
     - passed, 168.2 mV
   * - 2.5 Gb/s
     - passed, 201.8 mV
     - passed, 168.2 mV
   * - 3 Gb/s
     - passed, 201.9 mV
     - passed, 167.9 mV
   * - 4 Gb/s
     - passed, 201.5 mV
     - passed, 163.4 mV
   * - 5 Gb/s
     - passed, 197.2 mV
     - passed, 149.4 mV
   * - 6 Gb/s
     - passed, 183.7 mV
     - passed, 122.4 mV
   * - 8 Gb/s
     - passed, 129.5 mV
     - passed, 46.85 mV
   * - 10 Gb/s
     - passed, 51.37 mV
     - missed, -38.96 mV
   * - 12.5 Gb/s
     - missed, -60.5 mV
     - not run
   * - 16 Gb/s
     - not run
     - not run
   * - 20 Gb/s
     - not run
     - not run
   * - 25 Gb/s
     - not run
     - not run

.. figure:: bislice_cmlbuf_1_rate.png
   :alt: Differential output of the fourth stage at the maximum rate, from the rate ladder

   Differential output of the fourth stage at the maximum rate, from the rate
   ladder. The dots are the samples of the judged copy at the best phase, on the
   shaded span, and the dashed lines lie at VSW / 2 either side of zero.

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
   * - characterisation
     - ``python -m bislice.characterise bislice_cmlbuf_1``, ngspice on the
       extracted netlists, which wrote ``build/lib/bislice_tt_1p20V_25C.lib``
       and ``build/lib/bislice_ss_1p08V_125C.lib``.
   * - transfer sweep
     - A DC sweep of 161 points by ``python -m bislice.datasheet``, ngspice 45
       on ``build/extracted/bislice_cmlbuf_1.spice`` and
       ``build/extracted/bislice_bias.spice``.
   * - rate ladder
     - One transient a rung by ``python -m bislice.datasheet``, ngspice 45 on
       ``build/extracted/bislice_cmlbuf_1.spice`` and
       ``build/extracted/bislice_bias.spice``, with one thread a run and a
       largest time step of 1/100 of a bit.
   * - hand calculation
     - A chain of 4 equal first-order stages, each with a time constant of the
       bench's delay row over 0.69, and the rate at which one isolated bit
       opens the ladder's eye, by ``python -m bislice.datasheet``. The real
       stages limit and restore the swing, so the ladder must reach 1.2 to 2.4
       times this rate, or the datasheet is not written. The transfer sweep's
       slope must also lie within 3% of the bench's gain row.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. The rate ladder uses
a 16-bit pattern rather than a PRBS, so it shows no effect of runs longer than
three bits. The Liberty delay is a table entry, not an interpolation to the
named slew and load.
