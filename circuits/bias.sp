* ==============================================================================
* bias.sp  current-source gate bias from the reference current
* ==============================================================================

.subckt bias iref en vbn vdd vss

* enable inverter
Nenp   enb   en    vdd   vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nenn   enb   en    vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16   adej=2.9e-16   psej=1e-7   pdej=1e-7

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Nsw is the enable switch. Its drop puts the reference drain below vbn, near
* the cell current-source drain, so the 868:11-fin mirror gives 8.0 mA at the
* typical corner and stays within 4% from slow to fast. Twelve fins set that
* drop.
Nsw    iref  en    ref   vss  nmos_slvt l=20n nfin=12  asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Nref   ref   iref  vss   vss  nmos_slvt l=20n nfin=11  asej=3.19e-15  adej=3.19e-15  psej=1.1e-6 pdej=1.1e-6

* filter and decoupling
Rf     iref  vbn   {10k*rscale}
Cdec   vbn   vss   {1p*cscale}

* pull-downs while disabled, the reference current sunk ahead of the filter
Npdi   iref  enb   vss   vss  nmos_slvt l=20n nfin=8   asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npd    vbn   enb   vss   vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-7   pdej=4e-7

* wire loads
Cw_enb  enb  vss  {cwire*cscale}
Cw_ref  ref  vss  {cwire*cscale}
.ends bias
