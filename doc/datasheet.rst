.. ==============================================================================
.. datasheet.rst  orodac PAM4 transmitter slice datasheet
.. ==============================================================================

==========================================
orodac 50 Gb/s PAM4 transmitter slice
==========================================

1. Description
==============

orodac is a DAC-based PAM4 transmitter slice for 25 GBd (50 Gb/s) on the
ASAP7 predictive FinFET kit at 0.7 V. Five binary current-steering cells
(weights 16, 8, 4, 2 and 1, 8 mA full scale) drive a differential pad with
50 Ω a side to VDD and 150 fF of pad and ESD a side, through a bridged T-coil
a side that hides the DAC node from the pad. Each cell has its own
quarter-rate path, so all five switch together from one set of clocks:

- 16 kit flops (DFFHQNx1) launch the cell's bits, inputs 2 and 3 of every
  static mux on ld0 and inputs 0 and 1 on ld180;
- four static 4:1 muxes, selected by 160 ps windows from the divider, make
  four 6.25 Gb/s streams;
- four two-rank TSPC retimers sample all streams on one trained phase ckr and
  retime stream k true and complement on ck(90(k+2)). The kit flop has only
  a QN output, so the retimer's complement output carries the launch bit and
  drives the outn side of the CML mux;
- in the CML mux, two-input ANDs gate the pair of stream k with pulse pk, and
  each AND drives one switch directly on the cell's current source.

The logic (section 7) decodes the Gray-coded words, maps levels to codes,
applies the three-tap FFE and the transposition into the five cells, and
runs the sequencer that checks the bias, trains the retimer phase from a
readback of rank 1 and trims the level map with the comparator and ladder.

A code c puts c units on outn, so the differential level is
(2c − 31) × I_lsb × R_th. Every figure in this datasheet names the run that
made it and whether it comes from the schematic (transistor netlists with
estimated wire loads) or the model. Nothing is drawn on ASAP7, so no figure
comes from an extracted layout. Unless a table says otherwise, its figures
were made by ``signoff sim signoff/orodac.toml BENCH --corner X`` on the
circuits of the commit that carries this text.

2. Conditions
=============

The corners below are the specification's. Ideal resistors and capacitors
follow rscale and cscale, and every local net carries a wire load of
0.15 fF × cscale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - rscale, cscale
   * - tt
     - TT
     - 0.700 V
     - 25 °C
     - 1.00
   * - slow
     - SS
     - 0.665 V
     - 125 °C
     - 1.15
   * - fast
     - FF
     - 0.735 V
     - −40 °C
     - 0.85

3. Slice ports
==============

The slice (``circuits/slice.sp``) has the ports below. Benches drive every
input through a source impedance with real edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - cki_p, cki_n, ckq_p, ckq_n
     - in
     - rail-to-rail quadrature clocks, 6.25 GHz, 15 ps 20-80%, 100 Ω source
   * - iref
     - in
     - reference current, 100 µA drawn out of the bias's PMOS input diode
   * - en
     - in
     - bias enable, active high
   * - fs0 to fs4
     - in
     - full-scale trim code of the bias, fs0 the least significant bit,
       (35 + code)/50 of the current at code 15
   * - rst_n
     - in
     - divider reset, active low
   * - s0, s1
     - in
     - retimer phase s = 2 s1 + s0, ckr = ck(90 s)
   * - lat0 to lat3
     - in
     - latch after rank 1 for stream k, set on the streams whose rank 2
       follows ckr by 90 or 180 degrees
   * - a<w>_<k><j>
     - in
     - launch bit of cell w (16, 8, 4, 2, 1), stream k, mux input j. A 1
       steers the cell's current to outn in the bit's symbol
   * - padp, padn
     - out
     - differential pad, 50 Ω a side to VDD behind the T-coil
   * - rb0 to rb3
     - out
     - readback of rank 1 of the weight-1 cell, captured on ckb and read on
       ld270
   * - word_clk
     - out
     - 781.25 MHz word clock for the logic
   * - lclk
     - out
     - 1.5625 GHz load clock for the logic's main clock tree, a copy of ld0
   * - bank_ck0, bank_ck180
     - out
     - clocks of the logic's two launch banks, copies of ld0 and ld180
   * - tap0 to tap7
     - in
     - ladder tap, binary, tap0 the least significant bit
   * - comp_en
     - in
     - trim path enable: sense switch, ladder string and comparator clock
   * - sense_sel
     - in
     - DAC node on the comparator, 1 for outp and 0 for outn
   * - swap
     - in
     - exchanges the comparator's inputs
   * - comp_clock
     - in
     - comparator clock from the logic, decides while high
   * - decision
     - out
     - comparator output, high when the DAC node lies above the tap with
       swap low
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

4. Clocking and retiming
========================

Window j of every static mux opens when select j rises, 160 ps apart after
ld0. Rank 1 of all 20 retimers samples on ckr. Rank 2 of stream k samples on
ck(90(k+2)), so the data pair changes while pulse pk is off. The latency from
rank 1 to rank 2 depends on s, so the launch bits of each stream are shifted
by the number of clock periods in the table below. The streams whose rank 2
follows ckr by a quarter or half a period pass a latch that is transparent
while ckr is low, and wait one period more. A quarter period would race
rank 1 outright. Half a period leaves 80 ps less the phase select's own delay
(37 ps at slow) for rank 1's clock-to-Q and rank 2's setup, which is not
enough at slow with doubled wire loads (design note 35).

.. list-table::
   :header-rows: 1

   * - s (ckr)
     - Latched streams
     - Periods from rank 1 to the pulse, streams 0 to 3
   * - 0 (ck0)
     - 3, 0
     - 2, 1, 1, 1
   * - 1 (ck90)
     - 0, 1
     - 2, 2, 1, 1
   * - 2 (ck180)
     - 1, 2
     - 2, 2, 2, 1
   * - 3 (ck270)
     - 2, 3
     - 2, 2, 2, 2

The clock-path bench (``benches/clock_path.py``) runs the whole slice with a
toggling pattern, then a walking one on the weight-1 cell while s steps from
0 to 3, read back through the capture flops and the kit flops. Both patterns
reach the launch pins as the logic launches them, a mark being a launch bit
of 1, and rb is read as the logic reads it. In the toggling run every
rank-1 sample of the weight-16 and weight-1 cells is followed to its pulse,
where a launch bit of 1 must be on d<k>, the outn side of the CML mux. Beside the
slice it runs the readback's leaf bench (``benches/readback_tran.sp``), which
gives the capture's own requirements, and the retimer bench's sweep of rank 1
(``benches/retimer_tran.sp``), which gives rank 1's setup time. The tables
give its figures (schematic) from ``signoff sim signoff/orodac.toml
clock_path --corner tt`` (and ``slow``, ``fast``) on the circuits of commit
f00bfc5, run with every core busy. The figures of s = 0, 1, 2 and 3 are
given in that order.

.. list-table::
   :header-rows: 1

   * - Figure (clock path, schematic)
     - Typical
     - Slow
     - Fast
   * - Phase chosen by the clock path, s
     - 3
     - 3
     - 2
   * - Sampling margin to the nearer window edge (ps)
     - 56.6
     - 62.3
     - 61.9
   * - Rank-1 offset from the window centre, s = 0 to 3 (ps)
     - 60.0, −60.2, −20.2, 19.8
     - 52.5, −67.8, −27.7, 12.3
     - 64.2, −56.0, −15.9, 24.1
   * - Half window (ps)
     - 76.5
     - 74.5
     - 77.8
   * - Rank-1 setup time, retimer bench (ps)
     - 10.0
     - 14.6
     - 7.6
   * - Closest data-pair edge to its own pulse (ps)
     - 22.6
     - 20.3
     - 23.6
   * - Followed rank-1 samples sent with the complement of their launch bit
     - 0
     - 0
     - 0
   * - Legal phases (samples inside their windows less the setup time)
     - 0, 1, 2, 3
     - 0, 2, 3
     - 0, 1, 2, 3
   * - Window of each phase, s = 0 to 3
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     - 1, 1, 1, 1
   * - Phases passed, transistor readback
     - 0, 1, 2, 3
     - 0, 2, 3
     - 0, 1, 2, 3
   * - Phases passed, model's equations on the run's delays
     - 0, 1, 2, 3
     - 0, 2, 3
     - 0, 1, 2, 3
   * - Readback errors at the legal phases
     - 0
     - 0
     - 0

The readback's leaf bench sweeps rank 1's edge and the enable's two edges
past ckb, 2 ps a step (1 ps for the data), on the capture flops that the
slice uses, and takes an edge as taken or kept only where h settles within
10% of its own clock-to-h. Setup is the least lead before the ckb edge that
it must make, hold the least lag after the edge before that it must leave
alone; a negative hold lets the edge come that much before that edge.

