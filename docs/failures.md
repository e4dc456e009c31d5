# vicringmix — design failures

Each failure met while building the first cut: symptom, cause, fix. Block figures come from
the block benches named in each entry (scratch decks of the first cut, not committed); chain
figures name the bench and corner that showed them.

## rfbuf
- **Mirror ratio.** Symptom: a plain diode mirror from VBCE gave only about 0.4 mA per CE
  transistor. Cause: Nx = 1 is the smallest npn13G2, so a 1:60 mirror runs the CE at 20× the
  reference's current density, and its emitter resistance drops 57 mV. Fix: Rref in series with
  the reference diode lifts VBCE to the CE's base voltage at 6 mA.
- **Bias spread over corners.** Symptom: with an rppd Rref the buffer current ran from 6.6 mA
  (ss_2v375_125C) to 20.8 mA (ff_2v625_m40C). Cause: a fixed ohmic offset cannot follow the
  near-PTAT Vbe difference, and the CE was weakly degenerated. Fix: 20 ohm DC-only emitter
  degeneration bypassed at RF, and Rref made of rsil (+3100 ppm/K); now 8.65–13.35 mA.
- **Cascode Vce.** Symptom: CB Vce of 1.4–1.5 V at DC alone. Cause: VBCB = RAIL − 0.45 V sets
  Vce(CB) = 0.45 V + Vbe when the collector sits at the rail. Fix: a 28 ohm feed resistor drops
  0.34 V: 1.00–1.17 V at DC, at most 1.22 V at −15 dBm RF.
- **Tank frequency.** Symptom: 130–200 pH collector coils resonated above 95 GHz. Cause: only about
  9 fF at the collector. Fix: a drawn 31 fF tank capacitor with Lc = 105 pH (78 GHz).
- **Beta sensitivity (open).** Symptom: at ss_2v375_125C the buffer runs at 8.65 mA, Gm 41.5 mS,
  F1 5.95 dB. Cause: the CE base currents take 25 % of the 100 uA reference. Possible fix: a
  beta-helper follower, at a cost in VBCE headroom.

## core and lobuf
- **Gate amplitude too high.** Symptom: 0.66 V at the gates and 0.405 V at the collectors with an
  18 mA tail. Cause: the large-signal gate loss is about 140 ohm a side, not the 60 ohm of review
  R1, so the step-up gives more than planned. Fix: tail ratio 116 (about 11.6 mA with LO on).
- **LO match after the tail change.** Symptom: S11 −8 dB. Cause: the base impedance moves with the
  tail, and a shunt coil at the port only cancels susceptance. Fix: coil across the bases and the
  AC-coupling cap as the series element (−10 to −16 dB).
- **Forward Vbc of 0.5–0.64 V in the LO pair.** Cause: base DC only 0.1 V under the rail. Fix: a
  divider puts the bases at about RAIL − 0.3 V (0.35 V forward Vbc at tt).
- **Short LO runs overstated the gate amplitude by 5 %.** Cause: base and tail DC settle over about
  2 ns under drive. Fix: LO benches run 3 ns and measure the last 13 periods.
- **Gate stress over the plan's 1.2 V budget at ss_2v375_m40C (1.245 V, limit 1.3 V).** Cause:
  VG − VCM alone is 0.64 V there. Open: the soa bench judges the 1.3 V limit at every corner.

## biasgen and lvlshift
- **VCM at 2.26 V.** Cause: divider nodes `b1…` and the level-shift node `B1` were one net (ngspice
  node names ignore case). Fix: renamed.
- **Level-shift node at 0.26 V, its sink in triode.** Cause: the PMOS ran at 2.5 uA/um. Fix:
  0.5 uA/um at L = 0.5 um.
- **Tails 2–4 % high.** Cause: channel-length modulation in an uncascoded PMOS mirror. Fix: PMOS
  cascode, nMOS L = 2 um, 2 % width trim.
- **Tails overshot 64 % at wake, VCM reached 1.74 V.** Cause: the cascode gate was held at VDD in
  power-down, so the mirror master was not a diode at wake. Fix: cascode gate held at VSS.
- **That fix drew 100 uA in power-down.** Cause: the cascode-bias diode conducted into the clamp.
  Fix: a supply switch in series with it.
- **rfbuf cascode Vce reached 2.46 V at rail-up.** Cause: VBCB lagged the rail through its RC. Fix:
  soft-start headers and a VBCB bypass split between RAIL_RF and VSS.
- **Tails jumped 12 % at rail-up.** Cause: soft-start sinks mirrored from the reference kicked the
  master gate line. Fix: a plain weak nMOS; then the rails took 520 ns until it was made 2u/1u.
- **Tails dropped 25 % for 5 ns at turn-off.** Cause: VBCB's 2 V edge coupled through its sink onto
  the master gate line. Fix: cascoded VBCB sink.
- **ITI dipped 9 % at BIASENH fall.** Cause: switching the VG sources kicked the main PMOS gate
  line. Fix: the VG path has its own PMOS master.
- **Ring VG − VCM reached −1.73 V at wake.** Cause: VCM rose while VG was held low until the rails
  came up. Fix: the VG path starts with the bias, plus a VCM-to-VG clamp.

## Whole chain
- **The first gain bench did not finish in 10 minutes at tt_2v5_27C.** Symptom: a 0.5 ns piece of the
  chain took 74 s (3691 time points). Cause: about 140 PSP and 71 VBIC devices evaluated at every
  0.14–0.3 ps step; the RF card (NQS PSP) costs about 0.2 ms a device a step, and eight such
  devices sat in biasgen's VG replica where only DC matters. Fix: the replica takes the plain card
  (same Vgs within 20 nV at three corners, checked by .op), KLU for the transient solver, ...
