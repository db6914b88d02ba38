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
* The tap drives one comparator input, here its gate capacitance.
Xl     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tap supply 0 ladder
Cload  tap     0       {1f*cscale}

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

.control
* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* Each tap is a fresh operating point, because a DC sweep across tap codes
* failed to converge even with gmin and source stepping. Results are kept in
* variables, since every op starts a new plot. The string is ideal, so the
* ideal tap lies on the line through tap 0 and VDD. Steps are read at both
* ends and across the most significant bit, taps 127 and 128.

* tap 0
alter vsel0 = 0
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = 0
alter vsel7 = 0
op
let value = v(supply)
set high = $&value
let value = 1e6 * abs(i(vdd))
set current_ua = $&value
let value = v(xl.t0)
set string_v = $&value
let value = v(tap)
set tap0 = $&value
let value = abs(v(tap) - $string_v - 0 * ($high - $string_v) / 255)
set error0 = $&value

* tap 1
alter vsel0 = $high
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = 0
alter vsel7 = 0
op
let value = v(tap)
set tap1 = $&value
let value = abs(v(tap) - $string_v - 1 * ($high - $string_v) / 255)
set error1 = $&value

* tap 2
alter vsel0 = 0
alter vsel1 = $high
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = 0
alter vsel7 = 0
op
let value = v(tap)
set tap2 = $&value
let value = abs(v(tap) - $string_v - 2 * ($high - $string_v) / 255)
set error2 = $&value

* tap 64
alter vsel0 = 0
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = $high
alter vsel7 = 0
op
let value = v(tap)
set tap64 = $&value
let value = abs(v(tap) - $string_v - 64 * ($high - $string_v) / 255)
set error64 = $&value

* tap 127
alter vsel0 = $high
alter vsel1 = $high
alter vsel2 = $high
alter vsel3 = $high
alter vsel4 = $high
alter vsel5 = $high
alter vsel6 = $high
alter vsel7 = 0
op
let value = v(tap)
set tap127 = $&value
let value = abs(v(tap) - $string_v - 127 * ($high - $string_v) / 255)
set error127 = $&value

* tap 128
alter vsel0 = 0
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = 0
alter vsel7 = $high
op
let value = v(tap)
set tap128 = $&value
let value = abs(v(tap) - $string_v - 128 * ($high - $string_v) / 255)
set error128 = $&value

* tap 154
alter vsel0 = 0
alter vsel1 = $high
alter vsel2 = 0
alter vsel3 = $high
alter vsel4 = $high
alter vsel5 = 0
alter vsel6 = 0
alter vsel7 = $high
op
let value = v(tap)
set tap154 = $&value
let value = abs(v(tap) - $string_v - 154 * ($high - $string_v) / 255)
set error154 = $&value

* tap 192
alter vsel0 = 0
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = $high
alter vsel7 = $high
op
let value = v(tap)
set tap192 = $&value
let value = abs(v(tap) - $string_v - 192 * ($high - $string_v) / 255)
set error192 = $&value

* tap 253
alter vsel0 = $high
alter vsel1 = 0
alter vsel2 = $high
alter vsel3 = $high
alter vsel4 = $high
alter vsel5 = $high
alter vsel6 = $high
alter vsel7 = $high
op
let value = v(tap)
set tap253 = $&value
let value = abs(v(tap) - $string_v - 253 * ($high - $string_v) / 255)
set error253 = $&value

* tap 254
alter vsel0 = 0
alter vsel1 = $high
alter vsel2 = $high
alter vsel3 = $high
alter vsel4 = $high
alter vsel5 = $high
alter vsel6 = $high
alter vsel7 = $high
op
let value = v(tap)
set tap254 = $&value
let value = abs(v(tap) - $string_v - 254 * ($high - $string_v) / 255)
set error254 = $&value

* tap 255
alter vsel0 = $high
alter vsel1 = $high
alter vsel2 = $high
alter vsel3 = $high
alter vsel4 = $high
alter vsel5 = $high
alter vsel6 = $high
alter vsel7 = $high
op
let value = v(tap)
set tap255 = $&value
let value = abs(v(tap) - $string_v - 255 * ($high - $string_v) / 255)
set error255 = $&value

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let errors         = vector(11)
compose errors values $error0 $error1 $error2 $error64 $error127 $error128 $error154 $error192 $error253 $error254 $error255
let bottom_v       = $tap0
let top_v          = $tap255
let bottom_ratio   = $tap0 / $high
let step_mean_mv   = 1000 * ($tap255 - $tap0) / 255
let step_max_mv    = 1000 * max(max(max($tap1 - $tap0, $tap2 - $tap1), max($tap254 - $tap253, $tap255 - $tap254)), $tap128 - $tap127)
let step_min_mv    = 1000 * min(min(min($tap1 - $tap0, $tap2 - $tap1), min($tap254 - $tap253, $tap255 - $tap254)), $tap128 - $tap127)
let tap_error_mv   = 1000 * vecmax(errors)
let bias_tap_ratio = $tap154 / $high
let current_ua     = $current_ua
echo "ladder_bottom_v = $&bottom_v"
echo "ladder_top_v = $&top_v"
echo "bottom_ratio = $&bottom_ratio"
echo "step_mean_mv = $&step_mean_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "tap_error_mv = $&tap_error_mv"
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
