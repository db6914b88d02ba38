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

The whole slice found no DC operating point at the typical corner, neither
in five minutes of gmin stepping on the first deck nor in 150 CPU seconds
after the supply was fixed (note 6). The dynamic nodes of the TSPC flops have
no DC path, and a dummy gate load in the divider with every terminal on one
supply left its thermal node singular. The slice benches now start with
``uic``. The bias is the only slow node (10 kohm and 1 pF, about 10 ns), so its
operating point is found first in a deck of the bias block alone and set as an
initial condition. Everything else settles within the first load period,
before any compared symbol.

3. Cost of the transistor lane
==============================

The first slice runs with the default sparse solver took about 11 CPU minutes
for each nanosecond simulated, far above the planned one CPU second a bit.
On the first 0.4 ns of the clock path KLU took 106 CPU seconds against 287
for the sparse solver. Both figures come from decks that were later found
unpowered (note 6), so they compare the solvers on the same matrix and say
nothing of the final cost. The slice benches use KLU. They skip the operating
point, which can fail under KLU (note 2). The planned CPU budget of the lane
does not hold, so the lane runs are the longest item of CI (note 8).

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

6. Unpowered slice
==================

The first clock-path run drew exactly zero current from its supply, and every
logic level sat near 0.45 V. ngspice had turned the node ``vdd`` on the long
slice instance line into a separate node ``{vdd}``, because a parameter of the
same name exists, so every block floated on a rail charged through its inputs.
The slice benches now name their supply node ``supply``. The supply current
(about 10 mA at typical) is a quick check that the blocks are powered.

7. Window numbering
===================

The clock-path bench first took the first mux-output edge after ld0 as the
start of window 0. The launch flops hold their power-up state until their
first clock, so that edge came three windows late and the lane would have
launched every bit into the wrong window. The window boundary is now taken
modulo one window from the ld0 edge, since window 0 opens when sel0 rises
with ld0.

8. Kit flop parasitics
======================

The full extraction puts 786 resistors and capacitors into each of the 84
kit flops, and they made up most of the slice's matrix. The flop is now
simulated with its parasitic resistors shorted and its extracted capacitance
kept (``benches/kit_cell.py``). Its 386 resistors lie between 0.00001 and 39
ohm against femtofarads, so their time constants are far below a picosecond.
In a bench of one flop at typical the clock-to-QN delay of the two views
differed by 0.5 ps (163.25 against 162.75 ps). With this view and the supply
fixed (note 6) the lane at typical simulated 7.5 ns in about 21 CPU minutes.
The full extraction was not timed again on the powered slice.

9. Pulse overlap across corners
===============================

Overlap made by skewing the AND gates' rising and falling strength moved with
gate delay, which changes by about 1.6 times from slow to fast, so it could
not stay within 10 to 15 ps at every corner. Blending adjacent phases with
inverters was worse (6 to 26 ps). A 4.2 kohm resistor in series with only the
NAND's pull-up now slows the edge that ends each pulse, and its delay into
the next gate hardly moves with the corner: the clocks bench gives 12.4, 12.2
and 12.0 ps (typical, slow, fast). The resistor is tied to the size of the
first inverter after the NAND and must be retuned with it.

10. Divider flop
================

The divider first used the usual precharged TSPC flop, whose output dipped to
0.38 V at every clock edge that left it high. Each flop is now a TSPC p-latch
and n-latch without precharge, whose output stays within 10 mV of the rails
at typical. The selects are decoded from the flop outputs rather than from
the ld nets, which keeps the unequal ld loads out of the select skew, and
adjacent selects overlap by 4 to 7 ps so that a static mux never sees a gap.
The lane figures changed with this divider (eye height at typical 12.4 mV
before, 9.9 mV after), and the datasheet quotes the run with it.

11. Retimer path select
=======================

With lat = 0 and rank 2 one half period after ckr, the data reached rank 2
only about 13 ps before its edge at slow, against a setup of about 14 ps,
because an inverter followed the path-select gate. The select is now two
AOI22 gates that give the data and its complement directly, which leaves
about 28 ps at slow.
