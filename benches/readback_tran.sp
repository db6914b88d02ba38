readback_tran: setup and hold of the readback capture and its enable
* ==============================================================================
* readback_tran.sp  readback capture and enable timing testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* ckb edge i is at tck + 160 ps x i. Data sample k is taken on ckb edge
* data_first + k, where the rank-1 edge leads by data_lead + data_step x k.
* Enable frame f rises near ckb edge enable_first + 3f and falls near the edge
* two periods later, leading both by enable_lead - enable_step x f.
* rank1_delay and enable_delay are the typical delays from the sources to rk
* and to en less that of the ckb driver, so the leads are those at typical;
* at the other corners the sweeps still hold both boundaries. The rising
* enable's delay to h still grows above a 40 ps lead at typical, hence the
* high start of the enable sweep. Data leads run from -30 to +80 ps and the
* enable's from +82 to -28 ps, which hold both boundaries at every corner
* (about 4 minutes on one core).
.param tck             = 400p
.param rank1_delay     = 0p
.param enable_delay    = 30p
.param data_first      = 3
.param data_samples    = 56
.param data_step       = 2p
.param data_lead       = -30p
.param data_interleave = 1p
.param enable_first    = 3
.param enable_frames   = 56
.param enable_step     = 2p
.param enable_lead     = 82p

.param data_period  = {160p - data_step}
.param data_clock   = {tck + 160p*data_first - data_lead - rank1_delay - 2*data_period}
.param enable_frame = {480p + enable_step}
.param enable_clock = {tck + 80p - rank1_delay}
.param enable_load  = {tck + 160p*enable_first - enable_lead - enable_delay - enable_frame}

.csparam tck             = {tck}
.csparam data_first      = {data_first}
.csparam data_samples    = {data_samples}
.csparam data_step       = {data_step}
.csparam data_lead       = {data_lead}
.csparam data_interleave = {data_interleave}
.csparam enable_first    = {enable_first}
.csparam enable_frames   = {enable_frames}
.csparam enable_step     = {enable_step}
.csparam enable_lead     = {enable_lead}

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

* Rank 1's last two stages: r1z's driver and the static copy that drives the
* readback, with the latch's and the path select's inputs as its other load.
.subckt rank1_stub in out vdd vss
Np1  mid  in   vdd  vdd  pmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07  $ as r1z's pull-up
Nn1  mid  in   vss  vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07
Np2  out  mid  vdd  vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07 pdej=3e-07  $ as r1's static copy
Nn2  out  mid  vss  vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07 pdej=3e-07
Np3  lat  out  vdd  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07  $ latch input
Nn3  lat  out  vss  vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07
Np4  sel  out  vdd  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07  $ path select input
Nn4  sel  out  vss  vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07 pdej=2e-07
Cw_mid   mid   vss {cwire*cscale}
Cw_lat   lat   vss {cwire*cscale}
Cw_sel   sel   vss {cwire*cscale}
.ends rank1_stub

* The last two stages of the phase select's ckb path, so the capture flops see
* the edge that the slice gives them and not that of a bench buffer.
.subckt ckb_driver in out vdd vss
Np1  mid  in   vdd  vdd  pmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07  pdej=6e-07
Nn1  mid  in   vss  vss  nmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07  pdej=6e-07
Np2  out  mid  vdd  vdd  pmos_slvt l=20n nfin=18 asej=5.22e-15 adej=5.22e-15 psej=1.8e-06 pdej=1.8e-06
Nn2  out  mid  vss  vss  nmos_slvt l=20n nfin=18 asej=5.22e-15 adej=5.22e-15 psej=1.8e-06 pdej=1.8e-06
Cw_mid   mid   vss {cwire*cscale}
.ends ckb_driver

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
* s = 1 on both instances, so en follows ld0.
Vdd     supply  0  {vdd}
Vss     vss     0  0
Rs0     supply  s0         {1k*rscale}
Rs1     vss     s1         {1k*rscale}
Rld0    supply  data_ld0   {1k*rscale}

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* At s = 1 ckb is ck270, and ck180 leads it by a quarter period.
Vckb     sckb     0  PULSE(0 {vdd} {tck-5p}      10p 10p 70p  160p)
Vck180   sck180   0  PULSE(0 {vdd} {tck-45p}     10p 10p 70p  160p)
Vck270   sck270   0  PULSE(0 {vdd} {tck-5p}      10p 10p 70p  160p)
Rckb     sckb     ckb_in    {100*rscale}
Rck180   sck180   ck180_in  {100*rscale}
Rck270   sck270   ck270_in  {100*rscale}
Xckbd    ckb_in   data_ckb    supply vss ckb_driver
Xckbe    ckb_in   enable_ckb  supply vss ckb_driver
Xck180   ck180_in ck180       supply vss bench_buffer
Xck270   ck270_in ck270       supply vss bench_buffer

