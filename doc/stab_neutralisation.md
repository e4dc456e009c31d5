# vicringmix — stab bench with the neutralisation at -30 % and +30 %

Record of `make stab-neutralisation` (not CI): the stab bench (kicked ring-down of the biased
chain, review V3) at every corner with lobuf's two neutralisation capacitors scaled by
kneut = 0.7 and 1.3 (`signoff sim --at kneut=...`); the sign-off runs kneut = 1. kneut = 0.01
leaves the pair unneutralised, as the first cut that oscillated at 44 GHz: it must fail. The
row stab_decay asks decay_ratio <= 0.1: the largest ratio of late (2.5-3 ns) to early
(0.2-0.5 ns) amplitude above 10 GHz at the LO pair's collectors, the ring's gates and rfbuf's
collectors. A late amplitude of about 1e-9 V is the simulation's floor: nothing rings there.

Run: finished 2026-12-20 23:52 UTC, commit dfdca44, runs in `build/stab_neutralisation`.

| corner | kneut | decay_ratio | largest late amplitude (V) | meets 0.1 |
|---|---|---|---|---|
| tt_2v5_27C | 0.01 | 30.9 | 1.06 | no |
| tt_2v5_27C | 0.7 | 2.94e-06 | 1.04e-09 | yes |
| tt_2v5_27C | 1.3 | 6.84e-06 | 1.12e-09 | yes |
| ss_2v375_m40C | 0.01 | 248 | 0.846 | no |
| ss_2v375_m40C | 0.7 | 6.24e-06 | 9.01e-10 | yes |
| ss_2v375_m40C | 1.3 | 9.06e-06 | 9.77e-10 | yes |
| ss_2v375_125C | 0.01 | 0.00441 | 5.39e-05 | yes |
| ss_2v375_125C | 0.7 | 9.85e-06 | 1.16e-09 | yes |
| ss_2v375_125C | 1.3 | 9.82e-06 | 1.14e-09 | yes |
| ff_2v625_m40C | 0.01 | 0.998 | 1.31 | no |
| ff_2v625_m40C | 0.7 | 4.27e-05 | 1.88e-08 | yes |
| ff_2v625_m40C | 1.3 | 1.48e-05 | 3.59e-09 | yes |
| ff_2v625_125C | 0.01 | 3.42 | 1.11 | no |
| ff_2v625_125C | 0.7 | 4.32e-05 | 6.79e-09 | yes |
| ff_2v625_125C | 1.3 | 4.6e-05 | 7.08e-09 | yes |
