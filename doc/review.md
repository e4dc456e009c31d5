# vicringmix — review table

One line for each finding of the plan's design review (R1–R14), of the review of the first cut
(V1–V9), of the review of the signed-off macro (W1–W6) and of the review of the layout-true macro
(X1–X6): the bench or run that shows it, and the
result today. The R and V lines are as they stood after the CI run of 2026-12-21 09:43–10:09 UTC;
the W lines name the CI run of this issue, "CI run of 2026-12-21 15:54–16:25 UTC" (`.ci/run` on a clean clone of main with an empty HOME; both configurations SIGNOFF PASS), which is the README's. Figures name their run: the "CI
run of 2026-12-21 04:46–05:03 UTC" is `.ci/run` on a clean clone of main with an empty HOME, which
simulated the drawn core's extraction in every bench (its `signoff run` of both configurations
gives the README's table); "block bench", "block .ac" and "LO block transient" are decks of the design
work that are not part of the project.

## Review of the plan (R1–R14)

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| R1 | LO path must reach the gate amplitude | soa bench prints `gate_amp_v` (half the peak-to-peak of v(GA) − VG); gain bench at all corners | gate amplitude 0.423 V at tt, 0.358–0.484 V over the corners with the extracted core; gain met at all five corners, 17.8–28.9 dB (CI run of 2026-12-21 09:43–10:09 UTC). With the core's gate wiring (about 27 fF a gate) the tail that gives it is 7.6 mA, not the plan's 18 mA. Regulation from IREF: the amplitude spreads −15 %/+14 % about tt, wider than the first cut's ±10 % target (pending: lo_gate_amplitude) |
| R2 | ring simulated with its RF gate resistance | every 77 GHz bench; `make geometry` sweep on the RF card; the extracted ring | the schematic ring is rfmode=1, 4 instances a device; `make geometry` swept L, finger width and count on the RF card and chose today's device (`doc/geometry.md`, 2026-12-20 22:21 UTC); the extracted netlist (`make pex`, read) has the 32 ring fingers with `pre_layout=0 rfmode=1`. The VG replica takes the plain card (same Vgs within 20 nV at three corners) |
| R3 | RF buffer gain into the load it sees | gain bench; noise bench prints rfbuf's G1, the ring's pumped input and the tank's peak | the extracted ring presents 391–444 ohm ∥ 32–33 fF differential; rfbuf's tank peaks at 76–79 GHz into it; G1 9.2 dB at tt (CI run of 2026-12-21 09:43–10:09 UTC) |
| R4 | NF Friis terms defined as available powers | noise bench prints F1, G1, L, F3 (`f1_db`, `g1_db`, `l_db`, `f3_db`) | printed at every corner; at tt F1 4.34 dB, G1 9.18 dB, L 8.23 dB, F3 1.29 dB, NF 4.96 dB; worst NF 7.77 dB at ss_2v375_125C (CI run of 2026-12-21 09:43–10:09 UTC) |
| R5 | npn13G2 Vce in power-down and ramp | wake bench `vce_max_v` over the whole run (880 ns), EN rise and fall, all corners | met: at most 1.35 V (ff_2v625_m40C, the LO pair) over the whole run, EN rise and fall, at every corner (CI run of 2026-12-21 09:43–10:09 UTC). Before the slower soft start of the first cut: 1.72 V at tt (LO pair, rail-up edge), see "vicringmix — design failures", section "Whole chain" |
| R6 | IF offset with a single-device pair | offset bench, 20 samples; ifamp has 32 instances a side | met: mean ± 3σ of 20 samples −9.9 / +11.9 mV against ±20 mV with the extracted core (CI run of 2026-12-21 09:43–10:09 UTC); the core's first, mirror-image layout gave 41 mV of systematic offset from 0.66 fF of unbalanced gate-to-RF coupling, which the point-symmetric layout removed (design failures, "Core layout") |
| R7 | gate stress under RF overdrive | soa bench `vgs_peak_v`, all corners | met: at most 1.07 V (ff_2v625_m40C), 0.95–1.07 V over corners (CI run of 2026-12-21 09:43–10:09 UTC); the plan's 1.2 V budget holds too. Through the wake edges: at most 0.73 V (ss_2v375_m40C) at every corner (wake bench, row vgs_peak_wake) |
| R8 | planted fault enable_phase | sign-off run, faults check | caught: spec:pd_current goes from 1.66 uA to 35.8 mA under the patch (faults check passed, CI run of 2026-12-21 09:43–10:09 UTC) |
| R9 | planted fault replica_source | the model bench (`benches/model.py`) refits the model at each corner from block simulations; the fault's row model_conv_gain (model.model_gain_db at least 4 dB, every corner) | caught: under the patch the model's gain is −41.5 to −44.2 dB over the five corners, against 18.1–28.8 dB without it (faults check passed, CI run of 2026-12-21 09:43–10:09 UTC) |
| R10 | IF common mode at READY | wake bench `ifcm_error_mv` and `bias_error_pct`, all corners | met: bias error at most 0.0054 % (ss_2v375_125C); IF common mode at most 1.93 mV (ss_2v375_125C) at READY, at every corner (CI run of 2026-12-21 09:43–10:09 UTC) |
| R11 | CI time | CI log: `make times` lists every run's wall time and their sum | met: 26.1 minutes on 8 cores (target 30) and 189.2 thread-minutes (budget 200), with the model bench (ten runs of 231–354 s), the sequencer's bench and flow (CI run of 2026-12-21 09:43–10:09 UTC). `make signoff` gives vicringmix nine workers on the eight cores, so that replica_source's five model runs take two rounds, and runs core beside vicringmix's faults; the first CI with the model took 34.2 minutes (08:30–09:05 UTC; design failures, "CI over 30 minutes with the model bench"). A 77 GHz transient still takes 3.4–5.1 minutes on one thread, over the plan's 2 (pending: bench_time_77ghz) |
| R12 | d_cosim bridges at {vddd} | wake bench: bridges `out_high={vddd}`, thresholds {vddd}/2, 100 ps edges; ss corners at 1.08 V | wake met, at most 431.5 ns (ff_2v625_125C) at every corner, with VDDD = 1.08 V at the ss corners (CI run of 2026-12-21 09:43–10:09 UTC). The 50 MHz clock is now a sine about the bridge's threshold (the same edges; a pulse source's breakpoints cost a third of the bench's time) |
| R13 | ifamp Vce room for overdrive | soa bench Vce peaks (IF pair, read at ifamp's end of the IF routes), ff_2v625_m40C | IF pair Vce at ff_2v625_m40C 1.32 V peak under −15 dBm overdrive (soa bench, CI run of 2026-12-21 09:43–10:09 UTC), under 1.5 V |
| R14 | power margin | power bench at tt | 82.9 mW at tt against 140 mW (CI run of 2026-12-21 09:43–10:09 UTC); the lobuf tail fell from 11.6 to 7.6 mA |

## Review of the first cut (V1–V9)

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| V1 | no estimated wire loads; 77 GHz nets need series L | floor plan (`doc/floorplan.md`); cell `wire` on every route between blocks in the analog top; cap_rfcmim for the 77 GHz capacitors of 7–75 um; the core's own routes keep their series L from the drawn lengths outside the extracted core; every row at every corner | every locked row met at every corner it names with the routes and the extracted core (CI run of 2026-12-21 09:43–10:09 UTC; table in the README). The review's LO case was met on the schematic: with about 24 pH of lead the gate resonance moved onto the LO (collector swing 0.26 → 0.37 V); Lg 62 pH and 6.5 um series caps fixed it. The extracted core then added about 27 fF a gate and doubled the gate amplitude; lobuf's tail went from 11.6 to 7.6 mA (design failures, "Chain with the extracted core") |
| V2 | rfbuf's tank tuned without the ring | noise bench prints `tank_f0_ghz` (peak of the ring's voltage per source volt, with the ring's pumped input and the routes) and `ring_rin_ohm`, `ring_cin_ff` | tank peak at 77.5 GHz at tt, 76–79 GHz over the corners, with the extracted ring's pumped input of 391–444 ohm ∥ 32–33 fF differential (CI run of 2026-12-21 09:43–10:09 UTC). The first cut's tank sat at 53 GHz with the routes; no separate tank capacitor now, Lc 39 pH with the extracted ring (33 fF differential, twice the schematic's) |
| V3 | the neutralised LO buffer's stability shown only by one kick | stab bench, row `stab_decay` (at most 0.1), every corner; `make stab-neutralisation` (−30 %, +30 %, none) | met: decay ratio at most 7.2e-6 over the five corners (CI run of 2026-12-21 09:43–10:09 UTC). Record (`doc/stab_neutralisation.md`, 2026-12-21 00:34 UTC, extracted core): at −30 % and +30 % every corner decays to the simulation's floor (at most 7.2e-6); without neutralisation the chain oscillates at ff_2v625_m40C (20.8) and rings at ff_2v625_125C (0.45), the other three corners decay. The bench integrates with the trapezoidal rule: gear at 0.5 ps damped a Q = 300 test resonator to 0.006 and would have passed it |
| V4 | rfbuf's VBCB bypass only to VSS | rfbuf: 0.80 pF to RAIL_RF and 0.18 pF to VSS (0.81 : 0.19); wake bench `vce_max_v`, all corners | wake Vce at most 1.35 V at every corner (the LO pair at ff_2v625_m40C; rfbuf's cascode at most 1.27 V) (CI run of 2026-12-21 09:43–10:09 UTC); the rfbuf cascode's at ss_2v375_m40C fell from 1.43 V to 1.27 V on the schematic (wire-load work, 2026-12-20) |
| V5 | CI time leaves no room for extraction and the model | `make times` (every run and the sum in thread-minutes, budget 200); KLU in the benches at the five corners; settles of 2 ns (gain, offset, soa) and shorter windows (offset: 20 LO periods; gain: half an IF period; noise's deck B: a 5 ns least-squares fit); p1db placed by the third-order law (four transients, not seven); the wake bench's clock a sine, and its charge tolerance 100 fC | met with the extraction and the model: 26.1 minutes on 8 cores and 189.2 thread-minutes (CI run of 2026-12-21 09:43–10:09 UTC); before the model 17.5 minutes and 112.3 thread-minutes (CI run of 04:46–05:03 UTC), against 214.5 and about 38 in the CI run of 00:59–01:37 UTC; the wake run at ss_2v375_m40C fell from 1472 s to 178 s. The windows are recorded in `doc/records.md` ("Settling of the chain benches"): the gain bench reads at most 0.04 dB under a whole, settled IF period (ff_2v625_m40C), the offset window within 0.18 mV of one 7 ns later, the soa window on the safe side |
| V6 | the offset bench's settle not shown to be enough | `make record-windows`: the offset bench's window (2–2.26 ns, 20 LO periods) against 9–10 ns, three fixed-seed samples at tt | within 0.18 mV (record of 2026-12-21 03:50–03:57 UTC with the extracted core, `doc/records.md`), inside the review's 0.5 mV; the first cut's window (3–4 ns) read within 0.09 mV (record of 2026-12-20, before the wire loads) |
| V7 | a size the kit cannot draw (ifamp's RE, l = 0.3 um) | ifamp's RE is an rppd of 40 × 0.5 um (5.0 ohm at tt, .op); every rppd is at least 0.5 um wide and long; the core's devices pass the kit's DRC deck | every row met (CI run of 2026-12-21 09:43–10:09 UTC) |
| V8 | the ring's gate-to-bulk peak over the card's VGB_MAX | soa bench prints `vgb_peak_v` beside the card's 1.6 V, as information for the datasheet's safe-operating note (no row) | 2.00–2.16 V at −15 dBm RF (CI run of 2026-12-21 09:43–10:09 UTC): over the card's VGB_MAX of 1.6 V; the specification's limit is on Vgs and Vgd (at most 1.07 V), since source and drain sit at VCM |
| V9 | documents split between doc/ and docs/ | one folder, `doc/` | done |

## Review of the signed-off macro (W1–W6)

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| W1 | the top's 77 GHz routes belonged to a floor plan that the drawn core does not fit | `make floorplan`: `layout/macro.tcl` draws the macro (the drawn core placed, the blocks' outlines and ports, every route between blocks), `layout/floorplan_check.py` holds every XW_* of the top (and the core's own XLK_*, from the core's drawing) to it, in `make test`, with its own tests (`tests/floorplan_check_test.py`); every row at every corner; `make route-spread` | blocks placed round the ports the core has (its drawing, DRC, LVS and symmetry unchanged): lobuf north with an arm each side (every LO route 5 um), rfbuf's halves west and east (RFA and RFB 40 um each, alike); 58 routes checked, 0 off; the check's tests 18 passed (CI run of 15:54–16:25 UTC). Every row met at every corner with the drawn routes: gain 17.4–28.3 dB, Vce at most 1.32 V, Vgs at most 1.13 V (CI run of 15:54–16:25 UTC). Lg 74 pH, the top of the gate resonance with the drawn routes. Route record (branch run, 2026-12-21 14:28–15:05 UTC, `doc/route_spread.md`): gain 13.7–28.3 dB, Vce at most 1.31 V, Vgs at most 1.13 V, offset samples within ±10.4 mV at 0.7× and 1.3× of every route's L; the soa run at ff_2v625_m40C with 0.7× stopped (timestep too small; pending: route_spread_soa_ff_m40); gate amplitude −16.0 % to +1.2 % of tt where read (pending: lo_gate_amplitude). RF pins on opposite edges (pending: rf_pins_one_edge) |
| W2 | the extracted ring had about two thirds of the drawn devices' gate resistance | `make gate-z` (`doc/gate_z.md`): .ac at 77 GHz of the core alone, the extraction with 0.73 ohm at each gate port against the extraction with its fingers put back as the drawn instances | within 2 % (GA −1.9 % / −0.5 %, GB −1.6 % / −0.5 %, real / imaginary; record of 2026-12-21 13:03 UTC). 0.73 ohm, not 2.5: the 20 ohm an instance over 8 instances sits behind about 27 fF of gate wiring, which scales it by (31.6/58.4)² at the port. LO tail rechecked: 7.6 mA gives 0.45 V at the gates at tt (soa, CI run of 15:54–16:25 UTC) |
| W3 | the stab row told a neutralised LO buffer from an unneutralised one at two corners of five | coils with √f loss (`cells/coil.sp`, `doc/coil_ladder.md`); row `stab_q` (q_max at most 40: the Q of the least-damped mode within 10–200 GHz, fitted in two early windows; three reference resonators read in every run); fault `neutralisation_dropped`; `make stab-neutralisation` | met: q_max 9.8–12.4 over the five corners (CI run of 15:54–16:25 UTC); the fault caught (CI run of 15:54–16:25 UTC: stab_q 1e6 at tt, ff_2v625_m40C and ff_2v625_125C, 224 at ss_2v375_m40C, 29.3 at ss_2v375_125C, against 9.8–12.4 with it). Record (`make stab-neutralisation` on the merged design, 2026-12-21 16:44–16:46 UTC): without neutralisation 1e6 (a mode that does not decay, 36–37 GHz) at tt and both ff corners, 241 at ss_2v375_m40C and 32.2 at ss_2v375_125C; at −30 % at most 23.7; at +30 % 225 at ff_2v625_m40C (a 163.5 GHz mode at rfbuf's collectors; pending: stab_neutralisation_plus30), at most 24.5 at the other corners |
| W4 | the noise estimate counted the ring at 290 K | `benches/noise.py` and the model bench count the ring's term as (L/2 − 1)·T/T0 at the corner's temperature | NF 3.28–8.14 dB over the corners, 8.14 dB at ss_2v375_125C (CI run of 15:54–16:25 UTC; 7.77 dB before) |
| W5 | nodes floated in power-down | pull-downs (rhigh, about 200 kohm) at ifamp's TAIL (which defines EA, EB) and lobuf's LOE; the pd and wake benches print the nodes | defined: TAIL and LOE decay to VSS through the pull-downs; rfbuf's cascode nodes sit at −0.11 to −0.26 V 160 ns after the enable fall, at most 0.26 V of forward bias on any junction, none conducting (wake bench at every corner, branch runs 2026-12-21 13:32–13:36 UTC); pd_current 1.66 uA at ff_2v625_125C (CI run of 15:54–16:25 UTC) |
| W6 | smaller points | ifamp's RB comment; the soa bench prints the ring's junction-to-bulk peaks; `make times` fails over the budget unless `signoff/pending` has the row `ci_thread_minutes` | RB's comment gives the ring's IF impedance (844 − j257 ohm differential) and its cost (about 1.7 dB, estimate; size unchanged). Junction-to-bulk peaks 1.33–1.71 V (RF terminals) and 1.26–1.55 V (IF terminals) against the card's VDB_MAX and VSB_MAX of 1.6 V, over it at the ff corners (CI run of 15:54–16:25 UTC; information, the datasheet's safe-operating note). make times: 204.3 thread-minutes, over the budget: its row ci_thread_minutes stands in `signoff/pending` (CI run of 15:54–16:25 UTC) |

## Review of the layout-true macro (X1–X6)

Figures name their run: "CI run of 2026-12-21 23:39–00:23 UTC" is `.ci/run` on a clean clone of
main (commit "lvlshift: the VDDD detector's hold gated by DET itself ..."), empty HOME, on cores
2–7 (six cores) beside the 2-core run, both configurations SIGNOFF PASS; "the 2-core run" is the
same commit under `taskset -c 0,1` (doc/records.md, "CI of issue 15").

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| X1 | rfbuf's netlist joins its two halves at nodes that the floor plan cannot have | `signoff/pending` row rfbuf_halves_as_drawn; the README beside the gain row | listed, not mended: the next issue draws rfbuf as one block with RF on one edge. The review's run gave 21.41 dB against 24.13 dB at tt and 14.40 against 17.41 dB at ss_2v375_125C with the halves apart; not rerun here |
| X2 | the damping fit could report a mode that the ring-down does not have; the collector network's Q near the LO had no margin at the crossing of fast HBTs with MIM at +10 % | `tests/stab_fit_test.py` (26 cases, the crossing's case among them); the stab bench at that crossing; `make stab-neutralisation` at the five corners and that crossing (doc/stab_neutralisation.md) | a reading counts where two nodes or two windows show it and a Q over 40 only once a later window confirms it: 166.9 became 33.4 at the crossing on the design before the fix (stab bench, 21:45 UTC). lobuf's neutralisation capacitors each have 100 ohm (rsil) in series: q_max 13.3–21.1 at the crossing and 9.8–14.8 at the five corners over 0.7×, 1× and 1.3× (record of 22:05–22:11 UTC), against the margin of 25. The soa bench's stop at the cold fast-HBT corners was the simulator (one ring finger's non-quasi-static nodes ran away in a 0.5 ps step): the bench steps at 0.25 ps, and every soa run of the route spread gives its figures (doc/records.md). stab_q 9.84–13.9 in CI |
| X3 | the project's own measurements had no tests | `make test` runs the measurements' tests before the sign-off | stab_fit 26, tone_fit 12, if_measure 6, noise_cascade 24, model_figures 19, times 14: every case passed in the CI run of 23:39–00:23 UTC; each catches a factor of 2 or a swapped sign (checked by planting them) and fails on missing or garbled input |
| X4 | the macro powered up on without its logic supply | bench pd_nologic (three supply sequences from every node at 0 V) at ff_2v625_125C and ss_2v375_m40C with two mismatch samples; fault vddd_detect_dropped | met: VDD current at most 1.03 uA, BIASENH and CLAMPH at most 0.73 uV, READY 0 V before VDD (CI run of 23:39–00:23 UTC); the fault reads 28.5–34.8 mA in all four runs. Before: 29.8–35.9 mA with both levels at VDD |
| X5 | CI had no room left | `make times`; `.ci/run` on six and on two cores | not met: 240.7 thread-minutes over 103 runs (CI run of 23:39–00:23 UTC, 43.6 minutes on six cores beside the 2-core run) against 120; the 2-core run 199.9 thread-minutes and 81.6 minutes against 70 (23:39–01:01 UTC, SIGNOFF PASS; doc/records.md, "CI of issue 15"). The runs were cut (model_conv_gain at tt, shorter gain, offset, p1db and model windows, four p1db points) and measured at 115 thread-minutes at low load; under a full machine each run took about twice its quiet time, and this issue added pd_nologic (32 thread-minutes with its fault) and the soa bench's 0.25 ps step. Listed: ci_thread_minutes, bench_time_77ghz |
| X6 | mended crossings stood in the pending list for good | `make crossings` on the final design (doc/crossings.md) | the crossing rows that the record shows mended left `signoff/pending`; in the record of 2026-12-22 00:25–00:45 UTC every bench ran at every crossing and met every row (the largest margins used: Vgs 1.256 V at ss MOS, bcs HBT, 2.625 V, −40 C; wake Vce 1.468 V at ff MOS, bcs HBT, wcs passives, 2.625 V, −40 C), so no crossing row stays listed |

## Filed by the project's sessions

| id | finding | bench or run that shows it | result today |
|---|---|---|---|
| 22 | gear at 0.5 ps read the chain's gain 0.8–1.1 dB low; the model, fitted alike, hid it | row gain_step_error: the gain deck at half its step | trapezoidal at 0.25 ps: 0.003 and 0.035 dB (CI run of 2026-12-22 16:38–17:02 UTC) |
| 23 | README and datasheet left the schematic core's detuned chain unstated; the model's IF clamp was claimed of the circuit | schematic-core runs, 2026-12-22 18:30–18:32 UTC | stated: 15.8 dB at tt, NF 14.17 dB at ss_2v375_125C; the clamp damps, not nulls |

## The crossings

`make crossings` (`doc/crossings.md`, not CI) runs gain, soa, noise and wake at the
specification's six crossings and two more passive variants, pd at the hot ones and stab where
the HBTs are fast. In the record of 2026-12-22 00:25–00:45 UTC (the design of issue 15) every
bench ran at every crossing and met every row; the cases that the record of 2026-12-21
16:26–16:40 UTC had left open (soa stopped at ss MOS, bcs HBT, 2.625 V, −40 C; stab_q 166.9 at ff
transistors, res and cap wcs, 2.625 V, −40 C) are mended (review X2, X6), and no crossing row
stays in `signoff/pending`.
