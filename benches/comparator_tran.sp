orodac comparator offset and decision time
* ==============================================================================
* comparator_tran.sp  comparator offset in both swap states, decision time
* ==============================================================================

.param vcm      = {0.8*vdd}
.param period   = 2.56n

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

* comparator clock from the logic, 1.28 ns high, 20 ps edges
Vclk     clk_src   0         PULSE(0 {vdd} 0.5n 20p 20p 1.26n {period})
Rclk     clk_src   clk       100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The DAC node is a 25 ohm source behind the sense switch. The tap source is
* the ladder's highest output resistance, its middle tap through the switch
* tree, with the tree's capacitance.
Vnode    node_mid  0         {vcm}
Vstep    node_src  node_mid  PWL(0 0 1 0)
Rnode    node_src  dacp      {25*rscale}
Vidle    idle_src  0         {vcm - 0.2}
Ridle    idle_src  dacn      {25*rscale}
Vtap     tap_src   0         {vcm}
Rtap     tap_src   tap       {60k*rscale}
Ctap     tap       0         {40f*cscale}

Xsense   dacp dacn psel en sense supply 0 sense
Xcomp    sense tap swap clk en outp outn supply 0 comparator

* next stage, one logic input a side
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

.control
* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Bisection on the node voltage against a fixed tap, one decision a run. The
* decision is read as "node above tap" the way the sequencer reads it, so it
* is inverted while swap is high. The offset is the node-minus-tap voltage at
* which that reading flips, negated, so a positive offset says "above" early.
* The second pair of searches shifts the threshold of one input device by
* 5 mV to show that the swap cancels an offset. Loop state is kept in
* variables because every run starts a new plot.
op
let value = v(supply)
set supply_v = $&value
let value = 0.8 * v(supply)
set vcm_v = $&value

* straight
alter vswap = 0
set low = -0.02
set high = 0.02
repeat 11
  let middle = ($low + $high) / 2
  let level = $vcm_v + middle
  alter vnode = $&level
  tran 2p 1.6n
  let last = length(v(outp)) - 1
  let above = v(outp)[$&last] gt v(outn)[$&last]
  let middle = ($low + $high) / 2
  if above
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let value = -500 * ($low + $high)
set offset_straight = $&value

* crossed
alter vswap = $supply_v
set low = -0.02
set high = 0.02
repeat 11
  let middle = ($low + $high) / 2
  let level = $vcm_v + middle
  alter vnode = $&level
  tran 2p 1.6n
  let last = length(v(outp)) - 1
  let above = v(outp)[$&last] gt v(outn)[$&last]
  let above = 1 - above
  let middle = ($low + $high) / 2
  if above
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let value = -500 * ($low + $high)
set offset_crossed = $&value

* straight shifted
alter @n.xcomp.nin1[delvtrand] = 5e-3
alter vswap = 0
set low = -0.02
set high = 0.02
repeat 11
  let middle = ($low + $high) / 2
  let level = $vcm_v + middle
  alter vnode = $&level
  tran 2p 1.6n
  let last = length(v(outp)) - 1
  let above = v(outp)[$&last] gt v(outn)[$&last]
  let middle = ($low + $high) / 2
  if above
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let value = -500 * ($low + $high)
set offset_straight_shifted = $&value

* crossed shifted
alter vswap = $supply_v
set low = -0.02
set high = 0.02
repeat 11
  let middle = ($low + $high) / 2
  let level = $vcm_v + middle
  alter vnode = $&level
  tran 2p 1.6n
  let last = length(v(outp)) - 1
  let above = v(outp)[$&last] gt v(outn)[$&last]
  let above = 1 - above
  let middle = ($low + $high) / 2
  if above
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let value = -500 * ($low + $high)
set offset_crossed_shifted = $&value

* ------------------------------------------------------------------------------
* Decision time
* ------------------------------------------------------------------------------
* One ladder step of overdrive (1 mV) at the lowest and the highest common
* mode. The first decision sets outp low, so the second one is timed from the
* clock edge to outp crossing mid-supply.
alter @n.xcomp.nin1[delvtrand] = 0
alter vswap = 0
alter @vstep[pwl] = [ 0 -1e-3 2n -1e-3 2.02n 1e-3 ]
let value = $supply_v / 2
set half_v = $&value

let value = 0.62 * $supply_v
alter vtap = $&value
alter vnode = $&value
tran 2p 4.2n
meas tran decision_low_s trig v(clk) val=$half_v rise=2 targ v(outp) val=$half_v td=3n rise=1
set decision_low = $&decision_low_s

let value = $supply_v
alter vtap = $&value
alter vnode = $&value
tran 2p 4.2n
meas tran decision_high_s trig v(clk) val=$half_v rise=2 targ v(outp) val=$half_v td=3n rise=1
set decision_high = $&decision_high_s

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let decision_ps       = 1e12 * max($decision_low, $decision_high)
let straight_mv       = $offset_straight
let crossed_mv        = $offset_crossed
let after_swap_mv     = ($offset_straight + $offset_crossed) / 2
let shifted_mv        = $offset_straight_shifted
let shifted_swap_mv   = ($offset_straight_shifted + $offset_crossed_shifted) / 2
let offset_v          = $offset_straight / 1000
echo "comparator_offset_v = $&offset_v"
echo "offset_straight_mv = $&straight_mv"
echo "offset_crossed_mv = $&crossed_mv"
echo "offset_after_swap_mv = $&after_swap_mv"
echo "offset_shifted_mv = $&shifted_mv"
echo "offset_shifted_after_swap_mv = $&shifted_swap_mv"
echo "decision_ps = $&decision_ps"
echo "orodac_done"
quit
.endc
.end
