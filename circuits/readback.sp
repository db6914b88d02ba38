* ==============================================================================
* readback.sp  rank-1 capture on ckb for the readback flops
* ==============================================================================

.subckt readback r0 r1 r2 r3 ckb ck180 ck270 ld0 s0 s1 h0 h1 h2 h3 vdd vss

* ------------------------------------------------------------------------------
* Load-rate enable
* ------------------------------------------------------------------------------
* ld0 serves s = 1. The ckb edges of s = 2 and 3 fall near ld0's own edges,
* so for them ld0 is retimed on ck180, half a clock period later. The capture
* needs en to rise about 59 ps and fall about 45 ps before a ckb edge at slow,
* and lets it change up to about 20 ps before the edge before, so the retimed
* enable goes to the select without a delay stage and the select is sized
* for speed: at s = 2 it came 4.7 ps short at slow with a 10 ps delay stage
* and the smaller select. At s = 0 ld0 itself falls
* only about 38 ps before a ckb edge at slow, short of the 45 ps that the
* capture needs, so there ld0 is retimed on ck270. Its quarter-period offset from
* ckb does not scale with the corner, and it puts the enable's edges near
* the middle between two ckb edges. s0 and s1 select.

* retime on ck180
Nema    ea      ld0     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ stacked pull-up
Nemb    ex      ck180   ea      vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ stacked pull-up
Nemc    ex      ld0     vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ light input load
Nemd    eb      ex      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Neme    ey      ck180   eb      vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nemf    ey      ex      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nesa    ez      ey      vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nesb    ez      ck180   ec      vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nesc    ec      ey      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nesd    late    ez      vdd     vdd  pmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07  $ drives the AOI's late inputs, 14 fins
Nese    late    ck180   ee      vss  nmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07
Nesf    ee      ez      vss     vss  nmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07


* retime on ck270
Nfma    fa      ld0     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ as the ck180 stage
Nfmb    fx      ck270   fa      vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nfmc    fx      ld0     vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ light input load
Nfmd    fb      fx      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nfme    fy      ck270   fb      vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nfmf    fy      fx      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nfsa    fz      fy      vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nfsb    fz      ck270   fc      vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nfsc    fc      fy      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nfsd    early   fz      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ one AOI input
Nfse    early   ck270   fe      vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nfsf    fe      fz      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* select of s = 0, direct = s0 or s1 ? ld0 : early
* At s = 2 the enable's AOI has its pull-up through late and the direct
* input in parallel with s1b, so direct is held on ld0, which falls before
* late, to keep that pull-up as strong as before the ck270 path was added.
Nsoa    sh      s0      vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nsob    selb    s1      sh      vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nsoc    selb    s0      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nsod    selb    s1      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nsop    sel     selb    vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nson    sel     selb    vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nqpa    qb      ld0     qh      vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ drives one inverter
Nqpb    qb      sel     qh      vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqpc    qh      early   vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqpd    qh      selb    vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqna    qb      ld0     qs      vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqnb    qs      sel     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqnc    qb      early   qt      vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqnd    qt      selb    vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nqip    direct  qb      vdd     vdd  pmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07 pdej=4e-07  $ drives the AOI's direct inputs, 14 fins
Nqin    direct  qb      vss     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* select of the enable, en = s1 ? late : direct
Nsip    s1b     s1      vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nsin    s1b     s1      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ static
Nupa    enb     direct  enh     vdd  pmos_slvt l=20n nfin=8 asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07  $ a stack of two pulls enb up within the rise of the other path
Nupb    enb     s1b     enh     vdd  pmos_slvt l=20n nfin=8 asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07
Nupc    enh     late    vdd     vdd  pmos_slvt l=20n nfin=8 asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07
Nupd    enh     s1      vdd     vdd  pmos_slvt l=20n nfin=8 asej=2.32e-15 adej=2.32e-15 psej=8e-07 pdej=8e-07
Nuna    enb     direct  ens     vss  nmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07  $ a stack of two pulls enb down through the en inverter and four muxes' enb gates, 23 fins
Nunb    ens     s1b     vss     vss  nmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Nunc    enb     late    ent     vss  nmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Nund    ent     s1      vss     vss  nmos_slvt l=20n nfin=6 asej=1.74e-15 adej=1.74e-15 psej=6e-07 pdej=6e-07
Neip    en      enb     vdd     vdd  pmos_slvt l=20n nfin=4 asej=1.16e-15 adej=1.16e-15 psej=4e-07  pdej=4e-07  $ drives four capture muxes
Nein    en      enb     vss     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07

