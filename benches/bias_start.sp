orodac bias start-up
* ==============================================================================
* bias_start.sp  vbn and full-scale current settling from enable
* ==============================================================================

.param t_enable = 2n
.param t_change = 150n
.param t_stop   = 300n

* enable held high from t = 0, for the swing step's readings
.param en_held  = 0

* first clock edge, beyond every start-up run until the swing step brings it in
.param clock_start = 1

* DAC code held by the cells, 15 or 31, because only X16 follows it
.param code = 31
.param b16  = {floor(code/16) - 2*floor(code/32)}

* full-scale trim code before and after t_change
.param fs_code = 15
.param fs_next = 15
.param fs_b4 = {floor(fs_code/16) - 2*floor(fs_code/32)}
.param fs_b3 = {floor(fs_code/8)  - 2*floor(fs_code/16)}
.param fs_b2 = {floor(fs_code/4)  - 2*floor(fs_code/8)}
.param fs_b1 = {floor(fs_code/2)  - 2*floor(fs_code/4)}
.param fs_b0 = {fs_code           - 2*floor(fs_code/2)}
.param fs_n4 = {floor(fs_next/16) - 2*floor(fs_next/32)}
.param fs_n3 = {floor(fs_next/8)  - 2*floor(fs_next/16)}
.param fs_n2 = {floor(fs_next/4)  - 2*floor(fs_next/8)}
.param fs_n1 = {floor(fs_next/2)  - 2*floor(fs_next/4)}
.param fs_n0 = {fs_next           - 2*floor(fs_next/2)}

* ------------------------------------------------------------------------------
* Supplies, reference current and enable
* ------------------------------------------------------------------------------
Vdd      supply    0         {vdd}
Vsense   0         vssdac    0
Iref     iref      0         100u
Riref    iref      0         {1meg*rscale}
Ven      en_src    0         PWL(0 {vdd*en_held} {t_enable} {vdd*en_held} {t_enable + 20p} {vdd})
Ren      en_src    en        1k

* ------------------------------------------------------------------------------
* Full-scale code
* ------------------------------------------------------------------------------
Vfs0     fs0_src   0         PWL(0 {vdd*fs_b0} {t_change} {vdd*fs_b0} {t_change + 20p} {vdd*fs_n0})
Vfs1     fs1_src   0         PWL(0 {vdd*fs_b1} {t_change} {vdd*fs_b1} {t_change + 20p} {vdd*fs_n1})
Vfs2     fs2_src   0         PWL(0 {vdd*fs_b2} {t_change} {vdd*fs_b2} {t_change + 20p} {vdd*fs_n2})
Vfs3     fs3_src   0         PWL(0 {vdd*fs_b3} {t_change} {vdd*fs_b3} {t_change + 20p} {vdd*fs_n3})
Vfs4     fs4_src   0         PWL(0 {vdd*fs_b4} {t_change} {vdd*fs_b4} {t_change + 20p} {vdd*fs_n4})
Rfs0     fs0_src   fs0       1k
Rfs1     fs1_src   fs1       1k
Rfs2     fs2_src   fs2       1k
Rfs3     fs3_src   fs3       1k
Rfs4     fs4_src   fs4       1k

* ------------------------------------------------------------------------------
* Clocks and quarter selects
* ------------------------------------------------------------------------------
* The clock buffer and pulse generator make p0 to p3. The clock inputs rest at
* their DC levels, ck0 and ck270 high, so quarter 0 is held on through the
* start-up runs. With clock_start at zero a transient runs the model's clocks
* from 165 ps on, 160 ps a period with the first edge of cki_p at 100 ps.
Vcki_p   cki_p_src 0         DC {vdd} PULSE({vdd} 0     {clock_start + 180p} 25p 25p 55p 160p)
Vcki_n   cki_n_src 0         DC 0     PULSE(0     {vdd} {clock_start + 180p} 25p 25p 55p 160p)
Vckq_p   ckq_p_src 0         DC 0     PULSE(0     {vdd} {clock_start + 140p} 25p 25p 55p 160p)
Vckq_n   ckq_n_src 0         DC {vdd} PULSE({vdd} 0     {clock_start + 140p} 25p 25p 55p 160p)
Rcki_p   cki_p_src cki_p     100
Rcki_n   cki_n_src cki_n     100
Rckq_p   ckq_p_src ckq_p     100
Rckq_n   ckq_n_src ckq_n     100

Xclock   cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 supply 0 clock_buffer
Xpulse   ck0 ck90 ck180 ck270 p0 p1 p2 p3 supply 0 pulse_generator

