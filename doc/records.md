# vicringmix — records

Runs that CI does not repeat, kept with the make target that makes them again. Each names its
run and the commit it was made on; those of 2026-12-20 simulated the schematic core, those of
2026-12-21 the extracted core. Until issue 22 the 77 GHz benches integrated by gear at 0.5 ps
(the soa bench from issue 15 at 0.25 ps); since, by the trapezoidal rule at 0.25 ps ("The 77 GHz
step"), so the figures of earlier records read the old setting.

## Measurement windows (review V5 and V6)

`make record-windows` runs the two record benches of `signoff/records/windows.toml` (decks in
`benches/records/`) through `signoff sim`.

**Offset window (V6).** The offset bench reads the IF offset over 3–4 ns, after 3 ns of
settling from the operating point. The record bench runs the same chain to 10 ns and reads the
offset also over 9–10 ns, about four time constants of VCM (1.6 ns) later. Three fixed-seed
mismatch samples at tt_2v5_27C, run on 2026-12-20 at 21:28–21:33 UTC (commit "Chain benches
share one fixture", before the wire loads):

| sample | offset 3–4 ns, mV | offset 9–10 ns, mV | difference, mV |
|---|---|---|---|
| 1 | −0.408 | −0.490 | +0.082 |
| 2 | −6.881 | −6.826 | −0.055 |
| 3 | +0.141 | +0.127 | +0.014 |

The bench's window reads the later window's offset within 0.09 mV, inside the 0.5 mV that the
review asks for; the 3 ns settle stands.

**Gain settle (V5).** The gain bench now settles 3 ns, not 10 ns, before its 10 ns Fourier
window. The record bench runs to 20 ns and reads both windows in one run (same commit, 21:28–
21:40 UTC):

| corner | gain after 3 ns, dB | gain after 10 ns, dB | difference, dB |
|---|---|---|---|
| ss_2v375_125C | 13.4926 | 13.4830 | +0.0096 |
| ff_2v625_m40C | 25.2561 | 25.2651 | −0.0090 |

The first cut recorded 0.003 dB at tt_2v5_27C. A 20 ns run took 7.5 minutes (ss_2v375_125C)
on one thread; the 13 ns gain bench costs about a third less.

**Gain window, with the extracted core (V5).** The same record bench, run again on the chain
retuned for the extracted core (main after the merge of that retune, 2026-12-21, 00:35–00:53 UTC,
`signoff sim signoff/records/windows.toml gain_window --corner tt_2v5_27C,ss_2v375_125C`),
with a third estimate: the 100 MHz amplitude from half an IF period (3–8 ns) alone, by the
half-period estimate that the gain bench now takes (its deck's header has the equations):

| corner | whole period after 3 ns, dB | whole period after 10 ns, dB | half period after 3 ns, dB | half − whole after 3 ns, dB |
|---|---|---|---|---|
| tt_2v5_27C | 24.7662 | 24.7777 | 24.7589 | −0.0073 |
| ss_2v375_125C | 17.8137 | 17.8148 | 17.8115 | −0.0022 |

The gain bench therefore runs 8 ns (3 ns of settling and half an IF period), not 13 ns: about
38 % less time a run, in both configurations.

## Settling of the chain benches (CI time, review V5)

Each chain bench starts from the operating point with the LO off (its sine starts at zero), so
it settles before its window. To see how long, the decks that `signoff sim` wrote for the gain
and offset benches at tt_2v5_27C (offset: mismatch sample 1) and for the soa bench were run by
hand, longer, on main at commit "README: the op1db figure of the retune's run" with the KLU
solver (2026-12-21, 03:05–03:50 UTC), and their windows read afterwards at several starts:

**Gain (14 ns run).** The half-period estimate of the gain bench, over 5 ns from each start:

| window start, ns | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 4.0 | 5.0 | 6.0 | 8.0 |
|---|---|---|---|---|---|---|---|---|---|
| gain, dB | 24.7322 | 24.7556 | 24.7583 | 24.7563 | 24.7583 | 24.7535 | 24.7456 | 24.7689 | 24.7723 |

From 2 ns on, the estimate stays within 0.015 dB; the gain bench now settles 2 ns (7 ns in all).

`make record-windows` (gain_window, its windows moved to the new settle; 2026-12-21, 03:57–04:08
UTC, same commit and solver) reads, in one 20 ns run a corner, the whole-period gain after 2 ns
and after 10 ns of settling, and the gain bench's own estimate (half a period after 2 ns):

| corner | whole period after 2 ns, dB | whole period after 10 ns, dB | half period after 2 ns (the bench), dB | bench − settled whole period, dB |
|---|---|---|---|---|
| tt_2v5_27C | 24.7626 | 24.7777 | 24.7591 | −0.019 |
| ss_2v375_125C | 17.8168 | 17.8148 | 17.8122 | −0.003 |
| ff_2v625_m40C | 28.9013 | 28.9287 | 28.8919 | −0.037 |

The bench reads at most 0.04 dB low (ff_2v625_m40C), against 0.012 dB with 3 ns of settling; the
conversion-gain rows (at least 4 dB) are met by more than 13 dB at every corner.

**Offset (10 ns run, sample 1).** The mean of v(IFP,IFN) over a whole number of LO periods:

| window start, ns | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 4.0 | 6.0 | 9.0 |
|---|---|---|---|---|---|---|---|---|
| 20 LO periods, mV | 1.8237 | 1.7804 | 1.7500 | 1.7292 | 1.7156 | 1.7008 | 1.6894 | 1.6769 |
| 77 LO periods, mV | 1.7928 | 1.7587 | 1.7353 | 1.7196 | 1.7093 | 1.6981 | 1.6881 | 1.6755 |

The offset still creeps (about 0.04 mV from 3 to 9 ns), set by VCM's slow settling. The offset
bench now reads 20 LO periods from 2 ns (2.26 ns in all, against 4 ns): 0.073 mV (4 %) above the
9 ns window on this sample, against 0.032 mV for the previous window (3 to 4 ns). Its record
bench (`make record-windows`, offset_window) compares the new window against 9–10 ns on three
samples; its run is below.

**soa (7 ns run).** The peaks of the soa bench over 2 ns windows:

| window, ns | Vce peak, V | Vgs/Vgd peak, V | gate-to-bulk peak, V | LO gate amplitude, V |
|---|---|---|---|---|
| 1–3 | 1.29038 | 1.04139 | 2.11945 | 0.43439 |
| 2–4 | 1.28795 | 1.03525 | 2.11090 | 0.42306 |
| 3–5 | 1.28657 | 1.03211 | 2.10653 | 0.41772 |
| 4–6 | 1.28573 | 1.03086 | 2.10458 | 0.41491 |
| 5–7 | 1.28528 | 1.03005 | 2.10335 | 0.41330 |

The peaks fall as the chain settles, so an earlier window reads them higher: the soa bench now
reads 2–4 ns (4 ns in all, against 5 ns), on the safe side of its two rows (at most 1.5 V and
1.3 V) by 1.4 mV and 3 mV against the previous window.

**Noise, deck B.** The pumped ring's transient now settles 2 ns and reads a 5 ns window (7 ns,
against 13 ns: 3 ns and a 10 ns window) by a least-squares fit of the tones (the bench's
docstring). The fit also takes out the open IF port's slow DC drift (1 Mohm and 0.45 pF, 450
ns), which the 10 ns window's Fourier sums did not: over the 5 ns window the drift term alone
moves the 100 MHz amplitude by 0.05 dB. With `signoff sim ... noise --corner
tt_2v5_27C,ss_2v375_125C` on the same commit and solver (2026-12-21, 03:52–03:55 UTC; 155 s a
corner, against 287 s in run A):

| corner | L, dB | NF, dB | L, dB, CI run A | NF, dB, CI run A |
|---|---|---|---|---|
| tt_2v5_27C | 8.231 | 4.962 | 8.193 | 4.958 |
| ss_2v375_125C | 9.337 | 7.768 | — | 7.75 |

The ring's input resistance, the small in-phase part of a mainly capacitive input, read 416 ohm
at tt against 470 ohm in run A (information, no row); its capacitance 32.9 fF against 33.2 fF,
and the tank's peak stays at 77.5 GHz.

**Offset window record (V6), again.** `make record-windows` (offset_window: the offset bench's
new window, 2–2.26 ns, against 9–10 ns, three fixed-seed samples at tt_2v5_27C; 2026-12-21,
03:50–03:57 UTC, same commit and solver):

| sample | offset 2–2.26 ns, mV | offset 9–10 ns, mV | difference, mV |
|---|---|---|---|
| 1 | +1.750 | +1.676 | +0.074 |
| 2 | −3.899 | −4.075 | +0.176 |
| 3 | +4.923 | +5.015 | −0.092 |

Within 0.18 mV, inside the review's 0.5 mV. The early window reads two of the three offsets
about 4 % smaller than the late one and the third 2 % larger: on the 3-sigma figure of run A
(about 11 mV) that is about 0.4 mV, against the 20 mV limit.

## CI at half its cost (issue 15, part 1; reviews X5, Y3)

What the sign-off runs was counted, profiled and cut on branch `speed`, from the commit "README
and pending: the CI run of 16:47-17:15 UTC ..." (today's benches, the reference). Every figure
below is from `signoff sim` runs of 2026-12-21 (UTC), or hand runs of the decks they wrote where
named, with one ngspice thread a run, at most four
of these runs at once, beside other sessions' simulations (load average 5-15 on the eight cores;
each run's seconds are its log's last write less its command file's, as `make times` counts
them). The reference ran from an export of that commit (build/refsrc), the new benches from the
branch. Not run here: `make test`, `make signoff`, `.ci/run` (the lead's final run).

**Where a run's time goes.** The gain bench at tt (7 ns, sparse solver, with `rusage all`; hand
run of its deck, 21:16-21:19): 3,675 equations, 14,011 time points at the 0.5 ps step (one
rejected), 54,464 Newton iterations (3.9 a step); of 159 s the devices' load took 106 s, the
factor 36 s, the solve 8 s, truncation 3 s, the operating point about 1 s. abstol 1e-9 or vntol
1e-4 left the iterations within 1 % (1.5 ns copies, 21:21-21:22); the extraction's 16 dummy nMOS
(every terminal on VSS) took 2.6 % of the load time (side by side with a copy without them,
21:24-21:25). KLU took the factor from 13.8 s to 5.4 s and a 1.5 ns copy from 62 s to 47 s (side
by side, 21:20-21:21), but its operating point fails at ss_2v375_125C (doc/failures.md, "CI at
half its cost"). The step is no way either: the gain at tt reads 22.18 dB at 0.75 ps, 24.13 dB
at 0.5 ps and 24.57 dB at 0.4 ps (gear), 25.00 dB trapezoidal at 0.5 ps (same section). So a run
costs its simulated time at 0.5 ps, and what was left to cut was runs and windows.

**What changed.**
- Runs: the project's row model_conv_gain at tt alone, with its reason (the locked
  model_gain_error still runs the model bench at every corner), so the fault replica_source
  reruns one model run in place of five. At tt the fault reads model_conv_gain -43.2 dB
  (caught; the fault's patch applied to an export of this branch at its first commit, model
  bench at tt, 21:59-22:03).
