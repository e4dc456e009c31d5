vicringmix pd: power-down supply current, bias reference path included
* EN low (BIAS_EN = 0 from the sequencer), LO and RF terminated. A 200 ns transient from the
* power-down operating point (an operating point alone can hide a latch left undecided); the
* current is averaged over the last 100 ns. The IREF source hangs on VDD, so i(VDD) includes it;
* the 1.2 V logic supply of the level shifters is added.
.include cells/vicringmix.sp

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
VEN BIAS_EN 0 0
VCL CLAMP 0 0
RRFP RFP 0 50
RRFN RFN 0 50
RLOP LOP 0 50
RLON LON 0 50
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p

XDUT VDD 0 VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP vicringmix

* rshunt: 1 Gohm from every node to ground. With 1 Tohm the operating point failed under the
* planted fault enable_phase (the macro on, clamp on, no LO) at ff_2v625_125C; with 1 Gohm it
* converged there and in the clean run. The shunts draw about 0.7 uA more from VDD at that
* corner (1.66 uA against 1.00 uA with 1 Tohm): counted in the figure, so it reads high.
* gminfactor 3, as in the chain's fixture (benches/chain.sp): with the level shifters' VDDD
* detector the operating point under enable_phase failed again at ff_2v625_125C (the macro on: the
* npn13G2's self-heating NaN at ngspice's first junction guess, then gmin steps of 10); with
* smaller gmin steps it converges and the fault reads 35.8 mA, as before the detector, and 34.2 mA
* with the detector's final cut (pd bench on patched copies, 2026-12-21 22:47 and 23:31 UTC).
.options method=gear rshunt=1e9 gminfactor=3
.save i(VDD) i(VDDD) v(xdut.xif.tail) v(xdut.xif.ea) v(xdut.xif.eb) v(xdut.xrf.e1p) v(xdut.xrf.e1n)
+ v(xdut.xrf.c1p) v(xdut.xrf.c1n) v(xdut.loe) v(xdut.locp) v(xdut.lobp) v(xdut.ifa) v(xdut.ifp_i)
.tran 0.2n 200n
.control
run
meas tran idd avg i(VDD) from=100n to=200n
meas tran iddd avg i(VDDD) from=100n to=200n
let ipd = -(idd + iddd)*1e6
echo "pd_current_ua = $&ipd"
* ---- nodes with no DC path of their own in power-down (review W5), information, no row: ifamp's
* tail and emitters, rfbuf's cascode node (CE collector, CB emitter) and the LO pair's emitters,
* at the end of the run; beside them the nodes they face across a junction
let pdn = vector(8)
let pdn[0] = v(xdut.xif.tail)[length(time)-1]
let pdn[1] = v(xdut.xif.ea)[length(time)-1]
let pdn[2] = v(xdut.xif.eb)[length(time)-1]
let pdn[3] = v(xdut.xrf.c1p)[length(time)-1]
let pdn[4] = v(xdut.xrf.c1n)[length(time)-1]
let pdn[5] = v(xdut.xrf.e1p)[length(time)-1]
let pdn[6] = v(xdut.loe)[length(time)-1]
let pdn[7] = v(xdut.ifa)[length(time)-1]
echo "power-down nodes, V (ifamp TAIL EA EB, rfbuf CE collectors +/-, CE emitter +, LOE, ring IFA): $&pdn"
let pdmin = vecmin(pdn)
let pdmax = vecmax(pdn)
echo "pd_node_min_v = $&pdmin"
echo "pd_node_max_v = $&pdmax"
.endc
.end
