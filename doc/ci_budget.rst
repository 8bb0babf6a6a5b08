CI budget
=========

The plan allows CI 60 minutes on eight cores and on two, and holds the
two-core total at or below 50 minutes. ``.ci/run`` prints the wall time of
each of its steps. The table gives the steps that exist so far, from two
runs of ``bash .ci/run`` on fresh clones with an empty HOME and CI=true on
the eight-core development machine, the second pinned to two cores with
``taskset -c 0,1``. Both runs were of the commit that added the bias slice's
documents, and both ended in SIGNOFF OPEN with every open item in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 8 cores
     - 2 cores
   * - setup
     - uv, the venv and its packages
     - 12 s
     - 11 s
   * - cells
     - generators of the buffer and the bias slice
     - 19 s
     - 18 s
   * - test
     - ``signoff extract``, pytest, then ``signoff run signoff/bislice.toml``
       with its two faults
     - 398 s
     - 614 s
   * - whole run
     -
     - 7 min 9 s
     - 10 min 43 s

Most of the test step is the bias bench, a 2 us transient of the extracted
bias slice with sixteen extracted buffers, which takes about 160 s at each
corner. The spec check runs it at tt and ss, and the fault that exchanges
the OTA inputs runs it again in a copy of the project, so on two cores the
faults check alone took 392 s. Characterisation, the assemblies and the
block flow are not built yet, so their rows of the plan's estimate stand.