* ------------------------------------------------------------------------------
* DAC code
* ------------------------------------------------------------------------------
Vhigh    high_src  0         {vdd}
Rhigh    high_src  high      1k
Vlow     low_src   0         0
Rlow     low_src   low       1k
Vd16     d16_src   0         {vdd*b16}
Rd16     d16_src   d16       1k
Vd16b    d16b_src  0         {vdd*(1 - b16)}
Rd16b    d16b_src  d16b      1k

* ------------------------------------------------------------------------------
* Transmitter, channel and far end
* ------------------------------------------------------------------------------
Xbias    iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias
X16      d16 d16b d16 d16b d16 d16b d16 d16b p0 p1 p2 p3 vbn dacp dacn supply vssdac cml_mux w=16
X8       high low high low high low high low p0 p1 p2 p3 vbn dacp dacn supply vssdac cml_mux w=8
X4       high low high low high low high low p0 p1 p2 p3 vbn dacp dacn supply vssdac cml_mux w=4
X2       high low high low high low high low p0 p1 p2 p3 vbn dacp dacn supply vssdac cml_mux w=2
X1       high low high low high low high low p0 p1 p2 p3 vbn dacp dacn supply vssdac cml_mux w=1
Xout     dacp dacn padp padn supply 0 output_stage

* vbn hold of the swing step's transients, open otherwise
Rvbn_hold vbn      vbn_hold  1e12
Vvbn_hold vbn_hold 0         0

* the corner's trim ladder, whose taps the swing step counts, on its own supply
.include $ROOT/circuits/ladder_string.sp
Vladder   ladder_top 0 {vdd}
Xladder   ladder_bottom ladder_top ladder_top 0 ladder_string

* The channel is its DC resistance: the bias settles over tens of
* nanoseconds, and the swing step's transients read settled levels through it
* where the RLGC line would still be settling on its skin tail (design note 44).
.include $ROOT/benches/channel.sp
Xch      padp padn farp farn channel_dc
Vfar     vfar      0         {0.7 + 0}
Rfarp    vfar      farp      {50*rscale}
Rfarn    vfar      farn      {50*rscale}
Cfarp    farp      0         {150f*cscale}
Cfarn    farn      0         {150f*cscale}

* wire loads
Cw_en    en        0         {cwire*cscale}
Cw_iref  iref      0         {cwire*cscale}
Cw_vbn   vbn       0         {cwire*cscale}
Cw_fs0   fs0       0         {cwire*cscale}
Cw_fs1   fs1       0         {cwire*cscale}
Cw_fs2   fs2       0         {cwire*cscale}
Cw_fs3   fs3       0         {cwire*cscale}
Cw_fs4   fs4       0         {cwire*cscale}
Cw_cki_p cki_p     0         {cwire*cscale}
Cw_cki_n cki_n     0         {cwire*cscale}
Cw_ckq_p ckq_p     0         {cwire*cscale}
Cw_ckq_n ckq_n     0         {cwire*cscale}
Cw_ck0   ck0       0         {cwire*cscale}
Cw_ck90  ck90      0         {cwire*cscale}
Cw_ck180 ck180     0         {cwire*cscale}
Cw_ck270 ck270     0         {cwire*cscale}
Cw_p0    p0        0         {cwire*cscale}
Cw_p1    p1        0         {cwire*cscale}
Cw_p2    p2        0         {cwire*cscale}
Cw_p3    p3        0         {cwire*cscale}
Cw_high  high      0         {cwire*cscale}
Cw_low   low       0         {cwire*cscale}
Cw_d16   d16       0         {cwire*cscale}
Cw_d16b  d16b      0         {cwire*cscale}
Cw_dacp  dacp      0         {cwire*cscale}
Cw_dacn  dacn      0         {cwire*cscale}
Cw_padp  padp      0         {cwire*cscale}
Cw_padn  padn      0         {cwire*cscale}
Cw_farp  farp      0         {cwire*cscale}
Cw_farn  farn      0         {cwire*cscale}

* Operating points start with source stepping: through the pulse generator,
* gmin stepping takes about 2,000 iterations a point and source stepping
* about 300, to the same point within 1 nV.
.option gminsteps=0

.control
save v(vbn) v(en) i(vsense) v(dacn) v(supply) v(ladder_bottom) v(ladder_top)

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

* The enable is held from t = 0 and the clocks start at once for these
* readings only, so each one is the settled bias with a code on the running
* cells, as the logic reads it.
alterparam en_held = 1
alterparam clock_start = 0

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
alterparam en_held = 0
alterparam clock_start = 1
alterparam code = 31

