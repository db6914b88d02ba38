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

12. Bias check at half the reference current
============================================

The plan expected half the reference current to pass the bias check and be
flagged by the trim. On the logic's model with the planned operating table,
outn at code 31 then lies 4.6 to 9.1 mV above the ladder tap nearest
0.85 VDD at every corner (model, parameters of tests/cases), so the sequence
stops in the bias time-out instead. Either way
it ends flagged with the reset level codes. The bench keeps a half-current
case that expects the flag the model predicts, and a case at 60% of the
current, which passes the bias check and is flagged by the trim's full-scale
window.

13. Static levels of the model
==============================

The model's first level run held quarter 0 on and drove both data inputs of
the other quarters low. Each of their gating NANDs then had a floating stack
node, and the operating point at code 31 failed to converge through gmin
stepping, source stepping and the transient start. The level and impedance
runs now give every quarter the same data, as the swing bench does.

14. Noise tail of the statistical eye
=====================================

The first statistical eye binned the Gaussian noise on the ISI grid (four
bins a sigma). Its bathtub test read 4.7e-4 where a lone 3.3-sigma tail
gives 4.3e-4, because a binned Gaussian overstates a steep tail. The noise
tail is now summed exactly over the ISI bins, and the test reads within 1%.

15. Readback enable
===================

The capture flops of the readback run on ckb and take r1 once a load period,
so their enable must change well away from the chosen ckb edge. At typical
ld0 rises 29.8 ps after ck0 and ckb 28.7 ps after its own phase, so for
s = 2 ld0 changes within about 2 ps of the capturing edge. For s = 2 and 3
the enable is therefore ld0 retimed on ck180. The retimed enable first came
within 37 ps of a ckb edge of s = 3 at typical, because it arrived about
11 ps early and its fall came 12 ps before the rise. Four inverters of
skewed strength fixed typical, but the skew grew with the slow corner, and
the enable then came within 26.7 ps of a ckb edge of s = 2 there. A pair of
balanced inverters now delays the retimed enable, and the readback sweep of
the clock-path bench gives at least 39 ps at slow (s = 0, on ld0).

16. Kit flop inside a leaf cell
===============================

The readback leaf first held its four kit flops. signoff then put the kit's
full extraction into the leaf's netlist, ahead of the capacitance-only view
that ``benches/kit_cell.py`` makes, and ngspice kept the first definition for
all 84 kit flops of the slice. The kit flops now stay in ``slice.sp``, and
the leaf ends at the held values.

17. Runt clocks when s changes
==============================

A change of s while the clocks run leaves runt pulses on ckr and ckb. In the
readback sweep of the clock-path bench s changes 60 ps before ld0, and the
load period that follows read back correctly at every corner run, because
the last enabled capture rewrites the held value. A change at another time
can leave a wrong value held, so the training logic must drop the readback of
the load period in which s changes.

18. Source drain against switch headroom
========================================

With 16 switch fins a unit the current-source drain sat at 0.198 V at the slow
corner's lowest pad. Eighteen fins hold it at 0.23 V, and the conducting
switch keeps 0.22 V there. At the fast corner the switch gate sees 70 mV more
drive, so the same switch keeps only 0.167 V from drain to source at code 31
(swing bench, schematic). No single size meets 0.20 V at both corners. The
fast switch stays in saturation, as its systematic INL of 0.009 LSB shows, so
the size is kept for the slow corner.

19. Full scale follows the current-source drain
===============================================

The larger switch raised the current-source drain, and the source's output
resistance turned that into 8.19 mA of full scale at typical. The bias enable
switch was widened from 7 to 12 fins, which puts the reference drain back
near the cell source drain and gives 7.99 mA at typical. The spread that
remains, 7.71 to 8.20 mA from slow to fast, follows the drain.

20. Equal T-coil halves leave the pad on the line
=================================================

A symmetric bridged T-coil hides the DAC node but leaves the whole pad
capacitance on the line, which gave about 8 dB at slow in a linear model.
Unequal halves (300 pH at the pad, 120 pH at the termination, coupling 0.4)
absorb part of the pad as well and give 11.8 dB at slow on transistors. An
unconstrained fit drifts toward no coupling and no termination half, which is
no longer a T-coil, so the coupling and the ratio were held.

21. Tail recharge after each hand-over
======================================

During the 12 to 16 ps overlap both switches of a hand-over are on, the tail
rises by 50 to 70 mV, and it hands the charge back when the first switch
opens. The output current shows a 13 to 19% dip about 9 ps wide after a
matching bump, whatever the data. The tail never falls below its static
value, so the current source does not drop out. The net charge per hand-over
was 1 to 5 fC against about 170 fC in a UI.

22. Doubled wire loads break stream 3 at slow
=============================================

With every wire load doubled, the slow lane made 48 symbol errors in 127.
Probed waveforms show the true output d3 of stream 3 one clock period late in
all five cells while d3b is on time, so both gates of quarter 3 see the same
bit. Pulses, ckr, the static-mux outputs and the other data pairs move by
less than 18 ps. The cause lies in the retimer's rank 2 and is not yet found.

23. Gate steps at DC fall back to gmin stepping
===============================================

Every step of a gate input in an operating-point run of the DAC fell back to
gmin stepping, about 400 iterations a code, and some points failed outright.
A DC sweep across ladder codes failed too. The dac bench therefore holds each
code for 2 ns behind a 5 ps edge in one transient a sample and reads the
level at the end of the hold, and the ladder bench takes a fresh operating
point a tap. With 20 ps edges the held levels agreed with DC within
0.034 LSB at typical.

24. Time step too small at fast
===============================

Fast-corner transients of the dac bench stopped with "timestep too small" at
the reference node for data edges of 20 to 60 ps. The bench now uses 5 ps
edges, and a run that stops is retried with other solver settings.

