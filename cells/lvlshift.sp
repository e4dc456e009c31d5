* lvlshift -- 1.2 V logic to 2.5 V control level shifter of vicringmix (IHP SG13G2)
*
*   IN    in   1.2 V CMOS (VDDD domain, from seq): one sg13_lv inverter input (~3 fF)
*   OUT   out  2.5 V CMOS, OUT = IN (non-inverting); drives biasgen's BIASENH or
*              ifamp's CLAMPH (tens of fF; 1.2u/2.4u final stage)
*   VDDD  supply 1.08-1.32 V (logic supply), VDD supply 2.375-2.625 V, VSS 0
*
* Input inverter on VDDD (sg13_lv) makes INB; IN and INB drive the sg13_hv nMOS
* pull-downs of a cross-coupled sg13_hv PMOS latch. Latch nodes: LATQ follows IN,
* LATQB is its complement. OUT is buffered from LATQ by two inverters on VDD;
* LATQB carries an identical dummy buffer input, so both latch nodes see the same
* load. No static current in either state (leakage only).
* VDDD-present detector (VDD domain): with VDDD below its threshold both IN and INB are
* low, so the latch alone would keep any state, a metastable one included (review findings
* X4, Y1). DET is high then and XNR, its gate on DET, holds LATQ low, so OUT is low at DC
* whatever the latch held; once VDDD is up DET is low and XNR is off. (DET through two
* inverters and a latch of its own, the first cut, made the chain's operating point fail at three
* corners of five: in ngspice's gmin stepping the inverters' nodes start low, the hold came on and
* the chain was off half way through the search; design failures.) DET is pulled up from VDD through the
* diode XPD1 and XPD2, whose gate is VDDD: with VDDD up the pair shares only VDD - VDDD
* (1.3 V), so both sit near or under threshold and pass a few nA (ff_2v625_125C) while XNDT
* holds DET low; with VDDD at 0 V XPD2's gate is 1.9-2.1 V under DR and it pulls DET up to
* about DR, a threshold under VDD, where it drives only XNR's gate. So no divider and no ratioed
* fight once VDDD is up; with VDDD absent the current is leakage once DET has risen. Figures: the design
* review's case and the design failures' note "Off without the logic supply".
* Sizing: the pull-downs get only VDDD (1.08 V at ss, -40 C) of gate drive on an
* sg13_hv nMOS (Vth ~ 0.75 V there), so they are 8u wide and the latch PMOS are
* weak (1u/0.8u): a pull-down beats its PMOS by > 5x at ss_2v375_m40C.

.subckt lvlshift IN OUT VDDD VDD VSS
* input inverter, 1.2 V domain (thin oxide, every terminal <= 1.32 V)
XNI INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPI INB IN VDDD VDDD sg13_lv_pmos w=2u l=0.13u
* pull-downs (thick oxide: drains swing to VDD)
XND1 LATQB IN  VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XND2 LATQ  INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* cross-coupled latch, weak so the pull-downs win
XPL1 LATQB LATQ  VDD VDD sg13_hv_pmos w=1u l=0.8u
XPL2 LATQ  LATQB VDD VDD sg13_hv_pmos w=1u l=0.8u
* output buffer from LATQ (OUT = IN); dummy input on LATQB for symmetry
XNB1 OBN LATQ VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XPB1 OBN LATQ VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XNB2 OUT OBN VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XPB2 OUT OBN VDD VDD sg13_hv_pmos w=2.4u l=0.4u
XNBD DUMN LATQB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XPBD DUMN LATQB VDD VDD sg13_hv_pmos w=1.2u l=0.4u
* VDDD-present detector, every device sg13_hv (DET and DR swing to VDD)
* XPD1: diode from VDD, drops DR about one PMOS threshold so XPD2 is subthreshold with VDDD up
*   (min width, max length of the kit's cell: the least current where XPD2 still conducts)
XPD1 DR DR VDD VDD sg13_hv_pmos w=0.3u l=10u
* XPD2: gate on VDDD; pulls DET up (tens of nA into a few fF) only when VDDD is low
XPD2 DET VDDD DR VDD sg13_hv_pmos w=0.3u l=10u
* XNDT: gate on VDDD; holds DET low once VDDD is up (it has nothing to fight there)
XNDT DET VDDD VSS VSS sg13_hv_nmos w=1u l=0.45u
* XNR: the detector's hold on the output: with DET high, LATQ low (OUT low), LATQB high;
*   twice the latch PMOS XPL2's width at about half its length, so once DET passes its
*   threshold it flips the latch, which then regenerates; off with VDDD up
XNR LATQ DET VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends lvlshift