- Windows, each checked against today's bench below: the gain bench settles 1.5 ns (6.5 ns
  run, against 2 ns and 7 ns); the offset bench 1.0 ns (1.26 ns run, against 2 ns and 2.26 ns);
  each p1db point 2 ns (4 ns, against 3 ns and 5 ns), and a bracket of at most 1.5 dB (against
  1 dB) ends its search: four transients at tt, against five; the model bench's chain run
  (deck E) settles 1.0 ns (2 ns run, against 1.5 ns and 2.5 ns).
- Solver: the model bench's ring deck (B) takes gminfactor 3, so that KLU's operating point
  converges at tt, where the deck had run twice (KLU, then sparse).
- Scheduling (`make signoff`): vicringmix with one worker a core (nine on eight cores before);
  core beside vicringmix's faults with the cores less three, at least two (five on eight, so
  its five gain runs go in one round; half the cores before); in signoff/vicringmix.toml the
  model and p1db benches come right after gain, so that the longest runs start first.
- Tried and not taken: KLU in gain, soa and offset (operating point at ss_2v375_125C); a larger
  step or the trapezoidal method (the gain moves by 0.4-2 dB); the gain bench with 1.0 ns of
  settling (-0.111, -0.134, -0.081 dB at tt, ss_2v375_125C, ff_2v625_m40C: over 0.1 dB;
  22:18-22:21); the soa bench with 1.5 ns (Vgs +5.5 mV at tt, over 5 mV; 22:03-22:06); a netlist
  without the core's dummies (2.6 % of the load).

