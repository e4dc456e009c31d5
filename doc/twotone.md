# vicringmix model — two-tone record

Made by `make twotone` (2026-12-21 08:07-08:08 UTC, commit d86cc39): the real-number model
(`model/vicringmix_model.sv`, with `rtl/seq.sv` inside) in Icarus, with the parameter file
`build/signoff/vicringmix.sim.model/spec/model/tt_2v5_27C/vicringmix_model.params`
(its first line: "vicringmix_model parameters: the model bench's fit at tt_2v5_27C, 2026-12-21 08:01 UTC"; written 2026-12-21 08:01 UTC).
Two tones at LO + 100 MHz and LO + 110 MHz of equal source power, read over 1 us; one tone at
LO + 100 MHz for the 1 dB point, over 200 ns. Output power into the 100 ohm differential load,
the model's noise included (seeded).

- OIP3: **9.0 dBm**, from the lowest point whose products stand 20 dB over the noise:
  -38 dBm a tone (fundamental -13.3 dBm, products -58.1 dBm; OIP3 = Pout + (Pout - PIM3)/2).
- OP1dB at 100 MHz IF: **-1.3 dBm** (small-signal gain 24.82 dB at -50 dBm).
- The chain's own OP1dB (p1db bench, transistors, 500 MHz IF) is in the README's results.

| Pin a tone (dBm) | Pout a tone (dBm) | PIM3 (dBm) | OIP3 from this point (dBm) | noise in a 1 MHz bin (dBm) |
|---|---|---|---|---|
| -50 | -25.20 | -86.06 | 5.23 | -88.6 |
| -46 | -21.21 | -81.46 | 8.91 | -88.6 |
| -42 | -17.25 | -70.13 | 9.19 | -88.6 |
| -38 | -13.34 | -58.08 | 9.03 | -88.6 |
| -34 | -9.57 | -46.26 | 8.78 | -88.6 |
| -30 | -6.13 | -34.86 | 8.23 | -88.6 |
| -26 | -3.46 | -24.39 | 7.00 | -88.6 |
| -22 | -2.09 | -16.79 | 5.26 | -88.6 |
| -18 | -1.52 | -13.34 | 4.39 | -88.6 |
| -14 | -1.31 | -11.79 | 3.93 | -88.6 |

| Pin, one tone (dBm) | gain (dB) |
|---|---|
| -50 | 24.821 |
| -48 | 24.821 |
| -46 | 24.819 |
| -44 | 24.815 |
| -42 | 24.808 |
| -40 | 24.796 |
| -38 | 24.778 |
| -36 | 24.748 |
| -34 | 24.701 |
| -32 | 24.627 |
| -30 | 24.509 |
| -28 | 24.323 |
| -26 | 24.031 |
| -24 | 23.574 |
| -22 | 22.866 |
| -20 | 21.793 |
| -18 | 20.272 |
| -16 | 18.513 |
| -14 | 16.647 |

![two-tone record](twotone.png)
