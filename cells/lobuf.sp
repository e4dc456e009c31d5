* lobuf: LO buffer of vicringmix (everything of the LO path outside the drawn core).
*   0 dBm from a 100 ohm differential source, matched into the bases of core's npn13G2 LO pair
*   (XQ1/XQ2 in core). The pair, driven hard, steers a tail mirrored from ITL; its collectors drive
*   the ring gates through series caps and a coil Lg across GA-GB that resonates the ring's gate
*   capacitance (step-up, review R1). The gate amplitude follows the tail current (IREF), not the
*   LO level: tail 580/5 x 100 uA -> ~12.4 mA gives ~0.50 V peak at each gate at tt.
* Ports:
*   LOP LON    LO input, 100 ohm differential source, 0 dBm; AC-coupled here (no DC on the pins)
*   LOBP LOBN  to core's LO pair bases (match output, base bias ~RAIL - 0.3 V)
*   LOCP LOCN  to core's LO pair collectors (coil loads to RAIL, series caps to the gates)
*   LOE        to core's LO pair joint emitters (tail sink, ~1.4 V at tt)
*   GA GB      ring gate nodes in core (DC at VG through core's rppd feeds; AC only from here)
*   ITL        100 uA sourced by biasgen (tracks IREF); 0 and pulled to VSS in power-down
*   RAIL       RAIL_LO from biasgen's header, VDD - 0.06 V when on, VSS in power-down; lobuf
*              draws ~12.5 mA from it (tail plus ~0.1 mA base divider)
*   VDD        not used by this cut (kept for the interface)
*   VSS        ground
.subckt lobuf LOP LON LOBP LOBN LOCP LOCN LOE GA GB ITL RAIL VDD VSS
* --- input match (high-pass L-section): the driven bases present about 13 - j26 ohm a side at
* 77 GHz, i.e. ~66 ohm || C. Lin across LOBP-LOBN (104 pH, 52 pH a side) over-resonates that C and
* the series caps (AC coupling, 6 x 6 um ~ 55 fF) bring 66 ohm down to 50 ohm a side: S11 ~ -15 dB.
XCap LOP LOBP cap_cmim w=6u l=6u
XCan LON LOBN cap_cmim w=6u l=6u
XLin LOBP LOBN coil l=104p
* --- base bias: divider from RAIL (~100 uA; dies with RAIL in power-down) puts VBB ~0.24 V under
* RAIL, then 3.2 kohm a base (50x the 66 ohm base node, no RF loading; ~10 uA base current).
* Base DC ~RAIL - 0.27 V: limits forward Vbc at the collector trough (<= 0.4 V at tt) and keeps
* Vce <= 1.3 V with swing at ff_m40C (cold Vbe pulls LOE down).
XRd1 RAIL VBB VSS rppd w=1u l=9u b=0
XRd2 VBB VSS VSS rppd w=1u l=85u b=0
XCbb VBB VSS cap_cmim w=18u l=18u
XRbp VBB LOBP VSS rppd w=0.5u l=6u b=0
XRbn VBB LOBN VSS rppd w=0.5u l=6u b=0
* --- collector loads: 150 pH coils to RAIL tune the collector capacitance; with the gate network
* the collector sees ~30 ohm a side: ~0.31 V swing at tt (<= 0.35 V).
XLcp LOCP RAIL coil l=150p
XLcn LOCN RAIL coil l=150p
* RAIL bypass (30 x 30 um, 1.4 pF): the coils' cold end and the 2fLO common-mode current return here.
XCrail RAIL VSS cap_cmim w=30u l=30u
* --- series caps collector -> gate (5.1 x 5.1 um, ~40 fF) with Lg across GA-GB (92 pH, 46 pH a
* side) resonating the ring's ~59 fF large-signal gate capacitance a side: an L-section stepping
* the collector (~30 ohm) up to the gate node (~140 ohm with the RF card's Rg): gate/collector ~1.6.
XCsp LOCP GA cap_cmim w=5.1u l=5.1u
XCsn LOCN GB cap_cmim w=5.1u l=5.1u
XLg GA GB coil l=92p
* --- neutralisation: with a tuned input (Lin) and a tuned output (Lcp/Lcn and the gate network)
* the pair's Cbc closed a loop that oscillated at 44 GHz, differentially, with no LO applied (seen
* in the wake bench once the rails came up). Cross-coupled caps of about the pair's Cbc cancel it:
* 3.65 x 3.65 um (20 fF) each; a kicked LO path then decays within 0.3 ns at tt.
XCnp LOCP LOBN cap_cmim w=3.65u l=3.65u
XCnn LOCN LOBP cap_cmim w=3.65u l=3.65u
* --- tail: sg13_hv (LOE ~1.2-1.7 V over corners), mirror of ITL, ratio 580/5 = 116 (~12.4 mA with
* the tail's higher Vds). L = 0.5 um; reference Vov ~0.25 V. Separate instances (matched pair).
XMr ITL ITL VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XMt LOE ITL VSS VSS sg13_hv_nmos w=580u l=0.5u ng=58
.ends lobuf
