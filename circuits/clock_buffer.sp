* ==============================================================================
* clock_buffer.sp  quadrature clock buffer of the slice
* ==============================================================================

.subckt clock_buffer cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 vdd vss

* ------------------------------------------------------------------------------
* ck0 chain
* ------------------------------------------------------------------------------
Npck0_1        ck0_1    cki_p    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7  $ 16 fins load the 100 ohm source by 0.1 ps
Nnck0_1        ck0_1    cki_p    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck0_2        ck0_2    ck0_1    vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnck0_2        ck0_2    ck0_1    vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npck0_3        ck0_3    ck0_2    vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnck0_3        ck0_3    ck0_2    vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npck0          ck0      ck0_3    vdd      vdd  pmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6  $ about 25 fF of flop clocks, gates and route
Nnck0          ck0      ck0_3    vss      vss  nmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6

* ------------------------------------------------------------------------------
* ck180 chain
* ------------------------------------------------------------------------------
Npck180_1      ck180_1  cki_n    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck180_1      ck180_1  cki_n    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck180_2      ck180_2  ck180_1  vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnck180_2      ck180_2  ck180_1  vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npck180_3      ck180_3  ck180_2  vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnck180_3      ck180_3  ck180_2  vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npck180        ck180    ck180_3  vdd      vdd  pmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6
Nnck180        ck180    ck180_3  vss      vss  nmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6

* ------------------------------------------------------------------------------
* ck90 chain
* ------------------------------------------------------------------------------
Npck90_1       ck90_1   ckq_p    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck90_1       ck90_1   ckq_p    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck90_2       ck90_2   ck90_1   vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnck90_2       ck90_2   ck90_1   vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npck90_3       ck90_3   ck90_2   vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnck90_3       ck90_3   ck90_2   vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npck90         ck90     ck90_3   vdd      vdd  pmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6
Nnck90         ck90     ck90_3   vss      vss  nmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6

* ------------------------------------------------------------------------------
* ck270 chain
* ------------------------------------------------------------------------------
Npck270_1      ck270_1  ckq_n    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck270_1      ck270_1  ckq_n    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck270_2      ck270_2  ck270_1  vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnck270_2      ck270_2  ck270_1  vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npck270_3      ck270_3  ck270_2  vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnck270_3      ck270_3  ck270_2  vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npck270        ck270    ck270_3  vdd      vdd  pmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6
Nnck270        ck270    ck270_3  vss      vss  nmos_slvt l=20n nfin=64   asej=1.856e-14 adej=1.856e-14 psej=6.4e-6 pdej=6.4e-6

* ------------------------------------------------------------------------------
* True and complement locks
* ------------------------------------------------------------------------------
* Cross-coupled pairs pull ck0/ck180 and ck90/ck270 toward 180 degrees when the inputs
* are skewed. Each is half the stage that drives its node.
Npck0_1_lock   ck180_1  ck0_1    vdd      vdd  pmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Nnck0_1_lock   ck180_1  ck0_1    vss      vss  nmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Npck180_1_lock ck0_1    ck180_1  vdd      vdd  pmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Nnck180_1_lock ck0_1    ck180_1  vss      vss  nmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Npck0_2_lock   ck180_2  ck0_2    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck0_2_lock   ck180_2  ck0_2    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck180_2_lock ck0_2    ck180_2  vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck180_2_lock ck0_2    ck180_2  vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck90_1_lock  ck270_1  ck90_1   vdd      vdd  pmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Nnck90_1_lock  ck270_1  ck90_1   vss      vss  nmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Npck270_1_lock ck90_1   ck270_1  vdd      vdd  pmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Nnck270_1_lock ck90_1   ck270_1  vss      vss  nmos_slvt l=20n nfin=4    asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7
Npck90_2_lock  ck270_2  ck90_2   vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck90_2_lock  ck270_2  ck90_2   vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npck270_2_lock ck90_2   ck270_2  vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnck270_2_lock ck90_2   ck270_2  vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cck0_1         ck0_1    vss      {cwire*cscale}
Cck0_2         ck0_2    vss      {cwire*cscale}
Cck0_3         ck0_3    vss      {cwire*cscale}
Cck180_1       ck180_1  vss      {cwire*cscale}
Cck180_2       ck180_2  vss      {cwire*cscale}
Cck180_3       ck180_3  vss      {cwire*cscale}
Cck90_1        ck90_1   vss      {cwire*cscale}
Cck90_2        ck90_2   vss      {cwire*cscale}
Cck90_3        ck90_3   vss      {cwire*cscale}
Cck270_1       ck270_1  vss      {cwire*cscale}
Cck270_2       ck270_2  vss      {cwire*cscale}
Cck270_3       ck270_3  vss      {cwire*cscale}

.ends clock_buffer
