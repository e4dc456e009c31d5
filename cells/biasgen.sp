* biasgen -- bias generator and power-down control of vicringmix (IHP SG13G2)
*
* Makes every bias of the macro from one 50 uA reference and powers it all down.
*   IREF     in   sinks the 50 uA reference (bench: PMOS-compliant source from VDD).
*                 Sits near 0.98 V when on; pulled to VDD in power-down so the
*                 reference source delivers nothing.
*   BIASENH  in   2.5 V logic from lvlshift, high = on. One gate load (~10 fF).
*   ITL ITI VBCE  out  each sources 100 uA (x IREF/50 uA) into the receiving block's
*                 diode to VSS; compliance 0.6-1.5 V; pulled to VSS in power-down.
*   VBCB     out  RAIL_RF - 0.45 V: 2.25 kohm from RAIL_RF carrying a 200 uA sink.
*                 Source impedance 2.25 kohm: a load of I draws a further 2.25k*I.
*                 On-cell bypass 4 pF to RAIL_RF + 0.9 pF to VSS (the DC ratio),
*                 so VBCB follows rail edges; rfbuf should split any local bypass
*                 the same way (about 4.5:1 rail:VSS), total <= 30 pF (tau <= 70 ns).
*   VCM      out  0.52*VDD (1.30 V at 2.5 V) from a rppd ratio, buffered by an
*                 open-loop pMOS follower (250 uA standing current, about 0.3 kohm);
*                 sources or sinks 100 uA. 5 pF on-cell decoupling. 0 V in power-down.
*   VG       out  VCM + Vgs of the ring replica at its unit current (= Vth(VSB=VCM)
*                 - 0.1 V at tt), buffered by a matched pMOS level-shift/follower
*                 pair; no DC load expected; 1 pF on-cell. 0 V in power-down.
*   RAIL_RF RAIL_LO RAIL_IF  out  VDD through sg13_hv PMOS headers (12/18/12 mA at
*                 <= 60 mV drop, every corner); each pulled to VSS in power-down.
*   VDD VSS  supply 2.5 V +-5 %.
*
* Sequencing (all on VDD, sg13_hv logic; no static current in either state):
*   BON  (mirrors, tails, VCM, VBCB sink): rises at once with BIASENH, falls
*        about 8 ns after it (RC on DS, set fast by a PMOS).
*   RON  (headers on, rail pull-downs off): rises about 70 ns after BIASENH
*        (RC on DL) once tails and VCM are up, then soft-starts the rails over
*        ~15 ns; falls at once (DL reset by an nMOS). So a rail is only up while
*        its tail flows, and HBT Vce stays near its DC value through both edges.
*   A    (VG path: replica feed and VG source): rises with BON, so VG comes up
*        with VCM (the replica bounds VG - VCM); falls with RON, so VG falls
*        ~8 ns before VCM. A clamp keeps VG >= VCM - ~0.9 V at all times.
* Power-down: headers off and rails to VSS, IREF to VDD, master cut and both
*   mirror gate lines clamped, tails/VCM/VG/VGR to VSS, divider open.
* No feedback loop and no self-biased cell: every current is a mirror of IREF.

.subckt biasgen IREF BIASENH ITL ITI VBCE VBCB VCM VG RAIL_RF RAIL_LO RAIL_IF VDD VSS

