vicringmix offset: IF differential DC offset, LO applied, RF terminated, untrimmed
* One mismatch sample a run (signoff draws 20 fixed-seed samples at typical). The chain
* settles 3 ns with LO 0 dBm; the offset is the mean of v(IFP,IFN) over 1 ns (77 LO periods).
.include benches/chain.sp

RRFP RFP 0 50
RRFN RFN 0 50

.save v(IFP) v(IFN)
.tran 0.5p 4n 3n 0.5p
.control
run
meas tran vp avg v(IFP) from=3n to=4n
meas tran vn avg v(IFN) from=3n to=4n
let vmv = (vp - vn)*1e3
echo "if_offset_mv = $&vmv"
.endc
.end
