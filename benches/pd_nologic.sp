vicringmix pd_nologic: the macro without its logic supply, three supply sequences
* Three copies of the macro in one transient, each from every node at 0 V (uic: no operating
* point, so no latch is left where a failed operating point would leave it), each with its own
* supplies; LO and RF terminated, LO off. A phase's VDD current is i(VDDx), the IREF source
* included (it hangs on VDDx), averaged over its last 100 ns; BIASENH and CLAMPH are the level
* shifters' outputs, their peaks over the same window.
*   A  VDD first with VDDD at 0 V (phase a1, to 0.55 us), then VDDD with EN low (a2, to 1.15 us)
*   B  VDDD first with EN high (phase b1, to 0.55 us, VDD at 0 V), then VDD (to 1.15 us): the
*      sequencer in d_cosim behind the VDD-present cell vddok; READY's level in b1 is read
*      before VDD is up, and its rise after VDD is printed
*   C  the macro awake with its clamp held (BIAS_EN and CLAMP high from 0.2 us, so both level
*      shifters' latches are on), then VDDD removed (0.55-0.65 us; phase c2 to 1.15 us)
* Each phase is read over its last 100 ns, 400 ns after its ramp ends: the detector in the
* level shifters takes 150-300 ns from the start of VDDD's fall (scratch runs of the shifter
* alone, ff_2v625_125C and ss_2v375_m40C, 2026-12-21 21:21 UTC).
* The logic of A and C is the sequencer's output as the pins see it: BIAS_EN and CLAMP follow
* VDDD (the sequencer's supply), so they fall with it; one d_cosim instance (B) is all that
* Icarus allows in one run.
* Rows (the project's own): the VDD current and both levels in a1, a2 and c2 (VDDD absent or EN
* low), and READY in b1.
.include cells/vicringmix.sp
.include cells/vddok.sp

* ---- supplies: 100 ns ramps; A: VDD at 0.05 us, VDDD at 0.55 us; B: VDDD at 0.05 us, VDD at
* 0.55 us; C: both at 0.05 us, VDDD down at 0.55 us
VDDA VDDA 0 pwl(0 0 0.05u 0 0.15u {vdd})
VDDDA VDDDA 0 pwl(0 0 0.55u 0 0.65u {vddd})
VDDB VDDB 0 pwl(0 0 0.55u 0 0.65u {vdd})
VDDDB VDDDB 0 pwl(0 0 0.05u 0 0.15u {vddd})
VDDC VDDC 0 pwl(0 0 0.05u 0 0.15u {vdd})
VDDDC VDDDC 0 pwl(0 0 0.05u 0 0.15u {vddd} 0.55u {vddd} 0.65u 0)
BIREFA VDDA IREFA I = 50u*tanh((V(VDDA)-V(IREFA))/0.2)
BIREFB VDDB IREFB I = 50u*tanh((V(VDDB)-V(IREFB))/0.2)
BIREFC VDDC IREFC I = 50u*tanh((V(VDDC)-V(IREFC))/0.2)

* ---- A: EN low throughout, so the sequencer holds BIAS_EN and CLAMP at 0 V
VBENA BIAS_ENA 0 0
VCLA CLAMPA 0 0

* ---- B: the sequencer in d_cosim (as in the wake bench), EN high once VDDD is up; VDD_OK from
* the VDD-present cell on VDDDB
VCLK CLK 0 sin({vddd/2} {vddd/2} 50meg 0 0 180)
VRST RST_N 0 pwl(0 0 0.18u 0 0.1801u {vddd})
VEN EN 0 pwl(0 0 0.2u 0 0.2001u {vddd})
XOKB VDDB VDD_OK VDDDB 0 vddok
AIN [CLK RST_N EN VDD_OK] [DCLK DRST DEN DOK] adc_in
.model adc_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ASEQ [DCLK DRST DEN DOK] [DBIAS DCLAMP DREADY] seqm
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
AOUT [DBIAS DCLAMP DREADY] [BIAS_ENB CLAMPB READY] dac_out
.model dac_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* ---- C: the sequencer's outputs in the clamp phase of a wake-up (EN at 0.2 us, BIAS_EN and CLAMP
* high), held there, on VDDD: both fall with the logic supply
* (the steps are PWL sources, so the solver gets their breakpoints; a step inside a B source's
* expression gave none, and the time step collapsed at it)
VENC ENC 0 pwl(0 0 0.2u 0 0.2001u 1)
VCLC CLC 0 pwl(0 0 0.2u 0 0.2001u 1)
BBENC BIAS_ENC 0 V = V(VDDDC)*V(ENC)
BCLC CLAMPC 0 V = V(VDDDC)*V(CLC)

.subckt loads RFP RFN LOP LON IFP IFN
RRFP RFP 0 50
RRFN RFN 0 50
RLOP LOP 0 50
RLON LON 0 50
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p
.ends loads
XLDA RFPA RFNA LOPA LONA IFPA IFNA loads
XLDB RFPB RFNB LOPB LONB IFPB IFNB loads
XLDC RFPC RFNC LOPC LONC IFPC IFNC loads

