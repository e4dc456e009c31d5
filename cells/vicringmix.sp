* vicringmix: analog top of the 77 GHz zero-IF down-converter. Instances only; benches
* .include this file. It reads its leaf cells' files below; signoff drops the definitions of
* the cells that a configuration lists and supplies its own (schematic or extracted), so a
* configuration that lists only the core still simulates the whole chain.
* Ports: VDD VSS (2.5 V), VDDD (1.2 V logic supply), RFP RFN (RF in, 100 ohm diff),
*        LOP LON (LO in, 0 dBm, 100 ohm diff), IFP IFN (IF out, 100 ohm || 0.3 pF a side),
*        IREF (50 uA sunk), BIAS_EN CLAMP (1.2 V from the sequencer seq.sv)
.include coil.sp
.include lvlshift.sp
.include biasgen.sp
.include rfbuf.sp
.include lobuf.sp
.include core.sp
.include ifamp.sp
.subckt vicringmix VDD VSS VDDD RFP RFN LOP LON IFP IFN IREF BIAS_EN CLAMP
XLSB BIAS_EN BIASENH VDDD VDD VSS lvlshift
XLSC CLAMP CLAMPH VDDD VDD VSS lvlshift
XBG IREF BIASENH ITL ITI VBCE VBCB VCM VG RAIL_RF RAIL_LO RAIL_IF VDD VSS biasgen
XRF RFP RFN RFA RFB VBCE VBCB VCM RAIL_RF VSS rfbuf
XLO LOP LON LOBP LOBN LOCP LOCN LOE GA GB ITL RAIL_LO VDD VSS lobuf
XCORE RFA RFB IFA IFB GA GB VG LOBP LOBN LOCP LOCN LOE VSS core
XIF IFA IFB IFP IFN VCM ITI CLAMPH RAIL_IF VSS ifamp
.ends vicringmix