25. Comparator offset from kickback
===================================

The first comparator showed 2 to 6 mV of offset, because kickback recovered
unequally through the ladder's 60 kΩ tap and the 25 Ω DAC node. Input
switches now track while the clock is low and open before evaluation, onto
50 fF hold capacitors, and the offset is below 0.06 mV at every corner.

26. Output latch hysteresis
===========================

A NAND latch on the StrongARM outputs loaded them by its state and gave
hysteresis. One inverter a side and a NOR latch replaced it.

27. Leaking pull-downs at 125 °C
================================

The input-gate pull-downs of the comparator leaked at 125 °C and read the tap
0.67 mV low in both swap states, which the swap cannot cancel. They were
removed.

28. Ladder tap error at slow
============================

At 125 °C the off switches of the tap tree leak, so the tap error reaches
2.6 mV and the step across the top bit 2.3 mV at slow, against 1.1 mV
(ladder_dc bench, schematic). Stacked switches brought it to 1.6 mV and
2-fin PMOS switches made it worse. The trim reads taps only up to about
0.87 VDD, so a ladder whose top lies near 0.9 VDD would halve the span that
leaks. That change moves the logic's bias tap and is not made yet.

29. Lane stopped on a closed eye
================================

With every wire load doubled at slow, the transistor eye closed (−59.6 mV)
and the lane script stopped in its model comparison, because the agreement
figure is undefined for a closed eye. Its other figures were lost with it, so
the doubled-wire rows read unmeasured. The lane now prints every figure and
leaves out only model_eye_error_pct when the eye is closed.

30. Trim kept a narrow code set
===============================

The trim kept the set of strictly best ratio, codes 2, 11, 20, 29, at every
corner. The levels are read in half taps, so several sets come within 0.01 to
0.025 of the best, and the best fell on a set that spans 27 codes where 0, 10,
20, 30 spans 30. The far-end eye missed its row at typical (23.8 mV) and fast
(19.0 mV). The trim now scans the candidates twice. The first scan finds the
best ratio, and the second keeps the widest set within 0.03 of it that is not
below 0.93 unless the best is. On the model of each corner the logic now keeps
0, 10, 20, 30 at ratios of 0.985 (typical), 0.983 (slow) and 0.976 (fast), and
the model's replay eye over the lane's 127 symbols grows from 26.4 to 30.5 mV
at typical, from 30.5 to 34.7 mV at slow and from 21.6 to 25.6 mV at fast.

31. Ladder switch leakage and settling
======================================

The leak of note 28 is the off PMOS of each tap switch, 22 nA a fin across
128 mV near VDD at slow. The off NMOS does not leak, because every tap lies
above 0.6 VDD and its gate sits 0.4 V below its source. With only the switch
PMOS changed to the kit's sram device, which leaks about 100 times less for
1.5 times the resistance, the binary tree read 0.03 mV at slow. Its eight
switches in series then kept the comparator's hold capacitor 47.6 ns from
settling within 0.1 step of a full-scale tap change at slow, where the slvt
tree took 41.6 ns, against the 41 ns that the sequencer waits at a new point.

The ladder now selects in two levels. Fine switches put tap 16 g + f on bus
g and coarse switches put one bus on the output, so the path has two
switches. The switch PMOS is the sram device, each switch has four fins and
the string has 20 Ω a step (51 µA at typical, 63 µA at fast), so every tap
lies below 3.7 kΩ at slow. The tap error at slow is 0.10 mV, the steps lie
between 0.954 and 0.971 mV, and the hold capacitor settles within 0.1 step
in 8.8 ns (6.1 ns at typical). Select decoders of rvt or lvt devices found
no operating point at fast, so the decoders are slvt. With en low the ladder
draws 2.7 µA at slow, where the binary tree drew 0.86 µA, and 7 nA of it is
the footer, which is rvt.

The ladder_dc bench now loads the tap with the sense switch and the
comparator, tracking, and reads the hold node as well. With the DAC node
held at 0.8 VDD, the comparator's off crossed switch moved the taps by up
to 0.73 mV at slow. The bench therefore sets the DAC node to each ideal tap,
where the decision flips, and the hold node then reads within 0.11 mV.

Within a bisection the sequencer raises the comparator clock two load periods
(2.56 ns) after it changes the tap. After a change of 64 taps the hold node is
still 6.8 mV from its final value at slow, 2.5 mV at typical and 0.6 mV at
fast, so a decision near a level can err by up to 7 taps at slow. Settling to
half a step takes about 6 ns at slow, which needs five load periods before the
comparator clock. A decision now takes twelve load periods, and the
comparator clock rises nine periods (11.5 ns) after the tap changes.

32. Comparator clocked after a time-out
=======================================

With the comparator clock moved to the ninth period of a decision, the
cocotb cases with IREF at zero and halved found the clock asserted one period
after the bias time-out, when comp_en had already fallen and the comparator
was isolated. The clock is a register set from the decision count, and the
time-out can fall on any count. Both time-outs that leave a decision now clear
the clock with the state.

33. Trim path bench start-up
============================

The slice has no DC solution, so the trim_path bench starts from initial
conditions taken from an operating point of the trim path alone. The
devices' internal nodes take no initial condition, and the first step of
the run drew milliamps from the ladder string, which pulled tap 0 from
0.44 V to 0.30 V and took nanoseconds to recover through the hold capacitor.
The decisions are placed at 5.0 and 7.6 ns and judged against the voltages
that the comparator tracked, and the tap error that the bench prints
includes that recovery.

34. Phase choice across the wrap
================================

