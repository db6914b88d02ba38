* ==============================================================================
* divider.sp  TSPC load-clock divider and select pulses
* ==============================================================================

.subckt divider ck0 rst_n ld0 ld90 ld180 ld270 sel0 sel1 sel2 sel3 word_clk vdd vss

* ------------------------------------------------------------------------------
* Johnson counter on ck0
* ------------------------------------------------------------------------------
* Each flop is an inverting TSPC stage. Flops 0 and 270 close the Johnson
* loop and flops 90 and 180 follow it, so all four phases leave a flop on
* the same ck0 edge with the same clock-to-Q. Reset is synchronous and
* needs ck0 running.

* next state, held at 1 in reset
Nxpa      next0    q270     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxpb      next0    rst_n    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxna      next0    q270     xm       vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxnb      xm       rst_n    vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxip      next180  next0    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nxin      next180  next0    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* flop 0
Nf0pd     f0a      next0    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0pc     f0x      ck0      f0a      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0nd     f0x      next0    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf0pp     f0y      ck0      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf0nx     f0y      f0x      f0b      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0nc     f0b      ck0      vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0po     q0       f0y      vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf0nk     q0       ck0      f0c      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf0no     f0c      f0y      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* flop 90
Nf90pd    f90a     q180     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90pc    f90x     ck0      f90a     vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90nd    f90x     q180     vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf90pp    f90y     ck0      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf90nx    f90y     f90x     f90b     vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90nc    f90b     ck0      vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90po    q90      f90y     vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf90nk    q90      ck0      f90c     vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf90no    f90c     f90y     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* flop 180
Nf180pd   f180a    next180  vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180pc   f180x    ck0      f180a    vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180nd   f180x    next180  vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf180pp   f180y    ck0      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf180nx   f180y    f180x    f180b    vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180nc   f180b    ck0      vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180po   q180     f180y    vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf180nk   q180     ck0      f180c    vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf180no   f180c    f180y    vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* flop 270
Nf270pd   f270a    q0       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270pc   f270x    ck0      f270a    vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270nd   f270x    q0       vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf270pp   f270y    ck0      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf270nx   f270y    f270x    f270b    vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270nc   f270b    ck0      vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270po   q270     f270y    vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf270nk   q270     ck0      f270c    vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf270no   f270c    f270y    vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* dummy gate on q90 to match the other flop outputs
Ndmp      vdd      q90      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Ndmn      vss      q90      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* ------------------------------------------------------------------------------
* Load clock drivers
* ------------------------------------------------------------------------------

* ld0
Nl0pa     lb0      q0       vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl0na     lb0      q0       vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl0pb     ld0      lb0      vdd      vdd  pmos_slvt l=20n nfin=16 asej=4.64e-15 adej=4.64e-15 psej=1.6e-06 pdej=1.6e-06
Nl0nb     ld0      lb0      vss      vss  nmos_slvt l=20n nfin=14 asej=4.06e-15 adej=4.06e-15 psej=1.4e-06 pdej=1.4e-06

* ld90
Nl90pa    lb90     q90      vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl90na    lb90     q90      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl90pb    ld90     lb90     vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl90nb    ld90     lb90     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* ld180
Nl180pa   lb180    q180     vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl180na   lb180    q180     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl180pb   ld180    lb180    vdd      vdd  pmos_slvt l=20n nfin=16 asej=4.64e-15 adej=4.64e-15 psej=1.6e-06 pdej=1.6e-06
Nl180nb   ld180    lb180    vss      vss  nmos_slvt l=20n nfin=14 asej=4.06e-15 adej=4.06e-15 psej=1.4e-06 pdej=1.4e-06

* ld270
Nl270pa   lb270    q270     vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl270na   lb270    q270     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl270pb   ld270    lb270    vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl270nb   ld270    lb270    vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* ------------------------------------------------------------------------------
* Select pulses
* ------------------------------------------------------------------------------
* selj = ld(90j) AND ld(90j-90), taken from the flop outputs so that the
* unequal ld loads add no skew. The rising phase is on the top nmos.

* sel0
Ns0pa     sn0      q0       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns0pb     sn0      q270     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns0na     sn0      q0       sm0      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns0nb     sm0      q270     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns0pi     sel0     sn0      vdd      vdd  pmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Ns0ni     sel0     sn0      vss      vss  nmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06

* sel1
Ns1pa     sn1      q90      vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns1pb     sn1      q0       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns1na     sn1      q90      sm1      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns1nb     sm1      q0       vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns1pi     sel1     sn1      vdd      vdd  pmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Ns1ni     sel1     sn1      vss      vss  nmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06

