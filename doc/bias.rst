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

The slice is lane-height, 33.6 x 22.68 um, and sits at the left end of a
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
  4/1 um tail. VREF = VDD - VSW = 2/3 VDD and VCKH come from one string of
  21 equal rppd units, 3 and 7 units below VDD, so both ratios are exact
  whatever the sheet and head resistances are.
* The OTA tails mirror four times the current that an rhigh resistor of
  0.5 x 14 um sets in a diode-connected NMOS. The mirror needs no start-up
  circuit.
* NMOS capacitors to VSS, 71.5 um2 of gate on VBN and 15 um2 on VBNL, set the
  dominant pole of each loop. VBN needs the larger one because a step of VDD
  kicks VBN through the gate-drain capacitance of the lane's tails, and the
  kick must stay below the loop's own response to the step.

The inputs of the OTA sit at 2/3 VDD, which leaves the output device of the
pair little drain voltage above the OTA tail node when VBN is near 0.53 V. We
chose short, narrow input devices with a four-fold tail current to pull that
node down, since the pair's gain, and with it the systematic offset, fall
sharply once the output device leaves saturation. The offset that remains is
largest at ff, where VDD is highest and the input common mode with it.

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
   decap_a                sg13_lv_nmos  5 um        2    6.3 um
   decap_b, decap_c       sg13_lv_nmos  2.5 um      1    10, 6 um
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

Five Metal2 risers at the left edge carry VBN, VBNL, VREF, NB and VCKH
between the rows. They run half a stack pitch from the rail via stacks, so
they cross the rails with pad spacing. Branches to the devices run on Metal3,
clear of the bias tracks and of the head feed track of the template
(``head_feed``), over which the tiler will run the Metal3 feed from each D
pin to its row. Metal4 is used only for the two straps that join the rails of
one net, which sit half a stack pitch from the first two stacks.

The kit's DRC deck, with all rules but density, found nothing in the slice
alone, nor in an array of a lane (the bias slice and three rows of three
buffers, R0, MX and R0), the same lane flipped above it, and a second bias
slice on its left. That array was a probe outside CI, built from this
generator's GDS with a throw-away KLayout script.

Schematic sizing
----------------

The figures below come from one run of ``python3 sim/bias/run_sizing.py``
(ngspice 45, kit models, schematic netlists from ``bislice/circuits.py``):
an operating point of the bias slice with the VBN load of a lane, fifteen
buffers switched as the replica is, and one more buffer whose supply current
is measured on its own source.

.. table:: Operating point, schematic level (sim/bias/run_sizing.py)

   ====================================  ========  ========  ========
   Figure                                tt        ss        ff
   ====================================  ========  ========  ========
   VBN                                   0.544 V   0.551 V   0.526 V
   VBNL                                  0.556 V   0.575 V   0.535 V
   VBN replica drop, share of VSW        100.7 %   99.4 %    103.0 %
   VBNL replica drop, share of VSW       100.5 %   98.9 %    102.8 %
   OTA input offset, VBN loop            -3.0 mV   2.3 mV    -13.3 mV
   buffer tail current, share of I_T     100.8 %   99.5 %    103.0 %
   R_L                                   1486 Ohm  1638 Ohm  1348 Ohm
   bias slice supply current             412 uA    311 uA    544 uA
   fifteen tails                         4.07 mA   3.28 mA   5.04 mA
   ====================================  ========  ========  ========

The replica drop at ff lies on the edge of the specification's 97 to 103%.
The ff corner is characterised for the datasheet only and judges no row.
