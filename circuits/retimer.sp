* ==============================================================================
* retimer.sp  two-rank TSPC retimer of one stream
* ==============================================================================

.subckt retimer d ckr ckk2 q qb r1 lat vdd vss params: w=1

* The data-pair gates (w x 12 fins) and 3 fF of wire load q and qb, so the
* buffers scale with w plus a fixed part for the wire. From weight 8 the last
* pull-down grows faster than the pull-up, because a conducting data-pair gate
* holds more charge on the falling edge.
.param nfirst = {ceil(w/4) + 1}
.param plast  = {ceil(3*w/4) + 4}
.param nlast  = {plast - 1 + floor(3*w/16)}

* Every TSPC flop inverts. q follows d two ranks later and qb is its
* complement.

* ------------------------------------------------------------------------------
* Rank 1 on ckr
* ------------------------------------------------------------------------------
* input stage, transparent while the clock is low
Nr1pd   r1a   d     vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ stacked pull-up
Nr1pc   r1x   ckr   r1a   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ stacked pull-up
Nr1nd   r1x   d     vss   vss  nmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ light input load

* precharged stage, evaluates while the clock is high
Nr1pp   r1y   ckr   vdd   vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ half a period to precharge
Nr1nx   r1y   r1x   r1b   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ fast, limits the output dip
Nr1nc   r1b   ckr   vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ fast, limits the output dip

* output stage
Nr1po   r1z   r1y   vdd   vdd  pmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07  $ rise matched to the fall
Nr1nk   r1z   ckr   r1c   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ weaker than the evaluation
Nr1no   r1c   r1y   vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ weaker than the evaluation

* static copy of rank 1
Nr1pi   r1    r1z   vdd   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ readback, latch and select
Nr1ni   r1    r1z   vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ readback, latch and select

* ------------------------------------------------------------------------------
* Latch, transparent while ckr is low
* ------------------------------------------------------------------------------
Nlap    lta   r1    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ ckr fall to rank 2 in 83 ps
Nlapc   ltu   ckr   lta   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ ckr fall to rank 2 in 83 ps
Nlan    ltu   r1    vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ ckr fall to rank 2 in 83 ps
Nlbp    ltb   ltu   vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ ckr fall to rank 2 in 83 ps
Nlbpc   rl    ckr   ltb   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ ckr fall to rank 2 in 83 ps
Nlbn    rl    ltu   vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ ckr fall to rank 2 in 83 ps

Nlip    rlz   rl    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ drives the complement select
Nlin    rlz   rl    vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ drives the complement select

* ------------------------------------------------------------------------------
* Path select
* ------------------------------------------------------------------------------
* Both rank-2 inputs come straight from a gate, so neither waits for an
* inverter on the lat = 0 path.
Nsip    latb  lat   vdd   vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ static
Nsin    latb  lat   vss   vss  nmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ static

* ma = not(r1 and not lat or rl and lat)
Napa    ma    r1    mah   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Napb    ma    latb  mah   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Napc    mah   rl    vdd   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Napd    mah   lat   vdd   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nana    ma    r1    mas   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nanb    mas   latb  vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nanc    ma    rl    mat   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nand    mat   lat   vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2

* mb = not(r1z and not lat or rlz and lat), the complement of ma
Nbpa    mb    r1z   mbh   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbpb    mb    latb  mbh   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbpc    mbh   rlz   vdd   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbpd    mbh   lat   vdd   vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbna    mb    r1z   mbs   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbnb    mbs   latb  vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbnc    mb    rlz   mbt   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2
Nbnd    mbt   lat   vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ lat = 0 arrival at rank 2

* ------------------------------------------------------------------------------
* Rank 2 on ckk2, true output
* ------------------------------------------------------------------------------
* input stage, transparent while the clock is low
Ntpd    ta    ma    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ stacked pull-up
Ntpc    tx    ckk2  ta    vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ stacked pull-up
Ntnd    tx    ma    vss   vss  nmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ light input load

* precharged stage, evaluates while the clock is high
Ntpp    ty    ckk2  vdd   vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ half a period to precharge
Ntnx    ty    tx    tb    vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ fast, limits the output dip
Ntnc    tb    ckk2  vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ fast, limits the output dip

* output stage
Ntpo    tz    ty    vdd   vdd  pmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07  $ rise matched to the fall
Ntnk    tz    ckk2  tc    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ weaker than the evaluation
Ntno    tc    ty    vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ weaker than the evaluation

