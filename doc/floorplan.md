# vicringmix — floor plan and wire loads

A floor plan of the macro, drawn before any layout, so that every route between blocks carries an
estimated load in the schematic (review of the first cut, V1). The analog top instantiates each
route below as a cell `wire` (a pi section: half the capacitance at each end, series inductance
and resistance between) or `wirec` (capacitance alone); rfbuf and lobuf carry their own inner
routes the same way. Every value in the tables is the cell's own at the nominal parasitic corner;
at the slow and fast corners the capacitance follows the kit's factor (below). These are
estimates from the kit's tables and the formulas given, replaced by extraction where a block is
drawn: today the core is drawn and extracted (capacitance only), and the top keeps only its
routes' series inductance, from their drawn lengths (section "The core's own routes").

## Macro and blocks

Origin at the macro's lower-left corner, units um. The macro is 720 × 540 um. RF enters from the
west, the LO from the south, the IF leaves to the east; bias and logic sit along the north edge.

| block | x0, y0 | x1, y1 | size | what fills it |
|---|---|---|---|---|
| rfbuf | 20, 150 | 280, 330 | 260 × 180 | four coils (Lb 140 pH, Lc 39 pH, a pair each), Le pair, five cap_rfcmim pairs and singles up to 36 um, the rsil Rref meander |
| core (drawn) | 300, 200 | 360, 260 | 60 × 60 | ring quad (north part, RF pair on the west side, IF pair on the east), rppd gate-feed row (north edge), LO pair (south part) |
| lobuf | 220, 20 | 440, 180 | 220 × 160 | LO input lines (south to north), Lin, Lc pair, Lg along the north edge under the core, tail (north edge, under the LO pair), caps |
| ifamp | 380, 150 | 560, 290 | 180 × 140 | 64 npn13G2 in common centroid, tail, loads, clamp |
| biasgen | 20, 350 | 460, 520 | 440 × 170 | three sg13_hv headers (2.2, 3.2, 2.2 mm of width), mirrors, VCM and VG buffers, 4–5 pF of decoupling |
| lvlshift × 2, seq | 480, 350 | 700, 520 | 220 × 170 | logic on VDDD, two level shifters |

Pins on the macro's edge: RFP, RFN at x = 0, y = 260 and 220; LOP, LON at y = 0, x = 310 and
350; IFP, IFN at x = 720, y = 240 and 200; supplies, IREF and the logic pins on the north edge.

Ports of the core on its edges (the layout of the core keeps these sides): RFA, RFB on the west
edge (y = 240, 220); IFA, IFB on the east edge (y = 240, 220); GA, LOCP, LOBP, LOE, LOBN, LOCN,
GB along the south edge (x = 305, 315, 324, 330, 336, 345, 355); VG on the north edge (x = 330).
The routes inside the core that the estimates assume (table "The core's own routes") are limits
for its drawing: longer routes need a new estimate and a retune.

A ground plane of Metal1 (with Metal2 strapped to it) lies under every 77 GHz route and block;
it is the return of every line below. VDD, VSS, VDDD and IREF carry no estimate: the benches drive
them at the macro's pins, and each block's local rail and bias routes are listed below. The differential pairs run side by side, 10 um apart at
their centres, symmetric about each block's axis.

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

## Routes between blocks, 77 GHz (analog top)

Per side; the other side of each pair is equal. TopMetal2 lines of 18 um are about 49 ohm lines
(L' = 0.31 pH/um, C' = 0.13 fF/um) and do not transform the 100 ohm differential sources.