* ------------------------------------------------------------------------------
* Stage 0
* ------------------------------------------------------------------------------
* m0 = not(en and r0 or not en and h0)
Nm0pa   m0      r0      m0h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ stacked pull-up
Nm0pb   m0      en      m0h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm0pc   m0h     h0      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm0pd   m0h     enb     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm0na   m0      r0      m0s     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ light load on rank 1
Nm0nb   m0s     en      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm0nc   m0      h0      m0t     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm0nd   m0t     enb     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* capture flop on ckb
Nc0ma   c0a     m0      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ stacked pull-up
Nc0mb   c0x     ckb     c0a     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ stacked pull-up
Nc0mc   c0x     m0      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07  $ light input load
Nc0md   c0b     c0x     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc0me   c0y     ckb     c0b     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc0mf   c0y     c0x     vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc0sa   c0z     c0y     vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc0sb   c0z     ckb     c0c     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc0sc   c0c     c0y     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc0sd   g0      c0z     vdd     vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc0se   g0      ckb     c0e     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc0sf   c0e     c0z     vss     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07

* held value
Nh0p    h0      g0      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07  $ feedback and kit flop input
Nh0n    h0      g0      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* m1 = not(en and r1 or not en and h1)
Nm1pa   m1      r1      m1h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1pb   m1      en      m1h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1pc   m1h     h1      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1pd   m1h     enb     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1na   m1      r1      m1s     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1nb   m1s     en      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1nc   m1      h1      m1t     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm1nd   m1t     enb     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* capture flop on ckb
Nc1ma   c1a     m1      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc1mb   c1x     ckb     c1a     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc1mc   c1x     m1      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc1md   c1b     c1x     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc1me   c1y     ckb     c1b     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc1mf   c1y     c1x     vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc1sa   c1z     c1y     vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc1sb   c1z     ckb     c1c     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc1sc   c1c     c1y     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc1sd   g1      c1z     vdd     vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc1se   g1      ckb     c1e     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc1sf   c1e     c1z     vss     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07

* held value
Nh1p    h1      g1      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nh1n    h1      g1      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* m2 = not(en and r2 or not en and h2)
Nm2pa   m2      r2      m2h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2pb   m2      en      m2h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2pc   m2h     h2      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2pd   m2h     enb     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2na   m2      r2      m2s     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2nb   m2s     en      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2nc   m2      h2      m2t     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm2nd   m2t     enb     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* capture flop on ckb
Nc2ma   c2a     m2      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc2mb   c2x     ckb     c2a     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc2mc   c2x     m2      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc2md   c2b     c2x     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc2me   c2y     ckb     c2b     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc2mf   c2y     c2x     vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc2sa   c2z     c2y     vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc2sb   c2z     ckb     c2c     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc2sc   c2c     c2y     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc2sd   g2      c2z     vdd     vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc2se   g2      ckb     c2e     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc2sf   c2e     c2z     vss     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07

* held value
Nh2p    h2      g2      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nh2n    h2      g2      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
* m3 = not(en and r3 or not en and h3)
Nm3pa   m3      r3      m3h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3pb   m3      en      m3h     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3pc   m3h     h3      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3pd   m3h     enb     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3na   m3      r3      m3s     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3nb   m3s     en      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3nc   m3      h3      m3t     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nm3nd   m3t     enb     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* capture flop on ckb
Nc3ma   c3a     m3      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc3mb   c3x     ckb     c3a     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc3mc   c3x     m3      vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc3md   c3b     c3x     vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc3me   c3y     ckb     c3b     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc3mf   c3y     c3x     vss     vss  nmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc3sa   c3z     c3y     vdd     vdd  pmos_slvt l=20n nfin=1 asej=2.9e-16  adej=2.9e-16  psej=1e-07  pdej=1e-07
Nc3sb   c3z     ckb     c3c     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc3sc   c3c     c3y     vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nc3sd   g3      c3z     vdd     vdd  pmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc3se   g3      ckb     c3e     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07
Nc3sf   c3e     c3z     vss     vss  nmos_slvt l=20n nfin=3 asej=8.7e-16  adej=8.7e-16  psej=3e-07  pdej=3e-07

