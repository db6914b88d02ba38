* ==============================================================================
* static_mux.sp  static CMOS 4:1 mux with one-hot selects
* ==============================================================================

.subckt static_mux d0 d1 d2 d3 sel0 sel1 sel2 sel3 y vdd vss

* ------------------------------------------------------------------------------
* AOI22 of inputs 0 and 1
* ------------------------------------------------------------------------------
Np01a  n01   d0    ha01  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Np01b  n01   sel0  ha01  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Np01c  ha01  d1    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Np01d  ha01  sel1  vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn0a   n01   d0    s0    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn0b   s0    sel0  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn1a   n01   d1    s1    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn1b   s1    sel1  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07

* ------------------------------------------------------------------------------
* AOI22 of inputs 2 and 3
* ------------------------------------------------------------------------------
Np23a  n23   d2    ha23  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Np23b  n23   sel2  ha23  vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Np23c  ha23  d3    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Np23d  ha23  sel3  vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn2a   n23   d2    s2    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn2b   s2    sel2  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn3a   n23   d3    s3    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nn3b   s3    sel3  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07

* ------------------------------------------------------------------------------
* NAND2 output
* ------------------------------------------------------------------------------
Npya   y     n01   vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Npyb   y     n23   vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07
Nnya   y     n01   sy    vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07
Nnyb   sy    n23   vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_n01   n01   vss {cwire*cscale}
Cw_n23   n23   vss {cwire*cscale}
Cw_ha01  ha01  vss {cwire*cscale}
Cw_ha23  ha23  vss {cwire*cscale}
Cw_s0    s0    vss {cwire*cscale}
Cw_s1    s1    vss {cwire*cscale}
Cw_s2    s2    vss {cwire*cscale}
Cw_s3    s3    vss {cwire*cscale}
Cw_sy    sy    vss {cwire*cscale}
.ends static_mux
