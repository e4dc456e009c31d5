# Ring geometry sweep (`make geometry`)

The specification's `make geometry`: the ring's sg13_lv nMOS swept in length L, finger width Wf
and fingers per device n; conversion loss and output 1 dB compression at 0 dBm LO against the
switch's cutoff frequencies f_c1 and f_c2 and the gate resistance Rg of "NMOS Device
Optimization for the Design of a W-band Double-Balanced Resistive Mixer" (its equations (2), (6)
and (8)), and the chosen geometry.

![conversion loss and OP1dB against f_c1, f_c2 and Rg](geometry.png)

Colour: L; marker: finger width Wf; size: fingers per device n (thin lines join n = 4, 8, 16 of
one L and Wf); red ring: today's core; black ring: the chosen geometry.

## Run

`make geometry`, ended 2026-12-20 22:21 UTC: 871 s wall with at most
8 ngspice processes at a time (one thread each) on a machine of 8 cores;
36 geometries, 147 ring transients. Every figure on this page comes from
that run of `benches/geometry.py`; its decks, logs and `table.csv` (every column) stay in
`build/geometry/`.

## Method

The reference's Fig. 3 method: the ring alone, fed through ideal baluns, its gates just under
threshold. One plain ngspice deck a step, one run folder a geometry, one thread a run, no
random source.

- **Ring.** Four sg13_lv_nmos, M1 RFA–IFA and M3 RFB–IFB gated by GA, M2 RFA–IFB and M4 RFB–IFA
  gated by GB, bulk at VSS, on the kit's RF card (`rfmode=1`), typical models
  (`cornerMOSlv.lib mos_tt`), 27 C. Each device is K = n/2 separate instances of `ng=2`
  (w = 2 Wf), as the drawn core's netlist draws it. Grid: L in {0.13, 0.18, 0.25} um,
  Wf in {1, 1.5, 2.5, 4} um, n in {4, 8, 16}: all
  36 points, none left out; every size is one the kit draws (Wf >= 0.15 um, L >= 0.13 um).
- **Bias.** Ring terminals at VCM = 1.30 V through the centre taps of the RF source and the
  IF load. VG by the bias generator's replica rule: the geometry's K instances diode-connected,
  source at VCM, bulk at VSS, at the replica's current per square (26 nA × W/L,
  i.e. 1 uA in each 5 um / 0.13 um unit); VG = VCM + Vgs. Column Vth: the model's own threshold of a
  ring device at VG and Vds = 0; VG − VCM lies 91 to 102 mV under it, as the
  plan's VG = VCM + Vth(VSB = VCM) − 0.1 V asks.
- **LO.** 0 dBm available from a 100 ohm differential source at 77 GHz through an ideal 1:1 balun
  (two antiphase 50 ohm halves, centre tap at VG) into GA/GB, and an ideal inductor Lg across
  GA–GB for each geometry resonating its gates' large-signal capacitance at 77 GHz: first from the
  77 GHz gate capacitance averaged over an assumed 0.33 V swing, then, if needed, retuned from
  the LO port's admittance measured in the −30 dBm transient until its susceptance is under
  0.1 × (its conductance + the source's 10 mS), which holds the gate amplitude within
  0.5 % of its value at exact resonance (at most 3 passes; final B/G -0.176 to +0.141).
  So every geometry sees the same source at resonance; what differs is its gates' loss (Rp,LO,
  differential) and with it the gate amplitude it gets (LO amp, fundamental, a side:
  0.189 to 0.416 V). There is no step-up; in the chain the LO buffer gives today's core
  0.41 V (the project overview, section "Results": CI run ended 2026-12-20 19:38 UTC), so the losses here are higher than
  the ring's in the chain. The sweep ranks geometries under one drive.
- **RF and IF.** RF at 77.5 GHz from a 100 ohm differential source (centre tap at VCM); IF at
  500 MHz into 100 ohm differential (2 × 50 ohm to VCM). Transient: gear, tmax 0.25 ps,
  trtol = 50, reltol = 1e-3; 2 ns settle, then the Fourier component over
  2 ns (154 LO, 155 RF, 1 IF period).
