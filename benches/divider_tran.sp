divider_tran  load-clock divider with launch, readback and select loads
* ==============================================================================
* divider_tran.sp  divider transient with its real loads
* ==============================================================================

.options klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Ground is node 0 itself. A 0 V source between a vss net and 0 stalls the
* time step inside the kit flop's parasitic network. The divider has its own
* source so that divider_mw leaves out the loads, and both ramp from zero
* because the run starts with uic (see below).
Vdiv    vdd     0       pwl(0 0 100p {vdd})
Vload   vddl    0       pwl(0 0 100p {vdd})

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
Vck     cks     0       pulse({vdd} 0 20p 10p 10p 70p 160p)
Rck     cks     ckr     100

* stand-in for the clock buffer
Nbpa    ckm     ckr     vddl    vddl pmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nbna    ckm     ckr     0       0    nmos_slvt l=20n nfin=4  asej=1.16e-15 adej=1.16e-15 psej=4e-07   pdej=4e-07
Nbpb    ck0     ckm     vddl    vddl pmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06
Nbnb    ck0     ckm     0       0    nmos_slvt l=20n nfin=12 asej=3.48e-15 adej=3.48e-15 psej=1.2e-06 pdej=1.2e-06

* Release comes 95 ps before ck0 edge 3 (counted from 0), mid-way through the
* span that selects that edge at every corner.
Vrst    rsts    0       pwl(0 0 495p 0 505p {vdd})
Rrst    rsts    rst_n   100

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
Xdiv    ck0 rst_n ld0 ld90 ld180 ld270 sel0 sel1 sel2 sel3 word_clk lclk bank_ck0 bank_ck180
+       vdd 0 divider

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
.subckt launch_bank ck vddl vss
X1      vss vddl ck vss qn1  DFFHQNx1_ASAP7_75t_R
X2      vss vddl ck vss qn2  DFFHQNx1_ASAP7_75t_R
X3      vss vddl ck vss qn3  DFFHQNx1_ASAP7_75t_R
X4      vss vddl ck vss qn4  DFFHQNx1_ASAP7_75t_R
X5      vss vddl ck vss qn5  DFFHQNx1_ASAP7_75t_R
X6      vss vddl ck vss qn6  DFFHQNx1_ASAP7_75t_R
X7      vss vddl ck vss qn7  DFFHQNx1_ASAP7_75t_R
X8      vss vddl ck vss qn8  DFFHQNx1_ASAP7_75t_R
X9      vss vddl ck vss qn9  DFFHQNx1_ASAP7_75t_R
X10     vss vddl ck vss qn10 DFFHQNx1_ASAP7_75t_R
Cw_qn1  qn1     vss     {cwire*cscale}
Cw_qn2  qn2     vss     {cwire*cscale}
Cw_qn3  qn3     vss     {cwire*cscale}
Cw_qn4  qn4     vss     {cwire*cscale}
Cw_qn5  qn5     vss     {cwire*cscale}
Cw_qn6  qn6     vss     {cwire*cscale}
Cw_qn7  qn7     vss     {cwire*cscale}
Cw_qn8  qn8     vss     {cwire*cscale}
Cw_qn9  qn9     vss     {cwire*cscale}
Cw_qn10 qn10    vss     {cwire*cscale}
.ends launch_bank

* launch flops, 40 on each of ld0 and ld180
XB0a    ld0     vddl    0       launch_bank
XB0b    ld0     vddl    0       launch_bank
XB0c    ld0     vddl    0       launch_bank
XB0d    ld0     vddl    0       launch_bank
XB180a  ld180   vddl    0       launch_bank
XB180b  ld180   vddl    0       launch_bank
XB180c  ld180   vddl    0       launch_bank
XB180d  ld180   vddl    0       launch_bank

* readback flops
XR90a   0 vddl ld90  0 rq90a  DFFHQNx1_ASAP7_75t_R
XR90b   0 vddl ld90  0 rq90b  DFFHQNx1_ASAP7_75t_R
XR270a  0 vddl ld270 0 rq270a DFFHQNx1_ASAP7_75t_R
XR270b  0 vddl ld270 0 rq270b DFFHQNx1_ASAP7_75t_R

