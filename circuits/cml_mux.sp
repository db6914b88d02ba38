* ==============================================================================
* cml_mux.sp  gated 4:1 current-steering mux on the cell current source
* ==============================================================================

.subckt cml_mux d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 vbn outp outn vdd vss
+ params: w=1

* Fins per unit of weight
*   nswitch  18  at the slow corner's lowest pad (0.46 V) the source drain sits
*                at 0.23 V and the switch keeps 0.22 V, both above 0.2 V
*   nsource  28  1.9 mV threshold sigma a unit, for random INL at the fast corner
*   nnand     3  series pair, so the gate rises as fast as it falls
*   npand     2
*   nninv     3  drives 18 fins of switch gate a unit, edges under 10 ps at slow
*   npinv     3
.param nswitch = {w*18}
.param nsource = {w*28}
.param nnand   = {w*3}
.param npand   = {w*2}
.param nninv   = {w*3}
.param npinv   = {w*3}

* ------------------------------------------------------------------------------
* Gated branches
* ------------------------------------------------------------------------------
* gate_n<k> = d<k> and p<k> steers the cell current to outn, gate_p<k> = d<k>b
* and p<k> to outp.

* branch 0
Napn0    nand_n0   p0        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}  $ ends the pulse
Nbpn0    nand_n0   d0        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nann0    nand_n0   p0        stack_n0  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}  $ pulse nearest the output
Nbnn0    stack_n0  d0        vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipn0    gate_n0   nand_n0   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninn0    gate_n0   nand_n0   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsn0     outn      gate_n0   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}
Napp0    nand_p0   p0        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpp0    nand_p0   d0b       vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nanp0    nand_p0   p0        stack_p0  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnp0    stack_p0  d0b       vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipp0    gate_p0   nand_p0   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninp0    gate_p0   nand_p0   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsp0     outp      gate_p0   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}

* branch 1
Napn1    nand_n1   p1        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpn1    nand_n1   d1        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nann1    nand_n1   p1        stack_n1  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnn1    stack_n1  d1        vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipn1    gate_n1   nand_n1   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninn1    gate_n1   nand_n1   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsn1     outn      gate_n1   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}
Napp1    nand_p1   p1        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpp1    nand_p1   d1b       vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nanp1    nand_p1   p1        stack_p1  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnp1    stack_p1  d1b       vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipp1    gate_p1   nand_p1   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninp1    gate_p1   nand_p1   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsp1     outp      gate_p1   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}

* branch 2
Napn2    nand_n2   p2        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpn2    nand_n2   d2        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nann2    nand_n2   p2        stack_n2  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnn2    stack_n2  d2        vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipn2    gate_n2   nand_n2   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninn2    gate_n2   nand_n2   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsn2     outn      gate_n2   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}
Napp2    nand_p2   p2        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpp2    nand_p2   d2b       vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nanp2    nand_p2   p2        stack_p2  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnp2    stack_p2  d2b       vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipp2    gate_p2   nand_p2   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninp2    gate_p2   nand_p2   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsp2     outp      gate_p2   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}

* branch 3
Napn3    nand_n3   p3        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpn3    nand_n3   d3        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nann3    nand_n3   p3        stack_n3  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnn3    stack_n3  d3        vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipn3    gate_n3   nand_n3   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninn3    gate_n3   nand_n3   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsn3     outn      gate_n3   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}
Napp3    nand_p3   p3        vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nbpp3    nand_p3   d3b       vdd       vdd  pmos_slvt l=20n nfin={npand} asej={npand*2.9e-16} adej={npand*2.9e-16} psej={npand*1e-7} pdej={npand*1e-7}
Nanp3    nand_p3   p3        stack_p3  vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nbnp3    stack_p3  d3b       vss       vss  nmos_slvt l=20n nfin={nnand} asej={nnand*2.9e-16} adej={nnand*2.9e-16} psej={nnand*1e-7} pdej={nnand*1e-7}
Nipp3    gate_p3   nand_p3   vdd       vdd  pmos_slvt l=20n nfin={npinv} asej={npinv*2.9e-16} adej={npinv*2.9e-16} psej={npinv*1e-7} pdej={npinv*1e-7}
Ninp3    gate_p3   nand_p3   vss       vss  nmos_slvt l=20n nfin={nninv} asej={nninv*2.9e-16} adej={nninv*2.9e-16} psej={nninv*1e-7} pdej={nninv*1e-7}
Nsp3     outp      gate_p3   tail      vss  nmos_slvt l=20n nfin={nswitch} asej={nswitch*2.9e-16} adej={nswitch*2.9e-16} psej={nswitch*1e-7} pdej={nswitch*1e-7}

* ------------------------------------------------------------------------------
* Current source
* ------------------------------------------------------------------------------
Ncs       tail      vbn       vss       vss  nmos_slvt l=20n nfin={nsource} asej={nsource*2.9e-16} adej={nsource*2.9e-16} psej={nsource*1e-7} pdej={nsource*1e-7}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_nand_n0   nand_n0   vss  {cwire*cscale}
Cw_stack_n0  stack_n0  vss  {cwire*cscale}
Cw_gate_n0   gate_n0   vss  {cwire*cscale}
Cw_nand_p0   nand_p0   vss  {cwire*cscale}
Cw_stack_p0  stack_p0  vss  {cwire*cscale}
Cw_gate_p0   gate_p0   vss  {cwire*cscale}
Cw_nand_n1   nand_n1   vss  {cwire*cscale}
Cw_stack_n1  stack_n1  vss  {cwire*cscale}
Cw_gate_n1   gate_n1   vss  {cwire*cscale}
Cw_nand_p1   nand_p1   vss  {cwire*cscale}
Cw_stack_p1  stack_p1  vss  {cwire*cscale}
Cw_gate_p1   gate_p1   vss  {cwire*cscale}
Cw_nand_n2   nand_n2   vss  {cwire*cscale}
Cw_stack_n2  stack_n2  vss  {cwire*cscale}
Cw_gate_n2   gate_n2   vss  {cwire*cscale}
Cw_nand_p2   nand_p2   vss  {cwire*cscale}
Cw_stack_p2  stack_p2  vss  {cwire*cscale}
Cw_gate_p2   gate_p2   vss  {cwire*cscale}
Cw_nand_n3   nand_n3   vss  {cwire*cscale}
Cw_stack_n3  stack_n3  vss  {cwire*cscale}
Cw_gate_n3   gate_n3   vss  {cwire*cscale}
Cw_nand_p3   nand_p3   vss  {cwire*cscale}
Cw_stack_p3  stack_p3  vss  {cwire*cscale}
Cw_gate_p3   gate_p3   vss  {cwire*cscale}
Cw_tail      tail      vss  {cwire*cscale}
.ends cml_mux
