vicringmix offset window record: the offset bench's window against one 6 ns later (review V6)
* The offset bench's chain (fixture benches/chain.sp, RF terminated, LO 0 dBm), run to 10 ns:
* the offset read over 2-2.2597 ns (20 LO periods), as the offset bench reads it, and over
* 9-10 ns (77 LO periods), about seven ns (four time constants of VCM, 1.6 ns) later. One
* mismatch sample a run.
.include benches/chain.sp
RRFP RFP 0 50
RRFN RFN 0 50
.save v(IFP) v(IFN)
.tran 0.25p 10n 2n 0.25p
.control
run
meas tran vp1 avg v(IFP) from=2n to=2.2597n
meas tran vn1 avg v(IFN) from=2n to=2.2597n
meas tran vp2 avg v(IFP) from=9n to=10n
meas tran vn2 avg v(IFN) from=9n to=10n
let early = (vp1 - vn1)*1e3
let late = (vp2 - vn2)*1e3
let diff = early - late
echo "offset 2-2.26 ns: $&early mV; offset 9-10 ns: $&late mV"
echo "window_difference_mv = $&diff"
.endc
.end
