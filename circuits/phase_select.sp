* ==============================================================================
* phase_select.sp  retimer clock select of four phases
* ==============================================================================

.subckt phase_select ck0 ck90 ck180 ck270 s0 s1 ckr ckb vdd vss

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
Nps0_bar         s0_bar      s0          vdd         vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7  $ static selects, smallest size
Nns0_bar         s0_bar      s0          vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nps1_bar         s1_bar      s1          vdd         vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nns1_bar         s1_bar      s1          vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable0_a      enable0_a   s0          vdd         vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable0_b      enable0     s1          enable0_a   vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable0_a      enable0     s0          vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable0_b      enable0     s1          vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable1_a      enable1_a   s0_bar      vdd         vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable1_b      enable1     s1          enable1_a   vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable1_a      enable1     s0_bar      vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable1_b      enable1     s1          vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable2_a      enable2_a   s0          vdd         vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable2_b      enable2     s1_bar      enable2_a   vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable2_a      enable2     s0          vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable2_b      enable2     s1_bar      vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable3_a      enable3_a   s0_bar      vdd         vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Npenable3_b      enable3     s1_bar      enable3_a   vdd  pmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable3_a      enable3     s0_bar      vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7
Nnenable3_b      enable3     s1_bar      vss         vss  nmos_slvt l=20n nfin=2    asej=5.8e-16   adej=5.8e-16   psej=2e-7   pdej=2e-7

* ------------------------------------------------------------------------------
* Phase gates
* ------------------------------------------------------------------------------
Npgate0_ck       gate0       ck0         vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6  $ 32 fins on every phase, whatever s is
Npgate0_enable   gate0       enable0     vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Nngate0_ck       gate0       ck0         gate0_stack vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6  $ clock nearest the output
Nngate0_enable   gate0_stack enable0     vss         vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6
Npgate1_ck       gate1       ck90        vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Npgate1_enable   gate1       enable1     vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Nngate1_ck       gate1       ck90        gate1_stack vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6
Nngate1_enable   gate1_stack enable1     vss         vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6
Npgate2_ck       gate2       ck180       vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Npgate2_enable   gate2       enable2     vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Nngate2_ck       gate2       ck180       gate2_stack vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6
Nngate2_enable   gate2_stack enable2     vss         vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6
Npgate3_ck       gate3       ck270       vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Npgate3_enable   gate3       enable3     vdd         vdd  pmos_slvt l=20n nfin=12   asej=3.48e-15  adej=3.48e-15  psej=1.2e-6 pdej=1.2e-6
Nngate3_ck       gate3       ck270       gate3_stack vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6
Nngate3_enable   gate3_stack enable3     vss         vss  nmos_slvt l=20n nfin=20   asej=5.8e-15   adej=5.8e-15   psej=2e-6   pdej=2e-6

* ------------------------------------------------------------------------------
* Merge
* ------------------------------------------------------------------------------
* Each stack is split in two halves with the inputs in opposite order, so that every
* phase sees the same delay.
Npmerge01_a      merge01     gate0       vdd         vdd  pmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Npmerge01_b      merge01     gate1       vdd         vdd  pmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge01_ab     merge01     gate0       merge01_ab  vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge01_ab_low merge01_ab  gate1       vss         vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge01_ba     merge01     gate1       merge01_ba  vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge01_ba_low merge01_ba  gate0       vss         vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Npmerge23_a      merge23     gate2       vdd         vdd  pmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Npmerge23_b      merge23     gate3       vdd         vdd  pmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge23_ab     merge23     gate2       merge23_ab  vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge23_ab_low merge23_ab  gate3       vss         vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge23_ba     merge23     gate3       merge23_ba  vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Nnmerge23_ba_low merge23_ba  gate2       vss         vss  nmos_slvt l=20n nfin=24   asej=6.96e-15  adej=6.96e-15  psej=2.4e-6 pdej=2.4e-6
Npckr_bar_ab     ckr_bar_ab  merge01     vdd         vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npckr_bar_ab_low ckr_bar     merge23     ckr_bar_ab  vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npckr_bar_ba     ckr_bar_ba  merge23     vdd         vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Npckr_bar_ba_low ckr_bar     merge01     ckr_bar_ba  vdd  pmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnckr_bar_a      ckr_bar     merge01     vss         vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6
Nnckr_bar_b      ckr_bar     merge23     vss         vss  nmos_slvt l=20n nfin=32   asej=9.28e-15  adej=9.28e-15  psej=3.2e-6 pdej=3.2e-6

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
Npckr            ckr         ckr_bar     vdd         vdd  pmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6  $ 160 fins of rank-1 clocks and 20 fF of route
Nnckr            ckr         ckr_bar     vss         vss  nmos_slvt l=20n nfin=96   asej=2.784e-14 adej=2.784e-14 psej=9.6e-6 pdej=9.6e-6

