* ==============================================================================
* slice.sp  transmitter slice: five DAC cells and shared clocking
* ==============================================================================

* ------------------------------------------------------------------------------
* DAC cell with its quarter-rate path
* ------------------------------------------------------------------------------
* Launch bit a<k><j> feeds static mux input j of stream k. Inputs 0 and 1 launch
* on ld180 and inputs 2 and 3 on ld0, so no input moves inside its own window.

.subckt dac_cell a00 a01 a02 a03 a10 a11 a12 a13 a20 a21 a22 a23 a30 a31 a32 a33
+ ld0 ld180 sel0 sel1 sel2 sel3 ckr ck0 ck90 ck180 ck270 p0 p1 p2 p3 vbn
+ lat0 lat1 lat2 lat3 outp outn r0 r1 r2 r3 vdd vss params: w=1

* launch bank
XL00  vss vdd ld180 a00 m00 DFFHQNx1_ASAP7_75t_R
XL01  vss vdd ld180 a01 m01 DFFHQNx1_ASAP7_75t_R
XL02  vss vdd ld0   a02 m02 DFFHQNx1_ASAP7_75t_R
XL03  vss vdd ld0   a03 m03 DFFHQNx1_ASAP7_75t_R
XL10  vss vdd ld180 a10 m10 DFFHQNx1_ASAP7_75t_R
XL11  vss vdd ld180 a11 m11 DFFHQNx1_ASAP7_75t_R
XL12  vss vdd ld0   a12 m12 DFFHQNx1_ASAP7_75t_R
XL13  vss vdd ld0   a13 m13 DFFHQNx1_ASAP7_75t_R
XL20  vss vdd ld180 a20 m20 DFFHQNx1_ASAP7_75t_R
XL21  vss vdd ld180 a21 m21 DFFHQNx1_ASAP7_75t_R
XL22  vss vdd ld0   a22 m22 DFFHQNx1_ASAP7_75t_R
XL23  vss vdd ld0   a23 m23 DFFHQNx1_ASAP7_75t_R
XL30  vss vdd ld180 a30 m30 DFFHQNx1_ASAP7_75t_R
XL31  vss vdd ld180 a31 m31 DFFHQNx1_ASAP7_75t_R
XL32  vss vdd ld0   a32 m32 DFFHQNx1_ASAP7_75t_R
XL33  vss vdd ld0   a33 m33 DFFHQNx1_ASAP7_75t_R

* static muxes
XM0   m00 m01 m02 m03 sel0 sel1 sel2 sel3 y0 vdd vss static_mux
XM1   m10 m11 m12 m13 sel0 sel1 sel2 sel3 y1 vdd vss static_mux
XM2   m20 m21 m22 m23 sel0 sel1 sel2 sel3 y2 vdd vss static_mux
XM3   m30 m31 m32 m33 sel0 sel1 sel2 sel3 y3 vdd vss static_mux

* retimers, rank 2 of stream k on ck(90(k+2))
* The kit flop has only QN, so y<k> and rank 1 carry the complement of the
* launch bit. The retimer's complement output therefore drives d<k>, the
* outn side of the CML mux, and a launch bit of 1 puts the unit on outn.
XR0   y0 ckr ck180 d0b d0 r0 lat0 vdd vss retimer w={w}
XR1   y1 ckr ck270 d1b d1 r1 lat1 vdd vss retimer w={w}
XR2   y2 ckr ck0   d2b d2 r2 lat2 vdd vss retimer w={w}
XR3   y3 ckr ck90  d3b d3 r3 lat3 vdd vss retimer w={w}

* current-steering mux
XC    d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 vbn outp outn vdd vss cml_mux w={w}

* wire loads
Cw_m00  m00  vss {cwire*cscale}
Cw_m01  m01  vss {cwire*cscale}
Cw_m02  m02  vss {cwire*cscale}
Cw_m03  m03  vss {cwire*cscale}
Cw_m10  m10  vss {cwire*cscale}
Cw_m11  m11  vss {cwire*cscale}
Cw_m12  m12  vss {cwire*cscale}
Cw_m13  m13  vss {cwire*cscale}
Cw_m20  m20  vss {cwire*cscale}
Cw_m21  m21  vss {cwire*cscale}
Cw_m22  m22  vss {cwire*cscale}
Cw_m23  m23  vss {cwire*cscale}
Cw_m30  m30  vss {cwire*cscale}
Cw_m31  m31  vss {cwire*cscale}
Cw_m32  m32  vss {cwire*cscale}
Cw_m33  m33  vss {cwire*cscale}
Cw_y0   y0   vss {cwire*cscale}
Cw_y1   y1   vss {cwire*cscale}
Cw_y2   y2   vss {cwire*cscale}
Cw_y3   y3   vss {cwire*cscale}
Cw_d0   d0   vss {cwire*cscale}
Cw_d1   d1   vss {cwire*cscale}
Cw_d2   d2   vss {cwire*cscale}
Cw_d3   d3   vss {cwire*cscale}
Cw_d0b  d0b  vss {cwire*cscale}
Cw_d1b  d1b  vss {cwire*cscale}
Cw_d2b  d2b  vss {cwire*cscale}
Cw_d3b  d3b  vss {cwire*cscale}
.ends dac_cell

