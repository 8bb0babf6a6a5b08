CI budget
=========

The plan allows CI 60 minutes on the machine that runs it, which has eight
cores now and may have two, and aims at 50 minutes on two. The budget is held
in CPU minutes, user plus system time of the whole ``bash .ci/run``, since
that figure moves least between machines. Two cores give about one wall
minute for every two CPU minutes.

``.ci/run`` prints the wall time of its three steps, and each step of
``make`` prints its own wall and CPU time as a ``step NAME:`` line. The
figures below come from four runs of ``bash .ci/run`` on fresh clones, with
an empty HOME and CI=true, on the eight-core development machine, timed by
bash's ``time``. Two runs were of commit acf01b7, where the CI budget repair
started, and two of commit d47f30d, which carries it. One run of each was
pinned to two cores with ``taskset -c 0,1``.

Whole runs
----------

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall, 8 cores
     - CPU, 8 cores
     - Wall, 2 cores
     - CPU, 2 cores
   * - acf01b7
     - 15 min 41 s
     - 42.1 min
     - 24 min 57 s
     - 43.3 min
   * - d47f30d
     - 8 min 16 s
     - 29.7 min
     - 13 min 48 s
     - 24.9 min

The runs of acf01b7 ended in SIGNOFF FAIL, because the lock had meanwhile
gained the block's specification, which that commit lacks. The lock check
takes no time, and every other check ran as it would have. The runs of
d47f30d ended in SIGNOFF OPEN with every open item in ``signoff/pending``,
and the faults check caught the same four faults as before, with the same
listed miss.

Steps
-----

The steps of acf01b7 are read from the times of the files they wrote, since
that commit printed only the three steps of ``.ci/run``. Its CPU time was not
measured step by step.

.. list-table::
   :header-rows: 1
   :widths: 14 36 10 10 10 10 10

   * - Step
     - What it runs
     - acf01b7, 8 cores
     - acf01b7, 2 cores
     - d47f30d, 8 cores
     - d47f30d, 2 cores
     - d47f30d CPU, 8 cores
   * - setup
     - uv, the venv and its packages
     - 12 s
     - 12 s
     - 11 s
     - 12 s
     - not timed
   * - cells
     - generators of the seven cells
     - 18 s
     - 20 s
     - 23 s
     - 19 s
     - 25 s
   * - extract
     - ``signoff extract`` of the seven cells and the kit buffer
     - 1 s
     - 2 s
     - 1 s
     - 2 s
     - 5 s
   * - kpex
     - klayout-pex on the buffer and the converters
     - 22 s
     - 24 s
     - 24 s
     - 23 s
     - 26 s
   * - lib
     - the characterisation at tt and ss
     - 53 s
     - 190 s
     - 66 s
     - 191 s
     - 449 s
   * - crosscheck
     - the converters' benches on both extractions, the kit buffer
     - 19 s
     - 21 s
     - 21 s
     - 20 s
     - 41 s
   * - unit
     - pytest
     - 185 s
     - 191 s
     - 55 s
     - 120 s
     - 277 s
   * - signoff
     - ``signoff run signoff/bislice.toml`` with its five faults
     - about 605 s
     - about 960 s
     - 267 s
     - 375 s
     - 794 s
   * - datasheets
     - the buffer's rate ladder and transfer sweeps, and the sheets
     - 26 s
     - 77 s
     - 26 s
     - 66 s
     - 149 s

Savings
-------

