* chain: the fixture that the chain benches share (included by gain, soa, offset, power, p1db).
* Supplies, the 50 uA reference (a source from VDD with PMOS compliance), the sequencer's outputs
* held at their active levels (BIAS_EN high, CLAMP low), LO 0 dBm at 77 GHz from a 100 ohm
* differential source, the IF load (100 ohm differential, 0.3 pF a side) and the macro. Each
* bench adds its RF source or termination (nodes RFP, RFN), what it saves, its run and measures.
.include cells/vicringmix.sp
* LO source EMF, peak, a side: P_av = Vemf_diff^2 / (8 * 100 ohm) = 0 dBm
.param vlo={0.5*sqrt(800*1e-3)}
* LO frequency: 77 GHz in the sign-off; make band moves it with the gain bench's RF (signoff sim --at).
* Only the gain bench takes another: the offset and power benches' windows count 77 GHz periods.
.param f_lo=77G

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
VEN BIAS_EN 0 {vddd}
VCL CLAMP 0 0
VLOP LOPS 0 sin(0 {vlo} {f_lo} 0 0 0)
VLON LONS 0 sin(0 {vlo} {f_lo} 0 0 180)
RLOP LOPS LOP 50
RLON LONS LON 50
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p

XDUT VDD 0 VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP vicringmix

* 77 GHz transient: the trapezoidal rule, and a time step held at 0.25 ps (52 points an LO period)
* by each deck's tmax. At 0.5 ps gear's damping took about 1 dB out of the 77 GHz tanks, and the
* trapezoidal rule's phase error still detuned them by 0.15 dB at ss_2v375_125C; at 0.25 ps the gain
* lies within 0.04 dB of half that step (row gain_step_error; doc/failures.md, "The 77 GHz
* transients had not converged in the time step"). A loose trtol stops local truncation error
* from cutting the step further. rshunt: 1 Tohm from every node to ground; without it one mismatch
* sample's operating point failed (offset bench, sample 5 at tt). The solver is the sparse one
* here; power and p1db (tt only) add KLU (.options klu), about 16 % less time a run; gain and soa,
* at the five corners, stay on the sparse solver since KLU's operating point failed at
* ff_2v625_125C with the coils' skin-effect ladder (doc/failures.md). The offset bench keeps the
* sparse solver: with KLU, mismatch sample 12's operating point failed (singular matrix; CI of
* 2026-12-21 04:22-04:38 UTC), as the first cut's did at ss_2v375_125C.
* gminfactor: the operating point comes out of ngspice's dynamic gmin stepping at every corner
* (its first Newton run meets NaN from the npn13G2's self-heating at ngspice's initial junction
* guess); with the default factor of 10 the stepping failed at ff, 2.375 V, 125 C, and every later
* method started from NaN. A factor of 3 takes smaller gmin steps (doc/failures.md, "Crossings").
.options method=trap reltol=1e-3 trtol=50 rshunt=1e12 gminfactor=3