* buffer to the data-pair gate
Ntp1    tq    tz    vdd   vdd  pmos_slvt l=20n nfin={nfirst} asej={nfirst*2.9e-16} adej={nfirst*2.9e-16} psej={nfirst*1e-7} pdej={nfirst*1e-7}  $ fan-out about 6
Ntn1    tq    tz    vss   vss  nmos_slvt l=20n nfin={nfirst} asej={nfirst*2.9e-16} adej={nfirst*2.9e-16} psej={nfirst*1e-7} pdej={nfirst*1e-7}  $ fan-out about 6
Ntp2    q     tq    vdd   vdd  pmos_slvt l=20n nfin={plast} asej={plast*2.9e-16} adej={plast*2.9e-16} psej={plast*1e-7} pdej={plast*1e-7}  $ w x 12 fins and 3 fF
Ntn2    q     tq    vss   vss  nmos_slvt l=20n nfin={nlast} asej={nlast*2.9e-16} adej={nlast*2.9e-16} psej={nlast*1e-7} pdej={nlast*1e-7}  $ w x 12 fins and 3 fF

* ------------------------------------------------------------------------------
* Rank 2 on ckk2, complement output
* ------------------------------------------------------------------------------
* input stage, transparent while the clock is low
Ncpd    ca    mb    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ stacked pull-up
Ncpc    cx    ckk2  ca    vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ stacked pull-up
Ncnd    cx    mb    vss   vss  nmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ light input load

* precharged stage, evaluates while the clock is high
Ncpp    cy    ckk2  vdd   vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16 adej=2.9e-16 psej=1e-07 pdej=1e-07    $ half a period to precharge
Ncnx    cy    cx    cb    vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ fast, limits the output dip
Ncnc    cb    ckk2  vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07    $ fast, limits the output dip

* output stage
Ncpo    cz    cy    vdd   vdd  pmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07  $ rise matched to the fall
Ncnk    cz    ckk2  cc    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ weaker than the evaluation
Ncno    cc    cy    vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07    $ weaker than the evaluation

* buffer to the data-pair gate
Ncp1    cq    cz    vdd   vdd  pmos_slvt l=20n nfin={nfirst} asej={nfirst*2.9e-16} adej={nfirst*2.9e-16} psej={nfirst*1e-7} pdej={nfirst*1e-7}  $ fan-out about 6
Ncn1    cq    cz    vss   vss  nmos_slvt l=20n nfin={nfirst} asej={nfirst*2.9e-16} adej={nfirst*2.9e-16} psej={nfirst*1e-7} pdej={nfirst*1e-7}  $ fan-out about 6
Ncp2    qb    cq    vdd   vdd  pmos_slvt l=20n nfin={plast} asej={plast*2.9e-16} adej={plast*2.9e-16} psej={plast*1e-7} pdej={plast*1e-7}  $ w x 12 fins and 3 fF
Ncn2    qb    cq    vss   vss  nmos_slvt l=20n nfin={nlast} asej={nlast*2.9e-16} adej={nlast*2.9e-16} psej={nlast*1e-7} pdej={nlast*1e-7}  $ w x 12 fins and 3 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_r1a    r1a    vss {cwire*cscale}
Cw_r1x    r1x    vss {cwire*cscale}
Cw_r1y    r1y    vss {cwire*cscale}
Cw_r1b    r1b    vss {cwire*cscale}
Cw_r1z    r1z    vss {cwire*cscale}
Cw_r1c    r1c    vss {cwire*cscale}
Cw_lta    lta    vss {cwire*cscale}
Cw_ltu    ltu    vss {cwire*cscale}
Cw_ltb    ltb    vss {cwire*cscale}
Cw_rl     rl     vss {cwire*cscale}
Cw_rlz    rlz    vss {cwire*cscale}
Cw_latb   latb   vss {cwire*cscale}
Cw_ma     ma     vss {cwire*cscale}
Cw_mah    mah    vss {cwire*cscale}
Cw_mas    mas    vss {cwire*cscale}
Cw_mat    mat    vss {cwire*cscale}
Cw_mb     mb     vss {cwire*cscale}
Cw_mbh    mbh    vss {cwire*cscale}
Cw_mbs    mbs    vss {cwire*cscale}
Cw_mbt    mbt    vss {cwire*cscale}
Cw_ta     ta     vss {cwire*cscale}
Cw_tx     tx     vss {cwire*cscale}
Cw_ty     ty     vss {cwire*cscale}
Cw_tb     tb     vss {cwire*cscale}
Cw_tz     tz     vss {cwire*cscale}
Cw_tc     tc     vss {cwire*cscale}
Cw_tq     tq     vss {cwire*cscale}
Cw_ca     ca     vss {cwire*cscale}
Cw_cx     cx     vss {cwire*cscale}
Cw_cy     cy     vss {cwire*cscale}
Cw_cb     cb     vss {cwire*cscale}
Cw_cz     cz     vss {cwire*cscale}
Cw_cc     cc     vss {cwire*cscale}
Cw_cq     cq     vss {cwire*cscale}
.ends retimer
