* ifamp: IF amplifier of vicringmix, an emitter-degenerated npn13G2 pair, DC-coupled from the ring.
* Ports: IFA IFB  ring IF outputs (inputs here; their DC is set here to VCM through RB)
*        IFP IFN  IF outputs into 100 ohm differential || 0.3 pF a side
*        VCM      ring common mode from biasgen (1.30 V)
*        ITI      100 uA sourced by biasgen; MT0 is its diode, MT1 mirrors it x120 into the tail
*        CLAMPH   2.5 V logic, high = clamp on (wake): it damps the differential IF, it does not
*                 null it; the inverter runs on RAIL
*        RAIL     local rail RAIL_IF from biasgen's header (0 V in power-down)
*        VSS
* Gain: gm = 6 mA / 26 mV = 0.23 S a side; (re 4.3 + RE 5) ohm; (RL 190 || 50) / 9.3 = 4.3 (12.6 dB).
* Each side is 32 separate npn13G2 instances (review R6): the kit draws area mismatch per instance,
* so 32 instances average the Vbe mismatch to about 3.7 mV/sqrt(32) = 0.65 mV per pair.
.subckt ifamp IFA IFB IFP IFN VCM ITI CLAMPH RAIL VSS
* input bias: the ring's DC is VCM through RB; base current 6 mA/beta gives a few mV of drop.
* RB loads the ring: its IF port is 844 - j257 ohm differential (noise bench Z_IF, tt, 2026-12-21
* 13:28 UTC), so the two RB (4 kohm across the port) cost about 1.7 dB of IF signal (divider
* arithmetic, estimate; review W6); a larger RB would turn the pair's base-current mismatch into
* more input offset.
XRBA VCM IFA VSS rppd w=1u l=7.5u b=0 ; 2 kohm: ~4.7x the ring's IF resistance a side, -1.7 dB
XRBB VCM IFB VSS rppd w=1u l=7.5u b=0 ; 2 kohm, as XRBA
* 77 GHz shunt caps: 0.45 pF is 4.6 ohm at 77 GHz (holds LO and RF leakage off the bases)
* and 3.5 kohm at 100 MHz (no load on the IF)
XCA IFA VSS cap_cmim w=17.5u l=17.5u ; 0.45 pF
XCB IFB VSS cap_cmim w=17.5u l=17.5u ; 0.45 pF

