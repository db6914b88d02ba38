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
