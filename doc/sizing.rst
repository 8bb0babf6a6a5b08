Sizing of bislice_cmlbuf_1
==========================

Design
------

bislice_cmlbuf_1 is a current-mode logic buffer. A differential pair of
sg13_lv_nmos devices steers the tail current I_T into one of two rppd load
resistors tied to VDD, and an sg13_lv_nmos tail sets I_T from the bias VBN.
OUTP is the drain of the device whose gate is INN, so the buffer is
non-inverting from INP to OUTP. The single-ended swing is VSW = VDD/3 and the
tail carries I_T = VSW / R_L at every corner. VBN comes from a replica bias
that holds the low output of a replica half circuit at VDD - VSW.

.. table:: Ports

   ======  =========  ===============================================
   Port    Direction  Use
   ======  =========  ===============================================
   INP     in         positive input, CML levels VDD and VDD - VSW
   INN     in         negative input
   OUTP    out        positive output, drain of the INN device
   OUTN    out        negative output, drain of the INP device
   VBN     in         tail gate bias from the replica bias
   VDD     supply     1.2 V nominal
   VSS     supply     ground
   ======  =========  ===============================================

In these runs the bodies of all NMOS devices and the substrate terminal of
each rppd are at ground. In the slice the loads lie over the NWell band, so
the schematic ties their substrate terminal to VDD instead.

.. table:: Chosen devices

   ==========  ============  =========  ===  ========  =======================
   Device      Cell          W (total)  ng   L         Finger
   ==========  ============  =========  ===  ========  =======================
   pair (x2)   sg13_lv_nmos  6 um       2    0.13 um   3 um
   load (x2)   rppd          0.5 um          2.65 um   one resistor, heads in
   tail        sg13_lv_nmos  12 um      4    0.26 um   3 um
   ==========  ============  =========  ===  ========  =======================

The pair length is the kit minimum, which the sizing assumes. The slice
draws the 12 um tail as two devices of 6 um in three 2 um fingers, one on
each side of the pair, because the kit's device generator stops at 10 um and
2 um fingers leave room for the VBN track above them. The total W and L are
those simulated here. The finger width was not simulated again.

Corners
-------

.. table:: Corners used in every run (|run|)

   ======  =====  =====  ========  ===========  ===========  ========
   Corner  VDD    Temp   MOS       Resistors    Capacitors   VSW
   ======  =====  =====  ========  ===========  ===========  ========
   tt      1.20   25 C   mos_tt    res_typ      cap_typ      400 mV
   ss      1.08   125 C  mos_ss    res_wcs      cap_wcs      360 mV
   ff      1.32   -40 C  mos_ff    res_bcs      cap_bcs      440 mV
   ======  =====  =====  ========  ===========  ===========  ========

The section names are those of cornerMOSlv.lib, cornerRES.lib and
cornerCAP.lib in the kit's ``libs.tech/ngspice/models``.

Results
-------

All figures below come from one run of ``python3 sim/sizing/run_sizing.py``
with ngspice 45 and the ihp-sg13g2 models, at schematic level. Each caption
names the deck and the run.

.. |run| replace:: python3 sim/sizing/run_sizing.py, ngspice 45, kit ihp-sg13g2 models, schematic level

Load resistor
~~~~~~~~~~~~~

The kit's rppd is a subcircuit (``rppd 1 2 bn``) around an r3_cmc element
that already holds the contact heads, so R_L is read as VSW over the current
with VSW across it. The heads are split off by also simulating a resistor of
twice the length.

.. table:: R_L, rppd w = 0.5 um, l = 2.65 um (rload.sp, |run|)

   ===========================  ========  ========  ========
   Quantity                     tt        ss        ff
   ===========================  ========  ========  ========
   R_L                          1486 Ohm  1638 Ohm  1348 Ohm
   both heads                   140 Ohm   127 Ohm   149 Ohm
   I_T = VSW / R_L              269.3 uA  219.8 uA  326.3 uA
   ===========================  ========  ========  ========

These agree with the plan's 1.48, 1.64 and 1.35 kOhm.

Pair and static swing
~~~~~~~~~~~~~~~~~~~~~

The pair is checked by the plan's rule. A chain of four buffers with ideal
tails of VSW / R_L is driven by an ideal differential input at VDD and
VDD - VSW, and the single-ended swing at the fourth output must reach 95 % of
VSW at ss.

