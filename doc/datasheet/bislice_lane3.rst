Datasheet of the data lane bislice_lane3
========================================

Design
------

bislice_lane3 is one data lane of the macro, 88.8 x 22.68 um. Each of its
three bit rows carries the CMOS input D[i] through a cmos2cml, three CML
buffers and a cml2cmos to the CMOS output Q[i], and the lane's own bias slice
and tap slice stand at its left end, so VBN stays inside the lane and the lane
has no bias pin. The figures below were measured on the netlists that
``signoff extract`` wrote from the layouts, and each names its run in the
section Runs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - D[0]
     - in
     - CMOS input of bit 0, Metal2 pin on the left edge
   * - D[1]
     - in
     - CMOS input of bit 1, Metal2 pin on the left edge
   * - D[2]
     - in
     - CMOS input of bit 2, Metal2 pin on the left edge
   * - Q[0]
     - out
     - CMOS output of bit 0, which follows D[0], Metal2 pin on the right edge
   * - Q[1]
     - out
     - CMOS output of bit 1, which follows D[1], Metal2 pin on the right edge
   * - Q[2]
     - out
     - CMOS output of bit 2, which follows D[2], Metal2 pin on the right edge
   * - VDD
     - supply
     - Metal5 strap over each row, on the rails' via stacks
   * - VSS
     - supply
     - Metal5 strap over each row, on the rails' via stacks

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

The data_lane bench holds two lanes, one with every D low and one with every D
high, and prints the supply current of each, so both states are judged. The
lane_rate bench climbs the plan's rate ladder with every bit carrying PRBS-5
data. Every figure of this table comes from the sign-off run.

.. list-table:: Specification rows of bislice_lane3 (sign-off run)
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``data_lane_supply_current``
     - Supply current of one data lane with its inputs held
     - 4.448 mA
     - 3.427 mA
     - 3.2 to 5 mA
   * - ``lane_rate_tt``
     - Highest rate of the ladder 2, 2.5, 3, 4, 5, 6, 8 and 10 Gb/s, climbed
       from the bottom and stopped at the first miss, at which every bit of
       one data lane carries its 31-bit PRBS-5 pattern with each Q equal to
       its D after the lane latency, the cml2cmos inputs swing at least 70% of
       VSW and Y comes within 10% of each rail
     - 6 Gb/s
     - not run
     - at least 4 Gb/s
   * - ``lane_rate_ss``
     - The same at ss
     - not run
     - 4 Gb/s
     - at least 2.5 Gb/s

Cases that missed
-----------------

No row missed its limit at any corner that was run.

Held supply current by hand
---------------------------

By hand, the lane draws 15 tails at I_T = VSW / R_L, with R_L measured as one
load resistor with VSW across it, and the bias slice's replicas, divider,
reference and OTA tails. The converters' CMOS gates draw only leakage while
their inputs are held. Each state of the bench must lie within 10% of the sum,
or the datasheet is not written. The bench lies below the sum in both states
at every corner, since a cml2cmos carries less than I_T while its mirror side
is off.

.. list-table:: Held supply current by hand beside the bench
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - tt
     - ss
   * - 15 CML tails at I_T = VSW / R_L
     - 4039 uA
     - 3297 uA
   * - the bias slice's two replicas
     - 269.3 uA
     - 219.8 uA
   * - its reference divider
     - 38.47 uA
     - 31.41 uA
   * - its rhigh reference
     - 14.2 uA
     - 11.21 uA
   * - its two OTA tails, as mirrors of the reference
     - 113.6 uA
     - 89.67 uA
   * - the CMOS ends, held
     - 0 uA
     - 0 uA
   * - Sum by hand
     - 4.474 mA
     - 3.65 mA
   * - The bench in sign-off, each state
     - 4.339 mA and 4.448 mA
     - 3.427 mA and 3.548 mA

Supply current under data
-------------------------

Every bit carries PRBS-5 data at 2.5 Gb/s, each at its own phase, from a kit
sg13g2_buf_1 on a supply of its own, whose output stage is a kit flip-flop's.
Each Q and each kit chain output drives 10 fF. Three runs at each corner give
the figures. The whole lane runs on its own netlist and one supply. The lane
built from its slices' netlists runs with the CML core, the cmos2cml and the
cml2cmos each on a supply of its own, and a chain of five kit buffers a bit
runs on one supply. The figures are taken over one whole period of the
patterns, 31 bits after a lead-in of 4 bits, with a largest time step of 4 ps.
The share is the peak to peak over the mean.

