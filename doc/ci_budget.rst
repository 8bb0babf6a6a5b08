CI budget
=========

The plan allows CI 60 minutes on eight cores and on two, and holds the
two-core total at or below 50 minutes. ``.ci/run`` prints the wall time of
each of its steps. The table gives the steps that exist so far, from two
runs of ``bash .ci/run`` on fresh clones with an empty HOME and CI=true on
the eight-core development machine, the second pinned to two cores with
``taskset -c 0,1``. Both runs were of the commit that added the template
review rows.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 8 cores
     - 2 cores
   * - setup
     - uv, the venv and its packages
     - 6 s
     - 7 s
   * - cells
     - generators of every built cell
     - 10 s
     - 10 s
   * - test
     - pytest, then ``signoff run signoff/bislice.toml`` with its fault
     - 36 s
     - 37 s

Of the test step, about 18 s go to the pin-moved fault, which copies the
project and rebuilds it. Characterisation, the assemblies and the block flow
are not built yet, so their rows of the plan's estimate stand, and the
two-core benchmark of a whole run stays open in ``signoff/pending`` until
they are.
