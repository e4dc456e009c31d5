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
.ends lvlshift
