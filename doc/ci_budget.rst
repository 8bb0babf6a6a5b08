CI budget
=========

The plan allows CI 60 minutes on eight cores and on two, and holds the
two-core total at or below 50 minutes. ``.ci/run`` prints the wall time of
each of its steps. The table gives the steps that exist so far, from two
runs of ``bash .ci/run`` on fresh clones with an empty HOME and CI=true on
the eight-core development machine. The eight-core run was of commit 06e860c,
which brought the characterisation, the models and the datasheets. The
two-core run, pinned with ``taskset -c 0,1``, was of the next commit f0b7bde,
which changed documents only. Both ended in SIGNOFF OPEN with every open item
in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 8 cores
     - 2 cores
   * - setup
     - uv, the venv and its packages
     - 9 s
     - 10 s
   * - cells
     - generators of the buffer and the bias slice
     - 17 s
     - 18 s
   * - test
     - ``signoff extract``, klayout-pex, the characterisation at tt and ss,
       the models, pytest, ``signoff run signoff/bislice.toml`` with its
       three faults, and the datasheets
     - 499 s
     - 774 s
   * - whole run
     -
     - 8 min 45 s
     - 13 min 23 s

Inside the test step, pytest took 88 s on either machine, since it runs one
test at a time; the Verilog transport test in Icarus and Verilator is half
of it. The datasheets' rate ladder and transfer sweeps took 16 s on eight
cores and 63 s on two. The bias bench is still the largest item: a 2 us
transient of the extracted bias slice with sixteen extracted buffers, about
160 s at each corner, which the spec check runs and the fault that exchanges
the OTA inputs runs again in a copy of the project. The fault of the
characteriser's thresholds characterises the buffer again in its copy. On
two cores the faults check took 391 s.

The assemblies and the block flow are not built yet, so their rows of the
plan's estimate stand.
