* ==============================================================================
* divider.sp  TSPC load-clock divider and select pulses
* ==============================================================================

.subckt divider ck0 rst_n ld0 ld90 ld180 ld270 sel0 sel1 sel2 sel3 word_clk lclk bank_ck0
+ bank_ck180 vdd vss

* ------------------------------------------------------------------------------
* Johnson counter on ck0
* ------------------------------------------------------------------------------
* Flops 180 and 270 close the Johnson loop and flops 0 and 90 follow it.
* Every phase and its complement leaves its own flop on the same ck0 edge.
* The flops are TSPC p-latch and n-latch pairs without precharge, because
* the precharged nine-transistor flop dips q by about 0.3 V on each edge
* that leaves it high. Reset is synchronous and needs ck0 running.

* next state, flop 180 set and flop 0 cleared in reset
Nxpa     next180  q270     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxpb     next180  rst_n    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxna     next180  q270     xm       vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nxnb     xm       rst_n    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nxip     next0    next180  vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nxin     next0    next180  vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* flop 0
* q stage sized for the ld buffer, two NOR inputs and a flop input
Nf0ma    f0a      next0    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0mb    f0x      ck0      f0a      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0mc    f0x      next0    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf0md    f0b      f0x      vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0me    f0y      ck0      f0b      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0mf    f0y      f0x      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf0sa    f0z      f0y      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf0sb    f0z      ck0      f0c      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0sc    f0c      f0y      vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf0sd    q0       f0z      vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf0se    q0       ck0      f0e      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf0sf    f0e      f0z      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* flop 90
Nf90ma   f90a     q0       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90mb   f90x     ck0      f90a     vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90mc   f90x     q0       vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf90md   f90b     f90x     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90me   f90y     ck0      f90b     vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90mf   f90y     f90x     vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf90sa   f90z     f90y     vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf90sb   f90z     ck0      f90c     vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90sc   f90c     f90y     vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf90sd   q90      f90z     vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf90se   q90      ck0      f90e     vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf90sf   f90e     f90z     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* flop 180
Nf180ma  f180a    next180  vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180mb  f180x    ck0      f180a    vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180mc  f180x    next180  vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf180md  f180b    f180x    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180me  f180y    ck0      f180b    vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180mf  f180y    f180x    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf180sa  f180z    f180y    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf180sb  f180z    ck0      f180c    vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180sc  f180c    f180y    vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf180sd  q180     f180z    vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf180se  q180     ck0      f180e    vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf180sf  f180e    f180z    vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* flop 270
Nf270ma  f270a    q180     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270mb  f270x    ck0      f270a    vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270mc  f270x    q180     vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf270md  f270b    f270x    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270me  f270y    ck0      f270b    vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270mf  f270y    f270x    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf270sa  f270z    f270y    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nf270sb  f270z    ck0      f270c    vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270sc  f270c    f270y    vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nf270sd  q270     f270z    vdd      vdd  pmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf270se  q270     ck0      f270e    vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nf270sf  f270e    f270z    vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* dummy input on q90, matching the flop input on each other q
Ndmp     vdd      q90      vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Ndmn     vss      q90      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* ------------------------------------------------------------------------------
* Load clock drivers
* ------------------------------------------------------------------------------
* Each ld is driven by three inverters from the opposite flop, so ld0
* comes from q180.

* ld0
* last stage sized for 40 flop clocks with room for their route, 12 ps
* 20-80% at slow
Nl0pa    la0      q180     vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nl0na    la0      q180     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl0pb    lb0      la0      vdd      vdd  pmos_slvt l=20n nfin=10 asej=2.9e-15 adej=2.9e-15 psej=1e-06 pdej=1e-06
Nl0nb    lb0      la0      vss      vss  nmos_slvt l=20n nfin=9  asej=2.61e-15 adej=2.61e-15 psej=9e-07 pdej=9e-07
Nl0pc    ld0      lb0      vdd      vdd  pmos_slvt l=20n nfin=36 asej=1.04e-14 adej=1.04e-14 psej=3.6e-06 pdej=3.6e-06
Nl0nc    ld0      lb0      vss      vss  nmos_slvt l=20n nfin=30 asej=8.7e-15 adej=8.7e-15 psej=3e-06 pdej=3e-06