* ------------------------------------------------------------------------------
* Trim path
* ------------------------------------------------------------------------------
* The sense switch puts one DAC node on the comparator, the ladder tap goes on
* its other input. comp_en low opens the switch, stops the comparator clock and
* turns the string off, so in mission mode the DAC node sees only the open
* switch.

.subckt trim_path dacp dacn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 comp_en
+ sense_sel swap comp_clock decision vdd vss

Xsense  dacp dacn sense_sel comp_en sense vdd vss sense
Xlad    tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 comp_en ref vdd vss ladder
Xcmp    sense ref swap comp_clock comp_en decision decision_b vdd vss comparator

* the logic's input on the unused output, so both see the same load
Cdec_b  decision_b  vss  {0.5f*cscale}

* wire loads
Cw_sense       sense       vss  {cwire*cscale}
Cw_ref         ref         vss  {cwire*cscale}
Cw_decision_b  decision_b  vss  {cwire*cscale}
.ends trim_path

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------
* Launch bit a<w>_<k><j> belongs to the cell of weight w. Readback flops sample
* rank 1 of the weight-1 cell.

.subckt slice cki_p cki_n ckq_p ckq_n iref en fs0 fs1 fs2 fs3 fs4 rst_n s0 s1 lat0 lat1 lat2 lat3
+ a16_00 a16_01 a16_02 a16_03 a16_10 a16_11 a16_12 a16_13 a16_20 a16_21 a16_22 a16_23 a16_30 a16_31 a16_32 a16_33
+ a8_00 a8_01 a8_02 a8_03 a8_10 a8_11 a8_12 a8_13 a8_20 a8_21 a8_22 a8_23 a8_30 a8_31 a8_32 a8_33
+ a4_00 a4_01 a4_02 a4_03 a4_10 a4_11 a4_12 a4_13 a4_20 a4_21 a4_22 a4_23 a4_30 a4_31 a4_32 a4_33
+ a2_00 a2_01 a2_02 a2_03 a2_10 a2_11 a2_12 a2_13 a2_20 a2_21 a2_22 a2_23 a2_30 a2_31 a2_32 a2_33
+ a1_00 a1_01 a1_02 a1_03 a1_10 a1_11 a1_12 a1_13 a1_20 a1_21 a1_22 a1_23 a1_30 a1_31 a1_32 a1_33
+ padp padn rb0 rb1 rb2 rb3 word_clk lclk bank_ck0 bank_ck180
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 comp_en sense_sel swap comp_clock decision
+ vdd vss

* shared clocking and bias
Xck   cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 vdd vss clock_buffer
Xpg   ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss pulse_generator
Xdiv  ck0 rst_n ld0 ld90 ld180 ld270 sel0 sel1 sel2 sel3 word_clk lclk bank_ck0 bank_ck180
+ vdd vss divider
Xps   ck0 ck90 ck180 ck270 s0 s1 ckr ckb vdd vss phase_select
Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn vdd vss bias

* DAC cells
Xw16  a16_00 a16_01 a16_02 a16_03 a16_10 a16_11 a16_12 a16_13 a16_20 a16_21 a16_22 a16_23 a16_30 a16_31 a16_32 a16_33
+ ld0 ld180 sel0 sel1 sel2 sel3 ckr ck0 ck90 ck180 ck270 p0 p1 p2 p3 vbn
+ lat0 lat1 lat2 lat3 dacp dacn r16_0 r16_1 r16_2 r16_3 vdd vss dac_cell w=16
Xw8   a8_00 a8_01 a8_02 a8_03 a8_10 a8_11 a8_12 a8_13 a8_20 a8_21 a8_22 a8_23 a8_30 a8_31 a8_32 a8_33
+ ld0 ld180 sel0 sel1 sel2 sel3 ckr ck0 ck90 ck180 ck270 p0 p1 p2 p3 vbn
+ lat0 lat1 lat2 lat3 dacp dacn r8_0 r8_1 r8_2 r8_3 vdd vss dac_cell w=8
Xw4   a4_00 a4_01 a4_02 a4_03 a4_10 a4_11 a4_12 a4_13 a4_20 a4_21 a4_22 a4_23 a4_30 a4_31 a4_32 a4_33
+ ld0 ld180 sel0 sel1 sel2 sel3 ckr ck0 ck90 ck180 ck270 p0 p1 p2 p3 vbn
+ lat0 lat1 lat2 lat3 dacp dacn r4_0 r4_1 r4_2 r4_3 vdd vss dac_cell w=4
Xw2   a2_00 a2_01 a2_02 a2_03 a2_10 a2_11 a2_12 a2_13 a2_20 a2_21 a2_22 a2_23 a2_30 a2_31 a2_32 a2_33
+ ld0 ld180 sel0 sel1 sel2 sel3 ckr ck0 ck90 ck180 ck270 p0 p1 p2 p3 vbn
+ lat0 lat1 lat2 lat3 dacp dacn r2_0 r2_1 r2_2 r2_3 vdd vss dac_cell w=2
Xw1   a1_00 a1_01 a1_02 a1_03 a1_10 a1_11 a1_12 a1_13 a1_20 a1_21 a1_22 a1_23 a1_30 a1_31 a1_32 a1_33
+ ld0 ld180 sel0 sel1 sel2 sel3 ckr ck0 ck90 ck180 ck270 p0 p1 p2 p3 vbn
+ lat0 lat1 lat2 lat3 dacp dacn r1_0 r1_1 r1_2 r1_3 vdd vss dac_cell w=1

