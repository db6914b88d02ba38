.. ==============================================================================
.. return_loss.rst  attempts at the return-loss row
.. ==============================================================================

Return loss attempts
====================

The row asks for a differential return loss of at least 7 dB from 0.1 to
12.5 GHz at every corner, from transistors.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Figure (rl_min_db, tt / slow / fast)
     - Run
   * - 1
     - First-cut DAC cell: data pair on top of the pulse switch, 24 data and
       40 pulse fins a unit, the output stage as 50 ohm and 150 fF a side.
       Codes 0, 15 and 31.
     - 3.74 / 3.07 / 4.21 dB (schematic)
     - ``signoff sim signoff/orodac.toml return_loss --corner X``
   * - 2
     - Gating ANDs and one switch a side on the current source (18 switch
       and 28 source fins a unit), and a bridged T-coil a side with the DAC
       node on its centre tap: 300 pH at the pad, 120 pH at the termination,
       coupling 0.4, 5 fF bridging, Q of 10 at 12.5 GHz. Codes 0, 15 and 31.
     - 14.86 / 11.79 / 19.81 dB (schematic)
     - ``signoff sim signoff/orodac.toml return_loss --corner X``

The halves of the coil were chosen on a linear model of the network with
100 to 160 fF on the DAC node and 150 fF at the pad, both spread with the
corner. Equal halves of 103 pH with a coupling of one third, the textbook
values for the DAC capacitance alone, gave about 8 dB at the slow corner in
that model, because they leave the whole pad capacitance on the line. A long
pad half absorbs part of it. The optimum of the linear model drifts toward no
coupling and a vanishing termination half, which would no longer be a
T-coil, so the coupling was held at 0.4 and the termination half at 0.4 of
the pad half, at a cost of about 2 dB at the slow corner in the model.
