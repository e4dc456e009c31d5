vicringmix — second review of the plan
======================================

Cases found by reading the plan and the specification, without simulation. Each was checked
with the shortest simulation that could show it; the outcome and the project's row that keeps
it are given below. Figures name the bench and corner that made them.

Case 1 — power-down and wake edges were never simulated
-------------------------------------------------------

Held for the plan. The plan's wake bench started in power-down and only raised EN, the soa
bench is a steady state, and no bench printed the ring's Vgs through an edge. An HBT whose tail
stops before its local rail falls, or a ring whose VCM falls before VG, can exceed the 1.5 V
Vce or 1.3 V Vgs limits for a few nanoseconds while every row passes.

What was done:

- The wake bench now runs from power-down, raises EN at 100 ns, and drops it again at
  1100 ns from the settled active state; it ends at 1500 ns. Every npn13G2's Vce and the
  ring's Vgs and Vgd (gate against each source and drain, absolute) are watched over the whole
  run: ``wake.vce_max_v`` (locked row ``vce_max_wake``) and ``wake.vgs_max_v`` (the project's own
  row ``vgs_peak_wake``, at most 1.3 V).
- biasgen orders its edges: at EN fall the rails collapse first (headers off, pull-downs on)
  and the tails stop about 8 ns later; VG falls with the rails, before VCM, and a clamp keeps
  VG no lower than about 0.9 V under VCM.
- The extended bench found a failure at the other edge, the rising one: the header soft start
  raised RAIL_LO by 1.75 V in 5 ns, faster than the LO pair's base bias could follow, and the
  LO pair saw Vce = 1.72 V (wake bench, tt_2v5_27C). The header gate's pull-down was made
  slower (L from 1 um to 5 um); the same bench then gave 1.32 V at tt_2v5_27C. The other
  corners are in the sign-off run that the README names.

Case 2 — the model's block benches cannot give RF-buffer compression or per-corner offset
----------------------------------------------------------------------------------------

Held for the plan. The model bench (``benches/model.py``, command bench ``model`` of
``signoff/vicringmix.toml``) does both, at each of the five corners, from the netlists of that
corner's run:

- rfbuf's compression comes from a 77.1 GHz transient of rfbuf and biasgen into the ring's
  input, taken as the R ∥ C that the pumped ring shows in the same run (its deck A2: three
  levels, −40, −20 and −14 dBm available, each read over its last 0.4 ns); the ring's own
  compression from the pumped ring at −20 dBm (deck B), and ifamp's from a 200 MHz transient at
  six levels (deck C2). ``.ac`` and DC give only the small-signal terms.
- the offset's spread comes from 20 copies of ifamp in one operating point on the mismatch
  sections of that corner's models (deck D), each its own draw with the header's fixed seed;
  the mean is the nominal ifamp plus the ring's DC at the IF port from the pumped ring. Not
  included: the mismatch of the ring, lobuf and rfbuf, which would need an LO transient a
  sample; the model's offset sigma (2.1–2.9 mV over the five corners in the CI run of
  2026-12-21 09:43–10:09 UTC) is therefore under the offset bench's 3.6 mV of the whole chain
  at tt.

The rows that keep it: ``model_gain_error`` (locked, the model against one chain transient at
the same corner), the project's ``model_conv_gain``, the stretch row ``oip3``, and the planted
fault ``replica_source``, which moves a figure of the model through the refit.

Case 3 — the plan's floor plan did not fit the drawn core
---------------------------------------------------------

Held for the plan after the core was drawn (review of the signed-off macro, W1 and W2). The
plan's floor plan gave the core a 60 × 60 um outline with every LO port on its south edge and
both RF ports on its west edge, and the analog top kept that plan's route lengths; the drawn
core is 21.4 × 63.5 um with the RF ports on opposite edges and the LO ports at its north end.
A route estimate that no drawing can have is not an estimate of the macro. And the extracted
ring lost a third of the drawn instances' gate resistance to the finger-by-finger extraction.

What was done:

