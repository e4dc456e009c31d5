# Route inductance spread (make route-spread)

Written by `make route-spread` (benches/route_spread_record.py) from the runs of 2026-12-21 14:28-15:05 UTC, commit
5ce38fe with changes in cells/ or benches/ not committed: `signoff sim
signoff/records/route_spread.toml gain soa --corner tt_2v5_27C,ss_2v375_125C,ff_2v625_m40C --at lscale=0.7,1,1.3
--samples 0`, then the same for offset with `--samples 3`. lscale multiplies the series L of every route (cell wire: the routes between
blocks of the drawn floor plan, those inside rfbuf and lobuf, and the core's own XLK_*). Offset:
the three fixed-seed mismatch samples of each run, each against the row's limits (the row itself
is the mean and 3 sigma of 20 samples at tt; the 3 sigma of three samples that signoff sim
prints is no judgement). Gate
amplitude: half the peak-to-peak of v(GA) - v(VG) (soa bench); its spread is against tt at
lscale = 1.

| corner | lscale | gain (dB, >= 4) | Vce max (V, <= 1.5) | Vgs peak (V, <= 1.3) | gate amplitude (V) | against tt | offset samples (mV, +-20) |
|---|---|---|---|---|---|---|---|
| tt_2v5_27C | 0.7 | 23.49 | 1.246 | 1.089 | 0.458 | +1.2 % | +0.47, -8.91, +7.17 |
| tt_2v5_27C | 1.0 | 24.13 | 1.227 | 1.066 | 0.452 | +0.0 % | +3.54, -0.49, +5.44 |
| tt_2v5_27C | 1.3 | 20.69 | 1.277 | 0.952 | 0.402 | -11.1 % | +6.99, +3.67, +6.11 |
| ss_2v375_125C | 0.7 | 18.09 | 1.276 | 0.977 | 0.413 | -8.8 % | +1.17, -6.63, +6.27 |
| ss_2v375_125C | 1.0 | 17.41 | 1.268 | 0.955 | 0.417 | -7.7 % | +3.92, -0.51, +4.96 |
| ss_2v375_125C | 1.3 | 13.65 | 1.299 | 0.877 | 0.380 | -16.0 % | +5.74, +0.87, +5.73 |
| ff_2v625_m40C | 0.7 | 26.38 | no value | no value | no value | no value | +0.31, -10.31, +7.68 |
| ff_2v625_m40C | 1.0 | 28.30 | 1.319 | 1.129 | 0.455 | +0.5 % | +2.55, -2.77, +5.99 |
| ff_2v625_m40C | 1.3 | 25.67 | 1.312 | 0.998 | 0.398 | -12.0 % | +7.15, +5.17, +5.30 |

Every row holds in every run: no.
Gate amplitude against tt at lscale = 1: -16.0 % to +1.2 % (plan: within +-20 %).

Runs that gave no value: soa ff_2v625_m40C lscale=0.7: vce_max_v; soa ff_2v625_m40C lscale=0.7: vgs_peak_v; soa ff_2v625_m40C lscale=0.7: gate_amp_v.

