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
- **The first gain bench did not finish in 10 minutes (tt_2v5_27C).** Symptom: 0.5 ns of the chain
  took 74 s, 3691 time points. Cause: about 140 PSP and 71 VBIC devices evaluated about four times
  at each of steps of 0.14–0.3 ps: the local truncation error, not tmax, set the step; the sparse
  solver added 30 %; eight RF-card (NQS) devices sat in biasgen's replica, where only DC matters.
  Fix: every 77 GHz deck holds the step at tmax = 0.5 ps with trtol = 50 (26 points an LO period;
  at tt the gain moved 0.003 dB between 3 ns and 10 ns of settling), reltol = 1e-3; the
  replica takes the plain card (same Vgs within 20 nV at three corners). With KLU the gain bench
  (20 ns) took 7.4 minutes on one thread at tt; KLU was then dropped (see the ss_2v375_125C entry below), which
  costs about 30 %. Still over the 2 minutes planned for a 77 GHz transient (open; `make times`
  lists every run's wall time in CI). A 1 ps step failed ("timestep too small") at the first LO
  edge.
- **The LO buffer oscillated at 44 GHz with no LO applied.** Symptom: the wake bench ran for more
  than 15 minutes; a kicked chain at tt showed ±1.2 V at the LO collectors growing and holding.
  Cause: a tuned input (the coil across the bases) and a tuned output (collector coils and the
  gate network) closed a loop through the pair's Cbc. Fix: cross-coupled 20 fF neutralisation
  caps; the kicked LO path then decays within 0.3 ns (tt).
- **LO pair Vce of 1.72 V at wake (tt).** Symptom: the extended wake bench (second review of the plan,
  case 1). Cause: the header soft start raised RAIL_LO by 1.75 V in 5 ns; the LO pair's base bias
  (divider and feed resistors, RC about 2 ns) lagged by 0.9 V while the tail held the emitters
  down. Fix: the header gates' pull-down at L = 5 um instead of 1 um: a slower rail ramp;
  1.32 V at tt and 1.37 V at ff_2v625_m40C after it (wake bench).
- **One mismatch sample's operating point failed (offset bench, tt, sample 5).** Symptom: gmin and
  source stepping failed, "timestep too small" at the RF bias diode. Cause: nodes that only
  high-impedance devices reach in the operating-point search. Fix: `rshunt = 1e12` in every deck
  (1 Tohm from each node to ground); that sample then converged.
- **The operating point failed at ss_2v375_125C (gain bench), rshunt or not.** Symptom: gmin and source
  stepping failed at the RF buffer's bias diode. Cause: the KLU solver in the operating-point
  search; the sparse solver converged on that deck and on the offset sample above. Fix: every deck
  uses the sparse solver (about 30 % slower).
- **The planted fault enable_phase was not caught (first sign-off run).** Symptom: with the level
  shifter inverted the pd bench's operating point failed at ff_2v625_125C, and a crash is no
  catch. Cause: the macro fully on with the clamp on and no LO is a new operating point, which
  the 1 Tohm shunts did not carry through. Fix: the pd bench alone takes 1 Gohm shunts; under
  the fault it then reads 39.9 mA (limit 50 uA), clean 1.66 uA, of which about 0.7 uA is the
  shunts' own current (1.00 uA with 1 Tohm).
- **Offset bench printed no figure.** Cause: `meas ... avg v(IFP,IFN)` is not a vector ngspice
  knows. Fix: the two averages apart, then their difference.
- **Gain bench printed an empty figure after 16 minutes.** Cause: `$&g[0]` in echo is not a variable
  in ngspice 45. Fix: `$&g`.

## Geometry sweep (make geometry)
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

## Core layout
Failures met while drawing the core (`layout/core.tcl`), each with its symptom, cause and fix.
Figures name their run: offset and gain benches through `signoff sim`, at tt_2v5_27C, with
`--samples 0` (no mismatch) where it says so, on 2026-12-20 (UTC).

- **Only one cell in the GDS.** Symptom: `build/layout/core.gds` held the nMOS generator's cell
  and nothing else; the EXTBlock step found no rppd. Cause: `magic::gencell_makecell` pushes
  and pops Magic's edit stack, which in batch mode leaves the generated cell loaded, so the
  shapes and the GDS write went to it. Fix: generate the kit cells first, then `load core`, and
  `load core` again before `gds write`.
- **The LO pair missing from the GDS.** Symptom: "Can't find GDS file build/layout/npn.gds for
  vendor cell". Cause: the script changed directory before `gds write`, and a cell read with
  `gds readonly true` is copied from its file by the path it was read with. Fix: write from the
  project's root.
- **IFA, IFB, GA and GB shorted; 62 Metal2 errors at the vias.** Symptom: LVS found the four
  ports shorted; DRC found via1 with no Metal2 track round them. Cause: the proc that gives a
  net's span in a row returned the y of the last via of any net, so every track was drawn at one
  y. Fix: it returns the y of that net's own vias.
- **Metal2 too close to the emitter strip (M2.e).** Symptom: 0.235 um between the Metal2 over an
  npn13G2 base rail and the 1.55 um wide emitter strip; a wide line needs 0.24 um. Cause: the
  Metal2 took the rail's own width and place. Fix: the Metal2 and its via column start 5 nm
  inward of the rail's edge (the via keeps 0.02 um of Metal1 round it).
- **Wide Metal2 between the two GA tracks of the middle gap (M2.e).** Symptom: 0.21 um from the
  rows' S/D tracks. Cause: the two tracks of one net were joined into one 0.96 um wide strip.
  Fix: two tracks, joined by the stack's Metal3.
- **Gate feeds shorted to VSS.** Symptom: LVS found GA and GB on the substrate's net. Cause: the
  feed buses were placed by a y mirrored from the gate lines' north ends, which fell inside the
  quad's p+ ring, and the rppd stubs (Metal1) crossed the ring. Fix: the feed buses lie south of
  the ring.
- **41 mV of systematic IF offset from the routing.** Symptom: the offset bench with the
  extracted core and no mismatch gave 41.4 mV (vp 1.3443 V, vn 1.3028 V); the schematic gives
  0.001 mV. Cause: the first layout was a mirror image about its north-south axis that swaps
  GA/GB with RFA/RFB: GA's line and port lay on the RFA side, so GA coupled 0.66 fF more to RFA
  than GB did (5.24 against 4.58 fF), and the LO reached the RF port differentially and mixed
  down to DC. Runs with the extracted netlist edited one coupling at a time showed it: the four
  gate-to-RF couplings made equal gave 0.1 mV; GA and GB each made equal to RFA and RFB but
  different from each other (common-mode LO at RF) gave 0.12 mV; an imbalance of 0.2 fF
  (GA-RFA minus GB-RFA, less the same for RFB) gave 6.4 mV, about 32 mV a femtofarad; the RF-IF
  couplings made equal changed nothing (41.35 mV). Fix: the gate routing is point-symmetric
  (turned 180 degrees about the quad's centre it maps RFA to RFB and GA, GB each onto itself):
  GA's line on the centre line, GB's two lines either side, gate tracks the full width, gate
  straps taken from the top in one half of the rows and from the bottom in the other, the gate
  bars the full width. The imbalance is now 0.021 fF, and the offset bench with this core and
  no mismatch gives 0.683 mV (run with reltol = 1e-4 in place of the bench's 1e-3, in a copy of
  signoff's run folder, because of the failure below; 22:13-22:25 UTC).
- **GA and GB loaded unequally (25.4 and 29.6 fF of wiring).** Symptom: in the point-symmetric
  layout GB, with two lines against GA's one and the outermost gate tracks beside the ring and
  its fence, had 4.2 fF more wiring capacitance than GA. Cause: the line count and the tracks'
  surroundings. Fix: the GB lines moved up to TopMetal2 and each GB track stacks to one line
  (north of the centre to the east one, south to the west one), and the straps swapped halves
  so that GA takes the outer tracks and GB the middle gap: 26.8 and 27.2 fF.
- **Open: the LO gate amplitude doubles with the extracted core, and the chain's transient
  stops.** Symptom: gain and offset benches at tt_2v5_27C with the extracted core stop with
  "Timestep too small" between 84 and 396 ps (at rfbuf's reference HBT or coupling cap, at the
  LO pair's Q2, at the LO input) with each of the four point-symmetric layouts tried (the first
  layout's offset run had gone through); in the same deck with reltol = 1e-4 (the benches use
  1e-3) the gain transient ran past 0.6 ns and the offset one through its 4 ns. In the first
  0.1 ns GA swings 0.75 to 2.50 V (about 0.87 V a side) against 1.32 to 2.22 V (0.45 V) with
  the schematic core, and LOCP 1.8 to 3.0 V against 2.09 to 2.64 V. Cause: the gate nodes carry
  about 27 fF of wiring each, which brings lobuf's gate resonance onto the LO (the schematic
  core with the wiring as lumped capacitors alone gives 1.09 to 2.26 V, 0.59 V a side, and
  LOCP 1.76 to 3.0 V), and the extracted ring is simulated finger by finger on the RF card,
  with less gate resistance than the schematic's two-finger instances. Fix (not made here:
  lobuf is another part of the work): retune lobuf's gate network and tail for the extracted
  core's gate load; until then the benches need reltol = 1e-4 to run with it. With it the gain
  bench's deck (a copy of signoff's run folder, tt_2v5_27C, extracted core, 22:13-22:39 UTC)
  gave 15.71 dB, against 20.4 dB with the schematic core in the CI run of 19:38 UTC.
