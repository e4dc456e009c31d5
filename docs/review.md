# vicringmix — review table

One line for each finding of the plan's design review (R1–R14): the bench or run that shows it,
and the result today. Figures name their run: "sign-off run" is the `signoff run
signoff/vicringmix.toml` whose figures the README's table gives; "block bench" is a first-cut
block deck that is not part of the project.

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| R1 | LO path must reach the gate amplitude | soa bench prints `gate_amp_v` (half the peak-to-peak of v(GA) − VG); gain bench at all corners | R1_RESULT |
| R2 | ring simulated with its RF gate resistance | every 77 GHz bench uses the core's rfmode=1 devices, 4 instances a device; `make geometry` sweep; extracted ring `pre_layout=0` | rfmode=1 in every bench: yes (cells/core.sp). The VG replica takes the plain card: same Vgs within 20 nV at tt, ss_2v375_m40C, ff_2v625_125C (.op), 45 % less time. Geometry sweep and extraction: not yet |
| R3 | RF buffer gain into the load it sees | gain bench; noise bench prints rfbuf's output impedance and G1 | The pumped ring presents about 148 ohm ∥ 34 fF a side, not 50 ohm (block bench); the chain gain is in the table (gain bench) |
| R4 | NF Friis terms defined as available powers | noise bench prints F1, G1, L, F3 (`f1_db`, `g1_db`, `l_db`, `f3_db`) | R4_RESULT |
| R5 | npn13G2 Vce in power-down and ramp | wake bench `vce_max_v` over the whole 1.5 us, EN rise and fall, all corners | R5_RESULT |
| R6 | IF offset with a single-device pair | offset bench, 20 samples; ifamp has 32 instances a side | R6_RESULT |
| R7 | gate stress under RF overdrive | soa bench `vgs_peak_v`, all corners | R7_RESULT |
| R8 | planted fault enable_phase | sign-off run, faults check | R8_RESULT |
| R9 | planted fault replica_source | the model and its refit | not yet (pending) |
| R10 | IF common mode at READY | wake bench `ifcm_error_mv` and `bias_error_pct`, all corners | R10_RESULT |
| R11 | CI time | CI log: `make times` after the sign-off run lists every run's wall time | R11_RESULT |
| R12 | d_cosim bridges at {vddd} | wake bench: bridges `out_high={vddd}`, thresholds {vddd}/2, 100 ps edges; ss corners at 1.08 V | R12_RESULT |
| R13 | ifamp Vce room for overdrive | soa bench Vce peaks (IF pair), ff_2v625_m40C | R13_RESULT |
| R14 | power margin | power bench at tt | R14_RESULT |