* ------------------------------------------------------------------------------
* Rank-1 stand-ins
* ------------------------------------------------------------------------------
* Each rk is driven by a bench buffer, whose output edge is about as steep as
* rank 1's. Data stages 0 and 1 take complementary bits that toggle every
* data_period, data_step shorter than ckb's period, and stages 2 and 3 the
* same bits data_interleave later, so each edge direction is swept in 1 ps
* steps. Two data periods come before the first sample.
Vda0    sda0    0  PULSE(0 {vdd} {data_clock-5p}                 10p 10p {data_period-10p} {2*data_period})
Vda1    sda1    0  PULSE({vdd} 0 {data_clock-5p}                 10p 10p {data_period-10p} {2*data_period})
Vda2    sda2    0  PULSE(0 {vdd} {data_clock+data_interleave-5p} 10p 10p {data_period-10p} {2*data_period})
Vda3    sda3    0  PULSE({vdd} 0 {data_clock+data_interleave-5p} 10p 10p {data_period-10p} {2*data_period})

* Enable stages change rk halfway between ckb edges. Stages 0 and 2 hold a
* bit on edge enable_first + 3f that differs from the two edges before it, and
* stages 1 and 3 on the edge after it, so the edges that the enable's rise and
* fall decide both change h whenever they capture.
Vde0    sde0    0  PULSE(0 {vdd} {enable_clock+160p*(enable_first-1)-5p} 10p 10p 150p 480p)
Vde1    sde1    0  PULSE(0 {vdd} {enable_clock+160p*enable_first-5p}     10p 10p 150p 480p)
Vde2    sde2    0  PULSE({vdd} 0 {enable_clock+160p*(enable_first-1)-5p} 10p 10p 150p 480p)
Vde3    sde3    0  PULSE({vdd} 0 {enable_clock+160p*enable_first-5p}     10p 10p 150p 480p)

Rda0    sda0    da0_in   {100*rscale}
Rda1    sda1    da1_in   {100*rscale}
Rda2    sda2    da2_in   {100*rscale}
Rda3    sda3    da3_in   {100*rscale}
Rde0    sde0    de0_in   {100*rscale}
Rde1    sde1    de1_in   {100*rscale}
Rde2    sde2    de2_in   {100*rscale}
Rde3    sde3    de3_in   {100*rscale}
Xda0    da0_in  data_r0    supply vss rank1_stub
Xda1    da1_in  data_r1    supply vss rank1_stub
Xda2    da2_in  data_r2    supply vss rank1_stub
Xda3    da3_in  data_r3    supply vss rank1_stub
Xde0    de0_in  enable_r0  supply vss rank1_stub
Xde1    de1_in  enable_r1  supply vss rank1_stub
Xde2    de2_in  enable_r2  supply vss rank1_stub
Xde3    de3_in  enable_r3  supply vss rank1_stub

* ------------------------------------------------------------------------------
* Load frame of the enable instance
* ------------------------------------------------------------------------------
* High for two ckb periods in every frame of three periods plus enable_step,
* from one frame before frame 0, which only sets h.
Vld0    sld0    0  PULSE(0 {vdd} {enable_load-5p} 10p 10p 310p {enable_frame})
Rld0e   sld0    enable_ld0_in  {100*rscale}
Xld0    enable_ld0_in enable_ld0 supply vss bench_buffer

* ------------------------------------------------------------------------------
* Readback instances
* ------------------------------------------------------------------------------
* Each h drives the D input of a kit flop, 0.56 fF in the kit's Liberty at
* typical, which stands here as a capacitor.
Xdata   data_r0 data_r1 data_r2 data_r3 data_ckb ck180 ck270 data_ld0 s0 s1
+       data_h0 data_h1 data_h2 data_h3 supply vss readback
Xenable enable_r0 enable_r1 enable_r2 enable_r3 enable_ckb ck180 ck270 enable_ld0 s0 s1
+       enable_h0 enable_h1 enable_h2 enable_h3 supply vss readback


* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_s0          s0          vss {cwire*cscale}
Cw_s1          s1          vss {cwire*cscale}
Cw_data_ld0    data_ld0    vss {cwire*cscale}
Cw_sckb        sckb        vss {cwire*cscale}
Cw_sck180      sck180      vss {cwire*cscale}
Cw_sck270      sck270      vss {cwire*cscale}
Cw_ckb_in      ckb_in      vss {cwire*cscale}
Cw_ck180_in    ck180_in    vss {cwire*cscale}
Cw_ck270_in    ck270_in    vss {cwire*cscale}
Cw_data_ckb    data_ckb    vss {cwire*cscale}
Cw_enable_ckb  enable_ckb  vss {cwire*cscale}
Cw_ck180       ck180       vss {cwire*cscale}
Cw_ck270       ck270       vss {cwire*cscale}
Cw_sda0        sda0        vss {cwire*cscale}
Cw_sda1        sda1        vss {cwire*cscale}
Cw_sda2        sda2        vss {cwire*cscale}
Cw_sda3        sda3        vss {cwire*cscale}
Cw_sde0        sde0        vss {cwire*cscale}
Cw_sde1        sde1        vss {cwire*cscale}
Cw_sde2        sde2        vss {cwire*cscale}
Cw_sde3        sde3        vss {cwire*cscale}
Cw_da0_in      da0_in      vss {cwire*cscale}
Cw_da1_in      da1_in      vss {cwire*cscale}
Cw_da2_in      da2_in      vss {cwire*cscale}
Cw_da3_in      da3_in      vss {cwire*cscale}
Cw_de0_in      de0_in      vss {cwire*cscale}
Cw_de1_in      de1_in      vss {cwire*cscale}
Cw_de2_in      de2_in      vss {cwire*cscale}
Cw_de3_in      de3_in      vss {cwire*cscale}
Cw_data_r0     data_r0     vss {cwire*cscale}
Cw_data_r1     data_r1     vss {cwire*cscale}
Cw_data_r2     data_r2     vss {cwire*cscale}
Cw_data_r3     data_r3     vss {cwire*cscale}
Cw_enable_r0   enable_r0   vss {cwire*cscale}
Cw_enable_r1   enable_r1   vss {cwire*cscale}
Cw_enable_r2   enable_r2   vss {cwire*cscale}
Cw_enable_r3   enable_r3   vss {cwire*cscale}
Cw_sld0        sld0        vss {cwire*cscale}
Cw_enable_ld0_in enable_ld0_in vss {cwire*cscale}
Cw_enable_ld0  enable_ld0  vss {cwire*cscale}
Cw_data_h0     data_h0     vss {cwire*cscale}
Cw_data_h1     data_h1     vss {cwire*cscale}
Cw_data_h2     data_h2     vss {cwire*cscale}
Cw_data_h3     data_h3     vss {cwire*cscale}
Cw_enable_h0   enable_h0   vss {cwire*cscale}
Cw_enable_h1   enable_h1   vss {cwire*cscale}
Cw_enable_h2   enable_h2   vss {cwire*cscale}
Cw_enable_h3   enable_h3   vss {cwire*cscale}
Cd_data_h0     data_h0     vss 0.56f
Cd_data_h1     data_h1     vss 0.56f
Cd_data_h2     data_h2     vss 0.56f
Cd_data_h3     data_h3     vss 0.56f
Cd_enable_h0   enable_h0   vss 0.56f
Cd_enable_h1   enable_h1   vss 0.56f
Cd_enable_h2   enable_h2   vss 0.56f
Cd_enable_h3   enable_h3   vss 0.56f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
* ngspice finds no operating point for the TSPC nodes, so the run starts from uic.
tran 1p 28.0n 0 1p uic

* Every crossing is searched only where the levels at the ends of its window,
* or the minimum and maximum inside it, show that one exists, so no measure can
* fail and leave a stale value. Each measure takes a fresh name from n, and
* its vector is removed once read, because ngspice slows down with every
* vector that the plot holds.
let half  = v(supply)[0] / 2
let n     = 0
let total = 4 * data_samples + 4 * enable_frames