- **Base Metal2 beside the emitter strip.** Symptom: 5.0 fF between LOBP (LOBN) and LOE in the
  extraction. Cause: a Metal2 doubling of the npn13G2 base rail ran 15 um beside the 1.55 um
  wide emitter strip, 0.24 um away. Fix: the base runs on the kit cell's Metal1 rail alone
  (its current is small): 1.6 fF.

## Wire loads, tank, VBCB split and the stab bench
Each failure met while adding the floor plan's wire loads (review of the first cut, V1–V4):
symptom, cause, fix. "Block .ac" and "LO block transient" are scratch decks of this work, not
part of the project (rfbuf with biasgen and its routes into the ring's pumped input as
452 ohm ∥ 16.5 fF; lobuf, core and biasgen with their routes, LO 0 dBm, 2 ns window after 2.5 ns),
at tt_2v5_27C unless named; chain figures name their bench and corner.

### rfbuf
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

### lobuf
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

### Benches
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

## Chain with the extracted core
Failures met while retuning the chain for the drawn, extracted core (every bench simulates it).
"LO block transient" and "block .ac" are scratch decks of this work, not part of the project:
the LO block is lobuf, the extracted core, biasgen and the top's routes, LO 0 dBm, the RF pins
loaded by rfbuf's 77 GHz output impedance (noise bench deck A) and the IF ports by ifamp's input
caps, a 2 ns window after 2.5 ns; the block .ac is rfbuf with biasgen and its routes into the
ring's pumped RF input as R ∥ C (noise bench deck B). Runs of 2026-12-20 and -21 (UTC), at
tt_2v5_27C unless named.

- **LO gate amplitude 0.60 V.** Symptom: with the core's route capacitance dropped from the top
  (the extracted core carries it) and the core's route inductance taken from the drawn lengths,
  the soa bench gave gate_amp_v = 0.604 V, vce_max_v = 1.452 V and vgs_peak_v = 1.095 V (23:11);
  the target is 0.40–0.45 V. Cause: the extracted gate node is heavier (devices finger by finger
  on the RF card, about 27 fF of wiring a gate), and behind the 25 pH of gate route it looks
  several times larger at Lg; the network then sits at the top of its resonance, with more step-up
  than the schematic core gave it. Fix: the tail, not the tuning (next entry): 380/5 (about
  7.6 mA): 0.42 V at tt, 0.35–0.48 V over the five corners (soa bench, 2026-12-21).
- **Detuning the gate network raised the collector swing.** Symptom: Lg of 80 pH in place of
  62 pH brought the gates down to 0.45 V but the LO pair's Vce up to 1.56 V; 40 and 50 pH gave
  0.29 and 0.54 V (a factor of two for 10 pH) with Vce 1.29 and 1.31 V; collector coils of 200 pH
  or series caps of 5.5 to 7.5 um moved the gates by at most 7 % (LO block transient, 11.6 mA
  tail). Cause: 62 pH is the top of the gate resonance; below it the amplitude is steep in Lg and
  so in the gate's capacitance, above it the collector node comes nearer its own resonance.
  Fix: Lg stays at 62 pH, where the amplitude is least sensitive to the gate's capacitance, and
  the tail sets it: 7.6 mA gave 0.44 V at the gates and Vce 1.31 V (LO block transient).
- **Timestep too small at ff_2v625_m40C.** Symptom: the soa bench stopped at 61 ps ("trouble
  with xdut.xrf.xqref"), and the LO block transient at 61 ps at the LO pair's Q2; the LO block ran
  through with reltol = 1e-4 (the benches use 1e-3). Cause: in the first LO cycles the pair
  saturated: LOBN at 2.73 V with Q2's inner collector at 1.98 V (0.75 V forward on the
  base-collector junction), the collector swinging 2.06 to 3.02 V with the 11.6 mA tail. Fix: the
  7.6 mA tail; the soa bench then runs at ff_2v625_m40C at reltol = 1e-3 (Vce 1.32 V, Vgs 1.07 V).
- **LO input match −9 dB at ff_2v625_m40C.** Symptom: S11 −8.5 dB there with the extracted core
  and the 11.6 mA tail, −9.2 dB with an 8 mA tail (Zin 63 + j45 ohm differential; −21 dB at tt).
  Cause: the cold bases are the least capacitive, so Lin over-resonates them most there. Smaller
  coupling caps (5 and 4.7 um) cancelled the reactance but lowered the resistance (51 and 45 ohm:
  −9.0 and −8.2 dB). Fix: Lin 95 pH in place of 85 pH: −17.8 dB at tt (107 − j26 ohm), −14.5 dB at
  ff_2v625_m40C (115 + j38 ohm), −11.8 to −26.2 dB over the five corners (LO block transient).
- **rfbuf's tank 13 GHz low with the extracted ring.** Symptom: tank_f0_ghz = 63.5 GHz (noise
  bench, 23:14), and about 3 dB into the ring at 77 GHz (block .ac) against 9.7 dB with the
  schematic ring. Cause: the extracted ring's RF input is 33 fF differential, twice the
  schematic's 16.5 fF (its RF wiring: about 5.5 fF to VSS, 4.5 fF across, 10 fF to the IF ports and
  10 fF to the gates a side); behind the 42 pH of route from the collector and the 0.3 pF Cc it
  looked like about 144 fF in parallel with 36 ohm at the collector. Lc alone moved the peak
  slowly (32 pH: 71.5 GHz, 5.3 dB). Fix: a smaller Cc (9.5 um, 0.14 pF) makes the series branch
  capacitive enough that the collector sees about 115 ohm again, and Lc 39 pH: tank_f0_ghz
  77.5 GHz, G1 9.2 dB, NF 4.96 dB (noise bench); 9.1 dB into the ring with 2.2 V of collector
  swing per volt of source (block .ac), as before the extraction.

## CI with the extracted core
- **Three runs passed their time-outs (CI run A, 2026-12-21 00:59–01:37 UTC).** Symptom: the p1db
  run (limit 20 minutes) and the wake runs at ss_2v375_m40C and ff_2v625_m40C (limit 15 minutes)
  gave no value, so vicringmix ended SIGNOFF FAIL while every other row was met. Cause: the
  extracted core makes the wake bench's power-down edge much slower to integrate (86,600 time
  points against 55,700 with the schematic core at ss_2v375_m40C; 1427 s alone on one thread, the
  retune's run by hand), p1db takes seven 5 ns transients (1102 s alone), and three other
  simulations ran beside the CI. Fix: time-outs of 45 minutes for p1db and 40 for wake (15 for
  soa, offset and stab, 20 for noise); the run time itself stays open (`ci_time` in the pending
  list).

## CI time (review V5)
- **The wake bench's clock set the wake-up's cost.** Symptom: the wake bench took 556 s at tt on
  one thread (27,616 accepted and 11,497 rejected time points), a third of them in bursts of
  about 1,000 points at each clock edge while the rails ramped (140–200 ns). Cause: the 50 MHz
  clock was a pulse source with 100 ps edges; each corner of it is an analog breakpoint, where
  the integrator restarts at first order with a short step, and while the rails ramp that restart
  sets the chain's 77 GHz resonators ringing until they decay. The clock drives nothing analog
  (only the bridge into d_cosim). Fix: the clock is a sine about the bridge's threshold, whose
  crossings are the same edges: 302 s at tt, every figure the same within 0.06 ns and 6 mV
  (hand runs of the deck that `signoff sim` wrote, 2026-12-21 03:14–03:50 UTC).
- **p1db stepped 4 dB at a time.** Symptom: seven 5 ns transients, 1102 s alone, the longest run
  of CI. Fix: after the small-signal point, each input comes from the third-order law (the drop
  of the voltage gain grows with input power) fitted to the last point, 0.3 dB past its 1 dB
  estimate, until two points at most 1 dB apart bracket it: four transients at tt (652 s with
  seven other simulations beside it), −1.00 dBm against −0.98 dBm.