* pair, side A: 32 instances, 0.19 mA each (low-current region, lowest noise at 100 MHz)
XQA0 IFN IFA EA VSS npn13G2 Nx=1 ; instance 1 of 32
XQA1 IFN IFA EA VSS npn13G2 Nx=1 ; instance 2 of 32
XQA2 IFN IFA EA VSS npn13G2 Nx=1 ; instance 3 of 32
XQA3 IFN IFA EA VSS npn13G2 Nx=1 ; instance 4 of 32
XQA4 IFN IFA EA VSS npn13G2 Nx=1 ; instance 5 of 32
XQA5 IFN IFA EA VSS npn13G2 Nx=1 ; instance 6 of 32
XQA6 IFN IFA EA VSS npn13G2 Nx=1 ; instance 7 of 32
XQA7 IFN IFA EA VSS npn13G2 Nx=1 ; instance 8 of 32
XQA8 IFN IFA EA VSS npn13G2 Nx=1 ; instance 9 of 32
XQA9 IFN IFA EA VSS npn13G2 Nx=1 ; instance 10 of 32
XQA10 IFN IFA EA VSS npn13G2 Nx=1 ; instance 11 of 32
XQA11 IFN IFA EA VSS npn13G2 Nx=1 ; instance 12 of 32
XQA12 IFN IFA EA VSS npn13G2 Nx=1 ; instance 13 of 32
XQA13 IFN IFA EA VSS npn13G2 Nx=1 ; instance 14 of 32
XQA14 IFN IFA EA VSS npn13G2 Nx=1 ; instance 15 of 32
XQA15 IFN IFA EA VSS npn13G2 Nx=1 ; instance 16 of 32
XQA16 IFN IFA EA VSS npn13G2 Nx=1 ; instance 17 of 32
XQA17 IFN IFA EA VSS npn13G2 Nx=1 ; instance 18 of 32
XQA18 IFN IFA EA VSS npn13G2 Nx=1 ; instance 19 of 32
XQA19 IFN IFA EA VSS npn13G2 Nx=1 ; instance 20 of 32
XQA20 IFN IFA EA VSS npn13G2 Nx=1 ; instance 21 of 32
XQA21 IFN IFA EA VSS npn13G2 Nx=1 ; instance 22 of 32
XQA22 IFN IFA EA VSS npn13G2 Nx=1 ; instance 23 of 32
XQA23 IFN IFA EA VSS npn13G2 Nx=1 ; instance 24 of 32
XQA24 IFN IFA EA VSS npn13G2 Nx=1 ; instance 25 of 32
XQA25 IFN IFA EA VSS npn13G2 Nx=1 ; instance 26 of 32
XQA26 IFN IFA EA VSS npn13G2 Nx=1 ; instance 27 of 32
XQA27 IFN IFA EA VSS npn13G2 Nx=1 ; instance 28 of 32
XQA28 IFN IFA EA VSS npn13G2 Nx=1 ; instance 29 of 32
XQA29 IFN IFA EA VSS npn13G2 Nx=1 ; instance 30 of 32
XQA30 IFN IFA EA VSS npn13G2 Nx=1 ; instance 31 of 32
XQA31 IFN IFA EA VSS npn13G2 Nx=1 ; instance 32 of 32
* pair, side B
XQB0 IFP IFB EB VSS npn13G2 Nx=1 ; instance 1 of 32
XQB1 IFP IFB EB VSS npn13G2 Nx=1 ; instance 2 of 32
XQB2 IFP IFB EB VSS npn13G2 Nx=1 ; instance 3 of 32
XQB3 IFP IFB EB VSS npn13G2 Nx=1 ; instance 4 of 32
XQB4 IFP IFB EB VSS npn13G2 Nx=1 ; instance 5 of 32
XQB5 IFP IFB EB VSS npn13G2 Nx=1 ; instance 6 of 32
XQB6 IFP IFB EB VSS npn13G2 Nx=1 ; instance 7 of 32
XQB7 IFP IFB EB VSS npn13G2 Nx=1 ; instance 8 of 32
XQB8 IFP IFB EB VSS npn13G2 Nx=1 ; instance 9 of 32
XQB9 IFP IFB EB VSS npn13G2 Nx=1 ; instance 10 of 32
XQB10 IFP IFB EB VSS npn13G2 Nx=1 ; instance 11 of 32
XQB11 IFP IFB EB VSS npn13G2 Nx=1 ; instance 12 of 32
XQB12 IFP IFB EB VSS npn13G2 Nx=1 ; instance 13 of 32
XQB13 IFP IFB EB VSS npn13G2 Nx=1 ; instance 14 of 32
XQB14 IFP IFB EB VSS npn13G2 Nx=1 ; instance 15 of 32
XQB15 IFP IFB EB VSS npn13G2 Nx=1 ; instance 16 of 32
XQB16 IFP IFB EB VSS npn13G2 Nx=1 ; instance 17 of 32
XQB17 IFP IFB EB VSS npn13G2 Nx=1 ; instance 18 of 32
XQB18 IFP IFB EB VSS npn13G2 Nx=1 ; instance 19 of 32
XQB19 IFP IFB EB VSS npn13G2 Nx=1 ; instance 20 of 32
XQB20 IFP IFB EB VSS npn13G2 Nx=1 ; instance 21 of 32
XQB21 IFP IFB EB VSS npn13G2 Nx=1 ; instance 22 of 32
XQB22 IFP IFB EB VSS npn13G2 Nx=1 ; instance 23 of 32
XQB23 IFP IFB EB VSS npn13G2 Nx=1 ; instance 24 of 32
XQB24 IFP IFB EB VSS npn13G2 Nx=1 ; instance 25 of 32
XQB25 IFP IFB EB VSS npn13G2 Nx=1 ; instance 26 of 32
XQB26 IFP IFB EB VSS npn13G2 Nx=1 ; instance 27 of 32
XQB27 IFP IFB EB VSS npn13G2 Nx=1 ; instance 28 of 32
XQB28 IFP IFB EB VSS npn13G2 Nx=1 ; instance 29 of 32
XQB29 IFP IFB EB VSS npn13G2 Nx=1 ; instance 30 of 32
XQB30 IFP IFB EB VSS npn13G2 Nx=1 ; instance 31 of 32
XQB31 IFP IFB EB VSS npn13G2 Nx=1 ; instance 32 of 32
* emitter degeneration: 5 ohm a side linearises the pair for OP1dB >= -6 dBm
* l = 0.5 um is the kit's least rppd length (SalBlock, rule Rppd.e); the width brings it back
* to 5.0 ohm (sheet 3.25 + two heads 0.88 each; .op at tt), where 30u x 0.3u gave 4.9 ohm
XREA EA TAIL VSS rppd w=40u l=0.5u b=0 ; 5.0 ohm
XREB EB TAIL VSS rppd w=40u l=0.5u b=0 ; 5.0 ohm
* collector loads: 190 ohm drops 1.14 V at 6 mA, so DC Vce <= 1.1 V at ff_2v625_m40C (review R13)
XRLA RAIL IFN VSS rppd w=4u l=2.65u b=0 ; 190 ohm (sheet 172 + heads 17.5)
XRLB RAIL IFP VSS rppd w=4u l=2.65u b=0 ; 190 ohm (sheet 172 + heads 17.5)
* tail: ITI (100 uA) x 120 = 12 mA; sg13_lv (its drain stays under VCM - Vbe, < 1 V)
XMT0 ITI ITI VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 ; reference diode, 100 uA at Vov ~ 0.15 V
XMT1 TAIL ITI VSS VSS sg13_lv_nmos w=1200u l=0.5u ng=240 ; x120: 12 mA, same L and finger as MT0
* IF clamp: sg13_hv transmission gate across IFP-IFN, on while CLAMPH is high
XMCN IFP CLAMPH IFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; n side; on, the pair loads the outputs, not shorts them
XMCP IFP CLAMPB IFN RAIL sg13_hv_pmos w=40u l=0.45u ng=8 ; parallel p side: the output CM sits mid-rail
XMIP CLAMPB CLAMPH RAIL RAIL sg13_hv_pmos w=2u l=0.45u ; clamp inverter on RAIL
XMIN CLAMPB CLAMPH VSS VSS sg13_hv_nmos w=1u l=0.45u ; clamp inverter
* TAIL pull-down (review W5): with RAIL and ITI at VSS in power-down nothing else holds TAIL, EA
* and EB (the wake bench read -22 mV held by charge 160 ns after the enable fall, tt); rhigh
* (1360 ohm/sq) 0.5 x 68 um, about 200 kohm: about 2 uA of the 12 mA tail when on, none in power-down
XRPD TAIL VSS VSS rhigh w=0.5u l=68u b=0 ; 200 kohm, defines TAIL, EA, EB in power-down
* Operating-point hint, no circuit: ITI, MT0's diode, sits at 0.37-0.51 V over the corners (gain
* bench); as lobuf's ITL, it is driven while its diode is off at the all-zero start.
.nodeset v(ITI)=0.45
.ends ifamp
