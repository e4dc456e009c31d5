vicringmix wake: enable edge to READY with seq.sv in d_cosim, and the enable fall
* From power-down: EN rises at 100 ns; seq.sv (Icarus, through d_cosim) raises BIAS_EN, holds
* CLAMP 18 cycles of the 50 MHz clock and then asserts READY. The bridges swing to {vddd} with
* 100 ps edges (review R12). LO source off with its buffer biased, RF terminated. At READY every
* bias current must be within 2 % of its value at 1090 ns and the IF common mode within 10 mV.
* EN falls at 1100 ns (second review of the plan, case 1): the run ends at 1500 ns, and every
* npn13G2 Vce and the ring's Vgs and Vgd are watched over the whole run, both edges included.
.include cells/vicringmix.sp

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
VCLK CLK 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
VRST RST_N 0 pwl(0 0 15n 0 15.1n {vddd})
VEN EN 0 pwl(0 0 100n 0 100.1n {vddd} 1100n {vddd} 1100.1n 0)
AIN [CLK RST_N EN] [DCLK DRST DEN] adc_in
.model adc_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ASEQ [DCLK DRST DEN] [DBIAS DCLAMP DREADY] seqm
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
AOUT [DBIAS DCLAMP DREADY] [BIAS_EN CLAMP READY] dac_out
.model dac_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

XDUT VDD 0 VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP vicringmix

.options method=gear reltol=1e-4
* TBD: saves
.tran 0.1n 1500n 0 0.5n
.control
run
meas tran ten when v(EN)=0.6 rise=1
meas tran trdy when v(READY)=0.6 rise=1
let twake = (trdy - ten)*1e9
echo "wake_ns = $&twake"
.endc
.end