- **Settling windows longer than needed.** The chain benches settled 3 ns from the operating
  point. Long runs read at many window starts (`doc/records.md`, "Settling of the chain
  benches") set 2 ns for gain, offset and soa, and the offset bench reads 20 LO periods rather
  than 1 ns; noise deck B reads a 5 ns window by a least-squares fit rather than 10 ns by
  Fourier sums. The KLU solver takes about 16 % off each run.
- **KLU failed a mismatch sample's operating point.** Symptom: in the first CI run of the changes
  above (2026-12-21 04:22–04:38 UTC; 16 minutes, 100.8 thread-minutes) offset sample 12 gave
  no value: gmin and source stepping failed, then the transient's operating point, with singular
  matrices at internal nodes of a ring finger and a biasgen pMOS. Cause: the KLU solver, as with
  the first cut's operating point at ss_2v375_125C; the sparse solver converged on every sample
  of CI run A. Fix: the offset bench keeps the sparse solver; KLU stays in the benches at the
  five corners (gain, soa, power, p1db, stab, noise's deck B), each of which converged at every
  corner in that run.
- **The wake bench's power-down edge.** Symptom: about 13,000 time points at tt in the 3 ns after
  the tails stop (786–789 ns), and 1472 s at ss_2v375_m40C with seven other simulations beside
  it (the wake runs at ss_2v375_m40C and ff_2v625_m40C had passed their time-outs in CI run A).
  Cause: when the rails collapse (by design before the tails, so that no npn13G2 sees a rail
  above its emitter without current), many nodes end near 0 V, the IF clamp's and the IF pair's
  among them, holding charges far below ngspice's charge tolerance (chgtol, 10 fC), where the
  truncation-error test is relative to the charge itself; microvolt zig-zags of the Newton
  solution then held the step near 0.1 ps. Tried first, at tt, without effect on the run time:
  a 10 kohm bleed from ifamp's tail to VSS, rshunt of 1 Gohm, trtol of 50, KLU, vntol and abstol
  (the last two runs stopped early). Fix: chgtol of 100 fC in the wake bench: 35–178 s a
  corner, every figure within 0.4 ns, 0.01 % of bias, 0.002 mV of IF common mode, 2 mV of Vce
  and 11 mV of Vgs of the runs with the default (`signoff sim ... wake`, every corner,
  2026-12-21 04:16–04:20 UTC; tt, ss_2v375_m40C and ff_2v625_m40C against the same deck with
  the default, ss_2v375_125C and ff_2v625_125C against CI run A). With 1 pC the runs took
  35–90 s but Vgs moved by up to 63 mV (ff_2v625_m40C).
- **Where it ended.** The CI of 2026-12-21 04:46–05:03 UTC (clean clone, 8 cores): 17.5 minutes
  and 112.3 thread-minutes (`make times`), against about 38 minutes and 214.5 thread-minutes in
  CI run A (00:59–01:37 UTC), every figure of the README's table from that run. The slowest runs
  are now p1db (562 s) and the gain bench in both configurations (206–273 s a corner).

## Sequencer bench and flow (seq_tb, seq_flow)
- **Every output sample counted unknown.** Symptom: the first seq_tb run printed
  unknown_outputs equal to the number of samples, with BIAS_EN, CLAMP and READY all printed 0.
  Cause: Icarus 13 answers 1 to `$isunknown` of some concatenations of known bits (three port
  nets here; also of two variables set to 0 and 1 in a separate test). Fix: one `$isunknown` a
  signal.
- **Thin hold margin.** Symptom: the first routed run gave a hold slack of 0.095 ns (fast
  corner, en_sync[1] to count[4]) with HOLD_SLACK_MARGIN = 0.1. Cause: the flow repairs hold
  to that margin on its estimated parasitics, before detailed routing; timed on the routed
  and extracted block, 5 ps of it were gone. Fix: HOLD_SLACK_MARGIN = 0.2: hold slack 0.253 ns, setup 14.98 ns, no route
  violation (`signoff sim signoff/vicringmix.toml seq_flow`, 2026-12-21 06:33–06:36 UTC).
- **The bench took minutes, not seconds.** Symptom: seq_tb ran 4 min 18 s with the model of
  06:34 UTC (failures = 0), against 3 s with a stub. Cause: the model steps every 10 ps
  whatever its inputs; 65 us of simulated time were 6.5 million steps (a whole 1 us settle
  after each READY, and a whole wake with its settle after each of the 22 EN drops). Fix: the
  settled values 300 ns after READY (the wake bench reads them 280 ns after READY), and after
  each drop a wake to READY only, with no settle: 35 us, 2 min 7 s, failures = 0.

## Model (make model, benches/model.py)
Runs of the model bench at tt_2v5_27C and ss_2v375_m40C, 2026-12-21 06:36-07:45 UTC (scratch
runs, not committed); the chain figures are its deck E (RF = LO + 1 GHz) and the gain bench.
- **No noise data from the ifamp deck.** Symptom: `.noise` ran no analysis ("no data saved").
  Cause: the deck's `.save v(IFP) v(IFN)` for its transient also held back the noise vectors.
  Fix: that deck saves everything (it is small).
- **Icarus would not pass the parameter file on.** Symptom: "Unable to bind variable" for
  `#(.PARAMS(PARAMS))`. Cause: Icarus 13 binds a `string` parameter of an instance to a literal
  only. Fix: the bench passes the file as a macro literal (`-DMODEL_PARAMS`).
- **vvp stopped in the parameter reader.** Symptom: "%cmp/u operand width mismatch". Cause: a
  `case` on a `string` in Icarus 13. Fix: an if chain.
- **Model 1 dB over the chain at LO + 1 GHz.** Symptom: 18.75 against 17.76 dB (tt). Cause: the
  ring's IF port was taken as a Thevenin source whose impedance, read at 2 GHz (751 - 314j
  ohm), held at every IF; the pumped ring's IF impedance is about 900 ohm at 200 MHz and moves
  with frequency. Fix: the ring deck ends the IF port in ifamp's input admittance at both IFs
  it reads, so the ring's conversion is read into the load it has.
- **Model 1.1 dB under the gain bench at LO + 100 MHz.** Symptom: 23.6 against 24.76 dB (tt).
  Cause: rfbuf's drive into the ring was computed with the ring's input R || C of 78 GHz at
  every frequency; the ring's RF input follows its IF load, and the ring voltage a source volt
  is 2 dB lower at 78 GHz (1 GHz IF) than at 77.1 GHz. Fix: the ring voltage is read in the
  ring deck at each tone.
- **Model 0.5 to 1.2 dB off at LO + 100 MHz once the ring deck read 200 MHz.** Symptom: 24.29
  (tt) and 22.16 dB (ss_2v375_m40C) against 24.76 and 23.2 dB. Cause: rfbuf stood in the ring
  deck as a Norton source with a shunt R, L, C fitted to its Zout at 76 and 78 GHz; the 79 pH
  of that shunt shorts RFA to RFB at the IF, where rfbuf's coupling caps leave them apart, so
  the ring's IF impedance and its fall with frequency were wrong. Fix: rfbuf itself drives the
  ring in that deck (six more transistors): 24.67 and 22.75 dB, with 0.12 and 0.15 dB from the
  chain at LO + 1 GHz.
- **Model bench over 6 minutes at ss_2v375_m40C.** Symptom: 7:03 (two tones at 77.1 and 78 GHz
  read over 5 ns, half a 100 MHz period), then 6:21 with rfbuf in the ring deck. Fix: the low
  tone at 77.25 GHz (250 MHz IF, read over 2 ns) and the gain at LO + 100 MHz through the
  fitted poles; the chain deck settles 1.5 ns (0.04 dB from 2 ns at tt); three levels for
  rfbuf's compression; ifamp's transient at 20 ps.
- **The ring deck read nonsense after 1.5 ns of settling.** Symptom: K at 250 MHz 0.51 against
  0.84, a negative IF impedance, a model of 123 dB at tt. Cause: the IF's DC still drifts then,
  and over half a 250 MHz period the drift is not the straight line the fit allows for. Fix:
  the ring deck keeps its 2 ns of settling. And the model's compression polynomial is held at
  the gain's least value where it has no knee, so that no fit can make it expand.
- **The planted fault gave a model of 5.8 dB while the chain gave -54 dB.** Cause: with the ring
  off, the ring deck's IF port is its termination alone (about 1 ns), and the start-up of the
  10 uA probe leaked into the IF fit as 2 mV of signal; the fit then stopped on a negative IF
  impedance, and a stop is no catch. Fix: a 2 uA probe, and an open ring's IF port is taken as
  1 Mohm with a note (ifamp's decks then see at most 5 kohm). Under the patch the model gives
  -23.3 dB at tt_2v5_27C, -14.9 dB at ss_2v375_m40C, -17.9 dB at ss_2v375_125C, -11.2 dB at
  ff_2v625_m40C and -17.6 dB at ff_2v625_125C (model bench on a patched copy, 2026-12-21
  08:07-08:18 UTC), under model_conv_gain's 4 dB; the chain there gives -54 to -71 dB. The model stays 40-55 dB
  over the chain under the patch (what is left of the probe in the fit): model_gain_error is
  not the row this fault is for.
- **A working ring taken as an open port at ff_2v625_m40C.** Symptom: the model bench's first
  runs at the five corners (2026-12-21 08:02-08:06 UTC) printed the open-port note at
  ff_2v625_m40C, whose ring converts (K 0.83); ifamp's decks then took a 5 kohm source, and
  the model's OIP3 there fell to 1.4 dBm, under the stretch row's 2 dBm, with an NF of 2.7 dB
  against the noise bench's 3.3 dB. Cause: the ring deck's IF window (2-4 ns) was half a
  250 MHz period; over it the tones and the two RF tones' 750 MHz product are far from
  orthogonal, and a 0.25 mV probe response was lost in the fit (refits of the same window with
  and without a 750 MHz term gave probe impedances of -22-121j and 2665-1214j ohm). Fix: the
  window is one 250 MHz period (2-6 ns; the deck runs 7.25 ns) and the fit takes the 750 MHz
  product; the open-port reading is taken only where the ring does not convert (K under
  0.05), and a ring that converts with a non-passive port stops the bench. Model bench,
  2026-12-21 08:23-08:29 UTC, four runs at once: Z0 903-122j (tt), 893-101j (ss_2v375_m40C),
  821-95j ohm (ff_2v625_m40C); OIP3 9.5, 9.2, 9.3 dBm; NF 5.06, 5.26, 3.35 dB (noise bench in
  CI: 4.96, 5.08, 3.32); model_gain_db 24.89, 23.30, 28.93 dB (gain bench in CI: 24.76, 23.16,
  28.89); gain_error_db 0.10, 0.14, 0.09; 290, 326, 313 s. Under replica_source at
  ff_2v625_m40C the model gives -27.8 dB (open-port note, K 0.001), under 4 dB.
- **CI over 30 minutes with the model bench.** Symptom: the CI run of 2026-12-21 08:30-09:05
  UTC took 34.2 minutes (`make test` 2053 s; SIGNOFF PASS for both configurations). Cause:
  signoff runs the three planted faults side by side with two workers each, and replica_source
  reruns the model bench (270-370 s) at five corners: three rounds, 906 s, while six of the
  eight cores idled; the core configuration (215 s) ran before vicringmix. Fix: the ring deck
  reads 77.5 and 78 GHz (500 MHz and 1 GHz IF) over one 500 MHz period (2-4 ns; 5.25 ns in all)
  with its probe at 1.5 GHz, in place of a 4 ns window for 250 MHz; `make signoff` gives
  vicringmix one worker more than the cores (three workers for replica_source: two rounds) and
  runs core beside vicringmix's faults. Model bench with the 500 MHz window, 2026-12-21
  09:04-09:10 UTC, four runs at once beside the end of that CI: gain_error_db 0.07 (tt), 0.10
  (ss_2v375_m40C), 0.22 (ss_2v375_125C), 0.06 dB (ff_2v625_m40C); model_gain_db 24.76, 23.21,
  18.10, 28.80 dB (gain bench in CI: 24.76, 23.16, 17.81, 28.89); Z0 at 1.5 GHz 932-161j,
  945-137j, 1000-241j, 822-75j ohm; 276-320 s. The ring deck's cost is mostly its start-up:
  120-144 s for 5.25 ns against 129-160 s for 7.25 ns. With these and the offset deck on KLU
  (6-11 s against 10-47 s, the same offsets): CI run of 2026-12-21 09:43-10:09 UTC, 26.1
  minutes, 189.2 thread-minutes, both configurations SIGNOFF PASS; replica_source's faults
  check 559 s. The ninth worker makes each run of the spec phase slower (the gain bench
  246-307 s a corner, against 206-273 s with eight), which `make times` counts.

## Floor plan drawn, routes from it, gate resistance (issue 12, parts 2 and 3; review W1, W2)
Runs through `signoff sim` on 2026-12-21 (UTC), extracted core, at tt_2v5_27C unless named; the
floor plan is `layout/macro.tcl` (`doc/floorplan.md`).

- **Gate amplitude 0.315 V with the drawn routes.** Symptom: with the top's routes taken from the
  drawn floor plan (every LO route between lobuf and the core 5 um in place of 20 um) the soa
  bench gave gate_amp_v = 0.315 V against 0.423 V in the CI run of 09:43 UTC (12:43-12:44; 0.276 V
  at ss_2v375_125C, 0.334 V at ff_2v625_m40C). Cause: 10 pH less between Lg and the gates a side
  (21 pH in place of 31 pH) makes the gate node look smaller at Lg, so 62 pH was below the top of
  the gate resonance, on its steep side. Fix: Lg at the new top, 74 pH (Lg 62, 70, 74, 78, 86 pH:
  0.315, 0.365, 0.370, 0.362, 0.343 V, 12:45-12:48, with 2.5 ohm at the gate ports, next entry);
  there every route's L at 0.7x and 1.3x moved the amplitude by -1.5 % and -7.5 %.
- **2.5 ohm at the gate ports made the gate three times lossier than the drawn instances.**
  Symptom: the gate impedance at 77 GHz (`make gate-z`'s deck, 12:46) was 2.32 - j35.2 ohm for the
  extracted core and 3.11 - j35.4 ohm for the drawn instances put back on the extracted nets:
  0.79 ohm apart, not the 2.5 ohm of the lumped estimate (20 ohm an instance over 8 instances);
  with 2.5 ohm the soa bench gave 0.370 V at the gates. Cause: the missing resistance sits in the
  fingers, behind the node's 27 fF of wiring capacitance, which is in parallel with the devices'
  31.6 fF; seen at the port the 2.5 ohm shrink by (31.6/58.4)^2. Fix: 0.73 ohm at each gate port:
  gate amplitude 0.452 V, against 0.457 V with the drawn-instance netlist as the core (scratch
  configuration, 12:51-12:52).
- **The operating point failed at ss_2v375_m40C (soa, gain, stab).** Symptom: "Transient op failed,
  timestep too small" at rfbuf's reference HBT after gmin and source stepping, singular matrix at a
  ring dummy's inner node, with KLU (12:51-12:53); the sparse solver ran (soa: Vce 1.299 V, Vgs
  1.062 V). Cause: two wire instances in parallel between the same two nets (rfbuf's two halves
  each fed from biasgen, both ending on rfbuf's one bias port): runs with only those changed
  back, then with only them left out, located it (stab bench, 12:55-13:01). Fix: one wire with
  n = 2 (C times 2, L and R halved), the same circuit: stab at ss_2v375_m40C ran (13:00-13:01).
- **Three of the core's own route lengths were off the drawing.** Symptom: once `layout/core.tcl`
  wrote its routes' current-weighted lengths from its geometry (build/layout/core_routes.txt),
  the check found XLK_IFB_2 at 21.9 um against 21.31 um drawn (2.7 %), XLK_LOE_3 1.44 um wide
  against the 1.555 um emitter strip, XLK_GA_3 0.22 against 0.215 um. Cause: the hand estimate
  took IFA's tap heights for IFB, whose tracks lie 0.62 um lower in each row, and a width from
  another strip. Fix: the drawn values in the top (0.4 pH less on IFB's strap).
- **Offset samples at ss_2v375_125C gave no value.** Symptom: in the first make route-spread
  (13:28-14:08 UTC) every offset sample at ss_2v375_125C stopped: "The temperature limiting
  function received NaN" (an npn13G2's self-heating), then gmin and source stepping and the
  transient operating point failed (sparse solver, 1 Tohm shunts). Swapping the top's routes one
  group at a time back to the floor plan's first plan (offset bench, 2 samples, scratch copies
  of the project, 14:10-14:27 UTC) located it at rfbuf's VBCB routes: 35 um (two in parallel, or
  one, 1 or 2 um wide) failed, the first plan's 120 um ran; VBCB is a 2.25 kohm bias, so this is
  the operating-point search's fragility, not the circuit's. Fix: the offset bench takes 1 Gohm
  shunts, as the pd bench does: every sample converged (the make route-spread of 14:28-15:05);
  at tt the 20 samples read -8.70 / 13.74 mV against -8.71 / 13.74 mV with 1 Tohm.
- **Open: the soa bench stops at ff_2v625_m40C with every route's L at 0.7x.** Symptom: "Timestep
  too small" at 0.85 ns at xdut.rfa (0.72 ns at rfbuf's reference HBT with 0.75x; with
  reltol 1e-4 the operating point failed), soa bench with LO 0 dBm and RF -15 dBm (make
  route-spread, 14:28-15:05, and scratch runs 14:30-14:35 UTC). The gain bench there ran (26.4 dB),
  and the chain without drive is stable (stab deck with lscale = 0.7 at ff_2v625_m40C: decay
  ratio 8.6e-7, scratch run 15:00 UTC), and with RF at -25 dBm the soa run goes through (Vce
  1.226 V, Vgs 0.988 V, gate amplitude 0.470 V; 15:07-15:09 UTC): the RF overdrive is part of it.
  Cause not found (the first-cut failure at this corner was the LO pair saturating in the first
  LO cycles); `signoff/pending` (route_spread_soa_ff_m40).
## Crossings (issue 12, part 1)
Runs of `signoff sim signoff/records/crossings.toml BENCH --corner NAME` and op-only copies of the
gain bench's deck (its `.tran` and measures replaced by `op`, the same netlist, extracted core),
2026-12-21 (UTC). The corners are those of `signoff/records/crossings.toml`; doc/crossings.md
has every crossing's figures.

- **The chain's operating point failed at ff, 2.375 V, 125 C.** Symptom: the gain bench at
  xing_ff_2v375_125C_bcs stopped after 6 s (12:40 UTC): "The temperature limiting function
  received NaN", then dynamic and true gmin stepping, source stepping and the transient operating
  point failed, the last node voltages all NaN, "timestep too small". Cause: ngspice's
  operating-point search, not the circuit. The first Newton run starts every npn13G2 at ngspice's
  initial junction guess (Vbe at Vcrit), where the VBIC's self-heating evaluation returns NaN: one
  grounded npn13G2 alone has NaN at its substrate and thermal nodes after one iteration, and none
  with selft = 0 or with the device flagged off. So at every corner of every chain deck the first
  Newton run fails and the operating point comes out of dynamic gmin stepping, which at this
  corner met NaN again on its way down, after which every later method started from NaN node
  voltages. Which corners fail is chaotic: with the defaults the same corner converged at VDD 2.40
  and 2.50 V and failed at 2.45 V (op-only decks). The circuit has its operating point there: the
  op-only deck converges with smaller gmin steps (VCM 1.2176 V, RAIL_RF 2.338 V, RAIL_LO 2.360 V)
  and with every npn13G2's self-heating off (VCM 1.2177 V), and the wake bench powers the same
  netlist up by a transient and settles (wake bench at ff, 2.375 V, 125 C in doc/crossings.md).
  Fix: `gminfactor=3` in benches/chain.sp (gmin divided by 3 a step rather than 10). The operating
  point at the five sign-off corners is the same within the Newton tolerance (op-only decks: VCM,
  VBCE and the rails within 10 nV, VG within 18 uV at ss_2v375_m40C and 1 nV elsewhere); gain at
  tt 24.7591 dB as before, in 177 s (gain bench, 13:32-13:35 UTC), offset at tt -9.91 and +11.89 mV
  over the 20 samples, every sample converged (offset bench, 13:36-13:51 UTC), wake at tt as in CI
  (431.24 ns, Vce 1.257 V, 13:56-13:58 UTC); the gain bench at the crossing then gave 24.64 dB
  (13:32-13:35 UTC). Tried at 22 corner combinations (the five sign-off corners, the six
  crossings and eleven more within the ranges; op-only decks, 1 minute a set) and not taken: the
  defaults (6 failed), gminfactor 2 (8) and 5 (5), noopiter (6), gmin 1e-13 (6) and 1e-10, rshunt
  1 Gohm (5), source stepping alone (22), the transient operating point alone with and without a
  supply ramp, a .nodeset on 17 bias nodes (6), every npn13G2 started off by `alter ...[off]=1`
  (5; with gminfactor 3, 4); with rfbuf, lobuf, ifamp or the core left out, or the level
  shifters replaced by sources, the failures moved but stayed.
  Open: gminfactor 3 leaves 4 of the 22 failing: ff MOS with wcs HBT and bcs passives at 2.375 V,
  125 C, a crossing (gain, soa and noise deck A stop there in the record; row
  crossing_ffmos_wcshbt_2v375_125C_rcbcs in signoff/pending), and three that no list of the
  specification names (ff, typical passives, bcs HBT, 2.375 V, 125 C; ff bcs at 2.375 V, -40 C; tt
  at 2.375 V, 125 C). Because the outcome is chaotic, another design (the merged branches) may
  meet it at another corner; the robust mend is in the simulator (a NaN-free first guess for the
  self-heated VBIC), which the project cannot change.
- **The noise bench and the stab bench stopped at the same corner.** Symptom: in `make crossings`
  (2026-12-21 14:00-14:35 UTC) noise deck B (the pumped ring) and the stab bench gave no figure
  at xing_ff_2v375_125C_bcs: operating point, as above. Cause: their decks keep their own
  .options. Fix: gminfactor 3 in noise deck B (NF 5.30 dB there, rerun 14:36-14:39 UTC; at tt
  every term as in CI: NF 4.963 dB, F1 4.337, G1 9.175, L 8.234, F3 1.287 dB, 14:36-14:39 UTC).
  The stab bench is changed on another branch and is left as it is here: with gminfactor 3 added
  by hand (not committed) it gave decay_ratio 2.9e-6 at that corner (14:38-14:40 UTC); until it
  takes it, row crossing_ff_2v375_125C_bcs stays not met for stab.
- **The soa bench stopped at ss MOS, bcs HBT, 2.625 V, -40 C.** Symptom: "timestep too small" at
  0.69 ns at the LO pair's Q1 (xing_ssmos_bcshbt_2v625_m40C, make crossings, 14:30-14:31 UTC);
  gain (RF -40 dBm), noise, wake and stab ran at that corner. Cause, as far as traced: the step
  control at the bench's reltol of 1e-3 where the LO drive is largest (the strongest HBTs with the
  slowest ring), as in "Timestep too small at ff_2v625_m40C" above: with reltol 1e-4 (by hand, not
  committed) the run went through, Vce 1.278 V, Vgs 1.258 V against the 1.3 V row, LO gate
  amplitude 0.478 V, the largest of the record (14:39-14:45 UTC, 382 s). Open: row
  crossing_ssmos_bcshbt_2v625_m40C; the 42 mV of Vgs margin there is for lobuf's retune.
