* rfbuf: 77 GHz RF buffer of vicringmix, differential npn13G2 cascode (CE + CB per side),
* inductively degenerated input match, collector tank, AC-coupled into the ring's RF terminals.
* Ports: RFP RFN RFA RFB VBCE VBCB VCM RAIL VSS
*  RFP, RFN  RF input from a 100 ohm differential source; AC-coupled here (Cin), no DC.
*  RFA, RFB  into the ring's RF terminals through the routes of the top and of the drawn core
*            (the extracted ring, pumped: about 234 ohm || 66 fF a side, behind 27 pH of route);
*            AC-coupled here (Cc), DC held at VCM by Rdc; no DC flows out of these pins.
*  VBCE      biasgen sources 100 uA into it; Qref + Rref here sit on it (about 1.06 V at tt,
*            0.96-1.12 V over corners); 0 V in power-down.
*  VBCB      RAIL - 0.45 V from biasgen through a few kohm; draws only the CB base currents
*            (2 x 13 uA at tt); bypassed here by Cbcr and Cbcg, split as the DC ratio.
*  VCM       ring common mode 1.30 V; Rdc carry no DC, so no load.
*  RAIL      RAIL_RF (VDD - 0.06 V when on, VSS in power-down); 12 mA at tt.
* 77 GHz capacitors are the kit's cap_rfcmim (plate and feed inductance, substrate network to
* VSS); the drawn routes inside the block carry their estimated load (cell wire), and each
* coil's value is its whole drawn length, terminal to terminal. Floor plan and route lengths:
* "vicringmix — floor plan and wire loads".
.subckt rfbuf RFP RFN RFA RFB VBCE VBCB VCM RAIL VSS

