# vicringmix — stab bench with the neutralisation at -30 % and +30 %

Record of `make stab-neutralisation` (not CI): the stab bench (kicked ring-down of the biased
chain, reviews V3 and W3) at every corner, and at the crossing xing_ff_2v625_m40C_rcwcs (ff MOS,
bcs HBT, res and cap wcs, 2.625 V, -40 C: fast HBTs with MIM at +10 %, review X2), with lobuf's
two neutralisation capacitors scaled by
kneut = 0.7 and 1.3 (`signoff sim --at kneut=...`); the sign-off runs kneut = 1. kneut = 0.01
leaves the pair unneutralised, as the planted fault neutralisation_dropped does. The row
stab_q asks q_max <= 40: the quality factor Q = pi f / sigma of the least-damped mode within
10-200 GHz, fitted in two early windows of the ring-down at the LO pair's collectors, the ring's
gates and rfbuf's collectors (benches/stab_fit.py); 1e6 marks a mode that does not decay (an
oscillator). The limit's reason is in benches/stab.sp: no passive mode of a coil with its
routes exceeds about 36 below 200 GHz. The last column is the margin that review X2 asks of the
collector network: q_max at most 25 at kneut 0.7, 1 and 1.3 (the fault's 0.01 is meant to fail).

Run: finished 2026-12-21 22:11 UTC, commit be4f63b, runs in `build/stab_neutralisation`.

| corner | kneut | q_max | mode (GHz) | meets 40 | margin: at most 25 |
|---|---|---|---|---|---|
| tt_2v5_27C | 0.01 | 247 | 35.6 | no | — (fault case) |
| tt_2v5_27C | 0.7 | 11.2 | 79.4 | yes | yes |
| tt_2v5_27C | 1.0 | 11.6 | 79.2 | yes | yes |
| tt_2v5_27C | 1.3 | 10.7 | 152.2 | yes | yes |
| ss_2v375_m40C | 0.01 | 67.9 | 69.1 | no | — (fault case) |
| ss_2v375_m40C | 0.7 | 11.3 | 78.6 | yes | yes |
| ss_2v375_m40C | 1.0 | 10.2 | 77.8 | yes | yes |
| ss_2v375_m40C | 1.3 | 12.2 | 75.7 | yes | yes |
| ss_2v375_125C | 0.01 | 25.6 | 69.5 | yes | — (fault case) |
| ss_2v375_125C | 0.7 | 11.3 | 78.5 | yes | yes |
| ss_2v375_125C | 1.0 | 9.84 | 77.5 | yes | yes |
| ss_2v375_125C | 1.3 | 13 | 77.1 | yes | yes |
| ff_2v625_m40C | 0.01 | 1e6 (does not decay) | 75.9 | no | — (fault case) |
| ff_2v625_m40C | 0.7 | 12.1 | 102.0 | yes | yes |
| ff_2v625_m40C | 1.0 | 13.9 | 157.4 | yes | yes |
| ff_2v625_m40C | 1.3 | 14.8 | 150.7 | yes | yes |
| ff_2v625_125C | 0.01 | 1.33e+03 | 75.7 | no | — (fault case) |
| ff_2v625_125C | 0.7 | 11 | 162.0 | yes | yes |
| ff_2v625_125C | 1.0 | 10.7 | 81.8 | yes | yes |
| ff_2v625_125C | 1.3 | 12.9 | 81.3 | yes | yes |
| xing_ff_2v625_m40C_rcwcs | 0.01 | 1e6 (does not decay) | 35.1 | no | — (fault case) |
| xing_ff_2v625_m40C_rcwcs | 0.7 | 13.3 | 78.8 | yes | yes |
| xing_ff_2v625_m40C_rcwcs | 1.0 | 14.7 | 148.4 | yes | yes |
| xing_ff_2v625_m40C_rcwcs | 1.3 | 21.1 | 147.7 | yes | yes |

Runs of kneut 0.7, 1 and 1.3 over the margin of 25: 0.
