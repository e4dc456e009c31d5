vicringmix stab: damping of the least-damped mode of the biased chain after short kicks
* Full chain at one corner, biased (BIAS_EN high, CLAMP low), no LO and no RF: the LO and RF
* inputs end in their 100 ohm differential sources (50 ohm a side), the IF in 100 ohm || 0.3 pF a
* side. Four current pulses of 2 ps (1 ps edges, 2 mA) kick the LO inputs differentially (20 ps)
* and in common mode (30 ps), then the RF inputs likewise (40 and 50 ps). Watched: the LO pair's
* collectors and the ring's gates (the core's pins) and rfbuf's collectors, each through an
* ideal two-stage 10 GHz high-pass (E-source buffers, RC), so that the bias's slow settling does
* not count. The post script benches/stab_fit.py fits each node's ring-down in two early windows
* (0.1-0.6 and 0.6-1.1 ns) as damped sinusoids and prints q_max, the quality factor
* Q = pi f / sigma of the least-damped mode within 10-200 GHz (amplitude ~ exp(-sigma t)), and
* its frequency; a mode that does not decay prints 1e6. A reading counts only where two nodes or
* two windows show its frequency (within 2 %), and a Q over the limit only once a later window
* reads it over the limit too (review X2: a pole at one node in the first window had set the
* figure at a crossing), so the run goes on to 1.4 ns for a third window (1.1-1.4 ns) that
* confirms what the second reads: 0.3 ns more, about 6 s a run (24.7 s against 31.0 s at tt, the
* two decks side by side, 2026-12-21 21:42 UTC).
* The limit (row stab_q, at most 40): a mode of a passive network stores as much electric as
* magnetic energy, so Q = sum(w L_i |I_i|^2) / sum(R_i |I_i|^2) over its inductive elements (a
* lossy capacitor only adds to the sum below): a weighted mean of those elements' own Q, never
* above the largest. Each coil (cells/coil.sp, loss ~ sqrt(f)) has Q 11.5 at 44 GHz, 15 at
* 77 GHz and 23.6 at 200 GHz; the plate and feed inductance of the kit's cap_rfcmim (Lmim and
* Rmim, capacitors_mod.lib) about 9-17 at 77 GHz. The routes (cells/wire.sp, R held at its
* 77 GHz skin value, so their Q grows as f) are better inductors, and each watched network is a
* coil with its routes in series: rfbuf's collector (Lc 39 pH, 42 pH of route), the LO pair's
* collector (150 pH, 23 pH), the gate (Lg, 31 pH a side, 31 pH). Those loops reach Q 16-19 at
* 77 GHz and 27-36 at 200 GHz (doc/coil_ladder.md), so no passive mode of them exceeds 36 below
* 200 GHz; a mode above 40 takes its energy from a transistor (the LO pair's Cbc loop without
* its neutralisation, reviews V3 and W3). The widest routes alone (18 um TopMetal2 input lines,
* Q 63 at 77 GHz) end in the 50 ohm sources.
* The deck reads three reference resonators (parallel RLC through the same high-pass, on their
* own kicks, no tie to the chain) of Q 30 at 44 and 77 GHz and Q 300 at 77 GHz; the post script
* stops the bench unless it reads each within 2 %, so the trapezoidal integration at 0.5 ps and
* the fit are checked in every run: 30.09, 30.29 and 302.9 against 29.99, 29.99 and 300.0 at every
* corner (2026-12-21 13:57-13:59 UTC).
* Figures (signoff sim of this deck, 1.4 ns, with the counting rule, 2026-12-21 21:44-21:48 UTC):
* q_max 9.82 (tt), 10.33 (ss_2v375_m40C), 12.41 (ss_2v375_125C), 11.26 (ff_2v625_m40C), 11.83
* (ff_2v625_125C); 33.4 at the crossing ff MOS, bcs HBT, res and cap wcs, 2.625 V, -40 C
* (163.46 GHz, the product of the 81.74 GHz mode of Q 33.2-33.4; 166.9 from one pole at one node
* before the rule); at kneut 1.3 at ff_2v625_m40C 223.6 (81.79 GHz, 21:40 UTC); the planted fault
* neutralisation_dropped 1e6 at tt, ff_2v625_m40C and ff_2v625_125C, 225 at ss_2v375_m40C, 29.3 at
* ss_2v375_125C (21:46-21:48 UTC).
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

* ---- reference resonators: parallel RLC, L 100 pH, C for f0, R = Q w0 L; kicked at 20 ps; the
* high-pass outputs are HR*, since node names ignore case (r44 and R44 are one node)
.param w44={2*3.14159265*44e9}
.param w77={2*3.14159265*77e9}
LR44 r44 0 100p
CR44 r44 0 {1/(w44*w44*100p)}
RR44 r44 0 {30*w44*100p}
IKR44 0 r44 pulse(0 2m 20p 1p 1p 2p 10n)
LR77 r77 0 100p
CR77 r77 0 {1/(w77*w77*100p)}
RR77 r77 0 {30*w77*100p}
IKR77 0 r77 pulse(0 2m 20p 1p 1p 2p 10n)
LR77H r77h 0 100p
CR77H r77h 0 {1/(w77*w77*100p)}
RR77H r77h 0 {300*w77*100p}
IKR77H 0 r77h pulse(0 2m 20p 1p 1p 2p 10n)
XHR1 r44 HR44 hp2
XHR2 r77 HR77 hp2
XHR3 r77h HR77H hp2

* Trapezoidal integration, step held at 0.5 ps: gear's second order at 0.5 ps damps a 77 GHz
* mode by itself as a Q of about 160 would, and passes an oscillator (a parallel RLC of Q 300 at
* 77 GHz kept 0.006 of its amplitude over 2.3 ns with gear, exact 0.16); the trapezoidal rule
* keeps an undamped mode's amplitude. rshunt as in the chain's fixture. The sparse solver, not KLU:
* with KLU the operating point failed at ff_2v625_125C once the coils had their skin-effect ladder
* (2026-12-21 13:30 UTC; doc/failures.md), and the run is short. gminfactor 3 as in the chain's
* fixture: the operating point at ff, 2.375 V, 125 C (a crossing) failed without it.
.options method=trap reltol=1e-3 trtol=50 rshunt=1e12 gminfactor=3
.save v(H1) v(H2) v(H3) v(H4) v(H5) v(H6) v(HR44) v(HR77) v(HR77H)
* 1.4 ns: W1, W2 and the confirming W3 of benches/stab_fit.py
.tran 0.5p 1.4n 0 0.5p
.control
alterparam lobuf kneut=$&kneut_v
reset
echo "neutralisation scale kneut = $&kneut_v"
run
linearize v(H1) v(H2) v(H3) v(H4) v(H5) v(H6) v(HR44) v(HR77) v(HR77H)
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata stab_wave.txt v(H1) v(H2) v(H3) v(H4) v(H5) v(H6) v(HR44) v(HR77) v(HR77H)
.endc
.end