* --- bias: 100 uA at VBCE -> 6 mA per CE (tt) ---
* A 1:60 area mirror does not exist here (Nx = 1 minimum against the CE's Nx = 3): the CE runs
* at 20x the reference's current density. Rref lifts VBCE by 100 uA x Rref so that VBCE equals
* the CE's base voltage at 6 mA; Rdeg (DC only) degenerates the CE so the current moves by
* only 1 / (Vt + I*(re + Rdeg)) = 1 / 170 mV per volt of error.
XQref VBCE VBCE eref VSS npn13G2 Nx=1
* Rref: rsil 3.7 kohm (0.37 V); its TC1 = +3100 ppm/K is close to PTAT and cancels the
* drift of the Vbe difference of the two current densities (rppd here gave 2x over -40..125 C).
XRref eref VSS VSS rsil w=0.5u l=275u b=0
* Cvbce: 1 pF, 77 GHz ground of the shared bias node: keeps the sides apart, filters the
* reference's noise; tau about 1 pF x 300 ohm = 0.3 ns.
XCvbce VBCE VSS VSS cap_rfcmim w=26u l=26u wfeed=10u
* Rb: 1.05 kohm feeds at the 50 ohm node bp (0.1 dB of NF); drop 13 uA x 1 kohm = 13 mV.
XRbp VBCE bpp VSS rppd w=0.5u l=1.8u b=0
XRbn VBCE bpn VSS rppd w=0.5u l=1.8u b=0

* --- input match: Re Zin = wT*Le + rb-terms = 50 ohm a side; Lb tunes out Cpi ---
* Cin: 0.39 pF, 16 x 16 um with a 10 um feed: series-resonant with its own plate and feed
* inductance at 81 GHz, so it adds no reactance in the band; the DC block of the input.
XCinp RFP bpp VSS cap_rfcmim w=16u l=16u wfeed=10u
XCinn RFN bpn VSS cap_rfcmim w=16u l=16u wfeed=10u
* Lb: 140 pH sets Im Zin = 0 at 77 GHz with the 20 um input route of the top (S11 -34 dB at
* 77 GHz and under -23 dB over 76-81 GHz at tt, under -16 dB at ss_2v375_125C and
* ff_2v625_m40C: block .ac).
XLbp bpp b1p coil l=140p
XLbn bpn b1n coil l=140p
* CE: Nx = 3 puts 6 mA at 2 mA per unit: 343 GHz, 99 % of the peak fT (347 GHz at 7.6 mA),
* with headroom to the Kirk knee for the RF swing; rb lower than Nx = 2.
XQ1p c1p b1p e1p VSS npn13G2 Nx=3
XQ1n c1n b1n e1n VSS npn13G2 Nx=3
* Emitter degeneration: the emitter route (15 um of TopMetal1, 4 um wide: 7 pH) and Le (14 pH)
* give Re Zin = 52 ohm a side at 6 mA; Cdeg adds almost nothing at 77 GHz (below).
XWep e1p e2p VSS wire len=15 w=4 lay=6
XWen e1n e2n VSS wire len=15 w=4 lay=6
XLep e2p eep coil l=14p
XLen e2n een coil l=14p
* Rdeg: 20 ohm, DC degeneration of the bias (0.12 V at 6 mA); bypassed at RF by Cdeg.
XRdegp eep VSS VSS rppd w=10u l=0.5u b=0
XRdegn een VSS VSS rppd w=10u l=0.5u b=0
* Cdeg: 0.39 pF, 16 x 16 um with a 10 um feed, series-resonant with its own plate and feed
* inductance at 81 GHz (0.45 - j0.5 ohm at 77 GHz): shorts Rdeg and its noise at RF without
* adding inductance to the emitter. A 36 um cap of 1.95 pF carries about 23 pH there, more than
* Le, and doubled the input resistance (review V1). Its bottom plate goes straight down to the
* Metal1 ground plane (post: via stack, 0.2 pH).
XCdegp eep gdp VSS cap_rfcmim w=16u l=16u wfeed=10u
XCdegn een gdn VSS cap_rfcmim w=16u l=16u wfeed=10u
XGdp gdp VSS post
XGdn gdn VSS post

* --- cascode: CB at VBCB, Vce(CE) = VBCB - Vbe(CB) - Rdeg*I = 0.87 V at tt (0.70-1.08) ---
* CE collector to CB emitter: the two devices side by side, 6 um of Metal3, 2 um wide.
XWmp c1p m1p VSS wire len=6 w=2 lay=3
XWmn c1n m1n VSS wire len=6 w=2 lay=3
* CB: Nx = 3, same density as the CE (same fT, same Vbe).
XQ2p c2p bcb m1p VSS npn13G2 Nx=3
XQ2n c2n bcb m1n VSS npn13G2 Nx=3
* CB bases to their bypass caps, which sit between the two CB devices: 15 um of TopMetal1, 4 um
* wide (the bases' common-mode ground at 77 GHz).
XWbcb bcb VBCB VSS wire len=15 w=4 lay=6
* VBCB bypass, 1 pF split as the DC ratio VBCB/RAIL = 0.82 (biasgen's interface): 0.80 pF to
* RAIL and 0.18 pF to VSS (0.81 : 0.19), so VBCB follows the rail's soft start and the
* cascode's Vce does not overshoot (review V4); together they hold the CB bases' common mode
* at 77 GHz (the differential mode is a virtual ground).
XCbcr RAIL VBCB VSS cap_rfcmim w=23u l=23u wfeed=10u
XCbcg VBCB VSS VSS cap_rfcmim w=11u l=11u wfeed=5u

* --- collector tank at 77 GHz, tuned with the ring it drives (review V2) ---
* The extracted ring's pumped input (468 ohm || 33 fF differential at 77.1 GHz, noise bench deck
* B, tt: twice the schematic's 16.5 fF, from the core's RF wiring) behind 42 pH of route a side
* (collector to Cc, the top's route, the core's own) and Cc in series make the tank's
* capacitance with the collector's own 9 fF; no separate tank capacitor. Lc: 39 pH puts the peak
* of the ring's voltage at 77 GHz (block .ac into the ring's R || C, tt; the noise bench prints
* tank_f0_ghz). The route steps the collector up to the ring by about 1.4.
XLcp c2p rt coil l=39p
XLcn c2n rt coil l=39p
* Rfeed: 28 ohm x 12 mA = 0.34 V drop. Vce(CB) = (RAIL - VBCB) + Vbe - drop = 0.45 + 0.95
* - 0.34 = 1.06-1.17 V DC; without it 1.4-1.5 V at DC alone (VBCB is fixed at RAIL - 0.45 V).
XRfeed RAIL rt VSS rppd w=8u l=0.6u b=0
* Crt: 1.95 pF common-mode ground of the tanks' centre tap, 20 um feed.
XCrt rt VSS VSS cap_rfcmim w=36u l=36u wfeed=20u

* --- output coupling to the ring, DC at VCM ---
* Collector route to Cc: 25 um of TopMetal2, 4 um wide (13 pH).
XWcp c2p c3p VSS wire len=25 w=4 lay=7
XWcn c2n c3n VSS wire len=25 w=4 lay=7
* Cc: 0.14 pF, 9.5 x 9.5 um with an 8 um feed (no wider than the plate): about -j12 ohm at
* 77 GHz with its own inductance. With the route's +j20 and the extracted ring's 66 fF a side it
* makes the series branch capacitive enough that the collector sees about 115 ohm a side, as it
* did with the schematic ring and the 14 um cap (0.30 pF); with the extracted ring that cap gave
* the collector about 36 ohm: about 3 against 9 dB into the ring (block .ac, tt). A smaller cap
* gains more and swings the collector more (8.5 um with 42 pH: 9.3 dB, 2.7 V per volt of source
* against 2.2 V here).
XCcp c3p RFA VSS cap_rfcmim w=9.5u l=9.5u wfeed=8u
XCcn c3n RFB VSS cap_rfcmim w=9.5u l=9.5u wfeed=8u
* Rdc: 2 kohm, about 8.5x the ring's input a side: carries no DC, takes about 0.5 dB of signal.
XRdcp RFA VCM VSS rppd w=0.5u l=3.7u b=0
XRdcn RFB VCM VSS rppd w=0.5u l=3.7u b=0
.ends rfbuf