.. table:: Static swing of a four-stage chain with ideal tails (chain.sp, |run|)

   ==========================  ========  ========  ========
   Quantity                    tt        ss        ff
   ==========================  ========  ========  ========
   6 um pair, stage 4 swing    398.3 mV  351.1 mV  439.6 mV
   6 um pair, share of VSW     99.6 %    97.5 %    99.9 %
   4 um pair, stage 4 swing    393.5 mV  332.0 mV  438.1 mV
   4 um pair, share of VSW     98.4 %    92.2 %    99.6 %
   ==========================  ========  ========  ========

The 6 um pair passes with 2.5 points to spare at ss, as in the plan. A 4 um
pair (ng = 2, 2 um fingers) fails the rule at ss.

As a hand check we compare I_T * R_L with the swing of the first stage, whose
input is fully switched between VDD and VDD - VSW. The off device still
conducts a little, so the simulated swing is short by 2 * I_off * R_L.

.. table:: Hand figure against one switched stage, 6 um pair (chain.sp, |run|)

   ============================  ========  ========  ========
   Quantity                      tt        ss        ff
   ============================  ========  ========  ========
   I_T * R_L                     400.0 mV  360.0 mV  440.0 mV
   simulated swing, stage 1      398.3 mV  352.6 mV  439.6 mV
   off-device current I_off      0.56 uA   2.26 uA   0.13 uA
   2 * I_off * R_L               1.7 mV    7.4 mV    0.4 mV
   ============================  ========  ========  ========

The shortfall matches 2 * I_off * R_L at every corner.

Delay and gain
~~~~~~~~~~~~~~

The delay is taken on stage 3 of a five-stage chain in which every output
carries 5 fF, so the measured buffer is driven by a buffer and drives one
identical buffer plus 5 fF. It is the time between the zero crossings of the
differential input and output, on the second period of a 1 GHz input with
20 ps edges. The chain is run once with ideal tails and once with the chosen
NMOS tail under the replica bias.

.. table:: Delay of one buffer (delay.sp, |run|)

   =================================  ========  ========  ========
   Quantity                           tt        ss        ff
   =================================  ========  ========  ========
   delay, ideal tails                 25.4 ps   28.9 ps   23.1 ps
   output transition 20 to 80 %       54.8 ps   67.2 ps   48.6 ps
   delay, 12 um NMOS tail             25.6 ps   29.2 ps   23.2 ps
   =================================  ========  ========  ========

Rising and falling delays agree to 0.01 ps. The plan's 25 ps at tt and
28 ps at ss are confirmed within 1 ps.

The gain is the differential gain at balance, with both inputs at
VDD - VSW/2, one buffer and 5 fF on each output and an ideal tail.

.. table:: Small-signal differential gain at balance (gain.sp, |run|)

   ==============================  ========  ========  ========
   Quantity                        tt        ss        ff
   ==============================  ========  ========  ========
   gain, 6 um pair                 1.75      1.49      1.93
   gain, 6 um pair                 4.9 dB    3.5 dB    5.7 dB
   -3 dB bandwidth, 6 um pair      4.9 GHz   4.8 GHz   5.1 GHz
   gain, 8 um pair, ng = 4         1.87      1.60      2.07
   -3 dB bandwidth, 8 um pair      4.2 GHz   4.1 GHz   4.3 GHz
   ==============================  ========  ========  ========

At ss the 6 um pair gives 1.495, just under the 1.5 that the cmlbuf_gain row
of doc/spec.rst asks for, so the pair passes the swing rule but misses the
gain row by a hair at schematic level. An 8 um pair in four 2 um fingers
reaches 1.60 at the cost of about 15 % of the bandwidth. Its delay was not
simulated.

Tail
~~~~

The tail is biased by a replica half circuit with the same pair and tail, its
gate at VDD and one load. An ideal amplifier moves VBN until the replica
output sits at VDD - VSW, which makes the replica tail carry VSW / R_L. The
buffer under test shares VBN and is simulated in three input states. In the
switched state one gate is at VDD and the other at VDD - VSW. At balance both
gates are at VDD - VSW/2, the common mode at every crossing. In the low state
both gates are at the CML low level VDD - VSW. The saturation margin is the
tail node voltage less the VDSAT that the PSP model reports.