* ld90
* two readback flops
Nl90pa   la90     q270     vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nl90na   la90     q270     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl90pb   lb90     la90     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nl90nb   lb90     la90     vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nl90pc   ld90     lb90     vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nl90nc   ld90     lb90     vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07

* ld180
Nl180pa  la180    q0       vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nl180na  la180    q0       vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl180pb  lb180    la180    vdd      vdd  pmos_slvt l=20n nfin=10 asej=2.9e-15 adej=2.9e-15 psej=1e-06 pdej=1e-06
Nl180nb  lb180    la180    vss      vss  nmos_slvt l=20n nfin=9  asej=2.61e-15 adej=2.61e-15 psej=9e-07 pdej=9e-07
Nl180pc  ld180    lb180    vdd      vdd  pmos_slvt l=20n nfin=36 asej=1.04e-14 adej=1.04e-14 psej=3.6e-06 pdej=3.6e-06
Nl180nc  ld180    lb180    vss      vss  nmos_slvt l=20n nfin=30 asej=8.7e-15 adej=8.7e-15 psej=3e-06 pdej=3e-06

* ld270
Nl270pa  la270    q90      vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nl270na  la270    q90      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nl270pb  lb270    la270    vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nl270nb  lb270    la270    vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nl270pc  ld270    lb270    vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nl270nc  ld270    lb270    vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07

* ------------------------------------------------------------------------------
* Select pulses
* ------------------------------------------------------------------------------
* selj = ld(90j) AND ld(90j-90) = NOR(q(90j+180), q(90j+90)), from the flop
* outputs so that the unequal ld loads add no skew. The input that opens
* the window is on the pmos next to the output.

* sel0
* NOR pull-down and the middle stage set the rise and fall delays, which
* keep adjacent selects overlapping by 4 to 7 ps. Last stage for 80 fins
* of mux gate and 15 fF of route.
Ns0pa    sn0      q180     sm0      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns0pb    sm0      q90      vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns0na    sn0      q180     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns0nb    sn0      q90      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns0pi    sb0      sn0      vdd      vdd  pmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns0ni    sb0      sn0      vss      vss  nmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns0po    sel0     sb0      vdd      vdd  pmos_slvt l=20n nfin=26 asej=7.54e-15 adej=7.54e-15 psej=2.6e-06 pdej=2.6e-06
Ns0no    sel0     sb0      vss      vss  nmos_slvt l=20n nfin=22 asej=6.38e-15 adej=6.38e-15 psej=2.2e-06 pdej=2.2e-06

* sel1
Ns1pa    sn1      q270     sm1      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns1pb    sm1      q180     vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns1na    sn1      q270     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns1nb    sn1      q180     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns1pi    sb1      sn1      vdd      vdd  pmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns1ni    sb1      sn1      vss      vss  nmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns1po    sel1     sb1      vdd      vdd  pmos_slvt l=20n nfin=26 asej=7.54e-15 adej=7.54e-15 psej=2.6e-06 pdej=2.6e-06
Ns1no    sel1     sb1      vss      vss  nmos_slvt l=20n nfin=22 asej=6.38e-15 adej=6.38e-15 psej=2.2e-06 pdej=2.2e-06

* sel2
Ns2pa    sn2      q0       sm2      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns2pb    sm2      q270     vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns2na    sn2      q0       vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns2nb    sn2      q270     vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns2pi    sb2      sn2      vdd      vdd  pmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns2ni    sb2      sn2      vss      vss  nmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns2po    sel2     sb2      vdd      vdd  pmos_slvt l=20n nfin=26 asej=7.54e-15 adej=7.54e-15 psej=2.6e-06 pdej=2.6e-06
Ns2no    sel2     sb2      vss      vss  nmos_slvt l=20n nfin=22 asej=6.38e-15 adej=6.38e-15 psej=2.2e-06 pdej=2.2e-06