.. list-table:: Supply current under PRBS-5 data at 2.5 Gb/s
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Part
     - mean at tt
     - peak to peak at tt
     - share at tt
     - mean at ss
     - peak to peak at ss
     - share at ss
   * - Whole lane on one supply (the lane's netlist)
     - 4550 uA
     - 1707 uA
     - 37.52%
     - 3619 uA
     - 998 uA
     - 27.58%
   * - CML core, the bias slice and nine buffers
     - 2848 uA
     - 452.8 uA
     - 15.9%
     - 2270 uA
     - 320.8 uA
     - 14.13%
   * - Converters, three cmos2cml and three cml2cmos
     - 1704 uA
     - 1712 uA
     - 100.4%
     - 1351 uA
     - 987.1 uA
     - 73.08%
   * - of which the three cmos2cml
     - 901.7 uA
     - 1588 uA
     - 176.1%
     - 721.7 uA
     - 908.5 uA
     - 125.9%
   * - of which the three cml2cmos
     - 802.4 uA
     - 1174 uA
     - 146.4%
     - 629.1 uA
     - 669.3 uA
     - 106.4%
   * - CML core and converters summed, a second simulation of the whole lane
     - 4552 uA
     - 1831 uA
     - 40.23%
     - 3621 uA
     - 1032 uA
     - 28.5%
   * - Chain of kit sg13g2_buf_1, five a bit
     - 140.8 uA
     - 597.6 uA
     - 424.3%
     - 126.1 uA
     - 414.4 uA
     - 328.7%

At tt the kit chain is quieter, and the lane's peak to peak of 1707 uA is
2.857 times the kit chain's 597.6 uA. At ss the kit chain is quieter, and the
lane's peak to peak of 998 uA is 2.408 times the kit chain's 414.4 uA. The
share of the mean reads the other way, since the kit chain draws nothing
between edges. As finding P1 of the shared design review (section Probe of the
supply current) found, the converters and not the CML core set the lane's
supply noise. The summed parts must come within 2% of the whole lane's mean
and within 15% of its peak to peak, or the datasheet is not written.

.. figure:: bislice_lane3_supply.png
   :alt: Supply currents less their means over the judged window, from the supply study at tt and ss, all on one scale

   Supply currents less their means over the judged window, from the supply study
   at tt and ss, all on one scale.

Delay
-----

The lane's D to Q delays come from its Liberty. Beside them stands the sum of
its slices' Liberty delays at the same corner: the cmos2cml from A, three
buffers and the cml2cmos to Y, each at the slew that the stage before gives
and into the next stage's input capacitance, interpolated in the tables. The
true and complement paths through the CML stages are followed apart, and a CML
stage counts the mean of the two, which is the delay of the differential
crossing. At every point of the lane's grid, each bit's delay on each edge
must lie within 15% of the sum, or the datasheet is not written.

.. list-table:: D to Q delay at a D slew of 0.04 ns into 5 fF
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Arc
     - lane at tt
     - slices at tt
     - lane at ss
     - slices at ss
   * - D[0] to Q[0], rising
     - 240.3 ps
     - 230.1 ps
     - 329.9 ps
     - 309.6 ps
   * - D[0] to Q[0], falling
     - 251.4 ps
     - 249.3 ps
     - 318 ps
     - 312.8 ps
   * - D[1] to Q[1], rising
     - 240 ps
     - 230.1 ps
     - 329.5 ps
     - 309.6 ps
   * - D[1] to Q[1], falling
     - 252.2 ps
     - 249.3 ps
     - 318.8 ps
     - 312.8 ps
   * - D[2] to Q[2], rising
     - 239.8 ps
     - 230.1 ps
     - 329.2 ps
     - 309.6 ps
   * - D[2] to Q[2], falling
     - 252.7 ps
     - 249.3 ps
     - 319.5 ps
     - 312.8 ps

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
       was open. The values are in ``build/signoff/bislice/spec/values.csv``,
       and the table gives the value nearer the limit.
   * - hand calculation
     - One operating point of a load resistor, a divider unit and the
       reference branch alone, and the sum, by ``python -m
       bislice.datasheet``.
   * - supply study
     - Three transients at each corner by ``python -m bislice.datasheet``,
       ngspice on ``build/extracted/bislice_lane3.spice`` and the slices'
       netlists in ``build/extracted``, one thread a run.
   * - characterisation
     - ``python -m bislice.characterise``, which wrote
       ``build/lib/bislice_tt_1p20V_25C.lib`` and
       ``build/lib/bislice_ss_1p08V_125C.lib``.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. The supplies are
ideal sources, so the peak to peak is that of the current and not a ripple on
any supply net. The D drivers stand for a flip-flop's output stage without its
clock.
