# vicringmix — records

Runs that CI does not repeat, kept with the make target that makes them again. Each names its
run; each was made on the schematic of the commit named.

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