- The floor plan is drawn (``layout/macro.tcl``, ``make floorplan``): the drawn core placed as a
  cell, the other blocks as outlines around the ports the core has (lobuf north with an arm each
  side, rfbuf's halves west and east, ifamp south, biasgen along the south edge), every route
  between blocks on its metal at its width, and the macro's pins. The analog top takes every
  route from it, and a check in ``make test`` fails when a route's length differs by more than
  2 %, its width or layer differs, or a port lies on another edge.
- The LO routes became 5 um each, and Lg went from 62 to 74 pH, the top of the gate resonance
  with them. ``make route-spread`` records the rows with every route's inductance at 0.7× and
  1.3× (``doc/route_spread.md``).
- The gate resistance that the extraction drops is carried at the core's gate ports as 0.73 ohm
  each, the 20 ohm an instance over 8 instances seen through the gate wiring's capacitance; a
  .ac at 77 GHz holds it within 2 % of the drawn instances (``doc/gate_z.md``).
- Left open and listed: RFP and RFN now sit on opposite edges of the macro (each feeds its own
  half of rfbuf), which a single differential feed and a second receive channel beside this one
  do not want (``signoff/pending``, rf_pins_one_edge).

The rows that keep it: every locked row at every corner, simulated with the drawn routes, and
the floor plan's check in ``make test``.

Case 4 — the specification's crossings had never run
----------------------------------------------------

Held for the plan (the specification: each block's shortest bench at the crossings its ranges
allow). ``make crossings`` runs them as a record from ``signoff/records/crossings.toml``, which
adds eight corners to the sign-off configuration and leaves the locked file as it is. At ff,
2.375 V, 125 C the chain's operating point failed on both solvers: ngspice's first Newton
iteration meets a NaN from the npn13G2's self-heating at every corner, and there the gmin
stepping that follows did not recover. gminfactor 3 in the chain's fixture, noise deck B and the
stab bench mends it; the circuit has its operating point there (the wake bench powers the same
netlist up by a transient). What still fails at a crossing stands in ``signoff/pending`` under
a ``crossing_`` key with its corner and figures until the locked limits gain that corner.

Case 5 — off without the logic supply
-------------------------------------

Held for issue 15, part 3 (reviews X4 and Y1). With VDD up and VDDD absent both inputs of each
level shifter are low, so both pull-downs are off and the cross-coupled latch keeps whatever it
holds, a half-way state included; the sequencer, on VDDD alone, would run and raise READY with
VDD absent. Supplies may come up and go down in either order. The bench ``pd_nologic`` runs three
copies of the macro from every node at 0 V (``uic``) in one transient: A, VDD first with VDDD
at 0 V, then VDDD with EN low; B, VDDD first with EN high, then VDD, the sequencer in d_cosim;
C, the macro woken with its clamp held (both latches on), then VDDD removed. On the state before
this issue A drew 29.9 mA (ss_2v375_m40C) and 35.9 mA (ff_2v625_125C) with BIASENH and CLAMPH
at VDD, C kept 35.9 mA after VDDD had gone (ff_2v625_125C), and B raised READY to VDDD with VDD
at 0 V (runs of 2026-12-21 21:20-21:23 UTC, bench as it then stood: longer phases, C with the
clamp released).

What was done:

- A VDDD-present detector in each level shifter (``cells/lvlshift.sp``), in the VDD domain: a
  node DET pulled up from VDD through a diode-connected PMOS and a PMOS whose gate is VDDD, and
  held low by an nMOS whose gate is VDDD; an nMOS whose gate is DET pulls the latch's output
  node low, and the latch regenerates once it wins. (A first cut sharpened DET through two
  inverters and a feedback PMOS: it made the chain's operating point fail at three corners, since
  ngspice's search started it with the hold on; design failures, "Off without the logic
  supply".) The first cut let go at VDDD = 0.64-0.83 V and held again under 0.34-0.35 V
  (ff_2v625_125C, ss_2v375_m40C; scratch runs of the shifter alone, 21:45 UTC); the final one is
  judged by pd_nologic. With VDDD up the pull-up pair
  shares only VDD - VDDD and passes a few nA: one shifter draws 6.4 nA from VDD at DC against
  1.7 nA before (ff_2v625_125C, 1 Tohm shunts, 22:08 UTC). It cannot be zero: with VDDD up and
  no current every node sits at a rail, and removing VDDD then only turns devices off or
  further on, so a detector needs one node between the rails (design failures, "Off without the
  logic supply").
- A VDD-present cell on VDDD (``cells/vddok.sp``: an sg13_hv inverter whose input is VDD, then
  an sg13_lv inverter) gives the sequencer a new input VDD_OK, ANDed into its asynchronous reset
  (``rtl/seq.sv``), so READY stays low while VDD is absent and a whole wake-up runs from VDD's
  arrival. Neither state draws current. It sees VDD at about one sg13_hv threshold (VDD_OK
  rises at VDD = 0.63-0.67 V; scratch run, 22:48 UTC), not at its range, so the datasheet asks
  for EN or RST_N low until VDD is in range where VDD ramps slowly.
- seq_tb gained three tests (VDD_OK low before EN rises, in the clamp, with READY; released with
  EN high) and the stock flow still routes clean (seq_flow, 22:02-22:05 UTC: setup slack
  14.989 ns, hold slack 0.256 ns, no violation).

Outcome (pd_nologic, two mismatch samples a corner, three copies a run, 2026-12-21 22:25-22:32 UTC):
at ff_2v625_125C the VDD current in the phases with VDDD absent or EN low was 0.98-1.02 uA and
BIASENH and CLAMPH at most 0.67 uV; at ss_2v375_m40C 3.2-6.3 nA and at most 1.6 nV; READY 0 V
before VDD at both, then high 371 ns after VDD's 90 % point, the whole wake-up from VDD_OK's
release. The wake-up is unchanged: 431.25 ns against 431.16 ns at tt_2v5_27C and 431.41 ns
against 431.17 ns at ss_2v375_m40C (wake bench, 21:57-22:06 UTC, against the same bench on the
state before); power-down current 1.81 uA against 1.66 uA at ff_2v625_125C (pd bench, 22:07
UTC), most of the difference the pd bench's 1 Gohm shunts on the detectors' nodes at VDD (one
shifter alone: 145 nA against 75 nA with them, 6.4 nA against 1.7 nA with 1 Tohm).

The rows that keep it: the project's ``pd_nologic_current`` (at most 50 uA), ``pd_nologic_biasenh``
and ``pd_nologic_clamph`` (under 0.2 V) over the phases where VDDD is absent or EN low, and
``pd_nologic_ready`` (READY under 0.2 V before VDD), at ff_2v625_125C and ss_2v375_m40C with
mismatch samples; the planted fault ``vddd_detect_dropped`` removes the detector's hold on the
latch and fails ``pd_nologic_current``.

Case 6 — the crossings' margins: a mode near the LO and a step too coarse for the ring
--------------------------------------------------------------------------------------

Held for the layout-true macro (review X2, X6). At the crossing of fast HBTs with MIM at +10 %
(ff MOS, bcs HBT, res and cap wcs, 2.625 V, −40 C) the stab bench's collector-gate mode near
82 GHz decayed as Q 33, and with lobuf's neutralisation capacitors at 1.3× it read Q 221 at
ff_2v625_m40C: the neutralisation capacitors' overshoot of the LO pair's Cbc made the biased pair
a negative resistance across the collector and gate network. Half the loss of a passive loop was
cancelled, so a process or MIM shift could take it to an oscillator. And the soa bench stopped
under −15 dBm of RF at the cold fast-HBT corners, where no one could say whether the circuit or
the simulator did it.

What was done:

- Each neutralisation capacitor has 100 ohm (rsil) in series at its base end: the cross path
  turns lossy above about 80 GHz, so an overshoot damps the mode instead of feeding it, while at
  44 GHz (the Cbc loop that the capacitors are there for) it still cancels. ``make
  stab-neutralisation`` now runs at the five corners and that crossing with the capacitors at
  0.7×, 1× and 1.3×, and marks the margin of 25 asked of the collector network.
- The soa bench's stop was traced to the simulator: a copy of the deck that saved every node to
  the stop showed one extracted ring finger's non-quasi-static collocation nodes running away
  within one 0.5 ps step while its twin on the same nets stayed put and every circuit node moved
  smoothly; at 0.25 ps the run goes on. The same step had read the ring's Vgs peak about 50 mV
  low at the cold fast corner, so the soa bench now steps at 0.25 ps (within 6 mV of 0.125 ps).
- At 0.25 ps the design before this issue read Vgs 1.305 V at ss MOS, bcs HBT, 2.625 V, −40 C,
  over the 1.3 V row: lobuf's tail went from 7.6 to 6.0 mA, which the series resistors' 5 % more
  gate amplitude allowed without losing the lowest corner's amplitude.
- Mended crossings left ``signoff/pending`` and stay in the record ``doc/crossings.md``, which
  ``make crossings`` writes again after each change of the chain; only cases that still break
  the design stay listed.

The rows that keep it: stab_q and vgs_peak at every corner in CI, the record of ``make
stab-neutralisation`` and ``make crossings`` on each change of the chain.