.. table:: Chosen tail, 12 um, ng = 4, L = 0.26 um (tail.sp, |run|)

   ===========================  ========  ========  ========
   Quantity                     tt        ss        ff
   ===========================  ========  ========  ========
   VBN                          0.536 V   0.544 V   0.516 V
   tail node, switched          0.455 V   0.355 V   0.566 V
   tail node, balance           0.369 V   0.290 V   0.464 V
   tail node, low               0.207 V   0.154 V   0.281 V
   VDS - VDSAT, switched        251 mV    115 mV    379 mV
   VDS - VDSAT, balance         165 mV    50 mV     277 mV
   VDS - VDSAT, low             3 mV      -85 mV    94 mV
   tail current, switched       269.3 uA  220.0 uA  326.4 uA
   tail current, balance        257.4 uA  210.0 uA  312.2 uA
   tail current, low            226.9 uA  173.0 uA  281.9 uA
   output resistance, balance   6.8 kOhm  5.8 kOhm  6.9 kOhm
   ===========================  ========  ========  ========

No tail meets the low state at ss. With both gates at VDD - VSW the pair
pulls the tail node down to about 0.15 V, and the VDSAT of a 0.26 um tail
near I_T stays above that even at 24 um, as the sweep shows. The tail current
then falls to about 79 % of I_T. Since a driven CML input always has one gate
high, or both at VDD - VSW/2 during a crossing, we size the tail for the
balance state and take 12 um in four 3 um fingers, which leaves 50 mV of
margin at ss. The narrower 8 um tail (four 2 um fingers) leaves only 16 mV.

.. table:: Tail candidates at ss, L = 0.26 um (tail_sweep.sp, |run|)

   ==============  =====  ========  ==========  =========  ========  ===========
   Finger          ng     VBN       switched    balance    low       I at low
   ==============  =====  ========  ==========  =========  ========  ===========
   1.0 um          2      0.988 V   -138 mV     -199 mV    -322 mV   65 % of I_T
   2.0 um          2      0.749 V   0 mV        -64 mV     -192 mV   71 % of I_T
   3.0 um          2      0.654 V   53 mV       -12 mV     -143 mV   75 % of I_T
   1.0 um          4      0.764 V   -4 mV       -68 mV     -196 mV   71 % of I_T
   2.0 um          4      0.612 V   81 mV       16 mV      -117 mV   77 % of I_T
   2.5 um          4      0.573 V   101 mV      36 mV      -99 mV    78 % of I_T
   3.0 um          4      0.544 V   115 mV      50 mV      -85 mV    79 % of I_T
   3.0 um          6      0.494 V   141 mV      76 mV      -61 mV    80 % of I_T
   3.0 um          8      0.463 V   156 mV      91 mV      -46 mV    80 % of I_T
   ==============  =====  ========  ==========  =========  ========  ===========

The columns headed switched, balance and low give VDS - VDSAT in those
states. The deck also holds 1.5 um and 2.5 um fingers at ng = 2 and 1.5 um at
ng = 4, and prints all three corners.

The plan's tail node of about 0.40, 0.30 and 0.50 V lies between the balance
and switched values at tt and ff, and is within 10 mV of the balance value
at ss.

Running the decks
-----------------

Each deck is a plain ngspice deck that includes ``corner.inc`` and, except
rload.sp, the shared subcircuits in ``cml.inc``. The runner makes one folder
per deck and corner under ``sim/sizing/runs/``, copies the kit's
``.spiceinit`` there with PDK_ROOT and PDK=ihp-sg13g2 set, writes
``corner.inc`` with the supply, temperature and library sections, and runs
``ngspice -b``. It runs at most four at once, each with one thread, and
prints one table.

.. code-block:: sh

   python3 sim/sizing/run_sizing.py
   python3 sim/sizing/run_sizing.py --deck delay.sp --corner ss

The runner stops with a non-zero exit and names the deck and corner when
ngspice exits with an error, a measure fails or a value is missing. The whole
set of 18 runs takes about 5 s on four workers. The delay deck takes about
4 s per corner and every other deck takes about 1 s or less.

At ss a few operating points need gmin stepping, and during it the r3_cmc
resistors print vmax warnings. The runner counts these warnings in its last
lines. The final voltages at ss are below those at tt and ff, which give no
warning, so we take them as warnings from intermediate iterations.

Two details of the test benches matter when reading the numbers. The ideal
tails copy the current of one load resistor held at VSW, so they follow R_L
exactly at each corner. The replica amplifier is behavioural with a gain of
1000 and a 16 kHz dominant pole. Without the pole the bias loop rang at tens
of GHz in transient and corrupted the NMOS-tail delay.

What was not run
----------------

Layout parasitics, mismatch and Monte Carlo, noise, and the sf and fs corners
were not simulated. The bias amplifier itself is not designed here, and the
load on VBN, supply drop and self-heating of the resistors are left out. The
delay uses 5 fF per output for the wiring and nothing else.
