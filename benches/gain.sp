vicringmix gain: transducer conversion gain, RF 77.1 GHz at -40 dBm, LO 77 GHz at 0 dBm
* Full chain at one corner (fixture: benches/chain.sp). RF from a 100 ohm differential source.
* 3 ns settle, then a 10 ns window (770 LO and 771 RF cycles: coherent), Fourier of v(IFP,IFN)
* at 100 MHz. The settle: against 10 ns of settling the gain moved 0.003 dB at tt (first cut);
* the record bench gain_window (make record-windows) prints both at every corner it is run at.
.include benches/chain.sp
.param prf_dbm=-40
* RF source EMF, peak, a side: P_av = Vemf_diff^2 / (8 * 100 ohm)
.param vrf={0.5*sqrt(800*1e-3*10**(prf_dbm/10))}
VRFP RFPS 0 sin(0 {vrf} 77.1G 0 0 0)
VRFN RFNS 0 sin(0 {vrf} 77.1G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50

.save v(IFP) v(IFN)
.tran 0.5p 13n 3n 0.5p
.control
run
linearize v(IFP) v(IFN)
let vd = v(IFP) - v(IFN)
let w = 2*pi*100e6
let re = 2*mean(vd*cos(w*time))
let im = 2*mean(vd*sin(w*time))
let vif = sqrt(re^2 + im^2)
* P_IF into 100 ohm; P_av of the RF source, -40 dBm
let pif = vif^2/(2*100)
let pav = 1e-7
let g = 10*log10(pif/pav)
echo "conv_gain_db = $&g"
let vdc = mean(vd)
echo "IF DC offset in this run: $&vdc V"
.endc
.end