XA VDDA 0 VDDDA RFPA RFNA LOPA LONA IFPA IFNA IREFA BIAS_ENA CLAMPA vicringmix
XB VDDB 0 VDDDB RFPB RFNB LOPB LONB IFPB IFNB IREFB BIAS_ENB CLAMPB vicringmix
XC VDDC 0 VDDDC RFPC RFNC LOPC LONC IFPC IFNC IREFC BIAS_ENC CLAMPC vicringmix

* rshunt 1 Tohm (as the wake bench): no operating point is solved (uic), and its current is under
* 3 nA a copy. tmax 0.5 ns (as the wake bench): with 2 and 10 ns the step met the detector's snap
* (an edge with no breakpoint) from far off, collapsed, and the run stopped ("timestep too small"
* at an npn13G2 of ifamp or rfbuf, ss_2v375_m40C, runs of 2026-12-21 21:40-22:25 UTC); with 1 ns
* the mismatch samples there stopped the same way. xtrtol 7 keeps the truncation-error tolerance
* that ngspice otherwise cuts to 1 once XSPICE devices are in the deck (with it cut, 1 ns stopped
* too, and 0.5 ns took over 7 minutes): every figure here is a level after 400 ns of settling,
* and READY's time is information.
.options method=gear rshunt=1e12 chgtol=1e-13 xtrtol=7
.save i(VDDA) i(VDDB) i(VDDC) v(xa.biasenh) v(xa.clamph) v(xb.biasenh) v(xb.clamph)
+ v(xc.biasenh) v(xc.clamph) v(READY) v(VDDB) v(VDDDB)
.tran 0.1n 1.15u 0 0.5n uic
.control
run
* levels as magnitudes: a node pulled to 0 V reads a few uV either side of it
let mab = abs(v(xa.biasenh))
let mac = abs(v(xa.clamph))
let mbb = abs(v(xb.biasenh))
let mbc = abs(v(xb.clamph))
let mcb = abs(v(xc.biasenh))
let mcc = abs(v(xc.clamph))
let mrd = abs(v(READY))
* ---- A: VDD up, VDDD at 0 V (a1), then VDDD up with EN low (a2)
meas tran ia1 avg i(VDDA) from=0.45u to=0.55u
meas tran ba1 max mab from=0.45u to=0.55u
meas tran ca1 max mac from=0.45u to=0.55u
meas tran ia2 avg i(VDDA) from=1.05u to=1.15u
meas tran ba2 max mab from=1.05u to=1.15u
meas tran ca2 max mac from=1.05u to=1.15u
* ---- B: VDDD up with EN high, VDD at 0 V (b1); READY's level before VDD comes up
meas tran ib1 avg i(VDDB) from=0.45u to=0.55u
meas tran bb1 max mbb from=0.45u to=0.55u
meas tran cb1 max mbc from=0.45u to=0.55u
meas tran rb1 max mrd from=0.15u to=0.55u
* then VDD up: the macro wakes (information); READY's rise after VDD crosses 90 %
meas tran ib2 avg i(VDDB) from=1.05u to=1.15u
let v90 = 0.9*v(VDDB)[length(time)-1]
meas tran tv90 when v(VDDB)=$&v90 rise=1
let rhalf = v(VDDDB)[length(time)-1]/2
meas tran trdy when v(READY)=$&rhalf rise=LAST
let rdy_after = (trdy - tv90)*1e9
* ---- C: the macro awake (c1, information), then VDDD removed (c2)
meas tran ic1 avg i(VDDC) from=0.45u to=0.55u
meas tran ic2 avg i(VDDC) from=1.05u to=1.15u
meas tran bc2 max mcb from=1.05u to=1.15u
meas tran cc2 max mcc from=1.05u to=1.15u
let ia1u = -ia1*1e6
let ia2u = -ia2*1e6
let ib1u = -ib1*1e6
let ib2m = -ib2*1e3
let ic1m = -ic1*1e3
let ic2u = -ic2*1e6
echo "phase a1 (VDD up, VDDD 0): idd_ua = $&ia1u biasenh_v = $&ba1 clamph_v = $&ca1"
echo "phase a2 (VDDD up, EN low): idd_ua = $&ia2u biasenh_v = $&ba2 clamph_v = $&ca2"
echo "phase b1 (VDDD up, EN high, VDD 0): idd_ua = $&ib1u biasenh_v = $&bb1 clamph_v = $&cb1 ready_v = $&rb1"
echo "phase b2 (both up, EN high; information): idd_ma = $&ib2m, READY $&rdy_after ns after VDD's 90 %"
echo "phase c1 (awake, clamp held; information): idd_ma = $&ic1m"
echo "phase c2 (VDDD removed): idd_ua = $&ic2u biasenh_v = $&bc2 clamph_v = $&cc2"
* ---- the rows' figures: worst over the phases with VDDD absent or EN low (a1, a2, c2)
let iw = vector(3)
let iw[0] = ia1u
let iw[1] = ia2u
let iw[2] = ic2u
let bw = vector(3)
let bw[0] = ba1
let bw[1] = ba2
let bw[2] = bc2
let cw = vector(3)
let cw[0] = ca1
let cw[1] = ca2
let cw[2] = cc2
let imax = vecmax(iw)
let bmax = vecmax(bw)
let cmax = vecmax(cw)
echo "nologic_idd_ua = $&imax"
echo "nologic_biasenh_v = $&bmax"
echo "nologic_clamph_v = $&cmax"
echo "ready_before_vdd_v = $&rb1"
.endc
.end
