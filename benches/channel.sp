* ==============================================================================
* channel.sp  package and board route as coupled RLGC ladder
* ==============================================================================
* The RLGC values are the project's fixed channel model, so they never take
* rscale or cscale. model/channel.py reads the numeric .param lines below.

* ------------------------------------------------------------------------------
* Route
* ------------------------------------------------------------------------------
* The route is 12 mm of package trace followed by 22 mm of board microstrip,
* each a coupled pair with 50 ohm lossless odd-mode impedance. Values are per
* metre. z and t are the lossless mode impedances and delays, rdc is the DC
* resistance and rs sets the skin term (1+j)*rs*sqrt(f/12.5 GHz). The cell
* count must equal eight times the group instances of the section.

.param channel_package_length  = 12e-3
.param channel_package_cells   = 64
.param channel_package_z_odd   = 50
.param channel_package_z_even  = 60
.param channel_package_t_odd   = 6.2e-9
.param channel_package_t_even  = 6.5e-9
.param channel_package_rdc     = 70
.param channel_package_rs      = 2900
.param channel_package_tand    = 0.02

.param channel_board_length    = 22e-3
.param channel_board_cells     = 88
.param channel_board_z_odd     = 50
.param channel_board_z_even    = 65
.param channel_board_t_odd     = 5.8e-9
.param channel_board_t_even    = 6.2e-9
.param channel_board_rdc       = 8
.param channel_board_rs        = 1920
.param channel_board_tand      = 0.025

* ------------------------------------------------------------------------------
* Loss fits
* ------------------------------------------------------------------------------
* Three R-L pairs follow (1+j)*rs*sqrt(f/12.5 GHz) within 12% from 0.3 to
* 40 GHz. Two Debye poles hold tan(delta) within 13% from 1 to 40 GHz.

.param channel_skin_a1         = 0.2293
.param channel_skin_a2         = 0.5953
.param channel_skin_a3         = 3.695
.param channel_skin_tau1       = 740.4e-12
.param channel_skin_tau2       = 45.94e-12
.param channel_skin_tau3       = 2.851e-12

.param channel_debye_d1        = 1.829
.param channel_debye_d2        = 1.829
.param channel_debye_tau1      = 91.38e-12
.param channel_debye_tau2      = 6.930e-12

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
* inp and inn face the transmitter pads.

.subckt channel inp inn outp outn
Xpackage inp  inn  midp midn channel_package
Xboard   midp midn outp outn channel_board
.ends channel

* ------------------------------------------------------------------------------
* Channel at DC
* ------------------------------------------------------------------------------
* At DC the route is its conductors' resistance and nothing else: the cells'
* inductors and the skin pairs' inductors short, and every capacitor and
* Debye pole is open. Decks that need the channel at DC only take this one,
* so that a transient from an operating point does not wait for the line's
* skin tail (740 ps) to settle.

.subckt channel_dc inp inn outp outn
Rp inp outp {channel_package_length*channel_package_rdc + channel_board_length*channel_board_rdc}
Rn inn outn {channel_package_length*channel_package_rdc + channel_board_length*channel_board_rdc}
.ends channel_dc

* ------------------------------------------------------------------------------
* Sections
* ------------------------------------------------------------------------------

.subckt channel_package ap an bp bn
X1 ap an 1p 1n channel_package_group
X2 1p 1n 2p 2n channel_package_group
X3 2p 2n 3p 3n channel_package_group
X4 3p 3n 4p 4n channel_package_group
X5 4p 4n 5p 5n channel_package_group
X6 5p 5n 6p 6n channel_package_group
X7 6p 6n 7p 7n channel_package_group
X8 7p 7n bp bn channel_package_group
.ends channel_package

.subckt channel_package_group ap an bp bn
X1 ap an bp bn channel_group params:
+ dx={channel_package_length/channel_package_cells}
+ z_odd={channel_package_z_odd} z_even={channel_package_z_even}
+ t_odd={channel_package_t_odd} t_even={channel_package_t_even}
+ rdc={channel_package_rdc} rs={channel_package_rs} tand={channel_package_tand}
.ends channel_package_group

.subckt channel_board ap an bp bn
X1  ap  an  1p  1n  channel_board_group
X2  1p  1n  2p  2n  channel_board_group
X3  2p  2n  3p  3n  channel_board_group
X4  3p  3n  4p  4n  channel_board_group
X5  4p  4n  5p  5n  channel_board_group
X6  5p  5n  6p  6n  channel_board_group
X7  6p  6n  7p  7n  channel_board_group
X8  7p  7n  8p  8n  channel_board_group
X9  8p  8n  9p  9n  channel_board_group
X10 9p  9n  10p 10n channel_board_group
X11 10p 10n bp  bn  channel_board_group
.ends channel_board

