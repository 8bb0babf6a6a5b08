Datasheet of the CML clock buffer bislice_cmlclk_1
==================================================

Design
------

bislice_cmlclk_1 is the clock buffer of the divider row, 16.32 x 7.56 um. It
is two cores in parallel, each the CML buffer bislice_cmlbuf_1 with a common-
mode resistor RCM between the top node of its two loads and VDD, so that it
drives the clock pairs of both of the divider's latches. RCM is one rppd of
the loads' length at 2.33 times their width, 7/3 rounded to the kit's 5 nm
grid, so it is about 3/7 of R_L at every corner, and the tail current I_T =
VSW / R_L drops VDD / 7 across it (171.4 mV at tt, 154.3 mV at ss). Each
output therefore swings by VSW below 6/7 VDD, the bias slice's VCKH. These are
the levels that the clock inputs of bislice_cmllatch_1 and bislice_cmldiv2_1
take. The shift keeps the latch's clock pair at least 0.15 V below its data
common mode at ss, without which the divider did not divide at ss in a
schematic check (architecture plan, section CML latch and divide-by-2). Its
inputs take the data levels and its tail gate VBN. The figures below were
measured on the netlists that ``signoff extract`` wrote from the layout, and
each one names its run in the section Runs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 10 30 50

   * - Pin
     - Direction
     - Levels
     - What it does
   * - INP
     - in
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - true input, Metal2 stub on the left edge
   * - INN
     - in
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - complement input, Metal2 stub on the left edge
   * - OUTP
     - out
     - shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3 (1.029 and 0.6286 V
       at tt, 0.9257 and 0.5657 V at ss)
     - true output, which follows INP, Metal2 stub on the right edge on the
       track of CKP of a latch or divider, which abuts on the right
   * - OUTN
     - out
     - shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3 (1.029 and 0.6286 V
       at tt, 0.9257 and 0.5657 V at ss)
     - complement output, Metal2 stub on the right edge on the track of CKN
   * - VBN
     - bias in
     - set by the bias slice
     - tail gate bias from the bias slice's VBN, Metal3 track across the slice
   * - VDD
     - supply
     - 1.2 V at tt, 1.08 V at ss
     - Metal1 rail centred on the top edge, with via stacks to Metal5 pads
   * - VSS
     - supply
     - 0 V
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

Specification rows
------------------

The cmlclk bench drives the clock buffer from ideal CML sources into the clock
inputs of one latch, beside a bislice_cmlbuf_1 on the same VBN and inputs, and
settles both states in a DC sweep of two points. The shift is the buffer's
output common mode less the clock buffer's, and the high level is set against
the bias slice's VCKH. Where the bench prints a row once for each output, the
value nearer the limit is given. Every figure of this table comes from the
sign-off run.

.. list-table:: Specification rows of bislice_cmlclk_1 (sign-off run)
   :header-rows: 1
   :widths: 22 38 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``cmlclk_shift``
     - Output common mode of a cmlbuf on the same VBN less that of the clock
       buffer
     - 171.6 mV
     - 152.5 mV
     - 150 to 200 mV
   * - ``cmlclk_swing``
     - Single-ended swing into the clock inputs of one latch, as a share of
       VSW
     - 99.2 %
     - 96.11 %
     - 95 to 105 %
   * - ``cmlclk_high_level``
     - Settled high level of the clock buffer's outputs less the bias slice's
       VCKH
     - -3.277 mV
     - -4.184 mV
     - -10 to 10 mV

Rows that missed
----------------

No row missed its limit at any corner that was run.

Timing
------

The Liberty files give the delays at the table entry nearest an input slew of
0.04 ns and a load of 16 fF, as the Verilog model takes them, which is the
entry at 0.04 ns and 20 fF. The capacitance of each input is the Liberty's
capacitance of its pin.

.. list-table:: Timing and input capacitance (characterisation)
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - ss
   * - Delay from INP to OUTP, OUTP rising
     - 17.89 ps
     - 20.54 ps
   * - Delay from INP to OUTP, OUTP falling
     - 23.45 ps
     - 26.32 ps
   * - Capacitance of INP
     - 24.32 fF
     - 23.39 fF
   * - Capacitance of INN
     - 25.68 fF
     - 24.72 fF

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
       was open. It gave the specification rows, whose values are in
       ``build/signoff/bislice/spec/values.csv``.
   * - characterisation
     - The delays and input capacitances, from
       ``build/lib/bislice_tt_1p20V_25C.lib`` and
       ``build/lib/bislice_ss_1p08V_125C.lib``, which ``python -m
       bislice.library`` (``make lib``) wrote from ngspice runs on the
       extracted netlists.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. The Liberty figures
are table entries at the stated point, not interpolations. The duty cycle and
the jitter of the clock were not measured, and the rows are settled levels
rather than levels at rate.
