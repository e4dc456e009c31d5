# vicringmix — 77 GHz zero-IF down-converter, IHP SG13G2

A hard macro for the receive channel of an automotive FMCW radar on the IHP SG13G2 kit: an
npn13G2 cascode RF buffer drives a cold-FET double-balanced ring of four sg13_lv nMOS, pumped
by an npn13G2 LO buffer, and an emitter-degenerated npn13G2 pair amplifies the DC-coupled IF
into 100 ohm differential. A bias generator makes every bias from one 50 uA reference and powers
the macro down; a SystemVerilog sequencer wakes it in at most 22 cycles of its 50 MHz clock
(431 ns from the enable edge to READY in the CI run named below).

Why this topology: a passive ring with no drain-source bias has no flicker noise and no DC
current at the IF, is linear (its compression is set by the gate drive), and fits a zero-IF
radar whose beat signal sits between DC and a few hundred MHz. The technique and its equations
are those of "NMOS Device Optimization for the Design of a W-band Double-Balanced Resistive
Mixer" (a 76.8 GHz down-converter with 14.5 dB of gain); the buffers around the ring make up
for its loss and set the LO drive.

**Status: the whole specification is built, and both sign-off configurations end SIGNOFF
PASS** (the CI run named under Results). Every block is transistors and the whole chain runs in
ngspice at every corner inside the sign-off. The core (the ring, its rppd gate feeds and the LO
pair) is drawn by a Magic script from the kit's generators, passes the kit's DRC deck and LVS, and
every bench simulates its C-only extraction, with the drawn instances' gate resistance that the
extraction drops carried at its gate ports (`doc/gate_z.md`). The macro's floor plan is drawn
(`layout/macro.tcl`, `doc/floorplan.png`): the drawn core placed, the other blocks as outlines
with their ports, every route between blocks on its metal; the analog top takes every route from
that drawing, and `make test` checks it. The other blocks are schematics carrying those routes'
loads. Coils lose as √f (Q = 15 at 77 GHz); the stab row is a damping figure (the Q of the
least-damped mode) with a planted fault that drops the LO buffer's neutralisation; the
neutralisation carries a series resistor, so that neither its ±30 % nor the crossings take the
collector network past a Q of 25. The macro stays off without its logic supply: a VDDD detector
in each level shifter holds BIAS_EN and CLAMP low at 2.5 V while VDDD is absent, and the
sequencer is held in reset while VDD is absent (bench pd_nologic, planted fault
vddd_detect_dropped). Every measurement that the project writes (the damping fit, the tone fit,
the gain and offset decks' Fourier and averaging, the noise cascade, the model's figures,
`make times`' sum and the half-step bench's halving of a deck's step) has short tests with known
answers, run by `make test` before the sign-off. Every 77 GHz transient integrates by the
trapezoidal rule at 0.25 ps, and the row gain_step_error holds the gain bench within 0.1 dB of the
same deck at half that step.
The real-number model is fitted at every corner from block simulations; the sequencer has its
self-checking bench and its routed flow. The specification's crossings are recorded
(`doc/crossings.md`, not CI). What stays open is in `signoff/pending`: targets of the plan that
are not rows (the CI's thread-minutes, the 77 GHz bench time, the RF pins' placement, rfbuf's two
halves joined in its netlist where the floor plan draws them apart, the VDD-present cell's place
in the top and the floor plan); every crossing of the last
record met every row (`doc/crossings.md`, 2026-12-22 00:25–00:45 UTC).

```
  floor plan as drawn (macro 431 x 594 um): LO from the north, RF from west and east, IF to the east
                     LOP/LON 0 dBm, 100R diff
                              |
           [ lobuf: lines, match, Lin, Lc, Lg, tail; an arm each side ]
              LOCP,GA (W)   LOBP LOE LOBN (N)   LOCN,GB (E)
  RFP -->[ rfbuf W ]--Cc--> RFA [ core: ring M1..M4, rppd feeds, Q1 Q2 ] RFB <--Cc--[ rfbuf E ]<-- RFN
                                        IFA IFB (S)
                              [ ifamp: degen pair, RL, clamp TG ]--> IFP/IFN 100R||0.3p/side
  IREF 50 uA -->[ biasgen: mirrors, VCM, VG replica, headers, PD ] (south)
  EN, CLK, RST_N -->[ seq.sv, 1.2 V ]--BIAS_EN, CLAMP-->[ lvlshift x2 with VDDD detector, 2.5 V ]--> READY
  VDD -->[ vddok, on VDDD ]--VDD_OK--> seq.sv's reset (held while VDD is absent)
  every route between blocks as drawn (cell wire: C, series L and R); the core's own routes
  keep their series L, and its gate ports 0.73 ohm, outside the extracted core
```

## Results

**Datasheet:** [vicringmix — datasheet](doc/datasheet.md), written by `make datasheet` from the last
sign-off run of both configurations, with its plots (gain over corners and across the band,
compression, noise terms, wake-up, the core's layout).

Every figure below comes from one run of `.ci/run` on a clean clone of main with an empty HOME:
2026-12-22 16:38 to 17:02 UTC, commit "The 77 GHz transients by the trapezoidal rule at 0.25 ps:
row gain_step_error met", on cores 2–7 (six cores; a second clone ran the same commit on cores 0–1
beside it, for the 2-core record). Since that commit only comments, documents, records and the
pending list changed. Every 77 GHz transient integrates by the trapezoidal rule at 0.25 ps; with
gear at 0.5 ps, the setting before, the gain read 0.3–1.3 dB lower over the corners
(doc/failures.md, "The 77 GHz transients had not converged in the time step"). core: SIGNOFF PASS (DRC, LVS, the fault
vg_feed_open, conv_gain_core at every corner). vicringmix: SIGNOFF PASS: every row is met at every
corner it names, and the five planted faults are caught (enable_phase: pd_current 34.2 mA;
clamp_count: seq_bench_failures 481; replica_source: model_conv_gain −44.1 dB at tt;
neutralisation_dropped: stab_q 1e6, a mode that does not decay, at tt and both ff corners, 141 at
ss_2v375_m40C, 25.0 at ss_2v375_125C; vddd_detect_dropped: pd_nologic_current 28.5–34.8 mA in all
four runs). `make test` took 24.6 minutes; `make times`: 105 runs, 114.3 thread-minutes against
the budget of 120. The 2-core run of the same commit (`taskset -c 0,1`, 16:39–17:39 UTC): exit 0,
both configurations SIGNOFF PASS with the same figures (values.csv equal), 59.5 minutes against
the target of 70, and 148.9 thread-minutes, over the budget and listed (`ci_thread_minutes`;
`doc/records.md`, "CI of issue 22"). The CI runs of 2026-12-22 19:53–20:49 UTC, on the commit "Datasheet from the CI run of issue 23",
read the same figures: 21.4 minutes and 100.9 thread-minutes on six cores, 52.6 minutes and 131.9
thread-minutes on two, again over the budget (`doc/records.md`, "CI of issue 23"). What stays open in `signoff/pending`: the CI budget on two
cores and the 77 GHz bench time, the RF pins' placement, rfbuf's halves as drawn (its netlist
joins the two halves at the tank's centre tap and the cascode bases, which the floor plan draws
101 um apart: the gain row's figures rest on it, about 3 dB at tt in the review's run), the
VDD-present cell's place in the top and the floor plan (`vddok_in_floorplan`); no crossing case
stays open in the last crossings record (`doc/crossings.md`, made with gear at 0.5 ps). `make
signoff` runs vicringmix with one worker a core and core beside its planted faults.

The table (`doc/results_table.py` on that run's `values.csv`) marks "extracted core" where the
bench simulated the core's C-only extraction (`make layout`, then signoff's extraction) in the
whole chain, the other blocks being schematics that carry the drawn floor plan's route loads;
"model" where the figure is the real-number model's, fitted in the same run from block
simulations of those netlists; "RTL" and "routed" for the sequencer's bench and flow. Offset is
the mean minus and plus three sigma of 20 fixed-seed mismatch samples at typical. The drawn core
is 1359.7 um² (core.area_um2, signoff's lvs); the macro's floor plan is 431.42 × 594.48 um
(`make floorplan`).

The 77 GHz figures need the core's extraction. `cells/core.sp` carries none of the drawn core's
wiring capacitance, so a chain run with the schematic core (`signoff sim --schematic`) is
detuned, and its noise estimate fails the noise row at ss_2v375_125C: 15.8 dB of gain at tt and
an NF of 14.17 dB (2026-12-22 18:30–18:32 UTC; records, "The schematic core").

| config | row | figure | limit | tt 2.5 V 27 C | ss 2.375 V -40 C | ss 2.375 V 125 C | ff 2.625 V -40 C | ff 2.625 V 125 C | status |
|---|---|---|---|---|---|---|---|---|---|
| vicringmix | conv_gain | gain.conv_gain_db | >= 4 dB | 25.2 | 23.9 | 18.8 | 28.9 | 25 | met, extracted core; rfbuf's halves joined in its netlist (pending: rfbuf_halves_as_drawn) |
| vicringmix | nf_dsb | noise.nf_dsb_db | <= 14 dB | 4.96 | 4.88 | 7.9 | 3.26 | 5.43 | met, extracted core |
| vicringmix | op1db | p1db.op1db_dbm | >= -12 dBm | -0.825 | — | — | — | — | met, extracted core |
| vicringmix | if_offset | offset.if_offset_mv | >= -20 and <= 20 mV | 3sigma of 20 samples: -10 / 15.1 | — | — | — | — | met, extracted core |
| vicringmix | supply_power | power.supply_mw | <= 140 mW | 78.9 | — | — | — | — | met, extracted core |
| vicringmix | pd_current | pd.pd_current_ua | <= 50 uA | — | — | — | — | 1.72 | met, extracted core |
| vicringmix | wake_time | wake.wake_ns | <= 500 ns | 431 | 431 | 431 | 431 | 431 | met, extracted core |
| vicringmix | wake_bias_error | wake.bias_error_pct | <= 2 % | 0.000166 | 0.000368 | 0.00543 | 0 | 0.000688 | met, extracted core |
| vicringmix | wake_ifcm_error | wake.ifcm_error_mv | <= 10 mV | 0.078 | 0.023 | 1.93 | 0.001 | 0.426 | met, extracted core |
| vicringmix | vce_max | soa.vce_max_v | <= 1.5 V | 1.24 | 1.31 | 1.27 | 1.32 | 1.23 | met, extracted core |
| vicringmix | vce_max_wake | wake.vce_max_v | <= 1.5 V | 1.26 | 1.35 | 1.22 | 1.37 | 1.16 | met, extracted core |
| vicringmix | vgs_peak | soa.vgs_peak_v | <= 1.3 V | 1.09 | 1.11 | 0.982 | 1.14 | 1.02 | met, extracted core |
| vicringmix | model_gain_error | model.gain_error_db | <= 0.5 dB | 0.0892 | 0.0972 | 0.364 | 0.0883 | 0.0994 | met, model (fitted from the blocks, extracted core) |
| vicringmix | seq_bench_failures | seq_tb.failures | <= 0 | 0 | — | — | — | — | met, RTL (Icarus) |
| vicringmix | seq_unknown_outputs | seq_tb.unknown_outputs | <= 0 | 0 | — | — | — | — | met, RTL (Icarus) |
| vicringmix | seq_setup_slack | seq_flow.setup_slack_ns | >= 0 ns | 15 | — | — | — | — | met, routed (OpenROAD flow) |
| vicringmix | seq_hold_slack | seq_flow.hold_slack_ns | >= 0 ns | 0.256 | — | — | — | — | met, routed (OpenROAD flow) |
| vicringmix | seq_route_violations | seq_flow.route_violations | <= 0 | 0 | — | — | — | — | met, routed (OpenROAD flow) |
| vicringmix | conv_gain_stretch | gain.conv_gain_db | >= 10 dB (stretch) | 25.2 | — | — | — | — | met, extracted core (stretch) |
| vicringmix | oip3 | model.oip3_dbm | >= 2 dBm (stretch) | 8.94 | 8.56 | 7.15 | 9.11 | 8.95 | met, model (fitted from the blocks, extracted core) (stretch) |
| vicringmix | stab_q | stab.q_max | <= 40 | 11.6 | 10.2 | 9.84 | 13.9 | 10.7 | met, extracted core |
| vicringmix | gain_step_error | gain_halfstep.conv_gain_db_step_error | <= 0.1 dB | 0.0034 | — | 0.0345 | — | — | met, extracted core |
| vicringmix | vgs_peak_wake | wake.vgs_max_v | <= 1.3 V | 0.665 | 0.73 | 0.614 | 0.712 | 0.674 | met, extracted core |
| vicringmix | pd_nologic_current | pd_nologic.nologic_idd_ua | <= 50 uA | — | sample 1: 0.0155, sample 2: 0.0157 | — | — | sample 1: 1.03, sample 2: 1.01 | met, extracted core |
| vicringmix | pd_nologic_biasenh | pd_nologic.nologic_biasenh_v | <= 0.2 V | — | sample 1: 3.91e-12, sample 2: 4.04e-12 | — | — | sample 1: 7.33e-07, sample 2: 7.03e-07 | met, extracted core |
| vicringmix | pd_nologic_clamph | pd_nologic.nologic_clamph_v | <= 0.2 V | — | sample 1: 2.45e-09, sample 2: 2.07e-09 | — | — | sample 1: 6.25e-07, sample 2: 6.31e-07 | met, extracted core |
| vicringmix | pd_nologic_ready | pd_nologic.ready_before_vdd_v | <= 0.2 V | — | sample 1: 0, sample 2: 0 | — | — | sample 1: 0, sample 2: 0 | met, extracted core |
| vicringmix | model_conv_gain | model.model_gain_db | >= 4 dB | 25.2 | — | — | — | — | met, model (fitted from the blocks, extracted core) |
| core | conv_gain_core | gain.conv_gain_db | >= 4 dB | 25.2 | 23.9 | 18.8 | 28.9 | 25 | met, extracted core |

More from the same run (information, no row):
- LO gate amplitude (soa bench, half the peak-to-peak of v(GA) − VG): 0.435 V at tt, 0.387–0.471 V
  over the corners (−11.2 % to +8.2 %), with the 6.0 mA tail.
- The ring's gate-to-bulk peak under −15 dBm RF (soa bench, review V8): 2.04–2.24 V over the
  corners, against the card's VGB_MAX of 1.6 V; its RF and IF terminals to bulk (review W6):
  1.34–1.74 V and 1.27–1.54 V against VDB_MAX and VSB_MAX of 1.6 V, the RF terminals over them at
  both ff corners.
  The oxide over the channel sees Vgs and Vgd (row vgs_peak), since source and drain sit at VCM.
  For the datasheet's safe-operating note.
- rfbuf's tank with the extracted ring (noise bench `tank_f0_ghz`): 78.0 GHz at tt, 76.5–79.5 GHz
  over the corners (the gain bench's RF is 77.1 GHz); the pumped ring's RF input 438 ohm ∥
  32.4 fF differential at tt (400–478 ohm, 32.1–32.7 fF over the corners).
- Noise terms at tt: F1 4.34 dB, G1 9.17 dB, L 8.12 dB, F3 1.24 dB (available-power quantities);
  the ring counted at the corner's temperature (review W4): NF 7.90 dB at ss_2v375_125C.
- OP1dB at tt: −0.825 dBm, from four transients.
- The half-step check (row gain_step_error): the gain bench's deck at 0.25 and 0.125 ps reads
  25.234 and 25.237 dB at tt, 18.801 and 18.836 dB at ss_2v375_125C.
- The damping figure (stab bench, q_max): 9.8–13.9 over the corners, the least-damped mode at
  78–82 GHz (157 GHz at ff_2v625_m40C); the three reference resonators read Q 30.09, 30.29 and
  302.9 (30 and 300 set) in every run.
- The model at each corner (model bench): NF 4.89, 4.84, 7.88, 3.22, 5.34 dB (tt, ss_2v375_m40C,
  ss_2v375_125C, ff_2v625_m40C, ff_2v625_125C; the noise bench's Friis estimate 4.96, 4.88, 7.90,
  3.26, 5.43 dB); offset sigma of ifamp's 20 mismatch copies 3.0–4.1 mV; IF pole 0.46–0.64 GHz.
- Power-down nodes (review W5; wake bench, 160 ns after the enable fall): the lowest of them
  −0.11 to −0.26 V, none conducting.
- The slowest runs (six workers on six cores beside the 2-core run): gain_halfstep (453 and 469
  s), p1db (292 s), the gain bench (157–168 s in vicringmix, 158–170 s in core), the model bench
  (143–166 s), pd_nologic under its fault (73–160 s), soa (102–107 s), noise (81–108 s), wake at
  ss_2v375_m40C (94 s); the offset bench's 20 samples took 26–31 s each. A 77 GHz transient still
  takes more than the plan's 2 minutes (`bench_time_77ghz`).

## Signal interface

| port | dir | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V ±5 % | every analog block; local rails RAIL_RF/LO/IF come from biasgen's headers |
| VDDD | supply | 1.2 V ±10 % | sequencer logic and the level shifters' input stage. Supplies may come up and go down in either order: while VDDD is absent the level shifters hold BIAS_EN and CLAMP low at 2.5 V (the macro stays powered down), and while VDD is absent the sequencer is held in reset, so READY rises only after a whole wake-up with both up (the datasheet's supply-order note has the thresholds) |
| RFP, RFN | in | 76–81 GHz | 100 ohm differential, AC-coupled inside; RFP on the macro's west edge and RFN on its east edge (each feeds its own half of rfbuf; see `signoff/pending`, rf_pins_one_edge) |
| LOP, LON | in | 0 dBm | 100 ohm differential, AC-coupled inside; north edge, 40 um apart |
| IFP, IFN | out | DC–200 MHz | DC-coupled; load 100 ohm differential plus 0.3 pF a side; common mode about 1.2–1.5 V over corners (RAIL_IF − 6 mA × 190 ohm); east edge |
| IREF | in | 50 uA | sunk; pulled to VDD in power-down; south edge, with VDD and VSS |
| EN | in | 1.2 V CMOS | 1 = on; asynchronous, synchronised in seq.sv; the logic pins and VDDD on the north edge over the sequencer |
| CLK, RST_N | in | 1.2 V CMOS | 50 MHz; active-low reset of the sequencer |
| READY | out | 1.2 V CMOS | high once wake-up is complete |

The analog top `cells/vicringmix.sp` has the analog ports plus BIAS_EN and CLAMP, which
seq.sv drives through two level shifters.

## Key parameters

| block | what sets it |
|---|---|
| ring (`cells/core.sp`, drawn by `layout/core.tcl`) | 4 × sg13_lv nMOS, L = 0.13 um, each 4 instances of 5 um × 2 fingers (8 fingers of 2.5 um), RF card: the choice of `make geometry` (`doc/geometry.md`), which is the reference's device; gates biased just under threshold from a replica (VG = VCM + Vth − 0.1 V), terminals at VCM = 0.52 × VDD. Drawn common-centroid and point-symmetric (gate-to-RF coupling balanced to 0.02 fF); core 1359.7 um²; the drawn instances' gate resistance that the C-only extraction drops (20 ohm an instance, 8 a gate node) is carried at each gate port as 0.73 ohm, its value seen through the gate wiring's capacitance (`doc/gate_z.md`) |
| LO path (`cells/lobuf.sp`, LO pair in core) | npn13G2 Nx = 8 pair, 6.0 mA tail from IREF (sets the gate amplitude, about 0.43 V at tt), 150 pH collector coils, 6.5 um series caps and a 74 pH coil across the gates (step-up, the top of the gate resonance with the drawn 5 um gate routes), neutralised (20 fF, each in series with 100 ohm of rsil, so that an overshoot of the pair's Cbc damps the collector network instead of feeding it), 150 um 49 ohm input line; lobuf sits north of the core with an arm down each side, so every LO route to the core is 5 um |
| RF buffer (`cells/rfbuf.sp`) | npn13G2 Nx = 3 CE + CB a side, 6 mA a side, inductive-degeneration match (Lb 140 pH, Le 14 pH), 39 pH tank with the extracted ring's input, cap_rfcmim coupling (9.5 um) and bypasses |
| IF amplifier (`cells/ifamp.sp`) | 32 npn13G2 instances a side, 6 mA a side, RE 5.0 ohm (rppd 40 × 0.5 um), RL 190 ohm, transmission-gate clamp |
| bias (`cells/biasgen.sp`, `cells/lvlshift.sp`, `cells/vddok.sp`) | mirrors of IREF, sg13_hv headers with soft start, ordered power-down edges; each level shifter's VDDD detector (sg13_hv, a diode's worth of current only while VDDD is absent) pulls the latch low while VDDD is absent; vddok, an sg13_hv inverter on VDDD whose input is VDD, resets the sequencer while VDD is absent |
| routes (`cells/wire.sp`, `doc/floorplan.md`) | every route between blocks as drawn in the floor plan (`layout/macro.tcl`), as a pi section: C from the kit's extraction rules, microstrip L over the Metal1 plane, skin-effect R; one parameter (`lscale`) scales every route's L for the route record |
| coils (`cells/coil.sp`, `doc/coil_ladder.md`) | lumped, outside the drawn core; an R-L ladder whose loss grows as √f (within 0.7 % over 5–200 GHz), L and Q = 15 at 77 GHz |
| floor plan (`layout/macro.tcl`, `doc/floorplan.md`) | 431.42 × 594.48 um: lobuf north of the core, rfbuf's halves west and east (RFA, RFB fed alike by 40 um each), ifamp south, biasgen along the south edge, the sequencer in the north-west corner |
| sequencer (`rtl/seq.sv`) | 2-flop EN synchroniser, CLAMP held 18 cycles, READY one cycle later; input vdd_ok ANDed into the asynchronous reset |
| model (`model/vicringmix_model.sv`) | fitted at each corner by the model bench from block simulations; its defaults are the typical figures (its header names their runs) |

## Use

Two commands do all the set-up and work on a machine of this project's kind (ngspice 45, Icarus
Verilog, Magic, Netgen, KLayout, the ihp-sg13g2 kit under `$PDK_ROOT` and `signoff` on PATH):

    make tb BENCH=gain CORNER=tt_2v5_27C   # the main job: one bench at one corner
    make test                              # the tests: make's own tests, the floor plan and its check, both sign-off runs, times, the pending list

`make tb` takes any bench of `signoff/vicringmix.toml` (gain, gain_halfstep, soa, noise, p1db,
offset, power, pd, pd_nologic, wake, stab, model, seq_tb, seq_flow) and any corner of the locked limits; an unknown name stops at once with the valid
ones. `.ci/run` checks the tools, installs what is missing and runs `make test`. Other targets:

| target | what it does |
|---|---|
| `make layout` | Magic builds the core from `layout/core.tcl` into `build/layout/core.gds` (not committed) |
| `make pex` | the core's C-only extraction, `build/extracted/core.spice` (`signoff extract`) |
| `make core-png` | the layout plot `doc/core_layout.png` |
| `make floorplan` | Magic draws the macro's floor plan (`layout/macro.tcl`: the drawn core placed, the blocks' outlines and ports, every route between blocks) into `build/layout/macro.gds`, and `layout/floorplan_check.py` holds the top's routes (and the core's own, from the core's drawing) to it: length within 2 %, width, layer, port edges; `make test` runs it and its own tests |
| `make floorplan-png` | the floor plan's plot `doc/floorplan.png` |
| `make gate-z` | record, not CI: the ring's gate impedance at 77 GHz, extracted core against the drawn instances, `doc/gate_z.md` |
| `make route-spread` | record, not CI: gain, soa and offset at tt, ss_2v375_125C and ff_2v625_m40C with every route's series L at 0.7×, 1× and 1.3×, `doc/route_spread.md` |
| `make crossings` | record, not CI: the chain benches at the specification's crossings (`signoff/records/crossings.toml`), `doc/crossings.md` (`make crossings-doc` writes it again from the run folders) |
| `make geometry` | the ring geometry sweep and its record `doc/geometry.md` (about 15 minutes on 8 cores) |
| `make wake` | the enable-to-ready bench with seq.sv in d_cosim |
| `make model CORNER=...` | the model bench at one corner: the fit (in its run folder), the model in Icarus, the chain to compare |
| `make twotone` | record, not CI: the model's two-tone and 1 dB runs with the tt fit (`FIT=` another), `doc/twotone.md` and `doc/twotone.png` |
| `make seq-tb`, `make seq-flow` | the sequencer's self-checking bench (Icarus), and its OpenROAD flow (a few minutes on 2 cores) |
| `make stab-neutralisation` | the stab bench with the neutralisation at −30 %, +30 % and none (and the sign-off's), its damping figure at every corner and at the crossing of fast HBTs with MIM at +10 %, against the row's 40 and the collector network's margin of 25: `doc/stab_neutralisation.md` |
| `make record-windows` | the offset and gain windows' records (`doc/records.md`) |
| `make halfstep` | record, not CI: the soa bench at tt and ss_2v375_125C and the p1db bench at tt, each at its own step and at half of it (`signoff/records/halfstep.toml`, `benches/halfstep.py`); `doc/records.md`, "The 77 GHz step" |
| `make times` | every bench run of the last sign-off and their sum in thread-minutes (budget 120, issue 15; `benches/times.py`); a sum over the budget fails unless `signoff/pending` has its row `ci_thread_minutes`, and so do no run and a run whose log is missing or unreadable |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run (`SIGNOFF_BUILD=folder` for another); no simulation |
| `make band` | record, not CI: the gain bench at tt with LO and RF moved together across 76–81 GHz (six points, IF 100 MHz), `doc/band.md` and `doc/band.png` |

## Sign-off

The project needs **`signoff`**, the project's tested sign-off command (`signoff help`). It runs
every bench at the corners of the locked limits, holds each figure to its row, and plants the
faults of `tests/faults/`. Two configurations: `signoff/vicringmix.toml` (kind models: the whole
chain against the specification's rows, with the core extracted) and `signoff/core.toml` (kind
analog: the drawn core alone, with DRC, LVS, its extraction in the chain for the row
conv_gain_core, and the layout fault vg_feed_open). Each includes an equal copy of its locked
limits. The vicringmix configuration adds the project's own rows `stab_q` (the damping figure:
the Q of the least-damped mode above 10 GHz after kicks into the biased chain, at most 40, a Q
that no passive network of these coils and routes reaches; `benches/stab.sp` states why),
`gain_step_error` (the gain bench's deck at its own step and at half of it, at most 0.1 dB apart
at tt and ss_2v375_125C: the 77 GHz transients converged in the step; `benches/halfstep.py`),
`vgs_peak_wake`, `model_conv_gain` (at tt) and the four rows of `pd_nologic` (VDD current at most
50 uA, BIAS_EN and CLAMP at 2.5 V under 0.2 V wherever VDDD is absent or EN low, READY low while
VDD is absent; ff_2v625_125C and ss_2v375_m40C with mismatch samples), and five planted faults:
enable_phase, clamp_count, replica_source, neutralisation_dropped (lobuf's neutralisation
capacitors left out, caught by `stab_q`) and vddd_detect_dropped (the level shifters' VDDD
detector removed from their outputs, caught by `pd_nologic_current`). The last line of a run is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Files

