* vicringmix: analog top of the 77 GHz zero-IF down-converter. Instances only; benches
* .include this file. It reads its leaf cells' files below; signoff drops the definitions of
* the cells that a configuration lists and supplies its own (schematic or extracted), so a
* configuration that lists only the core still simulates the whole chain.
* Ports: VDD VSS (2.5 V), VDDD (1.2 V logic supply), RFP RFN (RF in, 100 ohm diff),
*        LOP LON (LO in, 0 dBm, 100 ohm diff), IFP IFN (IF out, 100 ohm || 0.3 pF a side),
*        IREF (50 uA sunk), BIAS_EN CLAMP (1.2 V from the sequencer seq.sv)
* Routes between the blocks carry the estimated loads of the floor plan (cell wire: C, series L
* and R; floor plan document, "Routes between blocks"). Net names: the core's pins keep the
* block names (RFA, GA, LOCP, ...: the devices' side, probed by the benches); a route's far end
* adds _R (rfbuf), _L (lobuf), _I (ifamp), _B (biasgen) and _K (the core's edge).
* The drawn core's own routes from its edge to its devices: their series L (XLK_*, wire with
* kc=0) stays here, since the core's extraction is capacitance only; their capacitance is the
* extracted core's (every bench simulates it), so the top carries none (the floor plan's XCK_*
* estimates are gone). A run on the schematic core (signoff sim --schematic) lacks that wiring.
.include coil.sp
.include wire.sp
.include lvlshift.sp
.include biasgen.sp
.include rfbuf.sp
.include lobuf.sp
.include core.sp
.include ifamp.sp
.subckt vicringmix VDD VSS VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP
XLSB BIAS_EN BIASENH VDDD VDD VSS lvlshift
XLSC CLAMP CLAMPH VDDD VDD VSS lvlshift
XBG IREF BIASENH_B ITL_B ITI_B VBCE_B VBCB_B VCM VG_B RAIL_RF RAIL_LO RAIL_IF VDD VSS biasgen
XRF RFP_R RFN_R RFA_R RFB_R VBCE VBCB VCM_R RAIL_RF_R VSS rfbuf
XLO LOP_L LON_L LOBP_L LOBN_L LOCP_L LOCN_L LOE_L GA_L GB_L ITL RAIL_LO_L VDD VSS lobuf
XCORE RFA RFB IFA IFB GA GB VG LOBP LOBN LOCP LOCN LOE VSS core
XIF IFA_I IFB_I IFP_I IFN_I VCM_I ITI CLAMPH_I RAIL_IF_I VSS ifamp

* ---- 77 GHz routes between blocks, as drawn in the macro's floor plan (layout/macro.tcl, make
* floorplan; doc/floorplan.md). Each route's line "XW_name: block.port edge, block.port edge"
* names the ports it joins and their edges; make floorplan checks every route's length (within
* 2 %), width and layer, and those ports and edges, against the drawing.
* RF pins (west and east edges) to rfbuf's halves: 35 um, 18 um wide (49 ohm lines)
* XW_RFP: PIN.RFP west, XRF.RFP west
* XW_RFN: PIN.RFN east, XRF.RFN east
XW_RFP RFP RFP_R VSS wire len=35 w=18 lay=7
XW_RFN RFN RFN_R VSS wire len=35 w=18 lay=7
* rfbuf's coupling caps (the halves' inner edges) to the core's RF ports: 40 um, 4 um wide
* XW_RFA: XRF.RFA east, XCORE.RFA west
* XW_RFB: XRF.RFB west, XCORE.RFB east
XW_RFA RFA_R RFA_K VSS wire len=40 w=4 lay=7
XW_RFB RFB_R RFB_K VSS wire len=40 w=4 lay=7
* LO pins (north edge) to lobuf's input line: 20 um, 18 um wide
* XW_LOP: PIN.LOP north, XLO.LOP north
* XW_LON: PIN.LON north, XLO.LON north
XW_LOP LOP LOP_L VSS wire len=20 w=18 lay=7
XW_LON LON LON_L VSS wire len=20 w=18 lay=7
* lobuf's match (its north part) to the core's north edge (LO pair bases, joint emitters):
* 5 um of TopMetal1 at the ports' width and pitch (1.64 um, 3.3 um)
* XW_LOBP: XLO.LOBP south, XCORE.LOBP north
* XW_LOBN: XLO.LOBN south, XCORE.LOBN north
* XW_LOE: XLO.LOE south, XCORE.LOE north
XW_LOBP LOBP_L LOBP_K VSS wire len=5 w=1.64 lay=6
XW_LOBN LOBN_L LOBN_K VSS wire len=5 w=1.64 lay=6
XW_LOE LOE_L LOE_K VSS wire len=5 w=1.64 lay=6
* LO pair collectors and the ring's gates to lobuf's arms beside the core: 5 um at the ports'
* layers and widths (collectors TopMetal1 1.64 um; GA TopMetal1, GB TopMetal2, 2 um)
* XW_LOCP: XLO.LOCP east, XCORE.LOCP west
* XW_LOCN: XLO.LOCN west, XCORE.LOCN east
* XW_GA: XLO.GA east, XCORE.GA west
* XW_GB: XLO.GB west, XCORE.GB east
XW_LOCP LOCP_L LOCP_K VSS wire len=5 w=1.64 lay=6
XW_LOCN LOCN_L LOCN_K VSS wire len=5 w=1.64 lay=6
XW_GA GA_L GA_K VSS wire len=5 w=2 lay=6
XW_GB GB_L GB_K VSS wire len=5 w=2 lay=7

