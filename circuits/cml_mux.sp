* ==============================================================================
* cml_mux.sp  tail-less 4:1 CML mux on the cell current source
* ==============================================================================

.subckt cml_mux d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 vbn outp outn vdd vss
+ params: w=1

* Fins per unit of weight. The switches hold the current-source drain at
* 0.20 V with the pad at 0.45 V at the slow corner. The source takes 27 fins,
* which with the 11-fin reference in bias gives 8.0 mA from 100 uA.
.param ndata   = {w*24}
.param npulse  = {w*40}
.param nsource = {w*27}

* ------------------------------------------------------------------------------
* Branches
* ------------------------------------------------------------------------------
* bit 1 on dk steers the branch current to outn

* branch 0
Nd0n   outn  d0    s0    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Nd0p   outp  d0b   s0    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Np0    s0    p0    tail  vss  nmos_slvt l=20n nfin={npulse}  asej={npulse*2.9e-16}  adej={npulse*2.9e-16}  psej={npulse*1e-7}  pdej={npulse*1e-7}

* branch 1
Nd1n   outn  d1    s1    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Nd1p   outp  d1b   s1    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Np1    s1    p1    tail  vss  nmos_slvt l=20n nfin={npulse}  asej={npulse*2.9e-16}  adej={npulse*2.9e-16}  psej={npulse*1e-7}  pdej={npulse*1e-7}

* branch 2
Nd2n   outn  d2    s2    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Nd2p   outp  d2b   s2    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Np2    s2    p2    tail  vss  nmos_slvt l=20n nfin={npulse}  asej={npulse*2.9e-16}  adej={npulse*2.9e-16}  psej={npulse*1e-7}  pdej={npulse*1e-7}

* branch 3
Nd3n   outn  d3    s3    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Nd3p   outp  d3b   s3    vss  nmos_slvt l=20n nfin={ndata}   asej={ndata*2.9e-16}   adej={ndata*2.9e-16}   psej={ndata*1e-7}   pdej={ndata*1e-7}
Np3    s3    p3    tail  vss  nmos_slvt l=20n nfin={npulse}  asej={npulse*2.9e-16}  adej={npulse*2.9e-16}  psej={npulse*1e-7}  pdej={npulse*1e-7}

* ------------------------------------------------------------------------------
* Current source
* ------------------------------------------------------------------------------
* threshold sigma 1.9 mV a unit
Ncs    tail  vbn   vss   vss  nmos_slvt l=20n nfin={nsource} asej={nsource*2.9e-16} adej={nsource*2.9e-16} psej={nsource*1e-7} pdej={nsource*1e-7}

* wire loads
Cw_s0    s0    vss  {cwire*cscale}
Cw_s1    s1    vss  {cwire*cscale}
Cw_s2    s2    vss  {cwire*cscale}
Cw_s3    s3    vss  {cwire*cscale}
Cw_tail  tail  vss  {cwire*cscale}
.ends cml_mux