- `cells/`: one subcircuit a file (`core`, `lobuf`, `rfbuf`, `ifamp`, `biasgen`, `lvlshift`,
  `vddok`, `coil`, `wire`), and the analog top `vicringmix.sp` (instances and routes).
- `layout/`: `core.tcl` (Magic: the drawn core; it also writes the core's own routes as drawn),
  `macro.tcl` (Magic: the macro's floor plan), `floorplan_check.py` (the top's routes against the
  floor plan), `kit.py` (the kit's npn13G2 PCell and the rppd marker layer), `png.py` and
  `floorplan_png.py` (the layout plots).
- `benches/`: plain ngspice decks, one a bench, sharing the chain's fixture `chain.sp`; `noise.py`
  runs the noise estimate's three decks and `model.py` the model bench, both on `blocks.py` (their
  shared decks and the least-squares tone fit); `seq_tb.sv` the sequencer's self-checking bench;
  `geometry.py` the geometry sweep; `stab_fit.py` the stab bench's damping fit; `stab_record.py`,
  `route_spread_record.py`, `gate_z_record.py` and `crossings_record.py` write the records;
  `halfstep.py` runs a chain deck at its own step and at half of it;
  `records/` the records' own decks (windows, gate impedance, the coil's .ac); `seq_cosim.sv`
  presents seq.sv to d_cosim.