* One entry a sample. sweep is 0 and 1 for data rising and falling, 2 and 3
* for en rising and falling, and -1 where no data edge was found. stage
* numbers the eight stages, data first.
let lead    = 0 * vector(total)
let sweep   = 0 * vector(total) - 1
let stage   = 0 * vector(total)
let valid   = 0 * vector(total)
let fresh   = 0 * vector(total)
let before  = 0 * vector(total)
let after   = 0 * vector(total)
let crossed = 0 * vector(total)
let delay   = 0 * vector(total)
let g = 0

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------
let side_index = 0
foreach side data enable
  foreach s 0 1 2 3
    let odd   = $s - 2 * floor($s / 2)
    let count = data_samples
    if side_index gt 0.5
      let count = enable_frames
    end
    let k = 0
    while k lt count
      let stage[g] = 4 * side_index + $s
      let edge = data_first + k
      if side_index gt 0.5
        let edge = enable_first + 3 * k + 2 * odd
        let sweep[g] = 2 + odd
      end
      let n = n + 1

      * ckb edge
      let tn = tck + 160p * edge
      let a  = tn - 40p
      let b  = tn + 60p
      meas tran ca$&n find v({$side}_ckb) at=$&a > /dev/null
      meas tran cb$&n find v({$side}_ckb) at=$&b > /dev/null
      let found = (ca$&n lt half) & (cb$&n gt half)
      unlet ca$&n cb$&n
      let tc = tn
      if found
        meas tran ck$&n when v({$side}_ckb)=$&half rise=1 from=$&a to=$&b > /dev/null
        let tc = ck$&n
        unlet ck$&n
      end

      * data edge, within 70 ps of where it is due
      if found & (side_index lt 0.5)
        let due = tn - data_lead - data_step * k + data_interleave * floor($s / 2)
        let a = due - 70p
        let b = due + 70p
        meas tran ra$&n find v(data_r$s) at=$&a > /dev/null
        meas tran rb$&n find v(data_r$s) at=$&b > /dev/null
        let start_high = ra$&n gt half
        let end_high   = rb$&n gt half
        unlet ra$&n rb$&n
        if start_high ne end_high
          meas tran re$&n when v(data_r$s)=$&half cross=1 from=$&a to=$&b > /dev/null
          let lead[g]  = tc - re$&n
          let fresh[g] = end_high
          let sweep[g] = 1 - end_high
          let valid[g] = 1
          unlet re$&n
        end
      end

      * enable edge, rising on stages 0 and 2 and falling on 1 and 3, with rk
      * steady around ckb
      if found & (side_index gt 0.5)
        let due = tn - enable_lead + enable_step * k
        let a = due - 70p
        let b = due + 70p
        meas tran ea$&n find v(xenable.en) at=$&a > /dev/null
        meas tran eb$&n find v(xenable.en) at=$&b > /dev/null
        let start_high = ea$&n gt half
        let end_high   = eb$&n gt half
        unlet ea$&n eb$&n
        let a = tc - 50p
        let b = tc + 50p
        meas tran rl$&n min v(enable_r$s) from=$&a to=$&b > /dev/null
        meas tran rh$&n max v(enable_r$s) from=$&a to=$&b > /dev/null
        let steady = (rl$&n gt half) | (rh$&n lt half)
        let data_high = rh$&n gt half
        unlet rl$&n rh$&n
        let rising  = (start_high lt 0.5) & (end_high gt 0.5) & (odd lt 0.5)
        let falling = (start_high gt 0.5) & (end_high lt 0.5) & (odd gt 0.5)
        if steady & (rising | falling)
          let a = due - 70p
          let b = due + 70p
          meas tran te$&n when v(xenable.en)=$&half cross=1 from=$&a to=$&b > /dev/null
          let lead[g]  = tc - te$&n
          let fresh[g] = data_high
          let valid[g] = 1
          unlet te$&n
        end
      end

      * h before the edge and once settled, and its last crossing between
      if valid[g] gt 0.5
        let a = tc
        let b = tc + 150p
        meas tran hb$&n find v({$side}_h$s) at=$&a > /dev/null
        meas tran ha$&n find v({$side}_h$s) at=$&b > /dev/null
        meas tran hl$&n min v({$side}_h$s) from=$&a to=$&b > /dev/null
        meas tran hh$&n max v({$side}_h$s) from=$&a to=$&b > /dev/null
        let before[g] = hb$&n gt half
        let after[g]  = ha$&n gt half
        let moved = (hl$&n lt half) & (hh$&n gt half)
        unlet hb$&n ha$&n hl$&n hh$&n
        if moved
          meas tran hc$&n when v({$side}_h$s)=$&half cross=last from=$&a to=$&b > /dev/null
          let crossed[g] = 1
          let delay[g]   = hc$&n - tc
          unlet hc$&n
        end
        * an enable edge can only be judged where h differs from rk
        if (side_index gt 0.5) & (before[g] eq fresh[g])
          let valid[g] = 0
        end
      end
      let g = g + 1
      let k = k + 1
    end
  end
  let side_index = side_index + 1
end