.. list-table::
   :header-rows: 1

   * - Capture requirement (readback leaf bench, schematic), ps
     - Typical
     - Slow
     - Fast
   * - r1 setup and hold
     - 39.9, −16.8
     - 56.8, −23.7
     - 29.6, −11.6
   * - en rise setup and hold
     - 41.4, −15.5
     - 57.5, −22.9
     - 29.9, −12.0
   * - en fall setup and hold
     - 33.2, −13.2
     - 45.0, −18.9
     - 24.9, −8.9

.. list-table::
   :header-rows: 1

   * - Readback margin against the requirement (clock path, schematic), ps
     - Typical
     - Slow
     - Fast
   * - Enable, s = 0 to 3
     - 59.0, 38.0, 33.2, 47.7
     - 35.1, 7.6, 15.9, 55.2
     - 55.4, 57.7, 45.9, 44.5
   * - Enable by the model's equations, s = 0 to 3
     - 58.9, 38.0, 32.1, 48.4
     - 35.9, 7.5, 14.0, 53.8
     - 60.2, 58.0, 44.9, 44.8
   * - Enable edge to the nearest ckb edge, s = 0 to 3
     - 49.6, 71.1, 74.6, 34.5
     - 54.8, 52.7, 67.8, 47.4
     - 46.4, 65.5, 75.5, 35.6
   * - Capture of r1, s = 0 to 3
     - 23.8, 23.9, 24.3, 23.9
     - 2.4, 2.2, 3.2, 2.6
     - 37.1, 37.3, 37.5, 37.2

The window of every phase is window 1: the rank-1 samples of s = 1 to 3 lie
in the window after that of s = 0 by their offsets, and the enable of s = 0,
retimed on ck270, lets through the ckb edges one period later than ld0
itself did, so s = 0 reads window 1 as well. readback_window resets to
1, 1, 1, 1, the windows that these runs read at every corner, so the logic
needs no knowledge of its corner (finding T1 of the review, design review
section 6). The model takes each phase's window and the transistor
readback's pass set from the readback of the clock-path run at the same
corner (section 8), and the bench also predicts both from the run's delays
by the model's equations; the sign-off holds the two equal at slow.

At typical, s = 2 and s = 3 lie 0.4 ps apart (56.3 and 56.6 ps), so the
clock path's own choice is s = 3 while the logic, which keeps the better of
the middle two of four passing phases, keeps s = 2 (section 7.6).

The capture of r1 keeps only 2.2 to 3.2 ps at slow against a setup that the
10% rule sets at 56.8 ps. ckb follows ckr by half a period at every phase,
so the margin is the same at every s and does not depend on the enable.

The divider gives the logic its clocks from inverter chains of their own,
so the logic's clock trees never load the drivers of ld0 and ld180. lclk and
bank_ck0 share a first stage on the flop output that also drives ld0, and
bank_ck180 has its own on the flop that drives ld180. Every deck loads each
of them and word_clk with 10 fF for the root of its tree and the route. The
table gives their delays from the ck0 edge that moves them (schematic, the
clock-path runs of ``make model-params`` on the circuits of commit f00bfc5,
which give the same figures as the clock-path runs above).
The flow's constraints take these delays less that of ld0 as the clocks'
latencies (section 7.7).

.. list-table::
   :header-rows: 1

   * - Delay from ck0, ps (clock path, schematic)
     - Typical
     - Slow
     - Fast
   * - ld0, ld180 (launch flops)
     - 31.2, 31.1
     - 41.3, 41.2
     - 25.0, 24.9
   * - ld270 (readback flops)
     - 26.2
     - 35.2
     - 20.5
   * - lclk, bank_ck0, bank_ck180
     - 38.8, 38.8, 38.8
     - 54.9, 54.9, 54.8
     - 29.0, 29.0, 29.0
   * - word_clk
     - 75.5
     - 105.8
     - 56.5
   * - Launch flop clock-to-output
     - 48.1
     - 68.0
     - 34.4

rb gives the launch bit of the weight-1 cell's window that the capture
read, at every s and every corner. Rank 1 holds its complement, as the
launch flop's QN left it, and the kit flop's QN turns it back. At slow
with s = 1, rank 1 of stream 2 samples the wrong window, because its sample
lies only 6.8 ps inside the window edge (74.5 less 67.8 ps), less than the
rank-1 setup time. That phase is one that training must reject. The model
takes a phase as legal only when every sample lies at least the rank-1 setup
time after the edge where its window's data arrive, and before the edge
where they leave. The setup time is that of the retimer bench's sweep of
rank 1 at the same corner, which the model bench and the clock-path bench
run beside the clock path. With it the model passes s = 0, 2 and 3 at slow
and every phase at typical and fast, as the transistor readback does, and
the logic keeps s = 3 at slow. Readback errors count only at legal phases.
Changing s while the clocks run leaves runt pulses on ckr and ckb, so the
logic drops the readback of the load period in which s changes, and the
bench drops those edges on both clocks.

5. Output stage and DAC
=======================

Every branch of a cell holds two ANDs (NAND and inverter, 3 and 2 fins a
unit, inverter 3 and 3) that gate dk and dkb with pk, and each AND drives one
switch (18 fins a unit) directly on the cell's current source (28 fins a
unit). The stack is two devices, so the idle branches keep their internal
nodes off the pads. Each side of the output network is a bridged T-coil with
the DAC node on its centre tap: 300 pH at the pad, 120 pH at the termination,
coupling 0.4, 5 fF of bridging capacitance, 5 fF of winding capacitance at
each end, and a series resistance for a Q of 10 at 12.5 GHz. The kit has no
inductor, so each coil is an ideal inductor whose resistance follows rscale
and whose capacitances follow cscale. The pulse generator drives 62 unit AND
inputs a pulse and holds the overlap at the switch gates.

5.1 Full-scale trim
-------------------

The bias (``circuits/bias.sp``) draws IREF out of a PMOS diode of 54 one-fin
units. A PMOS array of 35 fixed units and binary groups of 1, 2, 4, 8 and 16
units, selected by fs0 to fs4, mirrors it straight into the reference diode
of the cells' current sources (11 fins against 868). The full-scale current
is therefore (35 + code)/50 of its value at code 15, with reset code 15. The
diode has 54 units rather than 50 because the array's larger source-drain
voltage gives it 8% more current a unit, so code 15 gives 8.0 mA at typical.
Every unit sits behind its own share of a source switch, the fixed group's
switch being the enable. The swing step of the logic (section 7.5) sets the
code at start-up so that the far end swings 0.40 Vppd × VDD / 0.70 V.

The table gives the full-scale current of the swing bench's DAC at codes 0,
15 and 31 and the trimmed code (DC, schematic), and the settling of the bias
bench (bias_start, code 31 held on outn, at the code of the swing step
before its readings took clocks). The step is 82 to 90% of 2% a code
over the codes that each corner uses, because the array's source-drain
voltage and the reference diode's drain follow the current (design note 36).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Full-scale current at codes 0, 15, 31 (mA)
     - 5.81, 7.98, 10.08
     - 5.71, 7.63, 9.12
     - 6.19, 8.52, 10.85
   * - Trimmed code of the swing bench, swing step answers
     - 16 (16, 16)
     - 10 (10, 9)
     - 26 (24, 26, 26)
   * - Full-scale current at that code (mA)
     - 8.12
     - 7.03
     - 10.14
   * - Settling from enable at code 31, 1% (load periods)
     -
     - 115.6
     -
   * - Settling after the change from 31 to the trimmed code (load periods)
     -
     - 86.3
     -

The currents at codes 0, 15 and 31 come from DC runs of the swing bench's
DAC with the trim swept (commit d7f347e); the other rows from ``signoff sim
signoff/orodac.toml swing --corner X`` on commit dcd9d80 and
``bias_start --corner slow`` on commit d7f347e. The
sequencer waits 256 load periods after enable and after every change of the
code.

5.2 Figures at the trimmed code
-------------------------------