* ---------------- control logic (2.5 V, sg13_hv) ----------------
* input buffer: one small gate on BIASENH
XIA  BIASENH AB VDD VSS biasgen_inv wn=1u wp=2u ; input buffer, one small gate on BIASENH
XIB  AB A VDD VSS biasgen_inv wn=2u wp=4u ; A = BIASENH, restored
* long delay for RON rise: 96.6 kohm x 1 pF, 0.69 RC ~ 70 ns; reset at once by MDLR
XRL  A DL VSS rppd w=0.5u l=190u b=0 ; 96.6 kohm of the RON delay
XCL  DL VSS cap_cmim w=25.8u l=25.8u ; 1 pF of the RON delay
XMDLR DL AB VSS VSS sg13_hv_nmos w=2u l=0.45u ; resets DL at once when BIASENH falls
* short delay for BON fall: 22.5 kohm x 0.5 pF, ~8 ns; set at once by MDSS
XRS  A DS VSS rppd w=1u l=85u b=0 ; 22.5 kohm of the BON-fall delay
XCS  DS VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF of the BON-fall delay
XMDSS DS AB VDD VDD sg13_hv_pmos w=2u l=0.4u ; sets DS at once when BIASENH rises
* RONB = not(A and DL): high = rails off; BONB = not(A or DS): high = bias off
XNRON A DL RONB VDD VSS biasgen_nand2 wn=6u wp=6u ; RONB = not(A and DL)
XIRON RONB RON VDD VSS biasgen_inv wn=2u wp=4u ; RON
XNBON A DS BONB VDD VSS biasgen_nor2 wn=2u wp=4u ; BONB = not(A or DS)
XIBON BONB BON VDD VSS biasgen_inv wn=4u wp=8u ; BON
* header gate drivers, HG high = header off. Off: strong pull-up (1-2 ns into
* the 6-9 pF gate) so a rail collapses before the tails stop. On: a weak nMOS
* (L = 5 um, about 0.1 mA) discharges HG (soft start), and the Miller plateau
* ramps the rail over tens of ns. With L = 1 um the rail rose 1.75 V in 5 ns,
* faster than the LO pair's base bias (RC of about 2 ns) could follow, and the
* LO pair saw Vce = 1.72 V at wake (wake bench, tt). Not a mirror of IREF: its
* drain swing kicked NI and upset the tails by 12 %.
XIH1  RONB H1 VDD VSS biasgen_inv wn=6u wp=12u ; drives the three header pull-ups
XPHRF HGRF H1 VDD VDD sg13_hv_pmos w=40u l=0.4u ; header-off pull-up, 1-2 ns into the gate
XNHRF HGRF RON VSS VSS sg13_hv_nmos w=2u l=5u ; soft-start pull-down (weak, L = 5 um)
XPHLO HGLO H1 VDD VDD sg13_hv_pmos w=60u l=0.4u ; header-off pull-up
XNHLO HGLO RON VSS VSS sg13_hv_nmos w=3u l=5u ; soft-start pull-down (weak, L = 5 um)
XPHIF HGIF H1 VDD VDD sg13_hv_pmos w=40u l=0.4u ; header-off pull-up
XNHIF HGIF RON VSS VSS sg13_hv_nmos w=2u l=5u ; soft-start pull-down (weak, L = 5 um)

* ---------------- headers and rail pull-downs ----------------
* Ron*W = 8.8 ohm*mm at ss_2v375_125C (worst), 6.7 at ss_2v375_m40C, L = 0.4u (min)
* RF/IF: 12 mA -> 2.2 mm gives <= 48 mV; LO: 18 mA -> 3.2 mm gives <= 50 mV.
XHRF RAIL_RF HGRF VDD VDD sg13_hv_pmos w=2200u l=0.4u ng=220 ; RF rail header, 12 mA at <= 48 mV
XHLO RAIL_LO HGLO VDD VDD sg13_hv_pmos w=3200u l=0.4u ng=320 ; LO rail header, 18 mA at <= 50 mV
XHIF RAIL_IF HGIF VDD VDD sg13_hv_pmos w=2200u l=0.4u ng=220 ; IF rail header, 12 mA at <= 48 mV
* pull-downs, driven by logic (RONB), not by the slow HG: ~1.5 mA each at 0.3 V;
* empty a rail's decoupling and hold it at 0 V
XDRF RAIL_RF RONB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; RAIL_RF pull-down
XDLO RAIL_LO RONB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; RAIL_LO pull-down
XDIF RAIL_IF RONB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; RAIL_IF pull-down

