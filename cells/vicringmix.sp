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
* The drawn core's own routes from its edge to its devices: a series L (XLK_*, wire with kc=0)
* stays when the extracted core replaces the schematic (C-only extraction has no inductance);
* their capacitance (XCK_*, wirec) goes with it: drop every XCK_* line then.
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

* ---- 77 GHz routes between blocks (TopMetal2 over the Metal1 plane)
* RF pins to rfbuf's input caps: 20 um, 18 um wide (49 ohm line)
XW_RFP RFP RFP_R VSS wire len=20 w=18 lay=7
XW_RFN RFN RFN_R VSS wire len=20 w=18 lay=7
* rfbuf's coupling caps to the core's west edge: 40 um, 4 um wide
XW_RFA RFA_R RFA_K VSS wire len=40 w=4 lay=7
XW_RFB RFB_R RFB_K VSS wire len=40 w=4 lay=7
* LO pins to lobuf's input line: 20 um, 18 um wide
XW_LOP LOP LOP_L VSS wire len=20 w=18 lay=7
XW_LON LON LON_L VSS wire len=20 w=18 lay=7
* lobuf's match to the core's south edge (LO pair bases): 20 um, 3 um wide
XW_LOBP LOBP_L LOBP_K VSS wire len=20 w=3 lay=7
XW_LOBN LOBN_L LOBN_K VSS wire len=20 w=3 lay=7
* LO pair collectors to lobuf's coils and series caps: 20 um, 3 um wide
XW_LOCP LOCP_L LOCP_K VSS wire len=20 w=3 lay=7
XW_LOCN LOCN_L LOCN_K VSS wire len=20 w=3 lay=7
* series caps and Lg to the core's gate ports: 20 um, 3 um wide
XW_GA GA_L GA_K VSS wire len=20 w=3 lay=7
XW_GB GB_L GB_K VSS wire len=20 w=3 lay=7
* tail to the LO pair's joint emitters (2fLO common mode): 20 um of TopMetal1, 10 um wide
XW_LOE LOE_L LOE_K VSS wire len=20 w=10 lay=6

* ---- the core's own routes, edge to devices: series L (kept after extraction) ...
XLK_RFA RFA_K RFA VSS wire len=20 w=2 lay=5 kc=0
XLK_RFB RFB_K RFB VSS wire len=20 w=2 lay=5 kc=0
XLK_LOBP LOBP_K LOBP VSS wire len=15 w=2 lay=5 kc=0
XLK_LOBN LOBN_K LOBN VSS wire len=15 w=2 lay=5 kc=0
XLK_LOCP LOCP_K LOCP VSS wire len=15 w=2 lay=5 kc=0
XLK_LOCN LOCN_K LOCN VSS wire len=15 w=2 lay=5 kc=0
XLK_GA GA_K GA VSS wire len=25 w=2 lay=5 kc=0
XLK_GB GB_K GB VSS wire len=25 w=2 lay=5 kc=0
XLK_LOE LOE_K LOE VSS wire len=8 w=6 lay=5 kc=0
XLK_IFA IFA IFA_K VSS wire len=20 w=2 lay=5 kc=0
XLK_IFB IFB IFB_K VSS wire len=20 w=2 lay=5 kc=0
XLK_VG VG_K VG VSS wire len=20 w=1 lay=5 kc=0
* ---- ... and their capacitance (dropped when the extracted core carries it)
XCK_RFA RFA VSS wirec len=20 w=2 lay=5
XCK_RFB RFB VSS wirec len=20 w=2 lay=5
XCK_LOBP LOBP VSS wirec len=15 w=2 lay=5
XCK_LOBN LOBN VSS wirec len=15 w=2 lay=5
XCK_LOCP LOCP VSS wirec len=15 w=2 lay=5
XCK_LOCN LOCN VSS wirec len=15 w=2 lay=5
XCK_GA GA VSS wirec len=25 w=2 lay=5
XCK_GB GB VSS wirec len=25 w=2 lay=5
XCK_LOE LOE VSS wirec len=8 w=6 lay=5
XCK_IFA IFA VSS wirec len=20 w=2 lay=5
XCK_IFB IFB VSS wirec len=20 w=2 lay=5
XCK_VG VG VSS wirec len=20 w=1 lay=5

* ---- IF routes: ring to ifamp on Metal5, ifamp to the IF pins on TopMetal1 (0.7 ohm)
XW_IFA IFA_K IFA_I VSS wire len=20 w=2 lay=5
XW_IFB IFB_K IFB_I VSS wire len=20 w=2 lay=5
XW_IFP IFP_I IFP VSS wire len=160 w=4 lay=6
XW_IFN IFN_I IFN VSS wire len=160 w=4 lay=6

* ---- bias and control routes from biasgen and the level shifters (Metal5, Metal3, rails on
* TopMetal1)
XW_VG VG_B VG_K VSS wire len=150 w=1 lay=5
XW_VCMR VCM VCM_R VSS wire len=150 w=2 lay=5
XW_VCMI VCM VCM_I VSS wire len=200 w=2 lay=5
XW_VBCE VBCE_B VBCE VSS wire len=120 w=1 lay=5
XW_VBCB VBCB_B VBCB VSS wire len=120 w=2 lay=5
XW_ITL ITL_B ITL VSS wire len=300 w=1 lay=5
XW_ITI ITI_B ITI VSS wire len=200 w=1 lay=5
XW_RRF RAIL_RF RAIL_RF_R VSS wire len=150 w=20 lay=6
XW_RLO RAIL_LO RAIL_LO_L VSS wire len=300 w=20 lay=6
XW_RIF RAIL_IF RAIL_IF_I VSS wire len=150 w=20 lay=6
XW_BEN BIASENH BIASENH_B VSS wire len=100 w=0.5 lay=3
XW_CLH CLAMPH CLAMPH_I VSS wire len=250 w=0.5 lay=3
.ends vicringmix
