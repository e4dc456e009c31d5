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

**Status: first cut, schematic.** Every block is transistors and the whole chain runs in ngspice
at every corner inside the sign-off. Nothing is drawn yet: every figure below is of the
schematic, and rows that the specification judges after extraction wait for the drawn core.
The model, the sequencer's own bench and its flow come later (see `signoff/pending`).

```
          RFP/RFN 100R diff             core (to be drawn)                           IFP/IFN
  RF -->[ rfbuf: CE+CB cascode ]--C-->[ M1..M4 ring, sg13_lv nMOS, Vds=0 ]--->[ ifamp: degen pair ]--> 100R||0.3p/side
          Lb, Le, Lc coils (Q=15)        gates <- R1..R4 rppd <- VG                 RL rppd, clamp TG
                                         GA/GB <-C-- Lg across GA-GB (step-up)        ^        ^
  LO -->[ lobuf: match, coils, tail ]-->[ Q1,Q2 LO pair ]                             | VCM    | CLAMPH
          LOP/LON 0 dBm, 100R diff                                                    |        |
  IREF 50 uA -->[ biasgen: mirrors, VCM, VG replica, headers, PD ]--------------------+        |
  EN, CLK 50 MHz, RST_N -->[ seq.sv, 1.2 V ]--BIAS_EN, CLAMP-->[ lvlshift x2, 2.5 V ]----------+--> READY
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of main with an empty HOME,
on 8 cores, which ended at 2026-12-20 19:38 UTC (`make test` took 1298 s; verdict SIGNOFF OPEN;
this README's table written from that run's `build/signoff/vicringmix/spec/values.csv` by
`docs/results_table.py`). A second such run on the commit that added this table ended at
20:03 UTC with the same figures to the last digit (1359 s). All figures are of the schematic: the specification judges conversion
gain after extraction of the drawn core, which is not drawn yet (`core_layout` in
`signoff/pending`). Offset is the mean minus and plus three sigma of 20 fixed-seed mismatch
samples at typical.

| row | figure | limit | tt 2.5 V 27 C | ss 2.375 V -40 C | ss 2.375 V 125 C | ff 2.625 V -40 C | ff 2.625 V 125 C | status |
|---|---|---|---|---|---|---|---|---|
| conv_gain | gain.conv_gain_db | >= 4 dB | 20.4 | 18.9 | 13.6 | 25.2 | 21.1 | met on the schematic |
| nf_dsb | noise.nf_dsb_db | <= 14 dB | 5.99 | 6.4 | 10.8 | 3.69 | 6.09 | met on the schematic |
| op1db | p1db.op1db_dbm | >= -12 dBm | -1.25 | — | — | — | — | met on the schematic |
| if_offset | offset.if_offset_mv | >= -20 and <= 20 mV | 3sigma of 20 samples: -15.6 / 15.9 | — | — | — | — | met on the schematic |
| supply_power | power.supply_mw | <= 140 mW | 93.6 | — | — | — | — | met on the schematic |
| pd_current | pd.pd_current_ua | <= 50 uA | — | — | — | — | 1.66 | met on the schematic |
| wake_time | wake.wake_ns | <= 500 ns | 431 | 431 | 431 | 431 | 431 | met on the schematic |
| wake_bias_error | wake.bias_error_pct | <= 2 % | 0.000184 | 0.00046 | 0.00721 | 0 | 0.00108 | met on the schematic |
| wake_ifcm_error | wake.ifcm_error_mv | <= 10 mV | 0.078 | 0.023 | 2 | 0.001 | 0.435 | met on the schematic |
| vce_max | soa.vce_max_v | <= 1.5 V | 1.26 | 1.34 | 1.31 | 1.29 | 1.22 | met on the schematic |
| vce_max_wake | wake.vce_max_v | <= 1.5 V | 1.32 | 1.43 | 1.28 | 1.37 | 1.17 | met on the schematic |
| vgs_peak | soa.vgs_peak_v | <= 1.3 V | 1.02 | 1.06 | 0.904 | 1.11 | 0.938 | met on the schematic |
| model_gain_error | model.gain_error_db | <= 0.5 dB | pending | pending | pending | pending | pending | pending: not built yet: the real-number model, its fit and the model bench come with a later issue |
| seq_bench_failures | seq_tb.failures | <= 0 | pending | — | — | — | — | pending: not built yet: the self-checking sequencer bench around the model comes with the model |
| seq_unknown_outputs | seq_tb.unknown_outputs | <= 0 | pending | — | — | — | — | pending: not built yet: the reset test in Icarus comes with the sequencer bench |
| seq_setup_slack | seq_flow.setup_slack_ns | >= 0 ns | pending | — | — | — | — | pending: not built yet: the sequencer's flow script (ORFS ihp-sg13g2, slow and fast, 5 % derate) |
| seq_hold_slack | seq_flow.hold_slack_ns | >= 0 ns | pending | — | — | — | — | pending: not built yet: the sequencer's flow script |
| seq_route_violations | seq_flow.route_violations | <= 0 | pending | — | — | — | — | pending: not built yet: the sequencer's flow script |
| conv_gain_stretch | gain.conv_gain_db | >= 10 dB (stretch) | 20.4 | — | — | — | — | met on the schematic (stretch) |
| oip3 | model.oip3_dbm | >= 2 dBm (stretch) | not measured | not measured | not measured | not measured | not measured | not measured: its bench comes with the model |
| vgs_peak_wake | wake.vgs_max_v | <= 1.3 V | 0.714 | 0.715 | 0.646 | 0.763 | 0.707 | met on the schematic |

More from the same run: LO gate amplitude (half the peak-to-peak of v(GA) − VG, soa bench)
0.41 V at tt, 0.35–0.46 V over corners. Noise terms at tt: F1 4.08 dB, G1 15.06 dB, L 18.48 dB,
F3 1.18 dB (available-power quantities; rfbuf's output is about 1 kohm differential, so L holds
the mismatch into the ring). Compression: small-signal gain 19.16 dB at the p1db bench's 500 MHz
IF, 1 dB drop at −19.4 dBm in. The slowest runs: p1db 682 s, gain 456–610 s a corner, wake at
ss_2v375_m40C 542 s; a 77 GHz transient is far over the 2 minutes that the plan set for it
(`bench_time_77ghz` in `signoff/pending`).

## Signal interface

| port | dir | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V ±5 % | every analog block; local rails RAIL_RF/LO/IF come from biasgen's headers |
| VDDD | supply | 1.2 V ±10 % | sequencer logic and the level shifters' input stage |
| RFP, RFN | in | 76–81 GHz | 100 ohm differential, AC-coupled inside |
| LOP, LON | in | 0 dBm | 100 ohm differential, AC-coupled inside |
| IFP, IFN | out | DC–200 MHz | DC-coupled; load 100 ohm differential plus 0.3 pF a side; common mode about 1.2–1.5 V over corners (RAIL_IF − 6 mA × 190 ohm) |
| IREF | in | 50 uA | sunk; pulled to VDD in power-down |
| EN | in | 1.2 V CMOS | 1 = on; asynchronous, synchronised in seq.sv |
| CLK, RST_N | in | 1.2 V CMOS | 50 MHz; active-low reset of the sequencer |
| READY | out | 1.2 V CMOS | high once wake-up is complete |

The analog top `cells/vicringmix.sp` has the analog ports plus BIAS_EN and CLAMP, which
seq.sv drives through two level shifters.

## Key parameters (first cut)

| block | what sets it |
|---|---|
| ring (`cells/core.sp`) | 4 × sg13_lv nMOS, L = 0.13 um, each 4 instances of 5 um × 2 fingers, RF card; gates biased just under threshold from a replica (VG = VCM + Vth − 0.1 V), terminals at VCM = 0.52 × VDD |
| LO path (`cells/lobuf.sp`, LO pair in core) | npn13G2 Nx = 8 pair, about 11.6 mA tail from IREF, collector coils, series caps and a 92 pH coil across the gates (step-up), neutralised |
| RF buffer (`cells/rfbuf.sp`) | npn13G2 Nx = 3 CE + CB a side, 6 mA a side, inductive-degeneration match, 105 pH tank |
| IF amplifier (`cells/ifamp.sp`) | 32 npn13G2 instances a side, 6 mA a side, RE 4.9 ohm, RL 190 ohm, transmission-gate clamp |
| bias (`cells/biasgen.sp`, `cells/lvlshift.sp`) | mirrors of IREF, sg13_hv headers with soft start, ordered power-down edges |
| sequencer (`rtl/seq.sv`) | 2-flop EN synchroniser, CLAMP held 18 cycles, READY one cycle later |

## Use

Two commands do all the set-up and work on a machine of this project's kind (ngspice 45, Icarus
Verilog, the ihp-sg13g2 kit under `$PDK_ROOT` and `signoff` on PATH):

    make tb BENCH=gain CORNER=tt_2v5_27C   # the main job: one bench at one corner
    make test                              # the tests: make's own tests, signoff run, the pending list

`make tb` takes any bench of `signoff/vicringmix.toml` (gain, soa, noise, p1db, offset, power,
pd, wake) and any corner of the locked limits; an unknown name stops at once with the valid
ones. `make wake` runs the wake bench. `.ci/run` installs what is missing and runs `make test`.

## Sign-off

The project needs **`signoff`**, the project's tested sign-off command (`signoff help`). It runs
every bench at the corners of the locked limits (`signoff/vicringmix.limits.toml`, an equal copy
of the specification's lock), holds each figure to its row, and plants the faults of
`tests/faults/`. Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending` with its reason.

## Files

- `cells/`: one subcircuit a file (`core`, `lobuf`, `rfbuf`, `ifamp`, `biasgen`, `lvlshift`, `coil`),
  and the analog top `vicringmix.sp` (instances only).
- `benches/`: plain ngspice decks, one a bench; `noise.py` runs the noise estimate's three decks;
  `seq_cosim.sv` presents seq.sv to d_cosim.
- `rtl/seq.sv`: the sequencer. `signoff/`: configuration, locked limits, pending list.
- `tests/`: `make_tb_args.sh` (make tb's refusals), `faults/` (planted faults).
- `docs/`: `failures.md` (design failures: symptom, cause, fix), `review.md` (the plan's review
  findings R1–R14 and what shows each), `results_table.py` (writes the table above).
  `doc/design_review.rst`: the second review of the plan.
