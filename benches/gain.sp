vicringmix gain: transducer conversion gain, RF 77.1 GHz at -40 dBm, LO 77 GHz at 0 dBm
* Full chain at one corner (fixture: benches/chain.sp). RF from a 100 ohm differential source.
* 1.5 ns settle, then half an IF period (5 ns, 385 LO periods) of v(IFP,IFN). Over a window
* t0 .. t0 + T/2, a signal D + a cos(wt') + b sin(wt') (t' = t - t0) has mean(s cos) = a/2,
* mean(s) = D + (2/pi) b and mean(s sin) = (2/pi) D + b/2, which give the 100 MHz amplitude
* exactly, the IF offset D apart. With 2 ns of settling it read -0.019 dB at tt, -0.003 dB at
* ss_2v375_125C and -0.037 dB at ff_2v625_m40C against a whole period after 10 ns (record bench
* gain_window, make record-windows; doc/records.md, "Settling of the chain benches"); the 1.5 ns
* settle (issue 15, CI time) is checked against the 2 ns bench at three corners in doc/records.md,
* "CI at half its cost". The step is the chain fixture's (trapezoidal, 0.25 ps): the sign-off's
* row gain_step_error reruns this deck at that step and at half of it (benches/halfstep.py).
.include benches/chain.sp
* lscale (cells/wire.sp) scales every route's series L: 1 in the sign-off; 0.7 and 1.3 for the
* record of make route-spread (signoff sim --at lscale=...); printed so that the record shows it
.csparam route_lscale={lscale}
* The sparse solver (benches/chain.sp): KLU took about 16 % less time a run, but with the coils'
* skin-effect ladder its operating point failed at ff_2v625_125C (gain bench, 2026-12-21 13:51 UTC;
* doc/failures.md).
.param prf_dbm=-40
* RF frequency: 77.1 GHz in the sign-off (IF 100 MHz); make band moves it with f_lo (signoff sim --at)
.param f_rf=77.1G
* RF source EMF, peak, a side: P_av = Vemf_diff^2 / (8 * 100 ohm)
.param vrf={0.5*sqrt(800*1e-3*10**(prf_dbm/10))}
VRFP RFPS 0 sin(0 {vrf} {f_rf} 0 0 0)
VRFN RFNS 0 sin(0 {vrf} {f_rf} 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50

.save v(IFP) v(IFN)
.tran 0.25p 6.5n 1.5n 0.25p
.control
run
echo "route series L scale lscale = $&route_lscale"
linearize v(IFP) v(IFN)
let vd = v(IFP) - v(IFN)
let ph = 2*pi*100e6*(time - 1.5n)
let sc = mean(vd*cos(ph))
let ss = mean(vd*sin(ph))
let s0 = mean(vd)
let amp_c = 2*sc
let amp_s = (ss - (2/pi)*s0)/(0.5 - (2/pi)^2)
let vif = sqrt(amp_c^2 + amp_s^2)
* P_IF into 100 ohm; P_av of the RF source, -40 dBm
let pif = vif^2/(2*100)
let pav = 1e-7
let g = 10*log10(pif/pav)
echo "conv_gain_db = $&g"
let vdc = s0 - (2/pi)*amp_s
echo "IF DC offset in this run: $&vdc V"
.endc
.end
