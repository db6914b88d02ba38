* ==============================================================================
* output_stage.sp  pad terminations with pad and ESD load
* ==============================================================================

.subckt output_stage padp padn vdd vss

* terminations to vdd
Rtp    vdd   padp  {50*rscale}
Rtn    vdd   padn  {50*rscale}

* pad and ESD
Cpadp  padp  vss   {150f*cscale}
Cpadn  padn  vss   {150f*cscale}
.ends output_stage