- `model/`: `vicringmix_model.sv` (the real-number model), `model_tb.sv` (its bench in the model
  bench), `twotone.py` (the two-tone record).
- `flow/`: `seq_flow.sh` and its configuration, SDC and track files (the sequencer's flow).
- `rtl/seq.sv`: the sequencer. `signoff/`: both configurations, their locked limits, the
  records' configurations (`records/`: windows, crossings, route spread, gate impedance, half
  step) and the
  pending list.
- `tests/`: `make_tb_args.sh` (make tb's refusals), `floorplan_check_test.py` (the floor plan
  check's own cases, inputs in `cases/floorplan/`), the measurements' own tests
  (`stab_fit_test.py`, `tone_fit_test.py`, `if_measure_test.py`, `noise_cascade_test.py`,
  `model_figures_test.py`, `times_test.py`, `halfstep_test.py`, inputs in `cases/`), `faults/`
  (planted faults).
  `benches/times.py` is `make times`' sum.
- `doc/`: `failures.md` (design failures: symptom, cause, fix), `review.md` (the review findings
  R1–R14, V1–V9 and W1–W6 and what shows each), `design_review.rst` (the plan's second review),
  `floorplan.md`, `coil_ladder.md`, `gate_z.md`, `route_spread.md`, `crossings.md`, `geometry.md`,
  `records.md`, `stab_neutralisation.md`, `band.md`, `twotone.md`,
  the plots, `datasheet.md` and its generator `datasheet.py`, and `results_table.py` (writes the
  table above).

## Sequencer

`rtl/seq.sv` has its own bench and flow, two command benches of `signoff/vicringmix.toml` that
run once (no analog corner bears on them):

- **seq_tb** (`benches/seq_tb.sv`, `make seq-tb`): a self-checking Icarus bench around the
  real-number model, which runs seq.sv inside. It checks the enable-to-READY sequence (two
  synchroniser edges, BIAS_EN and CLAMP at the third, CLAMP held 18 edges and at most 25, READY
  one edge after CLAMP drops, at most 500 ns), EN dropped after every edge from the enable edge
  to READY, EN pulses shorter than the synchroniser, RST_N in the synchroniser, the clamp and
  READY, and the model's power state (supply current at most 50 uA with BIAS_EN low and within
  2 % of its settled value at READY, IFP = IFN while CLAMP, the IF common mode within 10 mV of
  its settled value at READY); every edge is also compared with the sequence that the
  specification gives. It prints `failures` (row seq_bench_failures) and, from a reset with the
  clock stopped on, `unknown_outputs` (x or z on BIAS_EN, CLAMP and READY, a non-finite IFP, IFN
  or IDD; row seq_unknown_outputs). A run that stops early prints neither and exits non-zero.
- **seq_flow** (`flow/seq_flow.sh`, `flow/config.mk`, `flow/seq.sdc`, `make seq-flow`): the
  stock OpenROAD flow under `$FLOW_HOME` (`/opt/orfs/flow` when unset) on ihp-sg13g2, with both
  Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C) in every timing step, a 5 % derate and
  the 50 MHz clock, routed and extracted, in a work folder under the run's own folder. It reads
  setup and hold slack (worst over both corners) and the detailed-route DRC count from the
  flow's metrics, cross-read against its reports. The flow's `make lvs` fails as installed
  and is left out. `signoff sim signoff/vicringmix.toml seq_flow`, 2026-12-21 06:50–06:52 UTC, on 2
  cores: 63 cells, setup slack 14.98 ns, hold slack 0.253 ns, no route violation, 123 s.

