orodac cml_mux transient bench
* ==============================================================================
* cml_mux_tran.sp  weight-16 cell on the real clock path
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference current and static controls
* ------------------------------------------------------------------------------
* The supply node is not called vdd, because parameter expansion turns that
* name into {vdd} on long X lines and leaves the blocks unpowered.
Vsupply  supply       0  {vdd}
Vss      vss          0  0
Vhigh    high_source  0  {vdd}
Vlow     low_source   0  0
Iref     iref         0     100u
Rref     iref         0     1meg

Ren      high_source  en    1k
Rs0      low_source   s0    1k
Rs1      high_source  s1    1k
Rlat0    low_source   lat0  1k
Rlat1    high_source  lat1  1k
Rlat2    low_source   lat2  1k
Rlat3    low_source   lat3  1k

* full-scale trim code
.param fs_code = 15
.param fs_b4 = {floor(fs_code/16) - 2*floor(fs_code/32)}
.param fs_b3 = {floor(fs_code/8)  - 2*floor(fs_code/16)}
.param fs_b2 = {floor(fs_code/4)  - 2*floor(fs_code/8)}
.param fs_b1 = {floor(fs_code/2)  - 2*floor(fs_code/4)}
.param fs_b0 = {fs_code           - 2*floor(fs_code/2)}
Vfs0     fs0_source   0     {vdd*fs_b0}
Vfs1     fs1_source   0     {vdd*fs_b1}
Vfs2     fs2_source   0     {vdd*fs_b2}
Vfs3     fs3_source   0     {vdd*fs_b3}
Vfs4     fs4_source   0     {vdd*fs_b4}
Rfs0     fs0_source   fs0   1k
Rfs1     fs1_source   fs1   1k
Rfs2     fs2_source   fs2   1k
Rfs3     fs3_source   fs3   1k
Rfs4     fs4_source   fs4   1k

* ------------------------------------------------------------------------------
* Quadrature clocks, 6.25 GHz
* ------------------------------------------------------------------------------
Vcki_p   cki_p_source  0  pulse(0 {vdd} 100p 25p 25p 55p 160p)
Vckq_p   ckq_p_source  0  pulse(0 {vdd} 140p 25p 25p 55p 160p)
Vcki_n   cki_n_source  0  pulse(0 {vdd} 180p 25p 25p 55p 160p)
Vckq_n   ckq_n_source  0  pulse(0 {vdd} 220p 25p 25p 55p 160p)
Rcki_p   cki_p_source  cki_p  100
Rckq_p   ckq_p_source  ckq_p  100
Rcki_n   cki_n_source  cki_n  100
Rckq_n   ckq_n_source  ckq_n  100

* ------------------------------------------------------------------------------
* Stream data
* ------------------------------------------------------------------------------
* PRBS7 at four offsets, one bit per 160 ps. Edges are centred on 6.5 ps + 160n,
* half a period from the ckr rise at tt (84 ps + 160n). ckr is 15 ps later at
* the slow corner, which leaves 67 ps of hold.
Vd0      d0_source  0  PWL(0 0  954p 0  979p {vdd}  1114p {vdd}  1139p 0  1914p 0
+                      1939p {vdd}  2234p {vdd}  2259p 0)
Vd1      d1_source  0  PWL(0 {vdd}  474p {vdd}  499p 0  634p 0  659p {vdd}  794p {vdd}
+                      819p 0  954p 0  979p {vdd}  1114p {vdd}  1139p 0  1434p 0  1459p {vdd}
+                      2234p {vdd}  2259p 0  2394p 0  2419p {vdd})
Vd2      d2_source  0  PWL(0 {vdd}  314p {vdd}  339p 0  474p 0  499p {vdd}  1114p {vdd}
+                      1139p 0  1274p 0  1299p {vdd}  1594p {vdd}  1619p 0  2074p 0  2099p {vdd}
+                      2394p {vdd}  2419p 0)
Vd3      d3_source  0  PWL(0 0  154p 0  179p {vdd}  634p {vdd}  659p 0  794p 0
+                      819p {vdd}  1274p {vdd}  1299p 0  1594p 0  1619p {vdd}  1914p {vdd}  1939p 0
+                      2234p 0  2259p {vdd}  2394p {vdd}  2419p 0)
Rd0      d0_source  d0  100
Rd1      d1_source  d1  100
Rd2      d2_source  d2  100
Rd3      d3_source  d3  100