The table gives the figures of the swing bench (DC, pulse p0 held on, all 32
codes, into the 100 Ω far end through the channel at its DC resistance), the return-loss bench (AC
at the pads, codes 0, 15 and 31, lowest over 0.1 to 12.5 GHz, with the
channel and far end on bias tees so that the pads sit at their DC levels) and
the cml_mux_tran and clocks benches (transients with the real clock buffer,
pulse generator, phase select and retimers), all schematic. swing and
return_loss run the swing step on their own levels, each reading a
transient of six clock periods through the slice's clock buffer and pulse
generator with vbn held at its operating point, and take their figures at
the code it keeps. They count each reading as the logic does, in taps of
the corner's ladder on both comparator polarities, on the ladder's string
(``circuits/ladder_string.sp``). Typical and fast agree with the logic at 16
and 26. At slow they keep code 8 where the logic keeps 9: their reading at
code 15 lies 0.03 taps above a tap, and the string's step, 0.05% coarser
than the ladder read through its switches, tips the first answer to 10,
from which the step goes on to 8 (design note 44). The doubled-wire
return-loss run at slow reads on the other side of that tap and keeps 9.
cml_mux_tran starts with every quarter off, so it cannot take the step, and
runs at codes 7 and 27, the ends of what the corners need. Its table entries
are the worse of the two. The swing and return-loss rows come from the
sign-off run of ``.ci/run`` on a clean clone of commit 37176b5, the
doubled-wire return loss at typical from ``signoff sim signoff/orodac.toml
return_loss --corner tt`` on commit 356c1a9, and the cml_mux_tran rows from
commit d7f347e.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit or target
   * - Full-scale code
     - 16
     - 8
     - 26
     -
   * - Full-scale swing at the far end (Vppd)
     - 0.397
     - 0.379
     - 0.420
     - ≥ 0.30
   * - Full-scale swing at the DAC node (Vppd)
     - 0.423
     - 0.404
     - 0.450
     -
   * - Differential return loss (dB)
     - 14.01
     - 10.72
     - 18.91
     - ≥ 7
   * - Return loss, every wire load doubled (dB)
     - 14.02
     - 10.74 (code 9)
     - 18.95
     - ≥ 7 at slow and fast (stretch)
   * - Lowest pad voltage (V)
     - 0.498
     - 0.490
     - 0.502
     -
   * - Current-source drain, static (V)
     - 0.297
     - 0.257
     - 0.332
     - ≥ 0.20 at slow
   * - Conducting switch drain to source at code 31 (V)
     - 0.191
     - 0.224
     - 0.161
     -
   * - Systematic INL (LSB)
     - 0.016
     - 0.018
     - 0.022
     - ≤ 0.1
   * - Overlap at the switch gates, codes 7 and 27 (ps)
     - 13.6 to 14.1
     - 14.9 to 15.5
     - 12.5 to 12.9
     - 12 to 16
   * - Lowest source drain through the hand-overs, codes 7 and 27 (V)
     - 0.320, 0.256
     - 0.256, 0.190
     - 0.376, 0.320
     - ≥ 0.20 at slow
   * - Hand-over dip, codes 7 and 27 (%)
     - 17.4, 19.8
     - 15.3, 16.0
     - 17.6, 20.2
     -
   * - Pad edge, 20-80%, cml_mux_tran, codes 7 and 27 (ps)
     - 12.6, 13.2
     - 13.7, 14.4
     - 11.2, 11.8
     - ≤ 20 at slow

At fast the trimmed current raises the conducting switch's gate drive while
the pad falls, so the switch keeps 0.161 V. It stays in saturation, as the
fast INL of 0.022 LSB shows, and return loss and the pad edge hold. At slow
the hand-over drain falls to 0.190 V at code 27, which no slow part uses; the
slow corner trims to code 9 or 10, between the two runs. The return-loss bench now
carries the channel and far end behind 1 H bias tees, because without them
its pads sat at the wrong DC levels and its swing step asked for code 0.
Rerun on the old bench at code 17, typical gave 14.96 dB against 14.02 dB
with the tees. The hand-over dip follows a bump of the same charge, because
the tail rises while both switches of a hand-over conduct and then gives the
charge back.

6. Trim hardware and mismatch
=============================

