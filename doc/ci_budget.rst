CI budget
=========

The plan allows CI 60 minutes on eight cores and on two, and holds the
two-core total at or below 50 minutes. ``.ci/run`` prints the wall time of
each of its steps. The table gives the steps that exist so far, from two
runs of ``bash .ci/run`` on fresh clones with an empty HOME and CI=true on
the eight-core development machine, the second pinned to two cores with
``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 8 cores
     - 2 cores
   * - setup
     - uv, the venv and its packages
     - 6 s
     - 6 s
   * - cells
     - generators of every built cell
     - 11 s
     - 11 s
   * - test
     - pytest, then ``signoff run signoff/bislice.toml``
     - 23 s
     - 37 s

The test step of the eight-core run came before the pin-moved fault was
added to the configuration. That fault copies the project and rebuilds it,
which added about 18 s to ``signoff run`` on eight cores when it was run
alone. Characterisation, the assemblies and the block flow are not built
yet, so their rows of the plan's estimate stand.