* ---------------- reference input and nMOS master ----------------
* series switch: 1.6 V overdrive, < 5 mV drop at 50 uA; cuts the diode in power-down
XSWI IREF BON NI VSS sg13_hv_nmos w=10u l=0.45u ; reference switch
* IREF to VDD in power-down: the reference then sees 0 V and delivers nothing
XPUI IREF BON VDD VDD sg13_hv_pmos w=2u l=0.4u ; IREF pull-up in power-down
* master diode: two 10u/2u units, 25 uA each (Vgs ~ 0.9 V); L = 2u for low CLM
XMN0A NI NI VSS VSS sg13_hv_nmos w=10u l=2u ; master diode unit A, 25 uA
XMN0B NI NI VSS VSS sg13_hv_nmos w=10u l=2u ; master diode unit B, 25 uA
* gate line clamp in power-down
XCLN NI BONB VSS VSS sg13_hv_nmos w=2u l=0.45u ; NI clamp in power-down
* nMOS outputs (10u/2u unit = 25 uA, ratio = finger count). XMNP is trimmed
* 2 % narrow: its drain sits at PG ~ 1.6 V against the master's 0.92 V (CLM).
XMNP PG   NI VSS VSS sg13_hv_nmos w=39.2u l=2u ng=4 ; 100 uA leg of the PMOS master
XMNC PC   NI VSS VSS sg13_hv_nmos w=10u l=2u ; 25 uA leg: cascode bias diode MPB
XMN1 B1   NI VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 50 uA leg (2 units): MP1's level-shift sink
XMN2 B2   NI VSS VSS sg13_hv_nmos w=4u l=2u ; 10 uA leg (w 4u): MP3's level-shift sink
* VBCB sink 200 uA: short L keeps the NI line light; +-3 % is enough for VBCB.
* Cascode XKNB (gate BON = VDD when on) shields NI from VBCB's 2 V edges, which
* otherwise kicked every mirror by 25 % at turn-off; it also opens in power-down.
XMNB NB NI VSS VSS sg13_hv_nmos w=42u l=1u ng=4 ; VBCB sink, 200 uA
XKNB VBCB BON NB VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; VBCB sink's cascode
* VG-path master: its own 25 uA leg and PMOS diode, so gating the VG sources
* (at every EN edge) never kicks PG and the tails
XMNV PGV  NI VSS VSS sg13_hv_nmos w=10u l=2u ; 25 uA leg of the VG-path master

* ---------------- pMOS master (cascoded) and current outputs ----------------
* unit 10u/0.5u at 25 uA; master 4 units (100 uA) under a cascode MPK0, PG at
* the cascode drain (low-voltage cascode), so the tails see the same Vsd as MP0
XMP0  X0 PG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; PMOS master, 100 uA
XMPK0 PG PC X0  VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; PMOS master's cascode
* cascode bias: 25 uA in a 1/8-density diode puts PC about 0.3 V under VDD - Vsg
XMPB  PC PC SB VDD sg13_hv_pmos w=5u l=2u ; cascode-bias diode, 25 uA at 1/8 density
* MPB's supply switch: opens the PC diode path in power-down (PC is at VSS)
XSWB  SB BONB VDD VDD sg13_hv_pmos w=4u l=0.4u ; MPB's supply switch
XPUP PG BON VDD VDD sg13_hv_pmos w=2u l=0.4u ; PG to VDD in power-down: every PMOS output off
XMPV0 PGV PGV VDD VDD sg13_hv_pmos w=10u l=0.5u ; VG-path PMOS diode, 25 uA (10u/0.5u unit)
XPUV PGV BON VDD VDD sg13_hv_pmos w=2u l=0.4u ; PGV to VDD in power-down: the VG path's sources off
* PC held at VSS in power-down: at wake the cascodes are already on, so MP0
* acts as a diode at once and PG cannot overshoot (it did with PC at VDD)
XPDPC PC BONB VSS VSS sg13_hv_nmos w=2u l=0.45u
* tails: 4 units each = 100 uA, cascoded (compliance up to ~VDD - 0.6 V)
XMPL  XL PG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; ITL tail, 4 units = 100 uA
XMKL ITL PC XL  VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; ITL cascode
XMPI  XI PG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; ITI tail, 4 units = 100 uA
XMKI ITI PC XI  VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; ITI cascode
XMPE  XE PG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; VBCE tail, 4 units = 100 uA
XMKE VBCE PC XE VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; VBCE cascode
XPDL ITL  BONB VSS VSS sg13_hv_nmos w=2u l=0.45u ; ITL to VSS in power-down
XPDI ITI  BONB VSS VSS sg13_hv_nmos w=2u l=0.45u ; ITI to VSS in power-down
XPDE VBCE BONB VSS VSS sg13_hv_nmos w=2u l=0.45u ; VBCE to VSS in power-down

* ---------------- VBCB = RAIL_RF - 0.45 V ----------------
* 2.25 kohm x 200 uA = 0.45 V; rail collapses first, then the sink stops
XRBCB RAIL_RF VBCB VSS rppd w=1u l=8.5u b=0 ; 2.25 kohm: 0.45 V at 200 uA
* VBCB bypass split as the DC ratio VBCB/RAIL_RF = 0.82: 4 pF to RAIL_RF and
* 0.9 pF to VSS, so VBCB tracks 0.82*RAIL_RF through fast rail edges and the
* rfbuf cascode's Vce splits evenly (rfbuf: split any local bypass alike)
XCBCB RAIL_RF VBCB cap_cmim w=51.6u l=51.6u ; 4 pF VBCB to RAIL_RF
XCBCG VBCB VSS cap_cmim w=24.5u l=24.5u ; 0.9 pF VBCB to VSS

