# vicringmix — records

Runs that CI does not repeat, kept with the make target that makes them again. Each names its
run and the commit it was made on; those of 2026-12-20 simulated the schematic core, those of
2026-12-21 the extracted core.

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
