clocks testbench of the clock buffer, pulse generator and phase select
* ==============================================================================
* clocks.sp  clock buffer, pulse generator and phase select bench
* ==============================================================================

* retimer phase s = 2 * s1 + s0, reset value first
.param s0_level = 0
.param s1_level = 1

* DAC code held by the cells, 15 or 31, because only X16 follows it
.param code = 31
.param b16  = {floor(code/16) - 2*floor(code/32)}

* full-scale trim code
.param fs_code = 15
.param fs_b4 = {floor(fs_code/16) - 2*floor(fs_code/32)}
.param fs_b3 = {floor(fs_code/8)  - 2*floor(fs_code/16)}
.param fs_b2 = {floor(fs_code/4)  - 2*floor(fs_code/8)}
.param fs_b1 = {floor(fs_code/2)  - 2*floor(fs_code/4)}
.param fs_b0 = {fs_code           - 2*floor(fs_code/2)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every block has its own source so that its power can be read alone.
Vclock     vdd_clock   0           {vdd}
Vpulse     vdd_pulse   0           {vdd}
Vselect    vdd_select  0           {vdd}
Vflops     vdd         0           {vdd}

* ------------------------------------------------------------------------------
* Quadrature clocks, 6.25 GHz
* ------------------------------------------------------------------------------
* 25 ps ramps give 15 ps from 20% to 80%.
Vcki_p     cki_p_source  0  pulse(0     {vdd} 20p 25p 25p 55p 160p)
Vcki_n     cki_n_source  0  pulse({vdd} 0     20p 25p 25p 55p 160p)
Vckq_p     ckq_p_source  0  pulse(0     {vdd} 60p 25p 25p 55p 160p)
Vckq_n     ckq_n_source  0  pulse({vdd} 0     60p 25p 25p 55p 160p)
Rcki_p     cki_p_source  cki_p  100
Rcki_n     cki_n_source  cki_n  100
Rckq_p     ckq_p_source  ckq_p  100
Rckq_n     ckq_n_source  ckq_n  100

Vs0        s0          0           {s0_level*vdd}
Vs1        s1          0           {s1_level*vdd}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xclock_buffer    cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 vdd_clock 0 clock_buffer
Xpulse_generator ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd_pulse 0 pulse_generator
Xphase_select    ck0 ck90 ck180 ck270 s0 s1 ckr ckb vdd_select 0 phase_select

* ------------------------------------------------------------------------------
* Phase loads
* ------------------------------------------------------------------------------
* ten rank-2 flop clocks of 4 + 4 fins on every phase
Nflop_ck0_n     0    ck0    0    0    nmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck0_p     vdd  ck0    vdd  vdd  pmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck90_n    0    ck90   0    0    nmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck90_p    vdd  ck90   vdd  vdd  pmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck180_n   0    ck180  0    0    nmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck180_p   vdd  ck180  vdd  vdd  pmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck270_n   0    ck270  0    0    nmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6
Nflop_ck270_p   vdd  ck270  vdd  vdd  pmos_slvt l=20n nfin=40  asej=1.16e-14  adej=1.16e-14  psej=4e-6   pdej=4e-6

* divider clock input on ck0 alone
Ndivider_n      0    ck0    0    0    nmos_slvt l=20n nfin=8   asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Ndivider_p      vdd  ck0    vdd  vdd  pmos_slvt l=20n nfin=8   asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7

* phase routing
Croute_ck0      ck0    0    {10f*cscale}
Croute_ck90     ck90   0    {10f*cscale}
Croute_ck180    ck180  0    {10f*cscale}
Croute_ck270    ck270  0    {10f*cscale}

* ------------------------------------------------------------------------------
* Pulse loads
* ------------------------------------------------------------------------------
* The five DAC cells load every pulse with 62 unit AND inputs. Every stream
* holds a one in the transients, so gate_n<k> of each cell follows its pulse
* through the AND.
Iref       iref        0           100u
Rref       iref        0           {1meg*rscale}
Vfs0       fs0         0           {vdd*fs_b0}
Vfs1       fs1         0           {vdd*fs_b1}
Vfs2       fs2         0           {vdd*fs_b2}
Vfs3       fs3         0           {vdd*fs_b3}
Vfs4       fs4         0           {vdd*fs_b4}
Xbias      iref load_supply fs0 fs1 fs2 fs3 fs4 vbn load_supply 0 bias
Rvbn_hold  vbn         vbn_hold    1e12
Vvbn_hold  vbn_hold    0           0

* the corner's trim ladder, whose taps the swing step counts, on its own supply
.include $ROOT/circuits/ladder_string.sp
Vladder   ladder_top 0 {vdd}
Xladder   ladder_bottom ladder_top ladder_top 0 ladder_string
Vd16       d16         0           {vdd*b16}
Vd16b      d16b        0           {vdd*(1 - b16)}
X16        d16 d16b d16 d16b d16 d16b d16 d16b p0 p1 p2 p3 vbn dacp dacn load_supply 0 cml_mux w=16
X8         load_supply 0 load_supply 0 load_supply 0 load_supply 0 p0 p1 p2 p3 vbn dacp dacn load_supply 0 cml_mux w=8
X4         load_supply 0 load_supply 0 load_supply 0 load_supply 0 p0 p1 p2 p3 vbn dacp dacn load_supply 0 cml_mux w=4
X2         load_supply 0 load_supply 0 load_supply 0 load_supply 0 p0 p1 p2 p3 vbn dacp dacn load_supply 0 cml_mux w=2
X1         load_supply 0 load_supply 0 load_supply 0 load_supply 0 p0 p1 p2 p3 vbn dacp dacn load_supply 0 cml_mux w=1
Xout       dacp dacn padp padn load_supply 0 output_stage
Vfar       vfar        0           {0.7 + 0}
Rfarp      vfar        padp        {50*rscale}
Rfarn      vfar        padn        {50*rscale}
Vload      load_supply 0           {vdd}

* pulse routing over the five cells
Croute_p0       p0     0    {15f*cscale}
Croute_p1       p1     0    {15f*cscale}
Croute_p2       p2     0    {15f*cscale}
Croute_p3       p3     0    {15f*cscale}

* ------------------------------------------------------------------------------
* Retimer clock load
* ------------------------------------------------------------------------------
* twenty rank-1 flop clocks of 4 + 4 fins, and route
Nflop_ckr_n     0    ckr    0    0    nmos_slvt l=20n nfin=80  asej=2.32e-14  adej=2.32e-14  psej=8e-6   pdej=8e-6
Nflop_ckr_p     vdd  ckr    vdd  vdd  pmos_slvt l=20n nfin=80  asej=2.32e-14  adej=2.32e-14  psej=8e-6   pdej=8e-6
Croute_ckr      ckr    0    {20f*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cvdd_clock      vdd_clock     0  {cwire*cscale}
Cvdd_pulse      vdd_pulse     0  {cwire*cscale}
Cvdd_select     vdd_select    0  {cwire*cscale}
Cvdd            vdd           0  {cwire*cscale}
Ccki_p_source   cki_p_source  0  {cwire*cscale}
Ccki_n_source   cki_n_source  0  {cwire*cscale}
Cckq_p_source   ckq_p_source  0  {cwire*cscale}
Cckq_n_source   ckq_n_source  0  {cwire*cscale}
Ccki_p          cki_p         0  {cwire*cscale}
Ccki_n          cki_n         0  {cwire*cscale}
Cckq_p          ckq_p         0  {cwire*cscale}
Cckq_n          ckq_n         0  {cwire*cscale}
Cs0             s0            0  {cwire*cscale}
Cs1             s1            0  {cwire*cscale}
Cck0            ck0           0  {cwire*cscale}
Cck90           ck90          0  {cwire*cscale}
Cck180          ck180         0  {cwire*cscale}
Cck270          ck270         0  {cwire*cscale}
Cp0             p0            0  {cwire*cscale}
Cp1             p1            0  {cwire*cscale}
Cp2             p2            0  {cwire*cscale}
Cp3             p3            0  {cwire*cscale}
Cload_supply    load_supply   0  {cwire*cscale}
Ciref           iref          0  {cwire*cscale}
Cvbn            vbn           0  {cwire*cscale}
Cfs0            fs0           0  {cwire*cscale}
Cfs1            fs1           0  {cwire*cscale}
Cfs2            fs2           0  {cwire*cscale}
Cfs3            fs3           0  {cwire*cscale}
Cfs4            fs4           0  {cwire*cscale}
Cd16            d16           0  {cwire*cscale}
Cd16b           d16b          0  {cwire*cscale}
Cdacp           dacp          0  {cwire*cscale}
Cdacn           dacn          0  {cwire*cscale}
Cpadp           padp          0  {cwire*cscale}
Cpadn           padn          0  {cwire*cscale}
Cvfar           vfar          0  {cwire*cscale}
Cckr            ckr           0  {cwire*cscale}
Cckb            ckb           0  {cwire*cscale}

.tran 0.5p 840p

* Operating points start with source stepping: through the pulse generator,
* gmin stepping takes about 2,000 iterations a point and source stepping
* about 300, to the same point within 1 nV.
.option gminsteps=0

.control
set noaskquit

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

* At t = 0 the clock inputs rest at ck0 low and ck180 high, so p3 alone is
* high and every cell steers its current through quarter 3. Each operating
* point is therefore a code held in one quarter, and each transient of the
* step starts from it. A run in which that does not hold ends below with exit
* code 1.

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

* quarter 3 alone held at the start of the last transient
let others = max(max(v(p0)[0], v(p1)[0]), v(p2)[0])
let held   = (v(p3)[0] ge 0.9*v(vdd)[0]) & (others le 0.1*v(vdd)[0])
if held eq 0
  echo "error: quarter 3 is not held alone at t = 0"
  quit 1
end
alterparam fs_code = $fs_code
alterparam code = 31
echo "full_scale_code = $fs_code"
echo "swing_flag = $swing_flag"

* ------------------------------------------------------------------------------
* Clock buffer and pulse generator, s = 2
* ------------------------------------------------------------------------------
reset
run
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8

* edges in the fourth period, after the locks have settled
meas tran in_rise      when v(cki_p)=$&half  rise=1 td=480p           > /dev/null
meas tran ck0_rise     when v(ck0)=$&half    rise=1 td=$&in_rise      > /dev/null
let before_ck0 = ck0_rise - 10p
meas tran ck90_rise    when v(ck90)=$&half   rise=1 td=$&before_ck0   > /dev/null
meas tran ck180_rise   when v(ck180)=$&half  rise=1 td=$&before_ck0   > /dev/null
meas tran ck270_rise   when v(ck270)=$&half  rise=1 td=$&before_ck0   > /dev/null
meas tran ck0_fall     when v(ck0)=$&half    fall=1 td=$&ck0_rise     > /dev/null
meas tran ck0_low      when v(ck0)=$&low     rise=1 td=$&in_rise      > /dev/null
meas tran ck0_high     when v(ck0)=$&high    rise=1 td=$&in_rise      > /dev/null

meas tran p0_rise      when v(p0)=$&half     rise=1 td=$&in_rise      > /dev/null
meas tran p0_fall      when v(p0)=$&half     fall=1 td=$&p0_rise      > /dev/null
meas tran p1_rise      when v(p1)=$&half     rise=1 td=$&p0_rise      > /dev/null
meas tran p0_low_rise  when v(p0)=$&low      rise=1 td=$&in_rise      > /dev/null
meas tran p0_high_rise when v(p0)=$&high     rise=1 td=$&in_rise      > /dev/null
meas tran p0_high_fall when v(p0)=$&high     fall=1 td=$&p0_rise      > /dev/null
meas tran p0_low_fall  when v(p0)=$&low      fall=1 td=$&p0_rise      > /dev/null
let handover = v(p0) - v(p1)
let before_p1 = p1_rise - 10p
meas tran cross_time   when handover=0       fall=1 td=$&before_p1    > /dev/null
meas tran cross_level  find v(p0) at=$&cross_time                     > /dev/null

* switch gates of the weight-16 and weight-1 cells, after the gating ANDs
meas tran g16_0_rise   when v(x16.gate_n0)=$&half rise=1 td=$&in_rise   > /dev/null
meas tran g16_0_fall   when v(x16.gate_n0)=$&half fall=1 td=$&g16_0_rise > /dev/null
let before_g16 = g16_0_fall - 30p
meas tran g16_1_rise   when v(x16.gate_n1)=$&half rise=1 td=$&before_g16 > /dev/null
meas tran g16_low_r    when v(x16.gate_n0)=$&low  rise=1 td=$&in_rise   > /dev/null
meas tran g16_high_r   when v(x16.gate_n0)=$&high rise=1 td=$&in_rise   > /dev/null
meas tran g16_high_f   when v(x16.gate_n0)=$&high fall=1 td=$&g16_0_rise > /dev/null
meas tran g16_low_f    when v(x16.gate_n0)=$&low  fall=1 td=$&g16_0_rise > /dev/null
meas tran g1_0_rise    when v(x1.gate_n0)=$&half  rise=1 td=$&in_rise   > /dev/null
meas tran g1_0_fall    when v(x1.gate_n0)=$&half  fall=1 td=$&g1_0_rise > /dev/null
let before_g1 = g1_0_fall - 30p
meas tran g1_1_rise    when v(x1.gate_n1)=$&half  rise=1 td=$&before_g1 > /dev/null
meas tran g1_low_r     when v(x1.gate_n0)=$&low   rise=1 td=$&in_rise   > /dev/null
meas tran g1_high_r    when v(x1.gate_n0)=$&high  rise=1 td=$&in_rise   > /dev/null
meas tran g1_high_f    when v(x1.gate_n0)=$&high  fall=1 td=$&g1_0_rise > /dev/null
meas tran g1_low_f     when v(x1.gate_n0)=$&low   fall=1 td=$&g1_0_rise > /dev/null

meas tran ckr_from2    when v(ck180)=$&half  rise=1 td=$&in_rise      > /dev/null
meas tran ckr_to2      when v(ckr)=$&half    rise=1 td=$&ckr_from2    > /dev/null
meas tran ckr_low      when v(ckr)=$&low     rise=1 td=$&ckr_from2    > /dev/null
meas tran ckr_high     when v(ckr)=$&high    rise=1 td=$&ckr_from2    > /dev/null

* two whole periods of supply current
let window_end = in_rise + 320p
meas tran clock_current  avg i(vclock)  from=$&in_rise to=$&window_end > /dev/null
meas tran pulse_current  avg i(vpulse)  from=$&in_rise to=$&window_end > /dev/null
meas tran select_current avg i(vselect) from=$&in_rise to=$&window_end > /dev/null

let ck_delay_ps = (ck0_rise - in_rise) * 1e12
let error90 = ck90_rise - ck0_rise - 40p
let error180 = ck180_rise - ck0_rise - 80p
let error270 = ck270_rise - ck0_rise - 120p
let latest = max(max(max(0, error90), error180), error270)
let earliest = min(min(min(0, error90), error180), error270)
let ck_skew_ps = (latest - earliest) * 1e12
let ck_duty_pct = (ck0_fall - ck0_rise) / 160p * 100
let ck_edge_ps = (ck0_high - ck0_low) * 1e12
let pulse_width_ps = (p0_fall - p0_rise) * 1e12
let pulse_overlap_ps = (p0_fall - p1_rise) * 1e12
let pulse_cross_v = cross_level
let pulse_edge_ps = max(p0_high_rise - p0_low_rise, p0_low_fall - p0_high_fall) * 1e12
let pulse_delay_ps = (p0_rise - in_rise) * 1e12
let ckr_delay_s2_ps = (ckr_to2 - ckr_from2) * 1e12
let overlap16 = g16_0_fall - g16_1_rise
let overlap1 = g1_0_fall - g1_1_rise
let gate_overlap_ps = min(overlap16, overlap1) * 1e12
let gate_overlap_max_ps = max(overlap16, overlap1) * 1e12
let edge16 = max(g16_high_r - g16_low_r, g16_low_f - g16_high_f)
let edge1 = max(g1_high_r - g1_low_r, g1_low_f - g1_high_f)
let gate_edge_ps = max(edge16, edge1) * 1e12
let gate_delay_ps = (g16_0_rise - p0_rise) * 1e12
let cell_skew_ps = max(abs(g16_0_rise - g1_0_rise), abs(g16_0_fall - g1_0_fall)) * 1e12
let ckr_edge_ps = (ckr_high - ckr_low) * 1e12
let clock_buffer_mw = -clock_current * 2 * half * 1e3
let pulse_generator_mw = -pulse_current * 2 * half * 1e3
let phase_select_mw = -select_current * 2 * half * 1e3
echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "ck_duty_pct = $&ck_duty_pct"
echo "ck_edge_ps = $&ck_edge_ps"
echo "pulse_width_ps = $&pulse_width_ps"
echo "pulse_overlap_ps = $&pulse_overlap_ps"
echo "pulse_cross_v = $&pulse_cross_v"
echo "pulse_edge_ps = $&pulse_edge_ps"
echo "pulse_delay_ps = $&pulse_delay_ps"
echo "gate_overlap_ps = $&gate_overlap_ps"
echo "gate_overlap_max_ps = $&gate_overlap_max_ps"
echo "gate_edge_ps = $&gate_edge_ps"
echo "gate_delay_ps = $&gate_delay_ps"
echo "cell_skew_ps = $&cell_skew_ps"
echo "ckr_delay_s2_ps = $&ckr_delay_s2_ps"
echo "ckr_edge_ps = $&ckr_edge_ps"
echo "clock_buffer_mw = $&clock_buffer_mw"
echo "pulse_generator_mw = $&pulse_generator_mw"
echo "phase_select_mw = $&phase_select_mw"

* ------------------------------------------------------------------------------
* Phase select, s = 0, 1 and 3
* ------------------------------------------------------------------------------
alterparam s1_level = 0
reset
run
let half = v(vdd)[0] / 2
meas tran in_rise0     when v(cki_p)=$&half  rise=1 td=480p           > /dev/null
meas tran ckr_from0    when v(ck0)=$&half    rise=1 td=$&in_rise0     > /dev/null
meas tran ckr_to0      when v(ckr)=$&half    rise=1 td=$&ckr_from0    > /dev/null
let ckr_delay_s0_ps = (ckr_to0 - ckr_from0) * 1e12
echo "ckr_delay_s0_ps = $&ckr_delay_s0_ps"

alterparam s0_level = 1
reset
run
let half = v(vdd)[0] / 2
meas tran in_rise1     when v(cki_p)=$&half  rise=1 td=480p           > /dev/null
meas tran ckr_from1    when v(ck90)=$&half   rise=1 td=$&in_rise1     > /dev/null
meas tran ckr_to1      when v(ckr)=$&half    rise=1 td=$&ckr_from1    > /dev/null
let ckr_delay_s1_ps = (ckr_to1 - ckr_from1) * 1e12
echo "ckr_delay_s1_ps = $&ckr_delay_s1_ps"

alterparam s1_level = 1
reset
run
let half = v(vdd)[0] / 2
meas tran in_rise3     when v(cki_p)=$&half  rise=1 td=480p           > /dev/null
meas tran ckr_from3    when v(ck270)=$&half  rise=1 td=$&in_rise3     > /dev/null
meas tran ckr_to3      when v(ckr)=$&half    rise=1 td=$&ckr_from3    > /dev/null
let ckr_delay_s3_ps = (ckr_to3 - ckr_from3) * 1e12
echo "ckr_delay_s3_ps = $&ckr_delay_s3_ps"

.endc

.end
