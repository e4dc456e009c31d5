# vicringmix — floor plan and wire loads

The macro's floor plan, drawn: `layout/macro.tcl` (`make floorplan`) places the drawn core
(`build/layout/core.gds`) as a cell, draws every other block as an outline of its planned size with
its ports on their edges, every route between blocks on its metal at its width, and the macro's
pins, and writes `build/layout/macro.gds` (not committed); `doc/floorplan.png` is its plot (`make
floorplan-png`). The analog top (`cells/vicringmix.sp`) takes every route between blocks (its
`XW_*`, cell `wire`: a pi section, half the capacitance at each end, series inductance and
resistance between) from that drawing, and names for each the two ports it joins and their edges
("`* XW_GA: XLO.GA east, XCORE.GA west`"). `layout/floorplan_check.py`, run by `make floorplan`
and so by `make test`, reads the drawing and the top and fails when a route's length differs by
more than 2 %, its width or layer differs, a port it names is not drawn, lies on another edge or
is not at the route's end, or its nets do not reach the ports it names; its own tests are
`tests/floorplan_check_test.py` (cases in `tests/cases/floorplan/`). rfbuf and lobuf carry their
inner routes the same way, in their own netlists. Every value in the tables is the cell's own at
the nominal parasitic corner; at the slow and fast corners the capacitance follows the kit's
factor (below). The core is drawn and extracted (capacitance only): the top keeps only its own
routes' series inductance, from their drawn lengths (section "The core's own routes").

## Macro and blocks (as drawn)

Coordinates in um with the drawn core's origin (its quad's centre) at 0, 0; x east, y north
(`make floorplan` prints them). The macro is 431.42 × 594.48 um (256,471 um², from −215.71,
−409.87 to 215.71, 184.61). LO enters from the north, RF from the west and east (one side each),
the IF leaves to the east; biasgen sits south, the sequencer in the north-west corner.

| block (outline cell) | x0, y0 | x1, y1 | size | what fills it |
|---|---|---|---|---|
| core (drawn, `core`) | −10.71, −23.87 | 10.71, 39.61 | 21.42 × 63.48 | ring quad, rppd gate feeds, LO pair (north part); 1359.7 um² |
| lobuf, north part (`XLO_n`) | −110, 44.61 | 110, 164.61 | 220 × 120 | LO input lines (from the north pins), Lin and the match, base bias and Cbb, tail and Cle (south edge, over the LO pair), collector coils, Lg, RAIL bypass |
| lobuf, west and east arms (`XLO_w`, `XLO_e`) | ∓50.71, 6 | ∓15.71, 44.61 | 35 × 38.61 each | series caps and the collector and gate feeds beside the core's upper half |
| rfbuf, west and east halves (`XRF_w`, `XRF_e`) | ∓180.71, −147 | ∓50.71, 3 | 130 × 150 each | a CE + CB cascode a half: Lb, Le, Lc, Cdeg, Cc, bypasses, half the Rref meander |
| ifamp (`XIF`) | −45.71, −177 | 45.71, −28.87 | 91.42 × 148.13 | 64 npn13G2 in common centroid, tail, loads, clamp |
| biasgen (`XBG`) | −180.71, −389.87 | 180.71, −182 | 361.42 × 207.87 | three sg13_hv headers, mirrors, VCM and VG buffers, 4–5 pF of decoupling |
| level shifters (`XLSB`, `XLSC`) | −120, −177 / −80, −177 | −96, −152 / −56, −152 | 24 × 25 each | BIAS_EN and CLAMP up to 2.5 V, beside biasgen and ifamp |
| sequencer (`seq`) | −180.71, 90 | −115, 164.61 | 65.71 × 74.61 | seq.sv on VDDD (its routed block, `make seq-flow`) |

Pins on the macro's edge (labels of the top cell): RFP west and RFN east at y = −87; LOP, LON
north at x = −20, 20; IFP, IFN east at y = −160, −170; IREF, VDD, VSS south; EN, CLK, RST_N,
READY, VDDD north over the sequencer.