With every wire load doubled, the slow lane trained phase 0 and sent 21 wrong
symbols in 127, all but four on stream 0. The model passed phases 0, 2 and 3
(pass mask 1101), and the sequencer's table kept phase 0, next to the failing
phase 1, where its sample lies 24 ps from a window edge. The middle of the
three is phase 3 (64 ps). The two masks whose passing run wraps from 3 to 0
(1101 and 1011) had their choices exchanged in the table, while the model's
own choice was right, and no logic case had a failing phase inside that run.
The table is corrected and a cocotb case covers both masks.

35. Half-period transfer from rank 1 to rank 2
==============================================

With the phase choice corrected, the doubled-wire lane at slow trained
phase 3 and still sent 19 wrong symbols in 127, now mostly on stream 3. At
phase 0 the failures had been on stream 0. Both are the stream whose rank 2
follows the ckr phase by half a period. The phase select delays ckr by about
37 ps at slow, so that rank-2 edge comes 43 ps after ckr, and rank 1's
clock-to-Q (26.5 ps with doubled wires), the select gate and rank 2's setup
do not fit. A probed rerun at phase 0 showed stream 0's select outputs
reaching rank 2 only 3 to 16 ps before its edge, in both the weight-16 and
weight-1 cells. The model's window test sees only rank 1 and passed every
such phase. That stream now also goes through the latch and waits a period more,
and the logic's window shift and latch enables follow.

The retimer bench had placed its rank-2 clocks 17 ps behind ckr. At the
phase select's 37 ps, the quarter-period stream, which takes the latch output
about 83 ps after ckr falls, came out with a 71.5 ps clock-to-Q and 31 ps of
skew between its true and complement outputs at slow with doubled wires. The
latch devices go from one fin to two, which gives 40.3 ps and 3.8 ps there
(retimer_tran), and the bench now places rank 2 at the phase select's slow
delay with both streams latched.

36. Full-scale trim lost a third of its step
============================================

The first cut of the trim took IREF into an NMOS diode of 50 two-fin units,
mirrored 35 fixed units and the selected binary groups into a PMOS diode, and
turned that current round with a 1:1 PMOS mirror into the reference diode.
Its full-scale current rose only 55% to 74% of the planned 2% a code (DC
runs of the swing bench's DAC with every code of the trim, slow and typical),
so the swing step's one calculation fell 3 codes short at slow and its
second reading could not confirm it. The input diode ran at 1 uA a fin with
its Vds 0.15 V below the array's, and the PMOS mirror's two drains moved in
opposite directions with the current, 8.6% of gain across the codes.

The input is now a PMOS diode from which the bench draws IREF, and the trim
array of PMOS units feeds the reference diode directly, so one mirror and
its Vsd mismatch are gone. One fin a unit at 2 uA keeps the diode's Vsg
within 0.15 V of the array's Vsd. The array's larger Vsd still gives it 8%
more current a unit, so the diode holds 54 units instead of 50 and code 15
gives 8.0 mA at typical. The step is now 82% to 90% of 2% a code over the
codes that each corner uses (below 15 at slow, above it at fast), and the
swing step confirms its first code at every corner (codes 17, 10 and 25 at
typical, slow and fast, 8.26, 7.03 and 10.0 mA, in the same DC runs).

37. Bias check at the reset full-scale code
===========================================

With the full-scale trim in place, the bias check first ran at the reset
code 15. Half the reference current then left outn at code 31 only 1.0 to
2.7 mV above the check tap at the three model corners, so the sequence
stopped in the bias time-out right at the edge of the check, as note 12 had
found with the fixed current, and never reached the swing step that is meant
to flag a weak reference. The check only has to see that current flows, so
the sequencer now drives the full-scale code to 31 for the bias step and
returns to the register's code, with its settle, when the swing step starts.
The lowest reference current that passes is then 0.38 to 0.39 of nominal on
the model parameters, and half the current ends with the swing flag and the
trim's range flag at every corner (cocotb cases on model/params, logic bench).
At slow the full scale lies 3 counts below the window's lower limit, so that
corner's flag holds by a small margin.

38. Swing step one rounding from its flag
=========================================

The swing step computes its code once from a reading at code 15 on the
assumption that the current is linear in the code, and confirms it with a
second reading. The bias's current rises only 82 to 90% of the ideal 2% a
code (note 36), so a first answer far from 15 falls short. At fast the model
bench's readings of outn were 90.68 ladder steps at code 15 and 106.13 at
code 25 (model bench, fast). On the model with those points, the logic's
whole-half-tap readings answered 24 and then 26, two codes apart, and the
step ended flagged with a current that was fine, while the transistor rule
of the decks answered 25 and 26 and passed. The margin was one rounding.

The step now reads a third time when the second answer lies more than one
code from the first, and keeps the second answer when the third confirms it
(fast: 24, 26, 26). A third answer that still moves on ends the step flagged.
The model also takes its full-scale dependence from the measured readings
(full_scale_steps in the parameter files) instead of the ideal law, so the
logic on the model reads what the transistors give.

39. Trim-path readings and the hold node
========================================

The trim_path bench took its second decision 0.64 ns after the swap, where
the sequencer allows 5.76 ns from a tap or swap change to the comparator
clock, and averaged the sense node's samples as they fell. Two runs 7 taps
apart then differed by up to 2.7 mV in a level, which a 25 Ω node cannot do.
The hold capacitor kept part of the previous voltage, and the plain mean of
unevenly spaced samples over 53 to 61 mV of hand-over ripple misread the
level by up to 1.9 mV. The bench now follows the RTL's decision timing,
takes time averages and probes the DAC node. The two runs agree to 0.013 mV,
and a gap of 1.0 to 2.0 mV below the DC level remains at the DAC node itself
(trim_path at every corner, schematic), which is on the pending list.

40. Levels with clocks running
==============================

With clocks running and the sequencer's timing, trim_path found the DAC node
at code 31 1.12, 1.98 and 0.98 mV below the model's DC level at typical, slow
and fast (note 39), while the idle side matched. The DC levels hold quarter 0
on alone. In the slice adjacent quarter pulses overlap at the switch gates,
so for part of every quarter two switches of a cell conduct in parallel and
the tail rises. The 20 nm current source has a low output resistance, so the
higher tail gives more current. In an operating point of the dac bench's
deck at typical with quarters 0 and 1 both held on (a one-off run, not a
bench), the weight-16 cell's tail rose from 0.294 to 0.366 V and its current
by 2.8%. Averaged over the clock, the tail sits 13 to 15 mV above its DC
point and the cells carry 0.44 to 0.84% more current (model bench, table
below). vbn is not the cause. In one-off 40 ns runs of the dac bench's
clocked deck at typical (ideal quarter pulses, code 31), vbn left free was
kicked by 2.8 mV at the start and was still returning to its operating point
after 40 ns with a time constant near 10 ns, while with vbn held at that
point the differential level already lay 1.40 mV above the DC level from the
fourth clock period on.

The model now takes the levels as the comparator reads them. A clocked run
through the slice's clock buffer and pulse generator holds codes 0 and 31
for a few clock periods with vbn held at its own operating point, and every
node's drop from its zero-current level is scaled by the ratio of its
clocked to its DC drop. The DC sweep keeps the shape of the 32 levels, and
the dac bench's check finds the shape unchanged with clocks running, within
0.002 LSB after gain and offset. The swing step's readings are clocked runs
too, and with them counted on the ladder (note 42) its code moved from 17
to 16 at typical, from 10 to 9 at slow and from 25 to 26 at fast, where the
lane's logic had already put fast.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, code 31)
     - Typical
     - Slow
     - Fast
   * - Weight-16 tail, DC / clocked (V)
     - 0.297 / 0.311
     - 0.253 / 0.267
     - 0.332 / 0.344
   * - Clocked over DC drop of the DAC node
     - 1.0054
     - 1.0084
     - 1.0044
   * - Model's DAC node less its DC level (mV)
     - −1.14
     - −1.73
     - −1.00
   * - trim_path's DAC node less the DC level (mV)
     - −1.12
     - −1.98
     - −0.98

The model bench's figures are at the trimmed codes 16, 9 and 26 (commit
f3ad107), trim_path's at 17, 10 and 25 (commit d7f347e). Against the clocked
levels trim_path's DAC node now lies within 0.11 mV (datasheet section 6).

