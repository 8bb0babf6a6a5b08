Bias slice bislice_bias
=======================

Design
------

bislice_bias is the replica bias of a lane. It holds the drop across a load
resistor at VSW = VDD / 3, so the swing of every CML stage follows VDD and
not the sheet resistance, and the tail current is I_T = VSW / R_L at every
corner. It drives two outputs, VBN for the two-high stacks of the buffers and
converters, and VBNL for the three-high stacks of the latch and the divider
(finding R4 of the design review of the architecture).

.. table:: Ports

   ======  =========  ===========================================================
   Port    Direction  Use
   ======  =========  ===========================================================
   VBN     out        tail gate bias of the two-high stacks, on the VBN track of
                      each of the three rows
   VBNL    out        tail gate bias of the three-high stacks, on the VBNL track
                      of each row
   VDD     supply     Metal1 rails at 7.56 and 22.68 um, joined inside by Metal4
   VSS     supply     Metal1 rails at 0 and 15.12 um, joined inside by Metal4
   ======  =========  ===========================================================

The slice is lane-height, 36.96 x 22.68 um, and sits at the left end of a
lane. Its three rows alternate R0, MX and R0 as the rows of the lane do, so
that its rails, wells and tracks meet the row slices on its right.

Circuit
-------

Each output has a replica of half a stage, built from the buffer's own units,
and a five-transistor OTA.

* The VBN replica is two rppd loads in series (2 R_L), one 3 um finger of the
  buffer's pair with its gate at VDD, and one 6 um half of the buffer's tail
  on VBN. It carries I_T / 2 at the buffer's current density, so its pair
  and tail sit at the voltages of a switched buffer.
* The VBNL replica adds the latch's clock device between the data device and
  the tail, held on at VCKH = 6/7 VDD. That level stands for the high level
  of the clock buffer bislice_cmlclk_1, whose shift is VDD / 7 here, 0.154 V
  at ss and 0.171 V at tt. The clock buffer is not built yet, and its RCM must
  be sized for the same shift, or VCKH moved with it.
* Each OTA has an NMOS input pair of 1/1 um with the replica drain on the
  diode side and VREF on the output side, a PMOS mirror of 4/0.5 um and a
  4/1 um tail. VCKH and VREF = VDD - VSW = 2/3 VDD come from one string of
  21 equal rppd units, taken 3 and 7 units below VDD, so both ratios are
  exact whatever the sheet and head resistances are.
* The OTA tails are mirrored from a diode-connected NMOS that an rhigh
  resistor of 0.5 x 14 um feeds from VDD. They are four times as wide as the
  diode. The mirror needs no start-up circuit.
* NMOS capacitors to VSS, 88.5 um2 of gate on VBN and 15 um2 on VBNL, set the
  dominant pole of each loop. VBN needs the larger one because a step of VDD
  kicks VBN through the gate-drain capacitance of the lane's tails, and the
  kick must stay below the loop's own response to the step. With 71.5 um2,
  in the first 33.6 um slice, signoff's run of the bias bench on the
  extracted netlist gave an overshoot of 10.02% at tt against the
  specification's 10%, so the slice was widened by 2.4 um for more
  decoupling.

The inputs of the OTA sit at 2/3 VDD, which leaves the output device of the
pair little drain voltage above the OTA tail node when VBN is near 0.53 V. We
chose short, narrow input devices to pull that node down, since the pair's
gain, and with it the systematic offset, fall sharply once the output device
leaves saturation. The price is that the OTA tail works in triode at tt and
ss, so it carries 3.1 times the reference current at tt and 2.2 times at ss
rather than the four times its width sets, and the loop's DC gain is 30 to
32 dB in the open-loop runs of the hand-calculation tests. Giving the tail a quarter of the saturation voltage and the inputs
twice the width (``run_sizing.py --ota saturated``) still left the tail in
triode at ss and moved the replica drop there from 99.4% to 97.2% of VSW, so
we kept the drawn sizes. The offset that remains is largest at ff, where VDD
is highest and the input common mode with it.