Each saving was measured on its own, before and after, as the table gives.
None of them drops a check, a corner, a fault or a test.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - Before
     - After
     - Measured on
   * - The bias bench runs 1.5 us with a largest step of 200 ps, where it
       ran 2 us with 50 ps. It runs four times in each CI run, at two
       corners in the spec check and again in the fault
       ota_inputs_swapped.
     - 173 s of CPU at tt, 167 s at ss
     - 56 s at tt, 55 s at ss
     - the decks that signoff wrote for the spec check of acf01b7, run by
       ngspice alone on one core
   * - swapped_converter_inputs names its item,
       ``logic:bislice_cml2cmos_1/tt/liberty/Y``, so its run simulates the
       one converter, and its build draws only that cell.
     - 375 s, of which the logic run took 356 s on one core
     - 33 s, of which the logic run took 3 s
     - the faults check of the eight-core runs
   * - slew_thresholds_narrower characterises the buffer alone and splices
       it into the clean Liberty (``make splice``), where it rebuilt,
       extracted and characterised every cell.
     - a build of 337 s of CPU, and 145 s in all
     - a build of 123 s of CPU, and 43 s in all
     - the build alone in a patched copy of d47f30d on four cores, and the
       faults check of the eight-core runs
   * - ota_inputs_swapped draws only the bias slice, and its run has the
       shorter bias bench.
     - 370 s
     - 140 s
     - the faults check of the eight-core runs
   * - Python keeps the bytecode of what it imports in the venv, since this
       environment sets PYTHONDONTWRITEBYTECODE and every process compiled
       gdsfactory, sax and the kit's package again.
     - 16.7 s of wall for the first cell a process draws
     - 6.5 s
     - one cell drawn in the venv of the development tree
   * - pytest runs one worker on each core with pytest-xdist. Each worker
       imports the generators and builds its module fixtures once, so the CPU
       time grows a little with the number of cores.
     - 210 s of wall and 210 s of CPU on one core
     - 55 s and 277 s on eight cores, 120 s and 216 s on two
     - pytest alone in the development tree, and the CI runs

The faults check ran 429 s on eight cores and 743 s on two before, and 203 s
and 272 s after. In a fault's
copy of the project the venv's bytecode no longer matches its sources, so
each fault that draws a cell still takes about 20 s of CPU for it, against
8 s in the project's own tree.

Candidates left as they are
---------------------------

The cross-check runs the converters' benches on the netlists of ``signoff
extract`` as well as on klayout-pex's, and the first half repeats decks of
the spec check, whose own runs of those decks took 28 s between them in the
eight-core run of acf01b7. We keep them, since the cross-check compares both
extractions under one harness and runs before the sign-off run.

The buffer's datasheet runs all twelve rungs of its rate ladder at both
corners and judges the highest rung below the first miss. Stopping at the
first miss would skip 7 of the 24 runs, about 40 of the sheets' 149 s of CPU.
The data lane step moves the ladder into a module of its own that climbs from
the bottom and stops at the first miss for the datasheet and the lane_rate
bench alike, so the change is made there.

pytest and the sign-off run both need only the built views, and side by side
they would take about pytest's 55 s off the eight-core wall. They would share
the same two cores on the smaller machine and save no CPU, so they still run
one after the other.

The data lane step
------------------

The data lane added the lane's build, extraction and 2 x 2 characterisation,
its logic, Liberty and arcs items, the data_lane and lane_rate benches, the
supply study of its datasheet and about 150 tests, and took out the bit row.
Two whole runs of ``bash .ci/run`` on fresh clones give the figures, timed as
above. The eight-core run was of commit 86bd7f2, in which four tests failed
for want of log fixtures that the ignore rules had hidden, so it exited 1
with SIGNOFF OPEN. The two-core run was of commit 64419d0, which adds those
fixtures, and it passed with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Step
     - 86bd7f2, 8 cores
     - CPU, 8 cores
     - 64419d0, 2 cores
     - CPU, 2 cores
   * - setup
     - 10 s
     - not timed
     - 12 s
     - not timed
   * - cells
     - 19 s
     - 20 s
     - 20 s
     - 20 s
   * - extract
     - 2 s
     - 5 s
     - 3 s
     - 4 s
   * - kpex
     - 23 s
     - 24 s
     - 24 s
     - 25 s
   * - lib
     - 68 s
     - 413 s
     - 221 s
     - 431 s
   * - crosscheck
     - 20 s
     - 39 s
     - 20 s
     - 39 s
   * - unit
     - 54 s
     - 295 s
     - 136 s
     - 234 s
   * - signoff
     - 305 s
     - 1088 s
     - 538 s
     - 1002 s
   * - datasheets
     - 112 s
     - 241 s
     - 121 s
     - 229 s
   * - whole run
     - 10 min 13 s
     - 35.6 min
     - 18 min 14 s
     - 33.3 min

