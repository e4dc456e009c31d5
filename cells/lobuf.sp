* lobuf: LO buffer of vicringmix (everything of the LO path outside the drawn core).
*   0 dBm from a 100 ohm differential source, matched into the bases of core's npn13G2 LO pair
*   (XQ1/XQ2 in core). The pair, driven hard, steers a tail mirrored from ITL; its collectors drive
*   the ring gates through series caps and a coil Lg across GA-GB that resonates the ring's gate
*   capacitance (step-up, review R1). The gate amplitude follows the tail current (IREF), not the
*   LO level: tail 300/5 x 100 uA -> ~6.0 mA gives 0.435 V peak at each gate at tt with the
*   extracted core and the drawn floor plan's routes (soa bench at 0.25 ps, gate_amp_v, 2026-12-21
*   22:12-22:15 UTC; doc/records.md, "The soa bench at 0.25 ps over the routes' spread").
*   The network is tuned with the routes of the drawn floor plan (layout/macro.tcl, review W1):
*   the top carries the routes between lobuf and the core (5 um: lobuf's north part above the
*   core, its arms beside it) and the core's own routes to its ports; the routes inside lobuf are
*   here (cell wire). Each coil's value is its whole drawn length, terminal to terminal.
* Ports:
*   LOP LON    LO input, 100 ohm differential source, 0 dBm; AC-coupled here (no DC on the pins)
*   LOBP LOBN  to core's LO pair bases (match output, base bias ~RAIL - 0.3 V)
*   LOCP LOCN  to core's LO pair collectors (coil loads to RAIL, series caps to the gates)
*   LOE        to core's LO pair joint emitters (tail sink, ~1.5 V at tt)
*   GA GB      ring gate nodes in core (DC at VG through core's rppd feeds; AC only from here)
*   ITL        100 uA sourced by biasgen (tracks IREF); 0 and pulled to VSS in power-down
*   RAIL       RAIL_LO from biasgen's header, VDD - 0.06 V when on, VSS in power-down; lobuf
*              draws ~6.1 mA from it (tail plus ~0.1 mA base divider)
*   VDD        not used by this cut (kept for the interface)
*   VSS        ground
* Parameter kneut (default 1) scales the neutralisation capacitance, for the record of the stab
* bench at -30 % and +30 % (make stab-neutralisation); every bench of the sign-off uses 1.
.subckt lobuf LOP LON LOBP LOBN LOCP LOCN LOE GA GB ITL RAIL VDD VSS kneut=1
* --- LO input line: from the pins at the macro's south edge up to the match at the core, 150 um
* of TopMetal2, 18 um wide over the Metal1 plane (about 49 ohm, so it does not transform the
* source), three pi sections of 50 um.
XWi1p LOP li1p VSS wire len=50 w=18 lay=7
XWi2p li1p li2p VSS wire len=50 w=18 lay=7
XWi3p li2p li3p VSS wire len=50 w=18 lay=7
XWi1n LON li1n VSS wire len=50 w=18 lay=7
XWi2n li1n li2n VSS wire len=50 w=18 lay=7
XWi3n li2n li3n VSS wire len=50 w=18 lay=7
* --- input match (high-pass L-section): the driven bases present about 13 - j26 ohm a side at
* 77 GHz, i.e. ~66 ohm || C. Lin across LOBP-LOBN (95 pH, 47 pH a side) over-resonates that C with
* the base routes of the top and of the drawn core, and the series caps (AC coupling, 5.5 x 5.5 um
* ~ 47 fF, under the cap_rfcmim range) bring it to 50 ohm a side: S11 -18 dB at tt, -12 to -26 dB
* over the five corners (LO block transient with the extracted core); 85 pH gave -21 dB at tt but
* -9 dB at ff_2v625_m40C, where the cold bases are the least capacitive.
XCap li3p LOBP cap_cmim w=5.5u l=5.5u
XCan li3n LOBN cap_cmim w=5.5u l=5.5u
XLin LOBP LOBN coil l=95p
* --- base bias: divider from RAIL (~100 uA; dies with RAIL in power-down) puts VBB ~0.24 V under
* RAIL, then 3.2 kohm a base (50x the 66 ohm base node, no RF loading; ~10 uA base current).
* Base DC ~RAIL - 0.27 V: limits forward Vbc at the collector trough (<= 0.4 V at tt) and keeps
* Vce <= 1.3 V with swing at ff_m40C (cold Vbe pulls LOE down).
XRd1 RAIL VBB VSS rppd w=1u l=9u b=0
XRd2 VBB VSS VSS rppd w=1u l=85u b=0
* Cbb: 0.49 pF, the 77 GHz ground of the base-bias node (18 x 18 um, 10 um feed).
XCbb VBB VSS VSS cap_rfcmim w=18u l=18u wfeed=10u
XRbp VBB LOBP VSS rppd w=0.5u l=6u b=0
XRbn VBB LOBN VSS rppd w=0.5u l=6u b=0
* --- collector loads: 150 pH coils to RAIL at the end of 10 um of TopMetal2 from the port; with
* the gate network and the extracted core the collector swings ~0.32 V at tt (LO pair Vce 1.29 V
* at tt and 1.22-1.32 V over the five corners with RF overdrive, soa bench).
XWcp LOCP lcp VSS wire len=10 w=3 lay=7
XWcn LOCN lcn VSS wire len=10 w=3 lay=7
XLcp lcp RAIL coil l=150p
XLcn lcn RAIL coil l=150p
* RAIL bypass (30 x 30 um, 1.4 pF, 20 um feed): the coils' cold end and the 2fLO common-mode
* current return here.
XCrail RAIL VSS VSS cap_rfcmim w=30u l=30u wfeed=20u
* --- series caps collector -> gate (6.5 x 6.5 um, ~64 fF, under the cap_rfcmim range), 10 um of
* TopMetal2 to the GA/GB ports, with Lg across GA-GB (74 pH, 37 pH a side). Behind the gate
* routes (about 21 pH a side: 6.5 here, 3.0 or 3.7 in the top, 11.6 or 10.8 in the drawn core)
* the extracted ring's gate node (its devices and 27 fF of wiring a gate) looks larger at the
* ports; Lg resonates it so that the L-section steps the collector up to the gate node. 74 pH is
* the top of that resonance with the drawn routes (soa bench, tt, with 2.5 ohm at the gate
* ports, 12:43-12:48 UTC: Lg 62, 70, 74, 78, 86 pH gave 0.315, 0.365, 0.370, 0.362, 0.343 V), where
* the amplitude is least sensitive to the route and gate reactance: every route's L at 0.7x and
* 1.3x moved it by +1.2 % and -11.1 % at tt with 0.73 ohm at the gate ports (make route-spread,
* doc/route_spread.md, 2026-12-21 14:28-15:05 UTC). With
* the floor plan's first 25 pH of gate route the top was at 62 pH (review W1: 10 pH off the top
* halved the amplitude).
XCsp lcp gsp cap_cmim w=6.5u l=6.5u
XCsn lcn gsn cap_cmim w=6.5u l=6.5u
XWgp gsp GA VSS wire len=10 w=3 lay=7
XWgn gsn GB VSS wire len=10 w=3 lay=7
XLg GA GB coil l=74p
* --- neutralisation: with a tuned input (Lin) and a tuned output (Lcp/Lcn and the gate network)
* the pair's Cbc closed a loop that oscillated at 44 GHz, differentially, with no LO applied (seen
* in the wake bench once the rails came up). Cross-coupled caps of about the pair's Cbc cancel it:
* 3.65 x 3.65 um (20 fF) each, under the cap_rfcmim range; stab bench at every corner.
* Each in series with 100 ohm (rsil 0.5 x 6.1 um, at the base end; 89-112 ohm over the res
* corners). With a bare capacitance the collector-gate mode near 78-82 GHz kept a Q set by how far
* Cn overshoots the pair's Cbc: 33 at the crossing of fast HBTs with MIM at +10 % (ff MOS, bcs HBT,
* res and cap wcs, 2.625 V, -40 C) and 221 with Cn at 1.3x at ff_2v625_m40C (review X2; stab bench,
* 2026-12-21 21:15 UTC). The resistor makes the cross path lossy above 1/(2 pi R Cn) = 80 GHz, so
* an overshoot turns into damping, while at 44 GHz (the Cbc loop that Cn is there for) it still
* cancels: q_max 14.0-21.1 with Cn at 1x and 1.3x at ff_2v625_m40C and at the crossing, with the
* 6.0 mA tail (stab bench, 21:56-21:58 UTC; doc/stab_neutralisation.md has every corner). 61 ohm left
* Q 47 at the crossing with Cn at 1.3x and a 6.8 mA tail (21:48-21:49 UTC); 30 ohm left Q 27 at
* ff_2v625_m40C with Cn at 1.3x and the 7.6 mA tail (21:16-21:17 UTC).
* It also raises the gate amplitude by about 5 % (less of Cn's current in phase with the
* collector), which the tail below takes back.
XCnp LOCP ncp cap_cmim w={3.65u*sqrt(kneut)} l={3.65u*sqrt(kneut)}
XCnn LOCN ncn cap_cmim w={3.65u*sqrt(kneut)} l={3.65u*sqrt(kneut)}
XRnp ncp LOBN VSS rsil w=0.5u l=6.1u b=0 ; 100 ohm: damps an overshoot of Cn, still cancels Cbc at 44 GHz
XRnn ncn LOBP VSS rsil w=0.5u l=6.1u b=0 ; 100 ohm, the mirror of XRnp
* --- tail: sg13_hv (LOE ~1.3-1.8 V over corners), mirror of ITL, ratio 300/5 = 60 (~6.0 mA).
* 6.0 mA, not 7.6: the soa bench at 0.25 ps (review X2's crossings) read the ring's Vgs peak at
* 1.305 V with 7.6 mA at ss MOS, bcs HBT, 2.625 V, -40 C (against the 1.3 V row), 1.256 V with
* 6.0 mA and the damped neutralisation; the lowest amplitude, ss_2v375_m40C, is then 0.385 V, what
* the 7.6 mA tail gave in the last CI (soa bench at 0.25 ps, 2026-12-21 21:56-22:01 UTC).
* It sets the gate amplitude: the gate network sits at the top of its resonance (Lg above), where
* the amplitude is least sensitive to the gate's capacitance, so the amplitude is set by the
* current that the pair steers, not by detuning (soa bench at the five corners: doc/floorplan.md).
* L = 0.5 um; reference Vov ~0.25 V. Separate instances (matched pair).
* The tail sits at lobuf's north edge under the LO pair: 10 um of TopMetal1, 10 um wide, to the
* port, and Cle (7 x 7 um, 75 fF) holds the node at 2fLO there. Behind about 25 pH of narrower
* routes the LOE node swung 3x more at 2fLO (LO block transient, tt; design failures).
XWt LOE lt VSS wire len=10 w=10 lay=6
XCle LOE VSS VSS cap_rfcmim w=7u l=7u wfeed=5u
XMr ITL ITL VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XMt lt ITL VSS VSS sg13_hv_nmos w=300u l=0.5u ng=30 ; x60 of XMr: 6.0 mA
* LOE pull-down (review W5): with ITL and RAIL at VSS in power-down nothing else holds LOE (the
* wake bench read -0.23 V held by charge 160 ns after the enable fall, tt); rhigh 0.5 x 68 um,
* about 200 kohm: about 7 uA beside the 6.0 mA tail when on (0.1 %), none in power-down; behind
* Cle (75 fF) its few fF are nothing at 2fLO.
XRpd LOE VSS VSS rhigh w=0.5u l=68u b=0
* Operating-point hint, no circuit: ITL, the tail's reference diode, sits at 0.97-1.07 V over the
* corners (gain bench). From the all-zero start biasgen's source drives it while the diode is off,
* and the first Newton step threw it to about -3e25 V; with KLU the recovery then failed in some
* decks (noise bench deck B at tt, doc/failures.md). A nodeset only starts the iteration.
.nodeset v(ITL)=1.0
.ends lobuf