.. table:: Devices

   =====================  ============  ==========  ===  ========
   Device                 Cell          W           ng   L
   =====================  ============  ==========  ===  ========
   rep_load_a, _b         rppd          0.5 um           2.65 um
   rep_pair               sg13_lv_nmos  3 um        1    0.13 um
   rep_tail               sg13_lv_nmos  6 um        3    0.26 um
   repl_load_a, _b        rppd          0.5 um           2.65 um
   repl_data, repl_clock  sg13_lv_nmos  3 um        1    0.13 um
   repl_tail              sg13_lv_nmos  6 um        3    0.26 um
   ota, otal _in_rep      sg13_lv_nmos  1 um        1    1 um
   ota, otal _in_ref      sg13_lv_nmos  1 um        1    1 um
   ota, otal _load_*      sg13_lv_pmos  4 um        2    0.5 um
   ota, otal _tail        sg13_lv_nmos  4 um        2    1 um
   ref_res                rhigh         0.5 um           14 um
   ref_diode              sg13_lv_nmos  1 um        1    1 um
   div_1 to div_21        rppd          0.5 um           2.65 um
   decap_a                sg13_lv_nmos  5 um        2    7.5 um
   decap_b                sg13_lv_nmos  5 um        2    6 um
   decap_c                sg13_lv_nmos  2.5 um      1    8.4 um
   decapl                 sg13_lv_nmos  2.5 um      1    6 um
   =====================  ============  ==========  ===  ========

Layout
------

The VBN loop fills row 0 and the VBNL loop the mirrored row 1, on one plan:
the OTA tail and, in row 0, the reference diode, then the input pair with the
PMOS mirror above it in the well band, the replica tail and stack, and the
replica loads in the well band as the buffer's loads lie. Row 2 holds the
divider as 21 vertical units joined head to head, the rhigh reference in its
well band, and a decoupling device. The decoupling devices fill the rest of
each row.

Five Metal2 risers near the left edge carry VBN, VBNL, VREF, NB and VCKH
between the rows. They run half a stack pitch from the rail via stacks, so
they cross the rails with pad spacing. Branches to the devices run on Metal3,
clear of the bias tracks and of the head feed track of the template
(``head_feed``), over which the tiler runs the Metal3 feed from each D pin
to its row. Metal4 is used only for the two straps that join the rails of
one net, which sit half a stack pitch from the first two stacks.

Everything inside the frame is drawn one stack pitch (0.96 um) to the right
of where the first slice had it, which is why the slice is 36.96 um wide and
not 36.0. The data lane's D pin stubs stand in the Metal2 column next to the
left edge, at the head feed heights, and the VBN riser crosses those heights
in rows 1 and 2. At its old place, 0.72 um from the edge, it came 0.14 um
from the end of a stub, under the 0.21 um of M2.b. A shift of one stack
pitch keeps every device where it was against the rail via stacks and the
taps (the design note of the data lane, section Bias slice and the D pins).

The kit's DRC deck, with all rules but density, found nothing in the slice
alone, nor in an array of a lane (the bias slice and three rows of three
buffers, R0, MX and R0), the same lane flipped above it, and a second bias
slice on its left. That array was a probe outside CI, built from this
generator's GDS with a throw-away KLayout script, and was run on both the
first 33.6 um slice and the 36.0 um one that came before the shift for the
data lane's D pins. The lane itself is now a cell of the sign-off.

Schematic sizing
----------------

The figures below come from one run of ``python3 sim/bias/run_sizing.py``
(ngspice 45, kit models, schematic netlists from ``bislice/circuits.py``):
an operating point of the bias slice with the VBN load of a lane, fifteen
buffers switched as the replica is, and two more buffers whose supply
currents are measured on their own sources, one switched and one at balance.

.. table:: Operating point, schematic level (sim/bias/run_sizing.py)

   ====================================  ========  ========  ========
   Figure                                tt        ss        ff
   ====================================  ========  ========  ========
   VBN                                   0.544 V   0.551 V   0.526 V
   VBNL                                  0.556 V   0.575 V   0.535 V
   VBN replica drop, share of VSW        100.7 %   99.4 %    103.0 %
   VBNL replica drop, share of VSW       100.5 %   98.9 %    102.8 %
   OTA input offset, VBN loop            -3.0 mV   2.3 mV    -13.3 mV
   OTA tail current over reference       3.11      2.23      3.62
   buffer tail current, share of I_T     100.8 %   99.5 %    103.0 %
   the same for a buffer at balance      96.3 %    94.9 %    98.6 %
   R_L                                   1486 Ohm  1638 Ohm  1348 Ohm
   bias slice supply current             412 uA    311 uA    544 uA
   fifteen tails                         4.07 mA   3.28 mA   5.04 mA
   ====================================  ========  ========  ========

