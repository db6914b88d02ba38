retimer_tran: static mux and two-rank retimer, weights 16 and 1
* ==============================================================================
* retimer_tran.sp  static mux and retimer transient testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Window m opens at tzero + 160 ps x m. The select buffer and the mux put the
* centre of y about 105 ps into the window, and ckr_at puts ckr there after its
* own buffer. Rank-2 clocks follow the ckr phase, which is ckr_lag before ckr
* (the phase select's delay at slow).
.param tzero    = 100p
.param ckr_at   = 95p
.param ckr_lag  = 37p
.param rank2_16 = 80p
.param rank2_1  = 40p
.param tsweep   = 200p
.param drift    = 2p

.csparam tzero    = {tzero}
.csparam ckr_at   = {ckr_at}
.csparam ckr_lag  = {ckr_lag}
.csparam rank2_16 = {rank2_16}
.csparam rank2_1  = {rank2_1}
.csparam tsweep   = {tsweep}
.csparam drift    = {drift}

* ------------------------------------------------------------------------------
* Bench cells
* ------------------------------------------------------------------------------
.subckt bench_buffer in out vdd vss
Np1  mid  in   vdd  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07
Nn1  mid  in   vss  vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07
Np2  out  mid  vdd  vdd  pmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nn2  out  mid  vss  vss  nmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Cw_mid   mid   vss {cwire*cscale}
.ends bench_buffer

* One data pair of cml_mux. The tail resistor carries the weight's current
* (w x 258 uA) at about 0.35 V, so both gates see their working bias.
.subckt data_pair_load q qb vdd vss params: w=1
Nda  vdd  q   tail  vss  nmos_slvt l=20n nfin={12*w} asej={12*w*2.9e-16} adej={12*w*2.9e-16} psej={12*w*1e-7} pdej={12*w*1e-7}
Ndb  vdd  qb  tail  vss  nmos_slvt l=20n nfin={12*w} asej={12*w*2.9e-16} adej={12*w*2.9e-16} psej={12*w*1e-7} pdej={12*w*1e-7}
Rtail    tail  vss  {1357/w*rscale}
Cq       q     vss  {3f*cscale}
Cqb      qb    vss  {3f*cscale}
Cw_tail  tail  vss  {cwire*cscale}
.ends data_pair_load

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vlat16  slat16  0  {vdd}
Vlat1   slat1   0  {vdd}
Rlat16  slat16  lat16  {1k*rscale}
Rlat1   slat1   lat1   {1k*rscale}

* ------------------------------------------------------------------------------
* Load clocks and selects
* ------------------------------------------------------------------------------
Vld0    sld0    0  PULSE(0 {vdd} {tzero-7.5p}    15p 15p 305p 640p)
Vld180  sld180  0  PULSE(0 {vdd} {tzero+312.5p}  15p 15p 305p 640p)
Rld0    sld0    ld0    {100*rscale}
Rld180  sld180  ld180  {100*rscale}

Vsel0   ssel0   0  PULSE(0 {vdd} {tzero-5p}      10p 10p 150p 640p)
Vsel1   ssel1   0  PULSE(0 {vdd} {tzero+155p}    10p 10p 150p 640p)
Vsel2   ssel2   0  PULSE(0 {vdd} {tzero+315p}    10p 10p 150p 640p)
Vsel3   ssel3   0  PULSE(0 {vdd} {tzero+475p}    10p 10p 150p 640p)
Xsel0   ssel0   sel0   vdd vss bench_buffer
Xsel1   ssel1   sel1   vdd vss bench_buffer
Xsel2   ssel2   sel2   vdd vss bench_buffer
Xsel3   ssel3   sel3   vdd vss bench_buffer

* ------------------------------------------------------------------------------
* Retimer clocks
* ------------------------------------------------------------------------------
* Both streams go through the latch, as the logic sets it for rank-2 clocks a
* quarter (weight 1) and half a period (weight 16) after the ckr phase.
Vckr    sckr    0  PULSE(0 {vdd} {tzero+ckr_at-5p}                  10p 10p 70p 160p)
Vck16   sck16   0  PULSE(0 {vdd} {tzero+ckr_at-ckr_lag+rank2_16-5p} 10p 10p 70p 160p)
Vck1    sck1    0  PULSE(0 {vdd} {tzero+ckr_at-ckr_lag+rank2_1-5p}  10p 10p 70p 160p)
Xckr    sckr    ckr    vdd vss bench_buffer
Xck16   sck16   ck16   vdd vss bench_buffer
Xck1    sck1    ck1    vdd vss bench_buffer

* ------------------------------------------------------------------------------
* Launch data
* ------------------------------------------------------------------------------
* PRBS7 (x^7 + x^6 + 1, seed all ones) from bit 30 for weight 16 and from
* bit 90 for weight 1, windows 0 to 29. Inputs 0 and 1 launch on ld180 and
* inputs 2 and 3 on ld0.
Vd16_0  s16_0  0  PWL(0 {vdd}  732.5p {vdd}  747.5p 0  1372.5p 0
+                     1387.5p {vdd}  3292.5p {vdd}  3307.5p 0)
Vd16_1  s16_1  0  PWL(0 0  2652.5p 0  2667.5p {vdd}  3932.5p {vdd}  3947.5p 0)
Vd16_2  s16_2  0  PWL(0 0  412.5p 0  427.5p {vdd}  2332.5p {vdd}  2347.5p 0
+                     2972.5p 0  2987.5p {vdd}  3612.5p {vdd}  3627.5p 0)
Vd16_3  s16_3  0  PWL(0 0  412.5p 0  427.5p {vdd}  1692.5p {vdd}  1707.5p 0
+                     2332.5p 0  2347.5p {vdd}  3612.5p {vdd}  3627.5p 0)
Vd1_0   s1_0   0  PWL(0 0  92.5p 0  107.5p {vdd}  732.5p {vdd}  747.5p 0
+                     1372.5p 0  1387.5p {vdd})
Vd1_1   s1_1   0  PWL(0 0  732.5p 0  747.5p {vdd}  3292.5p {vdd}  3307.5p 0)
Vd1_2   s1_2   0  PWL(0 0  412.5p 0  427.5p {vdd}  1052.5p {vdd}  1067.5p 0
+                     3612.5p 0  3627.5p {vdd})
Vd1_3   s1_3   0  PWL(0 {vdd}  412.5p {vdd}  427.5p 0  1052.5p 0
+                     1067.5p {vdd}  2332.5p {vdd}  2347.5p 0)
Rd16_0  s16_0  d16_0  {100*rscale}
Rd16_1  s16_1  d16_1  {100*rscale}
Rd16_2  s16_2  d16_2  {100*rscale}
Rd16_3  s16_3  d16_3  {100*rscale}
Rd1_0   s1_0   d1_0   {100*rscale}
Rd1_1   s1_1   d1_1   {100*rscale}
Rd1_2   s1_2   d1_2   {100*rscale}
Rd1_3   s1_3   d1_3   {100*rscale}

* ------------------------------------------------------------------------------
* Weight 16
* ------------------------------------------------------------------------------
XF16_0  vss vdd ld180 d16_0 m16_0 DFFHQNx1_ASAP7_75t_R
XF16_1  vss vdd ld180 d16_1 m16_1 DFFHQNx1_ASAP7_75t_R
XF16_2  vss vdd ld0   d16_2 m16_2 DFFHQNx1_ASAP7_75t_R
XF16_3  vss vdd ld0   d16_3 m16_3 DFFHQNx1_ASAP7_75t_R
XM16    m16_0 m16_1 m16_2 m16_3 sel0 sel1 sel2 sel3 y16 vdd vss static_mux
XR16    y16 ckr ck16 q16 qb16 r16 lat16 vdd vss retimer w=16
XL16    q16 qb16 vdd vss data_pair_load w=16

* ------------------------------------------------------------------------------
* Weight 1
* ------------------------------------------------------------------------------
XF1_0   vss vdd ld180 d1_0 m1_0 DFFHQNx1_ASAP7_75t_R
XF1_1   vss vdd ld180 d1_1 m1_1 DFFHQNx1_ASAP7_75t_R
XF1_2   vss vdd ld0   d1_2 m1_2 DFFHQNx1_ASAP7_75t_R
XF1_3   vss vdd ld0   d1_3 m1_3 DFFHQNx1_ASAP7_75t_R
XM1     m1_0 m1_1 m1_2 m1_3 sel0 sel1 sel2 sel3 y1 vdd vss static_mux
XR1     y1 ckr ck1 q1 qb1 r1 lat1 vdd vss retimer w=1
XL1     q1 qb1 vdd vss data_pair_load w=1

* readback flop as the load on r1
XFr     vss vdd ld180 r1 rbq DFFHQNx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Sweep of rank 1
* ------------------------------------------------------------------------------
* Two inputs toggle every window, one the complement of the other, and are
* sampled by a clock whose period is 2 ps longer than a window. Each sample
* lands 2 ps later against its input edge, from 27 ps before the edge to 27 ps
* after it.
Vds1    sds1    0  PULSE(0 {vdd} {tsweep-5p}       10p 10p 150p 320p)
Vds2    sds2    0  PULSE({vdd} 0 {tsweep-5p}       10p 10p 150p 320p)
Vcks    scks    0  PULSE(0 {vdd} {tsweep-28p-5p}   10p 10p 71p {160p+drift})
Xds1    sds1    ds1    vdd vss bench_buffer
Xds2    sds2    ds2    vdd vss bench_buffer
Xcks    scks    cks    vdd vss bench_buffer
XS1     ds1 cks vss qs1 qbs1 rs1 vss vdd vss retimer w=1
XS2     ds2 cks vss qs2 qbs2 rs2 vss vdd vss retimer w=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_slat16  slat16  vss {cwire*cscale}
Cw_slat1   slat1   vss {cwire*cscale}
Cw_sld0    sld0    vss {cwire*cscale}
Cw_sld180  sld180  vss {cwire*cscale}
Cw_ssel0   ssel0   vss {cwire*cscale}
Cw_ssel1   ssel1   vss {cwire*cscale}
Cw_ssel2   ssel2   vss {cwire*cscale}
Cw_ssel3   ssel3   vss {cwire*cscale}
Cw_sckr    sckr    vss {cwire*cscale}
Cw_sck16   sck16   vss {cwire*cscale}
Cw_sck1    sck1    vss {cwire*cscale}
Cw_s16_0   s16_0   vss {cwire*cscale}
Cw_s16_1   s16_1   vss {cwire*cscale}
Cw_s16_2   s16_2   vss {cwire*cscale}
Cw_s16_3   s16_3   vss {cwire*cscale}
Cw_s1_0    s1_0    vss {cwire*cscale}
Cw_s1_1    s1_1    vss {cwire*cscale}
Cw_s1_2    s1_2    vss {cwire*cscale}
Cw_s1_3    s1_3    vss {cwire*cscale}
Cw_sds1    sds1    vss {cwire*cscale}
Cw_sds2    sds2    vss {cwire*cscale}
Cw_scks    scks    vss {cwire*cscale}
Cw_lat16   lat16   vss {cwire*cscale}
Cw_lat1    lat1    vss {cwire*cscale}
Cw_ld0     ld0     vss {cwire*cscale}
Cw_ld180   ld180   vss {cwire*cscale}
Cw_sel0    sel0    vss {cwire*cscale}
Cw_sel1    sel1    vss {cwire*cscale}
Cw_sel2    sel2    vss {cwire*cscale}
Cw_sel3    sel3    vss {cwire*cscale}
Cw_ckr     ckr     vss {cwire*cscale}
Cw_ck16    ck16    vss {cwire*cscale}
Cw_ck1     ck1     vss {cwire*cscale}
Cw_d16_0   d16_0   vss {cwire*cscale}
Cw_d16_1   d16_1   vss {cwire*cscale}
Cw_d16_2   d16_2   vss {cwire*cscale}
Cw_d16_3   d16_3   vss {cwire*cscale}
Cw_d1_0    d1_0    vss {cwire*cscale}
Cw_d1_1    d1_1    vss {cwire*cscale}
Cw_d1_2    d1_2    vss {cwire*cscale}
Cw_d1_3    d1_3    vss {cwire*cscale}
Cw_m16_0   m16_0   vss {cwire*cscale}
Cw_m16_1   m16_1   vss {cwire*cscale}
Cw_m16_2   m16_2   vss {cwire*cscale}
Cw_m16_3   m16_3   vss {cwire*cscale}
Cw_m1_0    m1_0    vss {cwire*cscale}
Cw_m1_1    m1_1    vss {cwire*cscale}
Cw_m1_2    m1_2    vss {cwire*cscale}
Cw_m1_3    m1_3    vss {cwire*cscale}
Cw_y16     y16     vss {cwire*cscale}
Cw_y1      y1      vss {cwire*cscale}
Cw_r16     r16     vss {cwire*cscale}
Cw_r1      r1      vss {cwire*cscale}
Cw_q16     q16     vss {cwire*cscale}
Cw_qb16    qb16    vss {cwire*cscale}
Cw_q1      q1      vss {cwire*cscale}
Cw_qb1     qb1     vss {cwire*cscale}
Cw_rbq     rbq     vss {cwire*cscale}
Cw_ds1     ds1     vss {cwire*cscale}
Cw_ds2     ds2     vss {cwire*cscale}
Cw_cks     cks     vss {cwire*cscale}
Cw_qs1     qs1     vss {cwire*cscale}
Cw_qbs1    qbs1    vss {cwire*cscale}
Cw_rs1     rs1     vss {cwire*cscale}
Cw_qs2     qs2     vss {cwire*cscale}
Cw_qbs2    qbs2    vss {cwire*cscale}
Cw_rs2     rs2     vss {cwire*cscale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
* ngspice finds no operating point for this deck, so the run starts from uic.
* Windows 0 and 1 settle the launch flops and are not compared.
tran 1p 5n 0 1p uic

* Every crossing is searched only where the minimum and maximum of the net show
* that one exists, so no measure can fail and leave a stale value. Each measure
* takes a fresh name from the counter n.
let half = v(vdd)[0] / 2
let n = 0

* launched bits of windows 0 to 29, and each stream's lat
compose bits_16 values 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
compose bits_1  values 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let latch_16 = 1
let latch_1  = 1

let mux_delay   = 0
let mux_window  = 1
let r1_tcq      = 0
let r2_tcq_16   = 0
let r2_tcq_1    = 0
let skew        = 0
let edge        = 0
let errors      = 0
let compared    = 0
let lat_changes = 0
let lat_bad     = 0

foreach st 16 1
  let bits = bits_$st
  let m = 3
  while m le 27
    let ws   = tzero + 160p * m
    let mp   = m - 1
    let bit  = bits[m]
    let prev = bits[mp]
    let j    = m - 4 * floor(m / 4)
    let jp   = mp - 4 * floor(mp / 4)

    * stable span of y around the window centre
    let centre = ws + 105p
    let a = centre - 160p
    let b = centre
    let n = n + 1
    meas tran lo$&n min v(y$st) from=$&a to=$&b > /dev/null
    meas tran hi$&n max v(y$st) from=$&a to=$&b > /dev/null
    let left = a
    if (lo$&n lt half) & (hi$&n gt half)
      meas tran tc$&n when v(y$st)=$&half cross=last from=$&a to=$&b > /dev/null
      let left = tc$&n
    end
    let a = centre
    let b = centre + 160p
    let n = n + 1
    meas tran lo$&n min v(y$st) from=$&a to=$&b > /dev/null
    meas tran hi$&n max v(y$st) from=$&a to=$&b > /dev/null
    let right = b
    if (lo$&n lt half) & (hi$&n gt half)
      meas tran tc$&n when v(y$st)=$&half cross=1 from=$&a to=$&b > /dev/null
      let right = tc$&n
    end
    if right - left lt mux_window
      let mux_window = right - left
    end

    * select edge to y, from the later of the two select edges
    if bit ne prev
      let a = ws - 40p
      let b = ws + 60p
      let n = n + 1
      meas tran sr$&n when v(sel$&j)=$&half rise=1 from=$&a to=$&b > /dev/null
      meas tran sf$&n when v(sel$&jp)=$&half fall=1 from=$&a to=$&b > /dev/null
      let tsel = sr$&n
      if sf$&n gt tsel
        let tsel = sf$&n
      end
      if left - tsel gt mux_delay
        let mux_delay = left - tsel
      end
    end

    * rank 1
    let a = ws + ckr_at - 30p
    let b = ws + ckr_at + 60p
    let n = n + 1
    meas tran ck$&n when v(ckr)=$&half rise=1 from=$&a to=$&b > /dev/null
    let tck = ck$&n
    if bit ne prev
      let a = tck
      let b = tck + 100p
      let n = n + 1
      meas tran lo$&n min v(r$st) from=$&a to=$&b > /dev/null
      meas tran hi$&n max v(r$st) from=$&a to=$&b > /dev/null
      if (lo$&n lt half) & (hi$&n gt half)
        meas tran tc$&n when v(r$st)=$&half cross=1 from=$&a to=$&b > /dev/null
        if tc$&n - tck gt r1_tcq
          let r1_tcq = tc$&n - tck
        end
      end
    end

    * with lat = 1 the rank-2 input moves only while ckr is low
    if (latch_$st gt 0.5) & (bit ne prev)
      let a = tck
      let b = tck + 160p
      let n = n + 1
      meas tran lo$&n min v(xr{$st}.ma) from=$&a to=$&b > /dev/null
      meas tran hi$&n max v(xr{$st}.ma) from=$&a to=$&b > /dev/null
      if (lo$&n lt half) & (hi$&n gt half)
        meas tran tc$&n when v(xr{$st}.ma)=$&half cross=1 from=$&a to=$&b > /dev/null
        let tm = tc$&n
        meas tran cl$&n find v(ckr) at=$&tm > /dev/null
        if cl$&n gt half
          let lat_bad = lat_bad + 1
        end
        let lat_changes = lat_changes + 1
      else
        let lat_bad = lat_bad + 1
      end
    end

    * rank-2 edge that launches window m, one period later with lat = 1
    let late = rank2_$st + 160p * latch_$st
    let a = ws + ckr_at - ckr_lag + late - 30p
    let b = ws + ckr_at - ckr_lag + late + 60p
    let n = n + 1
    meas tran ck$&n when v(ck$st)=$&half rise=1 from=$&a to=$&b > /dev/null
    let tk = ck$&n

    * q carries the complement of the launched bit, qb the bit itself
    let ts = tk + 80p
    let n = n + 1
    meas tran qv$&n find v(q$st) at=$&ts > /dev/null
    meas tran qbv$&n find v(qb$st) at=$&ts > /dev/null
    let qhigh  = qv$&n gt half
    let qbhigh = qbv$&n gt half
    if (qhigh eq bit) | (qbhigh ne bit)
      let errors = errors + 1
    end
    let compared = compared + 1

    * rank-2 clock to q, skew and 20-80% edge
    if bit ne prev
      let a = tk
      let b = tk + 100p
      let low  = 0.4 * half
      let high = 1.6 * half
      let n = n + 1
      meas tran lo$&n min v(q$st) from=$&a to=$&b > /dev/null
      meas tran hi$&n max v(q$st) from=$&a to=$&b > /dev/null
      meas tran lob$&n min v(qb$st) from=$&a to=$&b > /dev/null
      meas tran hib$&n max v(qb$st) from=$&a to=$&b > /dev/null
      if (lo$&n lt low) & (hi$&n gt high) & (lob$&n lt low) & (hib$&n gt high)
        meas tran tq$&n  when v(q$st)=$&half cross=1 from=$&a to=$&b > /dev/null
        meas tran tqb$&n when v(qb$st)=$&half cross=1 from=$&a to=$&b > /dev/null
        let tq  = tq$&n
        let tqb = tqb$&n
        if abs(tq - tqb) gt skew
          let skew = abs(tq - tqb)
        end
        let tlast = tq
        if tqb gt tlast
          let tlast = tqb
        end
        if tlast - tk gt r2_tcq_$st
          let r2_tcq_$st = tlast - tk
        end
        meas tran ql$&n  when v(q$st)=$&low   cross=1 from=$&a to=$&b > /dev/null
        meas tran qh$&n  when v(q$st)=$&high  cross=1 from=$&a to=$&b > /dev/null
        meas tran qbl$&n when v(qb$st)=$&low  cross=1 from=$&a to=$&b > /dev/null
        meas tran qbh$&n when v(qb$st)=$&high cross=1 from=$&a to=$&b > /dev/null
        if $st gt 8
          if abs(qh$&n - ql$&n) gt edge
            let edge = abs(qh$&n - ql$&n)
          end
          if abs(qbh$&n - qbl$&n) gt edge
            let edge = abs(qbh$&n - qbl$&n)
          end
        end
      else
        let errors = errors + 1
      end
    end
    let m = m + 1
  end
end

* Sample k of sweep stream 1 follows a rising input edge when k is even. A
* sample counts as new or old only if rank 1 settles within 10% of its clock
* to q for that output edge, taken more than 20 ps from the input edge. Setup
* is the earliest offset from which every later sample took the new bit, and
* hold the latest offset before which every sample kept the old one.
let samples = 28
let setup   = 0
let hold    = 0
foreach s 1 2
  let offset    = 0 * vector(samples)
  let taken     = 0 * vector(samples)
  let fresh     = 0 * vector(samples)
  let delay     = 0 * vector(samples)
  let nominal_0 = 0
  let nominal_1 = 0
  let before    = -1
  let k = 0
  while k lt samples
    let a = tsweep + 160p * k - 40p
    let b = tsweep + 160p * k + 60p
    let n = n + 1
    meas tran de$&n when v(ds$s)=$&half cross=1 from=$&a to=$&b > /dev/null
    let a = tsweep - 28p + (160p + drift) * k - 40p
    let b = tsweep - 28p + (160p + drift) * k + 60p
    meas tran ck$&n when v(cks)=$&half rise=1 from=$&a to=$&b > /dev/null
    let tck = ck$&n
    let offset[k] = tck - de$&n
    let ts = tck + 80p
    meas tran rv$&n find v(rs$s) at=$&ts > /dev/null
    let taken[k] = rv$&n gt half
    let fresh[k] = (k - 2 * floor(k / 2)) eq 0
    if $s eq 2
      let fresh[k] = 1 - fresh[k]
    end
    if (before gt -0.5) & (taken[k] ne before)
      let a = tck
      let b = tck + 80p
      meas tran lo$&n min v(rs$s) from=$&a to=$&b > /dev/null
      meas tran hi$&n max v(rs$s) from=$&a to=$&b > /dev/null
      if (lo$&n lt half) & (hi$&n gt half)
        meas tran tc$&n when v(rs$s)=$&half cross=1 from=$&a to=$&b > /dev/null
        let delay[k] = tc$&n - tck
        if abs(offset[k]) gt 20p
          if taken[k] gt 0.5
            if delay[k] gt nominal_1
              let nominal_1 = delay[k]
            end
          else
            if delay[k] gt nominal_0
              let nominal_0 = delay[k]
            end
          end
        end
      end
    end
    let before = taken[k]
    let k = k + 1
  end

  let found   = 0
  let setup_s = 1
  let hold_s  = 1
  let prefix  = 1
  let k = 0
  while k lt samples
    let nominal = nominal_0 + (nominal_1 - nominal_0) * taken[k]
    let settled = delay[k] le 1.1 * nominal
    let isnew   = (taken[k] eq fresh[k]) * settled
    let isold   = (taken[k] ne fresh[k]) * settled
    if isnew gt 0.5
      if found lt 0.5
        let setup_s = offset[k]
        let found   = 1
      end
    else
      let found   = 0
      let setup_s = 1
    end
    if (prefix gt 0.5) & (isold gt 0.5)
      let hold_s = 0 - offset[k]
    else
      let prefix = 0
    end
    let k = k + 1
  end
  if setup_s gt setup
    let setup = setup_s
  end
  if hold_s gt hold
    let hold = hold_s
  end
end

* figures
let mux_delay_ps       = mux_delay * 1e12
let mux_window_ps      = mux_window * 1e12
let r1_clk_to_q_ps     = r1_tcq * 1e12
let r2_clk_to_q_w16_ps = r2_tcq_16 * 1e12
let r2_clk_to_q_w1_ps  = r2_tcq_1 * 1e12
let q_qb_skew_ps       = skew * 1e12
let q_edge_ps          = edge * 1e12
let setup_ps           = setup * 1e12
let hold_ps            = hold * 1e12
let lat_ok             = (lat_bad eq 0) * (lat_changes gt 0)
echo "mux_delay_ps = $&mux_delay_ps"
echo "mux_window_ps = $&mux_window_ps"
echo "r1_clk_to_q_ps = $&r1_clk_to_q_ps"
echo "r2_clk_to_q_w16_ps = $&r2_clk_to_q_w16_ps"
echo "r2_clk_to_q_w1_ps = $&r2_clk_to_q_w1_ps"
echo "q_qb_skew_ps = $&q_qb_skew_ps"
echo "q_edge_ps = $&q_edge_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "bit_errors = $&errors"
echo "bits_compared = $&compared"
echo "lat_ok = $&lat_ok"
echo "orodac_done"
.endc
.end
