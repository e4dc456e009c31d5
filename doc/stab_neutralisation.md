# vicringmix — stab bench with the neutralisation at -30 % and +30 %

Record of `make stab-neutralisation` (not CI): the stab bench (kicked ring-down of the biased
chain, review V3) at every corner with lobuf's two neutralisation capacitors scaled by
kneut = 0.7 and 1.3 (`signoff sim --at kneut=...`); the sign-off runs kneut = 1. kneut = 0.01
leaves the pair unneutralised (the first cut oscillated at 44 GHz without it): the rows of
kneut = 0.01 show where the chain would ring or oscillate without neutralisation. The
row stab_decay asks decay_ratio <= 0.1: the largest ratio of late (2.5-3 ns) to early
(0.2-0.5 ns) amplitude above 10 GHz at the LO pair's collectors, the ring's gates and rfbuf's
collectors. A late amplitude of about 1e-9 V is the simulation's floor: nothing rings there.

Run: finished 2026-12-21 00:34 UTC, commit 99772a3, runs in `build/stab_neutralisation`.

| corner | kneut | decay_ratio | largest late amplitude (V) | meets 0.1 |
|---|---|---|---|---|
| tt_2v5_27C | 0.01 | 0.0186 | 0.00026 | yes |
| tt_2v5_27C | 0.7 | 1.94e-06 | 7.3e-10 | yes |
| tt_2v5_27C | 1.3 | 1.28e-06 | 7.43e-10 | yes |
| ss_2v375_m40C | 0.01 | 0.00039 | 3.69e-06 | yes |
| ss_2v375_m40C | 0.7 | 3.91e-06 | 2.02e-09 | yes |
| ss_2v375_m40C | 1.3 | 3.21e-06 | 1.71e-09 | yes |
| ss_2v375_125C | 0.01 | 3.75e-06 | 1.34e-09 | yes |
| ss_2v375_125C | 0.7 | 3.6e-06 | 1.28e-09 | yes |
| ss_2v375_125C | 1.3 | 3.57e-06 | 1.28e-09 | yes |
| ff_2v625_m40C | 0.01 | 20.8 | 0.875 | no |
| ff_2v625_m40C | 0.7 | 1.86e-06 | 1.01e-09 | yes |
| ff_2v625_m40C | 1.3 | 1.96e-06 | 1.95e-09 | yes |
| ff_2v625_125C | 0.01 | 0.453 | 0.00841 | no |
| ff_2v625_125C | 0.7 | 7.16e-06 | 5.21e-09 | yes |
| ff_2v625_125C | 1.3 | 7.1e-06 | 5.24e-09 | yes |
