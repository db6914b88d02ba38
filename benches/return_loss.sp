orodac return loss bench
* ==============================================================================
* return_loss.sp  differential pad impedance over three codes
* ==============================================================================

.param code = 15

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Ven    en     0      {vdd}
Iref   0      iref   100u
Rref   iref   0      {1meg*rscale}

* ------------------------------------------------------------------------------
* Quarter selects and data
* ------------------------------------------------------------------------------
Vp0    p0     0      {vdd}
Vp1    p1     0      0
Vp2    p2     0      0
Vp3    p3     0      0

.param b16 = {floor(code/16) - 2*floor(code/32)}
.param b8  = {floor(code/8)  - 2*floor(code/16)}
.param b4  = {floor(code/4)  - 2*floor(code/8)}
.param b2  = {floor(code/2)  - 2*floor(code/4)}
.param b1  = {code           - 2*floor(code/2)}

Vd16   d16    0      {vdd*b16}
Vd16b  d16b   0      {vdd*(1-b16)}
Vd8    d8     0      {vdd*b8}
Vd8b   d8b    0      {vdd*(1-b8)}
Vd4    d4     0      {vdd*b4}
Vd4b   d4b    0      {vdd*(1-b4)}
Vd2    d2     0      {vdd*b2}
Vd2b   d2b    0      {vdd*(1-b2)}
Vd1    d1     0      {vdd*b1}
Vd1b   d1b    0      {vdd*(1-b1)}

* ------------------------------------------------------------------------------
* Transmitter, channel disconnected
* ------------------------------------------------------------------------------
Xbias  iref en vbn vdd vss bias
X16    d16 d16b d16 d16b d16 d16b d16 d16b p0 p1 p2 p3 vbn dacp dacn vdd vss cml_mux w=16
X8     d8  d8b  d8  d8b  d8  d8b  d8  d8b  p0 p1 p2 p3 vbn dacp dacn vdd vss cml_mux w=8
X4     d4  d4b  d4  d4b  d4  d4b  d4  d4b  p0 p1 p2 p3 vbn dacp dacn vdd vss cml_mux w=4
X2     d2  d2b  d2  d2b  d2  d2b  d2  d2b  p0 p1 p2 p3 vbn dacp dacn vdd vss cml_mux w=2
X1     d1  d1b  d1  d1b  d1  d1b  d1  d1b  p0 p1 p2 p3 vbn dacp dacn vdd vss cml_mux w=1
Xout   dacp dacn padp padn vdd vss output_stage

* idle trim path on the DAC nodes, the ladder behind the open input switches
Vtoff  trim_off 0    0
Vtref  trim_ref 0    {vdd}
Xsense dacp dacn trim_off trim_off sense vdd vss sense
Xcmp   sense trim_ref trim_off trim_off trim_off decision decision_b vdd vss comparator
Cdec   decision   0  {0.5f*cscale}
Cdecb  decision_b 0  {0.5f*cscale}

* ------------------------------------------------------------------------------
* Differential probe
* ------------------------------------------------------------------------------
* A unit AC current enters padp and leaves padn, so Idiff is the probe current.
Iprobe padn   probe  dc 0 ac 1
Vprobe probe  padp   0

* wire loads
Cw_en      en      0 {cwire*cscale}
Cw_p0      p0      0 {cwire*cscale}
Cw_p1      p1      0 {cwire*cscale}
Cw_p2      p2      0 {cwire*cscale}
Cw_p3      p3      0 {cwire*cscale}
Cw_d16     d16     0 {cwire*cscale}
Cw_d16b    d16b    0 {cwire*cscale}
Cw_d8      d8      0 {cwire*cscale}
Cw_d8b     d8b     0 {cwire*cscale}
Cw_d4      d4      0 {cwire*cscale}
Cw_d4b     d4b     0 {cwire*cscale}
Cw_d2      d2      0 {cwire*cscale}
Cw_d2b     d2b     0 {cwire*cscale}
Cw_d1      d1      0 {cwire*cscale}
Cw_d1b     d1b     0 {cwire*cscale}
Cw_vbn     vbn     0 {cwire*cscale}
Cw_iref    iref    0 {cwire*cscale}
Cw_dacp    dacp    0 {cwire*cscale}
Cw_sense   sense   0 {cwire*cscale}
Cw_dec     decision 0 {cwire*cscale}
Cw_decb    decision_b 0 {cwire*cscale}
Cw_dacn    dacn    0 {cwire*cscale}
Cw_padp    padp    0 {cwire*cscale}
Cw_padn    padn    0 {cwire*cscale}
Cw_probe   probe   0 {cwire*cscale}

.control
set wr_singlescale
set wr_vecnames
foreach value 0 15 31
  alterparam code = $value
  reset
  ac lin 125 0.1G 12.5G
  let vdiff = v(padp) - v(padn)
  let idiff = i(vprobe)
  wrdata rl_code{$value}.txt vdiff idiff
end
.endc
.end
