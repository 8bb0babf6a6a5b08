Datasheet of the filler bislice_fill
====================================

Design
------

bislice_fill is the filler of a row, 0.96 x 7.56 um, two width grids. It holds
only what every slice draws, the rails with their via stacks, the taps under
them, the NWell band and both bias tracks, so a gap in a row keeps its wells,
rails and tracks continuous. One width grid would leave the pSD of its tap
strip under the kit's minimum area when the filler stands alone.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - Metal1 rail centred on the top edge, with via stacks to Metal5 pads
   * - VSS
     - supply
     - Metal1 rail centred on the bottom edge, with via stacks to Metal5 pads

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

Measured rows
-------------

The tapfill bench holds the extracted tap slice and the extracted filler, each
on a supply source of its own, and prints the current that each draws from VDD
at the operating point. A slice with no device must draw none, so a row fails
on a short or a stray device that the extraction keeps. The figures come from
the sign-off run.

.. list-table:: Specification rows of bislice_fill (sign-off run)
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``fill_supply_current``
     - Current drawn from VDD by the extracted filler
     - 0 nA
     - 0 nA
     - at most 1 nA

Cases that missed
-----------------

No row missed its limit at any corner that was run.

Views
-----

The Liberty files give the slice its area, 7.258 um\ :sup:`2` at tt and 7.258
um\ :sup:`2` at ss, and its supply pins, with no signal pin and no leakage.
The Verilog model has the supply pins alone, under USE_POWER_PINS.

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
       was open. The values are in ``build/signoff/bislice/spec/values.csv``.

What was not run
----------------

The ff corner was not run. The well and substrate tie resistances were not
extracted, since the sign-off extraction gives capacitance only.