* ------------------------------------------------------------------------------
* Nominal clock to h
* ------------------------------------------------------------------------------
* The fastest of each stage and direction of h, from samples that lead by
* more than 40 ps or lag by more than 20 ps. A stage and direction without
* one keeps 0, so none of its samples settles.
let nominal = 0 * vector(16)
let known   = 0 * vector(16)
let k = 0
while k lt g
  let clean = (lead[k] gt 40p) | (lead[k] lt -20p)
  if (valid[k] gt 0.5) & (crossed[k] gt 0.5) & (after[k] ne before[k]) & clean
    let m = 2 * stage[k] + after[k]
    if (known[m] lt 0.5) | (delay[k] lt nominal[m])
      let nominal[m] = delay[k]
    end
    let known[m] = 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Taken and kept
* ------------------------------------------------------------------------------
* A sample counts as taken or kept only if h settles within 10% of its
* nominal clock to h. A crossing that comes back is a runt and counts as
* neither. For data and the rising enable, setup asks for taken samples and
* hold for kept ones. The falling enable asks the opposite.
let setup_ok = 0 * vector(total)
let hold_ok  = 0 * vector(total)
let k = 0
while k lt g
  let m = 2 * stage[k] + after[k]
  let settled = 1
  if crossed[k] gt 0.5
    let settled = (after[k] ne before[k]) & (delay[k] le 1.1 * nominal[m])
  end
  let taken = valid[k] * settled * (after[k] eq fresh[k])
  let kept  = valid[k] * settled * (after[k] ne fresh[k])
  let setup_ok[k] = taken
  let hold_ok[k]  = kept
  if sweep[k] gt 2.5
    let setup_ok[k] = kept
    let hold_ok[k]  = taken
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Boundaries
* ------------------------------------------------------------------------------
* Setup is the smallest lead above every sample that fails it, and hold the
* smallest lag above every sample that fails it. Either is found only when
* the sweep holds a failing sample and a passing one beyond it.
foreach w 0 1 2 3
  let setup_bound = 0
  let setup_fails = 0
  let hold_bound  = 0
  let hold_fails  = 0
  let k = 0
  while k lt g
    if sweep[k] eq $w
      if setup_ok[k] lt 0.5
        if (setup_fails lt 0.5) | (lead[k] gt setup_bound)
          let setup_bound = lead[k]
        end
        let setup_fails = 1
      end
      if hold_ok[k] lt 0.5
        if (hold_fails lt 0.5) | (0 - lead[k] gt hold_bound)
          let hold_bound = 0 - lead[k]
        end
        let hold_fails = 1
      end
    end
    let k = k + 1
  end

  let setup_$w = 0
  let hold_$w  = 0
  let found_setup_$w = 0
  let found_hold_$w  = 0
  let k = 0
  while k lt g
    if sweep[k] eq $w
      if (setup_ok[k] gt 0.5) & (setup_fails gt 0.5) & (lead[k] gt setup_bound)
        if (found_setup_$w lt 0.5) | (lead[k] lt setup_$w)
          let setup_$w = lead[k]
        end
        let found_setup_$w = 1
      end
      if (hold_ok[k] gt 0.5) & (hold_fails gt 0.5) & (0 - lead[k] gt hold_bound)
        if (found_hold_$w lt 0.5) | (0 - lead[k] lt hold_$w)
          let hold_$w = 0 - lead[k]
        end
        let found_hold_$w = 1
      end
    end
    let k = k + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A sweep without a boundary prints nothing, so the figure is missing.
let capture_setup = setup_0
if setup_1 gt setup_0
  let capture_setup = setup_1
end
let capture_hold = hold_0
if hold_1 gt hold_0
  let capture_hold = hold_1
end
let capture_setup_ps       = capture_setup * 1e12
let capture_hold_ps        = capture_hold * 1e12
let enable_rise_setup_ps   = setup_2 * 1e12
let enable_rise_hold_ps    = hold_2 * 1e12
let enable_fall_setup_ps   = setup_3 * 1e12
let enable_fall_hold_ps    = hold_3 * 1e12
if found_setup_0 * found_setup_1 gt 0.5
  echo "capture_setup_ps = $&capture_setup_ps"
end
if found_hold_0 * found_hold_1 gt 0.5
  echo "capture_hold_ps = $&capture_hold_ps"
end
if found_setup_2 gt 0.5
  echo "enable_rise_setup_ps = $&enable_rise_setup_ps"
end
if found_hold_2 gt 0.5
  echo "enable_rise_hold_ps = $&enable_rise_hold_ps"
end
if found_setup_3 gt 0.5
  echo "enable_fall_setup_ps = $&enable_fall_setup_ps"
end
if found_hold_3 gt 0.5
  echo "enable_fall_hold_ps = $&enable_fall_hold_ps"
end
echo "orodac_done"
quit
.endc
.end
