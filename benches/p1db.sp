vicringmix p1db: output 1 dB compression point into the 100 ohm differential IF load
* Full chain at typical, LO 77 GHz at 0 dBm, RF 77.5 GHz (IF 500 MHz, so that 2 ns hold whole
* IF cycles: 154/155 LO/RF periods) from 100 ohm. Each point: 2 ns settle (3 ns until issue 15;
* checked against it in doc/records.md, "CI at half its cost"), then Fourier of v(IFP,IFN) at
* 500 MHz over 2 ns (a whole IF period: the IF harmonics of compression drop out).
* First the small-signal gain G0 at -40 dBm; then a probe at the input that would give -6 dBm out
* if linear. Below 1 dB of compression the drop x = 1 - 10^(-drop/20) of the voltage gain grows
* in proportion to the input power (third-order limiting), so each next input is the power that
* this law, fitted to the point nearest 1 dB, gives x = 1 - 10^(-1/20), set 0.3 dB past it so
* that the points close in from both sides. Once two points at most 1.5 dB apart bracket a 1 dB
* drop, Pin(1 dB) is interpolated between them (the nearest point on either side) and
* OP1dB = Pin(1 dB) + G0 - 1. At most 7 transients; 4 when the law holds (the first cut stepped
* up 4 dB at a time: 7). With at most 1 dB apart (until issue 15) the bench at tt took a fifth
* transient, its third and fourth points lying 1.01 dB apart, and read 0.015 dB higher
* (doc/records.md, "CI at half its cost").
.include benches/chain.sp
* KLU: about 16 % less time a run than the sparse solver (benches/chain.sp)
.options klu

VRFP RFPS 0 sin(0 1m 77.5G 0 0 0)
VRFN RFNS 0 sin(0 1m 77.5G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50

.save v(IFP) v(IFN)
.control
let n = 0
let done = 0
* nearest point below a 1 dB drop (plo, dlo) and above it (phi, dhi); 99 = none yet
let plo = -99
let dlo = 0
let phi = 99
let dhi = 99
* the voltage-gain drop that is 1 dB
let x1 = 1 - 10^(-1/20)
set pin = -40
while n < 7
  * ---- one point at $pin dBm available
  let amp = 0.5*sqrt(800*1e-3*10^($pin/10))
  alter @VRFP[sin] = [ 0 $&amp 77.5G 0 0 0 ]
  alter @VRFN[sin] = [ 0 $&amp 77.5G 0 0 180 ]
  tran 0.25p 4n 2n 0.25p
  linearize v(IFP) v(IFN)
  let vd = v(IFP) - v(IFN)
  let w = 2*pi*500e6
  let re = 2*mean(vd*cos(w*time))
  let im = 2*mean(vd*sin(w*time))
  let pout = 10*log10((re^2 + im^2)/(2*100)/1e-3)
  let gdb = pout - $pin
  set gcur = "$&gdb"
  echo "point $&n: Pin $pin dBm, Pout $&pout dBm, gain $&gdb dB"
  destroy all
  let pnow = $pin
  if n = 0
    set g0 = "$gcur"
    let pnext = -6 - $g0
  else
    let drop = $g0 - $gcur
    if drop < 1
      if pnow > plo
        let plo = pnow
        let dlo = drop
      end
    else
      if pnow < phi
        let phi = pnow
        let dhi = drop
      end
    end
    if phi - plo <= 1.5
      let done = 1
    end
    * the law x = k * P (P in mW) through this point, solved for x1, 0.3 dB past it
    let x = 1 - 10^(-drop/20)
    if x < 1e-4
      let x = 1e-4
    end
    let pmodel = pnow + 10*log10(x1/x)
    if drop < 1
      let pnext = pmodel + 0.3
    else
      let pnext = pmodel - 0.3
    end
  end
  if done = 1
    let n = 7
  else
    set pin = "$&pnext"
    let n = n + 1
  end
end
if done = 1
  let p1 = plo + (phi - plo)*(1 - dlo)/(dhi - dlo)
  let op1 = p1 + $g0 - 1
  echo "small-signal gain at 500 MHz IF: $g0 dB; Pin(1 dB) $&p1 dBm between $&plo and $&phi dBm"
  echo "op1db_dbm = $&op1"
else
  echo "p1db: no two points bracket a 1 dB drop within 7 transients; no figure"
end
.endc
.end