- **Conversion loss** (CL): transducer, P_av,RF / P_IF, at −30 dBm RF.
- **OP1dB**: RF from +10 dBm in 3 dB steps until the gain has dropped by 1 dB, then
  one point at the interpolated input (at most 6 points); Pin(1 dB) interpolated between the
  nearest points on either side; OP1dB = Pin(1 dB) − CL − 1 dB (the points of each geometry:
  `cp_trace` in `table.csv`). The 1 dB drop comes at +8.7 to +13.2 dBm in, where the largest |Vgs| or
  |Vgd| of a ring device (column Vgs pk) is 0.86 to 2.03 V against the specification's
  1.3 V: the ring alone at 0 dBm LO is far more linear than the chain needs.
- **Rg: equation (8) on the RF card.** The kit's PSP 103.6 source gives, a finger,
  RSHG (Wf/(3 NGCON) + XGW)/(NGCON L) + (RINT + RVPOLY)/(Wf L) + NF RGO, with the fingers in
  parallel; for a device of n fingers in K instances that is equation (8),
  Rg = Rcon/n + Rext/n + Rsq/(3 NGCON²) · Wf/(n L), with Rcon = 2 RGO (RGO a 2-finger instance),
  Rext = RSHG XGW/(NGCON L) + (RINT + RVPOLY)/(Wf L) (poly from contact to channel, and the
  silicide–poly interface) and Rsq = RSHG; the gate is contacted at both ends (NGCON = 2),
  which divides the reference's distributed term by 4. From `sg13g2_moslv_parm.lib` (model
  `sg13g2_lv_nmos_psp_rf`, rfmode = 1): RSHG = 3 ohm/sq, RGO = 40 ohm,
  RINT = 1.3025e-11 ohm m², RVPOLY = 0; NGCON = 2 from the
  `sg13_lv_nmos` subcircuit; XGW = 1e-07 m, PSP's default (the card does not set it);
  DLSIL, LVARO and WVARO are 0, so L and Wf as drawn. Each geometry's Rg agrees with the model's
  operating-point `rg` within 1 % (checked in the run). Two terms set Rg on this card: the fixed
  40 ohm an instance (RGO/K, so Rg falls with K) and RINT/(n Wf L), which grows as fingers
  narrow; the poly terms of the reference (XGW and the distributed one) add at most
  2.21 ohm over the grid. At L = 0.13 um, n = 8, Rg is 22.9, 18.9, 15.8, 14.2 ohm for
  Wf = 1, 1.5, 2.5, 4 um: on this card Rg falls with Wf, where the reference's
  distributed term rises.
- **f_c1** = 1/(2π (Rg + Rd‖Rs)(Cgs + Cgd)) (equation 2). Cgs + Cgd: the gate's capacitance to
  source and drain from `.ac` at 1 GHz (both at VCM), averaged over this geometry's LO swing
  ((2/π)∫C(VG + A cos θ) sin²θ dθ). Rs = Rd = RSW1 · 1 um / W (RSW1 = 93.6 ohm um at tt; the
  card has no extrinsic source or drain resistance, RSH = 0, and PSP counts RSW1 on each side).
  **f_c2** = 1/(2π Ron Coff) (equation 6): Ron = 1/Re(Y_ds) from `.ac` at 10 MHz with the gate at VG
  plus the LO's measured peak (the on state; it holds the series resistance), Coff = Cgd at VG
  minus the LO's measured trough (the off state, equation 4).

## Numerical checks (same run, today's geometry, −30 dBm)

