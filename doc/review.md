# vicringmix — review table

One line for each finding of the plan's design review (R1–R14): the bench or run that shows it,
and the result today. Figures name their run: the "CI run of 2026-12-20 19:38 UTC" is `.ci/run`
on a clean clone (its `signoff run signoff/vicringmix.toml` gives the README's table); "block
bench" is a first-cut block deck of the design work that is not part of the project.

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| R1 | LO path must reach the gate amplitude | soa bench prints `gate_amp_v` (half the peak-to-peak of v(GA) − VG); gain bench at all corners | gate amplitude 0.41 V at tt, 0.35 V (ss_2v375_125C) to 0.46 V (ff_2v625_m40C); gain met at all five corners, 13.6–25.2 dB (CI run of 2026-12-20 19:38 UTC). The tail came out at about 11.6 mA, not 18 mA: the gate network's loss is about 140 ohm a side, not 60 ohm (block bench). Regulation from IREF: the amplitude spreads −15 %/+11 % about tt, wider than the first cut's ±10 % target |
| R2 | ring simulated with its RF gate resistance | every 77 GHz bench uses the core's rfmode=1 devices, 4 instances a device; `make geometry` sweep; extracted ring `pre_layout=0` | rfmode=1 in every bench: yes (cells/core.sp). The VG replica takes the plain card: same Vgs within 20 nV at tt, ss_2v375_m40C, ff_2v625_125C (.op), 45 % less time. Geometry sweep and extraction: not yet |
| R3 | RF buffer gain into the load it sees | gain bench; noise bench prints rfbuf's output impedance and G1 | The pumped ring presents about 148 ohm ∥ 34 fF a side, not 50 ohm (block bench); the chain gain is in the table (gain bench) |
| R4 | NF Friis terms defined as available powers | noise bench prints F1, G1, L, F3 (`f1_db`, `g1_db`, `l_db`, `f3_db`) | printed at every corner; at tt F1 4.08 dB, G1 15.06 dB, L 18.48 dB, F3 1.18 dB, NF 5.99 dB; worst NF 10.78 dB at ss_2v375_125C (CI run of 2026-12-20 19:38 UTC) |
| R5 | npn13G2 Vce in power-down and ramp | wake bench `vce_max_v` over the whole 1.5 us, EN rise and fall, all corners | met: at most 1.43 V (ss_2v375_m40C, rfbuf cascode), 1.17–1.43 V over corners (CI run of 2026-12-20 19:38 UTC). Before the slower soft start: 1.72 V at tt (LO pair, rail-up edge), see "vicringmix — design failures", section "Whole chain" |
| R6 | IF offset with a single-device pair | offset bench, 20 samples; ifamp has 32 instances a side | met: mean ± 3σ of 20 samples −15.6 / +15.9 mV against ±20 mV (CI run of 2026-12-20 19:38 UTC); 0.9 mV over the plan's 15 mV budget for it, within the limit |
| R7 | gate stress under RF overdrive | soa bench `vgs_peak_v`, all corners | met: at most 1.11 V (ff_2v625_m40C), 0.90–1.11 V over corners (CI run of 2026-12-20 19:38 UTC); the plan's 1.2 V budget holds too. Through the wake edges: at most 0.76 V (wake bench, row vgs_peak_wake) |
| R8 | planted fault enable_phase | sign-off run, faults check | caught: spec:pd_current goes from 1.66 uA to 39.9 mA under the patch (faults check passed, CI run of 2026-12-20 19:38 UTC) |
| R9 | planted fault replica_source | the model and its refit | not yet (pending) |
| R10 | IF common mode at READY | wake bench `ifcm_error_mv` and `bias_error_pct`, all corners | met: bias error at most 0.0072 %, IF common mode at most 2.0 mV at READY, both at ss_2v375_125C (CI run of 2026-12-20 19:38 UTC) |
| R11 | CI time | CI log: `make times` after the sign-off run lists every run's wall time | make test 1298 s on 8 cores, within 30 minutes; slowest runs p1db 682 s, gain 456–610 s a corner, wake ss_2v375_m40C 542 s (CI run of 2026-12-20 19:38 UTC). A 77 GHz transient is far over the plan's 2 minutes (pending: bench_time_77ghz) |
| R12 | d_cosim bridges at {vddd} | wake bench: bridges `out_high={vddd}`, thresholds {vddd}/2, 100 ps edges; ss corners at 1.08 V | wake met at ss_2v375_m40C and ss_2v375_125C with VDDD = 1.08 V: 431 ns (CI run of 2026-12-20 19:38 UTC) |
| R13 | ifamp Vce room for overdrive | soa bench Vce peaks (IF pair), ff_2v625_m40C | IF pair Vce at ff_2v625_m40C: 1.04 V at rest with the LO off (wake bench maximum, within the 1.1 V target) and 1.28 V peak under −15 dBm overdrive (soa bench), both under 1.5 V (CI run of 2026-12-20 19:38 UTC) |
| R14 | power margin | power bench at tt | 93.6 mW at tt against 140 mW (CI run of 2026-12-20 19:38 UTC) |