* sel3
Ns3pa    sn3      q90      sm3      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns3pb    sm3      q0       vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ns3na    sn3      q90      vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns3nb    sn3      q0       vss      vss  nmos_slvt l=20n nfin=3  asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Ns3pi    sb3      sn3      vdd      vdd  pmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns3ni    sb3      sn3      vss      vss  nmos_slvt l=20n nfin=6  asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Ns3po    sel3     sb3      vdd      vdd  pmos_slvt l=20n nfin=26 asej=7.54e-15 adej=7.54e-15 psej=2.6e-06 pdej=2.6e-06
Ns3no    sel3     sb3      vss      vss  nmos_slvt l=20n nfin=22 asej=6.38e-15 adej=6.38e-15 psej=2.2e-06 pdej=2.2e-06

* ------------------------------------------------------------------------------
* Word clock, divide by two on ld0
* ------------------------------------------------------------------------------
* reset inverter
Nrip     rst      rst_n    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nrin     rst      rst_n    vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* toggle input, held low in reset
Nwpa     wd       rst      wh       vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nwpb     wh       wq       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nwna     wd       wq       vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwnb     wd       rst      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* flop on ld0
Nfwma    fwa      wd       vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwmb    fwx      ld0      fwa      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwmc    fwx      wd       vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwmd    fwb      fwx      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwme    fwy      ld0      fwb      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwmf    fwy      fwx      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwsa    fwz      fwy      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwsb    fwz      ld0      fwc      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwsc    fwc      fwy      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwsd    wq       fwz      vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwse    wq       ld0      fwe      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nfwsf    fwe      fwz      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* ld0 stays low in reset, so the slave is cleared directly.
Nwrp     fwz      rst_n    vdd      vdd  pmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07
Nwrn     wq       rst      vss      vss  nmos_slvt l=20n nfin=1  asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07

* output buffer for the 10 fF clock tree of the logic
Nwip     wqb      wq       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nwin     wqb      wq       vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nwop     word_clk wqb      vdd      vdd  pmos_slvt l=20n nfin=8  asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07
Nwon     word_clk wqb      vss      vss  nmos_slvt l=20n nfin=8  asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07

* ------------------------------------------------------------------------------
* Logic clocks
* ------------------------------------------------------------------------------
* lclk and bank_ck0 are copies of ld0 and bank_ck180 of ld180, each three
* inverters from the same flop output as its ld, so the logic's clock trees
* never load the launch-bank drivers. Every flop output takes one small
* inverter input or its dummy, so the selects keep their overlap.

* ld0 copies, first stage shared
Nc0pa    c0a      q180     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nc0na    c0a      q180     vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07

* lclk
* last stage for the root of the logic's main tree and 10 fF of route
Nclpb    clb      c0a      vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nclnb    clb      c0a      vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nclpc    lclk     clb      vdd      vdd  pmos_slvt l=20n nfin=10 asej=2.9e-15 adej=2.9e-15 psej=1e-06 pdej=1e-06
Nclnc    lclk     clb      vss      vss  nmos_slvt l=20n nfin=8  asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07

* bank_ck0
* same sizes as lclk, for the root of a 40-flop bank tree
Nb0pb    b0b      c0a      vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nb0nb    b0b      c0a      vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nb0pc    bank_ck0 b0b      vdd      vdd  pmos_slvt l=20n nfin=10 asej=2.9e-15 adej=2.9e-15 psej=1e-06 pdej=1e-06
Nb0nc    bank_ck0 b0b      vss      vss  nmos_slvt l=20n nfin=8  asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07

* ld180 copy
Nc180pa  c180a    q0       vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nc180na  c180a    q0       vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07

* bank_ck180
Nb180pb  b180b    c180a    vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nb180nb  b180b    c180a    vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nb180pc  bank_ck180 b180b  vdd      vdd  pmos_slvt l=20n nfin=10 asej=2.9e-15 adej=2.9e-15 psej=1e-06 pdej=1e-06
Nb180nc  bank_ck180 b180b  vss      vss  nmos_slvt l=20n nfin=8  asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07

* dummy inputs on q90 and q270, matching the copies' first stages
Nqdpa    vdd      q90      vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nqdna    vss      q90      vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nqdpb    vdd      q270     vdd      vdd  pmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nqdnb    vss      q270     vss      vss  nmos_slvt l=20n nfin=2  asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07

