orodac swing bench
* ==============================================================================
* swing.sp  static swing, headroom and systematic INL
* ==============================================================================

.param code = 31

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vsense vss    vssdac 0
Ven    en     0      {vdd}
Iref   0      iref   100u
Rref   iref   0      {1meg*rscale}

* ------------------------------------------------------------------------------
* Quarter selects and data
* ------------------------------------------------------------------------------
* Branch 0 conducts. Every branch of a cell carries the cell's bit of code.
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
* Transmitter
* ------------------------------------------------------------------------------
Xbias  iref en vbn vdd vss bias
X16    d16 d16b d16 d16b d16 d16b d16 d16b p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=16
X8     d8  d8b  d8  d8b  d8  d8b  d8  d8b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=8
X4     d4  d4b  d4  d4b  d4  d4b  d4  d4b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=4
X2     d2  d2b  d2  d2b  d2  d2b  d2  d2b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=2
X1     d1  d1b  d1  d1b  d1  d1b  d1  d1b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=1
Xout   dacp dacn padp padn vdd vss output_stage

* ------------------------------------------------------------------------------
* Channel and far end
* ------------------------------------------------------------------------------
.include $ROOT/benches/channel.sp
Xch    padp padn farp farn channel
Vfar   vfar   0      {0.7 + 0}
Rfarp  vfar   farp   {50*rscale}
Rfarn  vfar   farn   {50*rscale}
Cfarp  farp   0      {150f*cscale}
Cfarn  farn   0      {150f*cscale}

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
Cw_dacn    dacn    0 {cwire*cscale}
Cw_padp    padp    0 {cwire*cscale}
Cw_padn    padn    0 {cwire*cscale}
Cw_farp    farp    0 {cwire*cscale}
Cw_farn    farn    0 {cwire*cscale}

.control
* Codes 0 and 31 go first, because every other level is judged against the
* line through them. Differential pad levels give the INL.
set inl_worst = 0
foreach value 0 31 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alterparam code = $value
  reset
  op
  let level = v(padp) - v(padn)
  let vdiff = v(farp) - v(farn)
  let pad   = min(v(padp), v(padn))
  let drain = min(min(min(v(x16.tail), v(x8.tail)), min(v(x4.tail), v(x2.tail))), v(x1.tail))
  if $value eq 0
    set level_zero = $&level
    set vdiff_zero = $&vdiff
    set pad_zero   = $&pad
    set drain_zero = $&drain
  end
  if $value eq 31
    let vds = min(min(min(v(dacn) - v(x16.tail), v(dacn) - v(x8.tail)), min(v(dacn) - v(x4.tail), v(dacn) - v(x2.tail))), v(dacn) - v(x1.tail))
    let current = -1000*i(vsense)
    set level_full   = $&level
    set vdiff_full   = $&vdiff
    set pad_full     = $&pad
    set drain_full   = $&drain
    set vds_full     = $&vds
    set current_full = $&current
  end
  if ($value gt 0) & ($value lt 31)
    let lsb = ($level_full - $level_zero)/31
    let inl = abs((level - $level_zero)/lsb - $value)
    if inl gt $inl_worst
      set inl_worst = $&inl
    end
  end
end

let swing_vppd         = abs($vdiff_full - $vdiff_zero)
let pad_min_v          = min($pad_full, $pad_zero)
let cs_drain_v         = min($drain_full, $drain_zero)
let switch_vds_v       = $vds_full
let fullscale_ma       = $current_full
let inl_systematic_lsb = $inl_worst
echo "swing_vppd = $&swing_vppd"
echo "pad_min_v = $&pad_min_v"
echo "cs_drain_v = $&cs_drain_v"
echo "switch_vds_v = $&switch_vds_v"
echo "fullscale_ma = $&fullscale_ma"
echo "inl_systematic_lsb = $&inl_systematic_lsb"
.endc
.end
