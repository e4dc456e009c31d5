# vicringmix — design failures: wire loads, tank, VBCB split and the stab bench

Each failure met while adding the floor plan's wire loads (review of the first cut, V1–V4):
symptom, cause, fix. "Block .ac" and "LO block transient" are scratch decks of this work, not
part of the project (rfbuf with biasgen and its routes into the ring's pumped input as
452 ohm ∥ 16.5 fF; lobuf, core and biasgen with their routes, LO 0 dBm, 2 ns window after 2.5 ns),
at tt_2v5_27C unless named; chain figures name their bench and corner.

## rfbuf
- **Emitter bypass carried more inductance than Le.** Symptom: the 36 um cap_rfcmim in place of
  Cdeg reads 1.0 + j11 ohm at 77 GHz (23 pH), against Le's 20 pH. Cause: the kit's plate and feed
  inductance of a large plate; cap_cmim has none (review V1). Fix: a 16 um cap_rfcmim with a 10 um
  feed, series-resonant at 81 GHz (0.45 − j0.5 ohm at 77 GHz), straight down to the plane; Le
  14 pH plus 15 um of emitter route (7 pH) give Re Zin = 52 ohm a side.
- **Tank 24 GHz low once the ring and the routes hung on it.** Symptom: with the routes, the first
  cut's tank (105 pH, 31 fF) put the peak of |Z| at the ring's pins at 53 GHz, and the power into
  the ring's input fell to 3.4 dB of transducer gain (5.9 dB without routes; block .ac). Cause:
  the ring's 33 fF a side, seen through about 50 pH of route, looks like 45 fF at the collector
  (review V2). Fix: no tank capacitor, Lc 54 pH, Cc a 14 um cap_rfcmim (series-resonant at
  97 GHz); the peak sits at 77 GHz (noise bench tank_f0_ghz, tt and ss_2v375_125C), and the route
  steps the collector up to the ring by 1.6, so the collector swings less than in the first cut
  (2.1 against 2.3 V per volt of source, block .ac).
- **A smaller coupling cap raised the collector swing.** Symptom: Cc of 7 um with Lc 90 pH gave the
  most power into the ring (13.3 dB) but 5.2 V of collector swing per volt of source, 2.2 times the
  first cut's (block .ac). Cause: a series C transforms the ring up at the collector. Fix: the
  larger Cc above, trading 3 dB of that gain for a swing under the first cut's (Vce under RF
  overdrive is a row).

## lobuf
- **Leads moved the gate resonance onto the LO.** Symptom: with the routes and the first cut's
  network, the collector swing rose from 0.26 V to 0.37 V and the LO pair's Vce to 1.43 V (LO block
  transient; review V1's case). Cause: 24 pH between Lg and the gates makes the ring's 59 fF look
  like 90 fF at Lg, which with 46 pH a side resonated near 77 GHz. Fix: Lg 62 pH, series caps
  6.5 um (64 fF), collector coils 150 pH: gate 0.41 V, collector 0.30 V, Vce 1.19 V.
- **The tail node swung three times more at 2fLO.** Symptom: LOE from 1.35 V to 1.68 V against
  1.44–1.55 V in the first cut (LO block transient). Cause: about 25 pH of routes (Metal5 in the core and
  in lobuf, 3 um TopMetal2 across the gap) between the LO pair's emitters and the tail's drain
  capacitance. Fix: the tail at lobuf's north edge under the LO pair, 10 um wide TopMetal1 routes
  (11.5 pH in all) and a 75 fF cap_rfcmim at lobuf's LOE port.
- **LO input match −7 dB.** Symptom: S11 −7.2 dB at tt after the retune. Cause: the match had been
  set for the bases alone; the base routes add 21 pH a side. Fix: Lin 85 pH and 5.5 um coupling caps:
  −14 to −28 dB between 5 um and 6 um caps (LO block transient).

## Benches
- **The noise bench could not find cell wirec.** Symptom: "unknown subckt: xck_rfa rfa 0 wirec".
  Cause: a command bench's netlist holds the listed cells and the subcircuits they use, and no
  listed cell used wirec (only the top). Fix: wire builds its end capacitances from wirec, so wirec
  comes with wire everywhere.
- **A gear transient would pass an oscillator.** Symptom: a parallel RLC of Q = 300 at 77 GHz,
  kicked in the stab deck, kept 0.006 of its amplitude over 2.3 ns with method=gear; the exact
  figure is 0.16 (tt, 2026-12-20 22:34 UTC). Cause: the second-order gear rule at 0.5 ps damps a
  77 GHz mode as a Q of about 160 would. Fix: the stab bench integrates with the trapezoidal rule
  (0.161 for that resonator, 0.349 for one at 44 GHz, exact 0.35).
- **The stab deck printed no figure.** Cause: ngspice's meas takes no expression such as
  abs(v(x)). Fix: window masks and vecmax on vectors.
- **A scratch LO deck read the gates at 0 V.** Cause: `let ga = ...` replaced the vector of node GA
  (ngspice's vector names ignore case and the v() wrapper). Fix: vector names that are no node's.