Against the run of commit 2fadff6 at the end of the CI budget repair, 8 min
32 s and 30.5 CPU minutes on eight cores, the step added 5.1 CPU minutes of
its 14. The lane's own runs account for most of it. The characterisation
spends 68 s of ngspice CPU on the lane's eight runs and saves the bit row's.
The lane_rate ladder climbs seven rungs at tt and five at ss, 101 s and 76 s
of CPU, the data_lane bench takes a few seconds, and the lane's logic and arcs
items grow the sign-off's logic and arcs checks to 87 s and 82 s of wall on
eight cores. The supply study adds six transients to the datasheets, about
130 s of CPU.

The block flow step
-------------------

The block flow added the ORFS run of the block, our own checks of it, about
80 tests and the block's whole sign-off with its two faults, after the
library's. Two whole runs of ``bash .ci/run`` on fresh clones of commit
bd10e3d give the figures, timed as above. Both passed, the library's
sign-off with SIGNOFF OPEN and the block's with SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Step
     - Wall, 8 cores
     - CPU, 8 cores
     - Wall, 2 cores
     - CPU, 2 cores
   * - setup
     - 11 s
     - not timed
     - 12 s
     - not timed
   * - cells
     - 24 s
     - 26 s
     - 19 s
     - 20 s
   * - extract
     - 2 s
     - 6 s
     - 2 s
     - 4 s
   * - kpex
     - 28 s
     - 30 s
     - 22 s
     - 23 s
   * - lib
     - 74 s
     - 444 s
     - 205 s
     - 398 s
   * - crosscheck
     - 20 s
     - 40 s
     - 21 s
     - 41 s
   * - block
     - 44 s
     - 54 s
     - 42 s
     - 46 s
   * - unit
     - 63 s
     - 292 s
     - 148 s
     - 237 s
   * - signoff
     - 333 s
     - 1153 s
     - 488 s
     - 908 s
   * - block-checks
     - 1 s
     - 1 s
     - 1 s
     - 1 s
   * - block-signoff
     - 94 s
     - 223 s
     - 106 s
     - 167 s
   * - datasheets
     - 108 s
     - 224 s
     - 107 s
     - 204 s
   * - whole run
     - 13 min 23 s
     - 41.8 min
     - 19 min 34 s
     - 34.4 min

The block's own steps, its flow, checks and sign-off, took 4.6 CPU minutes on
eight cores and 3.6 on two, against the plan's 12. Its faults check took
70 s of the sign-off's wall on eight cores and 53 s on two, most of it the
second flow run of macro_grid_dropped. Against the data lane step's runs,
the whole run grew by 1.1 CPU minutes and 80 s of wall on two cores and by
2.8 CPU minutes on eight, less than the block's own steps add. The library's
steps are unchanged and took less CPU in these runs (its sign-off 908
against 1002 CPU s on two cores), so the difference is the machine's spread
from run to run.

The sequential step
-------------------

The sequential step added three cells to the characterisation, with the
latch's set-up and hold learnt by bisection, their logic and arcs in the
sign-off, the cmlclk, latch and div2 benches, two planted faults that each
characterise the latch at tt, the divider's rate study, a klayout-pex
extraction of the latch and about 200 tests. One whole run of ``bash
.ci/run`` on a fresh clone of commit cda871b on eight cores, timed as above,
gives the figures below beside the block flow step's eight-core run of
bd10e3d. It ended with exit 1 on three tests of the clock datasheets, whose
test case lacked the row div2_complement_swing that the same commit added,
and every other step passed, the library's sign-off with SIGNOFF OPEN and the
block's with SIGNOFF PASS. The next commit mended the test case and added
nothing that runs. A whole run of commit f28a723 on a fresh clone pinned to
two cores passed in 27 min 25 s with 47.7 CPU minutes (2698 s user, 165 s
system), 13.3 CPU minutes more than the block flow step's 34.4 on two cores,
inside the plan's 14. Its characterisation took 663 CPU seconds against 398,
and its library sign-off 1251 against 908.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Step
     - Wall, 8 cores
     - CPU, 8 cores
     - CPU, 8 cores, bd10e3d
   * - cells
     - 24 s
     - 25 s
     - 24 s
   * - extract
     - 2 s
     - 8 s
     - 6 s
   * - kpex
     - 40 s
     - 42 s
     - 30 s
   * - lib
     - 156 s
     - 983 s
     - 444 s
   * - crosscheck
     - 23 s
     - 44 s
     - 40 s
   * - div2-rate
     - 17 s
     - 28 s
     - none
   * - block
     - 48 s
     - 60 s
     - 54 s
   * - unit
     - 146 s
     - 422 s
     - 292 s
   * - signoff
     - 419 s
     - 1491 s
     - 1153 s
   * - block-checks
     - 1 s
     - 1 s
     - 1 s
   * - block-signoff
     - 96 s
     - 218 s
     - 223 s
   * - datasheets
     - 110 s
     - 226 s
     - 224 s
   * - whole run
     - 18 min 17 s
     - 59.4 min
     - 41.8 min

