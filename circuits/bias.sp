* ==============================================================================
* bias.sp  current-source gate bias with full-scale trim
* ==============================================================================

.subckt bias iref en fs0 fs1 fs2 fs3 fs4 vbn vdd vss

* enable and code inverters
Nenp   enb   en    vdd   vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nenn   enb   en    vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf0p   fsb0  fs0   vdd   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf0n   fsb0  fs0   vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf1p   fsb1  fs1   vdd   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf1n   fsb1  fs1   vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf2p   fsb2  fs2   vdd   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf2n   fsb2  fs2   vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf3p   fsb3  fs3   vdd   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf3n   fsb3  fs3   vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf4p   fsb4  fs4   vdd   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nf4n   fsb4  fs4   vss   vss  nmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07

* ------------------------------------------------------------------------------
* Full-scale trim
* ------------------------------------------------------------------------------
* The bench draws IREF out of a PMOS diode. The trim array mirrors 35 fixed
* units plus the selected binary groups straight into the reference diode,
* so the current is (35 + code)/50 of its value at code 15. The diode has 54
* units, not 50, because the array's larger Vsd gives it 8% more current a
* unit, and code 15 then gives 8.0 mA at typical. Every unit sits behind its
* own share of a source switch, so the diode and every group see the same
* drop. One fin a unit at 2 uA keeps the diode's Vsg within 0.15 V of the
* array's Vsd, which holds the step within 20% of 2% from code 0 to 31.
Nins   sin   enb   vdd   vdd  pmos_slvt l=20n nfin=54  asej=1.57e-14 adej=1.57e-14 psej=5.4e-06 pdej=5.4e-06  $ source switch, the diode's share
Nin    iref  iref  sin   vdd  pmos_slvt l=20n nfin=54  asej=1.57e-14 adej=1.57e-14 psej=5.4e-06 pdej=5.4e-06  $ 54 units, see above
Nfixs  sfix  enb   vdd   vdd  pmos_slvt l=20n nfin=35  asej=1.01e-14 adej=1.01e-14 psej=3.5e-06 pdej=3.5e-06  $ enable
Nfix   mir   iref  sfix  vdd  pmos_slvt l=20n nfin=35  asej=1.01e-14 adej=1.01e-14 psej=3.5e-06 pdej=3.5e-06
Nt0s   st0   fsb0  vdd   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nt0    mir   iref  st0   vdd  pmos_slvt l=20n nfin=1   asej=2.9e-16  adej=2.9e-16  psej=1e-07   pdej=1e-07
Nt1s   st1   fsb1  vdd   vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nt1    mir   iref  st1   vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16  adej=5.8e-16  psej=2e-07   pdej=2e-07
Nt2s   st2   fsb2  vdd   vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nt2    mir   iref  st2   vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nt3s   st3   fsb3  vdd   vdd  pmos_slvt l=20n nfin=8   asej=2.32e-15 adej=2.32e-15 psej=8e-07   pdej=8e-07
Nt3    mir   iref  st3   vdd  pmos_slvt l=20n nfin=8   asej=2.32e-15 adej=2.32e-15 psej=8e-07   pdej=8e-07
Nt4s   st4   fsb4  vdd   vdd  pmos_slvt l=20n nfin=16  asej=4.64e-15 adej=4.64e-15 psej=1.6e-06 pdej=1.6e-06
Nt4    mir   iref  st4   vdd  pmos_slvt l=20n nfin=16  asej=4.64e-15 adej=4.64e-15 psej=1.6e-06 pdej=1.6e-06

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Nsw is the enable switch. Its drop puts the reference drain below vbn, near
* the cell current-source drain, so the 868:11-fin mirror gives 8.0 mA from
* 100 uA and stays within 4% from slow to fast. Twelve fins set that drop.
Nsw    mir   en    ref   vss  nmos_slvt l=20n nfin=12  asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Nref   ref   mir   vss   vss  nmos_slvt l=20n nfin=11  asej=3.19e-15 adej=3.19e-15 psej=1.1e-06 pdej=1.1e-06

* filter and decoupling
Rf     mir   vbn   {10k*rscale}
Cdec   vbn   vss   {1p*cscale}

* off while disabled, IREF drawn through the pull-up
Npu    iref  en    vdd   vdd  pmos_slvt l=20n nfin=8   asej=2.32e-15 adej=2.32e-15 psej=8e-07   pdej=8e-07
Npdm   mir   enb   vss   vss  nmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Npdv   vbn   enb   vss   vss  nmos_slvt l=20n nfin=4   asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07

* wire loads
Cw_enb   enb   vss  {cwire*cscale}
Cw_ref   ref   vss  {cwire*cscale}
Cw_mir   mir   vss  {cwire*cscale}
Cw_sin   sin   vss  {cwire*cscale}
Cw_sfix  sfix  vss  {cwire*cscale}
Cw_st0   st0   vss  {cwire*cscale}
Cw_st1   st1   vss  {cwire*cscale}
Cw_st2   st2   vss  {cwire*cscale}
Cw_st3   st3   vss  {cwire*cscale}
Cw_st4   st4   vss  {cwire*cscale}
Cw_fsb0  fsb0  vss  {cwire*cscale}
Cw_fsb1  fsb1  vss  {cwire*cscale}
Cw_fsb2  fsb2  vss  {cwire*cscale}
Cw_fsb3  fsb3  vss  {cwire*cscale}
Cw_fsb4  fsb4  vss  {cwire*cscale}
.ends bias
