* ==============================================================================
* comparator.sp  StrongARM comparator with input swap
* ==============================================================================

.subckt comparator inp inn swap clk en outp outn vdd vss

* enable and swap controls
Nenbp    enb      en       vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nenbn    enb      en       vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nswbp    swapb    swap     vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nswbn    swapb    swap     vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* clock gated by en
Nckpa    ckb      clk      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nckpb    ckb      en       vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nckna    ckb      clk      ck_mid   vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Ncknb    ck_mid   en       vss      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nckip    ck       ckb      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nckin    ck       ckb      vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* The core clock follows four more inverters, so the input switches are open
* before the tail turns on.
Ncd1p    ckd_1    ck       vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncd1n    ckd_1    ck       vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncd2p    ckd_2    ckd_1    vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncd2n    ckd_2    ckd_1    vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncdbp    ckd_b    ckd_2    vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Ncdbn    ckd_b    ckd_2    vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncdp     ckd      ckd_b    vdd      vdd  pmos_slvt l=20n nfin=6   asej=1.74e-15 adej=1.74e-15 psej=6e-07   pdej=6e-07  $ drives the tail and four precharge gates
Ncdn     ckd      ckd_b    vss      vss  nmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07

* straight = en and not swap and not ck, crossed = en and swap and not ck
Nstpa    st_mid1  enb      vdd      vdd  pmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07
Nstpb    st_mid2  swap     st_mid1  vdd  pmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07
Nstpc    straight ck       st_mid2  vdd  pmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07
Nstna    straight enb      vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nstnb    straight swap     vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nstnc    straight ck       vss      vss  nmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07  $ opens the switches ahead of the delayed core clock
Nstbp    straightb straight vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nstbn    straightb straight vss      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Ncrpa    cr_mid1  enb      vdd      vdd  pmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07
Ncrpb    cr_mid2  swapb    cr_mid1  vdd  pmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07
Ncrpc    crossed  ck       cr_mid2  vdd  pmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07
Ncrna    crossed  enb      vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncrnb    crossed  swapb    vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Ncrnc    crossed  ck       vss      vss  nmos_slvt l=20n nfin=3   asej=8.7e-16  adej=8.7e-16  psej=3e-07   pdej=3e-07  $ opens the switches ahead of the delayed core clock
Ncrbp    crossedb crossed  vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Ncrbn    crossedb crossed  vss      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------
* Full transmission gates, because the inputs span 0.41 V to VDD. They track
* while the clock is low and open before the decision, so the kickback lands
* on both hold capacitors alike and never reaches the sources. With the
* switches closed, the 60 kohm ladder side recovered more slowly than the
* 25 ohm DAC node side, an offset of 2 to 6 mV that the swap can't cancel.
* The gates have no pull-down for the disabled state, because its leakage at
* 125 C read the tap 0.67 mV low through the ladder's source resistance.
Nsapn    gp       straight inp      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07  $ two fins keep the leakage onto the ladder low
Nsapp    gp       straightb inp      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nsann    gn       straight inn      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nsanp    gn       straightb inn      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nxapn    gp       crossed  inn      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nxapp    gp       crossedb inn      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nxann    gn       crossed  inp      vss  nmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nxanp    gn       crossedb inp      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* 50 fF holds the sampled kT/C noise to 0.47 mV rms differential at 125 C.
Chold_p  gp       vss      {50f*cscale}
Chold_n  gn       vss      {50f*cscale}
Ntail    tail     ckd      vss      vss  nmos_slvt l=20n nfin=8   asej=2.32e-15 adej=2.32e-15 psej=8e-07   pdej=8e-07
Nin1     xa       gp       tail     vss  nmos_slvt l=20n nfin=12  asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06  $ offset sigma 4 mV for the pair, cancelled by the swap
Nin2     xb       gn       tail     vss  nmos_slvt l=20n nfin=12  asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Nlan     oa       ob       xa       vss  nmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nlbn     ob       oa       xb       vss  nmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nlap     oa       ob       vdd      vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nlbp     ob       oa       vdd      vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nrao     oa       ckd      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nrbo     ob       ckd      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nrai     xa       ckd      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nrbi     xb       ckd      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* oa falls when gp is above gn. Each side drives one inverter, so both see
* the same load whatever the latch holds. NAND inputs straight on oa and ob
* loaded them by the latch state and gave a few millivolts of hysteresis.
Nsetpp   set_p    oa       vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nsetpn   set_p    oa       vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nsetnp   set_n    ob       vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nsetnn   set_n    ob       vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Noutnpa  outn_mid set_p    vdd      vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Noutnpb  outn     outp     outn_mid vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Noutnna  outn     set_p    vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Noutnnb  outn     outp     vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Noutppa  outp_mid set_n    vdd      vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Noutppb  outp     outn     outp_mid vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Noutpna  outp     set_n    vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Noutpnb  outp     outn     vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* wire loads
Cw_enb        enb        vss  {cwire*cscale}
Cw_swapb      swapb      vss  {cwire*cscale}
Cw_st_mid1    st_mid1    vss  {cwire*cscale}
Cw_st_mid2    st_mid2    vss  {cwire*cscale}
Cw_straight   straight   vss  {cwire*cscale}
Cw_straightb  straightb  vss  {cwire*cscale}
Cw_cr_mid1    cr_mid1    vss  {cwire*cscale}
Cw_cr_mid2    cr_mid2    vss  {cwire*cscale}
Cw_crossed    crossed    vss  {cwire*cscale}
Cw_crossedb   crossedb   vss  {cwire*cscale}
Cw_ckb        ckb        vss  {cwire*cscale}
Cw_ck_mid     ck_mid     vss  {cwire*cscale}
Cw_ck         ck         vss  {cwire*cscale}
Cw_ckd_1      ckd_1      vss  {cwire*cscale}
Cw_ckd_2      ckd_2      vss  {cwire*cscale}
Cw_ckd_b      ckd_b      vss  {cwire*cscale}
Cw_ckd        ckd        vss  {cwire*cscale}
Cw_gp         gp         vss  {cwire*cscale}
Cw_gn         gn         vss  {cwire*cscale}
Cw_tail       tail       vss  {cwire*cscale}
Cw_xa         xa         vss  {cwire*cscale}
Cw_xb         xb         vss  {cwire*cscale}
Cw_oa         oa         vss  {cwire*cscale}
Cw_ob         ob         vss  {cwire*cscale}
Cw_set_p      set_p      vss  {cwire*cscale}
Cw_set_n      set_n      vss  {cwire*cscale}
Cw_outp_mid   outp_mid   vss  {cwire*cscale}
Cw_outn_mid   outn_mid   vss  {cwire*cscale}
.ends comparator
