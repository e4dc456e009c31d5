vicringmix power: active supply power, LO applied, RF terminated
* Full chain with LO 0 dBm; the supply current is averaged over 100 whole LO periods after
* 1 ns. The IREF source hangs on VDD, so vdd * i(VDD) includes the bias reference path.
.include benches/chain.sp
* KLU: about 16 % less time a run than the sparse solver (benches/chain.sp)
.options klu

RRFP RFP 0 50
RRFN RFN 0 50

.save i(VDD) v(VDD)
.tran 0.25p 2.3n 0.9n 0.25p
.control
run
* 100 LO periods: 1.0 ns to 1.0 ns + 100/77 GHz
meas tran idd avg i(VDD) from=1.0n to=2.2987n
let p = -idd*v(VDD)[0]*1e3
echo "supply_mw = $&p"
.endc
.end