* sel2
Ns2pa     sn2      q180     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns2pb     sn2      q90      vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns2na     sn2      q180     sm2      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns2nb     sm2      q90      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns2pi     sel2     sn2      vdd      vdd  pmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Ns2ni     sel2     sn2      vss      vss  nmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06

* sel3
Ns3pa     sn3      q270     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns3pb     sn3      q180     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ns3na     sn3      q270     sm3      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns3nb     sm3      q180     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns3pi     sel3     sn3      vdd      vdd  pmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Ns3ni     sel3     sn3      vss      vss  nmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06

* ------------------------------------------------------------------------------
* Word clock, divide by two on ld0
* ------------------------------------------------------------------------------
* reset inverter
Nrip      rst      rst_n    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nrin      rst      rst_n    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* toggle input, held at 1 in reset
Nwxpa     wd       wqb      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwxpb     wd       rst_n    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwxna     wd       wqb      wm       vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwxnb     wm       rst_n    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* flop on ld0
Nfwpd     fwa      wd       vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwpc     fwx      ld0      fwa      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwnd     fwx      wd       vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwpp     fwy      ld0      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwnx     fwy      fwx      fwb      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwnc     fwb      ld0      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwpo     wq       fwy      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwnk     wq       ld0      fwc      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwno     fwc      fwy      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* ld0 is held low in reset, so wq is cleared directly.
Nwrn      wq       rst      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* output buffer
Nwip      wqb      wq       vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwin      wqb      wq       vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwop      word_clk wqb      vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nwon      word_clk wqb      vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_next0   next0   vss {cwire*cscale}
Cw_xm      xm      vss {cwire*cscale}
Cw_next180 next180 vss {cwire*cscale}
Cw_f0a     f0a     vss {cwire*cscale}
Cw_f0x     f0x     vss {cwire*cscale}
Cw_f0b     f0b     vss {cwire*cscale}
Cw_f0y     f0y     vss {cwire*cscale}
Cw_f0c     f0c     vss {cwire*cscale}
Cw_q0      q0      vss {cwire*cscale}
Cw_f90a    f90a    vss {cwire*cscale}
Cw_f90x    f90x    vss {cwire*cscale}
Cw_f90b    f90b    vss {cwire*cscale}
Cw_f90y    f90y    vss {cwire*cscale}
Cw_f90c    f90c    vss {cwire*cscale}
Cw_q90     q90     vss {cwire*cscale}
Cw_f180a   f180a   vss {cwire*cscale}
Cw_f180x   f180x   vss {cwire*cscale}
Cw_f180b   f180b   vss {cwire*cscale}
Cw_f180y   f180y   vss {cwire*cscale}
Cw_f180c   f180c   vss {cwire*cscale}
Cw_q180    q180    vss {cwire*cscale}
Cw_f270a   f270a   vss {cwire*cscale}
Cw_f270x   f270x   vss {cwire*cscale}
Cw_f270b   f270b   vss {cwire*cscale}
Cw_f270y   f270y   vss {cwire*cscale}
Cw_f270c   f270c   vss {cwire*cscale}
Cw_q270    q270    vss {cwire*cscale}
Cw_lb0     lb0     vss {cwire*cscale}
Cw_lb90    lb90    vss {cwire*cscale}
Cw_lb180   lb180   vss {cwire*cscale}
Cw_lb270   lb270   vss {cwire*cscale}
Cw_sn0     sn0     vss {cwire*cscale}
Cw_sm0     sm0     vss {cwire*cscale}
Cw_sn1     sn1     vss {cwire*cscale}
Cw_sm1     sm1     vss {cwire*cscale}
Cw_sn2     sn2     vss {cwire*cscale}
Cw_sm2     sm2     vss {cwire*cscale}
Cw_sn3     sn3     vss {cwire*cscale}
Cw_sm3     sm3     vss {cwire*cscale}
Cw_rst     rst     vss {cwire*cscale}
Cw_wd      wd      vss {cwire*cscale}
Cw_wm      wm      vss {cwire*cscale}
Cw_fwa     fwa     vss {cwire*cscale}
Cw_fwx     fwx     vss {cwire*cscale}
Cw_fwb     fwb     vss {cwire*cscale}
Cw_fwy     fwy     vss {cwire*cscale}
Cw_fwc     fwc     vss {cwire*cscale}
Cw_wq      wq      vss {cwire*cscale}
Cw_wqb     wqb     vss {cwire*cscale}
.ends divider