- tmax 0.5 ps (the chain benches' step) instead of 0.25 ps: CL moves by +0.201 dB.
- 3 ns settle instead of 2 ns: the IF phasor agrees to the six digits that ngspice prints (CL within 0.0001 dB).

## Every point

Sorted by L, Wf, n. W = n Wf a device, drawn as K instances of 2 fingers. LO amp: gate amplitude
a side; Rp,LO: the gates' differential loss resistance at 77 GHz; Cgs+Cgd: the large-signal
value of f_c1; Vgs pk: at the RF point nearest the 1 dB drop.

| geometry | W um | K | VG V | Vth V | Lg pH | Rp,LO ohm | LO amp V | Rg ohm | Cgs+Cgd fF | Ron ohm | Coff fF | f_c1 GHz | f_c2 GHz | CL dB | OP1dB dBm | IP1dB dBm | Vgs pk at P1dB V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L0.13_W1_n4 | 4 | 2 | 1.775 | 0.574 | 671.4 | 1360 | 0.416 | 45.82 | 6.8 | 611.5 | 2.55 | 406 | 102 | 24.47 | -14.5 | 10.9 | 2.03 |
| L0.13_W1_n8 | 8 | 4 | 1.775 | 0.574 | 335.7 | 703 | 0.391 | 22.91 | 13.5 | 350.6 | 5.11 | 410 | 89 | 20.71 | -10.0 | 11.8 | 1.89 |
| L0.13_W1_n16 | 16 | 8 | 1.775 | 0.574 | 167.8 | 365 | 0.350 | 11.45 | 26.6 | 216.6 | 10.27 | 417 | 72 | 18.58 | -7.2 | 12.3 | 1.65 |
| L0.13_W1.5_n4 | 6 | 2 | 1.768 | 0.570 | 503.0 | 998 | 0.406 | 37.71 | 9.0 | 413.6 | 3.40 | 387 | 113 | 21.72 | -11.6 | 11.2 | 1.94 |
| L0.13_W1.5_n8 | 12 | 4 | 1.768 | 0.570 | 251.5 | 517 | 0.374 | 18.85 | 17.9 | 244.5 | 6.83 | 392 | 95 | 18.67 | -7.9 | 11.8 | 1.74 |
| L0.13_W1.5_n16 | 24 | 8 | 1.768 | 0.570 | 125.8 | 269 | 0.325 | 9.43 | 35.0 | 160.1 | 13.74 | 400 | 72 | 17.61 | -6.6 | 12.0 | 1.47 |
| L0.13_W2.5_n4 | 10 | 2 | 1.759 | 0.561 | 340.3 | 600 | 0.383 | 31.51 | 13.4 | 266.0 | 5.12 | 328 | 117 | 19.13 | -8.7 | 11.4 | 1.78 |
| **L0.13_W2.5_n8** (chosen, today's core) | 20 | 4 | 1.759 | 0.561 | 170.2 | 312 | 0.338 | 15.75 | 26.3 | 169.8 | 10.30 | 334 | 91 | 17.38 | -6.8 | 11.6 | 1.52 |
| L0.13_W2.5_n16 | 40 | 8 | 1.759 | 0.561 | 85.1 | 164 | 0.277 | 7.88 | 51.1 | 125.6 | 20.75 | 344 | 61 | 18.11 | -7.1 | 12.0 | 1.26 |
| L0.13_W4_n4 | 16 | 2 | 1.749 | 0.550 | 236.2 | 340 | 0.345 | 28.47 | 19.8 | 193.0 | 7.72 | 256 | 107 | 18.05 | -7.5 | 11.6 | 1.61 |
| L0.13_W4_n8 | 32 | 4 | 1.749 | 0.550 | 118.1 | 178 | 0.286 | 14.24 | 38.5 | 139.5 | 15.55 | 263 | 73 | 18.00 | -7.2 | 11.8 | 1.34 |
| L0.13_W4_n16 | 64 | 8 | 1.749 | 0.550 | 59.0 | 95 | 0.218 | 7.12 | 73.8 | 123.7 | 31.36 | 275 | 41 | 20.75 | -8.5 | 13.2 | 1.12 |
| L0.18_W1_n4 | 4 | 2 | 1.730 | 0.526 | 633.2 | 1014 | 0.407 | 38.65 | 7.8 | 714.8 | 2.53 | 406 | 88 | 25.54 | -16.7 | 9.8 | 1.83 |
| L0.18_W1_n8 | 8 | 4 | 1.730 | 0.526 | 316.6 | 535 | 0.377 | 19.32 | 15.3 | 415.0 | 5.08 | 413 | 75 | 21.96 | -12.5 | 10.4 | 1.69 |
| L0.18_W1_n16 | 16 | 8 | 1.730 | 0.526 | 158.3 | 285 | 0.331 | 9.66 | 29.8 | 261.4 | 10.23 | 424 | 60 | 20.11 | -10.2 | 10.9 | 1.45 |
| L0.18_W1.5_n4 | 6 | 2 | 1.725 | 0.523 | 473.0 | 746 | 0.394 | 32.79 | 10.3 | 494.1 | 3.38 | 381 | 95 | 23.00 | -13.9 | 10.1 | 1.77 |
| L0.18_W1.5_n8 | 12 | 4 | 1.725 | 0.523 | 236.5 | 394 | 0.356 | 16.39 | 20.1 | 297.5 | 6.80 | 390 | 79 | 20.17 | -10.6 | 10.6 | 1.56 |
| L0.18_W1.5_n16 | 24 | 8 | 1.725 | 0.523 | 118.3 | 211 | 0.303 | 8.20 | 38.8 | 198.6 | 13.71 | 404 | 58 | 19.43 | -9.6 | 10.8 | 1.30 |
| L0.18_W2.5_n4 | 10 | 2 | 1.716 | 0.515 | 320.8 | 463 | 0.367 | 28.31 | 15.2 | 324.2 | 5.10 | 318 | 96 | 20.66 | -11.3 | 10.4 | 1.62 |
| L0.18_W2.5_n8 | 20 | 4 | 1.716 | 0.515 | 160.4 | 246 | 0.317 | 14.16 | 29.4 | 210.5 | 10.27 | 328 | 74 | 19.17 | -9.7 | 10.5 | 1.37 |
| L0.18_W2.5_n16 | 40 | 8 | 1.716 | 0.515 | 80.2 | 134 | 0.255 | 7.08 | 55.9 | 158.3 | 20.71 | 345 | 49 | 20.12 | -10.2 | 10.9 | 1.11 |
| L0.18_W4_n4 | 16 | 2 | 1.707 | 0.505 | 224.8 | 276 | 0.328 | 26.12 | 22.2 | 236.9 | 7.69 | 247 | 87 | 19.77 | -10.3 | 10.4 | 1.45 |
| L0.18_W4_n8 | 32 | 4 | 1.707 | 0.505 | 112.4 | 149 | 0.267 | 13.06 | 42.4 | 173.1 | 15.51 | 259 | 59 | 19.91 | -10.2 | 10.7 | 1.19 |
| L0.18_W4_n16 | 64 | 8 | 1.707 | 0.505 | 56.2 | 82 | 0.201 | 6.53 | 79.4 | 153.4 | 31.27 | 276 | 33 | 22.61 | -11.8 | 11.8 | 0.98 |
| L0.25_W1_n4 | 4 | 2 | 1.689 | 0.480 | 615.2 | 803 | 0.397 | 33.42 | 9.1 | 874.1 | 2.52 | 386 | 72 | 27.09 | -19.4 | 8.7 | 1.63 |
| L0.25_W1_n8 | 8 | 4 | 1.689 | 0.480 | 307.6 | 433 | 0.363 | 16.71 | 17.9 | 515.5 | 5.06 | 395 | 61 | 23.70 | -15.7 | 9.0 | 1.46 |
| L0.25_W1_n16 | 16 | 8 | 1.689 | 0.480 | 153.8 | 238 | 0.314 | 8.36 | 34.3 | 329.4 | 10.20 | 411 | 47 | 22.03 | -14.2 | 8.8 | 1.22 |
| L0.25_W1.5_n4 | 6 | 2 | 1.684 | 0.477 | 459.2 | 588 | 0.381 | 29.21 | 12.0 | 614.1 | 3.37 | 358 | 77 | 24.76 | -16.7 | 9.1 | 1.57 |
| L0.25_W1.5_n8 | 12 | 4 | 1.684 | 0.477 | 229.6 | 319 | 0.340 | 14.60 | 23.3 | 376.3 | 6.78 | 369 | 62 | 22.13 | -14.0 | 9.1 | 1.36 |
| L0.25_W1.5_n16 | 24 | 8 | 1.684 | 0.477 | 114.8 | 177 | 0.285 | 7.30 | 44.3 | 255.8 | 13.67 | 389 | 46 | 21.54 | -13.7 | 8.8 | 1.11 |
| L0.25_W2.5_n4 | 10 | 2 | 1.677 | 0.470 | 312.9 | 373 | 0.352 | 25.98 | 17.6 | 409.2 | 5.08 | 295 | 77 | 22.64 | -14.5 | 9.1 | 1.43 |
| L0.25_W2.5_n8 | 20 | 4 | 1.677 | 0.470 | 156.4 | 204 | 0.300 | 12.99 | 33.6 | 271.2 | 10.24 | 309 | 57 | 21.33 | -13.4 | 8.9 | 1.18 |
| L0.25_W2.5_n16 | 40 | 8 | 1.677 | 0.470 | 78.2 | 115 | 0.238 | 6.50 | 62.7 | 206.1 | 20.65 | 331 | 37 | 22.27 | -14.4 | 8.8 | 0.96 |
| L0.25_W4_n4 | 16 | 2 | 1.667 | 0.459 | 221.6 | 234 | 0.313 | 24.41 | 25.6 | 300.4 | 7.67 | 228 | 69 | 21.87 | -14.0 | 8.9 | 1.27 |
| L0.25_W4_n8 | 32 | 4 | 1.667 | 0.459 | 110.8 | 130 | 0.252 | 12.20 | 47.9 | 222.8 | 15.46 | 243 | 46 | 22.04 | -14.2 | 8.8 | 1.04 |
| L0.25_W4_n16 | 64 | 8 | 1.667 | 0.459 | 55.4 | 74 | 0.189 | 6.10 | 87.6 | 197.3 | 31.18 | 266 | 26 | 24.56 | -15.6 | 10.0 | 0.86 |

## Chosen geometry

Rule, fixed before the run: OP1dB of the ring at least -16 dBm (about 10 dB over the
ring's output when the chain's output sits at its −12 dBm OP1dB limit, with the IF amplifier's
12–14 dB between); among those,
conversion losses within 0.2 dB of the lowest (17.38 dB) count as equal (about the
step-size check above); of the equals, the smallest Cgs + Cgd, which loads the LO buffer least.

Equal within 0.2 dB: L0.13_W2.5_n8 (17.38 dB, 26.3 fF).

**Chosen: L0.13_W2.5_n8**: L = 0.13 um, 8 fingers of 2.5 um (W = 20 um), drawn as
4 instances of w = 5 um, ng = 2 a device. CL 17.38 dB, OP1dB
-6.8 dBm, Rg 15.75 ohm, Cgs + Cgd 26.3 fF, f_c1
334 GHz, f_c2 91 GHz, Lg 170.2 pH, LO amp
0.338 V.

This is today's core: 4 instances of w = 5 um, ng = 2, L = 0.13 um a device.

## Against the reference

The reference found the lowest loss at the smallest L, the best linearity at W of 10–20 um, and
no gain beyond 8 fingers; it chose 0.13 × 2.5 × 8 um² (at 5 dBm LO). Here, at 0 dBm LO on this
kit's RF card:

- L: the lowest CL at each length is 17.38 dB at 0.13 um (L0.13_W2.5_n8), 19.17 dB at 0.18 um (L0.18_W2.5_n8), 21.33 dB at 0.25 um (L0.25_W2.5_n8).
  The sweep agrees on the smallest L.
- Width, at L = 0.13 um and n = 8: CL 20.71 dB at Wf = 1 um, 18.67 dB at Wf = 1.5 um, 17.38 dB at Wf = 2.5 um, 18.00 dB at Wf = 4 um; OP1dB -10.0 dBm, -7.9 dBm, -6.8 dBm, -7.2 dBm. Under one LO source the
  size trades drive against on-resistance: at L = 0.13 um the gate amplitude falls from
  0.416 V (L0.13_W1_n4, Rp,LO 1360 ohm, Ron 611 ohm) to
  0.218 V (L0.13_W4_n16, Rp,LO 95 ohm, Ron 124 ohm).
  The highest OP1dB of the sweep is L0.13_W1.5_n16 (-6.6 dBm, W = 24 um).
  The chosen W = 20 um is inside the reference's 10–20 um.
- Fingers, at L = 0.13 um and Wf = 2.5 um: CL 19.13 dB at n = 4, 17.38 dB at n = 8, 18.11 dB at n = 16. Over the whole grid, going from 4 to 8
  fingers at a fixed Wf changes CL by -3.76 to +0.17 dB, and from 8 to 16 by
  -2.14 to +2.75 dB (at a fixed Wf, more fingers is also more W). At equal W
  (L = 0.13 um): W = 16 um: 4 × 4 um 18.05 dB, 16 × 1 um 18.58 dB.
  The chosen device has 8 fingers, the reference's count.

The sweep picks the reference's own device, which is today's core.

Not run: other corners and temperatures, mismatch, LO levels other than 0 dBm, a balun ratio
other than 1:1, the chain's LO and RF buffers, and a drawn, extracted ring.
