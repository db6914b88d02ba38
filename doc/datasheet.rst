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
(weights 16, 8, 4, 2 and 1, 258 µA a unit, 8 mA full scale) drive a
differential pad with 50 Ω a side to VDD and 150 fF of pad and ESD a side.
Each cell has its own quarter-rate path, so all five switch together from one
set of clocks:

- 16 kit flops (DFFHQNx1) launch the cell's bits, inputs 2 and 3 of every
  static mux on ld0 and inputs 0 and 1 on ld180;
- four static 4:1 muxes, selected by 160 ps windows from the divider, make
  four 6.25 Gb/s streams;
- four two-rank TSPC retimers sample all streams on one phase ckr, chosen from
  ck0 to ck270, and retime stream k true and complement on ck(90(k+2));
- a tail-less CML 4:1 mux steers the cell's current to outp or outn in the
  quarter of stream k, selected by pulse pk.

A code c puts c units on outn, so the differential level is
(2c − 31) × I_lsb × R_th. Every figure in this datasheet names the run that
made it and whether it comes from the schematic (transistor netlists with
estimated wire loads), the model or an extracted layout. Nothing is drawn on
ASAP7, so no figure comes from an extracted layout.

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
     - reference current, 100 µA into the bias mirror
   * - en
     - in
     - bias enable, active high
   * - rst_n
     - in
     - divider reset, active low
   * - s0, s1
     - in
     - retimer phase s = 2 s1 + s0, ckr = ck(90 s)
   * - lat0 to lat3
     - in
     - latch after rank 1 for stream k, set on the stream whose rank 2
       follows ckr by 90 degrees
   * - a<w>_<k><j>
     - in
     - launch bit of cell w (16, 8, 4, 2, 1), stream k, mux input j
   * - padp, padn
     - out
     - differential pad, 50 Ω a side to VDD
   * - rb0 to rb3
     - out
     - readback of rank 1 of the weight-1 cell, on ld90
   * - word_clk
     - out
     - 781.25 MHz word clock for the logic
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

4. Clocking and retiming
========================

Window j of every static mux opens when select j rises, 160 ps apart after
ld0. Rank 1 of all 20 retimers samples on ckr. Rank 2 of stream k samples on
ck(90(k+2)), so the data pair changes while pulse pk is off. The latency from
rank 1 to rank 2 depends on s, so the launch bits of each stream are shifted
by the number of clock periods in the table below. The stream whose rank 2
follows ckr by one quarter period would race rank 1, so it passes a latch that
is transparent while ckr is low and waits one period more.

.. list-table::
   :header-rows: 1

   * - s (ckr)
     - Latched stream
     - Periods from rank 1 to the pulse, streams 0 to 3
   * - 0 (ck0)
     - 3
     - 1, 1, 1, 1
   * - 1 (ck90)
     - 0
     - 2, 1, 1, 1
   * - 2 (ck180)
     - 1
     - 2, 2, 1, 1
   * - 3 (ck270)
     - 2
     - 2, 2, 2, 1

The clock-path bench (``benches/clock_path.py``, the whole slice with a
toggling pattern) measures the sampling margin of each phase and chooses the
one farthest from both window edges. The table gives its figures from the
lane's own clock-path run (schematic).

.. list-table::
   :header-rows: 1

   * - Figure (clock path, schematic)
     - Typical
     - Slow
     - Fast
   * - Phase chosen, s
     - 2
     - 3
     - 2
   * - Sampling margin to the nearer window edge (ps)
     - 57.5
     - 60.2
     - 63.0
   * - Closest data-pair edge to its own pulse (ps)
     - 19.2
     - 15.9
     - 20.9

These come from the clock-path runs inside the lane bench of
``signoff run signoff/orodac.toml``, run by ``.ci/run`` on a clean clone of
commit 231717d. The data pair of stream
k changes about 20 ps after its pulse has fallen below half the supply, not
the 60 ps of the plan, because the pulse generator adds about 26 ps to the
pulses against the 25 ps clock-to-Q of rank 2.

5. Output stage and DAC
=======================

Each cell stacks, in every branch, a data pair (24 fins a unit on each side)
on a pulse switch (40 fins a unit), and the four branches share the cell's
current source (27 fins a unit). The bias mirror sets 8.0 mA from a 100 µA
reference. The table gives the static figures of the swing bench (DC, pulse
p0 held on, codes 31 and 0, through the channel into the far end) and of the
return-loss bench (AC at the pads, codes 0, 15 and 31, lowest over 0.1 to
12.5 GHz), both from the same run on commit 231717d (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Full-scale swing at the far end (Vppd)
     - 0.390
     - 0.444
     - 0.336
     - ≥ 0.30
   * - Lowest pad voltage (V)
     - 0.501
     - 0.456
     - 0.546
     -
   * - Lowest current-source drain (V)
     - 0.290
     - 0.211
     - 0.359
     -
   * - Full-scale current (mA)
     - 7.88
     - 7.79
     - 8.00
     -
   * - Differential return loss (dB)
     - 3.74
     - 3.07
     - 4.21
     - ≥ 7

Return loss misses its row at every corner. The idle branches' data devices
stay on, so their internal nodes hang on the pads and add 370 to 480 fF a side
at slow against a 62 fF allowance. The row is on the pending list with this
first attempt recorded.

6. Lane
=======

The lane bench (``benches/lane.py``) runs the whole slice on transistors with
the kit flops, the channel and the far end (50 Ω a side to 0.7 V behind
150 fF). It first runs the clock-path deck at the same corner, chooses the
retimer phase and the latched stream, and maps 127 Gray-coded PRBS7 symbols
through level codes 0, 10, 20 and 30 and FFE presets (−1, 24, −6) onto the 80
launch bits. The presets zero-force the first pre- and post-cursor of the
channel's pulse for a 20 ps edge. The far end is decoded at the widest eye and
compared with the symbols sent. A run of 127 symbols proves no low error rate,
and ngspice's devices are silent in transient, so no error rate is given.

.. list-table::
   :header-rows: 1

   * - Figure (lane, schematic)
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
     - 2
     - 0
     - 0
   * - Smallest eye height (mV)
     - 9.9
     - −2.5
     - 17.0
     - ≥ 25
   * - Smallest eye width (UI)
     - 0.28
     - 0
     - 0.40
     - ≥ 0.25
   * - Pad edge, 20-80% (ps)
     - 10.1
     - 11.1
     - 9.3
     - ≤ 20 at slow
   * - Energy from the slice supply (pJ/bit)
     - 0.129
     - 0.112
     - 0.158
     - ≤ 1.2 at typical

All figures come from the same run on commit 231717d.
The energy is the mean power from the slice's own supply over the 127
compared symbols, divided by 50 Gb/s. The far-end termination supplies part
of the DAC current through the channel, and that share is not counted.

With every wire load doubled (0.30 fF) at slow, the same run gave 40 symbol
errors and a closed eye. These are stretch rows and gate nothing. The return-loss bench
with doubled wire loads gave the same figures as with single loads to within
0.003 dB.

7. Open items
=============

Every row that is not met, and every block and planted fault not yet built,
stands on the pending list (``signoff/pending``) with its reason. The model,
the logic with its cocotb bench and flow, the comparator and ladder, the dac
bench with its mismatch run and the planted faults are not built yet.