.subckt channel_board_group ap an bp bn
X1 ap an bp bn channel_group params:
+ dx={channel_board_length/channel_board_cells}
+ z_odd={channel_board_z_odd} z_even={channel_board_z_even}
+ t_odd={channel_board_t_odd} t_even={channel_board_t_even}
+ rdc={channel_board_rdc} rs={channel_board_rs} tand={channel_board_tand}
.ends channel_board_group

* ------------------------------------------------------------------------------
* Group of eight cells
* ------------------------------------------------------------------------------
* The skin and dielectric branches of all eight cells are lumped at the middle
* of the group to keep the element count down. A lump at the middle rather than
* at an end keeps the input impedance of the lossy line right.

.subckt channel_group ap an bp bn params: dx=1 z_odd=50 z_even=50 t_odd=1 t_even=1
+ rdc=0 rs=0 tand=0.01
.param l  = {0.5*(z_even*t_even + z_odd*t_odd)*dx}
.param k  = {(z_even*t_even - z_odd*t_odd)/(z_even*t_even + z_odd*t_odd)}
.param cg = {t_even/z_even*dx}
.param cm = {0.5*(t_odd/z_odd - t_even/z_even)*dx}

* half cell at each end
C1 ap 0  {0.5*cg}
C2 an 0  {0.5*cg}
C3 ap an {0.5*cm}

X1 ap an 1p 1n channel_cell params: l={l} k={k} cg={cg} cm={cm}
X2 1p 1n 2p 2n channel_cell params: l={l} k={k} cg={cg} cm={cm}
X3 2p 2n 3p 3n channel_cell params: l={l} k={k} cg={cg} cm={cm}
X4 3p 3n 4p 4n channel_cell params: l={l} k={k} cg={cg} cm={cm}

Xloss 4p 4n 5p 5n channel_loss params: rdc={8*rdc*dx} rs={8*rs*dx} cg={8*cg} cm={8*cm}
+ tand={tand}

X5 5p 5n 6p 6n channel_cell params: l={l} k={k} cg={cg} cm={cm}
X6 6p 6n 7p 7n channel_cell params: l={l} k={k} cg={cg} cm={cm}
X7 7p 7n 8p 8n channel_cell params: l={l} k={k} cg={cg} cm={cm}
X8 8p 8n bp bn channel_cell params: l={l} k={k} cg={0.5*cg} cm={0.5*cm}
.ends channel_group

* ------------------------------------------------------------------------------
* Lumped loss
* ------------------------------------------------------------------------------

.subckt channel_loss ap an bp bn params: rdc=0 rs=0 cg=1 cm=1 tand=0.01

* conductor, each line
Rdcp ap 1p {rdc}
R1p  1p 2p {channel_skin_a1*rs}
L1p  1p 2p {channel_skin_a1*rs*channel_skin_tau1}
R2p  2p 3p {channel_skin_a2*rs}
L2p  2p 3p {channel_skin_a2*rs*channel_skin_tau2}
R3p  3p bp {channel_skin_a3*rs}
L3p  3p bp {channel_skin_a3*rs*channel_skin_tau3}

Rdcn an 1n {rdc}
R1n  1n 2n {channel_skin_a1*rs}
L1n  1n 2n {channel_skin_a1*rs*channel_skin_tau1}
R2n  2n 3n {channel_skin_a2*rs}
L2n  2n 3n {channel_skin_a2*rs*channel_skin_tau2}
R3n  3n bn {channel_skin_a3*rs}
L3n  3n bn {channel_skin_a3*rs*channel_skin_tau3}

* dielectric, each capacitance
R1gp bp 1gp {channel_debye_tau1/(channel_debye_d1*tand*cg)}
C1gp 1gp 0  {channel_debye_d1*tand*cg}
R2gp bp 2gp {channel_debye_tau2/(channel_debye_d2*tand*cg)}
C2gp 2gp 0  {channel_debye_d2*tand*cg}

R1gn bn 1gn {channel_debye_tau1/(channel_debye_d1*tand*cg)}
C1gn 1gn 0  {channel_debye_d1*tand*cg}
R2gn bn 2gn {channel_debye_tau2/(channel_debye_d2*tand*cg)}
C2gn 2gn 0  {channel_debye_d2*tand*cg}

R1m  bp 1m  {channel_debye_tau1/(channel_debye_d1*tand*cm)}
C1m  1m bn  {channel_debye_d1*tand*cm}
R2m  bp 2m  {channel_debye_tau2/(channel_debye_d2*tand*cm)}
C2m  2m bn  {channel_debye_d2*tand*cm}
.ends channel_loss

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------

.subckt channel_cell ap an bp bn params: l=1e-12 k=0 cg=1e-15 cm=1e-15
L1 ap bp {l}
L2 an bn {l}
K1 L1 L2 {k}
C1 bp 0  {cg}
C2 bn 0  {cg}
C3 bp bn {cm}
.ends channel_cell
