orodac ladder settling onto the comparator hold capacitor
* ==============================================================================
* ladder_settle.sp  tap settling at the comparator's hold capacitor
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
Vdd      supply    0         {vdd}
Ven      en_src    0         {vdd}
Ren      en_src    en        1k
Vswap    swap_src  0         0
Rswap    swap_src  swap      1k
Vpsel    psel_src  0         {vdd}
Rpsel    psel_src  psel      1k
Vclk     clk_src   0         0
Rclk     clk_src   clk       100

* tap 255, then 0 at 1 ns, 128 at 51 ns and 64 at 101 ns, 20 ps edges
Vsel0    s0_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vsel1    s1_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vsel2    s2_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vsel3    s3_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vsel4    s4_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vsel5    s5_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vsel6    s6_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0 101n 0 101.02n {vdd})
Vsel7    s7_src    0         PWL(0 {vdd} 1n {vdd} 1.02n 0 51n 0 51.02n {vdd} 101n {vdd} 101.02n 0)
Rsel0    s0_src    sel0      100
Rsel1    s1_src    sel1      100
Rsel2    s2_src    sel2      100
Rsel3    s3_src    sel3      100
Rsel4    s4_src    sel4      100
Rsel5    s5_src    sel5      100
Rsel6    s6_src    sel6      100
Rsel7    s7_src    sel7      100

* ------------------------------------------------------------------------------
* Ladder, sense switch and comparator
* ------------------------------------------------------------------------------
* The comparator clock stays low, so its straight switch tracks the tap onto
* the hold capacitor gn the whole time.
Vnode    node_src  0         {0.8*vdd}
Rnode    node_src  dacp      {25*rscale}
Vidle    idle_src  0         {0.6*vdd}
Ridle    idle_src  dacn      {25*rscale}
Xl       sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tap supply 0 ladder
Xsense   dacp dacn psel en sense supply 0 sense
Xcomp    sense tap swap clk en outp outn supply 0 comparator
Coutp    outp      0         {0.5f*cscale}
Coutn    outn      0         {0.5f*cscale}

* wire loads
Cw_en    en        0         {cwire*cscale}
Cw_swap  swap      0         {cwire*cscale}
Cw_psel  psel      0         {cwire*cscale}
Cw_clk   clk       0         {cwire*cscale}
Cw_dacp  dacp      0         {cwire*cscale}
Cw_dacn  dacn      0         {cwire*cscale}
Cw_sense sense     0         {cwire*cscale}
Cw_tap   tap       0         {cwire*cscale}
Cw_outp  outp      0         {cwire*cscale}
Cw_outn  outn      0         {cwire*cscale}
Cw_sel0  sel0      0         {cwire*cscale}
Cw_sel1  sel1      0         {cwire*cscale}
Cw_sel2  sel2      0         {cwire*cscale}
Cw_sel3  sel3      0         {cwire*cscale}
Cw_sel4  sel4      0         {cwire*cscale}
Cw_sel5  sel5      0         {cwire*cscale}
Cw_sel6  sel6      0         {cwire*cscale}
Cw_sel7  sel7      0         {cwire*cscale}

.control
tran 1p 151n 0 10p
let hold = v(xcomp.gn)

* settled values at the end of each window
meas tran high_v   find v(supply) at=50n
meas tran bottom_v find v(xl.t0)  at=50n
meas tran hold0_v  find hold      at=50n
meas tran tap0_v   find v(tap)    at=50n
meas tran hold128_v find hold     at=100n
meas tran hold64_v find hold      at=150n
meas tran tap64_v  find v(tap)    at=150n

* last crossing of 0.1 step around the settled value
let step = (high_v - bottom_v) / 255
let band0 = hold0_v + 0.1 * step
let band128 = hold128_v - 0.1 * step
let band64 = hold64_v + 0.1 * step
meas tran cross0   when hold = band0   fall=last from=1n  to=50n
meas tran cross128 when hold = band128 rise=last from=51n to=100n
meas tran cross64  when hold = band64  fall=last from=101n to=150n
let settle_255_to_0_ns  = 1e9 * (cross0 - 1n)
let settle_0_to_128_ns  = 1e9 * (cross128 - 51n)
let settle_128_to_64_ns = 1e9 * (cross64 - 101n)

* error left 2.56 ns after the 64-step jump
meas tran early64_v find hold at=103.56n
let residual_64_mv = 1000 * (early64_v - hold64_v)

* hold capacitor against the tap and the ideal tap
let hold_minus_tap_mv = 1000 * (hold64_v - tap64_v)
let hold_error_mv = 1000 * max(abs(hold0_v - bottom_v), abs(hold64_v - bottom_v - 64 * step))
echo "settle_255_to_0_ns = $&settle_255_to_0_ns"
echo "settle_0_to_128_ns = $&settle_0_to_128_ns"
echo "settle_128_to_64_ns = $&settle_128_to_64_ns"
echo "residual_64_mv = $&residual_64_mv"
echo "hold_minus_tap_mv = $&hold_minus_tap_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "orodac_done"
quit
.endc
.end