Ports of the drawn core (`layout/core.tcl`): GA (TopMetal1, y = 11.02), LOCP (TopMetal1,
y = 24.285), RFA (TopMetal2, y = 0) and VG (Metal2, y = −20.6) on the west edge; GB (TopMetal2),
LOCN and RFB on the east edge at the same heights; LOBP, LOE, LOBN (TopMetal1, x = −3.3, 0, 3.3)
on the north edge; IFA, IFB (Metal3, x = ∓1.72) on the south edge. The blocks sit round these
ports; the core's drawing, DRC, LVS, extraction and its point symmetry are untouched.

### Why this arrangement

- The LO ports: the bases and the joint emitters on the core's north edge, the collectors and the
  gates on its west and east edges near the north end. lobuf sits north of the core (the match,
  base bias and tail face LOBP, LOE, LOBN across a 5 um gap) with an arm on each side of the
  core's upper half, whose inner edge faces LOCP and GA (west) or LOCN and GB (east) across 5 um.
  Every LO route between lobuf and the core is 5 um, at its port's layer and width, and the west
  and east routes are mirror images. The floor plan's first plan (20 um of 3 um TopMetal2 each,
  25 pH from Lg to the gates) and the shortest routes to these ports from a lobuf south of the
  core (48.6 um to the gates, review W1) both put more inductance between Lg and the gates, where
  10 pH had moved the gate amplitude by a factor of two.
