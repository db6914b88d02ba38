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
     - ``signoff sim signoff/orodac.toml lane --corner X`` on commit abc1a22
   * - 4
     - The trim keeps the widest code set among those whose ratio lies within
       0.03 of the best, which gives codes 0, 10, 20, 30 at every corner. The
       comparator, ladder and sense switch now load the DAC node in the
       slice. Preset 3 (0, 22, −9) as the model chose it.
     - 29.4 / 32.3 / 23.4 (schematic)
     - ``signoff sim signoff/orodac.toml lane --corner X`` on the commit that
       carries this record
   * - 5
     - Full-scale trim in the bias (5-bit code, (35 + code)/50 of the
       current at code 15), set at start-up by the logic's swing step so
       that the far end swings 0.40 Vppd × VDD / 0.70 V. The lane runs at
       the code that the logic found on the model (26 at fast), codes 0,
       10, 20, 30 and preset 3.
     - fast 27.1 (schematic), 0 symbol errors in 127, eye width 0.488 UI
     - ``signoff sim signoff/orodac.toml lane --corner fast`` on the circuits
       of commit 8fe59de

Attempt 3 lost about 10 mV at typical against attempt 2. The trim keeps the
set of best ratio however small its span, and 2 to 29 spans 27 codes where 0
to 30 spans 30, about 10% of the eye. The preset of largest eye at 1e-12
keeps a main tap of 22 where (−1, 24, −6) keeps 24.

Attempt 4 meets the row at typical and slow and leaves fast 1.6 mV short.
The fast corner's swing is 0.340 Vppd against 0.390 at typical, because its
terminations are 15% lower, and that alone costs about 13% of the eye. The
model's eye at fast (25.6 mV over the same symbols) has 0.6 mV of margin, so
the model does not show the miss by its own figure either. The preset that
the model chooses by the eye at 1e-12 keeps a main tap of 22. A replay of the
same symbols and codes on the model of fast with preset 6 (−1, 24, −6) gave
32.9 mV against 25.6 mV with preset 3 (model, lane bench of commit abc1a22),
but preset 6 has the smaller eye at 1e-12 once noise and jitter are added.
The next attempt weighs the preset choice at fast against the transistor
eye.

Attempt 5 meets the row at fast. The trim raises the fast corner's far-end
swing from 0.340 to 0.414 Vppd (swing bench at code 25), and the eye follows
it. The doubled-wire lane at fast in the same run gave 27.0 mV.
