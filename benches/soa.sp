vicringmix soa: npn13G2 Vce and ring Vgs/Vgd under LO 0 dBm and RF overdrive (-15 dBm)
* Full chain at one corner, RF 77.5 GHz at -15 dBm (above compression), LO 77 GHz at 0 dBm.
* IF 500 MHz, so that one whole IF cycle fits in 2 ns: peaks over 2-4 ns, after 2 ns of
* settling. The peaks still fall slowly as the chain settles: in a 7 ns run at tt, the window
* 2-4 ns read Vce 1.4 mV and Vgs 3 mV above the 3-5 ns window of the previous bench, and 2.7 mV
* and 5 mV above a 5-7 ns window (doc/records.md, "Settling of the chain benches"), so the
* earlier window errs on the safe side of both rows. Every npn13G2 of the macro: rfbuf CE and
* CB a side and its bias diode, the LO pair, the two IF pair sides (each side's 32 instances
* share collector and emitter nets; the collectors are the top's IFN_I and IFP_I, ifamp's end
* of the IF routes). Ring: gate against every source and drain (absolute value). Also prints
* the LO gate amplitude (review R1): half the peak-to-peak of v(GA) - v(VG), and as information
* the ring's gate-to-bulk and junction-to-bulk peaks beside the card's limits.
.include benches/chain.sp
* lscale (cells/wire.sp) scales every route's series L: 1 in the sign-off; 0.7 and 1.3 for the
* record of make route-spread (signoff sim --at lscale=...); printed so that the record shows it
.csparam route_lscale={lscale}
* The sparse solver (benches/chain.sp): KLU took about 16 % less time a run, but with the coils'
* skin-effect ladder its operating point failed at ff_2v625_125C (gain bench, 2026-12-21 13:51 UTC;
* doc/failures.md).
.param prf_dbm=-15
.param vrf={0.5*sqrt(800*1e-3*10**(prf_dbm/10))}

VRFP RFPS 0 sin(0 {vrf} 77.5G 0 0 0)
VRFN RFNS 0 sin(0 {vrf} 77.5G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50

.save v(xdut.ifp_i) v(xdut.ifn_i)
+ v(xdut.xrf.c1p) v(xdut.xrf.e1p) v(xdut.xrf.c1n) v(xdut.xrf.e1n)
+ v(xdut.xrf.c2p) v(xdut.xrf.c2n) v(xdut.vbce) v(xdut.xrf.eref)
+ v(xdut.locp) v(xdut.locn) v(xdut.loe) v(xdut.xif.ea) v(xdut.xif.eb)
+ v(xdut.ga) v(xdut.gb) v(xdut.vg) v(xdut.rfa) v(xdut.rfb) v(xdut.ifa) v(xdut.ifb)
* The fixture's integration (trapezoidal, 0.25 ps). With gear at 0.5 ps the run stopped under this
* overdrive at the cold corners, where one extracted ring finger's non-quasi-static nodes ran away
* within a step while the circuit's nodes moved smoothly, and read the ring's Vgs peak about 50 mV
* low (review X2; doc/failures.md, "The crossings' margins"). At 0.25 ps Vce and Vgs lie within
* 0.5 mV and 1.9 mV of half that step at tt and ss_2v375_125C (make halfstep, 2026-12-22
* 16:14-16:19 UTC; doc/records.md, "The 77 GHz step").
.tran 0.25p 4n 2n 0.25p
.control
run
echo "route series L scale lscale = $&route_lscale"
* ---- npn13G2 Vce, swing included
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
* ---- ring Vgs and Vgd: M1 RFA-IFA and M3 RFB-IFB on GA; M2 RFA-IFB and M4 RFB-IFA on GB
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
echo "vgs_peak_v = $&vgsmax"
* ---- ring gate-to-bulk peak (bulk at VSS), information for the datasheet's safe-operating
* note (review V8; no row): the card's VGB_MAX is 1.6 V, while the oxide over the channel sees
* Vgs and Vgd, since source and drain sit at VCM
let vgb = vecmax(v(xdut.ga))
if vecmax(v(xdut.gb)) > vgb
  let vgb = vecmax(v(xdut.gb))
end
echo "vgb_peak_v = $&vgb"
echo "card limit VGB_MAX of sg13_lv_nmos: 1.6 V (information)"
* ---- ring junction-to-bulk peaks (bulk at VSS), information, no row (review W6): each ring
* nMOS has one terminal on the RF nodes (RFA/RFB) and one on the IF nodes (IFA/IFB), either of
* which is its drain or its source as the LO turns; both junctions sit near VCM (about 1.3 V,
* 1.37 V at 2.625 V) plus the swing. The kit's RF card, sg13g2_lv_nmos_psp_rf in
* sg13g2_moslv_parm.lib (rfmode=1), gives VDB_MAX = 1.6 and VSB_MAX = 1.6.
let vjrf = vecmax(v(xdut.rfa))
if vecmax(v(xdut.rfb)) > vjrf
  let vjrf = vecmax(v(xdut.rfb))
end
let vjif = vecmax(v(xdut.ifa))
if vecmax(v(xdut.ifb)) > vjif
  let vjif = vecmax(v(xdut.ifb))
end
echo "ring_vjb_rf_peak_v = $&vjrf"
echo "ring_vjb_if_peak_v = $&vjif"
echo "card limits VDB_MAX and VSB_MAX of sg13_lv_nmos (RF card): 1.6 V (information)"
* ---- LO gate amplitude at GA
let ga = v(xdut.ga) - v(xdut.vg)
let gamp = (vecmax(ga) - vecmin(ga))/2
echo "gate_amp_v = $&gamp"
.endc
.end