| instance | route | layer | width (um) | length (um) | C (fF) | L (pH) | R at 77 GHz (ohm) |
|---|---|---|---|---|---|---|---|
| XW_RFP | RFP → RFP_R | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_RFN | RFN → RFN_R | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_RFA | RFA_R → RFA_K | TopMetal2 | 4 | 40 | 3.18 | 23.8 | 0.29 |
| XW_RFB | RFB_R → RFB_K | TopMetal2 | 4 | 40 | 3.18 | 23.8 | 0.29 |
| XW_LOP | LOP → LOP_L | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_LON | LON → LON_L | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_LOBP | LOBP_L → LOBP_K | TopMetal2 | 3 | 20 | 1.52 | 13.1 | 0.17 |
| XW_LOBN | LOBN_L → LOBN_K | TopMetal2 | 3 | 20 | 1.52 | 13.1 | 0.17 |
| XW_LOCP | LOCP_L → LOCP_K | TopMetal2 | 3 | 20 | 1.52 | 13.1 | 0.17 |
| XW_LOCN | LOCN_L → LOCN_K | TopMetal2 | 3 | 20 | 1.52 | 13.1 | 0.17 |
| XW_GA | GA_L → GA_K | TopMetal2 | 3 | 20 | 1.52 | 13.1 | 0.17 |
| XW_GB | GB_L → GB_K | TopMetal2 | 3 | 20 | 1.52 | 13.1 | 0.17 |
| XW_LOE | LOE_L → LOE_K | TopMetal1 | 10 | 20 | 3.05 | 5.9 | 0.09 |

## The core's own routes (analog top, outside the core's netlist)

From the core's ports to its devices, as drawn by `layout/core.tcl` (its "route" lines and its
geometry, first-cut sizes). The core's extraction is capacitance only, so the top keeps these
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
| XLK_GA_3 | gap tracks | Metal2 | 0.3 | 0.22 | 0.1 | 0.06 | up to 2.6 um |
| XLK_GB | bar and the two GB lines | TopMetal2 | 2 | 14.02 | 10.3 | 0.14 | 7.2 um to the east line, 14.2 to the west one; tracks 7.1–15.0 um from the bar |
| XLK_GB_2 | gap tracks | Metal2 | 0.3 | 0.88 | 0.5 | 0.26 | up to 6.1 um |
| XLK_LOE | port → emitter bar | TopMetal1 | 1.64 | 4.7 | 3.0 | 0.07 | |
| XLK_LOE_2 | emitter bar | Metal4 | 0.8 | 2.35 | 1.5 | 0.26 | 4.7 um to each emitter, two branches |
| XLK_LOE_3 | to and along the emitter strips | Metal2 | 1.44 | 4.2 | 1.1 | 0.26 | 3.4 um, then the 14.9 um strip fed at its end, two branches |
| XLK_IFA, XLK_IFB | row tracks | Metal2 | 0.37 | 0.32 | 0.2 | 0.08 | |
| XLK_IFA_2, XLK_IFB_2 | IF strap | Metal3 | 0.5 | 21.9 | 14.1 | 3.85 | 30.4 um from the south edge, rows 18.5–29.3 um from the port |
| XLK_VG | VG bus | Metal2 | 0.3 | 9.7 | 5.2 | 2.85 | from the west edge over the four rppd ends (DC) |

Per port, against the floor plan's estimates before the core was drawn (all Metal5): RFA, RFB
3.3 pH (10.7), LOBP, LOBN 9.0 (8.1), LOCP, LOCN 3.7 (8.1), GA 11.7 and GB 10.8 (13.4), LOE 5.6
(2.6), IFA, IFB 14.3 (10.7), VG 5.2 (13.5).

The drawn core does not keep the sides that the floor plan gave its ports (above: RFA and RFB on
the west edge, the LO and gate ports on the south edge, IFA and IFB on the east edge): it has RFA
on the west edge and RFB on the east, the LO ports and the gate bar ends on and near its north
edge, IFA and IFB on its south edge. The routes between blocks in the top (XW_*) are still the
floor plan's; placing the drawn core in the macro needs a new estimate of those (one RF route must
reach the far side of the core).

## IF, bias and control routes (analog top)

