.. ==============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==============================================================================

=====================
orodac design notes
=====================

Each note records a failure met while the slice was built, its cause and the
fix taken. Figures name the run that gave them and come from schematic
simulation unless the note says otherwise.

1. Behavioural bring-up
=======================

Behavioural stand-ins for the slice's blocks (B-source gates and switch
latches) never reached an operating point in ngspice. Their latches have two
stable states and the sigmoid outputs gave gmin stepping nothing to follow. The
stand-ins were dropped, and the lane was brought up directly on the first-cut
transistor blocks. No stand-in is kept in the project.

2. No operating point for the slice
===================================

The whole slice found no DC operating point at the typical corner in five
minutes of gmin stepping. Two things caused it: the dynamic nodes of the TSPC
flops have no DC path, and a dummy gate load in the divider with every
terminal on one supply left its thermal node singular. The slice benches now
start with ``uic``. The bias is the only slow node (10 kohm and 1 pF, about
10 ns), so its operating point is found first in a deck of the bias block
alone and set as an initial condition. Everything else settles within the
first load period, before any compared symbol.

3. Cost of the transistor lane
==============================

With the default sparse solver the slice ran at about 11 CPU minutes for each
nanosecond simulated, far above the planned one CPU second a bit. Each kit
flop carries 786 extracted resistors and capacitors, and the 84 launch and
readback flops make up most of the matrix. KLU cut the cost by a factor of 2.7
on the first 0.4 ns of the clock path. The planned CPU budget of the lane does
not hold, so the lane runs are the longest item of CI.

4. Return loss of the first DAC cell
====================================

The first cut of the DAC cell gave a differential return loss of 3.7, 3.1 and
4.2 dB (typical, slow and fast, return_loss bench) against 7 dB. The
idle branches' internal nodes hang on the pad through their conducting data
device, which adds 370 to 480 fF a side at slow against a 62 fF allowance.
Switches small enough to meet 7 dB (6 fins a unit) let the current source fall
out of saturation, and the slow swing drops below 0.30 V. The row stays on the
pending list, and this run is recorded as its first attempt.

5. Gate loads above their budget
================================

Holding the current-source drain at 0.20 V at slow needs 24 fins a unit for
each data device and 40 for each pulse switch, against the 12 and 12 that the
retimer and pulse generator were first sized for. The pulse generator was
checked with the real load (1240 fins a pulse): overlap stays 13.2 ps at
typical and 12.9 ps at slow, and its edges slow to 7.4 and 10.1 ps.
