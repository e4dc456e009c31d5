vicringmix offset: IF differential DC offset, LO applied, RF terminated, untrimmed
* One mismatch sample a run (signoff draws 20 fixed-seed samples at typical). The chain
* settles 4 ns with LO 0 dBm; the offset is the mean of v(IFP,IFN) over 2 ns (154 LO periods).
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

.options method=gear reltol=1e-4
.save v(IFP) v(IFN)
.tran 0.5p 6n 4n 0.5p
.control
run
meas tran vos avg v(IFP,IFN) from=4n to=6n
let vmv = vos*1e3
echo "if_offset_mv = $&vmv"
.endc
.end
