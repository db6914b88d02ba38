* ==============================================================================
* ladder_string.sp  the trim ladder's resistor string and footer alone
* ==============================================================================
* Written by circuits/generate_ladder.py from the ladder's own numbers, edit
* that and run it. Plain decks that run the swing step count their readings
* in taps of the corner's ladder, as the logic does, and read tap 0 here.
* The 255 steps between tap 0 and tap 255 (VDD) are one resistor, and the
* tap switches are left out: they carry no current at DC.

.subckt ladder_string bottom en vdd vss
Rstring    vdd   bottom  {5100*rscale}
Rbottom    bottom foot   {8320*rscale}
Nfoot             foot              en             vss               vss  nmos_rvt l=20n nfin=20 asej=5.8e-15 adej=5.8e-15 psej=2e-06 pdej=2e-06
.ends ladder_string
