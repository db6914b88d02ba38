orodac ladder static taps
* ==============================================================================
* ladder_dc.sp  ladder tap voltages, step and current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
Vdd    supply  0       {vdd}
Ven    en_src  0       {vdd}
Ren    en_src  en      1k

* tap select, set by alter for each tap read
Vsel0  sel0_src 0      0
Vsel1  sel1_src 0      0
Vsel2  sel2_src 0      0
Vsel3  sel3_src 0      0
Vsel4  sel4_src 0      0
Vsel5  sel5_src 0      0
Vsel6  sel6_src 0      0
Vsel7  sel7_src 0      0
Rsel0  sel0_src sel0   1k
Rsel1  sel1_src sel1   1k
Rsel2  sel2_src sel2   1k
Rsel3  sel3_src sel3   1k
Rsel4  sel4_src sel4   1k
Rsel5  sel5_src sel5   1k
Rsel6  sel6_src sel6   1k
Rsel7  sel7_src sel7   1k

* ------------------------------------------------------------------------------
* Ladder and its load
* ------------------------------------------------------------------------------
* The tap drives one comparator input. Its clock stays low, so the straight
* switch tracks the tap onto the hold capacitor gn. The DAC node is set to
* each ideal tap, where the decision flips, because the off crossed switch
* leaks in proportion to the difference. The comparator has its own supply,
* so the ladder current stays the ladder's.
Xl     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tap supply 0 ladder
Vcmp   cmp_supply 0    {vdd}
Vswap  swap_src 0      0
Rswap  swap_src swap   1k
Vpsel  psel_src 0      {vdd}
Rpsel  psel_src psel   1k
Vclk   clk_src  0      0
Rclk   clk_src  clk    100
Vnode  node_src 0      {0.8*vdd}
Rnode  node_src dacp   {25*rscale}
Vidle  idle_src 0      {0.6*vdd}
Ridle  idle_src dacn   {25*rscale}
Xsense dacp dacn psel en sense cmp_supply 0 sense
Xcomp  sense tap swap clk en outp outn cmp_supply 0 comparator
Coutp  outp    0       {0.5f*cscale}
Coutn  outn    0       {0.5f*cscale}

* wire loads
Cw_en    en    0 {cwire*cscale}
Cw_tap   tap   0 {cwire*cscale}
Cw_sel0  sel0  0 {cwire*cscale}
Cw_sel1  sel1  0 {cwire*cscale}
Cw_sel2  sel2  0 {cwire*cscale}
Cw_sel3  sel3  0 {cwire*cscale}
Cw_sel4  sel4  0 {cwire*cscale}
Cw_sel5  sel5  0 {cwire*cscale}
Cw_sel6  sel6  0 {cwire*cscale}
Cw_sel7  sel7  0 {cwire*cscale}
Cw_swap  swap  0 {cwire*cscale}
Cw_psel  psel  0 {cwire*cscale}
Cw_clk   clk   0 {cwire*cscale}
Cw_dacp  dacp  0 {cwire*cscale}
Cw_dacn  dacn  0 {cwire*cscale}
Cw_sense sense 0 {cwire*cscale}
Cw_outp  outp  0 {cwire*cscale}
Cw_outn  outn  0 {cwire*cscale}

.control
* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* Each tap is a fresh operating point, because a DC sweep across tap codes
* failed to converge even with gmin and source stepping. Results are kept in
* variables, since every op starts a new plot. The string is ideal, so the
* ideal tap lies on the line through the string's bottom node and VDD.
* Steps are read at both ends, across the most significant bit and across
* the coarse groups at 16 and 240. Taps 154 to 192 cover the bias tap and
* the top of the trim's reading range, where the switches leak most.
op
let value = v(supply)
set high = $&value
let value = 1e6 * abs(i(vdd))
set current_ua = $&value
let value = v(xl.t0)
set string_v = $&value

set errors = ( )
set hold_errors = ( )
set steps = ( )
set last = -2
foreach code 0 1 2 15 16 64 127 128 154 175 192 239 240 253 254 255
  let rest = $code
  set bit = 0
  repeat 8
    let level = $high * (rest - 2 * floor(rest / 2))
    alter vsel$bit = $&level
    let rest = floor(rest / 2)
    let next = $bit + 1
    set bit = $&next
  end
  let ideal = $string_v + $code * ($high - $string_v) / 255
  set ideal_v = $&ideal
  alter vnode = $ideal_v
  op
  let value = v(tap)
  set tap$code = $&value
  let error = abs(v(tap) - $ideal_v)
  set errors = ( $errors $&error )
  let error = abs(v(xcomp.gn) - $ideal_v)
  set hold_errors = ( $hold_errors $&error )
  if $code - $last eq 1
    let step = v(tap) - $last_v
    set steps = ( $steps $&step )
  end
  set last = $code
  set last_v = $&value
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let tap_errors     = vector(16)
compose tap_errors values $errors
let hold_error_set = vector(16)
compose hold_error_set values $hold_errors
let step_set       = vector(7)
compose step_set values $steps
let bottom_v       = $tap0
let top_v          = $tap255
let bottom_ratio   = $tap0 / $high
let step_mean_mv   = 1000 * ($tap255 - $tap0) / 255
let step_max_mv    = 1000 * vecmax(step_set)
let step_min_mv    = 1000 * vecmin(step_set)
let tap_error_mv   = 1000 * vecmax(tap_errors)
let hold_error_mv  = 1000 * vecmax(hold_error_set)
let bias_tap_ratio = $tap154 / $high
let current_ua     = $current_ua
echo "ladder_bottom_v = $&bottom_v"
echo "ladder_top_v = $&top_v"
echo "bottom_ratio = $&bottom_ratio"
echo "step_mean_mv = $&step_mean_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "bias_tap_ratio = $&bias_tap_ratio"
echo "ladder_current_ua = $&current_ua"

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------
alter ven = 0
op
let off_current_na = 1e9 * abs(i(vdd))
echo "ladder_off_current_na = $&off_current_na"
echo "orodac_done"
quit
.endc
.end
