# vicringmix — the coil model with skin-effect loss

`cells/coil.sp` is every coil of the macro (none is inside the drawn core). Until review W3 it was
L in series with a fixed R set for Q = 15 at 77 GHz, so a coil had Q 8.6 at 44 GHz and Q 3.9 at
20 GHz: more loss below the LO than a spiral of that Q has, which damped a parasitic mode there in
every bench. A conductor's series resistance grows as sqrt(f) once the skin depth is under its
thickness, so the model now follows

    R(f) = R77 sqrt(f / 77 GHz),  R77 = 2 pi 77 GHz l / 15,

with the same L and Q at 77 GHz as before, so that networks tuned with the former model keep
their tuning.

## The ladder

    A --L0--R0--[R1 || L1]--[R2 || L2]--[R3 || L3]-- B

A section R_k || L_k has Re Z = R_k x²/(1 + x²), x = f/f_k, f_k = R_k/(2 pi L_k): it adds R_k
above its corner and nothing below. With the corners fixed, Re Z is linear in R0 and the R_k, so
the fit is a least-squares solve over 200 log-spaced points from 5 to 200 GHz of the relative
error, repeated over a grid of corners (40 a decade from 3 GHz to 1 THz, every combination of
three). The best three corners: 7.33, 37.7 and 194 GHz, one for each factor of about five in
frequency. The R values are then scaled (by 1.001) to give R77 exactly at 77 GHz, and L0 is l less
the sections' inductance seen at 77 GHz. Two sections left 3.3 % of error; three, 0.7 %.

| element | value (l the coil's inductance, wq = 2 pi 77 GHz / 15) | reason |
|---|---|---|
| L0 | 0.95355 l | the outer inductance: L = l at 77 GHz with the sections |
| R0 | 0.16619 wq l | DC resistance, the law's floor below the first corner |
| R1, L1 | 0.24670 wq l, 0.17271 l (7.33 GHz) | the loss's rise from 5 to 20 GHz |
| R2, L2 | 0.49625 wq l, 0.067493 l (37.7 GHz) | the rise through 20-100 GHz |
| R3, L3 | 1.39372 wq l, 0.036826 l (194 GHz) | the rise from 77 to 200 GHz |

## The fit against the former model

Block .ac of one 100 pH coil, `benches/records/coil_ac.sp` (ideal elements, no kit model, so
it holds at every corner; run 2026-12-21 12:40 UTC):

| f (GHz) | 5 | 10 | 20 | 44 | 77 | 100 | 200 |
|---|---|---|---|---|---|---|---|
| R, fixed-R model (ohm) | 3.225 | 3.225 | 3.225 | 3.225 | 3.225 | 3.225 | 3.225 |
| R, ladder (ohm) | 0.819 | 1.170 | 1.635 | 2.452 | 3.225 | 3.670 | 5.189 |
| R, law R77 sqrt(f/77 GHz) (ohm) | 0.822 | 1.162 | 1.644 | 2.438 | 3.225 | 3.676 | 5.198 |
| L, ladder (pH) | 117.5 | 111.4 | 106.3 | 102.2 | 100.0 | 99.2 | 97.4 |
| Q, fixed-R model | 0.97 | 1.95 | 3.90 | 8.57 | 15.00 | 19.5 | 39.0 |
| Q, ladder | 4.50 | 5.98 | 8.17 | 11.52 | 15.00 | 16.98 | 23.59 |

At 77 GHz the two models agree to five digits (R 3.22537 ohm, L 100.000 pH). Below 77 GHz the
ladder's inductance grows (internal inductance of the conductor, which an ideal skin-effect
impedance gives as Im Z = Re Z): 2 % at 44 GHz, 17 % at 5 GHz. Below 5 GHz the ladder is not
fitted (it tends to R0 and 1.2 l at DC); every network of the macro is tuned at 77 GHz.

## Where it bears on the stab row

The row stab_q (benches/stab.sp) asks for the Q of the least-damped mode of the kicked chain.
A mode of a passive network stores as much electric as magnetic energy, so its Q is
sum(w L_i |I_i|²) / sum(R_i |I_i|²) over the inductive elements: a weighted mean of their own
Q, never above the largest. Each network that the bench watches is a coil with its routes in
series (cells/wire.sp: R held at its 77 GHz skin value, so a route's Q grows as f). With the
ladder's R and the routes' L and R from the wire formulas (arithmetic, a side):

| network | coil | routes in series | route L | loop Q at 44 / 77 / 165 / 200 GHz |
|---|---|---|---|---|
| rfbuf collector | Lc 39 pH | XWcp 25 um, XW_RFA 40 um (4 um TopMetal2), XLK_RFA* | 42.0 pH | 11.5 / 17.3 / 29.5 / 33.6 |
| LO pair collector | Lcp 150 pH | XWcp 10 um, XW_LOCP 20 um (3 um TopMetal2), XLK_LOCP | 23.3 pH | 12.0 / 16.2 / 24.2 / 26.8 |
| gate | Lg 62 pH (31 a side) | XWgp 10 um, XW_GA 20 um (3 um TopMetal2), XLK_GA* | 31.2 pH | 13.0 / 19.2 / 31.7 / 35.8 |

(Loop Q here takes the coil as R77 sqrt(f/77 GHz), within 0.7 % of the ladder.) The kit's
cap_rfcmim carries its plate and feed inductance with Rmim in series: Q about 9 (7 um) to 17
(16 um) at 77 GHz. So no passive mode of these loops exceeds about 36 below 200 GHz, and the
row's limit is 40; the sign-off's least-damped modes read 10.2-15.3 (stab bench, five corners,
2026-12-21 13:57-13:59 UTC), and the chain without lobuf's neutralisation (planted fault
neutralisation_dropped, 13:59-14:03 UTC) a mode that does not decay, at 34-39 GHz, at four
corners and Q 109 at 68 GHz at ss_2v375_125C.