* ------------------------------------------------------------------------------
* Clocking, bias and retimers
* ------------------------------------------------------------------------------
Xclock   cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 supply vss clock_buffer
Xpulse   ck0 ck90 ck180 ck270 p0 p1 p2 p3 supply vss pulse_generator
Xselect  ck0 ck90 ck180 ck270 s0 s1 ckr ckb supply vss phase_select
Xbias    iref en fs0 fs1 fs2 fs3 fs4 vbn supply vss bias

* stream k retimes on ck(90(k+2)), stream 1 through the latch
XR0      d0 ckr ck180 q0 qb0 r0 lat0 supply vss retimer w=16
XR1      d1 ckr ck270 q1 qb1 r1 lat1 supply vss retimer w=16
XR2      d2 ckr ck0   q2 qb2 r2 lat2 supply vss retimer w=16
XR3      d3 ckr ck90  q3 qb3 r3 lat3 supply vss retimer w=16

* ------------------------------------------------------------------------------
* DAC cells and pads
* ------------------------------------------------------------------------------
X16      q0 qb0 q1 qb1 q2 qb2 q3 qb3 p0 p1 p2 p3 vbn cellp celln supply vss cml_mux w=16
Vsensep  dacp  cellp  0
Vsensen  dacn  celln  0

* The other cells hold their data and load the pads and pulses as in the slice.
Rhigh8   high_source  high8  1k
Rlow8    low_source   low8   1k
Rhigh4   high_source  high4  1k
Rlow4    low_source   low4   1k
Rhigh2   high_source  high2  1k
Rlow2    low_source   low2   1k
Rhigh1   high_source  high1  1k
Rlow1    low_source   low1   1k
X8       high8 low8 high8 low8 high8 low8 high8 low8 p0 p1 p2 p3 vbn dacp dacn supply vss cml_mux w=8
X4       high4 low4 high4 low4 high4 low4 high4 low4 p0 p1 p2 p3 vbn dacp dacn supply vss cml_mux w=4
X2       high2 low2 high2 low2 high2 low2 high2 low2 p0 p1 p2 p3 vbn dacp dacn supply vss cml_mux w=2
X1       high1 low1 high1 low1 high1 low1 high1 low1 p0 p1 p2 p3 vbn dacp dacn supply vss cml_mux w=1

Xout     dacp dacn padp padn supply vss output_stage

