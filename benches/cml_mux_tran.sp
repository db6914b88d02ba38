orodac cml_mux transient bench
* ==============================================================================
* cml_mux_tran.sp  weight-16 cell through pulse hand-overs
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Ven    en     0      {vdd}
Iref   0      iref   100u
Rref   iref   0      {1meg*rscale}

* ------------------------------------------------------------------------------
* Quarter pulses
* ------------------------------------------------------------------------------
* Pulse k is 52 ps wide at half swing and centred on 160 + 40k + 20 ps, so
* adjacent pulses overlap by 12 ps. Edges are 10 ps, source impedance 100 ohm.
Vp0    p0src  0      pulse(0 {vdd} 149p 10p 10p 42p 160p)
Vp1    p1src  0      pulse(0 {vdd} 189p 10p 10p 42p 160p)
Vp2    p2src  0      pulse(0 {vdd} 229p 10p 10p 42p 160p)
Vp3    p3src  0      pulse(0 {vdd} 269p 10p 10p 42p 160p)
Rp0    p0src  p0     {100*rscale}
Rp1    p1src  p1     {100*rscale}
Rp2    p2src  p2     {100*rscale}
Rp3    p3src  p3     {100*rscale}

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Every branch toggles each period, 60 ps before its own pulse, so the output
* holds four equal symbols and then makes a full transition at 160n ps.
Vd0    d0src  0      pulse(0 {vdd} 95p  10p 10p 150p 320p)
Vd1    d1src  0      pulse(0 {vdd} 135p 10p 10p 150p 320p)
Vd2    d2src  0      pulse(0 {vdd} 175p 10p 10p 150p 320p)
Vd3    d3src  0      pulse(0 {vdd} 215p 10p 10p 150p 320p)
Vd0b   d0bsrc 0      pulse({vdd} 0 95p  10p 10p 150p 320p)
Vd1b   d1bsrc 0      pulse({vdd} 0 135p 10p 10p 150p 320p)
Vd2b   d2bsrc 0      pulse({vdd} 0 175p 10p 10p 150p 320p)
Vd3b   d3bsrc 0      pulse({vdd} 0 215p 10p 10p 150p 320p)
Rd0    d0src  d0     {100*rscale}
Rd1    d1src  d1     {100*rscale}
Rd2    d2src  d2     {100*rscale}
Rd3    d3src  d3     {100*rscale}
Rd0b   d0bsrc d0b    {100*rscale}
Rd1b   d1bsrc d1b    {100*rscale}
Rd2b   d2bsrc d2b    {100*rscale}
Rd3b   d3bsrc d3b    {100*rscale}

* ------------------------------------------------------------------------------
* Cell, pads and far load
* ------------------------------------------------------------------------------
Xbias  iref en vbn vdd vss bias
X16    d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 vbn cellp celln vdd vss cml_mux w=16
Vsp    padp   cellp  0
Vsn    padn   celln  0
Xout   padp padn vdd vss output_stage
Vfar   vfar   0      {0.7 + 0}
Rfarp  vfar   padp   {50*rscale}
Rfarn  vfar   padn   {50*rscale}

* wire loads
Cw_en      en      0 {cwire*cscale}
Cw_p0src   p0src   0 {cwire*cscale}
Cw_p1src   p1src   0 {cwire*cscale}
Cw_p2src   p2src   0 {cwire*cscale}
Cw_p3src   p3src   0 {cwire*cscale}
Cw_p0      p0      0 {cwire*cscale}
Cw_p1      p1      0 {cwire*cscale}
Cw_p2      p2      0 {cwire*cscale}
Cw_p3      p3      0 {cwire*cscale}
Cw_d0src   d0src   0 {cwire*cscale}
Cw_d1src   d1src   0 {cwire*cscale}
Cw_d2src   d2src   0 {cwire*cscale}
Cw_d3src   d3src   0 {cwire*cscale}
Cw_d0bsrc  d0bsrc  0 {cwire*cscale}
Cw_d1bsrc  d1bsrc  0 {cwire*cscale}
Cw_d2bsrc  d2bsrc  0 {cwire*cscale}
Cw_d3bsrc  d3bsrc  0 {cwire*cscale}
Cw_d0      d0      0 {cwire*cscale}
Cw_d1      d1      0 {cwire*cscale}
Cw_d2      d2      0 {cwire*cscale}
Cw_d3      d3      0 {cwire*cscale}
Cw_d0b     d0b     0 {cwire*cscale}
Cw_d1b     d1b     0 {cwire*cscale}
Cw_d2b     d2b     0 {cwire*cscale}
Cw_d3b     d3b     0 {cwire*cscale}
Cw_vbn     vbn     0 {cwire*cscale}
Cw_iref    iref    0 {cwire*cscale}
Cw_cellp   cellp   0 {cwire*cscale}
Cw_celln   celln   0 {cwire*cscale}
Cw_padp    padp    0 {cwire*cscale}
Cw_padn    padn    0 {cwire*cscale}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The run is resampled every 0.25 ps, so sample k lies at k/4 ps. Figures come
* from 480 to 800 ps, which holds eight hand-overs at 480 + 40j ps and full
* transitions at 480 ps (rising) and 640 ps (falling).
.control
tran 0.25p 840p
let itot  = i(vsp) + i(vsn)
let vdiff = v(padp) - v(padn)
let drain = v(x16.tail)
linearize itot vdiff drain

* current-source drain
let cs_drain_min_v = vecmin(drain[1920,3200])

* full current, middle 12 ps of each UI
let full = 0
let k = 0
while k < 8
  let full = full + mean(itot[1976 + 160*k, 2024 + 160*k])
  let k = k + 1
end
let full = full/8

* deepest notch, 20 ps either side of each hand-over
let floor = full
let deepest = 0
let k = 0
while k < 8
  let lowest = vecmin(itot[1840 + 160*k, 2000 + 160*k])
  if lowest < floor
    let floor = lowest
    let deepest = k
  end
  let k = k + 1
end
let notch_depth_pct = 100*(full - floor)/full
let half  = (full + floor)/2
let notch = itot[1840 + 160*deepest, 2000 + 160*deepest]
let notch_width_ps = 0.25*mean(notch lt half)*length(notch)

* 20-80 % edge, slower of the two transitions
let low  = mean(vdiff[1760,1880])
let high = mean(vdiff[2400,2520])
let lower = low + 0.2*(high - low)
let upper = low + 0.8*(high - low)
let rising  = vdiff[1880,2160]
let falling = vdiff[2520,2800]
let rise_ps = 0.25*mean((rising gt lower) and (rising lt upper))*length(rising)
let fall_ps = 0.25*mean((falling gt lower) and (falling lt upper))*length(falling)
let out_edge_ps = rise_ps > fall_ps ? rise_ps : fall_ps

echo "cs_drain_min_v = $&cs_drain_min_v"
echo "notch_depth_pct = $&notch_depth_pct"
echo "notch_width_ps = $&notch_width_ps"
echo "out_edge_ps = $&out_edge_ps"
.endc
.end
