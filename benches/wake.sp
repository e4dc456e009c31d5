vicringmix wake: enable edge to READY with seq.sv in d_cosim, and the enable fall
* From power-down: EN rises at 40 ns (between clock edges, as before at 100 ns); seq.sv (Icarus, through d_cosim) raises BIAS_EN, holds
* CLAMP 18 cycles of the 50 MHz clock and then asserts READY. The bridges swing to {vddd} with
* 100 ps edges (review R12). LO source off with its buffer biased, RF terminated. At READY every
* bias current must be within 2 % of its value at 710 ns (about 240 ns after READY; in the first
* cut every bias read the same within 0.01 % at 1090 ns) and the IF common mode within 10 mV.
* EN falls at 720 ns (second review of the plan, case 1): the run ends at 880 ns, 160 ns into
* power-down (the last turn-off edge, the tails', comes about 8 ns after the rails'), and every
* npn13G2 Vce and the ring's Vgs and Vgd are watched over the whole run, both edges included.
.include cells/vicringmix.sp
.include cells/vddok.sp

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
RRFP RFP 0 50
RRFN RFN 0 50
RLOP LOP 0 50
RLON LON 0 50
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p

* ---- the sequencer in d_cosim, at the logic supply {vddd}
* The 50 MHz clock is a sine about the bridge's threshold: its crossings at 10, 30, 50 ns ... are
* the rising edges, as the pulse source's were. The clock drives only the bridge; a pulse
* source set an analog breakpoint at each of its 100 ps edges, and each breakpoint restarted
* the integrator while the rails ramped: about 1,000 time steps an edge, and 556 s against
* 302 s for the whole run at tt (same figures within 0.06 ns and 6 mV; doc/failures.md).
VCLK CLK 0 sin({vddd/2} {vddd/2} 50meg 0 0 180)
VRST RST_N 0 pwl(0 0 15n 0 15.1n {vddd})
VEN EN 0 pwl(0 0 40n 0 40.1n {vddd} 720n {vddd} 720.1n 0)
* VDD_OK from the VDD-present cell beside the sequencer (VDD is up from the start: VDD_OK high)
XOK VDD VDD_OK VDDD 0 vddok
AIN [CLK RST_N EN VDD_OK] [DCLK DRST DEN DOK] adc_in
.model adc_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ASEQ [DCLK DRST DEN DOK] [DBIAS DCLAMP DREADY] seqm
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
AOUT [DBIAS DCLAMP DREADY] [BIAS_EN CLAMP READY] dac_out
.model dac_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

XDUT VDD 0 VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP vicringmix

