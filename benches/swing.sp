orodac swing bench
* ==============================================================================
* swing.sp  static swing, headroom and systematic INL
* ==============================================================================

.param code    = 31
.param fs_code = 15

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vsense vss    vssdac 0
Ven    en     0      {vdd}
Iref   iref   0      100u
Rref   iref   0      {1meg*rscale}

* full-scale trim code
.param fs_b4 = {floor(fs_code/16) - 2*floor(fs_code/32)}
.param fs_b3 = {floor(fs_code/8)  - 2*floor(fs_code/16)}
.param fs_b2 = {floor(fs_code/4)  - 2*floor(fs_code/8)}
.param fs_b1 = {floor(fs_code/2)  - 2*floor(fs_code/4)}
.param fs_b0 = {fs_code           - 2*floor(fs_code/2)}

Vfs0   fs0    0      {vdd*fs_b0}
Vfs1   fs1    0      {vdd*fs_b1}
Vfs2   fs2    0      {vdd*fs_b2}
Vfs3   fs3    0      {vdd*fs_b3}
Vfs4   fs4    0      {vdd*fs_b4}

* ------------------------------------------------------------------------------
* Clocks and quarter selects
* ------------------------------------------------------------------------------
* The clock buffer and pulse generator make p0 to p3. At their DC levels the
* clock inputs hold ck0 and ck270 high, so every operating point has branch 0
* conducting. A transient starts from that state, and from 165 ps on the
* sources run the model's clocks, 160 ps a period with the first edge of
* cki_p at 100 ps.
Vcki_p cki_p_src 0    DC {vdd} PULSE({vdd} 0     180p 25p 25p 55p 160p)
Vcki_n cki_n_src 0    DC 0     PULSE(0     {vdd} 180p 25p 25p 55p 160p)
Vckq_p ckq_p_src 0    DC 0     PULSE(0     {vdd} 140p 25p 25p 55p 160p)
Vckq_n ckq_n_src 0    DC {vdd} PULSE({vdd} 0     140p 25p 25p 55p 160p)
Rcki_p cki_p_src cki_p 100
Rcki_n cki_n_src cki_n 100
Rckq_p ckq_p_src ckq_p 100
Rckq_n ckq_n_src ckq_n 100

Xclock cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 vdd vss clock_buffer
Xpulse ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss pulse_generator

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Every branch of a cell carries the cell's bit of code.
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
Xbias  iref en fs0 fs1 fs2 fs3 fs4 vbn vdd vss bias
X16    d16 d16b d16 d16b d16 d16b d16 d16b p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=16
X8     d8  d8b  d8  d8b  d8  d8b  d8  d8b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=8
X4     d4  d4b  d4  d4b  d4  d4b  d4  d4b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=4
X2     d2  d2b  d2  d2b  d2  d2b  d2  d2b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=2
X1     d1  d1b  d1  d1b  d1  d1b  d1  d1b  p0 p1 p2 p3 vbn dacp dacn vdd vssdac cml_mux w=1
Xout   dacp dacn padp padn vdd vss output_stage

* vbn hold of the swing step's transients, open otherwise
Rvbn_hold vbn      vbn_hold 1e12
Vvbn_hold vbn_hold 0        0

* the corner's trim ladder, whose taps the swing step counts, on its own supply
.include $ROOT/circuits/ladder_string.sp
Vladder   ladder_top 0 {vdd}
Xladder   ladder_bottom ladder_top ladder_top 0 ladder_string

* ------------------------------------------------------------------------------
* Channel and far end
* ------------------------------------------------------------------------------
* The channel enters at its DC resistance, which is all it is at DC, where
* every figure of this bench is taken. Its swing step's transients then read
* settled levels, as the logic does long after the clocks start: through the
* RLGC line, outn at code 31 was still 0.18 mV short of its settled level at
* the end of a 1.06 ns reading (design note 44).
.include $ROOT/benches/channel.sp
Xch    padp padn farp farn channel_dc
Vfar   vfar   0      {0.7 + 0}
Rfarp  vfar   farp   {50*rscale}
Rfarn  vfar   farn   {50*rscale}
Cfarp  farp   0      {150f*cscale}
Cfarn  farn   0      {150f*cscale}

* wire loads
Cw_en      en      0 {cwire*cscale}
Cw_fs0     fs0     0 {cwire*cscale}
Cw_fs1     fs1     0 {cwire*cscale}
Cw_fs2     fs2     0 {cwire*cscale}
Cw_fs3     fs3     0 {cwire*cscale}
Cw_fs4     fs4     0 {cwire*cscale}
Cw_cki_p   cki_p   0 {cwire*cscale}
Cw_cki_n   cki_n   0 {cwire*cscale}
Cw_ckq_p   ckq_p   0 {cwire*cscale}
Cw_ckq_n   ckq_n   0 {cwire*cscale}
Cw_ck0     ck0     0 {cwire*cscale}
Cw_ck90    ck90    0 {cwire*cscale}
Cw_ck180   ck180   0 {cwire*cscale}
Cw_ck270   ck270   0 {cwire*cscale}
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

* Operating points start with source stepping: through the pulse generator,
* gmin stepping takes about 2,000 iterations a point and source stepping
* about 300, to the same point within 1 nV.
.option gminsteps=0