## Model

`model/vicringmix_model.sv` is the macro as real-number SystemVerilog, for simulation only
(Icarus `-g2012`; never synthesised); `rtl/seq.sv` runs inside it. The RF is the complex envelope
of the source EMF about the LO; the IF is the differential voltage at the pins.

    e = rf_re + j rf_im  ->  H_rf (one complex pole: rfbuf's tank into the ring)
      ->  rfbuf's AM-AM  ->  the ring's AM-AM  ->  G Re{.} (DSB conversion)  ->  H_if (one pole)
      ->  ifamp's compression (memoryless, output-referred)  ->  x rail state, + offset + noise
    each compression: c(x) = 1 + alpha x^2 + beta x^4, alpha = -1/IP3^2, c(P1dB) = -1 dB, held at its knee

| port | dir | what |
|---|---|---|
| clk, rst_n, en | in | the macro's logic pins (seq.sv inside) |
| rf_re, rf_im | in (real) | complex envelope about the LO of the differential source EMF, V peak (100 ohm source) |
| lo_on | in | LO applied at 0 dBm (1) or held off (0: no conversion) |
| ifp, ifn | out (real) | IF pins, V, into 100 ohm differential and 0.3 pF a side |
| idd | out (real) | VDD current, A, the IREF path included |
| bias_en, clamp, ready | out | seq's outputs; CLAMP holds IFP = IFN in the model. On transistors the clamp only damps the differential IF |

Parameters (`PARAMS`: a file of `name = value` lines; `""` keeps the defaults): `gain_db` (at RF =
LO + 100 MHz), `rf_delta_hz` and `rf_bw_hz` (the RF pole), `if_fp_hz`, the stages' IP3 and 1 dB
points (`rf_iip3_dbm`, `rf_ip1db_dbm`, `ring_iip3_dbm`, `ring_ip1db_dbm`: source dBm;
`if_oip3_dbm`, `if_op1db_dbm`: dBm into the load), `nf_dsb_db` and `if_bw_hz` (Gaussian noise
samples at twice the IF band, `noise_seed`), `offset_v`, `offset_sigma_v` and `offset_draw` (0: the
mean), `idd_on_a`, `idd_bias_a`, `idd_pd_a`, `ifcm_on_v`, and the rails' `bias_delay_s`,
`bias_tau_s`, `bias_off_tau_s` after BIAS_EN. The defaults are the CI run's typical figures where
it has them (gain, NF, offset, power, power-down current) and the model bench's fit at tt for
the rest; the model's header says which.

The model bench (`benches/model.py`, `[[bench]] model`) fits the model at each corner from block
simulations of that corner's netlists (the extracted core among them): rfbuf `.ac`/`.noise`, and
a large-signal 77 GHz transient of rfbuf into the ring's input (rfbuf's compression, which `.ac`
and DC cannot show); rfbuf driving the pumped ring with its LO path, ended in ifamp's input, at
500 MHz and 1 GHz of IF and at −20 dBm (the ring's conversion, IF impedance and compression);
ifamp `.ac`, `.noise` and a six-level transient; 20 ifamp copies on the mismatch models (the
offset's spread); biasgen's wake and power-down. It then runs the model in Icarus
(`model/model_tb.sv`: one tone for the gain, two for the intercept) and the whole chain once at
RF = LO + 1 GHz, where a 1 ns window is coherent, and prints `gain_error_db` (the magnitude of
model minus transistors there, row model_gain_error), `model_gain_db` (the model at LO + 100 MHz,
the project's row model_conv_gain, at least 4 dB) and `oip3_dbm` (stretch row oip3), with the
fitted figures as information. Its figures at every corner are in the results table above. The
planted fault `replica_source` (biasgen's replica source on VSS: the ring never turns on) fails
model_conv_gain through the refit.

    make model CORNER=ss_2v375_m40C   # the fit: build/signoff/vicringmix.sim.model/spec/model/CORNER/vicringmix_model.params
    make twotone                      # record: two-tone and 1 dB runs of the model with the tt fit -> doc/twotone.md, doc/twotone.png

The chain loses about 6.4 dB from 100 MHz to 1 GHz of IF (25.2 to 18.8 dB at tt, the gain bench
and the model bench's chain run in the CI run above): the ring's IF impedance (about 0.8 kohm)
into ifamp's input capacitance makes a pole near 0.5 GHz, and the datasheet gives the gain at
200 MHz against 100 MHz at each corner.

What the model leaves out: the ring's, lobuf's and rfbuf's mismatch in the offset (its sigma is
ifamp's alone: 3.0–4.1 mV over the corners in the CI run above, against 4.2 mV for the whole
chain in the offset bench at tt), LO leakage and the LO's amplitude, even-order products, and
memory in the compression.
