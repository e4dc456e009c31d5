# vicringmix — stab bench with the neutralisation at -30 % and +30 %

Record of `make stab-neutralisation` (not CI): the stab bench (kicked ring-down of the biased
chain, reviews V3 and W3) at every corner with lobuf's two neutralisation capacitors scaled by
kneut = 0.7 and 1.3 (`signoff sim --at kneut=...`); the sign-off runs kneut = 1. kneut = 0.01
leaves the pair unneutralised, as the planted fault neutralisation_dropped does. The row
stab_q asks q_max <= 40: the quality factor Q = pi f / sigma of the least-damped mode within
10-200 GHz, fitted in two early windows of the ring-down at the LO pair's collectors, the ring's
gates and rfbuf's collectors (benches/stab_fit.py); 1e6 marks a mode that does not decay (an
oscillator). The limit's reason is in benches/stab.sp: no passive mode of a coil with its
routes exceeds about 36 below 200 GHz.

Run: finished 2026-12-21 16:46 UTC, commit 714423b with local changes, runs in `build/stab_neutralisation`.

| corner | kneut | q_max | mode (GHz) | meets 40 |
|---|---|---|---|---|
| tt_2v5_27C | 0.01 | 1e6 (does not decay) | 35.6 | no |
| tt_2v5_27C | 0.7 | 17.1 | 81.4 | yes |
| tt_2v5_27C | 1.0 | 9.82 | 156.9 | yes |
| tt_2v5_27C | 1.3 | 21.6 | 161.0 | yes |
| ss_2v375_m40C | 0.01 | 241 | 68.4 | no |
| ss_2v375_m40C | 0.7 | 13.7 | 151.9 | yes |
| ss_2v375_m40C | 1.0 | 10.3 | 161.5 | yes |
| ss_2v375_m40C | 1.3 | 24.5 | 159.6 | yes |
| ss_2v375_125C | 0.01 | 32.2 | 68.8 | yes |
| ss_2v375_125C | 0.7 | 23.5 | 161.7 | yes |
| ss_2v375_125C | 1.0 | 12.4 | 76.8 | yes |
| ss_2v375_125C | 1.3 | 14.4 | 156.8 | yes |
| ff_2v625_m40C | 0.01 | 1e6 (does not decay) | 36.8 | no |
| ff_2v625_m40C | 0.7 | 15.5 | 83.5 | yes |
| ff_2v625_m40C | 1.0 | 11.3 | 160.8 | yes |
| ff_2v625_m40C | 1.3 | 225 | 163.6 | no |
| ff_2v625_125C | 0.01 | 1e6 (does not decay) | 37.3 | no |
| ff_2v625_125C | 0.7 | 23.7 | 126.8 | yes |
| ff_2v625_125C | 1.0 | 11.9 | 78.1 | yes |
| ff_2v625_125C | 1.3 | 18 | 162.8 | yes |
