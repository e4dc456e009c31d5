vicringmix gain: transducer conversion gain, RF 77.1 GHz at -40 dBm, LO 77 GHz at 0 dBm
* Full chain at one corner. RF and LO are 100 ohm differential sources (50 ohm a side);
* the IF load is 100 ohm differential with 0.3 pF a side. The sequencer's outputs are held
* at their active levels (BIAS_EN high, CLAMP low). 10 ns settle, then a 10 ns window
* (770 LO and 771 RF cycles: coherent), Fourier of v(IFP,IFN) at 100 MHz.
.include cells/vicringmix.sp
.param prf_dbm=-40
* source EMF, peak, a side: P_av = Vemf_diff^2 / (8 * 100 ohm)
.param vrf={0.5*sqrt(800*1e-3*10**(prf_dbm/10))}
.param vlo={0.5*sqrt(800*1e-3)}

* ---- supplies and reference
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
VEN BIAS_EN 0 {vddd}
VCL CLAMP 0 0

* ---- RF and LO sources, IF load
VRFP RFPS 0 sin(0 {vrf} 77.1G 0 0 0)
VRFN RFNS 0 sin(0 {vrf} 77.1G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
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
.tran 0.5p 20n 10n 0.5p
.control
run
linearize v(IFP) v(IFN)
let vd = v(IFP) - v(IFN)
let w = 2*pi*100e6
let re = 2*mean(vd*cos(w*time))
let im = 2*mean(vd*sin(w*time))
let vif = sqrt(re^2 + im^2)
* P_IF into 100 ohm; P_av of the RF source
let pif = vif^2/(2*100)
let pav = 1e-7
let g = 10*log10(pif/pav)
echo "conv_gain_db = $&g"
let vdc = mean(vd)
echo "IF DC offset in this run: $&vdc V"
.endc
.end