- **The gminfactor change at ss_2v375_m40C.** The one sign-off corner whose operating point moved
  (VG by 18 uV, above): gain 23.1642 dB against 23.16 dB in CI (gain bench, 14:41-14:46 UTC). At tt
  the soa and power benches give the figures of CI: Vce 1.288 V, Vgs 1.035 V, gate amplitude
  0.423 V; 82.89 mW (14:46-14:49 UTC). p1db was not rerun.
- **Time of the record.** `make crossings` with two runs at a time took 35 minutes for 40 runs
  (69 thread-minutes; 2026-12-21 14:00-14:35 UTC); on eight cores an estimated 15 minutes (not
  run here: its three signoff sim calls run one after another, and the gain bench, 3-4.5 minutes a
  run alone, sets each round).
## Coils with skin-effect loss, the damping figure (review W3) and W4-W6
Failures met while giving the coils a loss that grows as sqrt(f) (cells/coil.sp,
doc/coil_ladder.md), turning the stab row into the Q of the least-damped mode (benches/stab.sp,
benches/stab_fit.py) and mending W4-W6. Runs are `signoff sim` runs of 2026-12-21, UTC.
- **The chain's operating point failed with the ladder coil.** Symptom: "Transient op failed,
  timestep too small" at ss_2v375_m40C and ff_2v625_125C in the stab and gain benches (12:45-12:47),
  after "The temperature limiting function received NaN" and singular matrices at the extracted
  ring's internal nodes; the same decks with the fixed-R coil converged, and so did the stab deck
  without KLU. Cause: each section's inductor lay bare across its resistor, which with KLU's
  ordering left the operating point's gmin stepping no way out of the first iterations' NaN
  (the same ladder with the coil's DC resistance raised to the former value failed as well).
  Fix: 1 mohm in series with each section's inductor (no change at 77 GHz: Q 14.9975, L 99.999 pH
  for 100 pH). Gain then 23.17 dB at ss_2v375_m40C and 25.03 dB at ff_2v625_125C (12:50-12:53;
  CI of 09:43: 23.2 and 25.0), and the stab bench ran at every corner.