41. DC points of the mismatch run
=================================

The dac bench first held every code of every quarter for 2 ns in one
transient a sample, about 20 CPU minutes a corner. As one DC sweep a sample
(a pwl() table of every source in a swept state variable) Newton from the
previous point failed across nearly every gate threshold, at slow and with
mismatch even in steps of 6 mV, because the kit's model has no junction
limiting, and each failure fell back to gmin stepping at 400 to 500
iterations. Each state is now solved with the NAND and gate nodes of every
gating chain held at their logic levels through 100 Ω, and read at a point
of the sweep where the holds are released and carry no current, so the
level is that of the bare circuit. The check with clocks running first left
vbn free after 250 clock periods, and vbn was still settling with a 10 ns
time constant, which the Gray-ordered holds turned into a residual of
0.013 LSB. With vbn held at its operating point, as in the model's clocked
run, the residual is 0.002 LSB and the run needs 6 periods to start.

42. Swing step counted in ideal ladder steps
============================================

With clocked readings, the model bench's swing step ended at code 10 at slow
and 26 at fast, while the logic running on the resulting model parameters
ended at 8 and 25. The bench took each reading in ideal ladder steps of
1.4585e-3 × VDD, where the logic counts taps of the corner's own ladder,
0.63% finer than ideal at slow and 0.30% coarser at fast (ladder bench), in
whole counts of each polarity. Near the rule's half-code boundaries either
difference moves the answer by a code, and a second answer two codes away
then sends the step on to a third reading. The plant also rebuilt each
reading from the levels at the file's own code, which placed outn up to half
a tap away from where the transistors put it and changed a count.

The bench now counts every reading on the ladder and comparator offset of
its corner, as the logic does, after the ladder and comparator runs. The
parameter files keep the readings themselves (swing_readings_v), and the
plant returns them for outn at codes 15 and 31 at every full-scale code that
the bench read, so the logic on the model follows the bench's readings and
ends at its code.

43. Return-loss pads at the wrong DC levels
===========================================

The return-loss bench drove its AC port at the pads with nothing behind them
at DC, so each pad sat wherever the termination and the cells' current left
it. With the full-scale trim its swing step read those levels, found far
more than the target between codes 15 and 31 and asked for code 0, and the
impedance was taken at a current and pad voltage that no corner has. The
bench now carries the channel and the far end behind 1 H bias tees, so the
pads sit at the DC levels of the slice while the AC port still sees only the
transmitter. Rerun on the old bench at code 17, typical gave 14.96 dB against
14.02 dB with the tees (return_loss, typical, commit d7f347e).

44. Decks' swing step off the logic's code
==========================================

The swing, return-loss, clock and bias start-up decks run the logic's swing
step on their own levels. They counted each reading in ideal ladder steps of
1.4585e-3 × VDD and kept code 10 at slow, where the logic on the model keeps
9. Two causes stood behind it. The ideal step is 0.63% coarser than the slow
ladder's taps (note 42). And the decks read their levels through the RLGC
channel 1.06 ns after the clocks start: the cells' current rises 0.5% when
the quarter pulses begin to overlap, and the line's skin tail (740 ps) was
still carrying that step. At slow and full-scale code 15, outn at code 31 was
0.18 mV short of its settled level and outn at code 15 0.09 mV short; read
at 4.26 ns they were within 7 µV of the model's readings (schematic: the
swing deck of commit 44959e3, with its RLGC channel, at slow, run by hand
with readings of 1.06, 2.66 and 4.26 ns, not a committed bench).