* ---------------- VCM = 0.52 VDD, buffered ----------------
* divider: 12 + 13 unit rppd (2 kohm each, matched), 50 uA; Thevenin 12 kohm
XSWD DT BONB VDD VDD sg13_hv_pmos w=40u l=0.4u ; divider's supply switch, open in power-down
XRT1  DT  dt1 VSS rppd w=1u l=7.5u b=0 ; unit 2 kohm (1u x 7.5u), top string 12 units
XRT2  dt1  dt2 VSS rppd w=1u l=7.5u b=0 ; unit 2 of 12
XRT3  dt2  dt3 VSS rppd w=1u l=7.5u b=0 ; unit 3 of 12
XRT4  dt3  dt4 VSS rppd w=1u l=7.5u b=0 ; unit 4 of 12
XRT5  dt4  dt5 VSS rppd w=1u l=7.5u b=0 ; unit 5 of 12
XRT6  dt5  dt6 VSS rppd w=1u l=7.5u b=0 ; unit 6 of 12
XRT7  dt6  dt7 VSS rppd w=1u l=7.5u b=0 ; unit 7 of 12
XRT8  dt7  dt8 VSS rppd w=1u l=7.5u b=0 ; unit 8 of 12
XRT9  dt8  dt9 VSS rppd w=1u l=7.5u b=0 ; unit 9 of 12
XRT10 dt9  dt10 VSS rppd w=1u l=7.5u b=0 ; unit 10 of 12
XRT11 dt10 dt11 VSS rppd w=1u l=7.5u b=0 ; unit 11 of 12
XRT12 dt11 VR VSS rppd w=1u l=7.5u b=0 ; unit 12 of 12
XRB1  VR  db1 VSS rppd w=1u l=7.5u b=0 ; unit 2 kohm, bottom string 13 units: VR = 13/25 VDD
XRB2  db1  db2 VSS rppd w=1u l=7.5u b=0 ; unit 2 of 13
XRB3  db2  db3 VSS rppd w=1u l=7.5u b=0 ; unit 3 of 13
XRB4  db3  db4 VSS rppd w=1u l=7.5u b=0 ; unit 4 of 13
XRB5  db4  db5 VSS rppd w=1u l=7.5u b=0 ; unit 5 of 13
XRB6  db5  db6 VSS rppd w=1u l=7.5u b=0 ; unit 6 of 13
XRB7  db6  db7 VSS rppd w=1u l=7.5u b=0 ; unit 7 of 13
XRB8  db7  db8 VSS rppd w=1u l=7.5u b=0 ; unit 8 of 13
XRB9  db8  db9 VSS rppd w=1u l=7.5u b=0 ; unit 9 of 13
XRB10 db9  db10 VSS rppd w=1u l=7.5u b=0 ; unit 10 of 13
XRB11 db10 db11 VSS rppd w=1u l=7.5u b=0 ; unit 11 of 13
XRB12 db11 db12 VSS rppd w=1u l=7.5u b=0 ; unit 12 of 13
XRB13 db12 VSS VSS rppd w=1u l=7.5u b=0 ; unit 13 of 13
* 50 uA into VR replaces what MP1 draws out, so VR stays the pure ratio
* (width trimmed for its uncascoded Vsd, 1.2 V against the master's 0.45 V)
XMPR VR PG VDD VDD sg13_hv_pmos w=19.2u l=0.5u ng=2 ; 50 uA into VR: MP1's draw replaced
* level shift down (MP1, 50 uA) and follower up (MP2, 250 uA): same density
* 0.5 uA/um at L = 0.5u (moderate inversion, Vsg ~ 0.7 V, leaves B1 >= 0.4 V
* for the sink at ss), bulks at their sources, so Vsg cancels and VCM = VR.
* MP2 sinks (about 0.33 kohm out); MPC sources 234 uA, trimmed so that MP2
* (MPC + 8 uA of replica current) runs at MP1's density.
XMP1 B1 B1 VR VR sg13_hv_pmos w=100u l=0.5u ng=10 ; VCM level shift down, 50 uA
XMP2 VSS B1 VCM VCM sg13_hv_pmos w=500u l=0.5u ng=50 ; VCM follower, sinks; 250 uA standing
XMPC VCM PG VDD VDD sg13_hv_pmos w=90u l=0.5u ng=10 ; VCM source current, 234 uA
XCVC VCM VSS cap_cmim w=57.7u l=57.7u ; 5 pF on VCM: 1.6 ns with MP2's 0.33 kohm
* B1 held by 2 pF so a fast VCM step is absorbed by MP2 (not coupled onto B1)
XCB1 B1 VSS cap_cmim w=36.5u l=36.5u ; 2 pF on B1
XPDC VCM BONB VSS VSS sg13_hv_nmos w=4u l=0.45u ; VCM to VSS in power-down

* ---------------- VG = VCM + Vgs(replica) ----------------
* replica: eight ring-unit instances (5u, 2 fingers of 2.5u, L = 0.13u), 1 uA each:
* Vgs = Vth(VSB = VCM) - 0.1 V at tt. Source on VCM, bulk VSS. rfmode=0: the RF card
* differs from the plain one only in charge (NQS, dlq, dwq); at 1 uA DC the two give the
* same Vgs within 20 nV at tt, ss_m40C and ff_125C, and the plain card costs 45 % less
* simulation time in every 77 GHz transient.
XRP1 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 1 of 8 (1 uA each)
XRP2 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 2 of 8
XRP3 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 3 of 8
XRP4 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 4 of 8
XRP5 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 5 of 8
XRP6 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 6 of 8
XRP7 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 7 of 8
XRP8 VGR VGR VCM VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0 ; replica unit 8 of 8
* feed 18 uA = 8 uA replica + 10 uA level shift; gated by A through XSG1
* (VG path rises with the bias, with VCM, and falls first, with the rails)
XMPG1 G1 PGV VDD VDD sg13_hv_pmos w=7.2u l=0.5u ; 18 uA feed of the replica and MP3 (PGV mirror)
XSG1  VGR AB G1 VDD sg13_hv_pmos w=4u l=0.4u ; gate of the VG path (A low = on)
* level shift down (MP3, 10 uA) and follower up (MP4, 100 uA), as for VCM
XMP3 B2 B2 VGR VGR sg13_hv_pmos w=20u l=0.5u ng=2 ; VG level shift down, 10 uA
XMP4 VSS B2 VG VG sg13_hv_pmos w=200u l=0.5u ng=20 ; VG follower, 100 uA
XMPG2 G2 PGV VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; 100 uA for the VG follower MP4
XSG2  VG AB G2 VDD sg13_hv_pmos w=20u l=0.4u ; gate of the VG follower's source
* clamp: VG never more than ~1 V below VCM (ring Vgs) while either moves;
* reverse-biased (off) in operation
XCLG VCM VCM VG VSS sg13_hv_nmos w=2u l=0.45u ; clamp diode VCM to VG
XCVG VG VSS cap_cmim w=25.8u l=25.8u ; 1 pF on VG: a few ns with the follower's ~1 kohm
XPDG VG BONB VSS VSS sg13_hv_nmos w=2u l=0.45u ; VG to VSS in power-down
XPDR VGR BONB VSS VSS sg13_hv_nmos w=2u l=0.45u ; replica gate to VSS in power-down
.ends biasgen

* ---- 2.5 V logic gates used by biasgen (sg13_hv, L min) ----
.subckt biasgen_inv in out vdd vss wn=1u wp=2u
XN out in vss vss sg13_hv_nmos w={wn} l=0.45u
XP out in vdd vdd sg13_hv_pmos w={wp} l=0.4u
.ends biasgen_inv

.subckt biasgen_nand2 a b out vdd vss wn=2u wp=2u
XN1 out a m vss sg13_hv_nmos w={wn} l=0.45u
XN2 m b vss vss sg13_hv_nmos w={wn} l=0.45u
XP1 out a vdd vdd sg13_hv_pmos w={wp} l=0.4u
XP2 out b vdd vdd sg13_hv_pmos w={wp} l=0.4u
.ends biasgen_nand2

.subckt biasgen_nor2 a b out vdd vss wn=2u wp=4u
XN1 out a vss vss sg13_hv_nmos w={wn} l=0.45u
XN2 out b vss vss sg13_hv_nmos w={wn} l=0.45u
XP1 m a vdd vdd sg13_hv_pmos w={wp} l=0.4u
XP2 out b m vdd sg13_hv_pmos w={wp} l=0.4u
.ends biasgen_nor2