* Over the first round trip the channel looks like its 50 ohm odd-mode
* impedance, so the far end sits on the pads without its own pad capacitance.
Vfar     vfar  0     {0.7 + 0}
Rfarp    vfar  padp  {50*rscale}
Rfarn    vfar  padn  {50*rscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_supply        supply        0  {cwire*cscale}
Cw_vss           vss           0  {cwire*cscale}
Cw_high_source   high_source   0  {cwire*cscale}
Cw_low_source    low_source    0  {cwire*cscale}
Cw_iref          iref          0  {cwire*cscale}
Cw_en            en            0  {cwire*cscale}
Cw_s0            s0            0  {cwire*cscale}
Cw_s1            s1            0  {cwire*cscale}
Cw_lat0          lat0          0  {cwire*cscale}
Cw_lat1          lat1          0  {cwire*cscale}
Cw_lat2          lat2          0  {cwire*cscale}
Cw_lat3          lat3          0  {cwire*cscale}
Cw_fs0_source    fs0_source    0  {cwire*cscale}
Cw_fs1_source    fs1_source    0  {cwire*cscale}
Cw_fs2_source    fs2_source    0  {cwire*cscale}
Cw_fs3_source    fs3_source    0  {cwire*cscale}
Cw_fs4_source    fs4_source    0  {cwire*cscale}
Cw_fs0           fs0           0  {cwire*cscale}
Cw_fs1           fs1           0  {cwire*cscale}
Cw_fs2           fs2           0  {cwire*cscale}
Cw_fs3           fs3           0  {cwire*cscale}
Cw_fs4           fs4           0  {cwire*cscale}
Cw_cki_p_source  cki_p_source  0  {cwire*cscale}
Cw_ckq_p_source  ckq_p_source  0  {cwire*cscale}
Cw_cki_n_source  cki_n_source  0  {cwire*cscale}
Cw_ckq_n_source  ckq_n_source  0  {cwire*cscale}
Cw_cki_p         cki_p         0  {cwire*cscale}
Cw_ckq_p         ckq_p         0  {cwire*cscale}
Cw_cki_n         cki_n         0  {cwire*cscale}
Cw_ckq_n         ckq_n         0  {cwire*cscale}
Cw_ck0           ck0           0  {cwire*cscale}
Cw_ck90          ck90          0  {cwire*cscale}
Cw_ck180         ck180         0  {cwire*cscale}
Cw_ck270         ck270         0  {cwire*cscale}
Cw_ckr           ckr           0  {cwire*cscale}
Cw_ckb           ckb           0  {cwire*cscale}
Cw_p0            p0            0  {cwire*cscale}
Cw_p1            p1            0  {cwire*cscale}
Cw_p2            p2            0  {cwire*cscale}
Cw_p3            p3            0  {cwire*cscale}
Cw_d0_source     d0_source     0  {cwire*cscale}
Cw_d1_source     d1_source     0  {cwire*cscale}
Cw_d2_source     d2_source     0  {cwire*cscale}
Cw_d3_source     d3_source     0  {cwire*cscale}
Cw_d0            d0            0  {cwire*cscale}
Cw_d1            d1            0  {cwire*cscale}
Cw_d2            d2            0  {cwire*cscale}
Cw_d3            d3            0  {cwire*cscale}
Cw_q0            q0            0  {cwire*cscale}
Cw_q1            q1            0  {cwire*cscale}
Cw_q2            q2            0  {cwire*cscale}
Cw_q3            q3            0  {cwire*cscale}
Cw_qb0           qb0           0  {cwire*cscale}
Cw_qb1           qb1           0  {cwire*cscale}
Cw_qb2           qb2           0  {cwire*cscale}
Cw_qb3           qb3           0  {cwire*cscale}
Cw_r0            r0            0  {cwire*cscale}
Cw_r1            r1            0  {cwire*cscale}
Cw_r2            r2            0  {cwire*cscale}
Cw_r3            r3            0  {cwire*cscale}
Cw_vbn           vbn           0  {cwire*cscale}
Cw_cellp         cellp         0  {cwire*cscale}
Cw_celln         celln         0  {cwire*cscale}
Cw_dacp          dacp          0  {cwire*cscale}
Cw_dacn          dacn          0  {cwire*cscale}
Cw_padp          padp          0  {cwire*cscale}
Cw_padn          padn          0  {cwire*cscale}
Cw_vfar          vfar          0  {cwire*cscale}
Cw_high8         high8         0  {cwire*cscale}
Cw_low8          low8          0  {cwire*cscale}
Cw_high4         high4         0  {cwire*cscale}
Cw_low4          low4          0  {cwire*cscale}
Cw_high2         high2         0  {cwire*cscale}
Cw_low2          low2          0  {cwire*cscale}
Cw_high1         high1         0  {cwire*cscale}
Cw_low1          low1          0  {cwire*cscale}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
* The clock sources all start low, so no pulse is high at t = 0 and no
* operating point of this deck reads a code held in a quarter. The cell runs
* instead at both ends of the trim codes that the corners and the crossed
* corners need (7 and 27). Each figure is printed at both, prefixed fs7_ and
* fs27_, and its worse value under its own name.
foreach fs_code 7 27
  alterparam fs_code = $fs_code
  reset
  tran 0.25p 2.5n

* Each quarter has one active switch gate, so the sum of its two gates is
* the quarter's drive whatever the data.
  let half    = v(supply)[0]/2
  let current = i(vsensep) + i(vsensen)
  let vdiff   = v(padp) - v(padn)
  let drain   = v(x16.tail)
  let drawn   = -i(vsupply)
  let active0 = v(x16.gate_n0) + v(x16.gate_p0)
  let active1 = v(x16.gate_n1) + v(x16.gate_p1)
  let active2 = v(x16.gate_n2) + v(x16.gate_p2)
  let active3 = v(x16.gate_n3) + v(x16.gate_p3)
  let gaten0  = v(x16.gate_n0)
  let gaten1  = v(x16.gate_n1)
  let gaten2  = v(x16.gate_n2)
  let gaten3  = v(x16.gate_n3)
  let hand0   = active3 - active0
  let hand1   = active0 - active1
  let hand2   = active1 - active2
  let hand3   = active2 - active3

* hand-overs of the first period after 1 ns
  meas tran rise_g0  when active0=$&half rise=1 td=1n                      > /dev/null
  let a = rise_g0 - 20p
  let b = rise_g0 + 20p
  meas tran over0    when hand0=0 fall=1 from=$&a to=$&b                   > /dev/null
  let a = a + 40p
  let b = b + 40p
  meas tran rise_g1  when active1=$&half rise=1 from=$&a to=$&b            > /dev/null
  let a = rise_g1 - 20p
  let b = rise_g1 + 20p
  meas tran over1    when hand1=0 fall=1 from=$&a to=$&b                   > /dev/null
  let a = a + 40p
  let b = b + 40p
  meas tran rise_g2  when active2=$&half rise=1 from=$&a to=$&b            > /dev/null
  let a = rise_g2 - 20p
  let b = rise_g2 + 20p
  meas tran over2    when hand2=0 fall=1 from=$&a to=$&b                   > /dev/null
  let a = a + 40p
  let b = b + 40p
  meas tran rise_g3  when active3=$&half rise=1 from=$&a to=$&b            > /dev/null
  let a = rise_g3 - 20p
  let b = rise_g3 + 20p
  meas tran over3    when hand3=0 fall=1 from=$&a to=$&b                   > /dev/null
  set over0 = "$&over0"
  set over1 = "$&over1"
  set over2 = "$&over2"
  set over3 = "$&over3"
  set half  = "$&half"

* The figures below index the linearized grid, n<time> samples apart.
  linearize current vdiff drain drawn active0 active1 active2 active3 gaten0 gaten1 gaten2 gaten3
  let step = time[1] - time[0]
  let half = $half
  let n14  = floor(14p/step + 0.5)
  let n15  = floor(15p/step + 0.5)
  let n20  = floor(20p/step + 0.5)
  let n26  = floor(26p/step + 0.5)
  let n34  = floor(34p/step + 0.5)
  let n36  = floor(36p/step + 0.5)
  let n38  = floor(38p/step + 0.5)
  let n40  = floor(40p/step + 0.5)
  let n60  = floor(60p/step + 0.5)
  let over = vector(4)
  let over[0] = $over0
  let over[1] = $over1
  let over[2] = $over2
  let over[3] = $over3

* window of 32 hand-overs, eight periods
  let first = floor(over[0]/step + 0.5)
  let last  = floor((over[0] + 1280p)/step + 0.5)
  let cs_drain_min_v = vecmin(drain[first, last])
  let supply_ma      = 1000*mean(drawn[first, last])

* ------------------------------------------------------------------------------
* Hand-over places, data and gate overlap
* ------------------------------------------------------------------------------
* Hand-over j passes the current from quarter j-1 to quarter j. It counts as
* equal when both quarters steer to the same side. The overlap is the time
* from the rise of the new gate through half supply to the fall of the old.
  let place   = vector(32)
  let side    = vector(33)
  let overlap = vector(32)
  let j = 0
  while j lt 32
    let phase = j - 4*floor(j/4)
    let place[j] = floor((over[phase] + 160p*floor(j/4))/step + 0.5)
    let j = j + 1
  end
* side[j] is the data of the UI before hand-over j, side[j + 1] the UI after
  let j = 0
  while j lt 33
    if j eq 0
      let middle = place[0] - n20
      let phase  = 3
    else
      let middle = place[j - 1] + n20
      let phase  = j - 1 - 4*floor((j - 1)/4)
    end
    if phase eq 0
      let side[j] = gaten0[middle] gt half
    end
    if phase eq 1
      let side[j] = gaten1[middle] gt half
    end
    if phase eq 2
      let side[j] = gaten2[middle] gt half
    end
    if phase eq 3
      let side[j] = gaten3[middle] gt half
    end
    let j = j + 1
  end

  let j = 0
  while j lt 32
    let phase = j - 4*floor(j/4)
    if phase eq 0
      let old = active3
      let new = active0
    end
    if phase eq 1
      let old = active0
      let new = active1
    end
    if phase eq 2
      let old = active1
      let new = active2
    end
    if phase eq 3
      let old = active2
      let new = active3
    end
    let k = place[j] - n20
    while (new[k + 1] lt half) & (k lt place[j] + n20)
      let k = k + 1
    end
    let t_rise = k + (half - new[k])/(new[k + 1] - new[k])
    let k = place[j] + n20
    while (old[k - 1] lt half) & (k gt place[j] - n20)
      let k = k - 1
    end
    let t_fall = k - 1 + (old[k - 1] - half)/(old[k - 1] - old[k])
    let overlap[j] = 1e12*step*(t_fall - t_rise)
    let j = j + 1
  end
  let gate_overlap_min_ps = vecmin(overlap)
  let gate_overlap_max_ps = vecmax(overlap)

* ------------------------------------------------------------------------------
* Current notches
* ------------------------------------------------------------------------------
* full current, middle 12 ps of each UI
  let full = 0
  let j = 0
  while j lt 32
    let full = full + mean(current[place[j] + n14, place[j] + n26])
    let j = j + 1
  end
  let full = full/32

* deepest dip within 15 ps of each hand-over, and its width at half depth
  let depth = vector(32)
  let width = vector(32)
  let j = 0
  while j lt 32
    let bottom = place[j] - n15
    let k = bottom
    while k le place[j] + n15
      if current[k] lt current[bottom]
        let bottom = k
      end
      let k = k + 1
    end
    let lowest = current[bottom]
    if lowest lt full
      let depth[j] = 100*(full - lowest)/full
      let middle = (full + lowest)/2
      let left = bottom
      while (current[left - 1] lt middle) & (left gt place[j] - n40)
        let left = left - 1
      end
      let right = bottom
      while (current[right + 1] lt middle) & (right lt place[j] + n40)
        let right = right + 1
      end
      let width[j] = 1e12*step*(right - left + 1)
    end
    let j = j + 1
  end

  let notch_equal_pct    = 0
  let notch_equal_ps     = 0
  let notch_different_pct = 0
  let notch_different_ps  = 0
  let handovers_equal    = 0
  let j = 0
  while j lt 32
    if side[j] eq side[j + 1]
      let handovers_equal = handovers_equal + 1
      let notch_equal_pct = max(notch_equal_pct, depth[j])
      let notch_equal_ps  = max(notch_equal_ps, width[j])
    else
      let notch_different_pct = max(notch_different_pct, depth[j])
      let notch_different_ps  = max(notch_different_ps, width[j])
    end
    let j = j + 1
  end
  let notch_depth_pct = max(notch_equal_pct, notch_different_pct)
  let notch_width_ps  = max(notch_equal_ps, notch_different_ps)

* ------------------------------------------------------------------------------
* Pad edge
* ------------------------------------------------------------------------------
* Symbol levels are read 34 to 38 ps into each UI, just before the next
* hand-over reaches the pad.
  let level = vector(32)
  let j = 0
  while j lt 32
    let level[j] = mean(vdiff[place[j] + n34, place[j] + n38])
    let j = j + 1
  end

* largest transition
  let biggest = 0
  let largest = 0
  let j = 0
  while j lt 31
    let size = abs(level[j + 1] - level[j])
    if size gt largest
      let largest = size
      let biggest = j
    end
    let j = j + 1
  end

* 20-80 % edge, interpolated between samples
  let before = level[biggest]
  let swing  = level[biggest + 1] - before
  let k = place[biggest] + n36
  let previous = (vdiff[k] - before)/swing
  let t20 = 0
  let t80 = 0
  while k lt place[biggest + 1] + n36
    let k = k + 1
    let now = (vdiff[k] - before)/swing
    if (t20 eq 0) & (now ge 0.2)
      let t20 = k - (now - 0.2)/(now - previous)
    end
    if (t80 eq 0) & (now ge 0.8)
      let t80 = k - (now - 0.8)/(now - previous)
    end
    let previous = now
  end
  let out_edge_ps = 1e12*step*(t80 - t20)

* code 7 kept for the worse of the two
  if $fs_code eq 7
    set code7_gate_overlap_min_ps = $&gate_overlap_min_ps
    set code7_gate_overlap_max_ps = $&gate_overlap_max_ps
    set code7_cs_drain_min_v      = $&cs_drain_min_v
    set code7_notch_depth_pct     = $&notch_depth_pct
    set code7_notch_width_ps      = $&notch_width_ps
    set code7_notch_equal_pct     = $&notch_equal_pct
    set code7_notch_equal_ps      = $&notch_equal_ps
    set code7_notch_different_pct = $&notch_different_pct
    set code7_notch_different_ps  = $&notch_different_ps
    set code7_handovers_equal     = $&handovers_equal
    set code7_out_edge_ps         = $&out_edge_ps
    set code7_supply_ma           = $&supply_ma
  end
end

echo "fs7_gate_overlap_min_ps = $code7_gate_overlap_min_ps"
echo "fs7_gate_overlap_max_ps = $code7_gate_overlap_max_ps"
echo "fs7_cs_drain_min_v = $code7_cs_drain_min_v"
echo "fs7_notch_depth_pct = $code7_notch_depth_pct"
echo "fs7_notch_width_ps = $code7_notch_width_ps"
echo "fs7_notch_equal_pct = $code7_notch_equal_pct"
echo "fs7_notch_equal_ps = $code7_notch_equal_ps"
echo "fs7_notch_different_pct = $code7_notch_different_pct"
echo "fs7_notch_different_ps = $code7_notch_different_ps"
echo "fs7_handovers_equal = $code7_handovers_equal"
echo "fs7_out_edge_ps = $code7_out_edge_ps"
echo "fs7_supply_ma = $code7_supply_ma"
echo "fs27_gate_overlap_min_ps = $&gate_overlap_min_ps"
echo "fs27_gate_overlap_max_ps = $&gate_overlap_max_ps"
echo "fs27_cs_drain_min_v = $&cs_drain_min_v"
echo "fs27_notch_depth_pct = $&notch_depth_pct"
echo "fs27_notch_width_ps = $&notch_width_ps"
echo "fs27_notch_equal_pct = $&notch_equal_pct"
echo "fs27_notch_equal_ps = $&notch_equal_ps"
echo "fs27_notch_different_pct = $&notch_different_pct"
echo "fs27_notch_different_ps = $&notch_different_ps"
echo "fs27_handovers_equal = $&handovers_equal"
echo "fs27_out_edge_ps = $&out_edge_ps"
echo "fs27_supply_ma = $&supply_ma"

* worse of the two codes
let gate_overlap_min_ps = min($code7_gate_overlap_min_ps, gate_overlap_min_ps)
let gate_overlap_max_ps = max($code7_gate_overlap_max_ps, gate_overlap_max_ps)
let cs_drain_min_v      = min($code7_cs_drain_min_v, cs_drain_min_v)
let notch_depth_pct     = max($code7_notch_depth_pct, notch_depth_pct)
let notch_width_ps      = max($code7_notch_width_ps, notch_width_ps)
let notch_equal_pct     = max($code7_notch_equal_pct, notch_equal_pct)
let notch_equal_ps      = max($code7_notch_equal_ps, notch_equal_ps)
let notch_different_pct = max($code7_notch_different_pct, notch_different_pct)
let notch_different_ps  = max($code7_notch_different_ps, notch_different_ps)
let handovers_equal     = max($code7_handovers_equal, handovers_equal)
let out_edge_ps         = max($code7_out_edge_ps, out_edge_ps)
let supply_ma           = max($code7_supply_ma, supply_ma)
echo "gate_overlap_min_ps = $&gate_overlap_min_ps"
echo "gate_overlap_max_ps = $&gate_overlap_max_ps"
echo "cs_drain_min_v = $&cs_drain_min_v"
echo "notch_depth_pct = $&notch_depth_pct"
echo "notch_width_ps = $&notch_width_ps"
echo "notch_equal_pct = $&notch_equal_pct"
echo "notch_equal_ps = $&notch_equal_ps"
echo "notch_different_pct = $&notch_different_pct"
echo "notch_different_ps = $&notch_different_ps"
echo "handovers_equal = $&handovers_equal"
echo "out_edge_ps = $&out_edge_ps"
echo "supply_ma = $&supply_ma"
.endc
.end