* rshunt: 1 Tohm from every node to ground, for a robust operating point (see gain.sp).
* chgtol: the charge below which the truncation-error test turns absolute, 100 fC (the default
* is 10 fC). With the default, the tiny charges of the nodes that sit near 0 V once the rails
* collapse held the step near 0.1 ps for thousands of points after the tails stopped, for no
* waveform that any figure reads: 1472 s at ss_2v375_m40C under a full load, against 178 s, and
* every figure within 0.4 ns, 0.01 % of bias, 0.002 mV, 2 mV of Vce and 11 mV of Vgs of runs
* with the default (doc/failures.md, "CI time"). tmax (0.5 ns) still bounds the step.
.options method=gear rshunt=1e12 chgtol=1e-13
* bias currents: IF tail, LO tail, RF buffer's two CE collectors
.save v(EN) v(BIAS_EN) v(CLAMP) v(READY) v(VDDD) v(IFP) v(IFN) v(xdut.ifp_i) v(xdut.ifn_i)
+ @n.xdut.xif.xmt1.nsg13_lv_nmos[ids] @n.xdut.xlo.xmt.nsg13_hv_nmos[ids]
+ @q.xdut.xrf.xq1p.qnpn13g2[ic] @q.xdut.xrf.xq1n.qnpn13g2[ic]
+ v(xdut.xrf.c1p) v(xdut.xrf.e1p) v(xdut.xrf.c1n) v(xdut.xrf.e1n)
+ v(xdut.xrf.c2p) v(xdut.xrf.c2n) v(xdut.vbce) v(xdut.xrf.eref)
+ v(xdut.locp) v(xdut.locn) v(xdut.loe) v(xdut.xif.ea) v(xdut.xif.eb)
+ v(xdut.ga) v(xdut.gb) v(xdut.rfa) v(xdut.rfb) v(xdut.ifa) v(xdut.ifb) v(xdut.xif.tail)
.tran 0.1n 880n 0 0.5n
.control
run
let half = v(VDDD)[0]/2
meas tran ten when v(EN)=$&half rise=1
meas tran trdy when v(READY)=$&half rise=1
let twake = (trdy - ten)*1e9
echo "wake_ns = $&twake"
* ---- bias currents at READY against their values at 710 ns (settled, before EN falls)
let ib = vector(4)
meas tran i0r find @n.xdut.xif.xmt1.nsg13_lv_nmos[ids] at=$&trdy
meas tran i0f find @n.xdut.xif.xmt1.nsg13_lv_nmos[ids] at=710n
meas tran i1r find @n.xdut.xlo.xmt.nsg13_hv_nmos[ids] at=$&trdy
meas tran i1f find @n.xdut.xlo.xmt.nsg13_hv_nmos[ids] at=710n
meas tran i2r find @q.xdut.xrf.xq1p.qnpn13g2[ic] at=$&trdy
meas tran i2f find @q.xdut.xrf.xq1p.qnpn13g2[ic] at=710n
meas tran i3r find @q.xdut.xrf.xq1n.qnpn13g2[ic] at=$&trdy
meas tran i3f find @q.xdut.xrf.xq1n.qnpn13g2[ic] at=710n
let ib[0] = abs(i0r/i0f - 1)*100
let ib[1] = abs(i1r/i1f - 1)*100
let ib[2] = abs(i2r/i2f - 1)*100
let ib[3] = abs(i3r/i3f - 1)*100
let iberr = vecmax(ib)
echo "bias errors at READY, % (IF tail, LO tail, RF CE+, RF CE-): $&ib"
echo "bias_error_pct = $&iberr"
* ---- IF common mode at READY against its settled value
let cm = (v(IFP) + v(IFN))/2
meas tran cmr find cm at=$&trdy
meas tran cmf find cm at=710n
let cmerr = abs(cmr - cmf)*1e3
echo "ifcm_error_mv = $&cmerr"
* ---- npn13G2 Vce over the whole run: power-down, wake, active, enable fall, power-down
let vce = vector(9)
let vce[0] = vecmax(v(xdut.xrf.c1p) - v(xdut.xrf.e1p))
let vce[1] = vecmax(v(xdut.xrf.c1n) - v(xdut.xrf.e1n))
let vce[2] = vecmax(v(xdut.xrf.c2p) - v(xdut.xrf.c1p))
let vce[3] = vecmax(v(xdut.xrf.c2n) - v(xdut.xrf.c1n))
let vce[4] = vecmax(v(xdut.vbce) - v(xdut.xrf.eref))
let vce[5] = vecmax(v(xdut.locp) - v(xdut.loe))
let vce[6] = vecmax(v(xdut.locn) - v(xdut.loe))
let vce[7] = vecmax(v(xdut.ifn_i) - v(xdut.xif.ea))
let vce[8] = vecmax(v(xdut.ifp_i) - v(xdut.xif.eb))
let vcemax = vecmax(vce)
echo "Vce peaks (rfbuf CE+ CE- CB+ CB- ref, LO pair +/-, IF pair A/B): $&vce"
echo "vce_max_v = $&vcemax"
* when each Vce peak falls, ns, same order (information for the crossings record, no figure)
let tvce = vector(9)
let vcek = v(xdut.xrf.c1p) - v(xdut.xrf.e1p)
meas tran tpk0 max_at vcek
let tvce[0] = tpk0*1e9
let vcek = v(xdut.xrf.c1n) - v(xdut.xrf.e1n)
meas tran tpk1 max_at vcek
let tvce[1] = tpk1*1e9
let vcek = v(xdut.xrf.c2p) - v(xdut.xrf.c1p)
meas tran tpk2 max_at vcek
let tvce[2] = tpk2*1e9
let vcek = v(xdut.xrf.c2n) - v(xdut.xrf.c1n)
meas tran tpk3 max_at vcek
let tvce[3] = tpk3*1e9
let vcek = v(xdut.vbce) - v(xdut.xrf.eref)
meas tran tpk4 max_at vcek
let tvce[4] = tpk4*1e9
let vcek = v(xdut.locp) - v(xdut.loe)
meas tran tpk5 max_at vcek
let tvce[5] = tpk5*1e9
let vcek = v(xdut.locn) - v(xdut.loe)
meas tran tpk6 max_at vcek
let tvce[6] = tpk6*1e9
let vcek = v(xdut.ifn_i) - v(xdut.xif.ea)
meas tran tpk7 max_at vcek
let tvce[7] = tpk7*1e9
let vcek = v(xdut.ifp_i) - v(xdut.xif.eb)
meas tran tpk8 max_at vcek
let tvce[8] = tpk8*1e9
echo "Vce peak times, ns: $&tvce"
* ---- ring Vgs and Vgd (absolute) over the whole run, both edges
let vg = vector(8)
let vg[0] = vecmax(abs(v(xdut.ga) - v(xdut.rfa)))
let vg[1] = vecmax(abs(v(xdut.ga) - v(xdut.ifa)))
let vg[2] = vecmax(abs(v(xdut.ga) - v(xdut.rfb)))
let vg[3] = vecmax(abs(v(xdut.ga) - v(xdut.ifb)))
let vg[4] = vecmax(abs(v(xdut.gb) - v(xdut.rfa)))
let vg[5] = vecmax(abs(v(xdut.gb) - v(xdut.ifb)))
let vg[6] = vecmax(abs(v(xdut.gb) - v(xdut.rfb)))
let vg[7] = vecmax(abs(v(xdut.gb) - v(xdut.ifa)))
let vgsmax = vecmax(vg)
echo "vgs_max_v = $&vgsmax"
* ---- nodes with no DC path of their own in power-down (review W5), information, no row: at the
* run's end, 160 ns after the enable fall: ifamp's tail and emitters, rfbuf's cascode nodes (CE
* collector, CB emitter) and CE emitter, the LO pair's emitters, the ring's IF node
let pdn = vector(8)
let pdn[0] = v(xdut.xif.tail)[length(time)-1]
let pdn[1] = v(xdut.xif.ea)[length(time)-1]
let pdn[2] = v(xdut.xif.eb)[length(time)-1]
let pdn[3] = v(xdut.xrf.c1p)[length(time)-1]
let pdn[4] = v(xdut.xrf.c1n)[length(time)-1]
let pdn[5] = v(xdut.xrf.e1p)[length(time)-1]
let pdn[6] = v(xdut.loe)[length(time)-1]
let pdn[7] = v(xdut.ifa)[length(time)-1]
echo "power-down nodes at 880 ns, V (ifamp TAIL EA EB, rfbuf CE collectors +/-, CE emitter +, LOE, ring IFA): $&pdn"
let pdmin = vecmin(pdn)
let pdmax = vecmax(pdn)
echo "pd_node_min_v = $&pdmin"
echo "pd_node_max_v = $&pdmax"
* ---- the datasheet's waveform (no figure): EN, BIAS_EN, CLAMP, READY, the IF common mode and
* the IF tail current on a 1 ns grid (881 points, about 70 kB), written to wake_wave.txt in the
* run folder; make datasheet plots it. Linear interpolation of the run's own points, after every
* figure above.
let ifcm = (v(IFP) + v(IFN))/2
let itail = @n.xdut.xif.xmt1.nsg13_lv_nmos[ids]
set wplot = $curplot
setplot new
compose tw start=0 stop=880e-9 step=1e-9
setscale tw
let en = interpolate({$wplot}.v(EN))
let bias_en = interpolate({$wplot}.v(BIAS_EN))
let clamp = interpolate({$wplot}.v(CLAMP))
let ready = interpolate({$wplot}.v(READY))
let ifcm = interpolate({$wplot}.ifcm)
let itail = interpolate({$wplot}.itail)
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata wake_wave.txt en bias_en clamp ready ifcm itail
.endc
.end
