* ==============================================================================
* static_mux.sp  static CMOS 4:1 mux with one-hot selects
* ==============================================================================

.subckt static_mux d0 d1 d2 d3 sel0 sel1 sel2 sel3 y vdd vss

* y = d0 sel0 + d1 sel1 + d2 sel2 + d3 sel3, as two AOI22 into a NAND2

* ------------------------------------------------------------------------------
* AOI22 of inputs 0 and 1
* ------------------------------------------------------------------------------
Np0a    n01   d0    h01   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ stacked pull-up
Np0b    n01   sel0  h01   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins
Np1a    h01   d1    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ stacked pull-up
Np1b    h01   sel1  vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins
Nn0a    n01   d0    s0    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ data pin at 4 fins
Nn0b    s0    sel0  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins
Nn1a    n01   d1    s1    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ data pin at 4 fins
Nn1b    s1    sel1  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins

* ------------------------------------------------------------------------------
* AOI22 of inputs 2 and 3
* ------------------------------------------------------------------------------
Np2a    n23   d2    h23   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ stacked pull-up
Np2b    n23   sel2  h23   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins
Np3a    h23   d3    vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ stacked pull-up
Np3b    h23   sel3  vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins
Nn2a    n23   d2    s2    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ data pin at 4 fins
Nn2b    s2    sel2  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins
Nn3a    n23   d3    s3    vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ data pin at 4 fins
Nn3b    s3    sel3  vss   vss  nmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ select pin at 4 fins

* ------------------------------------------------------------------------------
* NAND2 output
* ------------------------------------------------------------------------------
Npya    y     n01   vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ retimer input of 3 fins
Npyb    y     n23   vdd   vdd  pmos_slvt l=20n nfin=2 asej=5.8e-16 adej=5.8e-16 psej=2e-07 pdej=2e-07  $ retimer input of 3 fins
Nnya    y     n01   sy    vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07  $ stacked pull-down
Nnyb    sy    n23   vss   vss  nmos_slvt l=20n nfin=3 asej=8.7e-16 adej=8.7e-16 psej=3e-07 pdej=3e-07  $ stacked pull-down

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_n01   n01   vss {cwire*cscale}
Cw_h01   h01   vss {cwire*cscale}
Cw_s0    s0    vss {cwire*cscale}
Cw_s1    s1    vss {cwire*cscale}
Cw_n23   n23   vss {cwire*cscale}
Cw_h23   h23   vss {cwire*cscale}
Cw_s2    s2    vss {cwire*cscale}
Cw_s3    s3    vss {cwire*cscale}
Cw_sy    sy    vss {cwire*cscale}
.ends static_mux