* readback of rank 1, captured on ckb and read on ld270
Xrb   r1_0 r1_1 r1_2 r1_3 ckb ck180 ck270 ld0 s0 s1 held0 held1 held2 held3 vdd vss readback
XB0   vss vdd ld270 held0 rb0 DFFHQNx1_ASAP7_75t_R
XB1   vss vdd ld270 held1 rb1 DFFHQNx1_ASAP7_75t_R
XB2   vss vdd ld270 held2 rb2 DFFHQNx1_ASAP7_75t_R
XB3   vss vdd ld270 held3 rb3 DFFHQNx1_ASAP7_75t_R

* output network and pads
Xout  dacp dacn padp padn vdd vss output_stage

* trim path on the DAC nodes
Xtrim dacp dacn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 comp_en sense_sel swap
+ comp_clock decision vdd vss trim_path

* wire loads
Cw_ck0    ck0    vss {cwire*cscale}
Cw_ck90   ck90   vss {cwire*cscale}
Cw_ck180  ck180  vss {cwire*cscale}
Cw_ck270  ck270  vss {cwire*cscale}
Cw_p0     p0     vss {cwire*cscale}
Cw_p1     p1     vss {cwire*cscale}
Cw_p2     p2     vss {cwire*cscale}
Cw_p3     p3     vss {cwire*cscale}
Cw_ld0    ld0    vss {cwire*cscale}
Cw_ld90   ld90   vss {cwire*cscale}
Cw_ld180  ld180  vss {cwire*cscale}
Cw_ld270  ld270  vss {cwire*cscale}
Cw_sel0   sel0   vss {cwire*cscale}
Cw_sel1   sel1   vss {cwire*cscale}
Cw_sel2   sel2   vss {cwire*cscale}
Cw_sel3   sel3   vss {cwire*cscale}
Cw_ckr    ckr    vss {cwire*cscale}
Cw_ckb    ckb    vss {cwire*cscale}
Cw_held0  held0  vss {cwire*cscale}
Cw_held1  held1  vss {cwire*cscale}
Cw_held2  held2  vss {cwire*cscale}
Cw_held3  held3  vss {cwire*cscale}
Cw_vbn    vbn    vss {cwire*cscale}
Cw_dacp   dacp   vss {cwire*cscale}
Cw_dacn   dacn   vss {cwire*cscale}
Cw_r16_0  r16_0  vss {cwire*cscale}
Cw_r16_1  r16_1  vss {cwire*cscale}
Cw_r16_2  r16_2  vss {cwire*cscale}
Cw_r16_3  r16_3  vss {cwire*cscale}
Cw_r8_0   r8_0   vss {cwire*cscale}
Cw_r8_1   r8_1   vss {cwire*cscale}
Cw_r8_2   r8_2   vss {cwire*cscale}
Cw_r8_3   r8_3   vss {cwire*cscale}
Cw_r4_0   r4_0   vss {cwire*cscale}
Cw_r4_1   r4_1   vss {cwire*cscale}
Cw_r4_2   r4_2   vss {cwire*cscale}
Cw_r4_3   r4_3   vss {cwire*cscale}
Cw_r2_0   r2_0   vss {cwire*cscale}
Cw_r2_1   r2_1   vss {cwire*cscale}
Cw_r2_2   r2_2   vss {cwire*cscale}
Cw_r2_3   r2_3   vss {cwire*cscale}
Cw_r1_0   r1_0   vss {cwire*cscale}
Cw_r1_1   r1_1   vss {cwire*cscale}
Cw_r1_2   r1_2   vss {cwire*cscale}
Cw_r1_3   r1_3   vss {cwire*cscale}
.ends slice
