orodac bias start-up
* ==============================================================================
* bias_start.sp  vbn and full-scale current settling from enable
* ==============================================================================

.param t_enable = 2n
.param t_stop   = 150n

* ------------------------------------------------------------------------------
* Supplies, reference current and enable
* ------------------------------------------------------------------------------
Vdd      supply    0         {vdd}
Vsense   0         vssdac    0
Iref     0         iref      100u
Riref    iref      0         {1meg*rscale}
Ven      en_src    0         PWL(0 0 {t_enable} 0 {t_enable + 20p} {vdd})
Ren      en_src    en        1k

* ------------------------------------------------------------------------------
* Code 31 held in quarter 0
* ------------------------------------------------------------------------------
Vhigh    high_src  0         {vdd}
Rhigh    high_src  high      1k
Vlow     low_src   0         0
Rlow     low_src   low       1k

* ------------------------------------------------------------------------------
* Transmitter, channel and far end
* ------------------------------------------------------------------------------
Xbias    iref en vbn supply 0 bias
X16      high low high low high low high low high low low low vbn dacp dacn supply vssdac cml_mux w=16
X8       high low high low high low high low high low low low vbn dacp dacn supply vssdac cml_mux w=8
X4       high low high low high low high low high low low low vbn dacp dacn supply vssdac cml_mux w=4
X2       high low high low high low high low high low low low vbn dacp dacn supply vssdac cml_mux w=2
X1       high low high low high low high low high low low low vbn dacp dacn supply vssdac cml_mux w=1
Xout     dacp dacn padp padn supply 0 output_stage

.include $ROOT/benches/channel.sp
Xch      padp padn farp farn channel
Vfar     vfar      0         {0.7 + 0}
Rfarp    vfar      farp      {50*rscale}
Rfarn    vfar      farn      {50*rscale}
Cfarp    farp      0         {150f*cscale}
Cfarn    farn      0         {150f*cscale}

* wire loads
Cw_en    en        0         {cwire*cscale}
Cw_iref  iref      0         {cwire*cscale}
Cw_vbn   vbn       0         {cwire*cscale}
Cw_high  high      0         {cwire*cscale}
Cw_low   low       0         {cwire*cscale}
Cw_dacp  dacp      0         {cwire*cscale}
Cw_dacn  dacn      0         {cwire*cscale}
Cw_padp  padp      0         {cwire*cscale}
Cw_padn  padn      0         {cwire*cscale}
Cw_farp  farp      0         {cwire*cscale}
Cw_farn  farn      0         {cwire*cscale}

.control
save v(vbn) v(en) i(vsense) v(dacn)
tran 10p 150n 0 20p

* ------------------------------------------------------------------------------
* Settling to 1%
* ------------------------------------------------------------------------------
* The last sample is taken as final, and the drift over the last 10 ns shows
* that it is. Times are counted from the enable edge.
let last          = length(v(vbn)) - 1
let vbn_final     = v(vbn)[$&last]
let current_final = i(vsense)[$&last]
let vbn_error     = abs(v(vbn) - vbn_final) / vbn_final
let current_error = abs(i(vsense) - current_final) / abs(current_final)
meas tran vbn_settle_s when vbn_error=0.01 cross=last
meas tran current_settle_s when current_error=0.01 cross=last
meas tran current_at_140n find i(vsense) at=140n
let drift_pct        = 100 * abs(current_at_140n - current_final) / abs(current_final)
let vbn_settle_ns    = 1e9 * (vbn_settle_s - 2e-9)
let settle_ns        = 1e9 * (max(vbn_settle_s, current_settle_s) - 2e-9)
let fullscale_ma     = 1000 * abs(current_final)
let load_cycles      = settle_ns / 0.64
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "bias_settle_ns = $&settle_ns"
echo "bias_settle_load_cycles = $&load_cycles"
echo "fullscale_ma = $&fullscale_ma"
echo "final_drift_pct = $&drift_pct"
echo "orodac_done"
quit
.endc
.end