| instance | route | layer | width (um) | length (um) | C (fF) | L (pH) | R at 77 GHz (ohm) |
|---|---|---|---|---|---|---|---|
| XW_RFP | RFP → RFP_R | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_RFN | RFN → RFN_R | TopMetal2 | 18 | 20 | 2.63 | 6.2 | 0.05 |
| XW_RFA | RFA_R → RFA_K | TopMetal2 | 4 | 40 | 3.18 | 23.8 | 0.29 |
| XW_RFB | RFB_R → RFB_K | TopMetal2 | 4 | 40 | 3.18 | 23.8 | 0.29 |
| XW_IFA | IFA_K → IFA_I | Metal5 | 2 | 20 | 1.60 | 10.7 | 0.88 |
| XW_IFB | IFB_K → IFB_I | Metal5 | 2 | 20 | 1.60 | 10.7 | 0.88 |
| XW_IFP | IFP_I → IFP | TopMetal1 | 4 | 160 | 17.37 | 74.1 | 1.39 |
| XW_IFN | IFN_I → IFN | TopMetal1 | 4 | 160 | 17.37 | 74.1 | 1.39 |
| XW_VG | VG_B → VG_K | Metal5 | 1 | 150 | 10.48 | 101.1 | 13.20 |
| XW_VCMR | VCM → VCM_R | Metal5 | 2 | 150 | 11.98 | 80.5 | 6.60 |
| XW_VCMI | VCM → VCM_I | Metal5 | 2 | 200 | 15.98 | 107.4 | 8.80 |
| XW_VBCE | VBCE_B → VBCE | Metal5 | 1 | 120 | 8.39 | 80.9 | 10.56 |
| XW_VBCB | VBCB_B → VBCB | Metal5 | 2 | 120 | 9.59 | 64.4 | 5.28 |
| XW_ITL | ITL_B → ITL | Metal5 | 1 | 300 | 20.96 | 202.3 | 26.40 |
| XW_ITI | ITI_B → ITI | Metal5 | 1 | 200 | 13.98 | 134.8 | 17.60 |
| XW_RRF | RAIL_RF → RAIL_RF_R | TopMetal1 | 20 | 150 | 33.82 | 28.8 | 0.36 |
| XW_RLO | RAIL_LO → RAIL_LO_L | TopMetal1 | 20 | 300 | 67.63 | 57.6 | 0.71 |
| XW_RIF | RAIL_IF → RAIL_IF_I | TopMetal1 | 20 | 150 | 33.82 | 28.8 | 0.36 |
| XW_BEN | BIASENH → BIASENH_B | Metal3 | 0.5 | 100 | 8.56 | 64.5 | 17.60 |
| XW_CLH | CLAMPH → CLAMPH_I | Metal3 | 0.5 | 250 | 21.40 | 161.3 | 44.00 |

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

- RF: pin to Cin 6.2 pH; rfbuf's collector to the ring's devices 14.9 + 23.8 + 3.3 = 42 pH,
  with Cc (0.14 pF, about −j12 ohm with its own inductance) in between.
- LO input: 150 um of 49 ohm line in lobuf, then 13.1 + 9.0 = 22 pH from the match to the bases.
- LO collectors to the coils and series caps: 3.7 + 13.1 + 6.5 = 23 pH.
- Series caps to the gates: 6.5 + 13.1 + 11.7 (GA) or 10.8 (GB) = 31 or 30 pH, of which 25 or 24 pH
  between Lg and the gates.
- LO pair emitters to the tail: 5.6 + 5.9 + 3.0 = 14.5 pH, with 75 fF (Cle) at lobuf's port.
- rfbuf's emitter: 6.9 pH of route, 14 pH of Le, Cdeg (−j0.5 ohm at 77 GHz) and 0.2 pH to the plane.
- rfbuf's CB bases to their bypass: 6.9 pH; the cascode node between CE and CB: 2.3 pH.
