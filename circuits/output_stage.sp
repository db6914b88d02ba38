* ==============================================================================
* output_stage.sp  T-coil output network, terminations and pad load
* ==============================================================================

.subckt output_stage outp outn padp padn vdd vss

* Each side is a bridged T-coil with the DAC node (outp, outn) on its centre
* tap, the pad at one end and the termination at the other. The halves are
* unequal on purpose. The long pad half absorbs part of the pad capacitance as
* well as hiding the DAC drains. In a linear model with 100 to 160 fF on the
* DAC node this gives about 10 dB of return loss at the slow corner, where
* equal halves give about 8 dB.
*
* The kit has no inductor. Inductance and coupling are set by geometry and stay
* fixed over corners. Series resistance gives a Q of 10 at 12.5 GHz and follows
* rscale, the capacitances follow cscale.

* ------------------------------------------------------------------------------
* Coil, p side
* ------------------------------------------------------------------------------
Lpad_p      padp      coil_pad_p   300p                $ pad half
Rpad_p      coil_pad_p outp        {2.36*rscale}       $ Q of 10 at 12.5 GHz
Lterm_p     outp      coil_term_p  120p                $ termination half
Rterm_p     coil_term_p termp      {0.94*rscale}       $ Q of 10 at 12.5 GHz
Kp          Lpad_p    Lterm_p      0.4                 $ stacked halves on two metals
Cbridge_p   padp      termp        {5f*cscale}         $ inter-winding only, the match wants no more
Cwind_pad_p padp      vss          {5f*cscale}         $ coil to substrate, half at each end
Cwind_trm_p termp     vss          {5f*cscale}

* ------------------------------------------------------------------------------
* Coil, n side
* ------------------------------------------------------------------------------
Lpad_n      padn      coil_pad_n   300p
Rpad_n      coil_pad_n outn        {2.36*rscale}
Lterm_n     outn      coil_term_n  120p
Rterm_n     coil_term_n termn      {0.94*rscale}
Kn          Lpad_n    Lterm_n      0.4
Cbridge_n   padn      termn        {5f*cscale}
Cwind_pad_n padn      vss          {5f*cscale}
Cwind_trm_n termn     vss          {5f*cscale}

* ------------------------------------------------------------------------------
* Terminations and pads
* ------------------------------------------------------------------------------
Rtp         vdd       termp        {50*rscale}
Rtn         vdd       termn        {50*rscale}
Cpadp       padp      vss          {150f*cscale}       $ pad and ESD
Cpadn       padn      vss          {150f*cscale}

* wire loads
Cw_coil_pad_p   coil_pad_p   vss  {cwire*cscale}
Cw_coil_term_p  coil_term_p  vss  {cwire*cscale}
Cw_termp        termp        vss  {cwire*cscale}
Cw_coil_pad_n   coil_pad_n   vss  {cwire*cscale}
Cw_coil_term_n  coil_term_n  vss  {cwire*cscale}
Cw_termn        termn        vss  {cwire*cscale}
.ends output_stage
