vicringmix power: active supply power, LO applied, RF terminated
* Full chain with LO 0 dBm; the supply current is averaged over 100 whole LO periods after
* 1 ns. The IREF source hangs on VDD, so vdd * i(VDD) includes the bias reference path.
.include cells/vicringmix.sp
.param vlo={0.5*sqrt(800*1e-3)}

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
VEN BIAS_EN 0 {vddd}
VCL CLAMP 0 0
RRFP RFP 0 50
RRFN RFN 0 50
VLOP LOPS 0 sin(0 {vlo} 77G 0 0 0)
VLON LONS 0 sin(0 {vlo} 77G 0 0 180)
RLOP LOPS LOP 50
RLON LONS LON 50
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p

XDUT VDD 0 VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP vicringmix

* 77 GHz transient: gear, and a time step held at 0.5 ps (26 points an LO period) by tmax; a loose
* trtol stops local truncation error from cutting the step further (at tt the gain moved 0.003 dB
* between 3 ns and 10 ns of settling, and each run costs about a third less). rshunt: 1 Tohm
* from every node to ground; without it one mismatch sample's operating point failed (offset
* bench, sample 5 at tt). The sparse solver, not KLU: with KLU the operating point failed at
* ss_2v375_125C, with this one it converged there and at sample 5.
.options method=gear reltol=1e-3 trtol=50 rshunt=1e12
.save i(VDD) v(VDD)
.tran 0.5p 2.3n 0.9n 0.5p
.control
run
* 100 LO periods: 1.0 ns to 1.0 ns + 100/77 GHz
meas tran idd avg i(VDD) from=1.0n to=2.2987n
let p = -idd*v(VDD)[0]*1e3
echo "supply_mw = $&p"
.endc
.end