- **Without neutralisation the LO pair now oscillates at every corner.** Symptom: with the
  sqrt(f) coils and lobuf's neutralisation at kneut = 0.01, the stab bench found a growing mode at
  35 GHz at tt (12:44) and ss_2v375_m40C, and Q 373 at 35 GHz at ss_2v375_125C; with the fixed-R
  coil the decay ratios had been 0.0186, 0.00039 and 3.75e-6 there (review W3). Cause: the
  fixed-R coil had Q 7.8 at 35 GHz where the ladder has Q 10.5; that extra loss damped the LO
  pair's Cbc loop. Fix: none needed in the design (the sign-off neutralises: q_max 10.2-15.3 at
  the five corners, 13:57-13:59); the planted fault neutralisation_dropped shows the row catching
  it (1e6 at four corners, 109 at ss_2v375_125C, 13:59-14:03).
- **The stab deck's reference resonator read Q 11.45 for Q 30.** Cause: its high-pass output
  node R44 was the resonator's own node r44 (ngspice's node names ignore case), so the buffer
  drove the tank. Fix: outputs named HR44, HR77, HR77H; they read 30.09, 30.29 and 302.9 for
  29.99, 29.99 and 300.0 (every run since 12:43).
- **A 250 GHz component at every watched node.** Symptom: at ss_2v375_m40C (fixed-R coil, 12:46)
  the least-damped "mode" was 249.7 GHz with the same decay (27.3 /ns) at all six nodes, Q 28.8.
  Cause: at 0.5 ps the step holds 8 points a period there; the same decay at every node marks the
  integration, not a circuit mode. Fix: the fit looks at 10-200 GHz, the range over which the
  coil model is fitted and the step holds at least 10 points a period.
- **The late window fitted the floor.** Symptom: in the 0.6-1.1 ns window the gates and rfbuf's
  collectors, whose modes decay at 14-28 /ns, gave "modes" near 245 GHz decaying at 210 /ns.
  Cause: a threshold relative to the window's own peak counts the numerical floor once the
  ring-down has died. Fix: a mode counts only if it reaches 1e-4 of the node's peak in the first
  window.
- **The noise bench's ring deck lost its operating point at tt.** Symptom: deck B (the pumped
  ring, KLU) stopped with "Transient op failed" at tt (13:00 and 13:22, the second with gmin
  1e-10); a copy of the deck converged with the fixed-R coil, with the sparse solver, with gmin
  1e-10 before the LOE pull-down, and with a nodeset at ITL. Cause: every operating point of the
  chain starts with a diverging first iteration (ITL at -3e25 V and biasgen's header gates at 4e33
  V: bias lines driven by biasgen while the diodes that take them are off at the all-zero start,
  then "The temperature limiting function received NaN"); whether KLU's gmin stepping recovers
  from there changes with any small change of the netlist. Fix: `.nodeset` hints at ITL (lobuf)
  and ITI (ifamp), gmin 1e-10 in the configurations' [spice] options; noise then ran at all five
  corners (13:27-13:44).
- **The stab deck lost its operating point at ff_2v625_125C** (13:30, with the hints above) while
  the same deck without lobuf's neutralisation converged there. Cause: as above, KLU's recovery
  from the first iteration. Fix: the stab deck uses the sparse solver (a 1.1 ns run: a few
  seconds more), which converged in every case tried.