* ---- the core's own routes, port to devices: series L and R (wire, kc=0), drawn as in
* layout/core.tcl, which writes them as drawn into build/layout/core_routes.txt (make floorplan
* checks these lines against it: length within 2 %, width, layer). Where a route feeds several devices
* along its length, len is its current-weighted length, sum of segment length x (segment
* current / port current)^2 over the segments between taps, each device drawing an equal share
* (same stored energy as the distributed route); parallel branches and the K = 4 row tracks are
* counted the same way. Not here: the LO pair's emitter-to-emitter route inside the core (2 x
* (3.4 um Metal2 + 4.7 um Metal4), about 8 pH in the pair's differential loop), since both
* emitters are one net in the extracted core; mutual inductance of the stacked GA/GB bars.
* RFA, RFB: TopMetal2 2 um wide, 2.5 um to the strap's stack; Metal3 strap 2 um wide fed at its
* middle (rows at -4.5, -0.9, 2.7, 6.3 um: 1.35 um weighted); four Metal2 row tracks 0.37 um
* wide, each fed at the strap (four RF vias a row, 5.1 to 11.3 um: 1.91 um weighted in all)
XLK_RFA RFA_K RFA_K1 VSS wire len=2.5 w=2 lay=7 kc=0
XLK_RFA_2 RFA_K1 RFA_K2 VSS wire len=1.35 w=2 lay=3 kc=0
XLK_RFA_3 RFA_K2 RFA VSS wire len=1.91 w=0.37 lay=2 kc=0
XLK_RFB RFB_K RFB_K1 VSS wire len=2.5 w=2 lay=7 kc=0
XLK_RFB_2 RFB_K1 RFB_K2 VSS wire len=1.35 w=2 lay=3 kc=0
XLK_RFB_3 RFB_K2 RFB VSS wire len=1.91 w=0.37 lay=2 kc=0
* LOBP, LOBN: TopMetal1 1.64 um wide, 2.5 um to the base stack; Metal1 0.24 um wide, 5.4 um to
* the kit cell's base rail, then the rail (0.24 um, 14.9 um, fed at its end: 1/3 weighted)
XLK_LOBP LOBP_K LOBP_K1 VSS wire len=2.5 w=1.64 lay=6 kc=0
XLK_LOBP_2 LOBP_K1 LOBP VSS wire len=10.4 w=0.24 lay=1 kc=0
XLK_LOBN LOBN_K LOBN_K1 VSS wire len=2.5 w=1.64 lay=6 kc=0
XLK_LOBN_2 LOBN_K1 LOBN VSS wire len=10.4 w=0.24 lay=1 kc=0
* LOCP, LOCN: TopMetal1 1.64 um wide, 4.7 um to the collector strip, then the strip fed at its
* middle with taps there and 5.2 um either way (1.16 um weighted)
XLK_LOCP LOCP_K LOCP VSS wire len=5.86 w=1.64 lay=6 kc=0
XLK_LOCN LOCN_K LOCN VSS wire len=5.86 w=1.64 lay=6 kc=0
* GA: bar TopMetal1 2 um wide, 10.7 um from the west end to the GA line; the line (TopMetal1
* 1.64 um wide) feeds four gate tracks 4.2 to 17.9 um south of the bar (8.04 um weighted); the
* Metal2 gap tracks 0.3 um wide (up to 2.6 um: 0.22 um weighted)
XLK_GA GA_K GA_K1 VSS wire len=10.71 w=2 lay=6 kc=0
XLK_GA_2 GA_K1 GA_K2 VSS wire len=8.04 w=1.64 lay=6 kc=0
XLK_GA_3 GA_K2 GA VSS wire len=0.215 w=0.3 lay=2 kc=0 rx={rx_gate}
* GB: bar TopMetal2 2 um wide from the east end, 7.2 um to the east GB line and 14.2 um to the
* west one; each line (TopMetal2 2 um wide) feeds two gate tracks, 7.1 and 10.7 um (east), 11.4
* and 15.0 um (west) from the bar: 14.02 um weighted for bar and lines; Metal2 gap tracks (up
* to 6.1 um: 0.88 um weighted)
XLK_GB GB_K GB_K1 VSS wire len=14.02 w=2 lay=7 kc=0
XLK_GB_2 GB_K1 GB VSS wire len=0.88 w=0.3 lay=2 kc=0 rx={rx_gate}
* LOE (the 2fLO common mode): TopMetal1 1.64 um wide, 4.7 um to the emitter bar; Metal4 bar
* 0.8 um wide, 4.7 um to each emitter (two branches: 2.35 um); Metal2 1.555 um wide, 3.4 um to
* each emitter strip and the strip itself (14.9 um fed at its end): 4.2 um weighted
XLK_LOE LOE_K LOE_K1 VSS wire len=4.7 w=1.64 lay=6 kc=0
XLK_LOE_2 LOE_K1 LOE_K2 VSS wire len=2.35 w=0.8 lay=4 kc=0
XLK_LOE_3 LOE_K2 LOE VSS wire len=4.2 w=1.555 lay=2 kc=0
* IFA, IFB: Metal3 strap 0.5 um wide from the south edge, 30.4 um to the highest row's IF track,
* four rows 18.5 to 29.3 um from the port (21.9 um weighted; IFB's tracks lie 0.62 um lower in
* each row: 21.3 um); Metal2 row tracks (0.32 um weighted)
XLK_IFA IFA IFA_K1 VSS wire len=0.32 w=0.37 lay=2 kc=0
XLK_IFA_2 IFA_K1 IFA_K VSS wire len=21.9 w=0.5 lay=3 kc=0
XLK_IFB IFB IFB_K1 VSS wire len=0.32 w=0.37 lay=2 kc=0
XLK_IFB_2 IFB_K1 IFB_K VSS wire len=21.31 w=0.5 lay=3 kc=0
* Gate resistance (review W2): the card's RGO (40 ohm) counts once an instance, so a drawn
* instance (ng = 2) carries 40 ohm and its extraction, two one-finger devices, 40 || 40 = 20 ohm:
* 20 ohm lost an instance, 8 instances on a gate node in parallel, 20/8 = 2.5 ohm in series with
* the devices' gates if each instance's gate were one lumped node. That 2.5 ohm sits behind the
* node's wiring capacitance (26.8 fF GA, 27.2 fF GB, extracted) in parallel with the devices'
* 31.6 fF (58.4 fF in all at 77 GHz), so at the port it is 2.5 x (31.6/58.4)^2 = 0.73 ohm (rx of
* XLK_GA_3 and XLK_GB_2). make gate-z (doc/gate_z.md): with it the extracted core's gate
* impedance at 77 GHz is within 2 % of the drawn instances' on the extracted nets; 2.5 ohm at the
* port would put 55 % on the real part. A run on the schematic core (signoff sim --schematic)
* carries these 0.73 ohm too (--at rx_gate=0 takes them out). rx_gate is set in cells/wire.sp,
* which every bench's netlist carries.
* VG (DC): Metal2 bus 0.3 um wide from the west edge over the four rppd far ends (9.7 um
* weighted)
XLK_VG VG_K VG VSS wire len=9.7 w=0.3 lay=2 kc=0