* dummy input on c180a, matching the lclk stage on c0a
Ncdp     vdd      c180a    vdd      vdd  pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Ncdn     vss      c180a    vss      vss  nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_next180 next180 vss {cwire*cscale}
Cw_xm      xm      vss {cwire*cscale}
Cw_next0   next0   vss {cwire*cscale}
Cw_f0a     f0a     vss {cwire*cscale}
Cw_f0x     f0x     vss {cwire*cscale}
Cw_f0b     f0b     vss {cwire*cscale}
Cw_f0y     f0y     vss {cwire*cscale}
Cw_f0z     f0z     vss {cwire*cscale}
Cw_f0c     f0c     vss {cwire*cscale}
Cw_f0e     f0e     vss {cwire*cscale}
Cw_q0      q0      vss {cwire*cscale}
Cw_f90a    f90a    vss {cwire*cscale}
Cw_f90x    f90x    vss {cwire*cscale}
Cw_f90b    f90b    vss {cwire*cscale}
Cw_f90y    f90y    vss {cwire*cscale}
Cw_f90z    f90z    vss {cwire*cscale}
Cw_f90c    f90c    vss {cwire*cscale}
Cw_f90e    f90e    vss {cwire*cscale}
Cw_q90     q90     vss {cwire*cscale}
Cw_f180a   f180a   vss {cwire*cscale}
Cw_f180x   f180x   vss {cwire*cscale}
Cw_f180b   f180b   vss {cwire*cscale}
Cw_f180y   f180y   vss {cwire*cscale}
Cw_f180z   f180z   vss {cwire*cscale}
Cw_f180c   f180c   vss {cwire*cscale}
Cw_f180e   f180e   vss {cwire*cscale}
Cw_q180    q180    vss {cwire*cscale}
Cw_f270a   f270a   vss {cwire*cscale}
Cw_f270x   f270x   vss {cwire*cscale}
Cw_f270b   f270b   vss {cwire*cscale}
Cw_f270y   f270y   vss {cwire*cscale}
Cw_f270z   f270z   vss {cwire*cscale}
Cw_f270c   f270c   vss {cwire*cscale}
Cw_f270e   f270e   vss {cwire*cscale}
Cw_q270    q270    vss {cwire*cscale}
Cw_la0     la0     vss {cwire*cscale}
Cw_lb0     lb0     vss {cwire*cscale}
Cw_la90    la90    vss {cwire*cscale}
Cw_lb90    lb90    vss {cwire*cscale}
Cw_la180   la180   vss {cwire*cscale}
Cw_lb180   lb180   vss {cwire*cscale}
Cw_la270   la270   vss {cwire*cscale}
Cw_lb270   lb270   vss {cwire*cscale}
Cw_sn0     sn0     vss {cwire*cscale}
Cw_sm0     sm0     vss {cwire*cscale}
Cw_sb0     sb0     vss {cwire*cscale}
Cw_sn1     sn1     vss {cwire*cscale}
Cw_sm1     sm1     vss {cwire*cscale}
Cw_sb1     sb1     vss {cwire*cscale}
Cw_sn2     sn2     vss {cwire*cscale}
Cw_sm2     sm2     vss {cwire*cscale}
Cw_sb2     sb2     vss {cwire*cscale}
Cw_sn3     sn3     vss {cwire*cscale}
Cw_sm3     sm3     vss {cwire*cscale}
Cw_sb3     sb3     vss {cwire*cscale}
Cw_rst     rst     vss {cwire*cscale}
Cw_wd      wd      vss {cwire*cscale}
Cw_wh      wh      vss {cwire*cscale}
Cw_fwa     fwa     vss {cwire*cscale}
Cw_fwx     fwx     vss {cwire*cscale}
Cw_fwb     fwb     vss {cwire*cscale}
Cw_fwy     fwy     vss {cwire*cscale}
Cw_fwz     fwz     vss {cwire*cscale}
Cw_fwc     fwc     vss {cwire*cscale}
Cw_fwe     fwe     vss {cwire*cscale}
Cw_wq      wq      vss {cwire*cscale}
Cw_wqb     wqb     vss {cwire*cscale}
Cw_c0a     c0a     vss {cwire*cscale}
Cw_clb     clb     vss {cwire*cscale}
Cw_b0b     b0b     vss {cwire*cscale}
Cw_c180a   c180a   vss {cwire*cscale}
Cw_b180b   b180b   vss {cwire*cscale}
.ends divider
