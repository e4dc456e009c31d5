* core: the drawn core of vicringmix.
*   Cold-FET double-balanced ring of four sg13_lv nMOS (no drain-source bias), its rppd gate
*   feeds from VG, and the npn13G2 LO pair that pumps the gates through lobuf's network.
* Ports:
*   RFA RFB   ring RF input (from rfbuf's caps); DC at VCM set through the ring by ifamp's bias
*   IFA IFB   ring IF output (into ifamp's bases; ifamp's input bias puts them at VCM = 1.30 V)
*   GA GB     ring gate nodes (lobuf's series caps and its coil Lg across GA-GB drive them)
*   VG        ring gate bias, VCM + Vth(VSB = VCM) - 0.1 V from biasgen's replica (no DC load)
*   LOBP LOBN LO pair bases (lobuf's input match and base bias)
*   LOCP LOCN LO pair collectors (lobuf's loads to its rail)
*   LOE       LO pair joint emitters (lobuf's tail sink)
*   VSS       ground; ring bulk and HBT substrate
* Ring: M1 RFA-IFA and M3 RFB-IFB gated by GA; M2 RFA-IFB and M4 RFB-IFA gated by GB.
* Each device is 4 separate instances of w = 5 um, ng = 2 (the reference's 8 x 2.5 um fingers,
* L minimum): small gate area keeps the gate corner (1) and Zon/Zoff cutoff (6) above 77 GHz,
* 8 fingers put Rg (8) near its floor, W = 20 um is the paper's linearity range.
* rfmode=1: the kit's RF card (gate sheet and per-instance gate resistance, NQS); see review R2.
.subckt core RFA RFB IFA IFB GA GB VG LOBP LOBN LOCP LOCN LOE VSS
* M1: RFA-IFA, gate GA
XM1a RFA GA IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1b RFA GA IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1c RFA GA IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1d RFA GA IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
* M2: RFA-IFB, gate GB
XM2a RFA GB IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM2b RFA GB IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM2c RFA GB IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM2d RFA GB IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
* M3: RFB-IFB, gate GA
XM3a RFB GA IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM3b RFB GA IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM3c RFB GA IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM3d RFB GA IFB VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
* M4: RFB-IFA, gate GB
XM4a RFB GB IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM4b RFB GB IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM4c RFB GB IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM4d RFB GB IFA VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
* Gate feeds, one beside each device: 4.2 kohm each (2.1 kohm a gate node) is > 30x the
* gate node's parallel loss (~60 ohm at 77 GHz), so they load the LO by < 3 %; VG draws no DC.
XR1 VG GA VSS rppd w=0.5u l=8u b=0
XR2 VG GB VSS rppd w=0.5u l=8u b=0
XR3 VG GA VSS rppd w=0.5u l=8u b=0
XR4 VG GB VSS rppd w=0.5u l=8u b=0
* LO pair: Nx = 8 puts peak fT (~345 GHz) at 17-26 mA, so the fully-on device at the whole
* 18 mA tail stays fast; larger Nx only adds Cpi at the crossing.
XQ1 LOCP LOBP LOE VSS npn13G2 Nx=8
XQ2 LOCN LOBN LOE VSS npn13G2 Nx=8
.ends core