**Today's bench against the new one.** Reference runs 21:15-22:03 UTC, new runs 21:30-22:29 UTC
(each row names its runs' times and seconds).

| figure | corner | reference | new | new - reference | allowed |
|---|---|---|---|---|---|
| conv_gain_db | tt_2v5_27C | 24.1296 (21:15-21:18, 156 s) | 24.0934 (21:40-21:45, 296 s) | -0.036 dB | 0.1 dB |
| conv_gain_db | ss_2v375_125C | 17.4090 (21:15-21:18, 150 s) | 17.3674 (21:40-21:46, 310 s) | -0.042 dB | 0.1 dB |
| conv_gain_db | ff_2v625_m40C | 28.2913 (21:15-21:18, 176 s) | 28.2633 (21:45-21:49, 217 s) | -0.028 dB | 0.1 dB |
| if_offset_mv, 20 samples | tt_2v5_27C | mean 1.168, 3 sigma -12.055 / +14.390 (21:28-21:44, 62-144 s a sample) | mean 1.094, 3 sigma -12.110 / +14.297 (22:07-22:13, 29-47 s a sample) | every sample -0.009 to -0.140 mV (table below) | 0.3 mV a sample |
| op1db_dbm (G0 at 500 MHz) | tt_2v5_27C | -0.924 (21.652 dB; five points; 21:50-22:03, 754 s) | -0.909 (21.667 dB; four points; 22:23-22:29, 325 s) | +0.015 dB | (no tolerance named) |
| model bench, gain_error_db / model_gain_db (deck B's gminfactor) | tt_2v5_27C | 0.09 / 24.157 (21:44-21:48, 223 s) | 0.09 / 24.157 (22:03-22:07, 239 s) | 0 | — |
| model bench deck E, chain_gain_db at LO + 1 GHz (the fit of one run over 1.5-2.5 ns and 1.0-2.0 ns; hand runs of the model runs' decks, 22:31-22:33) | tt_2v5_27C | 17.914 | 17.918 | +0.004 dB | — |
| same | ss_2v375_125C | 10.465 | 10.457 | -0.008 dB | — |
| same | ff_2v625_m40C | 23.093 | 23.110 | +0.018 dB | — |
| model bench with deck E's change, gain_error_db / model_gain_db | tt_2v5_27C, ss_2v375_125C | 0.09 / 24.157; 0.3192 / 17.647 (21:50-21:54, 286 s) | 0.0942 / 24.157; 0.3115 / 17.647 (22:36-22:39, 136 s and 162 s) | | row: at most 0.5 dB |

The gain and offset decks' own lines (Fourier, averaging) are tested on known waveforms in
`make test` (tests/if_measure_test.py: a 72 mV and a 36 mV IF tone with DC offset and LO ripple
read within 0.001 dB, offsets of +3.7 and -5.2 mV within 0.003 mV, a missing and a garbled input
give no figure; a swapped sign or a factor of 2 in either deck fails it).

Unchanged decks, not rerun for the check (the same deck gives the same figure): soa, noise,
power and wake. Their reference figures at tt, ss_2v375_125C, ff_2v625_m40C: Vce 1.2440, 1.2753,
1.3186 V and Vgs 1.0659, 0.9551, 1.1283 V (soa, 21:20-21:24, 116-133 s); NF 5.031, 8.144, 3.280 dB
(noise, 21:25-21:28, 91-99 s); supply 83.01 mW at tt and 91.31 mW at ff_2v625_m40C, none at
ss_2v375_125C, where the power deck's KLU operating point failed (power, 21:24-21:25; the row
names tt alone); wake 431.16, 431.25, 431.29 ns (wake, 21:48-21:50, 38-86 s).

Offset samples at tt, if_offset_mv: reference (2 ns settle, 21:28-21:44) and new (1.0 ns,
22:07-22:13):

| sample | reference | new | new - reference |
|---|---|---|---|
| 1 | +5.444 | +5.336 | -0.108 |
| 2 | +4.402 | +4.335 | -0.067 |
| 3 | +5.344 | +5.248 | -0.096 |
| 4 | -0.183 | -0.235 | -0.052 |
| 5 | +3.001 | +2.956 | -0.045 |
| 6 | +6.267 | +6.152 | -0.115 |
| 7 | +2.093 | +1.990 | -0.103 |
| 8 | +6.142 | +6.039 | -0.103 |
| 9 | -1.443 | -1.583 | -0.140 |
| 10 | -5.539 | -5.548 | -0.009 |
| 11 | +4.351 | +4.306 | -0.045 |
| 12 | -8.131 | -8.211 | -0.080 |
| 13 | +6.419 | +6.367 | -0.052 |
| 14 | -1.940 | -2.018 | -0.078 |
| 15 | -0.959 | -1.037 | -0.078 |
| 16 | +2.104 | +2.048 | -0.056 |
| 17 | -0.763 | -0.795 | -0.032 |
| 18 | -5.093 | -5.163 | -0.070 |
| 19 | +4.919 | +4.859 | -0.060 |
| 20 | -3.084 | -3.173 | -0.089 |

A first cut at 1.25 ns (21:30-21:41) read every sample within 0.108 mV of the reference.

**Runs of a CI and their seconds after the changes.** Every run that `.ci/run` makes (both
configurations, the faults' reruns included), with the seconds that `make times` would count for
it, measured on this branch's benches (or, for a deck that did not change, on the reference's):
one ngspice thread a run, load average 7-10 unless named (the machine shared with other
sessions, as a CI's eight runs share it). core's gain bench is the same deck on the same netlist
as vicringmix's, so its runs take those runs' times; vg_feed_open runs no bench (LVS).

| configuration | bench | corners x samples | runs | seconds a run (corner: s; run, UTC) | sum, s |
|---|---|---|---|---|---|
| vicringmix | gain (6.5 ns) | 5 | 5 | tt 196 (22:11-22:14, load 7), ss_2v375_m40C 241 (21:59-22:03), ss_2v375_125C 310 (21:40-21:46), ff_2v625_m40C 217 (21:45-21:49), ff_2v625_125C 204 (21:59-22:03) | 1168 |
| vicringmix | model | 5 | 5 | tt 136 (22:36-22:39, load 2), ss_2v375_125C 162 (22:36-22:39, load 2); before deck E's change: ss_2v375_m40C 211 (21:47-21:51), ff_2v625_m40C 340 (21:51-21:56), ff_2v625_125C 295 (21:54-21:59) | 1144 |
| vicringmix | p1db (four points) | tt | 1 | 325 (22:23-22:29, load 5) | 325 |
| vicringmix | soa (unchanged) | 5 | 5 | tt 132, ss_2v375_125C 133, ff_2v625_m40C 116 (21:20-21:24, load 5-7); ss_2v375_m40C 175, ff_2v625_125C 153 (22:03-22:06) | 709 |
| vicringmix | noise (unchanged) | 5 | 5 | tt 93, ss_2v375_125C 91, ff_2v625_m40C 99 (21:25-21:28); ss_2v375_m40C 122, ff_2v625_125C 97 (22:05-22:08) | 502 |
| vicringmix | offset (1.26 ns) | tt x 20 | 20 | 29-47 (22:07-22:13) | 713 |
| vicringmix | power (unchanged) | tt | 1 | 47 (21:24-21:25) | 47 |
| vicringmix | pd (unchanged) | ff_2v625_125C | 1 | 11 (22:08) | 11 |
| vicringmix | wake (unchanged) | 5 | 5 | tt 86, ss_2v375_125C 38, ff_2v625_m40C 82 (21:48-21:50); ss_2v375_m40C 167, ff_2v625_125C 39 (22:13-22:16) | 412 |
| vicringmix | stab (unchanged; run and post logs) | 5 | 5 | 22-27 (22:07-22:08) | 125 |
| vicringmix | seq_tb, seq_flow | once each | 2 | 71, 76 (22:09-22:11) | 147 |
| fault replica_source | model | tt | 1 | 222 (21:59-22:03, deck E before its change) | 222 |
| fault neutralisation_dropped | stab | 5 | 5 | 23-27 (22:08-22:10) | 127 |
| fault enable_phase | pd | ff_2v625_125C | 1 | 12 (22:08) | 12 |
| fault clamp_count | seq_tb | once | 1 | as seq_tb | 71 |
| core | gain | 5 | 5 | as vicringmix's gain | 1168 |
| all | | | 68 | | 6903 s = 115.1 thread-minutes |

Against the reference: 97 runs a CI before (the CI of 2026-12-21 15:54-16:25 UTC), 68 now; the
four model runs under replica_source gone; the gain runs 8 % shorter (side by side at tt: 212 s
for today's 7 ns bench, 196 s for the 6.5 ns one, 22:11-22:14); the offset samples about half
(CPU 27-39 s a sample against 53-69 s: the reference's samples 21:28-21:44, the new 22:07-22:13);
p1db 325 s against 754 s (CPU 323 s against 589 s; the reference at load 10). The sum is this branch's estimate, not
a CI's: the CI of 16:47-17:15 UTC counted 187.6 thread-minutes for runs that took about half
as long here (the gain bench 314-383 s a corner there, 150-176 s for the same deck here,
21:15-21:18), so how loaded the CI's machine is decides the figure that `make times` prints. The same runs
also vary here: the 6.5 ns gain deck at tt took 196 s (22:11-22:14, load 7), 227 s alone on the
machine (22:40-22:44, load 1) and 296 s (21:40-21:45, load 10), so the sum holds to about a
quarter.

**Wall time, estimated.** On eight cores: vicringmix's spec phase holds about 88 of these
thread-minutes (eleven minutes on eight workers; its longest runs, model and p1db, start first);
then its faults (replica_source's one model run, about four minutes) beside core (DRC, LVS and
five gain runs in one round, about six minutes); with the layout, the floor plan and the tests
before, about 20 minutes against the target of 25. On two cores (`taskset -c 0,1`): about 120
thread-minutes of work with the layout, extraction, DRC and LVS, so about 60 minutes, or 51
minutes scaled from the 83.8 minutes of today's main by the thread-minutes (115 against 188),
against the target of 70. Neither was run here.
## The soa bench at 0.25 ps over the routes' spread (issue 15, part 4; reviews W1, X2)

The soa bench at 0.25 ps (its step from this issue on; doc/failures.md, "The crossings' margins")
on the design of this issue's lobuf (100 ohm in series with each neutralisation capacitor, tail
6.0 mA), with every route's series L at 0.7x, 1x and 1.3x (`--at lscale=...`), run as the bench
`soa25` of a scratch configuration that includes the crossings' records configuration and holds
a copy of benches/soa.sp with the 0.25 ps step (the deck that the bench now is, before the merge
with this issue's speed work), 2026-12-21, UTC. Not the whole of `make route-spread`: its gain and
offset runs were not repeated here, and doc/route_spread.md still records the runs of 14:28-15:05
UTC on the design before this issue.

| corner | lscale | Vce max (V) | Vgs peak (V) | gate amplitude (V) | vs tt at 1x | run |
|---|---|---|---|---|---|---|
| tt_2v5_27C | 0.7 | 1.2510 | 1.0378 | 0.3997 | −8.1 % | 22:12-22:15 |
| tt_2v5_27C | 1 | 1.2333 | 1.0854 | 0.4348 | 0 | 22:12-22:15 |
| tt_2v5_27C | 1.3 | 1.2631 | 1.0112 | 0.4260 | −2.0 % | 22:12-22:15 |
| ss_2v375_125C | 0.7 | 1.2794 | 0.9453 | 0.3683 | −15.3 % | 22:15-22:18 |
| ss_2v375_125C | 1 | 1.2733 | 0.9766 | 0.4065 | −6.5 % | 22:15-22:18 |
| ss_2v375_125C | 1.3 | 1.2553 | 0.9369 | 0.4088 | −6.0 % | 22:15-22:18 |
| ff_2v625_m40C | 0.7 | 1.2931 | 1.0712 | 0.4113 | −5.4 % | 22:18-22:21 |
| ff_2v625_m40C | 1 | 1.3234 | 1.1320 | 0.4257 | −2.1 % | 21:55-22:00 and 22:18-22:21 (the same figures) |
| ff_2v625_m40C | 1.3 | 1.3068 | 1.0522 | 0.4063 | −6.6 % | 22:18-22:21 |
| ff_2v625_125C | 0.7 | 1.2227 | 0.9249 | 0.4197 | −3.5 % | 22:24-22:27 |
| ff_2v625_125C | 1 | 1.2265 | 1.0177 | 0.4719 | +8.5 % | 22:24-22:27 |
| ff_2v625_125C | 1.3 | 1.2265 | 0.9682 | 0.4719 | +8.5 % | 22:24-22:27 |
| ss_2v375_m40C | 1 | 1.3093 | 1.0984 | 0.3850 | −11.5 % | 21:55-22:00 |
| xing_ssmos_bcshbt_2v625_m40C | 0.7 | 1.2556 | 1.2036 | 0.4053 | −6.8 % | 22:24-22:27 |
| xing_ssmos_bcshbt_2v625_m40C | 1 | 1.2443 | 1.2563 | 0.4421 | +1.7 % | 21:55-22:00 |
| xing_ssmos_bcshbt_2v625_m40C | 1.3 | 1.2562 | 1.1631 | 0.4336 | −0.3 % | 22:27-22:30 |

Every run gave every figure: the run at ff_2v625_m40C with 0.7x L, which had stopped at 0.5 ps
(row route_spread_soa_ff_m40, 2026-12-21 14:29-15:05 UTC), runs through. The gate amplitude stays
within −15.3 % and +8.5 % of tt's 0.435 V over these runs and over the five corners at 1x (−11.5 %
to +8.5 %), inside the plan's ±20 % (row lo_gate_amplitude). Vce at most 1.323 V and Vgs at most
1.256 V (the crossing at 1x) against the 1.5 V and 1.3 V rows.

## CI of issue 15 (review X5)

Two clean clones of main at commit "lvlshift: the VDDD detector's hold gated by DET itself ...",
each with a copy of shared/ beside it and an empty HOME, ran `.ci/run` at the same time under
`taskset`: one on cores 2-7 (six cores, so nproc gave six workers), one on cores 0-1 (two cores).
(A first pair, started at 22:49 UTC on the commit before, was stopped: its chain's operating point
failed at three corners, doc/failures.md, "Off without the logic supply".)

| run | cores | started | ended | `make test` | verdicts | `make times` |
|---|---|---|---|---|---|---|
| six cores | 2-7 | 2026-12-21 23:39:08 | 2026-12-22 00:22:45 | 2616 s (43.6 min) | exit 0; core and vicringmix SIGNOFF PASS | 103 runs, 240.7 thread-minutes: over the budget of 120, listed |
| two cores | 0-1 | 2026-12-21 23:39:33 | 2026-12-22 01:01:07 | 4893 s (81.6 min) | exit 0; core and vicringmix SIGNOFF PASS | 103 runs, 199.9 thread-minutes: over the budget of 120, listed |

Against the targets of issue 15, part 1 (at most 120 thread-minutes; at most 25 minutes on eight
cores and 70 on two): neither run meets them. The six-core run, the machine's cores all busy (six
workers beside the other run's two), read each run's wall time at about twice what the same deck
took on a quiet machine (gain 364-454 s against 196-310 s in the speed work's runs; offset 70-88 s
a sample against about 36 s); on two cores, two workers, the sum was 199.9 thread-minutes
(largest shares: vicringmix's gain 31.8, core's gain 24.6, soa at 0.25 ps 21.4, model 19.9,
offset 17.7, noise 16.8, pd_nologic 7.3 and its fault's four runs 22.9, run beside core's gain
bench on the same two cores). Row ci_thread_minutes.

## The 77 GHz step (issue 22)

Runs of `signoff sim` on copies of the project that differ from the bench named only in the
setting named (method, step), or on the benches as they now stand, 2026-12-22, UTC, on the extracted
core; one ngspice thread a run, at most eight runs at once on the eight cores; a run's seconds are
its log's last write less its command file's. Not run at half the step: the power bench (78.87 mW
at tt at 0.25 ps, 16:13-16:14), the stab bench (trapezoidal at 0.5 ps, unchanged), the records'
windows (benches/records/, now at 0.25 ps) and the geometry sweep (gear, 0.25 ps, unchanged).

The gain bench, conv_gain_db (dB) and the run's seconds:

| method, step | tt_2v5_27C | ss_2v375_125C | runs |
|---|---|---|---|
| gear, 0.5 ps (the bench before) | 24.312 (88 s) | 17.462 (86 s) | 15:52-15:53 |
| trapezoidal, 0.5 ps | 25.187 (78 s) | 18.652 (80 s) | 15:41-15:42 |
| trapezoidal, 0.333 ps | 25.222 (114 s) | 18.765 (117 s) | 15:52-15:54 |
| trapezoidal, 0.25 ps (the bench now) | 25.234 (140 s) | 18.801 (147 s) | 15:41-15:43 |
| trapezoidal, 0.167 ps | 25.236 (216 s) | 18.828 (220 s) | 15:58-16:02 |
| trapezoidal, 0.125 ps | 25.237 (250 s) | 18.836 (272 s) | 15:52-15:56 |
| bench gain_halfstep on the bench before: gear at 0.5 and at 0.25 ps | 24.312 and 25.123: 0.810 | 17.462 and 18.589: 1.126 | 16:03-16:07 (230 s, 236 s) |

Against half its step the gain moves by 0.047 / 0.149 dB (tt / ss_2v375_125C) at 0.5 ps, 0.014 /
0.063 dB at 0.333 ps and 0.003 / 0.035 dB at 0.25 ps by the trapezoidal rule. At the other three
corners, trapezoidal at 0.5 ps read 23.752 dB (ss_2v375_m40C, 90 s), 28.949 dB (ff_2v625_m40C, 97
s) and 25.086 dB (ff_2v625_125C, 78 s), 15:41-15:42; the benches as they now stand (0.25 ps),
16:08-16:13: 25.234 (156 s), 23.905 (161 s), 18.801 (138 s), 28.869 (168 s), 24.986 dB (158 s) at
tt, ss_2v375_m40C, ss_2v375_125C, ff_2v625_m40C, ff_2v625_125C.

The other 77 GHz benches at 0.25 ps against half that step: the soa and p1db benches by `make
halfstep` (16:14-16:27), the noise and model benches from a copy with the decks' step
(benches/blocks.py, STEP_77G) at 0.125 ps (16:13-16:17), the offset bench from a copy with its
`.tran` at 0.125 ps (mismatch samples 1-3, 16:03-16:08).

| bench, figure | corner | 0.25 ps | 0.125 ps | difference |
|---|---|---|---|---|
| soa, vce_max_v | tt_2v5_27C | 1.2379 | 1.2377 | 0.00013 V |
| soa, vce_max_v | ss_2v375_125C | 1.2746 | 1.2741 | 0.00049 V |
| soa, vgs_peak_v | tt_2v5_27C | 1.0914 | 1.0933 | 0.0019 V |
| soa, vgs_peak_v | ss_2v375_125C | 0.98213 | 0.98339 | 0.0013 V |
| p1db, op1db_dbm | tt_2v5_27C | -0.8247 | -0.7978 | 0.027 dB |
| noise, nf_dsb_db | tt_2v5_27C | 4.955 | 4.959 | 0.004 dB |
| noise, nf_dsb_db | ss_2v375_125C | 7.897 | 7.895 | 0.002 dB |
| model, model_gain_db | tt_2v5_27C | 25.232 | 25.238 | 0.006 dB |
| model, model_gain_db | ss_2v375_125C | 18.889 | 18.923 | 0.034 dB |
| model, chain_gain_db (deck E, LO + 1 GHz) | tt_2v5_27C | 18.822 | 18.858 | 0.036 dB |
| model, chain_gain_db (deck E, LO + 1 GHz) | ss_2v375_125C | 11.530 | 11.571 | 0.041 dB |
| model, gain_error_db | tt_2v5_27C | 0.0892 | 0.0902 | 0.001 dB |
| model, gain_error_db | ss_2v375_125C | 0.3644 | 0.3646 | 0.0002 dB |
| offset, if_offset_mv, samples 1, 2, 3 | tt_2v5_27C | -0.187, 4.892, 4.782 | -0.239, 4.808, 4.690 | 0.052, 0.084, 0.092 mV |

The model's conversion gain, fitted from block transients at 0.25 ps, now lies within 0.002 dB
of the gain bench at tt (25.232 against 25.234 dB) and 0.09 dB at ss_2v375_125C (18.889 against
18.801 dB). The soa bench by the trapezoidal rule at 0.25 ps ran at all five corners (15:58-16:00,
103-114 s a run; Vce 1.227-1.322 V, Vgs 0.982-1.137 V); at tt it read Vce 1.2379 V and Vgs
1.0914 V against 1.2333 V and 1.0854 V with gear at the same step (15:58-16:00). The offset bench's
20 samples at tt (16:19-16:21): mean 2.564 mV, sigma 4.194 mV, -10.02 / +15.15 mV at three sigma.

Waveforms read (a copy of the gain bench that writes every step of the window, tt and
ss_2v375_125C, 17:55-17:58; the same gains): the ring's gate GA, VG and its four terminals, the
LO pair's collector LOCP and emitter LOE, rfbuf's plus side (C1P, C2P, E1P) and the IF pins show
no step-to-step
oscillation of the trapezoidal rule (the sign of the second difference alternates at 4-23 % of
the steps, where such a ringing alternates at every step); the IF common mode drifts by 5.7 mV
(tt) and 5.3 mV (ss_2v375_125C) over the 5 ns window, common to both pins, so the gain's
differential reading does not take it in.
The soa bench's waveforms likewise (a copy that writes every step of the whole run, tt,
ss_2v375_125C and ff_2v625_m40C, 18:10-18:13 UTC; the same figures as the CI run): every npn13G2's
Vce (rfbuf's CE and CB a side and its reference, the LO pair a side, the IF pair a side), the
ring's Vgs and Vgd on both gates, and the IF common mode at ifamp's end of the IF routes show no
step-to-step oscillation (the sign of the second difference alternates at 4-15 % of the steps).
Over 2-4 ns, Vce peaks at 1.238 V (rfbuf's CB at tt) and 1.322 V (the IF pair at ff_2v625_m40C),
the soa row's figures; the IF pair's Vce falls to 0.39-0.51 V under the -15 dBm overdrive (its
quasi-saturation, as doc/failures.md, "The crossings' margins", found with gear); the ring's
gate-to-terminal voltage swings from -0.35 V to 1.14 V at ff_2v625_m40C.

## CI of issue 22 (review X5)

Two clean clones of main at commit "The 77 GHz transients by the trapezoidal rule at 0.25 ps: row
gain_step_error met", each with a copy of shared/ beside it and an empty HOME, ran `.ci/run` side
by side under `taskset`: one on cores 2-7 (six cores, so nproc gave six workers), one on cores
0-1, started once the first had drawn its core (the kit's PCell library breaks when two layouts
start together; doc/failures.md, "The CI records of issue 15").

| run | cores | started | ended | `make test` | verdicts | `make times` |
|---|---|---|---|---|---|---|
| six cores | 2-7 | 2026-12-22 16:38:16 | 17:02:52 | 1475 s (24.6 min) | exit 0; core and vicringmix SIGNOFF PASS | 105 runs, 114.3 thread-minutes: within the budget of 120 |
| two cores | 0-1 | 2026-12-22 16:39:21 | 17:38:51 | 3569 s (59.5 min) | exit 0; core and vicringmix SIGNOFF PASS | 105 runs, 148.9 thread-minutes: over the budget, listed |

Both runs' values.csv are equal, for each configuration. Largest shares on six cores (thread-minutes):
gain_halfstep 15.4 (two runs, 453 and 469 s), core's gain 13.7, gain 13.6, model 13.1, offset 9.5,
the fault vddd_detect_dropped 8.9, soa 8.8, noise 7.8, p1db 4.9, pd_nologic 4.7. On two cores:
core's gain 28.7 (197-401 s a run, beside the faults' runs: four runs on the two cores),
vddd_detect_dropped 20.7, gain_halfstep 15.2, model 13.0, gain 12.8, offset 10.7. Against the
targets of issue 15, part 1 (at most 120 thread-minutes; at most 25 minutes on eight cores and 70
on two): the six-core run meets the sum and, on six cores, the eight-core time; the two-core run
meets its time and not the sum. Row ci_thread_minutes.

## The schematic core (issue 23)

`signoff sim --schematic --corner tt_2v5_27C signoff/vicringmix.toml gain` and the same with
`--corner ss_2v375_125C ... noise`, on commit af18938, 2026-12-22 18:30–18:32 UTC, against the
CI run of issue 22 on the extracted core (same benches, trapezoidal at 0.25 ps):

| figure | corner | schematic core | extracted core |
|---|---|---|---|
| gain, conv_gain_db | tt_2v5_27C | 15.81 | 25.23 |
| noise, ring_cin_ff | ss_2v375_125C | 13.71 | 32.08 |
| noise, tank_f0_ghz | ss_2v375_125C | 100.50 | 76.50 |
| noise, l_db (the ring's loss) | ss_2v375_125C | 18.58 | 9.01 |
| noise, nf_dsb_db | ss_2v375_125C | 14.17 (row: at most 14) | 7.90 |

The ring's input lacks the drawn core's wiring capacitance, so rfbuf's tank resonates at 100.5
GHz, not at the LO. Not run on the schematic core: the other benches and corners.

## CI of issue 23 (review X5)

Clean clones of main, each with an empty HOME, ran `.ci/run` under `taskset`. The first, at commit
"Documents: the schematic core's detuned chain, ...", had no shared/ beside it, and signoff listed
its lock check as not applicable. The other two, at commit "Datasheet from the CI run of issue
23", had a copy of shared/ beside them and ran side by side, the second started once the first had
drawn its core. In those two runs the lock check ran and passed.

| run | cores | started | ended | `make test` | verdicts | `make times` |
|---|---|---|---|---|---|---|
| six cores, no shared/ | 2-7 | 2026-12-22 19:13:36 | 19:36:56 | 1400 s (23.3 min) | exit 0; core and vicringmix SIGNOFF PASS (lock not applicable) | 105 runs, 114.0 thread-minutes: within the budget |
| six cores | 2-7 | 2026-12-22 19:53:33 | 20:14:56 | 1283 s (21.4 min) | exit 0; core and vicringmix SIGNOFF PASS (lock passed) | 105 runs, 100.9 thread-minutes: within the budget |
| two cores | 0-1 | 2026-12-22 19:56:06 | 20:48:44 | 3157 s (52.6 min) | exit 0; core and vicringmix SIGNOFF PASS (lock passed) | 105 runs, 131.9 thread-minutes: over the budget, listed |

The figures in report.json are equal in all three runs, for each configuration. The datasheet is
generated from the second (six cores, lock passed); its figures are those of the issue 22 run. On two cores
the longest runs were gain_halfstep (457 and 421 s), the fault vddd_detect_dropped's pd_nologic at
ss_2v375_m40C (454 s), and core's gain (165-360 s, with core's gain beside the faults' runs). Row
ci_thread_minutes.
