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

Run: finished 2026-12-21 14:51 UTC, commit 299ebae, runs in `build/stab_neutralisation`.

| corner | kneut | q_max | mode (GHz) | meets 40 |
|---|---|---|---|---|
| tt_2v5_27C | 0.01 | 1e6 (does not decay) | 35.2 | no |
| tt_2v5_27C | 0.7 | 14.2 | 79.4 | yes |
| tt_2v5_27C | 1.0 | 10.5 | 158.6 | yes |
| tt_2v5_27C | 1.3 | 29.9 | 78.2 | yes |
| ss_2v375_m40C | 0.01 | 1e6 (does not decay) | 33.9 | no |
| ss_2v375_m40C | 0.7 | 36 | 154.4 | yes |
| ss_2v375_m40C | 1.0 | 10.5 | 144.7 | yes |
| ss_2v375_m40C | 1.3 | 16.2 | 154.7 | yes |
| ss_2v375_125C | 0.01 | 1e6 (does not decay) | 34.7 | no |
| ss_2v375_125C | 0.7 | 16.6 | 85.4 | yes |
| ss_2v375_125C | 1.0 | 10.2 | 154.6 | yes |
| ss_2v375_125C | 1.3 | 12.4 | 155.1 | yes |
| ff_2v625_m40C | 0.01 | 1e6 (does not decay) | 38.6 | no |
| ff_2v625_m40C | 0.7 | 21.5 | 149.8 | yes |
| ff_2v625_m40C | 1.0 | 14.1 | 77.7 | yes |
| ff_2v625_m40C | 1.3 | 25.4 | 78.8 | yes |
| ff_2v625_125C | 0.01 | 1e6 (does not decay) | 36.9 | no |
| ff_2v625_125C | 0.7 | 27.9 | 172.8 | yes |
| ff_2v625_125C | 1.0 | 15.3 | 81.3 | yes |
| ff_2v625_125C | 1.3 | 13.6 | 78.5 | yes |
