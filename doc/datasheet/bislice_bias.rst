Datasheet of the bias slice bislice_bias
========================================

Design
------

bislice_bias is the replica bias of a lane, 36.96 x 22.68 um. It holds the
drop across a replica of the loads at VSW = VDD / 3, so that every CML stage
on its outputs swings by VSW and carries I_T = VSW / R_L at every corner. VBN
biases the two-high stacks of the buffers and converters, and VBNL the three-
high stacks of the latch and the divider. Its circuit and sizing are in the
design note "Bias slice bislice_bias".

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - VBN
     - bias out
     - tail gate bias of the two-high stacks, on the VBN track of each of the
       three rows
   * - VBNL
     - bias out
     - tail gate bias of the three-high stacks, on the VBNL track of each row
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

The bias bench holds the extracted bias slice with the VBN load of one data
lane, fifteen extracted buffers, and one more buffer whose supply current is
the tail current. Every figure comes from the sign-off run.

.. list-table:: Specification rows of the bias slice (sign-off run)
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Row
     - Figure
     - tt
     - ss
     - Limit
   * - ``bias_tail_current``
     - Tail current of a bislice_cmlbuf_1 on VBN, as a share of I_T = VSW /
       R_L with R_L measured at the corner
     - 100.8 %
     - 99.45 %
     - 90 to 110 %
   * - ``bias_vbn_regulation``
     - Drop across the load of the VBN replica, as a share of VSW
     - 100.7 %
     - 99.36 %
     - 97 to 103 %
   * - ``bias_vbnl_regulation``
     - Drop across the load of the VBNL replica, as a share of VSW
     - 100.5 %
     - 98.85 %
     - 97 to 103 %
   * - ``bias_vbn_startup``
     - Periods of the bench's 1 GHz clock from the end of a 1 us supply ramp
       until VBN stays within 1% of its final value
     - 0 periods
     - 0 periods
     - at most 200 periods
   * - ``bias_vbnl_startup``
     - The same for VBNL
     - 0 periods
     - 0 periods
     - at most 200 periods
   * - ``bias_step_overshoot``
     - Overshoot of VBN after a 5% step of VDD in 100 ps, with the VBN load of
       one data lane, as a share of its final change
     - 0 %
     - 0 %
     - at most 10 %
   * - ``bias_step_settling``
     - Time after the same step until VBN stays within 1% of its final change
     - 0.8966 ns
     - 26.08 ns
     - at most 100 ns

Cases that missed
-----------------

No row missed its limit at any corner that was run.

Start-up and supply step
------------------------

The supply of the bench ramps up in 1 us, holds until 1.3 us and then steps up
by 5% in 100 ps. The plot shows VBN and VBNL during the ramp and hold, and
their change after the step, from the waveforms of the bias bench that the
sign-off run wrote at tt and ss.

.. figure:: bislice_bias_startup.png
   :alt: VBN and VBNL during start-up and after a 5% supply step, from the bias bench of the sign-off run

   VBN and VBNL during start-up and after a 5% supply step, from the bias bench
   of the sign-off run.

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
       was open. The values are in ``build/signoff/bislice/spec/values.csv``
       and the waveforms in
       ``build/signoff/bislice/spec/bias/tt/bias_waves.txt`` and
       ``build/signoff/bislice/spec/bias/ss/bias_waves.txt``.

What was not run
----------------

The ff corner was not run, and no mismatch was simulated. The VBNL replica was
not checked against a latch, since the latch is not built yet.
