* ==============================================================================
* pulse_generator.sp  overlapping 25% pulses for the CML muxes
* ==============================================================================

.subckt pulse_generator ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss

* ------------------------------------------------------------------------------
* p0 = ck0 and ck270
* ------------------------------------------------------------------------------
* The resistor slows only the rise of p0_1, which ends the pulse, so every pulse is
* widened by the overlap. Its value is set with the gating ANDs of the DAC cells in
* the path, for 12.5 ps of overlap at the switch gates at fast and 15.3 ps at slow.
* The RC into the next gate spreads much less over corners than a gate delay would.
Npp0_start p0_pull  ck0      vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp0_end   p0_pull  ck270    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Rp0        p0_pull  p0_1     {4500*rscale}
Nnp0_start p0_1     ck0      p0_stack vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7  $ starting phase nearest the output
Nnp0_end   p0_stack ck270    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp0_2     p0_2     p0_1     vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnp0_2     p0_2     p0_1     vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npp0_3     p0_3     p0_2     vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6  $ fan-out 3
Nnp0_3     p0_3     p0_2     vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npp0       p0       p0_3     vdd      vdd  pmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6  $ 62 unit AND inputs (310 fins) and 15 fF of route
Nnp0       p0       p0_3     vss      vss  nmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6

* ------------------------------------------------------------------------------
* p1 = ck90 and ck0
* ------------------------------------------------------------------------------
Npp1_start p1_pull  ck90     vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp1_end   p1_pull  ck0      vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Rp1        p1_pull  p1_1     {4500*rscale}
Nnp1_start p1_1     ck90     p1_stack vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnp1_end   p1_stack ck0      vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp1_2     p1_2     p1_1     vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnp1_2     p1_2     p1_1     vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npp1_3     p1_3     p1_2     vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnp1_3     p1_3     p1_2     vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npp1       p1       p1_3     vdd      vdd  pmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6
Nnp1       p1       p1_3     vss      vss  nmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6

* ------------------------------------------------------------------------------
* p2 = ck180 and ck90
* ------------------------------------------------------------------------------
Npp2_start p2_pull  ck180    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp2_end   p2_pull  ck90     vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Rp2        p2_pull  p2_1     {4500*rscale}
Nnp2_start p2_1     ck180    p2_stack vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnp2_end   p2_stack ck90     vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp2_2     p2_2     p2_1     vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnp2_2     p2_2     p2_1     vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npp2_3     p2_3     p2_2     vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnp2_3     p2_3     p2_2     vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npp2       p2       p2_3     vdd      vdd  pmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6
Nnp2       p2       p2_3     vss      vss  nmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6

* ------------------------------------------------------------------------------
* p3 = ck270 and ck180
* ------------------------------------------------------------------------------
Npp3_start p3_pull  ck270    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp3_end   p3_pull  ck180    vdd      vdd  pmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Rp3        p3_pull  p3_1     {4500*rscale}
Nnp3_start p3_1     ck270    p3_stack vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Nnp3_end   p3_stack ck180    vss      vss  nmos_slvt l=20n nfin=8    asej=2.32e-15  adej=2.32e-15  psej=8e-7   pdej=8e-7
Npp3_2     p3_2     p3_1     vdd      vdd  pmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Nnp3_2     p3_2     p3_1     vss      vss  nmos_slvt l=20n nfin=16   asej=4.64e-15  adej=4.64e-15  psej=1.6e-6 pdej=1.6e-6
Npp3_3     p3_3     p3_2     vdd      vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnp3_3     p3_3     p3_2     vss      vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npp3       p3       p3_3     vdd      vdd  pmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6
Nnp3       p3       p3_3     vss      vss  nmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cp0_pull   p0_pull  vss      {cwire*cscale}
Cp0_stack  p0_stack vss      {cwire*cscale}
Cp0_1      p0_1     vss      {cwire*cscale}
Cp0_2      p0_2     vss      {cwire*cscale}
Cp0_3      p0_3     vss      {cwire*cscale}
Cp1_pull   p1_pull  vss      {cwire*cscale}
Cp1_stack  p1_stack vss      {cwire*cscale}
Cp1_1      p1_1     vss      {cwire*cscale}
Cp1_2      p1_2     vss      {cwire*cscale}
Cp1_3      p1_3     vss      {cwire*cscale}
Cp2_pull   p2_pull  vss      {cwire*cscale}
Cp2_stack  p2_stack vss      {cwire*cscale}
Cp2_1      p2_1     vss      {cwire*cscale}
Cp2_2      p2_2     vss      {cwire*cscale}
Cp2_3      p2_3     vss      {cwire*cscale}
Cp3_pull   p3_pull  vss      {cwire*cscale}
Cp3_stack  p3_stack vss      {cwire*cscale}
Cp3_1      p3_1     vss      {cwire*cscale}
Cp3_2      p3_2     vss      {cwire*cscale}
Cp3_3      p3_3     vss      {cwire*cscale}

.ends pulse_generator