* ------------------------------------------------------------------------------
* Enable at code 31, then the change to the trimmed code
* ------------------------------------------------------------------------------
* The logic's bias step runs at full-scale code 31, so its settling sets the
* bias count. The change from 31 to the trimmed code is larger than any the
* swing step makes. Settling is to 1% of the value just before the change at
* 150 ns, and the drift over the 10 ns before it shows that the value is
* final. Times are counted from the enable edge at 2 ns.
alterparam fs_code = 31
alterparam fs_next = $fs_code
reset
tran 10p 300n 0 20p

meas tran vbn_at_change     find v(vbn) at=150n
meas tran current_at_change find i(vsense) at=150n
meas tran current_at_140n   find i(vsense) at=140n
let vbn_error     = abs(v(vbn) - vbn_at_change) / vbn_at_change
let current_error = abs(i(vsense) - current_at_change) / abs(current_at_change)
meas tran vbn_settle_s     when vbn_error=0.01     cross=last to=150n
meas tran current_settle_s when current_error=0.01 cross=last to=150n
let drift_pct     = 100 * abs(current_at_140n - current_at_change) / abs(current_at_change)
let vbn_settle_ns = 1e9 * (vbn_settle_s - 2e-9)
let settle_ns     = 1e9 * (max(vbn_settle_s, current_settle_s) - 2e-9)
let fullscale_ma  = 1000 * abs(current_at_change)
let load_cycles   = settle_ns / 0.64

* The code change is judged on the current alone, because a step of a code or
* two moves vbn by less than 1%. A change that never leaves 1% settles at once.
let last          = length(i(vsense)) - 1
let current_final = i(vsense)[last]
let change_error  = abs(i(vsense) - current_final) / abs(current_final)
meas tran change_error_start find change_error at=150.1n
meas tran current_at_290n    find i(vsense) at=290n
let change_ns = 0
if change_error_start gt 0.01
  meas tran change_settle_s when change_error=0.01 cross=last from=150n
  let change_ns = 1e9 * (change_settle_s - 150e-9)
end
let change_cycles    = change_ns / 0.64
let change_drift_pct = 100 * abs(current_at_290n - current_final) / abs(current_final)
let changed_ma       = 1000 * abs(current_final)

echo "full_scale_code = $fs_code"
echo "swing_flag = $swing_flag"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "bias_settle_ns = $&settle_ns"
echo "bias_settle_load_cycles = $&load_cycles"
echo "fullscale_ma = $&fullscale_ma"
echo "final_drift_pct = $&drift_pct"
echo "code_change_settle_ns = $&change_ns"
echo "code_change_load_cycles = $&change_cycles"
echo "code_change_drift_pct = $&change_drift_pct"
echo "fullscale_changed_ma = $&changed_ma"

* ------------------------------------------------------------------------------
* Enable at the trimmed code
* ------------------------------------------------------------------------------
alterparam fs_code = $fs_code
reset
tran 10p 150n 0 20p

let last_trimmed          = length(v(vbn)) - 1
let vbn_final_trimmed     = v(vbn)[last_trimmed]
let current_final_trimmed = i(vsense)[last_trimmed]
let vbn_error_trimmed     = abs(v(vbn) - vbn_final_trimmed) / vbn_final_trimmed
let current_error_trimmed = abs(i(vsense) - current_final_trimmed) / abs(current_final_trimmed)
meas tran vbn_settle_trimmed_s     when vbn_error_trimmed=0.01     cross=last
meas tran current_settle_trimmed_s when current_error_trimmed=0.01 cross=last
meas tran current_trimmed_at_140n  find i(vsense) at=140n
let drift_trimmed_pct     = 100 * abs(current_trimmed_at_140n - current_final_trimmed) / abs(current_final_trimmed)
let vbn_settle_trimmed_ns = 1e9 * (vbn_settle_trimmed_s - 2e-9)
let settle_trimmed_ns     = 1e9 * (max(vbn_settle_trimmed_s, current_settle_trimmed_s) - 2e-9)
let fullscale_trimmed_ma  = 1000 * abs(current_final_trimmed)
let load_cycles_trimmed   = settle_trimmed_ns / 0.64
echo "vbn_settle_trimmed_ns = $&vbn_settle_trimmed_ns"
echo "bias_settle_trimmed_ns = $&settle_trimmed_ns"
echo "bias_settle_trimmed_load_cycles = $&load_cycles_trimmed"
echo "fullscale_trimmed_ma = $&fullscale_trimmed_ma"
echo "final_drift_trimmed_pct = $&drift_trimmed_pct"
echo "orodac_done"
quit
.endc
.end