The decks now take the channel as its DC resistance (channel_dc in the
channel deck, which is all the line is at DC, where their figures are
taken), and count each reading as the logic does: the taps below the level
on both comparator polarities, summed in half taps, on the corner's ladder
string (circuits/ladder_string.sp, written by the ladder's generator from
the ladder's own numbers). At slow and code 15 their readings equal the
model bench's to 1 µV (swing deck at slow, commit 356c1a9, with the readings
printed by hand).

They still end at code 8 at slow, one below the logic. The ladder bench
reads tap 0 and tap 255 through the tap switches with the comparator on the
tap, 12 µV above the string's bottom and 105 µV below VDD at slow, and the
decks' string leaves the switches out. outn at code 15 lies 0.03 taps (29 µV)
above a tap at slow, so the string's slightly coarser step moves the first
answer from 9 to 10, and from 10 the step goes on to 8 and stays there.
With doubled wire loads the return-loss deck's reading at slow lies on the
other side of that tap and keeps 9. The rule turns on a few tens of
microvolts wherever a reading lies this near a tap, and the logic's own
readings would turn on the same margin. Typical and fast agree with the
logic at 16 and 26 (return_loss and swing at every corner, commit 356c1a9).

Operating points through the pulse generator also fell back to dynamic gmin
stepping at about 2,000 iterations each, which made these decks 3 to 9 times
dearer than before the clocked readings. With gmin stepping off
(`.option gminsteps=0`) ngspice goes to source stepping at about 300
iterations, and the points agree within 1 nV (swing deck at typical, two
operating points each way, run by hand). The swing deck at typical fell
from 9.1 to 1.5 CPU minutes (``signoff sim ... swing --corner tt`` on
commit 356c1a9, on a loaded machine). The model's static levels deck was
tried the same way: there source stepping failed at some codes and fell
back to a transient operating point, so it keeps gmin stepping.

45. FFE table for the flow
==========================

The FFE's 96 signed products and 32 divisions by 62 took 2.34 ns of a
1.28 ns word cycle at the kit's slow corner in a trial of the stock flow
(35,207 cells for the whole logic). The products now come from a table of
the twelve tap products, each kept as 62q + r, so that an output needs two
small sums and a compare and no division. The sums and the rounding take a
word cycle each.

The first table builder formed one 6 × 6 product a load cycle and took
0.82 ns at slow against 0.64 ns (synthesis of the builder alone with the slow
Liberty and a 5% derate, before placement). A second cut with one add a cycle
still missed by 12 ps, because the 38-bit compare of the registers against
the snapshot drove the enables of every builder register. The builder now
takes ten load cycles an entry, each one add from registers, with the compare
registered, and met the same check with 130 ps to spare. An Icarus bench of
the logic bench builds 513 tables over every weight and level code and
checks every entry against integer division.

The logic-bench case of a trim finishing while PRBS7 flows failed on its
first run. The trim's codes reach the level register one load cycle after
the sequencer goes idle, and the builder's registered compare one cycle
later, so a read of the control register in between saw neither busy nor a
pending table, and the bench recorded the old map. The pending bit now
includes the live compare, and busy includes the cycle in which the trimmed
codes are loaded. With the word-clock copy taking the table on every word
edge, complete or not, the same case reads 83 of 27,816 codes that belong to
neither map (run of the case alone on that planted change, not committed).

46. Logic through the stock flow
================================

The first full runs of the rebuilt logic through the stock flow met five
failures on the way to a routed layout.

The flow's setup repair made no progress while a path stayed far from
closing. At the clock tree, 966 endpoints failed, and the worst stayed at
-1,648 ps over about 1,376 passes in 12 minutes (commit e51f1aa, 3 threads,
stopped by hand). Repair and detailed routing now stop after a fixed number
of passes (flow/config.mk), so a run that cannot close ends with its
figures.

With the whole logic synthesised flat, the sequencer's control registers
missed by as much as its search's adds. The flow's ABC script carries no
delay target, so ABC maps against the module's worst path and relaxes every
shorter path up to it. Synthesis now keeps the larger modules apart, the
search's datapath is a module of its own (tx_trim_search), and synthesis fell
from 14 minutes to under 2.

Three port paths failed at placement that no module alone shows. The host
bus ran from an input with half a cycle of budget through the address decode
into the write enables of every register (-182 ps at slow, commit b8a676e),
so the address, data and write enable are now taken into flops first. rst_n
reached about 2,900 flops from an input in half a cycle, so a synchroniser
now releases the reset from a flop, with a whole cycle for the reset tree.
The decode of s ran into the transposition ahead of the launch banks
(-289 ps), so s and the latch enables now leave from flops. After the clock
tree the registered read data still missed (-146 ps), because the tree
delays its launching edge while its output budget took no account of the
tree on the receiving side, so that budget now covers only setup and wire.

Detailed routing did not converge in the budget. The first pass on 3 threads
took 16 minutes at 8.7 GB and left 6,300 violations, and the second about 18
minutes at 9.4 GB and left 696 (commit 0d8ca8a, with repair turned off,
stopped by hand). Global routing found no overflow at 13.9% usage, so the
violations lie at the pins of a dense placement of about 27,000 cells. The
router now stops after its first optimisation pass, which left 723
violations in the sign-off run of commit d4c8133, and the row stays open.

47. FFE selections and the load clock's tree
============================================

The word-wide FFE took 13,559 of the logic's 27,128 cells. Its 32 outputs
select three table entries of 12 bits each by level, 1,152 four-way
selections a word, and ABC maps each into about five cells (a synthesis of
the selections alone gave 11,185 cells, flops included), whatever form the
selection takes in the RTL (a case, an indexed part select or a one-hot
AND-OR gave the same netlist). ABC's area script gave more cells. The FFE
now runs on sixteen lanes of the load clock, which take the first half of
a word at its word edge and the second half in the middle of the word, so
each selection serves two symbols. The FFE fell to 7,124 cells and, with
the old ratio search, the whole logic to 20,503 (synthesis in runs of the
stock flow on commits 6f76901 and bb32e66).