The comparator is a StrongARM with input switches that track while its clock
is low and open before evaluation, onto 50 fF hold capacitors, and a swap of
its inputs on alternate decisions. The ladder has 256 taps from about
0.62 VDD to VDD with a coarse and fine tap select (its netlist is written by
``circuits/generate_ladder.py``). A sense switch puts the DAC node of one
side on the comparator. All three are isolated and draw no current with
their enable low. The table gives the block figures (comparator_tran,
ladder_dc and bias_start benches, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Comparator offset, both swap states (mV)
     - −0.05
     - −0.03
     - −0.05
   * - Decision time at 1 mV overdrive (ps)
     - 94
     - 133
     - 70
   * - Ladder bottom and top (V)
     - 0.440, 0.700
     - 0.419, 0.665
     - 0.461, 0.735
   * - Largest ladder step (mV)
     - 1.021
     - 0.971
     - 1.076
   * - Largest tap error (mV)
     - 0.006
     - 0.10
     - 0.007
   * - Ladder string current (µA)
     - 51.2
     - 44.6
     - 63.3
   * - Hold node settled within 0.1 step after tap 255 to 0 (ns)
     - 6.1
     - 8.8
     - 4.3

Fine switches put tap 16 g + f on bus g and coarse switches put one bus on
the output, so a tap passes two switches. Their PMOS is the kit's sram
device, because an off PMOS near VDD leaks about a hundred times less there
than an slvt one at 125 °C, and every tap lies above 0.6 VDD, where an off
NMOS does not leak. The settling row comes from the ladder_settle bench
(ladder, sense switch and tracking comparator, schematic). The comparator's
noise was not simulated. By hand the
sampled kT/C noise on the hold capacitors is 0.47 mV rms at 125 °C, about half
a ladder step. From enable at full-scale code 31, vbn settles within 1% in
70.5 ns and the full scale in 74.0 ns (115.6 load periods) at slow
(bias_start), so the sequencer's bias count is 256 load periods.

In the slice the sense switch, ladder and comparator form the trim path on
the DAC nodes, and with comp_en low they only load the nodes. The trim_path
bench (``make trim-path``, schematic) runs the whole slice at the corner's
trimmed full-scale code with code 31 held and clocks running, the comparator
reading outn against taps three below and four above the model's flip tap.
Its decisions follow the sequencer's timing as the RTL gives it: the tap and
swap change at the start of a 12-period slot (7.68 ns) and the comparator
clock rises 9 load periods (5.76 ns) later. The architecture's 11.5 ns counts
periods of 1.28 ns and does not match the RTL. vbn starts from the bias
operating point and is held there by a bench switch until the judged slot
opens at 4.17 ns, because the start-up transient otherwise moves it by
millivolts through its filter. The first decision falls in the start-up and
is printed but not judged. The second, swapped decision is judged, and the
table gives the time means over the load period before its clock against the
model's level at the trimmed code.

The table compares two sets of runs. The first took the model's DC levels
(``signoff sim signoff/orodac.toml trim_path --corner X`` on commit
d7f347e). The second took the levels with clocks running (section 8) in
``model/params``, at the trimmed codes 16, 9 and 26, on commit f00bfc5, with
code 31 on the launch pins as the logic holds it. Both are schematic.

.. list-table::
   :header-rows: 1

   * - Figure (trim_path, code 31 on outn)
     - Typical
     - Slow
     - Fast
   * - Judged decisions that agree with the model, DC / clocked levels
     - 2 of 2 / 2 of 2
     - 2 of 2 / 2 of 2
     - 2 of 2 / 2 of 2
   * - DAC node less the model's DC level (mV)
     - −1.12
     - −1.98
     - −0.98
   * - DAC node less the model's clocked level (mV)
     - 0.08
     - −0.11
     - −0.02
   * - Sense node less the model's clocked level (mV)
     - −0.19
     - 0.03 to 0.04
     - −0.27
   * - Tap less the ideal tap, clocked-level runs (mV)
     - 0.00
     - −0.01 to 0.02
     - 0.00
   * - vbn less its operating point at the decision, clocked-level runs (mV)
     - −0.04
     - 0.07
     - 0.08
   * - Wall time on a loaded machine, clocked-level runs (min)
     - 18
     - 18
     - 21

With the sequencer's timing the hold node no longer remembers the previous
voltage: the two runs of a corner, 7 taps apart, agree to 0.013 mV. Against
the DC levels the DAC node lay 1.0 to 2.0 mV low at every corner, with the
idle side matched, because the cells carry 0.4 to 0.9% more current with
clocks running (design note 40). Against the clocked levels it lies within
0.11 mV, a tenth of a ladder step. Part of the 1.8 to 6.0 mV that an earlier
run reported came from the bench's own averaging: the DAC node carries 53 to
61 mV peak-to-peak of hand-over ripple, and a plain mean of the simulator's
unevenly spaced samples misreads it by up to 1.9 mV, so the bench now takes
a time average.

The dac bench draws DELVTRAND for every transistor instance of the bias, the
five CML muxes and the output stage from a normal distribution of sigma
10 mV/√nfin, with 16 fixed seeds. One DC sweep a sample takes every code of
every quarter as an operating point of the bare circuit (design note 41).
INL is taken against the end-point line of each quarter. The ratio after
trim is that of the code set that ``model/rlm.py`` keeps from the measured
levels, which is the set that the logic's trim chooses from the same levels.
The bench runs at the full-scale code that the model's swing step finds with
clocks running and without mismatch. At typical and fast one transient
without mismatch holds each code for three clock periods with ideal quarter
pulses and vbn held at its operating point, and the DC levels of each
quarter must lie within 0.05 LSB of those clocked levels after gain and
offset are removed. The check is not run at slow. The bench does not yet
include the ladder's and comparator's errors. The table gives its figures
(schematic, ``signoff sim signoff/orodac.toml dac --corner X`` on commit f3ad107).

.. list-table::
   :header-rows: 1

   * - Figure (dac, 16 samples)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Full-scale code
     - 16
     - 9
     - 26
     -
   * - Worst INL before trim (LSB)
     - 0.090
     - 0.076
     - 0.102
     - ≤ 0.5
   * - INL without mismatch (LSB)
     - 0.016
     - 0.020
     - 0.022
     -
   * - Worst level-mismatch ratio after trim
     - 0.983
     - 0.985
     - 0.980
     - ≥ 0.93 (0.96 stretch)
   * - RMS of the drawn one-fin threshold shifts (mV)
     - 9.886
     - 9.886
     - 9.886
     - 9.5 to 10.5
   * - Unit current source gm/I (1/V)
     - 9.36
     - 7.58
     - 10.61
     -
   * - DC against clocked levels after gain and offset (LSB)
     - 0.0018
     - not run
     - 0.0015
     - ≤ 0.05
   * - CPU time of the bench on a loaded machine (min)
     - 10.7
     - 7.5
     - 11.6
     -

The DC sweep gives a smaller INL without mismatch than the transient it
replaced (0.039, 0.035 and 0.067 LSB), whose 2 ns holds had not settled.

7. Logic
========

7.1 Design
----------

The logic (``rtl/``, top ``tx_logic``) turns 64-bit words of 32 Gray-coded
symbols into launch bits for the five DAC cells, and runs the sequencer that
checks the bias, trims the full-scale current, trains the retimer phase and
trims the level map. The word
clock (781.25 MHz) takes the data word or one of the PRBS7 and PRBS15
sources and decodes the Gray pairs. The load clock (1.5625 GHz, ld0) runs
the FFE, which maps each level to its 5-bit code and applies the three taps
across word boundaries on sixteen lanes that take the two halves of a word
in turn, then the transposition with its window shift, the two launch
banks, the registers and the sequencer. Both clocks come from the divider,
so the controls cross between them without a synchroniser.

Symbol i of a word takes ``word[2i+1]`` as its MSB and ``word[2i]`` as its
LSB and is sent i-th. The FFE output of symbol n is

``clip(floor((pre*t[n+1] + main*t[n] + post*t[n-1] + 992) / 62), 0, 31)``

with ``t = 2*level_code - 31``, which equals ``model.pam4.ffe_codes`` bit for
bit. No output divides. A table of the twelve tap products (each of pre,
main and post with the four level codes) holds each product p as 62q + r,
with q from -16 to 16 and r from 0 to 61, so the code is

``clip(sum(q) + 16 + [sum(r) >= 62] + [sum(r) >= 124], 0, 31)``

The lanes take the first half of a word at the load edge in the middle of
the word and the second half at the next word edge. Each half then passes
four load stages (the sums, the carries, the rounding with saturation, and
one register that keeps the latency of a word-wide FFE), so a symbol reaches
the launch stage three words after it enters. The table is
built on the load clock in a shadow copy, ten load cycles an entry with one
small add a cycle (about 125 load periods in all), from a snapshot taken one
load cycle after any write of the taps, the preset or the level codes. The
FFE's copy takes the shadow whole on a word edge only while no entry
is being built, so an output is never computed from a half-written table,
whether the write comes from the host or from the level trim's finish while
the FFE drives the pads. Bit 5 of the control register reads 1 from the
write until the shadow is complete, and the new table reaches the FFE on
the next word edge. Both halves of a word take the same table.

The data path has no reset. enable is low throughout reset, which holds the
data word at zero, stops the PRBS generators at their seed and drives zero
into the launch stage, whose banks and the control state keep an
asynchronous reset. The control state is released two load edges after
rst_n rises, and each launch bank two edges of its own clock after it, from
a synchroniser on that clock.

Stream k carries the symbol group of the window before when k > s, because
its rank 2 then waits one clock period less. Inputs 0 and 1 of the launch
bits change on bank_ck0 and are captured by the launch flops on ld180.
Inputs 2 and 3 change on bank_ck180 and are captured on ld0. Each bank has
a clock of its own, so every flop of the logic is clocked on a rising edge
of a clock that the layout's clock tree balances.
The retimer latch enables are asserted for streams (s - 1) mod 4 and s.

7.2 Ports
---------

The table lists the ports of ``tx_logic``.

============== ===== ========= ==================================================
Port           Bits  Direction Function
============== ===== ========= ==================================================
word_clk       1     in        word clock, rises with every other load edge
load_clk       1     in        load clock, lclk of the divider, a copy of ld0
bank_ck0       1     in        clock of the bank taken on ld180, a copy of ld0
bank_ck180     1     in        clock of the bank taken on ld0, a copy of ld180
rst_n          1     in        reset, active low, asserted at once, released two load edges later
reg_addr       5     in        register address
reg_wdata      32    in        write data
reg_we         1     in        write enable, taken into a flop with the address and data
reg_rdata      32    out       read data, two load edges after reg_addr
word           64    in        Gray-coded symbols, sampled on the word edge
launch         80    out       bit cell*16 + stream*4 + input, cell 0 = weight 16
s              2     out       retimer phase, registered
lat            4     out       retimer latch enables, registered
tap            8     out       ladder tap select
swap           1     out       comparator input swap
comp_en        1     out       comparator and sense switch enable
comp_clock     1     out       comparator clock enable, one load period a decision
sense_sel      1     out       DAC node on the comparator, 1 = outp, 0 = outn
fs             5     out       full-scale trim code of the bias, fs[0] the LSB
rb             4     in        rank-1 readback of the weight-1 cell
decision       1     in        comparator decision, 1 when inp > inn
============== ===== ========= ==================================================

7.3 Registers
-------------

The table gives the register map. Addresses count 32-bit words.

======= ================= ======================================== ==============
Address Register          Fields                                   Reset
======= ================= ======================================== ==============
0       control           [0] enable, [2:1] source (0 data,        0
                          1 PRBS7, 2 PRBS15), [3] start (write 1
                          with enable), [4] busy, [5] FFE table
                          pending (read only)
1       ffe               [5:0] pre, [13:8] main, [21:16] post,    0, 31, 0
                          signed
2       ffe_preset        [3:0] index, a write loads the taps      0
3       level_code        [4:0], [12:8], [20:16], [28:24]          0, 10, 20, 30
4       retimer_phase     [1:0] s                                  2
5       status            [9:0], see section 7.4                    0
6       phase_margin      [8s+7:8s] model margin of phase s, ps    0
7       readback_window   [2s+1:2s] window read back at phase s    1, 1, 1, 1
8       bias_tap          [7:0] tap nearest 0.85 VDD               154
9       full_scale_window [10:0] minimum, [26:16] maximum          575, 1054
10      timeout           [15:0] bias, [31:16] training, periods   4096, 1024
11      trim_timeout      [15:0] trim, load periods                56320
12      train_result      [3:0] passing phases (read only)         0
13      full_scale        measured full scale, signed (read only)  0
14      ratio             [17:0] numerator, [31:18] denominator    0
                          of the kept set (read only)
15      full_scale_code   [4:0] bias trim, written by the swing    15
                          step
16      swing_target      [9:0] outn step from code 15 to 31, in   216
                          half taps
17      swing_timeout     [15:0] swing step, load periods          4096
18      swing_step        [10:0] first reading, [26:16] last,      0
                          half taps, signed (read only)
======= ================= ======================================== ==============

The presets are those of ``model/presets.py``: index 4 * pre step + post
step, pre in 0, -1, -2, -3, post in 0, -3, -6, -9 and main = 31 - |pre| -
|post|. The reset values of bias_tap and full_scale_window suit a ladder from
0.62 VDD to VDD at 0.7 V. The bench programs phase_margin, bias_tap and
full_scale_window from the model of each corner before it starts the
sequence. readback_window keeps its reset value at every corner: window 1
at s = 0 to 3, which the clock-path runs read back at typical, slow and
fast (section 4), because the logic cannot know its corner.

7.4 Status
----------

The table lists the status bits. A start clears them, and the sequencer stops
at the first bit of the right-hand column that it sets.

=== ============= === ===========================================================
Bit Success       Bit Flag
=== ============= === ===========================================================
0   bias settled  1   bias time-out
2   phase trained 3   no passing phase, or training time-out
4   trim done     5   a level outside the ladder, or full scale outside its window
\                 6   best ratio below 0.93
\                 7   trim time-out
8   swing set     9   full-scale code out of range, not confirmed, or swing
                      time-out
=== ============= === ===========================================================

A flagged swing step does not stop the sequence. The phase training and the
level trim then run at the code it ended on, so a weak reference current
ends with bit 9 set and the levels trimmed, and a halved one with bits 9 and
5 set. Only a swing time-out stops the sequence.

7.5 Sequence
------------

Every comparator decision takes twelve load periods: the tap and swap are
set, ``comp_clock`` is asserted in the tenth period and the decision is read
in the twelfth. The nine periods before the clock let the ladder and the
comparator's hold node settle within a tenth of a step, which takes 8.8 ns
at slow after a change from tap 255 to tap 0. The swap alternates on every decision. A held code is given 32
load periods to reach the DAC node before the first decision.

The bias check drives fs to 31, holds code 31 on outn and compares it with
bias_tap in both polarities until outn lies below the tap in both, or until
its time-out. At fs 31 the check only sees that current flows: the lowest
reference current that passes is 0.38 to 0.39 of nominal on the model
parameters, where at fs 15 it would be 0.51 to 0.52 and a halved reference
would sit at the edge of the check (design note 37).

The swing step then sets fs to full_scale_code and waits 256 load periods
for vbn after every change of fs. It reads outn at codes 15 and 31 as the
trim reads a level, two bisections in the two swap polarities, and takes
the difference m in half taps. The new code is

``c' = floor(((35 + c) * 2 * swing_target + m) / (2 * m)) - 35``

which is the rounded ``(35 + c) * swing_target / m - 35`` of
``model/fullscale.py``. The step applies c', reads again and computes the
code once more. When that answer lies within one code of the code applied,
the code applied is kept and bit 8 is set. Otherwise the new answer is
applied and read a third time, with the same test, and a third answer more
than one code away ends the step at that answer with bit 9. An answer
outside 0 to 31 ends the step at the nearest end with bit 9. The third
reading is there because the bias's current rises only 82 to 90% of 2% a
code (section 5), so a first answer ten codes from 15 can fall two short
(design note 38). One pass takes about 751 load periods, a step confirmed
by its second reading about 1508 (0.97 µs) and one of three readings about
2254, inside the swing time-out of 4096. Each reading's answer is found by
shift-and-add and a one-bit-a-cycle divider, 29 load periods in all.

Training sends code 1 in one symbol group of every load period and code 0
elsewhere, after the FFE. The marked group steps through the four windows, 16
load periods each, and the first 8 periods after each step are not compared,
so each phase is read for 64 load periods. A phase passes when every stream
reads its mark in readback_window[s] and nothing in the other windows. The
model's phase_margin of a phase is the distance of its worst sample from the
arriving window edge less the rank-1 setup time, or from the leaving edge,
whichever is less. Three
passing phases keep the middle one. Of two neighbours, and of the middle two
of four, the phase with the larger phase_margin is kept, the later one on a
tie.

Trim measures 20 points, each by two bisections of 9 decisions that run
interleaved, one in each swap polarity. The sum of the two tap counts is
twice the level in taps with the comparator offset removed. Codes 0 to 3 and
8 to 12 are read on outp, codes 18 to 22 and 28 to 31 on outn, and code 15
on both, which joins the two sides. With C the sum of the two readings of
code 15, a code read on outp has the level 2m - C and one read on outn the
level C - 2m, both in units of half a tap of the differential level. The
full scale is the level of code 31 less that of code 0. The search scans the
400 candidate sets twice, with the last level innermost, on one shared
21-bit adder that takes one add a load period. A set takes 49 load periods,
23 for its levels and ratio terms, 24 for the cross product of its compare,
built from the low bits up in two steps a bit, and 2 for the decision.
Between the scans 64 load periods form the bound of the second scan, so the
search takes 800 × 49 + 64 = 39,264 load periods. The trim time-out of
56,320 load periods covers it and the 4,980 of measurement with 27% to
spare. The first scan finds the best ratio. The second keeps the widest set,
the largest level of the top code less that of the bottom code, among the
sets whose ratio lies within 0.03 of the best and not below 0.93 (a set
below 0.93 is kept only when the best is below it too, which flags the
trim). On equal span the earlier set is kept.
Levels are read in half taps, so a half tap on an inner level moves the ratio
by about 0.015, and two sets 0.03 apart may differ by rounding alone. The
level codes are written only when the trim ends without a flag.

7.6 Verification
----------------

The logic bench (``benches/logic.py``) runs the cocotb cases of
``tests/logic/cases.py`` on Icarus around ``model/plant.py`` and the reset
test ``tests/logic/tb_reset.sv``. The reset test asserts reset without a
clock edge, runs clocks in reset and after it, and counts every output bit
that is x or z. The model reference of the trim is ``model/rlm.py``, whose
``best_codes`` picks the same set from the same measured levels.

``benches/logic_run.py`` gives the lane the logic's results:
``train(params)`` returns the phase, level codes, preset and status found on
the model, and ``launch_words(params, result, periods)`` the launch vectors
that the RTL then sends, and after training it reads readback_window back,
so that the lane prints the logic's windows beside those of its own
clock-path run. ``benches/plot_training.py`` draws the training
trace in ``doc/plots/training_trace.png`` (made on the model of the typical corner).

The table gives phase training on each corner's model (``model/params/``,
written by ``make model-params`` on the circuits of commit f00bfc5), beside
the clock path's transistor readback of section 4. The logic's figures come
from ``benches.logic_run.train`` on each parameter file (RTL in Icarus on
the model); the logic bench's nominal_model cases check the same pass masks
and phases in the sign-off.