.control
* ------------------------------------------------------------------------------
* Swing step
* ------------------------------------------------------------------------------
* The logic's swing step, run on this deck's own levels of dacn at DAC codes
* 15 and 31 with the clocks running. Every answer in range is applied and
* measured again, and the step is set at the code before it once an answer
* lies within one code of that code. An answer out of range ends the step
* flagged at the nearest end, and so does a third answer that still
* disagrees, at its own code. Each level is counted as the logic counts it:
* the taps of this corner's ladder below it, summed over both comparator
* polarities, so the step is in half taps. The comparator's offset (30 to
* 50 uV, a twentieth of a tap) is left out, because the sum over the two
* polarities cancels it; with and without it the model's readings give the
* same counts.
*
* With the clocks running, adjacent pulses overlap and a cell carries 0.4 to
* 0.9% more current than with one branch held on, so each level is read in a
* transient of six clock periods from the code's operating point and averaged
* over the last two. vbn is held at its operating point through the
* transient, because the first clock edges kick it by millivolts and it takes
* about 40 ns to settle back.

* same numbers as model/fullscale.py, the target in half taps
set target_counts = 216
set offset        = 35

set fs_code       = 15
set swing_flag    = 0
set stepping      = 1
foreach pass 1 2 3
  if $stepping eq 1
    alterparam fs_code = $fs_code
    alterparam code = 15
    reset
    op
    let vbn_point = v(vbn)
    alter vvbn_hold dc = $&vbn_point
    alter rvbn_hold = 1
    tran 1p 1.06n 0 2p
    meas tran outn avg v(dacn) from=740p to=1.06n > /dev/null
    set outn_low = $&outn
    alter rvbn_hold = 1e12
    alterparam code = 31
    reset
    op
    let vbn_point = v(vbn)
    alter vvbn_hold dc = $&vbn_point
    alter rvbn_hold = 1
    tran 1p 1.06n 0 2p
    meas tran outn avg v(dacn) from=740p to=1.06n > /dev/null
    alter rvbn_hold = 1e12
    let bottom     = v(ladder_bottom)[0]
    let tap_step   = (v(ladder_top)[0] - bottom)/255
    let x_low      = ($outn_low - bottom)/tap_step
    let x_high     = (outn - bottom)/tap_step
    let count_low  = min(max(ceil(x_low), 0), 256) + min(max(floor(x_low) + 1, 0), 256)
    let count_high = min(max(ceil(x_high), 0), 256) + min(max(floor(x_high) + 1, 0), 256)
    let measured   = count_low - count_high
    let reading    = measured/2
    * a step of zero or less asks for more current than the top code gives
    let answer     = 99
    if measured gt 0
      let answer = floor((2*($offset + $fs_code)*$target_counts + measured)/(2*measured)) - $offset
    end
    let in_range = (answer ge 0) & (answer le 31)
    let clamped  = max(min(answer, 31), 0)
    let near     = ($pass gt 1) & (abs(answer - $fs_code) le 1)
    if $pass eq 1
      set readings = $&reading
      set answers  = $&clamped
    else
      set readings = "$readings, $&reading"
      set answers  = "$answers, $&clamped"
    end
    if (in_range eq 1) & (near eq 1)
      set stepping = 0
    else
      set fs_code = $&clamped
      if (in_range eq 0) | ($pass eq 3)
        set swing_flag = 1
        set stepping   = 0
      end
    end
  end
end
echo "swing step readings $readings taps"
echo "swing step answers $answers, full-scale code $fs_code"
alterparam fs_code = $fs_code

* ------------------------------------------------------------------------------
* Levels at the trimmed code
* ------------------------------------------------------------------------------
* Codes 0 and 31 go first, because every other level is judged against the
* line through them. Differential pad levels give the INL.
set inl_worst = 0
foreach value 0 31 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alterparam code = $value
  reset
  op
  let level = v(padp) - v(padn)
  let vdiff = v(farp) - v(farn)
  let vdac  = v(dacp) - v(dacn)
  let pad   = min(v(padp), v(padn))
  let drain = min(min(min(v(x16.tail), v(x8.tail)), min(v(x4.tail), v(x2.tail))), v(x1.tail))
  if $value eq 0
    set level_zero = $&level
    set vdiff_zero = $&vdiff
    set vdac_zero  = $&vdac
    set pad_zero   = $&pad
    set drain_zero = $&drain
  end
  if $value eq 31
    let vds = min(min(min(v(dacn) - v(x16.tail), v(dacn) - v(x8.tail)), min(v(dacn) - v(x4.tail), v(dacn) - v(x2.tail))), v(dacn) - v(x1.tail))
    let current = -1000*i(vsense)
    set level_full   = $&level
    set vdiff_full   = $&vdiff
    set vdac_full    = $&vdac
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
let dac_swing_vppd     = abs($vdac_full - $vdac_zero)
let pad_min_v          = min($pad_full, $pad_zero)
let cs_drain_v         = min($drain_full, $drain_zero)
let switch_vds_v       = $vds_full
let fullscale_ma       = $current_full
let inl_systematic_lsb = $inl_worst
echo "full_scale_code = $fs_code"
echo "swing_flag = $swing_flag"
echo "swing_vppd = $&swing_vppd"
echo "dac_swing_vppd = $&dac_swing_vppd"
echo "pad_min_v = $&pad_min_v"
echo "cs_drain_v = $&cs_drain_v"
echo "switch_vds_v = $&switch_vds_v"
echo "fullscale_ma = $&fullscale_ma"
echo "inl_systematic_lsb = $&inl_systematic_lsb"
.endc
.end