* select gates of 20 static muxes (2 nmos and 2 pmos fins each) and route
Ns0n    0       sel0    0       0    nmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns0p    vddl    sel0    vddl    vddl pmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns1n    0       sel1    0       0    nmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns1p    vddl    sel1    vddl    vddl pmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns2n    0       sel2    0       0    nmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns2p    vddl    sel2    vddl    vddl pmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns3n    0       sel3    0       0    nmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Ns3p    vddl    sel3    vddl    vddl pmos_slvt l=20n nfin=40 asej=1.16e-14 adej=1.16e-14 psej=4e-06   pdej=4e-06
Cr_sel0 sel0    0       {15f*cscale}
Cr_sel1 sel1    0       {15f*cscale}
Cr_sel2 sel2    0       {15f*cscale}
Cr_sel3 sel3    0       {15f*cscale}

* clock trees of the logic
Cr_word word_clk 0      {10f*cscale}
Cr_lclk lclk    0       {10f*cscale}
Cr_b0   bank_ck0 0      {10f*cscale}
Cr_b180 bank_ck180 0    {10f*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_cks      cks      0  {cwire*cscale}
Cw_ckr      ckr      0  {cwire*cscale}
Cw_ckm      ckm      0  {cwire*cscale}
Cw_ck0      ck0      0  {cwire*cscale}
Cw_rsts     rsts     0  {cwire*cscale}
Cw_rst_n    rst_n    0  {cwire*cscale}
Cw_ld0      ld0      0  {cwire*cscale}
Cw_ld90     ld90     0  {cwire*cscale}
Cw_ld180    ld180    0  {cwire*cscale}
Cw_ld270    ld270    0  {cwire*cscale}
Cw_sel0     sel0     0  {cwire*cscale}
Cw_sel1     sel1     0  {cwire*cscale}
Cw_sel2     sel2     0  {cwire*cscale}
Cw_sel3     sel3     0  {cwire*cscale}
Cw_word     word_clk 0  {cwire*cscale}
Cw_lclk     lclk     0  {cwire*cscale}
Cw_b0       bank_ck0 0  {cwire*cscale}
Cw_b180     bank_ck180 0 {cwire*cscale}
Cw_rq90a    rq90a    0  {cwire*cscale}
Cw_rq90b    rq90b    0  {cwire*cscale}
Cw_rq270a   rq270a   0  {cwire*cscale}
Cw_rq270b   rq270b   0  {cwire*cscale}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* ngspice finds no operating point for 84 copies of the kit flop, so the run
* starts from zero with uic. ld0 rises on ck0 edges 3, 7, 11 and 15, and the
* figures come from edge 11 and the ones after it.
.control
tran 0.5p 2.65n 0 1p uic

meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let vmid  = 0.5*vsup
let vlow  = 0.2*vsup
let vhigh = 0.8*vsup

* reset release and the first ld0 edge
meas tran t_release  when v(rst_n)=$&vmid rise=1 > /dev/null
meas tran t_next_ck  when v(ck0)=$&vmid rise=1 td=$&t_release > /dev/null
meas tran t_first    when v(ld0)=$&vmid rise=1 td=$&t_release > /dev/null
let t_from = t_first - 160p
meas tran t_first_ck when v(ck0)=$&vmid rise=1 td=$&t_from > /dev/null

* ld0 and the ck0 edge before it
meas tran t_ld0      when v(ld0)=$&vmid rise=3 td=$&t_release > /dev/null
let t_from = t_ld0 - 160p
meas tran t_ck0      when v(ck0)=$&vmid rise=1 td=$&t_from > /dev/null
meas tran t_ld0_low  when v(ld0)=$&vlow rise=1 td=$&t_from > /dev/null
meas tran t_ld0_high when v(ld0)=$&vhigh rise=1 td=$&t_from > /dev/null

* the three ck0 edges after it
let t_from = t_ck0 + 120p
meas tran t_ck1      when v(ck0)=$&vmid rise=1 td=$&t_from > /dev/null
let t_from = t_ck0 + 280p
meas tran t_ck2      when v(ck0)=$&vmid rise=1 td=$&t_from > /dev/null
let t_from = t_ck0 + 440p
meas tran t_ck3      when v(ck0)=$&vmid rise=1 td=$&t_from > /dev/null

* ld180, and each select from the ck0 edge that opens its window
meas tran t_ld180    when v(ld180)=$&vmid rise=1 td=$&t_ck2 > /dev/null
meas tran t_sel0     when v(sel0)=$&vmid rise=1 td=$&t_ck0 > /dev/null
meas tran t_sel0_end when v(sel0)=$&vmid fall=1 td=$&t_sel0 > /dev/null
meas tran t_sel1     when v(sel1)=$&vmid rise=1 td=$&t_ck1 > /dev/null
meas tran t_sel2     when v(sel2)=$&vmid rise=1 td=$&t_ck2 > /dev/null
meas tran t_sel3     when v(sel3)=$&vmid rise=1 td=$&t_ck3 > /dev/null

* word clock, which must rise with this ld0 edge
meas tran t_word     when v(word_clk)=$&vmid rise=1 td=$&t_ck0 > /dev/null

* copies of ld0 and ld180 for the logic
meas tran t_lclk     when v(lclk)=$&vmid rise=1 td=$&t_ck0 > /dev/null
meas tran t_bank0    when v(bank_ck0)=$&vmid rise=1 td=$&t_ck0 > /dev/null
meas tran t_bank180  when v(bank_ck180)=$&vmid rise=1 td=$&t_ck2 > /dev/null

* ld0 period before and after it
meas tran t_ld0_prev when v(ld0)=$&vmid rise=2 td=$&t_release > /dev/null
meas tran t_ld0_next when v(ld0)=$&vmid rise=4 td=$&t_release > /dev/null

* divider supply over one word clock period
meas tran i_div avg i(Vdiv) from=1.3n to=2.58n > /dev/null

let ld_delay_ps       = (t_ld0 - t_ck0)*1e12
let ld180_delay_ps    = (t_ld180 - t_ck2)*1e12
let ld_edge_ps        = (t_ld0_high - t_ld0_low)*1e12
let sel0_delay_ps     = (t_sel0 - t_ck0)*1e12
let sel1_delay_ps     = (t_sel1 - t_ck1)*1e12
let sel2_delay_ps     = (t_sel2 - t_ck2)*1e12
let sel3_delay_ps     = (t_sel3 - t_ck3)*1e12
let sel_width_ps      = (t_sel0_end - t_sel0)*1e12
let word_clk_delay_ps = (t_word - t_ck0)*1e12
let lclk_delay_ps     = (t_lclk - t_ck0)*1e12
let bank_ck0_delay_ps = (t_bank0 - t_ck0)*1e12
let bank_ck180_delay_ps = (t_bank180 - t_ck2)*1e12
let divider_mw        = -i_div*vsup*1e3

* skew as the largest less the smallest select delay
let high01 = 0.5*(sel0_delay_ps + sel1_delay_ps + abs(sel0_delay_ps - sel1_delay_ps))
let high23 = 0.5*(sel2_delay_ps + sel3_delay_ps + abs(sel2_delay_ps - sel3_delay_ps))
let low01  = 0.5*(sel0_delay_ps + sel1_delay_ps - abs(sel0_delay_ps - sel1_delay_ps))
let low23  = 0.5*(sel2_delay_ps + sel3_delay_ps - abs(sel2_delay_ps - sel3_delay_ps))
let sel_skew_ps = 0.5*(high01 + high23 + abs(high01 - high23)) - 0.5*(low01 + low23 - abs(low01 - low23))

* Lock also needs ld0 to rise on the first ck0 edge after release. The
* comparisons use lt because < inside let is read as a redirection.
let lock_checks = (abs(t_ld0 - t_ld0_prev - 640p) lt 2p) + (abs(t_ld0_next - t_ld0 - 640p) lt 2p)
let lock_checks = lock_checks + (abs(t_first_ck - t_next_ck) lt 1p)
let lock_ok = 0
if lock_checks > 2.5
  let lock_ok = 1
end

print ld_delay_ps
print ld180_delay_ps
print ld_edge_ps
print sel0_delay_ps
print sel1_delay_ps
print sel2_delay_ps
print sel3_delay_ps
print sel_skew_ps
print sel_width_ps
print word_clk_delay_ps
print lclk_delay_ps
print bank_ck0_delay_ps
print bank_ck180_delay_ps
print divider_mw
print lock_ok
.endc

.end
