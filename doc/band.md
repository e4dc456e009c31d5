# vicringmix — conversion gain across 76–81 GHz (record)

Written by `make band` (doc/datasheet.py --band); not part of the sign-off. The gain bench at
tt_2v5_27C (RF −40 dBm from 100 ohm, LO 0 dBm, extracted core, the other blocks schematics with
their route loads) with the LO and the RF moved together, IF 100 MHz, through `signoff sim ...
--at f_lo=... --at f_rf=...` (the parameters default to the sign-off's 77 and 77.1 GHz). Every LO
is a multiple of 0.2 GHz, so the bench's 5 ns window holds whole LO periods. The circuit is not
retuned between points: rfbuf's tank and the LO path's step-up stay where they are for 77 GHz.

Run: 2026-12-21 06:31–06:42 UTC.

One ngspice thread a point, at most BAND_JOBS (default 2) points at a time.

The limit beside each point is the conv_gain row's, which the sign-off holds at 77.1 GHz only.

| LO, GHz | RF, GHz | conversion gain, dB | limit | status | run time, s |
|---|---|---|---|---|---|
| 76.0 | 76.1 | 25.2909 | >= 4 dB | met | 194 |
| 77.0 | 77.1 | 24.7591 | >= 4 dB | met | 195 |
| 78.0 | 78.1 | 24.0766 | >= 4 dB | met | 231 |
| 79.0 | 79.1 | 23.2757 | >= 4 dB | met | 236 |
| 80.0 | 80.1 | 22.3757 | >= 4 dB | met | 209 |
| 80.8 | 80.9 | 21.595 | >= 4 dB | met | 211 |

Over 76.1–80.9 GHz the gain runs from 21.6 to 25.3 dB at tt. Other corners across the band were not run.

The 77.0 GHz point is the sign-off's own frequency pair: 24.7591 dB here.

Plot: band.png beside this record.