.. list-table::
   :header-rows: 1

   * - Phase training
     - Typical
     - Slow
     - Fast
   * - Windows, transistor readback and readback_window after training
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     - 1, 1, 1, 1
   * - Phases passed, transistor readback (model parameters)
     - 0, 1, 2, 3
     - 0, 2, 3
     - 0, 1, 2, 3
   * - Phases passed by the logic on the model
     - 0, 1, 2, 3
     - 0, 2, 3
     - 0, 1, 2, 3
   * - Phase kept
     - 2
     - 3
     - 2

7.7 Layout
----------

The logic is laid out by the kit's stock OpenROAD flow, driven by
``flow/flow.py`` with ``flow/config.mk`` and ``flow/constraint.sdc`` (the
flow bench, ``make flow``). Synthesis keeps the hierarchy of the larger
modules, so that ABC maps the sequencer's control apart from the search and
the FFE. Every later step times and repairs the kit's
slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 25 °C) Liberty at once, with
a 5% derate (late 1.05, early 0.95) set in the constraints and read back from
the timer. Timing repair stops after 200 passes on the worst tenth of the
failing endpoints, and detailed routing after at most eight optimisation
passes, so that a run that cannot close ends with its figures.

The table gives the constraints of the ports. Every clock carries as its
latency its delay from the divider's ck0 edge less that of ld0, the early
latency from the fast clock-path run and the late one from the slow run
(section 4). ``flow/latency.py`` writes them and the launch and readback
budgets into the constraints from ``model/params`` and the kit's Liberty,
and ``make model-params`` reruns it.

============================== ============================================================
Ports                          Budget
============================== ============================================================
load_clk, bank_ck0             640 ps, latency 4.1 to 13.6 ps
bank_ck180                     640 ps, rising 320 ps after load_clk, latency 4.1 to 13.5 ps
word_clk                       1280 ps, rising with every other load_clk rise, latency
                               31.5 to 64.4 ps
reg_*, decision                input delay 320 ps (40 ps at hold) on load_clk
rb                             input delay 95.8 ps (32.2 ps at hold) on ld270, virtual,
                               latency -6.1 to -4.4 ps: the ld270 flop's clock-to-output
                               at slow and fast
word                           input delay 640 ps (40 ps at hold) on word_clk
launch (inputs 0, 1)           output delay 34.2 ps (-21.2 ps at hold) against ld180,
                               virtual: the launch flop's setup and hold
launch (inputs 2, 3)           the same against ld0, virtual, latency 0
reg_rdata, comp_clock          output delay 100 ps on load_clk
s, lat, tap, fs, swap,         output delay 0 on load_clk, held nine load periods
comp_en, sense_sel             before use
rst_n                          false path into the reset synchroniser
============================== ============================================================

The launch flop is the kit's DFFHQNx1. Its setup (34.2 ps) and hold
(21.2 ps) are the largest of its SS and FF Liberty tables over both data
edges, data slews of 5 to 80 ps and clock slews of 5 to 20 ps. The
readback's 95.8 and 32.2 ps are the same flop's largest and smallest
clock-to-output of those tables into 0.72 to 2.88 fF. Each launch bank thus has the 320 ps from the bank clock's edge to
the launch flop's edge, less the bank clock's latency over ld0's (13.6 ps
at most), the bank flop's clock-to-output and the launch flop's setup. On
paths between edges of one clock the timer removes the pessimism of the
early and late latency by its reconvergence credit, so word_clk into
load_clk is held at fast against the skew of the two runs' delays.