* held value
Nh3p    h3      g3      vdd     vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07
Nh3n    h3      g3      vss     vss  nmos_slvt l=20n nfin=2 asej=5.8e-16  adej=5.8e-16  psej=2e-07  pdej=2e-07

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_ea     ea     vss {cwire*cscale}
Cw_ex     ex     vss {cwire*cscale}
Cw_eb     eb     vss {cwire*cscale}
Cw_ey     ey     vss {cwire*cscale}
Cw_ez     ez     vss {cwire*cscale}
Cw_ec     ec     vss {cwire*cscale}
Cw_ee     ee     vss {cwire*cscale}
Cw_late   late   vss {cwire*cscale}
Cw_fa     fa     vss {cwire*cscale}
Cw_fx     fx     vss {cwire*cscale}
Cw_fb     fb     vss {cwire*cscale}
Cw_fy     fy     vss {cwire*cscale}
Cw_fz     fz     vss {cwire*cscale}
Cw_fc     fc     vss {cwire*cscale}
Cw_fe     fe     vss {cwire*cscale}
Cw_early  early  vss {cwire*cscale}
Cw_sh     sh     vss {cwire*cscale}
Cw_selb   selb   vss {cwire*cscale}
Cw_sel    sel    vss {cwire*cscale}
Cw_qb     qb     vss {cwire*cscale}
Cw_qh     qh     vss {cwire*cscale}
Cw_qs     qs     vss {cwire*cscale}
Cw_qt     qt     vss {cwire*cscale}
Cw_direct direct vss {cwire*cscale}
Cw_s1b    s1b    vss {cwire*cscale}
Cw_enb    enb    vss {cwire*cscale}
Cw_enh    enh    vss {cwire*cscale}
Cw_ens    ens    vss {cwire*cscale}
Cw_ent    ent    vss {cwire*cscale}
Cw_en     en     vss {cwire*cscale}
Cw_m0     m0     vss {cwire*cscale}
Cw_m0h    m0h    vss {cwire*cscale}
Cw_m0s    m0s    vss {cwire*cscale}
Cw_m0t    m0t    vss {cwire*cscale}
Cw_c0a    c0a    vss {cwire*cscale}
Cw_c0x    c0x    vss {cwire*cscale}
Cw_c0b    c0b    vss {cwire*cscale}
Cw_c0y    c0y    vss {cwire*cscale}
Cw_c0z    c0z    vss {cwire*cscale}
Cw_c0c    c0c    vss {cwire*cscale}
Cw_c0e    c0e    vss {cwire*cscale}
Cw_g0     g0     vss {cwire*cscale}
Cw_m1     m1     vss {cwire*cscale}
Cw_m1h    m1h    vss {cwire*cscale}
Cw_m1s    m1s    vss {cwire*cscale}
Cw_m1t    m1t    vss {cwire*cscale}
Cw_c1a    c1a    vss {cwire*cscale}
Cw_c1x    c1x    vss {cwire*cscale}
Cw_c1b    c1b    vss {cwire*cscale}
Cw_c1y    c1y    vss {cwire*cscale}
Cw_c1z    c1z    vss {cwire*cscale}
Cw_c1c    c1c    vss {cwire*cscale}
Cw_c1e    c1e    vss {cwire*cscale}
Cw_g1     g1     vss {cwire*cscale}
Cw_m2     m2     vss {cwire*cscale}
Cw_m2h    m2h    vss {cwire*cscale}
Cw_m2s    m2s    vss {cwire*cscale}
Cw_m2t    m2t    vss {cwire*cscale}
Cw_c2a    c2a    vss {cwire*cscale}
Cw_c2x    c2x    vss {cwire*cscale}
Cw_c2b    c2b    vss {cwire*cscale}
Cw_c2y    c2y    vss {cwire*cscale}
Cw_c2z    c2z    vss {cwire*cscale}
Cw_c2c    c2c    vss {cwire*cscale}
Cw_c2e    c2e    vss {cwire*cscale}
Cw_g2     g2     vss {cwire*cscale}
Cw_m3     m3     vss {cwire*cscale}
Cw_m3h    m3h    vss {cwire*cscale}
Cw_m3s    m3s    vss {cwire*cscale}
Cw_m3t    m3t    vss {cwire*cscale}
Cw_c3a    c3a    vss {cwire*cscale}
Cw_c3x    c3x    vss {cwire*cscale}
Cw_c3b    c3b    vss {cwire*cscale}
Cw_c3y    c3y    vss {cwire*cscale}
Cw_c3z    c3z    vss {cwire*cscale}
Cw_c3c    c3c    vss {cwire*cscale}
Cw_c3e    c3e    vss {cwire*cscale}
Cw_g3     g3     vss {cwire*cscale}

.ends readback
