vicringmix offset: IF differential DC offset, LO applied, RF terminated, untrimmed
* One mismatch sample a run (signoff draws 20 fixed-seed samples at typical). The chain
* settles 1.0 ns with LO 0 dBm; the offset is the mean of v(IFP,IFN) over 20 LO periods
* (259.7 ps), a whole number of them, so the LO and its harmonics average out. With 2 ns of
* settling this window read within 0.18 mV (4 %) of the window 9-10 ns on three samples (record
* bench offset_window, make record-windows; doc/records.md, "Settling of the chain benches"); the
* 1.0 ns settle (issue 15, CI time) is checked sample by sample against the 2 ns bench in
* doc/records.md, "CI at half its cost".
.include benches/chain.sp
* lscale (cells/wire.sp) scales every route's series L: 1 in the sign-off; 0.7 and 1.3 for the
* record of make route-spread (signoff sim --at lscale=...); printed so that the record shows it
.csparam route_lscale={lscale}
* The sparse solver of the fixture, not KLU: with KLU sample 12's operating point failed. The
* fixture's 1 Tohm shunts: with 1 Gohm (tried for make route-spread, where samples at
* ss_2v375_125C had failed their operating point with 1 Tohm) sample 8 at tt failed its operating
* point in the merged design (CI run of 2026-12-21 15:14 UTC; doc/failures.md). The operating point
* of this chain is sensitive to such details: each failure there is the solver's search, not the
* circuit (doc/failures.md, "Crossings").

RRFP RFP 0 50
RRFN RFN 0 50

.save v(IFP) v(IFN)
.tran 0.25p 1.2597n 1.0n 0.25p
.control
run
echo "route series L scale lscale = $&route_lscale"
meas tran vp avg v(IFP) from=1.0n to=1.2597n
meas tran vn avg v(IFN) from=1.0n to=1.2597n
let vmv = (vp - vn)*1e3
echo "if_offset_mv = $&vmv"
.endc
.end