The flow routes on six threads. The table gives the steps of one run of
the flow bench (``flow/flow.py``, a scratch copy of the project) on the
logic and constraints of commit f80b498 with six threads, with one
single-threaded simulation beside it on the 8 cores (layout figures).

========================== ============ =========== ===============
Step                       Wall, min    CPU, min    Peak memory
========================== ============ =========== ===============
Synthesis                  0.5          0.5
Floorplan                  0.6          0.6
Placement                  1.9          3.4
Clock tree                 0.8          1.6
Global and detailed route  10.6         53.3        6.5 GB
Finish                     1.1          1.3
Total                      15.5         60.8
========================== ============ =========== ===============

The same run gave the following figures.

========================================== ======================================
Figure                                     Value
========================================== ======================================
Cells, area and flops after synthesis      15,883, 2,226.9 µm², 2,608
Core area                                  5,533 µm² (40% utilisation)
Worst setup slack, slow / fast             -0.102 ns / +0.144 ns
Worst hold slack, slow / fast              +0.047 ns / +0.021 ns
Derate read back from the timer            late 1.050, early 0.950 (5%)
Detailed-route violations                  0
Antenna violations after routing           0 nets, 0 pins
Power, slow / fast                         15.6 mW / 25.4 mW
========================================== ======================================

Detailed routing converged in its fourth pass (3,418, 282, 140 and 0
violations). Setup misses at slow inside the ratio search, from its negate
flop into the shared 21-bit accumulator (best_high). Of the 69 failing
endpoints at slow, 62 lie in the sequencer and its search, and 7 in the
register file: six preset-tap flops decoded from reg_wdata after its 320 ps
input delay (-26.6 ps at worst) and bit 5 of the read data (-18.0 ps),
none of which failed in the run on 6f76901. Every path of the FFE, the table, the
launch stage and the launch and readback ports meets at both corners. The power is
that of the finish report at the clocks' own frequencies (1.5625 GHz for
the load and bank clocks, 781.25 MHz for the word clock) with the timer's
default activity on every net, not a simulated workload.

The table gives the worst slack of each port budget in the same run, read
back from the final database by ``flow/readback.tcl`` at the kit's slow and
fast Liberty with the derate.

=================================== ============ ============ ============ ============
Paths                               Setup, slow  Setup, fast  Hold, slow   Hold, fast
=================================== ============ ============ ============ ============
launch inputs 0, 1 into ld180       +44.8 ps     +165.8 ps    +480.4 ps    +390.4 ps
launch inputs 2, 3 into ld0         +68.1 ps     +174.0 ps    +466.9 ps    +384.3 ps
rb from the ld270 flops             +189.4 ps    +143.6 ps    +311.4 ps    +388.5 ps
word_clk into load_clk flops        +64.3 ps     +336.2 ps    +118.0 ps    +53.2 ps
=================================== ============ ============ ============ ============

.. image:: plots/logic_layout.png
   :width: 60%

``doc/plots/logic_layout.png`` shows metals M2 to M7 of the routed logic in
the same run, a die of about 78 µm on a side around a 5,533 µm² core, drawn from the flow's final GDS by
``flow/plot_layout.py`` with the klayout module (``make layout-plot``).

The table gives the cells of each module after synthesis in the same run.

=============================== ========= ============
Module                          Cells     Area, µm²
=============================== ========= ============
tx_ffe (sixteen lanes)          7,207     947.6
tx_trim_search                  1,997     319.8
tx_sequencer, without search    2,289     300.5
tx_ffe_table                    1,473     210.9
tx_launch                       632       112.5
tx_logic (registers, PRBS)      2,285     335.7
=============================== ========= ============

The cell count lies about 13% above the 10,000 to 14,000 that section 5 of
the plan expected, because ABC maps each of the FFE's four-way selections
into about five cells. The run took 61 CPU minutes against about 40 in
section 9, and detailed routing 6.5 GB against 4 GB. Routing alone took 53
CPU minutes. An earlier run of the logic of commit 6f76901 on three threads
took 44 wall and 115 CPU minutes, 105 of them in routing, which converged
there in five passes (3,395, 360, 175, 7 and 0 violations).

8. Model
========

The model (``model/``) takes at each corner, from block runs through the
corner's netlists, the pulse response of the five cells with the bias and
output network into the far-end load, the output impedance from an AC run at
the pad, the levels of all 32 codes as the comparator reads them, the
comparator offset, the ladder span, every clock and launch delay of the
clock-path run, the rank-1 setup time of the retimer bench's sweep, and,
from the walking one read back on that run's timing,
the window that the capture reads at each phase and the phases whose
readback is right. The parameter check fails on a missing or out-of-range
window. The model bench's sign-off run leaves the clock-path run and its
readback out, because none of its rows reads a delay, and ``make
model-params`` runs them (``-D clock_path=run``) for the parameter files.
The lane runs them at its own corner. It cascades the transmitter's Norton source and output
impedance with the channel's ABCD (from an ngspice AC run of the channel
ladder) and the far end's 50 Ω ∥ 150 fF a side, so reflections at both pads
are included. A check at typical against one transient of transmitter,
channel and far end together gave peaks of 232.9 and 233.2 mV for the
full-code pulse and cursors within 0.5 mV.

The levels come from a DC sweep with quarter 0 held on and a clocked run
that holds codes 0 and 31 through the slice's clock buffer and pulse
generator, with vbn held at its operating point. With clocks running the
overlap of adjacent quarter pulses lifts each cell's tail, and the current
source's output conductance gives the cells more current (design note 40),
so each node's drop from its zero-current level is scaled by the ratio of
its clocked to its DC drop. The swing step reads outn with clocks running in
the same way.

The statistical eye convolves the ISI of the FFE-weighted PAM4 pulse with
Gaussian noise of 0.5 mV rms at the far end, random jitter of 0.3 ps rms and
dual-Dirac deterministic jitter of 2 ps. The preset is the one of the 16 in
``model/presets.py`` with the largest smallest eye at 1e-12. The replay sends
the lane's 127 PRBS7 symbols through the far-end pulse, with level codes 0,
10, 20 and 30. Every rate from the model is an estimate under these noise and
jitter figures. The table gives the model bench's figures
(``signoff sim signoff/orodac.toml model --corner X`` on the tree that became
commit f3ad107, the runs kept in model/params, schematic block runs,
model eye). ``doc/plots/bathtub_slow.png`` holds the statistical eye and
bathtub at slow.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Full-scale code of the swing step
     - 16
     - 9
     - 26
     -
   * - Smallest eye height, 127-symbol replay (mV)
     - 30.98
     - 31.29
     - 30.65
     - ≥ 25
   * - Smallest eye width at 1e-12, estimate (UI)
     - 0.221
     - 0.197
     - 0.230
     - ≥ 0.2 (stretch)
   * - Smallest eye height at 1e-12, estimate (mV)
     - 16.49
     - 14.16
     - 16.61
     -
   * - Chosen preset (pre, main, post)
     - 3 (0, 22, −9)
     - 3 (0, 22, −9)
     - 3 (0, 22, −9)
     -
   * - Far-end swing, levels with clocks running (Vppd)
     - 0.399
     - 0.390
     - 0.422
     -
   * - Pad edge, 20-80% (ps)
     - 14.99
     - 17.29
     - 13.15
     - ≤ 20 at slow
   * - Far-end edge, 20-80% (ps)
     - 69.8
     - 75.3
     - 66.7
     -
   * - Zero-current pad level (V)
     - 0.700
     - 0.682
     - 0.718
     -
   * - Clocked over DC drop of the DAC node
     - 1.0054
     - 1.0084
     - 1.0044
     -
   * - DAC node at code 31 less its DC level (mV)
     - −1.14
     - −1.73
     - −1.00
     -
   * - Weight-16 tail at code 31, DC / clocked (V)
     - 0.297 / 0.311
     - 0.253 / 0.267
     - 0.332 / 0.344
     -
   * - CPU time of the bench on a loaded machine (s)
     - 1007
     - 929
     - 1097
     -

The model bench also prints the 17 clock and launch delays that it takes
(clock buffer, divider, launch flops, static mux, phase select, both retimer
ranks, pulse generator and readback, for the weight-16 and weight-1 cells).
At slow the clock buffer takes 32.1 ps, the launch flops 68.0 ps and rank 1
19.4 to 20.1 ps. Most of the bench's CPU time is its own clock-path run.

9. Lane
=======

