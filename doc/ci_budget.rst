CI budget
=========

The plan allows CI 60 minutes on eight cores and on two, and holds the
two-core total at or below 50 minutes. ``.ci/run`` prints the wall time of
each of its steps. The table gives the steps that exist so far, from two
runs of ``bash .ci/run`` on fresh clones of commit c02fab1, which brought the
converters, the tap and fill slices and the bit row, with an empty HOME and
CI=true on the eight-core development machine. The second run was pinned to
two cores with ``taskset -c 0,1``. Both ended in SIGNOFF OPEN with every open
item in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 8 cores
     - 2 cores
   * - setup
     - uv, the venv and its packages
     - 12 s
     - 17 s
   * - cells
     - generators of the seven cells
     - 22 s
     - 29 s
   * - test
     - ``signoff extract``, klayout-pex, the characterisation at tt and ss,
       the models, the cross-check of the converters, pytest,
       ``signoff run signoff/bislice.toml`` with its five faults, and the
       datasheets
     - 988 s
     - 1544 s
   * - whole run
     -
     - 17 min 3 s
     - 26 min 30 s

The faults check is now the largest item, 446 s on eight cores and 765 s on
two. Three of its five faults rebuild a copy of the project: the exchanged
OTA inputs run the 2 us bias bench again, and the planted threshold case at
15% and 85% characterises the four cells with logic again. The one at 10% and
90% stops partway through the characterisation and is a listed miss
(``signoff/pending``). The characterisation itself took
63 s and 202 s, the spec and logic checks about 177 s and 230 s, pytest
219 s and 201 s, since it runs one test at a time, and the buffer
datasheet's rate ladder and transfer sweeps 16 s and 62 s.

The assemblies and the block flow are not built yet, so their rows of the
plan's estimate stand.
