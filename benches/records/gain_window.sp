vicringmix gain window record: 2 ns of settling against 10 ns (review V5)
* The gain bench's chain and sources (RF 77.1 GHz at -40 dBm, LO 77 GHz at 0 dBm), run to 20 ns:
* the conversion gain from a 10 ns Fourier window after 2 ns of settling (the gain bench's
* settle) and after 10 ns (as the first cut read it); and the same tone's amplitude from half
* an IF period (2-7 ns) alone, by the half-period estimate that the gain bench takes.
* Half-period estimate: over t0 .. t0 + T/2 with t0 a whole number of IF periods, a signal
* D + a cos(wt) + b sin(wt) has mean(s cos) = a/2, mean(s) = D + (2/pi) b and
* mean(s sin) = (2/pi) D + b/2, which give a, b and D exactly.
.include benches/chain.sp
.param prf_dbm=-40
.param vrf={0.5*sqrt(800*1e-3*10**(prf_dbm/10))}
VRFP RFPS 0 sin(0 {vrf} 77.1G 0 0 0)
VRFN RFNS 0 sin(0 {vrf} 77.1G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
.save v(IFP) v(IFN)
.tran 0.25p 20n 2n 0.25p
.control
run
linearize v(IFP) v(IFN)
let vd = v(IFP) - v(IFN)
let w = 2*pi*100e6
* window masks on the uniform time grid
let m1 = (time ge 2n) * (time lt 12n)
let m2 = (time ge 10n)
let re1 = 2*mean(vd*m1*cos(w*time))/mean(m1)
let im1 = 2*mean(vd*m1*sin(w*time))/mean(m1)
let re2 = 2*mean(vd*m2*cos(w*time))/mean(m2)
let im2 = 2*mean(vd*m2*sin(w*time))/mean(m2)
let g1 = 10*log10((re1^2 + im1^2)/(2*100)/1e-7)
let g2 = 10*log10((re2^2 + im2^2)/(2*100)/1e-7)
let d = g1 - g2
echo "gain after 2 ns: $&g1 dB; after 10 ns: $&g2 dB"
echo "settle_difference_db = $&d"
* ---- the half-period estimate over 2-7 ns (2 ns is not a whole IF period: phases from t - 2 ns)
let m3 = (time ge 2n) * (time lt 7n)
let ph = w*(time - 2n)
let sc = mean(vd*m3*cos(ph))/mean(m3)
let ss = mean(vd*m3*sin(ph))/mean(m3)
let s0 = mean(vd*m3)/mean(m3)
let ah = 2*sc
let bh = (ss - (2/pi)*s0)/(0.5 - (2/pi)^2)
let g3 = 10*log10((ah^2 + bh^2)/(2*100)/1e-7)
let dh = g3 - g1
echo "gain from half an IF period after 2 ns: $&g3 dB"
echo "half_window_difference_db = $&dh"
.endc
.end
