Datasheet of the tap and end slice bislice_tap
==============================================

Design
------

bislice_tap is the tap and end slice of a lane, 1.92 x 22.68 um, three rows
high. It sits in the lane's head beside the bias slice. Each row has its
substrate tap under the VSS rail and its well tap under the VDD rail, the
NWell band and both bias tracks, so the lane's rails, wells and Metal3 tracks
run through it, and Metal4 straps join the rails of its rows as in the bias
slice. It holds no device.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - Metal1 rails at 7.56 and 22.68 um, joined inside by Metal4, with via
       stacks to Metal5 pads
   * - VSS
     - supply
     - Metal1 rails at 0 and 15.12 um, joined inside by Metal4, with via
       stacks to Metal5 pads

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

.. list-table:: Specification rows of bislice_tap (sign-off run)
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``tap_supply_current``
     - Current drawn from VDD by the extracted tap slice
     - 0 nA
     - 0 nA
     - at most 1 nA

Cases that missed
-----------------

No row missed its limit at any corner that was run.

Views
-----

The Liberty files give the slice its area, 43.55 um\ :sup:`2` at tt and 43.55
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
