Datasheet of the divide-by-2 bislice_cmldiv2_1
==============================================

Design
------

bislice_cmldiv2_1 is the static divide-by-2 of the thesis (fig. 4.8), 28.8 x
7.56 um. It is two CML latches, ``MASTER_`` and ``SLAVE_``, in a ring with
crossed feedback, sized for rate rather than as bislice_cmllatch_1: track
pairs of 3.8 um, hold pairs of 9 um and clock pairs of 9 um over the latch's
tail. The master tracks while CKP is low and takes the slave's outputs
crossed, and the slave tracks while CKP is high, so QP and QN toggle on each
rising edge of CKP, at half the clock rate. Both latches take their tails from
VBNL and their clocks at the shifted levels of bislice_cmlclk_1. The divider
has no reset, so the phase of its outputs after power-up is undefined, as the
port table says. The figures below were measured on the netlists that
``signoff extract`` wrote from the layout, and each one names its run in the
section Runs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 10 30 50

   * - Pin
     - Direction
     - Levels
     - What it does
   * - CKP
     - in
     - shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3 (1.029 and 0.6286 V
       at tt, 0.9257 and 0.5657 V at ss)
     - true clock input, from the OUTP of a bislice_cmlclk_1. Its edges must
       be no slower than the Liberty's largest input transition, 0.16 ns,
       since with slower clock edges the divider can fail to divide. Metal2
       stub on the left edge
   * - CKN
     - in
     - shifted CML, high 6/7 VDD and low 6/7 VDD - VDD / 3 (1.029 and 0.6286 V
       at tt, 0.9257 and 0.5657 V at ss)
     - complement clock input, with the same edges as CKP, Metal2 stub on the
       left edge
   * - QP
     - out
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - true output at half the clock rate. QP and QN toggle on each rising
       edge of CKP. Which of the two output phases they take, QP high in the
       even or in the odd input cycles, depends on the state at power-up,
       which nothing sets. The sign-off, the Liberty's state 0 and the Verilog
       model start with QP low (the sign-off configuration's start entry QP =
       vdd - vdd / 3, QN = vdd), but on silicon the phase is undefined, and a
       design must not rely on it (case S4 of the design review, section
       Second review of the plan). Metal2 stub on the right edge
   * - QN
     - out
     - CML, high VDD and low VDD - VDD / 3 (1.2 and 0.8 V at tt, 1.08 and 0.72
       V at ss)
     - complement output, which toggles with QP and against it, so its phase
       is as undefined as QP's. Metal2 stub on the right edge
   * - VBNL
     - bias in
     - set by the bias slice
     - tail gate bias of the latches' three-high stacks from the bias slice's
       VBNL, Metal3 track across the slice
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

The div2 bench runs three dividers, one from each start state and one with
none, each loaded by a buffer. Each is clocked as its pin table says, by its
own bislice_cmlclk_1, which a bislice_cmlbuf_1 drives from an ideal CML clock
at the data levels with 20 ps ramps. The rows are judged from both start
states without assuming a phase, and each divider's swing is read at the
rising edges of the clock at its own pins. Where the bench prints a row once
for each output, the value nearer the limit is given. Every figure of this
table comes from the sign-off run.

.. list-table:: Specification rows of bislice_cmldiv2_1 (sign-off run)
   :header-rows: 1
   :widths: 22 38 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``div2_rate``, clock 0.5 GHz
     - 1 when QP has one period for every two input periods over the last ten
       input periods, at the ends of the slow corner's range
     - 1 (divides)
     - 1 (divides)
     - at least 1
   * - ``div2_rate``, clock 4 GHz
     - 1 when QP has one period for every two input periods over the last ten
       input periods, at the ends of the slow corner's range
     - 1 (divides)
     - 1 (divides)
     - at least 1
   * - ``div2_rate_tt``, clock 10 GHz
     - The same at the top of the typical corner's range
     - 0 (does not divide), missed
     - not run
     - at least 1
   * - ``div2_swing``, clock 0.5 GHz
     - Single-ended swing of QP, as a share of VSW
     - 95.37 %
     - 95.33 %
     - at least 70 %
   * - ``div2_swing``, clock 4 GHz
     - Single-ended swing of QP, as a share of VSW
     - 75.75 %
     - 52.46 %, missed
     - at least 70 %
   * - ``div2_swing_tt``, clock 10 GHz
     - The same at the top of the typical corner's range
     - 6.869 %, missed
     - not run
     - at least 70 %
   * - ``div2_start``, clock 4 GHz
     - Input cycle in which QP first changes, from each of the two start
       states, the later of the two
     - 1 cycle
     - 1 cycle
     - exactly 1 cycle
   * - ``div2_complement_swing``, clock 0.5 GHz
     - Single-ended swing of QN, as a share of VSW
     - 95.57 %
     - 95.55 %
     - at least 70 %
   * - ``div2_complement_swing``, clock 4 GHz
     - Single-ended swing of QN, as a share of VSW
     - 76.31 %
     - 52.67 %, missed
     - at least 70 %

