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

Held for the plan, and not built yet: the model and its bench come with a later issue. The
rule is in the pending list (``model_gain_error`` and ``oip3`` rows, the ``vicringmix_model``
entry): the model bench must take rfbuf's compression from a short large-signal 77 GHz
transient of rfbuf into the ring's input impedance (``.ac`` and DC cannot show it: at DC the
coils are shorts and the pair expands before it limits), and offset from block mismatch
simulations at the same corner as the fit, not from the typical-only offset bench.
