Datasheet of the CML D-latch bislice_cmllatch_1
===============================================

Design
------

bislice_cmllatch_1 is the CML D-latch of the thesis circuit (fig. 3.12), 12.48
x 7.56 um. A track pair of 5 um on DP and DN and a cross-coupled hold pair of
6 um stand each over one side of a clock pair, over one tail on VBNL. That is
three devices in series, so the bias slice gives the latch a replica of its
own and the bias VBNL. While CKP is high the track pair carries the tail
current and QP follows DP, and while CKN is high the hold pair keeps the
state. The loads are the buffer's R_L, so QP and QN swing by VSW below VDD,
and the clock inputs take the shifted levels of bislice_cmlclk_1. The figures
below were measured on the netlists that ``signoff extract`` wrote from the
layout, and each one names its run in the section Runs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 10 30 50

   * - Pin
     - Direction
     - Levels
     - What it does
   * - DP
     - in
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - true data input, Metal2 stub on the left edge
   * - DN
     - in
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - complement data input, Metal2 stub on the left edge
   * - CKP
     - in
     - shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3 (1.029 and 0.6286 V
       at tt, 0.9257 and 0.5657 V at ss)
     - true clock input, from the OUTP of a bislice_cmlclk_1. The latch is
       transparent while CKP is high and holds while it is low. Metal2 stub on
       the left edge
   * - CKN
     - in
     - shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3 (1.029 and 0.6286 V
       at tt, 0.9257 and 0.5657 V at ss)
     - complement clock input, Metal2 stub on the left edge
   * - QP
     - out
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - true output, which follows DP while CKP is high and keeps its state
       while CKP is low, Metal2 stub on the right edge on the track of a
       buffer's INP
   * - QN
     - out
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - complement output, Metal2 stub on the right edge on the track of a
       buffer's INN
   * - VBNL
     - bias in
     - set by the bias slice
     - tail gate bias of the three-high stack from the bias slice's VBNL,
       Metal3 track across the slice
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

The latch bench clocks the latch from an ideal CML clock at the shifted levels
with 20 ps ramps, with the data at half the clock rate and a buffer as its
load. The static rows run at a slow clock, and the rate rows at the clock
rates that they name. Where the bench prints a row once for each output, the
value nearer the limit is given. Every figure of this table comes from the
sign-off run.

.. list-table:: Specification rows of bislice_cmllatch_1 (sign-off run)
   :header-rows: 1
   :widths: 22 38 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``latch_track_current``
     - Tail current in track, as a share of the VBNL replica's current
     - 99.61 %
     - 99.28 %
     - 95 to 105 %
   * - ``latch_hold_current``
     - Tail current in hold, as a share of the VBNL replica's current
     - 100.1 %
     - 100.1 %
     - 95 to 105 %
   * - ``latch_track_tail_vds``
     - Drain-source voltage of the tail device in track
     - 270.1 mV
     - 181.5 mV
     - at least 150 mV
   * - ``latch_hold_tail_vds``
     - Drain-source voltage of the tail device in hold
     - 275.1 mV
     - 185.2 mV
     - at least 150 mV
   * - ``latch_track_swing``
     - Static single-ended swing in track, as a share of VSW
     - 99.45 %
     - 95.44 %
     - 90 to 105 %
   * - ``latch_hold_swing``
     - Static single-ended swing in hold, as a share of VSW
     - 99.45 %
     - 92.56 %
     - 90 to 105 %
   * - ``latch_rate``, clock 0.5 GHz
     - Single-ended swing of QP with data toggling at half the clock rate, at
       the ends of the slow corner's clock range
     - 99.13 %
     - 92.53 %
     - at least 70 %
   * - ``latch_rate``, clock 4 GHz
     - Single-ended swing of QP with data toggling at half the clock rate, at
       the ends of the slow corner's clock range
     - 99.41 %
     - 90.29 %
     - at least 70 %
   * - ``latch_rate_tt``, clock 10 GHz
     - The same at the top of the typical corner's clock range
     - 48.76 %, missed
     - not run
     - at least 70 %

Rows that missed
----------------

In the sign-off run one row of the cell missed its limit. The table above
keeps it with its figure, marked as missed.

* ``latch_rate_tt`` at tt, clock 10 GHz: 48.76 % against at least 70 %

Timing
------

The Liberty files give the delays at the table entry nearest an input slew of
0.04 ns and a load of 16 fF, as the Verilog model takes them, which is the
entry at 0.04 ns and 10 fF. Set-up and hold are the entries nearest 0.04 ns on
both slews, as in the Verilog model, which is the entry at a DP slew of 0.01
ns and a CKP slew of 0.01 ns. The latch closes as CKP falls. DP must settle
the set-up time before that edge and stay the hold time after it, and a
negative hold time lets DP change that long before the edge. The capacitance
of each input is the Liberty's capacitance of its pin.

.. list-table:: Timing and input capacitance (characterisation)
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - ss
   * - Delay from DP to QP while CKP is high, QP rising
     - 38.4 ps
     - 42.17 ps
   * - Delay from DP to QP while CKP is high, QP falling
     - 33.84 ps
     - 38.51 ps
   * - Delay from CKP to QP as CKP rises, QP rising
     - 47.27 ps
     - 53.64 ps
   * - Delay from CKP to QP as CKP rises, QP falling
     - 58.19 ps
     - 67.54 ps
   * - Set-up time of DP rising, before CKP falls
     - 27.09 ps
     - 29.73 ps
   * - Set-up time of DP falling, before CKP falls
     - 30.25 ps
     - 31.31 ps
   * - Hold time of DP rising, after CKP falls
     - 2.812 ps
     - 5.938 ps
   * - Hold time of DP falling, after CKP falls
     - 2.617 ps
     - 5.742 ps
   * - Capacitance of DP
     - 11.31 fF
     - 10.92 fF
   * - Capacitance of DN
     - 11.37 fF
     - 10.99 fF
   * - Capacitance of CKP
     - 11.61 fF
     - 11.35 fF
   * - Capacitance of CKN
     - 11.52 fF
     - 11.32 fF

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
     - The delays, set-up and hold times and input capacitances, from
       ``build/lib/bislice_tt_1p20V_25C.lib`` and
       ``build/lib/bislice_ss_1p08V_125C.lib``, which ``python -m
       bislice.library`` (``make lib``) wrote from ngspice runs on the
       extracted netlists.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. The Liberty figures
are table entries at the stated point, not interpolations. The time the latch
takes to resolve a data edge that lands inside its set-up and hold window was
not measured. The latch's rate rows use an ideal clock with 20 ps ramps, not
the slower edges of a bislice_cmlclk_1.
