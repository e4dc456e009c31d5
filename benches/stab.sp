vicringmix stab: ring-down of the biased chain after short kicks into the LO and RF inputs
* Full chain at one corner, biased (BIAS_EN high, CLAMP low), no LO and no RF: the LO and RF
* inputs end in their 100 ohm differential sources (50 ohm a side), the IF in 100 ohm || 0.3 pF a
* side. Four current pulses of 2 ps (1 ps edges, 2 mA) kick the LO inputs differentially (20 ps)
* and in common mode (30 ps), then the RF inputs likewise (40 and 50 ps). Watched: the LO pair's
* collectors and the ring's gates (the core's pins) and rfbuf's collectors, each through an
* ideal two-stage 10 GHz high-pass (E-source buffers, RC), so that the bias's slow settling does
* not count. decay_ratio: over the six nodes, the largest ratio of the late amplitude (2.5-3 ns)
* to the early amplitude (0.2-0.5 ns) of the same node; a stage that rings on, or grows, fails.
* A mode of quality factor Q at f keeps exp(-pi f t / Q) of its amplitude over the t = 2.3 ns
* between the windows' peaks: Q = 300 keeps 0.16 at 77 GHz and 0.35 at 44 GHz (review V3). Two
* kicked parallel RLC of Q = 300 at 77 and 44 GHz, watched like the six nodes, read 0.161 and
* 0.349 in this deck (tt, one run, 2026-12-20 22:34 UTC; not part of the bench).
.include cells/vicringmix.sp
* kneut scales lobuf's neutralisation capacitors (1 in the sign-off; 0.7 and 1.3 for the record of
* make stab-neutralisation, through signoff sim --at kneut=...)
.param kneut=1
.csparam kneut_v={kneut}

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
VEN BIAS_EN 0 {vddd}
VCL CLAMP 0 0
RRFP RFP 0 50
RRFN RFN 0 50
RLOP LOP 0 50
RLON LON 0 50
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p

XDUT VDD 0 VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP vicringmix

* ---- kicks: about 6 fC each, tens of mV at the watched nodes (after the high-pass)
IKLD LON LOP pulse(0 2m 20p 1p 1p 2p 10n)
IKLCP 0 LOP pulse(0 2m 30p 1p 1p 2p 10n)
IKLCN 0 LON pulse(0 2m 30p 1p 1p 2p 10n)
IKRD RFN RFP pulse(0 2m 40p 1p 1p 2p 10n)
IKRCP 0 RFP pulse(0 2m 50p 1p 1p 2p 10n)
IKRCN 0 RFN pulse(0 2m 50p 1p 1p 2p 10n)

* ---- ideal 10 GHz high-pass, two stages (1 kohm, 15.9 fF), one a watched node
.subckt hp2 IN OUT
E1 a 0 IN 0 1
C1 a b 15.915f
R1 b 0 1k
E2 c 0 b 0 1
C2 c OUT 15.915f
R2 OUT 0 1k
.ends hp2
XH1 xdut.locp H1 hp2
XH2 xdut.locn H2 hp2
XH3 xdut.ga H3 hp2
XH4 xdut.gb H4 hp2
XH5 xdut.xrf.c2p H5 hp2
XH6 xdut.xrf.c2n H6 hp2

* Trapezoidal integration, step held at 0.5 ps: gear's second order at 0.5 ps damps a 77 GHz
* mode by itself as a Q of about 160 would, and passes an oscillator (the 77 GHz resonator above
* read 0.006 with gear); the trapezoidal rule keeps an undamped mode's amplitude. rshunt as in
* the chain's fixture, and KLU as in the benches at the five corners (benches/chain.sp).
.options method=trap reltol=1e-3 trtol=50 rshunt=1e12 klu
.save v(H1) v(H2) v(H3) v(H4) v(H5) v(H6)
.tran 0.5p 3n 0 0.5p
.control
alterparam lobuf kneut=$&kneut_v
reset
echo "neutralisation scale kneut = $&kneut_v"
run
let early = vector(6)
let late = vector(6)
let peak = vector(6)
let inkick = time le 0.2n
let inearly = (time ge 0.2n) and (time le 0.5n)
let inlate = (time ge 2.5n) and (time le 3n)
let k = 0
foreach n H1 H2 H3 H4 H5 H6
  let a = abs(v($n))
  let peak[k] = vecmax(a*inkick)
  let early[k] = vecmax(a*inearly)
  let late[k] = vecmax(a*inlate)
  let k = k + 1
end
let ratio = late/early
let dr = vecmax(ratio)
echo "kick peaks (0-0.2 ns), V: $&peak"
echo "early amplitudes, V (LO collectors +/-, gates A/B, rfbuf collectors +/-): $&early"
echo "late amplitudes, V: $&late"
echo "decay_ratio = $&dr"
.endc
.end
