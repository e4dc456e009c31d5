vicringmix gain window record: 3 ns of settling against 10 ns (review V5)
* The gain bench's chain and sources (RF 77.1 GHz at -40 dBm, LO 77 GHz at 0 dBm), run to 20 ns:
* the conversion gain from a 10 ns Fourier window after 3 ns of settling (as the gain bench
* reads it) and after 10 ns (as the first cut read it).
.include benches/chain.sp
.param prf_dbm=-40
.param vrf={0.5*sqrt(800*1e-3*10**(prf_dbm/10))}
VRFP RFPS 0 sin(0 {vrf} 77.1G 0 0 0)
VRFN RFNS 0 sin(0 {vrf} 77.1G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
.save v(IFP) v(IFN)
.tran 0.5p 20n 3n 0.5p
.control
run
linearize v(IFP) v(IFN)
let vd = v(IFP) - v(IFN)
let w = 2*pi*100e6
* window masks on the uniform time grid
let m1 = (time ge 3n) * (time lt 13n)
let m2 = (time ge 10n)
let re1 = 2*mean(vd*m1*cos(w*time))/mean(m1)
let im1 = 2*mean(vd*m1*sin(w*time))/mean(m1)
let re2 = 2*mean(vd*m2*cos(w*time))/mean(m2)
let im2 = 2*mean(vd*m2*sin(w*time))/mean(m2)
let g1 = 10*log10((re1^2 + im1^2)/(2*100)/1e-7)
let g2 = 10*log10((re2^2 + im2^2)/(2*100)/1e-7)
let d = g1 - g2
echo "gain after 3 ns: $&g1 dB; after 10 ns: $&g2 dB"
echo "settle_difference_db = $&d"
.endc
.end
