# vicringmix — failures met while building `make geometry`

Each entry: symptom, cause, fix. The ring is the geometry sweep's own (ideal baluns, tt, 27 C;
see the record "Ring geometry sweep"); the scratch decks named here were not committed.

- **The transient stopped at compression with the benches' 0.5 ps step.** Symptom: at today's
  geometry (L 0.13 um, 8 × 2.5 um) the RF points at +8 and +10 dBm stopped with "Timestep too
  small ... trouble with node ga"; reltol = 1e-4 (at +10 dBm) and trtol = 7 (at +8 dBm) stopped
  the same way. Cause, as far as traced: the 1 dB drop of the ring alone at 0 dBm LO lies near
  +11 dBm in, where the RF swings the ring's terminals by about a volt; there the step control
  fails at the gate node with the RF card (the quasi-static card, `rfmode=0`, ran the +8 dBm
  point at 0.5 ps, and the RF card ran it at 0.25 ps). Fix: tmax 0.25 ps for every point of
  every geometry (one step for the whole gain curve, so that the 1 dB drop is no step-size
  artefact); the record prints, from the same run, how far 0.5 ps moves the small-signal loss.
- **The first LO tuning missed the resonance.** Symptom: with Lg from the gate capacitance at
  1 GHz averaged over the LO swing, the LO port at 77 GHz was left inductive (B/G −0.38, today's
  geometry). Cause: behind Rg and the channel's resistance the gate shows less capacitance at
  77 GHz (25.3 fF) than at 1 GHz (27.8 fF). Fix: the first guess comes from the 77 GHz gate
  admittance, then Lg is retuned from the LO port's admittance measured in the −30 dBm transient
  until the gate amplitude is within 0.5 % of its value at exact resonance.
- **A gate-stress peak of 3.1 V at −30 dBm.** Symptom: the largest |Vgs| of the ring came out at
  3.1 V with a 0.34 V LO. Cause: in ngspice's expressions `vecmax(a, b)` does not take two
  arguments: `a, b` is the complex number a + jb, whose magnitude was returned. Fix: the eight
  peaks go into one vector, and vecmax of that vector (as the soa bench does): 0.78 V.
- **A capacitance table that printed a constant.** Symptom: a scratch deck's `print c` showed
  `const.c`. Cause: `c` is ngspice's speed of light. Fix: the deck's vectors have longer names
  (`cgg`, `cgsd`).