- The RF ports: RFA on the west edge, RFB on the east, on the core's centre line. rfbuf is two
  halves, one a side, mirror images; each coupling cap reaches its port by 40 um of 4 um
  TopMetal2 (the length the tank was tuned with, review V2), and each half takes its own 49 ohm
  line from its own pin (RFP west, RFN east, 35 um). RFA and RFB are fed alike; no RF route goes
  round the core (the review's 130 um route to RFB cost 7 dB at tt and 6 mV of IF offset).
- The IF ports on the south edge: ifamp directly south, 5 um of Metal3 at the ports' width, so the
  ring's IF terminals see ifamp's input at RF as before; the IF leaves east on 4 um TopMetal2 to
  the pins, between rfbuf's east half and biasgen.
- biasgen south of rfbuf and ifamp: 35 um to each rfbuf half's bias ports, 5 um to ifamp's.
  VG runs up the 5 um channel between rfbuf's west half and ifamp to the core's west edge; lobuf's
  tail reference and rail run up the macro's west side (DC and 2fLO-bypassed).
- Coupling between routes is not in the top, and this arrangement is not balanced for it: on each
  side the gate route lies 8 um (edge to edge) above the RF route's last 5 um, and lobuf's arm
  sits 4 um above the RF route, so GA couples to RFA and GB to RFB, not crosswise, and the LO
  reaches the RF ports differentially (the mechanism of the first core layout's 41 mV,
  `doc/failures.md`, "41 mV of systematic IF offset": about 32 mV a femtofarad of imbalance).
  An estimate, not a simulation: two TopMetal lines 8 um apart over the plane couple by about
  5 aF/um, 0.03 fF over the gate route's 5 um, so about 2 mV of offset; the gate metal inside the
  arms is to stay in their north part, away from the RF route. The offset bench cannot show it
  (the routes' coupling is not in the netlist).

## The chain with the drawn routes

lobuf's Lg is retuned for the drawn gate routes (74 pH in place of 62 pH, the top of the gate
resonance: `cells/lobuf.sp`, `doc/failures.md`); nothing else changed size. Runs of
`signoff sim signoff/vicringmix.toml BENCH --corner CORNER -j 1` on commit 37d78cb,
2026-12-21 13:05–13:29 UTC, three or four one-thread runs at once (`make route-spread` has the
spread of every route's L; `make gate-z` the gate impedance):

| figure (bench) | tt_2v5_27C | ss_2v375_m40C | ss_2v375_125C | ff_2v625_m40C | ff_2v625_125C |
|---|---|---|---|---|---|
| conversion gain, dB (gain; >= 4) | 24.13 | 22.39 | 17.41 | 28.30 | 24.61 |
| LO gate amplitude, V (soa) | 0.452 | 0.386 | 0.417 | 0.455 | 0.504 |
| against tt | — | −14.8 % | −7.7 % | +0.5 % | +11.4 % |
| largest npn13G2 Vce, V (soa; <= 1.5) | 1.227 | 1.299 | 1.268 | 1.319 | 1.224 |
| ring Vgs/Vgd peak, V (soa; <= 1.3) | 1.066 | 1.062 | 0.955 | 1.129 | 1.021 |
| ring gate-to-bulk peak, V (soa; information) | 2.15 | 2.13 | 2.01 | 2.23 | 2.14 |
| NF DSB, dB (noise; <= 14) | 5.02 | 5.17 | 7.88 | 3.34 | 5.30 |
| rfbuf tank with the extracted ring, GHz (noise) | 77.5 | 76.0 | 76.0 | 78.5 | 79.0 |
| stab decay ratio (stab; <= 0.1) | 1.36e-6 | 2.28e-6 | 3.58e-6 | 1.23e-6 | 7.13e-7 |

At tt alone: OP1dB −0.93 dBm (p1db, 13:05–13:16); supply 82.8 mW (power, 13:22); IF offset,
mean ∓ 3 sigma of 20 mismatch samples, −8.70 / 13.74 mV (offset with its 1 Gohm shunts, commit
5ce38fe, 14:29–14:58; −8.71 / 13.74 mV with 1 Tohm, 13:05–13:28); wake-up 431.2 ns, bias error
0.00017 %, IF common-mode error 0.078 mV, Vce 1.256 V, Vgs 0.665 V (wake, 13:29–13:31); the model bench
24.16 dB, 0.09 dB from its chain run, NF 5.09 dB, OIP3 8.97 dBm (model, 13:11–13:16). At
ff_2v625_125C, power-down current 1.66 uA (pd, 13:22). Before this change (CI run of 09:43–10:09
UTC, the floor plan's first routes): gain 24.8, 23.2, 17.8, 28.9, 25.0 dB; gate amplitude 0.423 V
at tt, 0.36–0.48 V over the corners.

`make route-spread` (`doc/route_spread.md`, 14:28–15:05 UTC) scales every route's series L by 0.7
and 1.3 at tt, ss_2v375_125C and ff_2v625_m40C: gain 13.65–28.30 dB, Vce at most 1.312 V, Vgs at
most 1.129 V, every offset sample within ±10.4 mV, and the gate amplitude −16.0 % to +1.2 % of
tt's, in every run that gave a value; the soa run at ff_2v625_m40C with 0.7× stopped ("Timestep
too small" at 0.85 ns) and is open in `signoff/pending`. `signoff run signoff/core.toml` after
`layout/core.tcl` learned to write its routes (its GDS unchanged): SIGNOFF PASS, DRC, LVS, the fault
vg_feed_open, conv_gain_core 24.13, 22.39, 17.41, 28.30, 24.61 dB (13:35–13:52 UTC).

The runs above are of this part's own branch, before the coils' skin-effect ladder, the
power-down pull-downs and the solver settings of the same issue were merged with it. The merged
design's figures are those of the CI run of 2026-12-21 15:54–16:25 UTC (the README's table): the
same gain at every corner to the digits above (24.13, 22.40, 17.41, 28.29, 24.60 dB), gate amplitude
0.452 V at tt and 0.385–0.504 V over the corners, Vce at most 1.32 V, Vgs at most 1.13 V, NF
3.28–8.14 dB (the ring now at the corner's temperature), IF offset −12.1 / +14.4 mV. The route
record (`doc/route_spread.md`) is of this branch's design and was not run again on the merged one.

## How each load is estimated

- Capacitance: C = (ca·w + 2·cf)·len, with ca and cf the area and fringe capacitance of the
  layer to Metal1 from the kit's Magic extraction rules (`ihp-sg13g2-extract.tech`, style
  ngspice, nominal section: "topmetal2->metal1" 3.716 aF/um² and 32.318 aF/um, "topmetal1->metal1"
  7.304 and 39.678, "metal5->metal1" 10.000 and 29.935, "metal3->metal1" 23.122 and 37.009),
  multiplied by the kit's parasitic corner factor `cap_cpara` (`cornerCAP.lib`: 1.0 typical, 0.9
  at the fast corners, 1.1 at the slow ones).
- Series inductance, per unit length, of a line of width w at height h over its return plane
  (Wheeler's and Hammerstad's microstrip formulas for the inductance in air, L' = Z0,air / c):
  L' = (μ0/2π)·ln(8h/w + w/4h) for w ≤ h, and L' = μ0 / (w/h + 1.393 + 0.667·ln(w/h + 1.444))
  for w > h; μ0/2π = 0.2 pH/um. h is the height of the line's bottom over the top of Metal1 in
  the kit's KLayout cross section (`sg13g2_for_EM.xs`): Metal1 top 1.46 um; bottoms of Metal3
  3.03, Metal5 5.09, TopMetal1 6.43, TopMetal2 11.23 um; so h = 1.57, 3.63, 4.97 and 9.77 um. A
  single line over its return: the odd mode of a close pair has less (L − M), so the values are
  upper bounds for the differential mode.
- Resistance at 77 GHz: R = ρ·len / (2δ(w + t)) with the skin depth δ = √(ρ/(π f μ0)), not less than
  the DC value; sheet resistance and thickness from the kit's parasitic tables (`sg13g2_typ.itf`:
  TopMetal2 0.011 ohm/sq and 3 um, TopMetal1 0.018 and 2 um, Metal5 and Metal3 0.088 and 0.49 um).
  The IF and bias routes carry the same 77 GHz figure, up to about twice their DC value.
- A via stack from a capacitor's bottom plate to the plane (`post`): the partial inductance of a
  post, (μ0/2π)·len·(ln(2 len/r) − 0.75), len = 3.6 um (Metal5 to Metal1), r = 2.5 um, and 100
  vias a level at 9 ohm each (`sg13g2_typ.itf`).
- Coils are lumped (cell `coil`, Q = 15) and their value is their whole drawn length, terminal to
  terminal: the routes below start and end at a coil's terminals. 77 GHz capacitors of 7–75 um
  are the kit's `cap_rfcmim`, which carries its own plate and feed inductance and a substrate
  network; smaller ones stay `cap_cmim` (the 20 fF neutralisation, the 47 fF LO coupling, the
  64 fF gate series caps) and get their inductance from the routes to them.

## Routes between blocks, 77 GHz (analog top, as drawn)

Per route; west and east are mirror images. The 18 um TopMetal2 lines are about 49 ohm lines
(L' = 0.31 pH/um, C' = 0.13 fF/um) and do not transform the 100 ohm differential sources.

| instance | route | layer | width (um) | length (um) | C (fF) | L (pH) | R at 77 GHz (ohm) |
|---|---|---|---|---|---|---|---|
| XW_RFP | RFP → RFP_R | TopMetal2 | 18 | 35 | 4.60 | 10.9 | 0.08 |
| XW_RFN | RFN → RFN_R | TopMetal2 | 18 | 35 | 4.60 | 10.9 | 0.08 |
| XW_RFA | RFA_R → RFA_K | TopMetal2 | 4 | 40 | 3.18 | 23.8 | 0.29 |
| XW_RFB | RFB_R → RFB_K | TopMetal2 | 4 | 40 | 3.18 | 23.8 | 0.29 |
| XW_LOP | LOP → LOP_L | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_LON | LON → LON_L | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_LOBP | LOBP_L → LOBP_K | TopMetal1 | 1.64 | 5 | 0.46 | 3.2 | 0.07 |
| XW_LOBN | LOBN_L → LOBN_K | TopMetal1 | 1.64 | 5 | 0.46 | 3.2 | 0.07 |
| XW_LOE | LOE_L → LOE_K | TopMetal1 | 1.64 | 5 | 0.46 | 3.2 | 0.07 |
| XW_LOCP | LOCP_L → LOCP_K | TopMetal1 | 1.64 | 5 | 0.46 | 3.2 | 0.07 |
| XW_LOCN | LOCN_L → LOCN_K | TopMetal1 | 1.64 | 5 | 0.46 | 3.2 | 0.07 |
| XW_GA | GA_L → GA_K | TopMetal1 | 2 | 5 | 0.47 | 3.0 | 0.07 |
| XW_GB | GB_L → GB_K | TopMetal2 | 2 | 5 | 0.36 | 3.7 | 0.05 |

## The core's own routes (analog top, outside the core's netlist)

From the core's ports to its devices, as drawn by `layout/core.tcl`, which also writes them, with
their current-weighted lengths, into `build/layout/core_routes.txt` for the check. The core's extraction is capacitance only, so the top keeps these
routes' series inductance and resistance (XLK_*, cell `wire` with kc=0, one instance a layer);
their capacitance is the extracted core's, and the floor plan's estimates of it (XCK_*) are gone
from the top. A run on the schematic core (`signoff sim --schematic`) therefore lacks the core's
wiring capacitance.

Where a route feeds several devices along its length, its length below is the current-weighted
length: the sum over the segments between taps of segment length × (segment current / port
current)², each device taking an equal share, which stores the same energy as the distributed
route. Parallel branches (a strap fed at its middle, the two GB lines, the K = 4 row tracks) are
counted the same way. h for Metal2 and Metal4 is 0.54 and 2.60 um over Metal1; Metal1's own (the
LO pair's base rail, from the kit's npn13G2 cell) is its 1.04 um over the substrate. Left out:
mutual inductance (the GA bar of TopMetal1 lies under the GB bar of TopMetal2, and their LO
currents run the same way along them), and the LO pair's emitter-to-emitter route inside the core
(2 × (3.4 um of Metal2 + 4.7 um of Metal4), about 8 pH in the pair's differential loop), which the
extraction cannot show, since both emitters are the one net LOE.

| instance | route | layer | width (um) | length (um) | L (pH) | R at 77 GHz (ohm) | as drawn |
|---|---|---|---|---|---|---|---|
| XLK_RFA, XLK_RFB | port → strap | TopMetal2 | 2 | 2.5 | 1.8 | 0.03 | port to the strap's stack |
| XLK_RFA_2, XLK_RFB_2 | strap | Metal3 | 2 | 1.35 | 0.5 | 0.06 | fed at its middle, rows at −4.5, −0.9, 2.7, 6.3 um |
| XLK_RFA_3, XLK_RFB_3 | row tracks | Metal2 | 0.37 | 1.91 | 0.9 | 0.45 | four tracks, four RF vias each, 5.1–11.3 um from the strap |
| XLK_LOBP, XLK_LOBN | port → base stack | TopMetal1 | 1.64 | 2.5 | 1.6 | 0.04 | |
| XLK_LOBP_2, XLK_LOBN_2 | to and along the base rail | Metal1 | 0.24 | 10.4 | 7.4 | 4.77 | 5.4 um to the rail, then the 14.9 um rail fed at its end |
| XLK_LOCP, XLK_LOCN | port → collector strip, strip | TopMetal1 | 1.64 | 5.86 | 3.7 | 0.08 | 4.7 um, then taps at the middle and 5.2 um either way |
| XLK_GA | bar | TopMetal1 | 2 | 10.71 | 6.4 | 0.14 | west end to the GA line |
| XLK_GA_2 | GA line | TopMetal1 | 1.64 | 8.04 | 5.1 | 0.12 | four gate tracks 4.2–17.9 um from the bar |
| XLK_GA_3 | gap tracks | Metal2 | 0.3 | 0.215 | 0.1 | 0.06 | up to 2.6 um; with rx = 0.73 ohm (gate resistance, below) |
| XLK_GB | bar and the two GB lines | TopMetal2 | 2 | 14.02 | 10.3 | 0.14 | 7.2 um to the east line, 14.2 to the west one; tracks 7.1–15.0 um from the bar |
| XLK_GB_2 | gap tracks | Metal2 | 0.3 | 0.88 | 0.5 | 0.26 | up to 6.1 um; with rx = 0.73 ohm |
| XLK_LOE | port → emitter bar | TopMetal1 | 1.64 | 4.7 | 3.0 | 0.07 | |
| XLK_LOE_2 | emitter bar | Metal4 | 0.8 | 2.35 | 1.5 | 0.26 | 4.7 um to each emitter, two branches |
| XLK_LOE_3 | to and along the emitter strips | Metal2 | 1.555 | 4.2 | 1.0 | 0.24 | 3.4 um, then the 14.9 um strip fed at its end, two branches |
| XLK_IFA, XLK_IFB | row tracks | Metal2 | 0.37 | 0.32 | 0.2 | 0.08 | |
| XLK_IFA_2, XLK_IFB_2 | IF strap | Metal3 | 0.5 | 21.9, 21.31 | 14.1, 13.7 | 3.85, 3.75 | 30.4 um from the south edge, rows 18.5–29.3 um (IFB 17.9–28.7 um) from the port |
| XLK_VG | VG bus | Metal2 | 0.3 | 9.7 | 5.2 | 2.85 | from the west edge over the four rppd ends (DC) |

Per port, against the floor plan's estimates before the core was drawn (all Metal5): RFA, RFB
3.3 pH (10.7), LOBP, LOBN 9.0 (8.1), LOCP, LOCN 3.7 (8.1), GA 11.7 and GB 10.8 (13.4), LOE 5.6
(2.6), IFA, IFB 14.3 (10.7), VG 5.2 (13.5).

## The ring's gate resistance (review W2)

The extraction splits each drawn instance (w = 5 um, ng = 2) into two one-finger devices; the RF
card counts its RGO (40 ohm) once an instance, so the split leaves each instance with 20 ohm of
gate resistance instead of 40. The top carries the missing part at each gate node, as rx of the
core's last gate route (XLK_GA_3, XLK_GB_2; the value is `rx_gate` in `cells/wire.sp`):

- 20 ohm lost an instance, 8 instances on a gate node in parallel: 2.5 ohm in series with the
  devices' gates, if each instance's gate were one lumped node;
- that resistance lies behind the node's wiring capacitance (26.8 fF GA, 27.2 fF GB, extracted),
  which is in parallel with the devices' 31.6 fF (58.4 fF in all at 77 GHz), so seen at the port
  it is 2.5 × (31.6 / 58.4)² = 0.73 ohm.

`make gate-z` (`doc/gate_z.md`) compares, at 77 GHz and tt, the extracted core's gate impedance
with 0.73 ohm against the drawn instances put back on the extracted nets (the reference), and
shows the schematic's. A scratch run of the soa bench at tt with that reference netlist as the
core (through a copy of the configuration's `extracted` key, 2026-12-21 12:51–12:52 UTC) gave a
gate amplitude of 0.457 V against 0.452 V with the extracted core and 0.73 ohm (same time).

## IF, bias and control routes (analog top, as drawn)

rfbuf's bias reaches each half by its own route (drawn XW_name west, XW_name_2 east), both ending
on rfbuf's one port: one wire with n = 2 in the top (the values below are one route's).

| instance | route | layer | width (um) | length (um) | C (fF) | L (pH) | R at 77 GHz (ohm) |
|---|---|---|---|---|---|---|---|
| XW_IFA | IFA_K → IFA_I | Metal3 | 0.5 | 5 | 0.43 | 3.2 | 0.88 |
| XW_IFB | IFB_K → IFB_I | Metal3 | 0.5 | 5 | 0.43 | 3.2 | 0.88 |
| XW_IFP | IFP_I → IFP | TopMetal2 | 4 | 170 | 13.52 | 101.2 | 1.22 |
| XW_IFN | IFN_I → IFN | TopMetal2 | 4 | 170 | 13.52 | 101.2 | 1.22 |
| XW_VG | VG_B → VG_K | Metal5 | 1 | 198.9 | 13.90 | 134.1 | 17.50 |
| XW_VCMR | VCM → VCM_R | Metal5 | 2 | 35 | 2.80 | 18.8 | 1.54 |
| XW_VCMI | VCM → VCM_I | Metal5 | 2 | 5 | 0.40 | 2.7 | 0.22 |
| XW_VBCE | VBCE_B → VBCE | Metal5 | 1 | 35 | 2.45 | 23.6 | 3.08 |
| XW_VBCB | VBCB_B → VBCB | Metal5 | 2 | 35 | 2.80 | 18.8 | 1.54 |
| XW_ITL | ITL_B → ITL | Metal5 | 1 | 505.71 | 35.33 | 341.0 | 44.50 |
| XW_ITI | ITI_B → ITI | Metal5 | 1 | 5 | 0.35 | 3.4 | 0.44 |
| XW_RRF | RAIL_RF → RAIL_RF_R | TopMetal1 | 10 | 35 | 5.33 | 10.4 | 0.15 |
| XW_RLO | RAIL_LO → RAIL_LO_L | TopMetal1 | 20 | 410.71 | 92.59 | 78.8 | 0.98 |
| XW_RIF | RAIL_IF → RAIL_IF_I | TopMetal1 | 20 | 5 | 1.13 | 1.0 | 0.01 |
| XW_BEN | BIASENH → BIASENH_B | Metal3 | 0.5 | 5 | 0.43 | 3.2 | 0.88 |
| XW_CLH | CLAMPH → CLAMPH_I | Metal3 | 0.5 | 10.29 | 0.88 | 6.6 | 1.81 |

## Routes inside rfbuf (in rfbuf's netlist)

The emitter route and Le make the degeneration; the bypass Cdeg is series-resonant (16 um,
10 um feed, 81 GHz) and its bottom plate drops straight to the plane (post); the CE collector
meets the CB emitter over 6 um of Metal3; the CB bases reach their split bypass (Cbcr, Cbcg,
between the two CB devices) over 15 um; the collector route leads to the coupling cap Cc.

| instance | route | layer | width (um) | length (um) | C (fF) | L (pH) | R at 77 GHz (ohm) |
|---|---|---|---|---|---|---|---|
| XWep | e1p → e2p | TopMetal1 | 4 | 15 | 1.63 | 6.9 | 0.13 |
| XWen | e1n → e2n | TopMetal1 | 4 | 15 | 1.63 | 6.9 | 0.13 |
| XGdp | gdp → VSS | via stack | — | 3.6 | — | 0.22 | 0.36 |
| XGdn | gdn → VSS | via stack | — | 3.6 | — | 0.22 | 0.36 |
| XWmp | c1p → m1p | Metal3 | 2 | 6 | 0.72 | 2.3 | 0.26 |
| XWmn | c1n → m1n | Metal3 | 2 | 6 | 0.72 | 2.3 | 0.26 |
| XWbcb | bcb → VBCB | TopMetal1 | 4 | 15 | 1.63 | 6.9 | 0.13 |
| XWcp | c2p → c3p | TopMetal2 | 4 | 25 | 1.99 | 14.9 | 0.18 |
| XWcn | c2n → c3n | TopMetal2 | 4 | 25 | 1.99 | 14.9 | 0.18 |

## Routes inside lobuf (in lobuf's netlist)

The LO input line runs 150 um from the pins to the match under the core, as three pi sections;
the collector and gate routes lead from lobuf's north edge to the coils and series caps; the tail
sits under the LO pair.

| instance | route | layer | width (um) | length (um) | C (fF) | L (pH) | R at 77 GHz (ohm) |
|---|---|---|---|---|---|---|---|
| XWi1p | LOP → li1p | TopMetal2 | 18 | 50 | 6.58 | 15.6 | 0.12 |
| XWi2p | li1p → li2p | TopMetal2 | 18 | 50 | 6.58 | 15.6 | 0.12 |
| XWi3p | li2p → li3p | TopMetal2 | 18 | 50 | 6.58 | 15.6 | 0.12 |
| XWi1n | LON → li1n | TopMetal2 | 18 | 50 | 6.58 | 15.6 | 0.12 |
| XWi2n | li1n → li2n | TopMetal2 | 18 | 50 | 6.58 | 15.6 | 0.12 |
| XWi3n | li2n → li3n | TopMetal2 | 18 | 50 | 6.58 | 15.6 | 0.12 |
| XWcp | LOCP → lcp | TopMetal2 | 3 | 10 | 0.76 | 6.5 | 0.08 |
| XWcn | LOCN → lcn | TopMetal2 | 3 | 10 | 0.76 | 6.5 | 0.08 |
| XWgp | gsp → GA | TopMetal2 | 3 | 10 | 0.76 | 6.5 | 0.08 |
| XWgn | gsn → GB | TopMetal2 | 3 | 10 | 0.76 | 6.5 | 0.08 |
| XWt | LOE → lt | TopMetal1 | 10 | 10 | 1.53 | 3.0 | 0.04 |

## Totals on the 77 GHz paths (per side)

- RF: pin to Cin 10.9 pH; rfbuf's collector to the ring's devices 14.9 + 23.8 + 3.3 = 42 pH,
  with Cc (0.14 pF, about −j12 ohm with its own inductance) in between.
- LO input: 150 um of 49 ohm line in lobuf, then 3.2 + 9.0 = 12 pH from the match to the bases.
- LO collectors to the coils and series caps: 3.7 + 3.2 + 6.5 = 13 pH.
- Series caps to the gates: 6.5 + 3.0 + 11.7 (GA) or 6.5 + 3.7 + 10.8 (GB) = 21 pH, all of it
  between Lg and the gates (25 pH in the floor plan's first plan).
- LO pair emitters to the tail: 5.6 + 3.2 + 3.0 = 11.8 pH, with 75 fF (Cle) at lobuf's port.
- rfbuf's emitter: 6.9 pH of route, 14 pH of Le, Cdeg (−j0.5 ohm at 77 GHz) and 0.2 pH to the plane.
- rfbuf's CB bases to their bypass: 6.9 pH; the cascode node between CE and CB: 2.3 pH.

## What the check checks, and what it leaves out

- Checked (`make floorplan`): every XW_* of the top against its drawn route in
  `build/layout/macro.gds` (length within 2 %, width, layer; the ports its line names, their
  edges, and that they sit at the route's ends; that the wire's nets reach those ports in the
  netlist); every XLK_* against the core's own routes as `layout/core.tcl` writes them from its
  geometry into `build/layout/core_routes.txt` (current-weighted lengths, widths, layers). Drawing
  those showed three hand values off: XLK_IFB_2 21.9 um where IFB's tracks, 0.62 um lower than
  IFA's in each row, give 21.31 um; XLK_LOE_3 1.44 um wide where the emitter strip is 1.555 um;
  XLK_GA_3 0.22 for 0.215 um. The top now has the drawn values.
- Not checked: crossings of routes on different metals and the spacing between routes (drawn, not
  checked); coupling between routes (not in the top, above); the blocks' insides (rfbuf's and
  lobuf's own routes are estimates in their netlists, as before).