* ------------------------------------------------------------------------------
* Readback clock ckb = ck(90(s+2))
* ------------------------------------------------------------------------------
* The same gates, merge and driver as ckr, scaled to the load of the
* capture flops so that both outputs trail their phase equally.
Npback0_ck        back_gate0       ck0          vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07  $ scaled copy of the ckr path for 36 fins
Npback0_enable    back_gate0       enable2      vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Nnback0_ck        back_gate0       ck0          back_gate0_stack vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnback0_enable    back_gate0_stack enable2      vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npback1_ck        back_gate1       ck90         vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Npback1_enable    back_gate1       enable3      vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Nnback1_ck        back_gate1       ck90         back_gate1_stack vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnback1_enable    back_gate1_stack enable3      vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npback2_ck        back_gate2       ck180        vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Npback2_enable    back_gate2       enable0      vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Nnback2_ck        back_gate2       ck180        back_gate2_stack vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnback2_enable    back_gate2_stack enable0      vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npback3_ck        back_gate3       ck270        vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Npback3_enable    back_gate3       enable1      vdd              vdd  pmos_slvt l=20n nfin=2   asej=5.8e-16   adej=5.8e-16   psej=2e-07   pdej=2e-07
Nnback3_ck        back_gate3       ck270        back_gate3_stack vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnback3_enable    back_gate3_stack enable1      vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07

Npbmerge01_a      back_merge01     back_gate0   vdd              vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npbmerge01_b      back_merge01     back_gate1   vdd              vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge01_ab     back_merge01     back_gate0   back_merge01_ab  vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge01_ab_low back_merge01_ab  back_gate1   vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge01_ba     back_merge01     back_gate1   back_merge01_ba  vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge01_ba_low back_merge01_ba  back_gate0   vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npbmerge23_a      back_merge23     back_gate2   vdd              vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npbmerge23_b      back_merge23     back_gate3   vdd              vdd  pmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge23_ab     back_merge23     back_gate2   back_merge23_ab  vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge23_ab_low back_merge23_ab  back_gate3   vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge23_ba     back_merge23     back_gate3   back_merge23_ba  vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Nnbmerge23_ba_low back_merge23_ba  back_gate2   vss              vss  nmos_slvt l=20n nfin=4   asej=1.16e-15  adej=1.16e-15  psej=4e-07   pdej=4e-07
Npckb_bar_ab      ckb_bar_ab       back_merge01 vdd              vdd  pmos_slvt l=20n nfin=6   asej=1.74e-15  adej=1.74e-15  psej=6e-07   pdej=6e-07
Npckb_bar_ab_low  ckb_bar          back_merge23 ckb_bar_ab       vdd  pmos_slvt l=20n nfin=6   asej=1.74e-15  adej=1.74e-15  psej=6e-07   pdej=6e-07
Npckb_bar_ba      ckb_bar_ba       back_merge23 vdd              vdd  pmos_slvt l=20n nfin=6   asej=1.74e-15  adej=1.74e-15  psej=6e-07   pdej=6e-07
Npckb_bar_ba_low  ckb_bar          back_merge01 ckb_bar_ba       vdd  pmos_slvt l=20n nfin=6   asej=1.74e-15  adej=1.74e-15  psej=6e-07   pdej=6e-07
Nnckb_bar_a       ckb_bar          back_merge01 vss              vss  nmos_slvt l=20n nfin=6   asej=1.74e-15  adej=1.74e-15  psej=6e-07   pdej=6e-07
Nnckb_bar_b       ckb_bar          back_merge23 vss              vss  nmos_slvt l=20n nfin=6   asej=1.74e-15  adej=1.74e-15  psej=6e-07   pdej=6e-07

