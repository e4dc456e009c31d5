## core layout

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
