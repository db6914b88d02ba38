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