- **Floating nodes in power-down (review W5).** Symptom: 160 ns after the enable fall the wake
  bench read ifamp's TAIL (EA, EB) at -22 mV, rfbuf's cascode nodes (CE collector, CB emitter) at
  -0.22 V and LOE at -0.23 V, held by charge (tt, 13:01). Cause: nothing but junctions and off
  devices hold them once the rails and bias lines fall to VSS. Fix: 200 kohm rhigh pull-downs at
  TAIL and LOE (about 2 and 7 uA when on); rfbuf's cascode nodes are 77 GHz nodes and are left: at
  -0.11 to -0.26 V over the five corners (13:32-13:36) every junction on them is forward by at most
  0.26 V and none is reverse biased beyond it, so no npn13G2 junction conducts or breaks down.
- **The damping fit stopped on an overflow.** Symptom: "SVD did not converge in Linear Least
  Squares" in stab_fit.py at ss_2v375_m40C with kneut = 1.3 (make stab-neutralisation, 14:24).
  Cause: the pencil returned a pole far outside the unit circle; its powers over a 500-sample
  window overflowed the amplitude fit. Fix: poles beyond 500 /ns of decay or growth are left out
  (nothing the windows can see); the same waveforms then gave 16.2 there.

## Merge of the floor plan, the coil ladder and the crossings (issue 12)
- **An offset sample's operating point failed in the merged design.** Symptom: in the first CI run
  of the merged branches (2026-12-21 15:14 UTC, clean clone), offset sample 8 at tt gave no value
  ("temperature limiting function received NaN", gmin and source stepping failed, then the
  transient operating point), so the if_offset row had 19 samples of 20; every other bench at
  every corner ran. Cause: the operating point's search, as in "Crossings": each branch's runs had
  converged (20 samples with 1 Gohm shunts on the floor plan's branch, 20 with gminfactor 3 on the
  crossings' branch), the merged netlist with both and the stab branch's gmin 1e-10 did not. An
  operating-point deck of that sample converged with any one of: the fixture's 1 Tohm shunts in
  place of the offset bench's 1 Gohm, KLU, or gmin left at 1e-12 (one run each, 15:30–15:38 UTC);
  ngspice's transient operating point (optran with 1 and 10 ps steps) had not finished after six
  minutes and was stopped. Fix: the offset bench takes the fixture's 1 Tohm shunts again, the one
  change that touches no other bench (the 1 Gohm had served the route record at ss_2v375_125C,
  which is not a sign-off corner of this row).
- **The stab bench stopped at its operating point at the crossing ff, 2.375 V, 125 C.** Cause: its
  own .options had no gminfactor (the crossings' fix went into the chain fixture and noise deck B
  on another branch). Fix: gminfactor 3 in benches/stab.sp: q_max 15.6 there (make crossings,
  2026-12-21 16:26-16:40 UTC).
- **Open: a mode near the LO and its second harmonic at cold, fast corners.** Symptom: stab_q 166.9
  at 82 GHz (the LO pair's collector, one window; 33 in the others) at the crossing ff
  transistors, wcs passives, 2.625 V, -40 C (make crossings, 16:26-16:40 UTC), and 225 at
  163.5 GHz (rfbuf's collectors) with the neutralisation at +30 % at ff_2v625_m40C (make
  stab-neutralisation, 16:44-16:46 UTC); at the five sign-off corners with the drawn
  neutralisation q_max is 9.8-12.4. Cause not found in this issue; listed in signoff/pending
  (crossing_ff_2v625_m40C_rcwcs, stab_neutralisation_plus30).

## The measurements' own tests (issue 15, part 2; reviews X2, X3)
Failures met while giving the damping fit, the tone fit, the noise cascade, the model bench's
figures and `make times` tests of known answer (tests/*_test.py, tests/cases/). Runs are
`signoff sim` runs of the stab bench of 2026-12-21, UTC; "synthetic" names a test case.
- **A pole at one node in one window set the damping figure (X2).** Symptom: q_max 166.9 at
  82.0 GHz at the crossing ff MOS, bcs HBT, res and cap wcs, 2.625 V, -40 C, from the LO minus
  collector in W1 alone, while every node and window read the 81.74 GHz mode at Q 33.2-33.4 (make
  crossings, 16:26-16:40; the same with the 1.4 ns deck, 21:45:44-21:46:23). Cause: the pencil
  adds poles beside a strong mode to model what its ring-down does beyond one exponential; this
  one carried 1.2e-4 of the node's peak, over the 1e-4 that made a reading significant, and the
  figure took the largest Q of any reading. A 1.6 ns run of the same deck (21:17), fitted over
  500 samples in W1 in place of 501, gave two such poles at two nodes (Q 116.8 and 182,
  81.8-82.0 GHz): two nodes alone do not tell them apart. Fix: a reading counts where two nodes or two windows show its frequency
  (2 %), and a Q over the limit only once a later window reads it over the limit too; the deck
  runs to 1.4 ns for a third window. The crossing then reads 33.4 (163.46 GHz, the 81.74 GHz
  mode's product, of the same Q); the five corners 9.82-12.41 as before, but ff_2v625_125C 11.83
  in place of 11.95 (a lone reading at gate B, 78.06 GHz, W1, left out) (21:44:04-21:45:42). The
  Q of 33 at that crossing is the circuit's (part 4 of the issue).
- **The later window fitted the simulation's floor.** Symptom: at tt W2 of rfbuf's collectors was
  fitted at full order (167 singular values of 167), poles of amplitudes 1e7 times the node's
  peak cancelling one another; in a synthetic case the old fit lost a real mode of Q 60 that
  starts at 0.6 ns (it read 9). Cause: the singular values were kept down to 1e-6 of the
  window's own largest, so once the ring-down had decayed the floor lay above the threshold.
  Fix: the threshold is 1e-6 of the node's largest in W1 for every window.
- **An oscillator in its limit cycle gave no reading in the later windows.** Symptom: under the
  planted fault neutralisation_dropped at ff_2v625_m40C the first version of the new fit read
  q_max 20.63 (21:28:48-21:29:32): W1's growing readings (36.8 GHz) found no confirmation, as W2
  and W3 gave none. Cause: a clipped, settling oscillation is no sum of a few exponentials to
  1e-6, so every singular value stayed and the fit's poles cancelled one another (1e11 times the
  peak); a guard that dropped full-order fits as noise left nothing. Fix: a fit in which a pole's
  contribution exceeds 10 times the window's peak is made again with the order cut by a quarter
  until none does; W2 and W3 then read the limit cycle at 38.24 GHz (3.9 % above the growing
  36.8 GHz) and its products, and q_max is 1e6 there again (21:46:59-21:47:36).
- **A ring-down of noise alone gave a figure.** Symptom: on a synthetic wave of 1 nV of noise and
  no mode the old fit read q_max 3.04, the refitting one 1e6. Cause: poles fitted to noise pass a
  threshold relative to the noise's own peak. Fix: a node whose W1 peak is under 1 uV (the kicks
  give 3-60 mV) is not fitted, and no counted reading gives no figure.
- **Garbled wave files gave a figure or a traceback.** Symptom (synthetic): the old fit read
  q_max 9 from a file whose time stepped back, and stopped with a traceback on a garbled value, a
  short row, a header alone and a NaN ("SVD did not converge"). Fix: the reader checks every row's
  count and value, finite values, increasing time and the span, and stops with a message.
- **The damping fit ran on every core.** Symptom: 34.7 s of wall time and 136 s of CPU for the
  crossing's wave at a load of 12 (21:25), against 0.8 s on one thread. Cause: numpy's OpenBLAS
  starts a thread a core and spins them on small SVDs; in CI that slowed the fit and every run
  beside it. Fix: one BLAS thread, set before numpy is imported.
- **The tone fit cut a window short without a word.** Symptom (read while writing its tests):
  fit() paired times and values with zip, so a shorter list of times cut the window; the
  wrdata reader skipped a line that had lost a value; a value like 1.2.3 ended the bench with a
  traceback, and a zero IF amplitude with "math domain error" in the model bench. Fix: fit()
  and read_window() in benches/blocks.py refuse lengths that differ, a garbled or non-finite
  value, tones named twice or not independent; the cascade's and the model figures' functions
  refuse non-positive gains, resistances and amplitudes; the benches stop with the message.
- **make times skipped a run with no log.** Symptom (read while writing its tests): a command
  file without its log was passed over (`[ -f "$log" ] || continue`), so a run that never wrote
  its log counted as no run. Fix: benches/times.py fails on a missing or unreadable log, and on a
  log older than its command file.
## Off without the logic supply (issue 15, part 3; reviews X4, Y1)
- **The macro came up on without VDDD, and stayed on when VDDD went away.** Symptom: the
  pd_nologic bench on the state before this fix (three copies of the macro from every node at
  0 V): with VDD up and VDDD at 0 V, BIASENH and CLAMPH at VDD and the macro drawing 29.9 mA
  (ss_2v375_m40C) and 35.9 mA (ff_2v625_125C) with the IF clamp on; with the macro awake and
  VDDD then removed, BIASENH stayed at VDD and the macro kept drawing 35.9 mA (ff_2v625_125C);
  at ss_2v375_m40C the transient stopped when VDDD came up under EN low ("timestep too small"
  at an IF-pair npn13G2); with VDDD up first and EN high, READY at VDDD (1.08 V, 1.32 V) while
  VDD was at 0 V (runs of 2026-12-21 21:20-21:23 UTC). Cause: with VDDD at 0 V both inputs of
  each level shifter are low, both pull-downs are off, and the cross-coupled latch keeps any
  state, a metastable one included (with no mismatch a lone shifter's latch sat half way and
  its buffers drew 18-34 uA: scratch runs of the shifter, 21:21 UTC); no bias inside the latch
  can tell "VDDD absent" from "hold". And the sequencer runs on VDDD alone. Fix: a VDDD-present
  detector in each level shifter, in the VDD domain, that pulls the latch's output node low
  while VDDD is below its threshold (cells/lvlshift.sp), and a VDD-present cell on VDDD
  (cells/vddok.sp) whose output VDD_OK holds the sequencer in reset while VDD is absent. With
  them (pd_nologic, two mismatch samples a corner, 22:25-22:32 UTC): at most 1.02 uA and 0.67 uV
  at ff_2v625_125C, 6.3 nA and 1.6 nV at ss_2v375_m40C, READY 0 V before VDD.
- **A detector with no current once VDDD is up cannot be wholly static.** With VDDD up and no
  current, every node sits at VSS, VDDD or VDD, and removing VDDD only turns devices off (the
  nMOS gated by VDDD) or further on (PMOS gated by VDDD, already on with no drop): nothing
  drives the detector's node. A node between the rails is needed: the diode XPD1 puts XPD2's
  source about one threshold under VDD, so with VDDD up the pair shares only VDD - VDDD
  (1.3 V) and passes a few nA (the shifter draws 6.4 nA from VDD with VDDD up against 2.0 nA
  with VDDD at 0 V at ff_2v625_125C, 0.13 nA either way at ss_2v375_m40C: scratch run of the
  shifter alone, slow VDDD ramps, 21:45 UTC), and with VDDD at 0 V it pulls DET up in 150-300
  ns. Two diodes cut that to about 1 nA but left DET at 0.3 V after 2 us at ss_2v375_m40C; a
  PMOS stack cannot serve both the fast hot corner with VDDD up and the slow cold one without
  it (the hv PMOS passes 1 uA at 0.72 V at ff_2v625_125C, at 0.98 V at ss_2v375_m40C).
- **The bench stopped at the detector's snap.** Symptom: pd_nologic with a 10 ns or 2 ns step
  limit stopped with "timestep too small" at an npn13G2 of ifamp's IF pair at ss_2v375_m40C, at
  the instant the detector snapped after VDDD was removed (and, before that, at a step inside a
  B source's expression, which gives the solver no breakpoint); with 1 ns both mismatch samples
  there stopped the same way at rfbuf's CE transistor (runs of 2026-12-21 21:40-22:25 UTC).
  Cause: a fast edge inside the circuit met from a long step makes the step collapse, and the
  cold npn13G2s, their current falling to zero, do not recover at those steps (the trap the
  wake bench's 0.5 ns limit already avoids). Fix: the bench's steps in PWL sources, and the
  wake bench's 0.5 ns step limit.
- **pd_nologic's run time.** Three copies of the macro with the sequencer in d_cosim: ngspice
  cuts the truncation-error tolerance to 1 once XSPICE devices are in a deck, and with it a
  0.5 ns run had not ended after 7 minutes; xtrtol = 7 keeps the usual tolerance (every figure
  is a level read 400 ns after its ramp; READY's time is information). The phases are 500 ns,
  400 ns of them settling: the detector takes 150-300 ns from the start of VDDD's fall.
- **The planted fault enable_phase stopped the pd bench at its operating point.** Symptom:
  with the fault (the output buffer fed from LATQB) the pd bench at ff_2v625_125C gave no value
  ("Transient op failed, timestep too small"), where the state before this issue read 35.8 mA
  (runs of 2026-12-21 22:41-22:44 UTC); the row then failed as not measured, so the fault was
  caught by the solver, not by its figure. Cause: with the fault the macro is on in the pd bench,
  and its operating point meets the npn13G2's self-heating NaN at ngspice's first junction guess
  (section "Crossings"); the pd bench kept gmin steps of 10. Fix: gminfactor 3 in the pd bench, as
  in the chain's fixture: the fault reads 35.8 mA again (22:47 UTC; 34.2 mA with the final
  detector below, 23:31-23:32 UTC), the clean bench 1.81 uA.
- **The detector made the chain's operating point fail.** Symptom: the first CI runs of the merged
  design (2026-12-21 22:49-23:06 UTC, stopped) gave no gain at tt, ss_2v375_125C and
  ff_2v625_125C: dynamic and true gmin stepping, source stepping and the transient operating point
  all failed, every node NaN; an op-only copy of the chain's fixture failed at the same three
  corners (23:10 UTC) and converged with the detector's hold XNR removed, or with XNR's gate on
  VSS. Cause: the detector's first cut drove XNR from DETS, two inverters and a feedback latch
  after DET. In ngspice's gmin stepping the nodes start near 0 V, so DETB sat low, DETS high and
  the hold on: the chain was off half way through the search, and the search did not find its
  way back. Gated by DET itself, which the VDDD-gated XNDT holds low from the start, the hold stays
  off. Tried and not taken (op-only decks at the five corners, 23:15-23:30 UTC): nodesets on DET,
  DETS, DETB and DR; gminfactor 2 and 5; noopiter; an output NOR gated by DETS in place of XNR (3
  of 5 failed); XNR in series with an nMOS on DET (1 of 5 failed). Fix: XNR's gate on DET, and the
  inverters and the feedback PMOS left out; DET then settles about a threshold under VDD with
  VDDD absent, where it drives only XNR's gate, and the latch regenerates once XNR passes XPL2.
  The operating point converges at the five corners and six crossings (op-only decks, 23:30 UTC);
  pd_nologic meets every row with two samples a corner: at most 1.03 uA (ff_2v625_125C) and 16 nA
  (ss_2v375_m40C), BIASENH and CLAMPH under 1 uV, READY 0 V before VDD (23:30-23:33 UTC).
## CI at half its cost (issue 15, part 1; review X5, Y3)
Runs of 2026-12-21 (UTC) on the branch's starting point (commit "README and pending: the CI run of
16:47-17:15 UTC ...") unless named; hand runs are copies of the decks that `signoff sim` wrote,
run in their folders. Up to four of these runs at once, beside other sessions' simulations (load
average 1-15 on the eight cores).
- **KLU's operating point failed at ss_2v375_125C.** Symptom: an operating-point copy of the chain
  fixture (RF terminated, `.options klu`, gminfactor 3, gmin 1e-10) at the five corners and the
  eight crossings of signoff/records/crossings.toml (scratch configuration, 21:25-21:27): twelve
  converged after the first iteration's NaN and dynamic gmin stepping; at ss_2v375_125C dynamic
  and true gmin stepping and source stepping failed, then the transient operating point. With
  a `.nodeset` of 0 at each of the 71 npn13G2 thermal nodes it failed the same way (hand run,
  21:28). The power bench, which takes KLU (tt alone in the sign-off), failed its operating
  point at ss_2v375_125C too (reference run, 21:24-21:25). Cause: the operating point's search, as in
  "Crossings". A deck cannot fall back to the sparse solver inside one run, since signoff voids
  a run that printed an error. Fix: none; gain, soa and offset stay on the sparse solver, which
  converged at every corner and sample.
- **The gain figure moves with the time step (not changed then; mended in issue 22, section "The
  77 GHz transients had not converged in the time step" below).** The gain bench at tt, 7 ns,
  KLU (hand runs, 21:22-21:30): gear at 0.75 ps 22.18 dB (4.3 iterations a step), 0.5 ps
  24.13 dB (the bench's step), 0.4 ps 24.57 dB; trapezoidal at 0.5 ps 25.00 dB; trapezoidal at
  0.75 ps stopped at 53 ps ("timestep too small" at xdut.rfa); gear with maxord 3 at 0.75 ps as
  gear 2 (22.18 dB). Cause: gear's numerical damping and frequency warp at 77 GHz: at 0.5 ps (26
  points an LO period) a lossless 77 GHz resonance integrates as one of Q 162 at 75.6 GHz (the
  second-order gear root; Q 56 at 74.1 GHz at 0.75 ps, Q 302 at 76.1 GHz at 0.4 ps), which adds
  loss to the tanks (Q about 15) and detunes them. Extrapolated in h^3 the gain at tt is about
  25 dB, near what trapezoidal at 0.5 ps reads: the benches read about 0.9 dB low. A larger step or
  another method moves the gain by more than the 0.1 dB that this issue allows against today's
  bench, so neither is taken; the step and method of the 77 GHz benches are left for a decision
  that reruns every figure.
- **The soa bench's earlier window read Vgs 5.5 mV higher (not taken).** Symptom: with 1.5 ns of
  settling (window 1.5-3.5 ns, 3.5 ns in all, against 2-4 ns) the soa bench at tt read Vgs
  1.0714 V against 1.0659 V and Vce 1.2447 V against 1.2440 V (22:03-22:06 against the reference
  run of 21:20-21:22). Cause: the peaks fall as the chain settles (doc/records.md, "Settling of
  the chain benches"); the earlier window is on the safe side of the row but 0.5 mV past the
  5 mV that this issue allows against today's bench. Fix: the soa bench keeps its 2 ns settle.
- **The model bench's ring deck ran twice at tt.** Symptom: deck B (rfbuf and the pumped ring, KLU)
  failed its operating point at tt and ran again on the sparse solver: 6 s lost, then 119 s
  (reference run, 21:44-21:48); at the other four corners it converged on KLU. Cause: as above; the
  deck had no gminfactor, the chain fixture and noise deck B have 3. Fix: gminfactor 3 in deck B:
  KLU converged at tt (hand run, 21:56-21:59: 101 s of CPU against 130 s for the sparse copy, the
  same 40,905 iterations and the same lobuf current), and the model bench at tt gave every figure as
  before (gain_error_db 0.09, model_gain_db 24.157, oip3_dbm 8.98; 22:03-22:07).
## The crossings' margins (issue 15, part 4; review X2)
Runs of `signoff sim` (the stab bench, the soa bench, and copies of the soa deck that stop at
0.8 ns and save every node), 2026-12-21, UTC; ff_2v625_m40C unless named.
- **The collector-gate mode near the LO had a Q set by the neutralisation's overshoot.**
  Symptom: the stab bench's mode at 81.7-82.0 GHz read Q 33.2-33.4 at every watched node at the
  crossing ff MOS, bcs HBT, res and cap wcs, 2.625 V, -40 C, and Q 214-221 with lobuf's
  neutralisation capacitors at 1.3x (21:15). Cause: the cross-coupled Cn (20 fF) exceeds the LO
  pair's Cbc, and the excess makes the biased pair a negative resistance across its collector and
  gate network; MIM at +10 % or Cn at 1.3x adds to it, and the cold fast HBTs have the most gm.
  Fix: 100 ohm (rsil 0.5 x 6.1 um) in series with each Cn, at the base end, so that the cross path
  turns lossy above about 80 GHz and an overshoot damps instead of feeds; 44 GHz, where Cn cancels
  the Cbc loop, is left as it was. Tried on the way (ideal resistors, then rsil; 21:16-21:59):
  30 ohm gave Q 27.3 with Cn at 1.3x; 60-61 ohm gave 15.9-19.4, but with the tail at 6.8 mA the
  crossing with Cn at 1.3x read 47; 100 ohm gave 12.4-21.1 at every case tried. `make
  stab-neutralisation` on the final design (22:05-22:11): q_max 9.8-14.8 at kneut 0.7, 1 and 1.3
  at the five corners and 13.3-21.1 at the crossing, against the margin of 25
  (doc/stab_neutralisation.md). The series resistor raised the LO gate amplitude by about 5 %
  (0.452 to 0.472 V at tt with 61 ohm, soa bench 21:21-21:23).
- **The soa bench stopped under RF overdrive at cold corners: the simulator, not the circuit.**
  Symptom: "Timestep too small ... trouble with" an npn13G2 within the first nanosecond: the IF
  pair's xqa0 at 0.773 ns at ff_2v625_m40C once the neutralisation had its resistors (21:23-21:25;
  the locked corner itself), the same at the crossing ss MOS, bcs HBT, 2.625 V, -40 C, and before
  this issue the LO pair's Q1 or rfbuf's reference HBT (doc/crossings.md, doc/route_spread.md).
  Cause: the named HBT is only the device whose convergence test failed last. A copy of the deck
  that saves every node to the stop shows the extracted ring's finger X12 (RFA, GB, IFB) with its
  RF card's non-quasi-static collocation nodes running away within one step (INT3 0.23 to 8.07,
  implicit_equation_2 2.26 to 80.7), while X11, on the same nets at the same size, stayed put, and
  every circuit node moved smoothly (the steepest, the gates, at 0.37 V/ps against a 77 GHz swing
  of about 0.45 V). At 0.25 ps the same deck runs on; so does reltol 1e-4, at 2.2 times the time;
  itl4 = 40, trapezoidal integration and every npn13G2's self-heating off (selft = 0) stopped at
  the same point (21:26-21:31). At that moment the IF pair's side A is in quasi-saturation (Vbc
  +0.47 V, Vce 0.41 V), the compression that -15 dBm of RF should give; no junction is near a limit.
  Fix: the soa bench steps at 0.25 ps (the other chain benches keep theirs).
- **At 0.5 ps the soa bench read the ring's Vgs peak about 50 mV low.** Symptom: at
  ff_2v625_m40C, on the design before this issue, Vgs 1.13 V in CI (0.5 ps) against 1.186 V at
  0.25 ps (21:39-21:42); on the final design 1.132 V at 0.25 ps and 1.138 V at 0.125 ps
  (21:56-22:01 and 22:02-22:09), so 0.25 ps is within 6 mV of a step twice as fine; Vce moved by
  under 1 mV. Cause: gear at 26 points an LO period smooths the peaks of the gate's harmonics.
  With 0.25 ps the design before this issue read Vgs 1.305 V at the crossing ss MOS, bcs HBT,
  2.625 V, -40 C, over the 1.3 V row (21:39-21:42; it had read 1.258 V with reltol 1e-4 at 0.5 ps),
  and 1.303 V with the damped neutralisation at 6.8 mA. Fix: lobuf's tail from 7.6 to 6.0 mA
  (ratio 300/5): Vgs 1.256 V at that crossing, 1.132 V at ff_2v625_m40C, and the lowest gate
  amplitude (ss_2v375_m40C) 0.385 V, what the 7.6 mA tail gave in the last CI (21:56-22:01); gain
  24.35 dB at tt and 17.50 dB at ss_2v375_125C (gain bench, 22:02-22:07; CI before: 24.1, 17.4).
## The CI records of issue 15
- **Two layouts started together broke the kit's PCell library.** Symptom: `.ci/run` on two clean
  clones started in the same second (one on cores 0-1, one on cores 2-7; 2026-12-21 22:49 UTC) stopped
  in one of them at `make layout`: "the npn13G2 PCell failed: FileNotFoundError ...
  sg13g2_pycell_lib/ihp/ptap1_code.py". Cause: the kit's PCell library preprocesses each of its
  modules into a file beside it in the kit's folder and deletes it after loading, so two loads at
  once delete each other's files. Within one CI run the core is drawn once at the start and again
  only by the layout fault's build, never two at a time. Fix: none in the project; the 2-core run
  was started again at 22:56 UTC, once the other run had drawn its core (a new clone of the same
  commit).

## The 77 GHz transients had not converged in the time step (issue 22)
Runs of `signoff sim` on copies of the benches that differ only in the named setting, 2026-12-22,
UTC, one ngspice thread a run, up to eight at once on the eight cores (doc/records.md, "The 77 GHz
step").
- **The chain's gain read about 1 dB low, and the model's check could not show it.** Symptom: the
  gain bench (gear, reltol 1e-3, trtol 50, step held at 0.5 ps) read 24.312 dB at tt_2v5_27C and
  17.462 dB at ss_2v375_125C; the same deck at 0.25 ps read 25.123 and 18.589 dB (bench
  gain_halfstep, 16:03-16:07): 0.81 and 1.13 dB against the 0.1 dB of the new row
  gain_step_error. Cause: gear's second-order damping at 26 points an LO period adds loss to the
  77 GHz tanks (Q about 15) and detunes them (section "CI at half its cost" above). The model
  was fitted from block transients at the same setting (decks B, A2, E) and compared with a chain
  transient at that setting, so model_gain_error compared two figures that carried the same error
  and read 0.08-0.42 dB; no bench had been run at half its step. Fix: every 77 GHz transient (the
  chain fixture's benches gain, soa, offset, power and p1db; the model bench's decks B, A2 and E;
  the noise bench's deck B) integrates by the trapezoidal rule at a step held at 0.25 ps.
- **The trapezoidal rule at 0.5 ps was not enough.** Symptom: the gain bench by the trapezoidal
  rule read 25.187 / 18.652 dB (tt / ss_2v375_125C) at 0.5 ps, 25.222 / 18.765 at 0.333 ps,
  25.234 / 18.801 at 0.25 ps, 25.236 / 18.828 at 0.167 ps and 25.237 / 18.836 at 0.125 ps
  (15:41-16:02): against half its step, 0.047 / 0.149 dB at 0.5 ps, 0.014 / 0.063 dB at 0.333 ps
  and 0.003 / 0.035 dB at 0.25 ps. Cause: the trapezoidal rule does not damp a resonance, but it
  warps its frequency by about (wh)^2/12 (0.5 % at 77 GHz and 0.5 ps), which moves the tanks most
  where rfbuf's tank sits farthest from the RF (ss_2v375_125C); the error falls as the step
  squared. Fix: 0.25 ps, a third of the row's 0.1 dB at ss_2v375_125C, the step that the soa bench
  already took for its ring's non-quasi-static nodes. 0.333 ps cost 114-117 s a gain run against
  140-147 s, but left 0.063 dB.
- **The offset moved with the step too.** Symptom: three mismatch samples of the offset bench at
  tt read 0.326, 6.107, 6.086 mV with gear at 0.5 ps; 0.030, 5.237, 5.173 mV by the trapezoidal
  rule at 0.5 ps; -0.187, 4.892, 4.782 mV at 0.25 ps; -0.239, 4.808, 4.690 mV at 0.125 ps
  (16:03-16:08). Cause: the same integration error of the 77 GHz transient (not traced to a
  node). Fix: the offset bench at 0.25 ps with the others (within 0.09 mV of half its step in
  those samples).