The first cut took the half-word select from word_toggle and the load
clock's toggle straight into the selections, and its sums missed by 326 ps
at slow after placement, 280 ps of it in the select's buffer tree (scratch
run of the stock flow on commit 5eee7bd, stopped at the clock tree). The
half word is now taken into flops, and the lanes compress the three products
to carry-save form before the adds of the next cycle. The extra stage costs
no latency: a half leaves the FFE in the period in which the word-wide FFE
gave it to the launch, both halves of a word take one table, and no case of
the logic bench changed for it.

Two transfers then missed in a scratch run of the stock flow on the
registered half word before the flops below were added (the RTL of commit
0605577 without them, not committed as such). The load clock's tree is
about 240 ps deep at slow and the word clock's about 95 ps, so the
load-to-word transfer from the source register into the word flops had 490
of its 640 ps (-9 ps after the clock tree), and enable and source now reach the word domain
through flops of their own. The full-scale code left through the sequencer's
override select with no flop (-49 ps after global route), and fs now leaves
from a flop like s and lat. The logic-bench case that writes the code reads
fs one load edge later. The launch banks take their reset release from a
synchroniser on their own clocks, because the release from the load clock
reached the bank_ck180 flops in half a period (-44 ps in the sign-off run
of commit d4c8133).

With enable one word later in the word domain, the lane's PRBS7 starts one
word later against the fixed 24 load periods after which the lane records
its launch vectors, so the transistor lane now sends the sequence rotated by
32 symbols. Its smallest eye, worst of the three corners, moved from
28.41 mV (sign-off run of commit d4c8133) to 26.34 mV, both at fast (28.23
and 28.65 mV at typical and slow), and the model's eye error, worst of the
three, from 7.9% to 16.4%, with every row still met and the same trained
settings (sign-off run of commit 8112b50).


48. Ratio search on one adder
=============================

The ratio search took 6,783 cells and 980 µm², a quarter of the logic,
because every stage of its seven-cycle pipeline held its own adds and the
cross products were built in 31-bit carry-save rows, each with its own carry
tree. The search now runs on one shared 21-bit adder, one add a load period.
The two ratio terms of a set are symmetric about 1, so the ratio is
(h - 2p)/h, with p the larger of |h + 3(s0 - s1)| and |h + 3(s3 - s2)|, and
both scans test the sign of p·wp - h·wh. That product is built from the low
bits of p and h upwards, two steps a bit, halved after each bit, so the
accumulator needs only the width of the weights. The second scan's bound,
the larger of best - 0.03 and 0.93, is formed once between the scans in 64
shift-and-add steps. The candidate sums circulate in four rings that turn on
every clock, so they need no hold logic, and each picked sum is caught as it
passes a ring's head. A set takes 49 load periods, the search 39,264 and the
trim time-out is 56,320. The module fell to 2,012 cells and 320 µm² and the
whole logic to 15,716 cells (synthesis in a run of the flow bench on commit
6f76901). The logic bench
passed with no case changed, and the old and new modules gave the same
outputs on 70 random sets of sums in an Icarus comparison that is not
committed. The logic bench now takes about 25 minutes instead of 7.5,
because every trim case runs the longer search.

With 15,716 cells detailed routing converged in its fifth pass (3,395, 360,
175, 7 and 0 violations) in 37 minutes on 3 threads at 6.1 GB, and the
router now runs up to eight passes. The same run still missed setup at slow
by 88 ps, from the search's negate flop into its shared 21-bit add, and all
137 failing endpoints lie in the sequencer and its search (run of the flow
bench on commit 6f76901, scratch folder, idle machine).


49. Readback into the logic against ld270
=========================================