The lane bench (``benches/lane.py``) first runs the clock-path deck and the
model's block runs at the same corner, then the logic in Icarus on that
corner's model: bias check, phase training and trim. It records the launch
vectors that the logic then sends for PRBS7 with the trained phase, level
codes and the model's preset, and runs the whole slice on transistors with
the kit flops, the channel and the far end (50 Ω a side to 0.7 V behind
150 fF). The far end is decoded at the widest eye and compared with the
symbols sent. A run of 127 symbols proves no low error rate, and ngspice's
devices are silent in transient, so no error rate is given. The table gives
the lane's figures from ``signoff sim signoff/orodac.toml lane --corner X
--at cwire=0.15e-15`` on commit f00bfc5, which runs the nominal wire load
alone (schematic, the model figure marked). The launch pins take the
logic's vectors as the logic emits them.

.. list-table::
   :header-rows: 1

   * - Figure (lane)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Symbols compared
     - 127
     - 127
     - 127
     - ≥ 127
   * - Symbol errors
     - 0
     - 0
     - 0
     - 0
   * - Full-scale code found by the logic on the model
     - 16
     - 9
     - 26
     -
   * - Smallest eye height (mV)
     - 27.79
     - 28.22
     - 28.73
     - ≥ 25
   * - Smallest eye width (UI)
     - 0.481
     - 0.461
     - 0.497
     - ≥ 0.25
   * - Model eye height, same symbols and codes (mV, model)
     - 30.98
     - 31.29
     - 30.65
     - within 20%
   * - Model eye error (%)
     - 11.5
     - 10.9
     - 6.7
     - ≤ 20
   * - Energy from the slice supply (pJ/bit)
     - 0.131
     - 0.105
     - 0.174
     - ≤ 1.2 at typical
   * - Retimer phase s trained by the logic
     - 2
     - 3
     - 2
     -
   * - Pass mask of the model, the clock path and the logic (bit s)
     - 1111, 1111, 1111
     - 1101, 1101, 1101
     - 1111, 1111, 1111
     -
   * - Level codes trimmed by the logic
     - 0, 10, 20, 30
     - 0, 10, 20, 30
     - 0, 10, 20, 30
     -
   * - FFE preset (pre, main, post)
     - 3 (0, 22, −9)
     - 3 (0, 22, −9)
     - 3 (0, 22, −9)
     -
   * - Launch codes that differ from the reference data path
     - 0
     - 0
     - 0
     -

The lane runs at the full-scale code that the logic found on the model, 16,
9 and 26 at typical, slow and fast, which is the model bench's own code at
every corner now that the bench counts its readings as the logic does
(design note 42). The trim raised the fast corner's eye from 23.2 mV at the
fixed current to above 25 mV, and the attempts are recorded with the row.
In the same runs the lane spent 14 to 16 minutes wall before the deck and
24 to 27 CPU minutes in all, beside three other lanes. The lane's 20-80% pad edge is not given, because the post-cursor tap puts a step
into every transition at the pad. The model bench gives the pulse's edge.

The energy is the mean power from the slice's own supply over the 127
compared symbols, divided by 50 Gb/s. The far-end termination supplies part
of the DAC current through the channel, and that share is not counted. The
comparator, ladder and sense switch are in the slice with comp_en low, so the
lane carries their load on the DAC node and their leakage.

