# vicringmix model — two-tone record

Made by `make twotone` (2026-12-21 10:10-10:11 UTC, commit ed289da): the real-number model
(`model/vicringmix_model.sv`, with `rtl/seq.sv` inside) in Icarus, with the parameter file
`build/signoff/vicringmix/spec/model/tt_2v5_27C/vicringmix_model.params`
(its first line: "vicringmix_model parameters: the model bench's fit at tt_2v5_27C, 2026-12-21 09:56 UTC"; written 2026-12-21 09:56 UTC).
Two tones at LO + 100 MHz and LO + 110 MHz of equal source power, read over 1 us; one tone at
LO + 100 MHz for the 1 dB point, over 200 ns. Output power into the 100 ohm differential load,
the model's noise included (seeded).

- OIP3: **9.5 dBm**, from the lowest point whose products stand 20 dB over the noise:
  -38 dBm a tone (fundamental -13.4 dBm, products -59.1 dBm; OIP3 = Pout + (Pout - PIM3)/2).
- OP1dB at 100 MHz IF: **-1.0 dBm** (small-signal gain 24.78 dB at -50 dBm).
- The chain's own OP1dB (p1db bench, transistors, 500 MHz IF) is in the README's results.

| Pin a tone (dBm) | Pout a tone (dBm) | PIM3 (dBm) | OIP3 from this point (dBm) | noise in a 1 MHz bin (dBm) |
|---|---|---|---|---|
| -50 | -25.24 | -85.26 | 4.77 | -87.8 |
| -46 | -21.25 | -81.90 | 9.07 | -87.8 |
| -42 | -17.29 | -71.17 | 9.66 | -87.8 |
| -38 | -13.37 | -59.07 | 9.48 | -87.8 |
| -34 | -9.58 | -47.07 | 9.17 | -87.8 |
| -30 | -6.11 | -35.21 | 8.44 | -87.8 |
| -26 | -3.54 | -23.70 | 6.54 | -87.8 |
| -22 | -2.37 | -16.43 | 4.66 | -87.8 |
| -18 | -1.88 | -13.40 | 3.88 | -87.8 |
| -14 | -1.71 | -12.05 | 3.46 | -87.8 |

| Pin, one tone (dBm) | gain (dB) |
|---|---|
| -50 | 24.777 |
| -48 | 24.776 |
| -46 | 24.775 |
| -44 | 24.772 |
| -42 | 24.766 |
| -40 | 24.756 |
| -38 | 24.739 |
| -36 | 24.713 |
| -34 | 24.671 |
| -32 | 24.604 |
| -30 | 24.498 |
| -28 | 24.326 |
| -26 | 24.050 |
| -24 | 23.601 |
| -22 | 22.857 |
| -20 | 21.611 |
| -18 | 19.960 |
| -16 | 18.151 |
| -14 | 16.259 |

![two-tone record](twotone.png)
