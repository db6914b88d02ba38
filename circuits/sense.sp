* ==============================================================================
* sense.sp  DAC node select switch for the comparator
* ==============================================================================

.subckt sense outp outn psel en sense vdd vss

* controls
Nenbp    enb      en       vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nenbn    enb      en       vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Npsbp    pselb    psel     vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Npsbn    pselb    psel     vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* pick_p = en and psel, pick_n = en and not psel
Npkpa    pk_mid   enb      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Npkpb    pick_p   pselb    pk_mid   vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Npkna    pick_p   enb      vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Npknb    pick_p   pselb    vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Npbp     pick_pb  pick_p   vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Npbn     pick_pb  pick_p   vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nnkpa    nk_mid   enb      vdd      vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nnkpb    pick_n   psel     nk_mid   vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nnkna    pick_n   enb      vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nnknb    pick_n   psel     vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nnbp     pick_nb  pick_n   vdd      vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nnbn     pick_nb  pick_n   vss      vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* One fin a side, because every fin on the DAC node costs return loss. The
* comparator input draws no DC current, so the switch adds no static error.
Nspn     sense    pick_p   outp     vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nspp     sense    pick_pb  outp     vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nsnn     sense    pick_n   outn     vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nsnp     sense    pick_nb  outn     vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* wire loads
Cw_enb      enb      vss  {cwire*cscale}
Cw_pselb    pselb    vss  {cwire*cscale}
Cw_pk_mid   pk_mid   vss  {cwire*cscale}
Cw_pick_p   pick_p   vss  {cwire*cscale}
Cw_pick_pb  pick_pb  vss  {cwire*cscale}
Cw_nk_mid   nk_mid   vss  {cwire*cscale}
Cw_pick_n   pick_n   vss  {cwire*cscale}
Cw_pick_nb  pick_nb  vss  {cwire*cscale}
.ends sense
