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
