CML to CMOS converter bislice_cml2cmos_1
========================================

Design
------

The converter ends every bit row and turns the CML pair INP and INN back into
the CMOS output Y. Its input half is the buffer's pair and tail, so the last
buffer of a lane sees the load of one more buffer. A PMOS current mirror
replaces the buffer's rppd loads and folds the pair into one node, MIRROR,
and two static inverters restore that node to the rails (the plan's section
Circuits, CML to CMOS converter). The mirror output sits on the INN side, so
Y is high while INP is above INN.

.. table:: Ports

   ======  =========  ========================================================
   Port    Direction  Use
   ======  =========  ========================================================
   INP     in         positive CML input, on the buffer's INP track at the
                      left edge
   INN     in         negative CML input, on the buffer's INN track at the
                      left edge
   Y       out        CMOS output, on the Y track (Metal2, y = 0.84 um) at the
                      right edge
   VBN     in         tail bias, on the VBN track (Metal3)
   VDD     supply     1.2 V nominal
   VSS     supply     ground
   ======  =========  ========================================================

.. table:: Devices

   ========================  ============  =======  ===  =======
   Device                    Cell          W        ng   L
   ========================  ============  =======  ===  =======
   pair_p, pair_n            sg13_lv_nmos  6 um     2    0.13 um
   tail_a, tail_b            sg13_lv_nmos  6 um     3    0.26 um
   mirror_diode, mirror_out  sg13_lv_pmos  6.8 um   4    0.13 um
   inv_restore_n             sg13_lv_nmos  1.36 um  2    0.13 um
   inv_restore_p             sg13_lv_pmos  3.4 um   2    0.13 um
   inv_out_n                 sg13_lv_nmos  2.4 um   2    0.13 um
   inv_out_p                 sg13_lv_pmos  2.6 um   2    0.13 um
   ========================  ============  =======  ===  =======

The output side of a mirror-loaded pair can sink only what the mirror
sources. While INN is high, pair_n therefore sits in triode and both halves
carry about half the tail current, and MIRROR rests near the tail node, at
0.21 V at tt and 0.16 V at ss in the extracted bench. While INP is high,
pair_n is off and MIRROR goes to VDD. The restoring inverter has a wide PMOS
so that its threshold lies near the middle of that swing.

Layout
------

Left of the first inverter the slice is the buffer's: the same tail halves,
pair, gate bars, tail node, INP and INN stubs and runs, placed by the
buffer's generator constants. The mirror sits in the well band above the
pair, with one diode drain column in line with the drain of pair_p and one
output drain column in line with the drain of pair_n, so each joins its pair
drain by one Metal2 riser. Both PMOS share a gate bar below them, which keeps
poly spacing to the pair's gate bars. Every PMOS active lies between 5.04
and 6.78 um, the template's pSD band less the device's pSD enclosure.

The two inverters stand right of the tail, each NMOS under its PMOS on
common fingers, and take their inputs through a gate contact on their left.
MIRROR runs on Metal2 across the well band to the first one, and Y drops from
the second one's drains to its stub. The pSD of the two inverters would stand
closer than the pSD spacing, so the gap between them is filled. The slice is
12.0 um wide (25 width grids), and every device stays 0.24 um or more from
both edges, as in the buffer.

Sizing
------

The bench (``benches/cml2cmos.sp``) drives the converter from a
bislice_cmlbuf_1, which an ideal CML source feeds, and loads Y with 10 fF.
INP is high from the operating point, toggles in bits of 400 ps (the data
lane's rate at ss), is held low for 1 ns and then goes high again. Levels are
read at the end of each bit, and each delay is timed from the crossing of
the converter's own INP and INN. Each edge's delay is the slowest of its four.
The converter's tests run these measurements on ideal waveforms with either
edge the slower, one slow edge among four, a high level just under 90% of
VDD, an inverted output and a missing edge, which must fail the run.

We sized at ss first. The first sizes, a 2 um mirror and 1/2 um inverters,
gave 285 ps rising and 147 ps falling at ss on the schematic. The rising
edge, which the mirror drives, was the slow one, and a wider mirror sped it
up. Schematic sweeps of the mirror from 4 to 16 um, ratios of the
output to the diode from 0.75 to 1.5, the inverters' ratios and the lengths of
the mirror and of the restoring inverter all showed one trend. From tt to ss the falling
edge of MIRROR slows by about 1.1 times, while the rising edge and the
inverters slow by 1.4 to 1.6 times. The rising delay of Y thus gains 18 to
20 ps on the falling one from tt to ss in every sizing, and no sizing we
tried brought the delay mismatch below about 6% at both corners. A wider
mirror_out speeds the rise and slows the fall, as it keeps sourcing while
pair_n takes the tail. A stronger restoring NMOS moves both corners towards
a faster rise. The chosen sizes split the corner shift so that the falling
edge is the slower one at tt and the rising edge at ss. The pair and tail are
the buffer's.

.. table:: Measured figures (Y into 10 fF)

   ======================  =========  =========  ===========  ===========
   Figure                  tt, ext.   ss, ext.   tt, schem.   ss, schem.
   ======================  =========  =========  ===========  ===========
   sense                   1          1          1            1
   high level, % of VDD    100.0      99.999     100.0        100.0
   low level, % of VDD     0.0000     0.0000     0.0000       0.0000
   rising delay            115.9 ps   175.9 ps   111.3 ps     165.9 ps
   falling delay           124.8 ps   164.6 ps   122.1 ps     158.2 ps
   delay, slower edge      124.8 ps   175.9 ps   122.1 ps     165.9 ps
   delay mismatch          7.4%       6.6%       9.3%         4.8%
   ======================  =========  =========  ===========  ===========

The extracted columns come from ``signoff sim signoff/bislice.toml cml2cmos
--corner tt`` and ``--corner ss`` on the netlist that ``signoff extract
signoff/bislice.toml bislice_cml2cmos_1`` wrote, and the schematic columns
from the same commands with ``--schematic``. The specification's limits are
150 ps at tt, 215 ps at ss and 10% of mismatch. With INP and INN exchanged at
the converter in a copy of the deck, the bench gave a sense of 0, a high
level of 0% and a low level of 100% of VDD at both corners.

The slice passes the kit's DRC deck (all rules but density) alone and with a
bislice_cmlbuf_1 abutted on its left, in a test layout built outside the
repository, and its extraction matches the schematic uniquely in LVS.