* ---- IF routes: the ring to ifamp (5 um of Metal3 at the ports' width), ifamp to the IF pins
* on the east edge (170 um of TopMetal2, 4 um wide, 0.6 ohm)
* XW_IFA: XCORE.IFA south, XIF.IFA north
* XW_IFB: XCORE.IFB south, XIF.IFB north
* XW_IFP: XIF.IFP east, PIN.IFP east
* XW_IFN: XIF.IFN east, PIN.IFN east
XW_IFA IFA_K IFA_I VSS wire len=5 w=0.5 lay=3
XW_IFB IFB_K IFB_I VSS wire len=5 w=0.5 lay=3
XW_IFP IFP_I IFP VSS wire len=170 w=4 lay=7
XW_IFN IFN_I IFN VSS wire len=170 w=4 lay=7

* ---- bias and control routes from biasgen (south) and the level shifters (Metal5, Metal3,
* rails on TopMetal1); lobuf's tail reference and rail run up the macro's west side to lobuf's
* north part. rfbuf's halves each take their own route from biasgen (drawn XW_name to the west
* half, XW_name_2 to the east), both ending on rfbuf's one port: one wire with n=2 (two equal
* routes in parallel); two wire instances in parallel between the same nets made the operating
* point fail with KLU at ss_2v375_m40C (design failures).
* XW_VG: XBG.VG north, XCORE.VG west
* XW_VCMR: XBG.VCM north, XRF.VCM south
* XW_VCMR_2: XBG.VCM north, XRF.VCM south
* XW_VCMI: XBG.VCM north, XIF.VCM south
* XW_VBCE: XBG.VBCE north, XRF.VBCE south
* XW_VBCE_2: XBG.VBCE north, XRF.VBCE south
* XW_VBCB: XBG.VBCB north, XRF.VBCB south
* XW_VBCB_2: XBG.VBCB north, XRF.VBCB south
* XW_ITL: XBG.ITL west, XLO.ITL west
* XW_ITI: XBG.ITI north, XIF.ITI south
* XW_RRF: XBG.RAIL_RF north, XRF.RAIL south
* XW_RRF_2: XBG.RAIL_RF north, XRF.RAIL south
* XW_RLO: XBG.RAIL_LO west, XLO.RAIL west
* XW_RIF: XBG.RAIL_IF north, XIF.RAIL south
* XW_BEN: XLSB.OUT south, XBG.BIASENH north
* XW_CLH: XLSC.OUT east, XIF.CLAMPH west
XW_VG VG_B VG_K VSS wire len=198.9 w=1 lay=5
XW_VCMR VCM VCM_R VSS wire len=35 w=2 lay=5 n=2
XW_VCMI VCM VCM_I VSS wire len=5 w=2 lay=5
XW_VBCE VBCE_B VBCE VSS wire len=35 w=1 lay=5 n=2
XW_VBCB VBCB_B VBCB VSS wire len=35 w=2 lay=5 n=2
XW_ITL ITL_B ITL VSS wire len=505.71 w=1 lay=5
XW_ITI ITI_B ITI VSS wire len=5 w=1 lay=5
XW_RRF RAIL_RF RAIL_RF_R VSS wire len=35 w=10 lay=6 n=2
XW_RLO RAIL_LO RAIL_LO_L VSS wire len=410.71 w=20 lay=6
XW_RIF RAIL_IF RAIL_IF_I VSS wire len=5 w=20 lay=6
XW_BEN BIASENH BIASENH_B VSS wire len=5 w=0.5 lay=3
XW_CLH CLAMPH CLAMPH_I VSS wire len=10.29 w=0.5 lay=3
.ends vicringmix
