.. ==============================================================================
.. eye_height.rst  attempts at the far-end eye-height row
.. ==============================================================================

Eye height attempts
===================

The row asks for a smallest far-end eye of at least 25 mV over the
transistor lane's 127 symbols at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Figure (eye_height_mv, tt / slow / fast)
     - Run
   * - 1
     - First-cut DAC cell (data pair on a pulse switch), output stage without
       peaking, level codes 0, 10, 20, 30, fixed presets (−1, 24, −6) that
       zero-force the channel alone.
     - 9.9 / −2.5 / 17.0 mV (schematic)
     - ``signoff run signoff/orodac.toml`` in ``.ci/run`` on commit 231717d
   * - 2
     - Gating ANDs with one switch a side on the current source, T-coil
       output network, pulses sized for their load. The lane still used
       codes 0, 10, 20, 30 and the presets (−1, 24, −6).
     - 33.9 / 29.9 / not run (schematic)
     - ``signoff sim signoff/orodac.toml lane --corner tt|slow`` on the
       circuits of commit 7c4d939, lane bench of commit 05d0333
   * - 3
     - The same circuits, with the phase, level codes and preset that the
       logic found on the corner's model: codes 2, 11, 20, 29 (the trim's
       best ratio, 27 codes of span) and preset 3 (0, 22, −9), which the
       model chose by its eye at 1e-12.
     - 23.8 / 28.4 / 19.0 (schematic)
     - ``signoff sim signoff/orodac.toml lane --corner X`` on the commit that
       carries this record

Attempt 3 lost about 10 mV at typical against attempt 2. The trim keeps the
set of best ratio however small its span, and 2 to 29 spans 27 codes where 0
to 30 spans 30, about 10% of the eye. The preset of largest eye at 1e-12
keeps a main tap of 22 where (−1, 24, −6) keeps 24. The next attempt lets the
trim prefer the widest span among sets within a small margin of the best
ratio, and compares the model's preset choice with the transistor eye at
typical.
