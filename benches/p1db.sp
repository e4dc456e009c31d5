vicringmix p1db: output 1 dB compression point into the 100 ohm differential IF load
* Full chain at typical, LO 77 GHz at 0 dBm, RF 77.5 GHz (IF 500 MHz, so that 2 ns hold whole
* IF cycles: 154/155 LO/RF periods) from 100 ohm. Each point: 3 ns settle, then Fourier of
* v(IFP,IFN) at 500 MHz over 2 ns. First the small-signal gain G0 at -40 dBm; then points from
* the input that would give -12 dBm out if linear, up in 4 dB steps until the gain has dropped by
* 1 dB (at most 5), then one point at the interpolated input; OP1dB = Pin(1 dB) + G0 - 1, with
* Pin(1 dB) interpolated between the two nearest points on either side. At most 7 transients.
.include benches/chain.sp

VRFP RFPS 0 sin(0 1m 77.5G 0 0 0)
VRFN RFNS 0 sin(0 1m 77.5G 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50

.save v(IFP) v(IFN)
.control
let n = 0
let found = 0
let refined = 0
set pin = -40
while n < 7
  * ---- one point at $pin dBm available
  let amp = 0.5*sqrt(800*1e-3*10^($pin/10))
  alter @VRFP[sin] = [ 0 $&amp 77.5G 0 0 0 ]
  alter @VRFN[sin] = [ 0 $&amp 77.5G 0 0 180 ]
  tran 0.5p 5n 3n 0.5p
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
  * ---- next input
  if n = 0
    set g0 = "$gcur"
    let pnext = -12 - $g0
    set pin = "$&pnext"
  else
    let drop = $g0 - $gcur
    if drop < 1
      set plo = "$pin"
      set dlo = "$&drop"
      if found = 0
        let pnext = $pin + 4
      end
    else
      set phi = "$pin"
      set dhi = "$&drop"
      let found = 1
    end
    if found = 1
      if refined = 1
        let n = 7
      else
        if n = 1
          set plo = -40
          set dlo = 0
        end
        let pnext = $plo + ($phi - $plo)*(1 - $dlo)/($dhi - $dlo)
        let refined = 1
      end
    end
    set pin = "$&pnext"
  end
  let n = n + 1
end
if refined = 1
  let p1 = $plo + ($phi - $plo)*(1 - $dlo)/($dhi - $dlo)
  let op1 = p1 + $g0 - 1
  echo "small-signal gain at 500 MHz IF: $g0 dB; Pin(1 dB) $&p1 dBm"
  echo "op1db_dbm = $&op1"
else
  echo "p1db: the gain did not drop by 1 dB within the points run; no figure"
end
.endc
.end