The step grew the run by 17.6 CPU minutes on eight cores, against the plan's
14 for it, which is counted on two cores. The characterisation took 539 CPU
seconds more, nearly all of it the latch, whose sixteen set-up and hold
searches of twelve rounds each cost more than its arcs. The sign-off grew by
338 CPU seconds, of which the two latch faults and the new cells' logic,
arcs and benches take most. Cuts that keep every check are left to the CI
budget repair: a constraint grid of one data slew, fewer rounds from a
narrower bracket, and one fault build shared by the two latch faults.

The divider's mend
------------------

The mend clocks the div2 bench's three dividers through their own clock
buffers, starts the divider's rate study at 1 GHz, and doubles the clock
buffer. One whole run of ``bash .ci/run`` on a fresh clone of commit 2d6169d
on eight cores, timed as above, passed with exit 0 in 17 min 39 s and 54.2
CPU minutes (2977 s user, 276 s system). The figures below stand beside the
sequential step's eight-core run of cda871b.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Step
     - Wall, 8 cores
     - CPU, 8 cores
     - CPU, 8 cores, cda871b
   * - cells
     - 23 s
     - 24 s
     - 25 s
   * - extract
     - 2 s
     - 7 s
     - 8 s
   * - kpex
     - 33 s
     - 34 s
     - 42 s
   * - lib
     - 107 s
     - 650 s
     - 983 s
   * - crosscheck
     - 19 s
     - 37 s
     - 44 s
   * - div2-rate
     - 102 s
     - 148 s
     - 28 s
   * - block
     - 53 s
     - 64 s
     - 60 s
   * - unit
     - 104 s
     - 337 s
     - 422 s
   * - signoff
     - 419 s
     - 1540 s
     - 1491 s
   * - block-checks
     - 1 s
     - 1 s
     - 1 s
   * - block-signoff
     - 87 s
     - 196 s
     - 218 s
   * - datasheets
     - 95 s
     - 197 s
     - 226 s
   * - whole run
     - 17 min 39 s
     - 54.2 min
     - 59.4 min

The rate study's ladder now has up to ten rungs a corner from 1 GHz, and
each deck simulates three clock paths of a buffer and a clock buffer, so the
study takes 120 CPU seconds more. It climbs its two corners on two threads
and stands alone on the run's path, where it adds 85 s of wall. The
characterisation took 333 CPU seconds less than in the run of cda871b, which
the mend's cells do not explain, since the divider and the clock buffer are
characterised on the same grids as before. We have not traced it.

A whole run of the same commit on a fresh clone pinned to two cores passed in
28 min 37 s with 50.1 CPU minutes (2845 s user, 161 s system), 2.4 CPU
minutes more than the 47.7 of f28a723 on two cores. A second two-core run, of
commit a6e72fe, which changes one sentence of the divider's datasheet and
documents alone, passed in 31 min 24 s with 55.2 CPU minutes (3140 s user,
173 s system), over the plan's 30 minutes. Nothing that runs differs between
the two, so the 2 min 47 s between them is the spread of the machine, and the
two-core wall now stands near the plan's figure either way.

Budget ahead
------------

The plan gives the sequential cells 14 CPU minutes and the clock lane with
the macro 20. On top of the 34.4 CPU minutes measured on two cores with the
block, that makes about 68 CPU minutes, or about 34 minutes of wall on two
cores, inside the plan's 50.