The replica drop at ff lies on the edge of the specification's 97 to 103%.
The ff corner is characterised for the datasheet only and judges no row.

A buffer at balance, with both inputs at the common mode, carries 96.3% of
I_T at tt and 94.9% at ss, since its tail node then sits lower than the
replica's. The swing is set in the switched state, which the replica copies.

Results on the extracted netlist
--------------------------------

The bias bench, ``benches/bias.sp``, holds the extracted bias slice, the VBN
load of one data lane (fifteen extracted buffers, switched as the replica
is), one more buffer whose supply current is the tail current, and an rppd
of the load's size with VSW across it. The supply ramps up in 1 us, holds
until 1.3 us, steps up by 5% in 100 ps and holds until 1.5 us. The post takes
each final value from the last quarter of its window, so the 300 ns hold
judges a start-up of up to 225 ns and the 200 ns after the step a settling of
up to 150 ns, both past their limits. The bench ran 2 us with a largest step
of 50 ps until the CI budget repair. Both versions gave the same regulation
and start-up figures at tt and ss, the same settling at ss to 0.01%, and
0.907 against 0.922 ns at tt, in 55 s of CPU against 173 s at each corner.
``bislice/waveforms.py`` takes the start-up and step figures from the run's
waveforms. The figures below come from the spec check of the whole run of
``signoff run signoff/bislice.toml`` that ``bash .ci/run`` made on a fresh
clone of commit d47f30d, with ngspice 45 and the kit's models on the netlists
that ``signoff extract`` writes. The same run's faults check found the planted exchange of
the OTA inputs (``tests/faults/ota_inputs_swapped.patch``), which brought the
VBN replica drop to 0.63% of VSW.

.. table:: Bias bench on the extracted netlists (the spec check of bash .ci/run)

   =====================================  =========  =========  ============
   Figure                                 tt         ss         Limit
   =====================================  =========  =========  ============
   buffer tail current, share of I_T      100.76 %   99.45 %    90 to 110 %
   VBN replica drop, share of VSW         100.75 %   99.36 %    97 to 103 %
   VBNL replica drop, share of VSW        100.52 %   98.85 %    97 to 103 %
   VBN start-up, clock periods            0          0          at most 200
   VBNL start-up, clock periods           0          0          at most 200
   VBN overshoot after a 5% step          0 %        0 %        at most 10 %
   VBN settling after the step            0.91 ns    26.1 ns    at most 100 ns
   =====================================  =========  =========  ============

Both outputs are within 1% of their final values when the ramp ends, so the
start-up rows read 0. At tt the step kicks VBN through the tails to 96% of its
final change within 0.2 ns, and the loop adds the rest, which is why it
settles so fast there. The extraction is capacitive only, so the operating
points equal the schematic's.

Hand calculations
-----------------

``tests/test_bias_hand_calc.py`` checks two figures of the bench against
hand calculations on both the schematic and the extracted bias slice, at tt
and ss.

* The tail current against VSW / R_L, with R_L worked out from the rppd model
  cards of that corner (sheet resistance, width offset, heads and temperature
  terms): 1481 Ohm at tt and 1633 Ohm at ss against 1486 and 1638 Ohm
  simulated, and a tail current within 10% of VSW / R_L.
* The loop's dominant pole against 1 / (2 pi R_out C_VBN), with R_out from
  the output conductances of the OTA at its operating point and C_VBN from the
  netlist's capacitors on VBN and the gate capacitance of the devices on it,
  overlap included. The simulated pole comes from an AC run with the loop
  broken at the replica tail's gate, and the two must agree within 35%.

What was not run
----------------

The ff corner was run at schematic level only. No mismatch was simulated.
The VBNL replica was not checked against a latch, since the latch and the
clock buffer are not built yet.