Npckb             ckb              ckb_bar      vdd              vdd  pmos_slvt l=20n nfin=18  asej=5.22e-15  adej=5.22e-15  psej=1.8e-06 pdej=1.8e-06  $ four capture flops, delay matched to ckr
Nnckb             ckb              ckb_bar      vss              vss  nmos_slvt l=20n nfin=18  asej=5.22e-15  adej=5.22e-15  psej=1.8e-06 pdej=1.8e-06

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cs0_bar          s0_bar      vss         {cwire*cscale}
Cs1_bar          s1_bar      vss         {cwire*cscale}
Cenable0         enable0     vss         {cwire*cscale}
Cenable1         enable1     vss         {cwire*cscale}
Cenable2         enable2     vss         {cwire*cscale}
Cenable3         enable3     vss         {cwire*cscale}
Cenable0_a       enable0_a   vss         {cwire*cscale}
Cenable1_a       enable1_a   vss         {cwire*cscale}
Cenable2_a       enable2_a   vss         {cwire*cscale}
Cenable3_a       enable3_a   vss         {cwire*cscale}
Cgate0           gate0       vss         {cwire*cscale}
Cgate1           gate1       vss         {cwire*cscale}
Cgate2           gate2       vss         {cwire*cscale}
Cgate3           gate3       vss         {cwire*cscale}
Cgate0_stack     gate0_stack vss         {cwire*cscale}
Cgate1_stack     gate1_stack vss         {cwire*cscale}
Cgate2_stack     gate2_stack vss         {cwire*cscale}
Cgate3_stack     gate3_stack vss         {cwire*cscale}
Cmerge01         merge01     vss         {cwire*cscale}
Cmerge23         merge23     vss         {cwire*cscale}
Cmerge01_ab      merge01_ab  vss         {cwire*cscale}
Cmerge01_ba      merge01_ba  vss         {cwire*cscale}
Cmerge23_ab      merge23_ab  vss         {cwire*cscale}
Cmerge23_ba      merge23_ba  vss         {cwire*cscale}
Cckr_bar         ckr_bar     vss         {cwire*cscale}
Cckr_bar_ab      ckr_bar_ab  vss         {cwire*cscale}
Cckr_bar_ba      ckr_bar_ba  vss         {cwire*cscale}

Cback_gate0       back_gate0       vss  {cwire*cscale}
Cback_gate1       back_gate1       vss  {cwire*cscale}
Cback_gate2       back_gate2       vss  {cwire*cscale}
Cback_gate3       back_gate3       vss  {cwire*cscale}
Cback_gate0_stack back_gate0_stack vss  {cwire*cscale}
Cback_gate1_stack back_gate1_stack vss  {cwire*cscale}
Cback_gate2_stack back_gate2_stack vss  {cwire*cscale}
Cback_gate3_stack back_gate3_stack vss  {cwire*cscale}
Cback_merge01     back_merge01     vss  {cwire*cscale}
Cback_merge23     back_merge23     vss  {cwire*cscale}
Cback_merge01_ab  back_merge01_ab  vss  {cwire*cscale}
Cback_merge01_ba  back_merge01_ba  vss  {cwire*cscale}
Cback_merge23_ab  back_merge23_ab  vss  {cwire*cscale}
Cback_merge23_ba  back_merge23_ba  vss  {cwire*cscale}
Cckb_bar          ckb_bar          vss  {cwire*cscale}
Cckb_bar_ab       ckb_bar_ab       vss  {cwire*cscale}
Cckb_bar_ba       ckb_bar_ba       vss  {cwire*cscale}

.ends phase_select
