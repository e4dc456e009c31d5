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
.options method=gear rshunt=1e9
.save i(VDD) i(VDDD)
.tran 0.2n 200n
.control
run
meas tran idd avg i(VDD) from=100n to=200n
meas tran iddd avg i(VDDD) from=100n to=200n
let ipd = -(idd + iddd)*1e6
echo "pd_current_ua = $&ipd"
.endc
.end
