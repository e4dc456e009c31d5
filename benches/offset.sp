vicringmix offset: IF differential DC offset, LO applied, RF terminated, untrimmed
* One mismatch sample a run (signoff draws 20 fixed-seed samples at typical). The chain
* settles 3 ns with LO 0 dBm; the offset is the mean of v(IFP,IFN) over 1 ns (77 LO periods).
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
.save v(IFP) v(IFN)
.tran 0.5p 4n 3n 0.5p
.control
run
meas tran vp avg v(IFP) from=3n to=4n
meas tran vn avg v(IFN) from=3n to=4n
let vmv = (vp - vn)*1e3
echo "if_offset_mv = $&vmv"
.endc
.end