rb went straight from its port into the sequencer's training compare, and
the constraints gave it 320 ps on the load clock. Timed against the
readback flops' own clock, ld270, rb changes 480 ps after ld0 plus up to
96 ps of the kit flop's clock-to-output at slow, which leaves about 64 ps
before the next load edge. The compare and the state decode behind it do
not fit there, and the routed logic of commit 6f76901 missed by 208 ps at
slow on the readback inputs when it was timed with the new constraints
(read-back of that run's database, layout figures). rb now enters four flops on the
load clock first, so training compares each reading one load period later.
A mark holds for 16 load periods and the first eight are discarded, so the
compare still reads only the steady part of each mark.

With the register the readback inputs met at both corners, +189 ps of setup
at slow and +144 ps at fast (scratch run of the flow bench on commit
f80b498, layout figures).


50. Register-file paths at slow after the clock change
======================================================

The run of the flow bench on commit f80b498, with the divider's logic
clocks, the new latencies and the readback register, failed setup at slow
on 69 endpoints, 62 in the sequencer and its search and 7 in the register
file, where the run on 6f76901 had failed only in the sequencer. Six
preset-tap flops take their value decoded from reg_wdata, which the
constraints give 320 ps of input delay on the load clock, and the decode
with its route no longer fits the other 320 ps less the clock's latency
(-26.6 ps at worst). Bit 5 of the read data misses by 18.0 ps from the pre
tap's flop through the read multiplexer. The load clock now carries 4.1 to
13.6 ps of latency. An input path launches with the late latency and is
taken with the early one, and no common clock path gives back the 9.6 ps
between them, so the inputs lost that much, and the placement moved. Not yet mended: a flop on reg_wdata before the preset decode
would give it a whole load cycle, and it belongs with the search's split
add to the next attempt at the flow's setup row, which stays pending.


51. Training expected window 0 where the transistors read window 1
==================================================================

Training passes a phase when every stream reads its mark in the window that
readback_window gives for that phase. The register reset to window 0 at
every phase, the model's parameters held no window, the plant took window
0 by default and the logic bench wrote the model's window into the
register, so the logic and the model agreed with each other at every
corner. The clock-path bench's readback sweep reads windows 0, 1, 1 and 1
at s = 0 to 3 at typical, slow and fast (runs of the clock-path bench on
commit f80b498, schematic), because the rank-1 samples of s = 1 to 3 lie in
the next window. On the transistor readback only s = 0 would have passed,
the phase with the least margin. Cause: a window assumed in the model where
it had to be measured. Fix: the register resets to windows 0, 1, 1, 1 and
the bench no longer writes it, because the logic cannot know its corner.
The model bench reads the walking one back on its clock-path run's timing
and keeps the windows and the transistor pass mask in the parameters, the
plant's check fails on a missing window, and the logic bench's reset case
fails if any corner's windows differ from the reset value.

In the sign-off run of commit e393d7e the lane at slow with doubled wires
read window 0 at s = 1, whose samples there lie beyond their half window,
and its readback passed that phase, while the logic, expecting window 1,
failed it on the model. The plant adds the rank-1 table's slip to the
window of the parameters, so keeping the window read would count the slip
twice. The parameters now keep the window that a sample inside its own
window reads at each phase (the window read less the slip), and the
transistor readback passes a phase only when its samples lie inside their
own windows.


52. A legal phase in the model that fails on transistors
========================================================

The model took a phase as legal when every rank-1 sample lay inside its
window, however close to the edge. At slow the sample of s = 1 lies 6.8 ps
after the edge where its window's data arrive (an offset of -67.8 ps
against a 74.5 ps half window), and rank 1 of stream 2 took the window
before on transistors (rank1_wrong_s1 = 1 in the clock-path run of commit
f80b498 at slow, schematic), so the transistor readback passes s = 0, 2 and
3 while the model passed all four and the logic kept s = 2 from the middle
two. The retimer bench's sweep of rank 1 gives a setup time of 10.0, 14.6
and 7.6 ps at typical, slow and fast (sign-off run of commit e393d7e,
schematic). Cause: a window edge taken as sharp, with no allowance for the
flop's setup. Fix: the model bench runs the retimer bench beside its clock
path and keeps the setup time in the parameters, a sample less than that
after the arriving edge takes the window before, and the phase margin on
that side gives up the setup time. The model then passes s = 0, 2 and 3 at
slow as the transistor readback does, and the logic keeps the middle of
the three, s = 3, the phase that the clock-path bench also chooses there.
At typical and fast the early side of s = 1 keeps 16.2 and 21.8 ps, more
than the setup time, and every phase passes as on transistors.


53. The readback's enable and capture checked against zero
==========================================================

The clock-path bench took the readback enable's margin as its distance from
the nearest ckb edge, and the capture's margin as the time from the latest
rank-1 change of the whole sweep to the capture, with no requirement of the
capture flop in either. A leaf run at slow took a ckb edge although en fell
25.3 ps before it, so the 38.0 ps that the enable of s = 0 (ld0 itself) kept
at slow was not the slack it seemed, and one late resolution of rank 1 at
the illegal s = 1 turned the pooled capture margin negative with one
block's wires doubled (findings T2 and T3 of the review). Cause: margins
measured against zero, and one figure pooled over legal and illegal
phases. Fix: the readback's leaf bench (``benches/readback_tran.sp``)
sweeps rank 1's edge and the enable's two edges past ckb on the slice's
capture flops and gives their setup and hold at each corner, an edge
counting only where h settles within 10% of its own clock-to-h; the
clock-path bench runs it beside the slice and charges each phase's enable
edges and captures, from that phase's own load period, against it, and
counts errors at legal phases only. Its first version drove rk from eight
weight-1 retimers and loaded h with the kit flops and took 14 minutes on
one core; rank-1 stand-ins (rank 1's last two stages with the latch's and
the select's inputs) and the flops' 0.56 fF gave the same figures within
2 ps at typical and take about 4 minutes.

Against the capture's 45.0 ps fall setup at slow the enable of s = 0 had
no slack, so ld0 is retimed on ck270 for s = 0, whose offset from ckb does
not scale with the corner, and a pre-select passes ld0 at s = 1 and 2 and
the retimed enable at s = 0. Taken from s0 alone, the pre-select left the
enable's pull-up at s = 2 running through a weaker path and cost s = 2
8 ps at slow; it now passes ld0 whenever s0 or s1 is set. The windows were
then read again: the enable of s = 0 lets through the ckb edges one period
later than ld0 did, so every phase reads window 1 at every corner and
readback_window resets to 1, 1, 1, 1. With that, the enable of s = 2 and
3, ld0 retimed on ck180 and then delayed 10 ps, rose 4.7 ps too late for
the capture's 59.4 ps rise setup at s = 2 at slow (clock-path run at slow
on the circuits of commit e41971a, schematic), while s = 3, whose ckb is
40 ps later, had 34.5 ps. The delay stage is gone and the select is sized
for speed, which leaves s = 2 15.0 ps and s = 3 54.2 ps at slow (the
clock-path runs on the circuits of commit 94793c4, datasheet section 4).

The bench also took the flops' power-up settling, before the first load
period, as a change of held, so the kit flop's setup figure came out too
small at typical. Only changes after the first ld0 edge count now.


54. A window moved by the rank-1 setup allowance
================================================