Rows that missed
----------------

In the sign-off run four rows of the cell missed their limits. The table above
keeps them with their figures, marked as missed.

* ``div2_rate_tt`` at tt, clock 10 GHz: 0 (does not divide) against at least 1
* ``div2_swing`` at ss, clock 4 GHz: 52.46 % against at least 70 %
* ``div2_swing_tt`` at tt, clock 10 GHz: 6.869 % against at least 70 %
* ``div2_complement_swing`` at ss, clock 4 GHz: 52.67 % against at least 70 %

Timing
------

The Liberty files give the delays at the table entry nearest an input slew of
0.04 ns and a load of 16 fF, as the Verilog model takes them, which is the
entry at 0.04 ns and 10 fF. The capacitance of each input is the Liberty's
capacitance of its pin.

.. list-table:: Timing and input capacitance (characterisation)
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - ss
   * - Delay from CKP to QP as CKP rises, QP rising
     - 63.13 ps
     - 70.46 ps
   * - Delay from CKP to QP as CKP rises, QP falling
     - 87.33 ps
     - 100.8 ps
   * - Capacitance of CKP
     - 33.14 fF
     - 32.53 fF
   * - Capacitance of CKN
     - 34 fF
     - 33.36 fF

Highest toggle rate
-------------------

The rate study runs the div2 bench's deck on the extracted netlists, one rung
at a time from the bottom of a ladder of clock rates, and stops at the first
rung that misses. A rung passes when the divider divides from both start
states with at least 70% of VSW of swing, the smaller of the two swings being
judged. The stated rate is the top of the plan's divider input range (section
Electrical budget).

.. list-table:: Toggle rate beside the stated rate (rate study)
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - tt
     - ss
   * - Stated rate
     - 10 GHz
     - 4 GHz
   * - Highest rung passed
     - 4 GHz
     - 3 GHz
   * - Rung at 1 GHz
     - passed, divides, 96.29%
     - passed, divides, 93.93%
   * - Rung at 2 GHz
     - passed, divides, 91.21%
     - passed, divides, 85.67%
   * - Rung at 3 GHz
     - passed, divides, 85.82%
     - passed, divides, 76.02%
   * - Rung at 4 GHz
     - passed, divides, 75.75%
     - missed, divides, 52.46%
   * - Rung at 5 GHz
     - missed, divides, 44.18%
     - not run
   * - Rung at 6 GHz
     - not run
     - not run
   * - Rung at 7 GHz
     - not run
     - not run
   * - Rung at 8 GHz
     - not run
     - not run
   * - Rung at 9 GHz
     - not run
     - not run
   * - Rung at 10 GHz
     - not run
     - not run

At tt the divider falls short of the stated 10 GHz, and the highest rung that
it passed was 4 GHz. Clocked by a bislice_cmlclk_1, it reaches 70% of VSW at
tt only up to that rung. At ss the divider falls short of the stated 4 GHz,
and the highest rung that it passed was 3 GHz. Clocked by a bislice_cmlclk_1,
it reaches 70% of VSW at ss only up to that rung.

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
   * - rate study
     - The highest toggle rate, from ``build/div2_rate/report.json``, which
       names its run as ``python -m bislice.div2_rate on build/extracted``.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. The Liberty figures
are table entries at the stated point, not interpolations. Nothing here
depends on the divider's phase after power-up, which is undefined. The clock
buffer's own input is driven by a buffer, not by the bislice_cmos2cml_1 of the
clock lane. The study's ladder starts at 1 GHz, so below that only the sign-
off rows judge the divider.