The held-code bench (``benches/held_code.py``) runs the whole slice for
3.2 ns with every launch pin at 1 and full-scale code 31, the point at which
the sequencer's bias check holds the DAC, and takes the means over the last
load period. A launch bit of 1 must put its unit on outn, so code 31 puts
the whole current on outn and the far end reads positive. The DAC nodes are
compared with the logic bench's model at the same codes, and outn with the
bias check's tap, the tap nearest 0.85 VDD on the model's ladder. The table
gives its figures from ``signoff sim signoff/orodac.toml held_code --corner
tt`` (schematic, the model's level marked). The rows run at typical alone,
and the run took about 10 minutes on one core of a loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure (held_code, typical)
     - Value
     - Limit
   * - DAC nodes outp, outn (V)
     - 0.700, 0.431
     -
   * - outn of the model at code 31 and full-scale code 31 (V, model)
     - 0.433
     -
   * - Pad and far end, p − n (V)
     - 0.257, 0.247
     - far end ≥ 0.15
   * - DAC nodes nearer the model's level of code 0 than of code 31
     - 0
     - 0
   * - outn below the bias check's tap (mV)
     - 163.6
     - ≥ 0

The lane prints its own CPU time: deck_cpu_s_per_bit is the transistor
deck's CPU time over the bits it simulates, and lane_cpu_s_per_bit the whole
bench (clock path, model and logic included) over the 254 bits compared. In
the sign-off run of commit 37176b5, with more runs than cores, they were 6.0
and 12.9 s at typical, 5.5 and 11.8 s at slow, and 6.5 and 14.1 s at fast.
The work before the deck (clock path, model's block runs, logic) took 14 to
19 minutes wall in that run. The aim of 1.5 s a bit is not reached. Nine
tenths of the deck's time goes into evaluating its 5300 BSIM-CMG instances
at the kit's 1 ps step, and the attempts are recorded in
``doc/attempts/lane_cost.rst``.

``make cpu-times`` prints the CPU time of every bench at every corner, and
of every planted fault as the CPU of its bench at the fault's corners in the
same run. Its lane entries run each corner's lane and doubled-wire lane one
after the other, so the table is put together from four runs, each on a
loaded machine, where the same bench reads higher. The lanes come from the
sign-off run of commit 37176b5 (lane_cpu_s_per_bit over the 254 compared
bits). The swing, return-loss, bias start-up and clock decks come from
``python -m sweeps.cpu_times -j 3 --corner tt,slow,fast swing return_loss
bias_start clocks`` on commit 338e1e4 (36.7 minutes wall, beside the last
37 minutes of that sign-off run), after their operating points left gmin
stepping (design note 44). The model's sign-off run comes from ``signoff sim
signoff/orodac.toml model --corner tt`` on commit 28687a5, which leaves out
the clock-path run. Every other bench comes from the run on commit f21e77e
(``-j 8`` with every bench but the lane, 40.9 minutes wall).

.. list-table::
   :header-rows: 1

   * - Bench (CPU min, tt / slow / fast)
     - Figures
   * - lane, from the sign-off run
     - 54.4 / 50.1 / 59.8, doubled wires at slow 50.1
   * - clock_path, with its readback sweep and leaf runs (commit 94793c4)
     - 15.0 / 14.0 / 16.4
   * - model, sign-off run without its clock path
     - 7.2 at typical (14.8 / 14.1 / 16.4 with it, commit f21e77e)
   * - dac
     - 9.6 / 5.9 / 10.4
   * - swing
     - 2.1 / 2.2 / 2.8
   * - return_loss, with its doubled-wire run
     - 2.9 / 3.2 / 4.5
   * - cml_mux_tran
     - 9.9 / 9.7 / 9.9
   * - bias_start, clocks
     - 5.8 / 6.4 / 6.5, 10.9 / 4.9 / 15.5
   * - ladder_settle, divider_tran, retimer_tran
     - 5.7 / 5.8 / 5.5, 3.4 / 3.2 / 3.6, 2.5 / 2.4 / 2.9
   * - comparator_tran, ladder_dc, logic (tt)
     - 1.6 / 1.3 / 1.7, 1.4 / 1.5 / 1.7, 2.4
   * - Faults: logic, model at three corners, return_loss at three corners
     - 2.4, 45.4 with the clock path (about 22 without it, three times the typical run, not measured), 10.6

The clock-path figures are the user CPU time of ``signoff sim
signoff/orodac.toml clock_path`` at each corner on the circuits of commit
94793c4, three corners at once beside other runs: the slice's toggling run,
the readback sweep, the readback's leaf bench (about 3 to 4 CPU minutes) and
the retimer bench's sweep of rank 1. The sign-off runs it at slow alone,
for the readback rows, against the 20 CPU minutes that the CPU budget gives
it.

On commit 6f76901 the logic bench took about 25 minutes on one core, against
2.4 CPU minutes before, because every trim case now runs the ratio search's
39,264 load periods (design note 48), and the flow bench took 115 CPU
minutes on 3 threads (section 7.7), and on commit f80b498 61 CPU minutes
on six threads. ``.ci/run`` on a clean clone of commit
8112b50 with nothing else running took 92 minutes (5545 s): pytest 118 s,
the specification's rows 3973 s and the three planted faults 1411 s. The
flow bench set the rows' length. It started 17 minutes into the run, when a
slot freed, and took 51 minutes beside the lanes. The logic bench's fault
set the faults' length at 23.5 minutes.

The clock deck read 60% higher at typical and fast than in the run on
f21e77e, although its operating points took a seventh of the iterations
(design note 44). It ran beside a sign-off run's lanes, and a single run of
its first transient by hand took 38 s with gmin stepping off against 60 s
with it, so the rise is put down to the loaded machine. It carries no row.

``.ci/run`` on a clean clone of commit 37176b5 took 93 minutes on 8 cores
(5597 s): pytest 112 s, the specification's rows 4582 s and the three
planted faults 814 s. The lanes set the length. All four ran their work
before the deck at once, beside the dac and model benches, and took 14 to 19
minutes before it and 41 to 53 after it. The last 37 minutes shared the
machine with the three-job run of the decks above. The run on 88ad99b, alone
on the machine, took 76 minutes (4563 s), with lanes of 12 to 16 minutes
before the deck and 40 to 45 after it. Against the aim of 45 minutes, the
lanes' decks alone are 34 to 37 CPU minutes each, and the faults run after
the rows. The model bench's sign-off run has since left out its clock-path
run, which takes about 10 CPU minutes at each corner and again in the
model's fault.

A second run, on a clean clone of commit ad82d8d, took 85 minutes (5109 s)
and failed. For its first half other simulations and a flow shared the
machine (load average near 19), and the dac bench at typical and fast ran
past its 30-minute time-out, so its rows gave no value. Every other row gave
the figures of the run on 37176b5, the model bench took 7.3 to 8.4 CPU
minutes a corner without its clock-path run, and the three faults were
caught in 344 s against 814 s. The dac and model benches' time-outs are now
60 minutes. ``.ci/run`` was not run again after that change.

10. Crossed corners
===================

Each block's shortest bench was run once, outside the sign-off, at four
crossings of the specification's ranges: slow and cold (ss, 0.665 V,
−40 °C), fast and hot at low supply (ff, 0.665 V, 125 °C), and passives
against transistors (ss with rscale and cscale at 0.85, ff with both at
1.15). ``make crossed-corners`` runs them and writes every figure to
``doc/results/crossed_corners.rst``. The divider's bench has no ideal
resistor, so signoff refuses rscale there and it was crossed on cscale only.
Every row of the specification that these benches carry (swing, return loss,
and the retimer's latch and bit rows) is met at every crossing. The table
gives the figures that move most (schematic, commit ffb2864).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow, cold
     - Fast, hot, low supply
     - Slow, low passives
     - Fast, high passives
   * - Overlap at the switch gates, cml_mux_tran (ps)
     - 14.9 to 15.2
     - 12.2 to 12.5
     - 10.4 to 10.7
     - 17.9 to 18.3
   * - Lowest source drain through hand-overs (V)
     - 0.234
     - 0.297
     - 0.228
     - 0.341
   * - Swing (Vppd)
     - 0.435
     - 0.336
     - 0.321
     - 0.458
   * - Return loss (dB)
     - 11.2
     - 20.8
     - 20.4
     - 11.4
   * - Retimer setup (ps)
     - 11.7
     - 9.6
     - 14.1
     - 7.3
   * - Ladder tap error (mV)
     - 0.003
     - 0.097
     - 0.104
     - 0.008

The gate overlap leaves its 12 to 16 ps band at the passive crossings. The
resistor that slows the end of each pulse follows rscale, so with slow
transistors and low resistors the pulse ends early, and the reverse holds at
fast. With 10.4 ps of overlap the current source's drain still holds
0.228 V and the hand-over notch is 17.5% deep, less than at slow and cold, so
the DAC works there, and the case is listed rather than mended. At fast and
hot with low supply the clocks bench, whose load is five real cells, gives
11.9 ps at the gates, just under the band, where cml_mux_tran gives 12.2 ps. At fast with high passives the switch's drain-to-source
voltage falls to 0.123 V, with 0.458 Vppd of swing and 0.034 LSB of
systematic INL.

11. Doubled wire loads
======================

Nothing analog is drawn on ASAP7, so layout is represented by doubling every
wire load: 0.30 fF in place of 0.15 fF on every local net, inside the cells
and on the benches' own nets. ``make wire2x`` runs the lane, return-loss,
swing and model benches at every corner that way and writes every figure to
``doc/results/wire2x.rst``. The doubled-wire lane at slow is also part of the
sign-off (stretch rows). The table compares the doubled wires with the
nominal ones. The nominal figures and the doubled-wire lane at slow come from
the sign-off run of commit bbad9fd, the other doubled-wire figures from
``make wire2x`` on the same commit (schematic, the model figures marked).
In that run the typical model bench timed out at 30 minutes on a loaded
machine, so its two figures come from an earlier run with the same circuits
(commit a8f8171). The fast lane's line there starts with FAILED only because
the bench exits with an error when a row is missed (the eye height, 23.1 mV).

.. list-table::
   :header-rows: 1

   * - Figure, nominal → doubled
     - Typical
     - Slow
     - Fast
     - Limit
   * - Lane symbol errors in 127
     - 0 → 0
     - 0 → 0
     - 0 → 0
     - 0
   * - Lane eye height (mV)
     - 29.4 → 29.4
     - 32.3 → 32.2
     - 23.2 → 23.1
     - ≥ 25 (stretch at slow)
   * - Lane eye width (UI)
     - 0.476 → 0.465
     - 0.458 → 0.443
     - 0.490 → 0.483
     - ≥ 0.25 (stretch at slow)
   * - Retimer phase trained
     - 2 → 2
     - 2 → 3
     - 2 → 2
     -
   * - Return loss (dB)
     - 14.86 → 14.87
     - 11.79 → 11.79
     - 19.82 → 19.87
     - ≥ 7 (stretch at slow and fast)
   * - Swing (Vppd)
     - 0.390 → 0.390
     - 0.432 → 0.432
     - 0.340 → 0.340
     - ≥ 0.30
   * - Model eye, lane's symbols (mV, model)
     - 30.5 → 30.2
     - 34.7 → 34.9
     - 25.6 → 25.6
     -
   * - Model eye width at 1e-12 (UI, model estimate)
     - 0.221 → 0.211
     - 0.197 → 0.185
     - 0.231 → 0.225
     - ≥ 0.2 (stretch)

The output network hardly notices the wires. Return loss and swing move by
less than 0.1 dB and 1 mV at every corner, because device and pad
capacitance dominate the DAC node, the coils and the pads. The wire loads
act on the clock and data timing. At slow the doubled wires narrow the
retimer window by 4 ps and move it about 7 ps later against the rank-1
sample (the divider's select lines and the static muxes slow by 4 and 7 ps,
ckr by 0.7 ps). Phase 1 then falls 0.6 ps outside its window (8.6 ps inside
with nominal wires), and the logic trains phase 3, with 65.3 ps of margin.
Before the changes of design notes 34 and 35 the same lane made 19 to 21
symbol errors in 127 with every eye closed, on phase 0 and on phase 3 alike,
in both cases on the stream whose rank 2 follows ckr by half a period.

The blocks were also doubled one at a time on the shortest bench that
carries each (``sweeps/wire_blocks.py``, results in
``doc/results/wire_blocks.rst``, schematic, clock-path, clocks, cml_mux,
return-loss, swing and ladder benches at slow and typical, on the circuits
of commit 94793c4). Ranked by the share of the baseline's margin taken, the
five largest movements at slow are all on the clock-path bench: the
readback doubled makes the model's equations differ from the transistor
readback at three phases (0 to 3), takes the readback's capture margin from
2.3 to −13.7 ps and its enable margin from 7.6 to −10.6 ps, though the
walking one is still read without error; the divider doubled takes phase
1's sample margin from 6.8 to 1.6 ps; and the retimer doubled takes the
capture margin to 0.5 ps. Phase 1 is illegal at slow and not the trained
phase at any corner. With the divider or the retimer doubled every legal
phase keeps its readback margins and reads without error, where the sweep
on commit bbad9fd, which pooled the phases, showed an error and −40.1 ps
(design note 55). The readback's own doubled wires are the first margin
that the doubled wires close, and they are not mended yet (section 12).

12. Open items
==============

Every row that is not met, and every block and planted fault not yet built,
stands on the pending list (``signoff/pending``) with its reason. The logic's
OpenROAD flow and its layout fault and the logic-to-launch constraint are
not built yet. Attempts at rows still missed are recorded in ``doc/attempts/``.

The swing and return-loss decks run the swing step on their own levels and
keep full-scale code 8 at slow, where the logic and the model keep 9
(section 5.2). Their slow rows are taken at the decks' own code, one below
the lane's.

With the readback's own wire loads doubled, the clock-path bench at slow
keeps no capture margin against the readback leaf bench's requirement
(−13.1 to −14.0 ps at every phase) and s = 2 no enable margin (−10.6 ps),
though the walking one is read back without error; the model's equations
then pass no phase (design note 55). This is open. With the divider's or
the retimer's wire loads doubled the legal phases keep their margins and
read without error; the loss seen there before sat at the illegal s = 1.

One stretch row is missed. The model's eye width at 1e-12 is 0.197 UI at
slow against 0.2, with the preset chosen for the eye height at 1e-12. The
ratio after trim, 0.950 at fast with the fixed current, is 0.980 at the
trimmed code.