The readback table kept, at each phase, the window that the clock path's
timing gives the captured sample, less the window slip that the model
takes for it. With the setup allowance of design note 52 the model gives
s = 1 at slow a slip of -1, although its sample lies 6.8 ps inside its own
window by the timing, so the table kept window 2 there (model-params runs
on the circuits of commit e41971a, schematic). The plant reads window 2
less one, which is window 1, the logic's expectation, so training on the
model would have passed s = 1 at slow where the transistor readback fails
it. Cause: the allowance, which only makes a sample illegal, was also used
to move its window. Fix: the window kept is that of the stream's window
centre nearest the sample, taken as three or four streams give it, so the
allowance fails the phase and moves no window. The table now gives window
1 at every phase and corner, and the logic's pass set on the model at slow
is s = 0, 2 and 3, as on transistors.


55. The readback's capture margin lost with the divider's or retimer's wires doubled
====================================================================================

With the divider's or the retimer's wire loads doubled alone, the clock-path
bench's readback sweep at slow made one error or put the capture margin at
-40.1 ps (the one-block doubled-wire runs on commit bbad9fd). Cause: the
bench took the latest rank-1 change of the whole sweep and counted errors at
every phase, and at s = 1, which is illegal at slow, rank 1 of stream 2
samples within its setup time of the window edge and resolves late. Fix: the
per-phase figures of design note 53. In the one-block doubled-wire runs at
slow on the circuits of commit 94793c4 (``doc/results/wire_blocks.rst``,
schematic) the divider doubled leaves the legal phases 2.3 to 2.6 ps of
capture margin with no error, while the illegal s = 1 falls to -9.1 ps, and
the retimer doubled leaves 0.5 to 1.1 ps at the legal phases and -0.3 ps at
s = 1, with no error. The anomaly sat at the illegal phase.

With the readback's own wire loads doubled the leaf bench's requirements
rise with them (r1 setup 72.8 ps, en rise setup 66.8 ps at slow), and every
phase loses its capture margin (-13.1 to -14.0 ps) and s = 2 its enable
margin (-10.6 ps), though the walking one is still read back without error
at every phase. The model's equations then pass no phase, so the transistor
pass set (s = 0, 2 and 3) and the model's differ at three phases. It stays
on the pending list as readback_margin_wire2x: the capture follows rank 1
by half a clock period less rank 1's delay at every phase, so a fix needs a
faster capture stage rather than another enable.

The sweep first recorded that run as failed and dropped its figures,
because ``signoff sim`` exits 1 when a bench misses one of its rows, and the
clock-path bench now has rows. A run that misses rows has finished, so the
sweep now keeps its figures and lists the rows it missed, keeps each run's
exit code beside its log, and can judge the runs of a sweep again from
their folders (``--reread``), which gave the results above without running
them again.


56. The doubled-wire lane loses its readback capture (open)
===========================================================

In the sign-off run of commit a7a72f6 on a clean clone, the lane at slow
with every wire load doubled stopped in its clock-path run: held0, the
readback's capture of stream 0, stays at 0 V to 0.25 V for the whole
toggling run at s = 2, so the bench finds no readback capture delay and the
stretch rows eye_height_wire2x and eye_width_wire2x give no value. With the
nominal wires, and with any one block's wires doubled alone, the readback
captures at every phase (clock-path runs and the one-block sweep on commit
94793c4). The cause is not separated yet. The change to the readback in
94793c4, a faster enable select without the delay stage, moved the enable
of s = 2 about 15 ps earlier, and no doubled-wire lane ran between that
change and this sign-off run; that change is the first suspect. It stands on the pending list as
lane_wire2x_readback.


57. The slice sent every symbol inverted
========================================

With the logic's launch vectors on the launch pins as the logic emits them,
the far end decoded 3 minus the level sent, and with every launch pin at 1
the full scale went to outp. The sequencer's bias check, which holds code
31 and waits for outn to fall below its tap, would then never pass, and its
time-out would end the start-up before training and trim. Cause: the
launch flops are the kit's DFFHQNx1, whose only output is QN, and the static
mux, both retimer ranks and the CML mux keep the sense, so a launch bit of 1
steered its unit to outp and code c put 31 − c units on outn. The lane, the
trim-path and the clock-path benches each inverted the launch bits before
the slice, which stood in for an inverter that the slice does not contain,
and the logic bench's model holds the stated polarity, so no bench showed
it.

The benches now drive the logic's bits unchanged and read rb as the logic
reads it, and four new rows catch the fault. On the circuits of commit
d8bdf43, before the fix (schematic, ``signoff sim`` at one corner each): the
held-code bench at typical, every launch pin at 1 and
full-scale code 31, gave −0.247 V at the far end, both DAC nodes nearer the
model's levels of code 0 than of code 31, and outn 105.2 mV above the bias
check's tap; the clock-path bench at slow sent all 24 rank-1 samples it
followed with the complement of their launch bit on the outn side, while
its readback still read the walking one without error; the lane at typical
decoded 127 symbol errors in 127 with its eye at −55.6 mV; and the
trim-path bench at typical stopped with the DAC node at 0.700 V where the
model puts code 31 at 0.487 V.

Fix: in each DAC cell the retimer's complement output drives d<k>, the outn
side of the CML mux, and its true output d<k>b. The two rank-2 outputs are
built alike and load alike, so the data pair's timing hardly moves (the
closest data-pair edge to its pulse went from 20.6 to 20.3 ps at slow), and
rank 1, which the readback samples, is not touched: rb still gives the
launch bit through the readback flop's QN, as training expects. An inverter
after each launch flop would also have mended the sense, at 80 gates, a gate
delay in every launch path and an inverted rb. After the fix the held-code
bench gives +0.247 V at the far end, outn 2.0 mV from the model and
163.6 mV below the tap, the clock-path bench sends every followed sample
with its launch bit at all three corners with the readback unchanged, and
the lane decodes no error in 127 symbols at typical, slow and fast (eyes of
27.8, 28.2 and 28.7 mV), all on the circuits of commit f00bfc5.
