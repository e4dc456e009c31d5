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
