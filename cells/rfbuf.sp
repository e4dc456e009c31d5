* rfbuf: 77 GHz RF buffer of vicringmix, differential npn13G2 cascode (CE + CB per side),
* inductively degenerated input match, collector tank, AC-coupled into the ring's RF terminals.
* Ports: RFP RFN RFA RFB VBCE VBCB VCM RAIL VSS
*  RFP, RFN  RF input from a 100 ohm differential source; AC-coupled here (Cin), no DC.
*  RFA, RFB  into the ring's RF terminals (about 45-55 ohm a side when pumped); AC-coupled
*            here (Cc), DC held at VCM by Rdc; no DC flows out of these pins.
*  VBCE      biasgen sources 100 uA into it; Qref + Rref here sit on it (about 1.06 V at tt,
*            0.96-1.12 V over corners); 0 V in power-down.
*  VBCB      RAIL - 0.45 V from biasgen through a few kohm; draws only the CB base currents
*            (2 x 13 uA at tt); bypassed here by Cbcb.
*  VCM       ring common mode 1.30 V; Rdc carry no DC, so no load.
*  RAIL      RAIL_RF (VDD - 0.06 V when on, VSS in power-down); 12 mA at tt.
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
XCvbce VBCE VSS cap_cmim w=26u l=26u
* Rb: 1.05 kohm feeds at the 50 ohm node bp (0.1 dB of NF); drop 13 uA x 1 kohm = 13 mV.
XRbp VBCE bpp VSS rppd w=0.5u l=1.8u b=0
XRbn VBCE bpn VSS rppd w=0.5u l=1.8u b=0

* --- input match: Re Zin = wT*Le + rb-terms = 50 ohm a side; Lb tunes out Cpi and Cin ---
* Cin: 390 fF, -j5.3 ohm at 77 GHz, absorbed by Lb.
XCinp RFP bpp cap_cmim w=16u l=16u
XCinn RFN bpn cap_cmim w=16u l=16u
* Lb: 140 pH sets Im Zin = 0 at 77 GHz (S11 < -20 dB over 76-81 GHz).
XLbp bpp b1p coil l=140p
XLbn bpn b1n coil l=140p
* CE: Nx = 3 puts 6 mA at 2 mA per unit: 343 GHz, 99 % of the peak fT (347 GHz at 7.6 mA),
* with headroom to the Kirk knee for the RF swing; rb lower than Nx = 2.
XQ1p c1p b1p e1p VSS npn13G2 Nx=3
XQ1n c1n b1n e1n VSS npn13G2 Nx=3
* Le: 20 pH gives Re Zin = 49 ohm a side at 6 mA.
XLep e1p eep coil l=20p
XLen e1n een coil l=20p
* Rdeg: 20 ohm, DC degeneration of the bias (0.12 V at 6 mA); bypassed at RF by Cdeg.
XRdegp eep VSS VSS rppd w=10u l=0.5u b=0
XRdegn een VSS VSS rppd w=10u l=0.5u b=0
* Cdeg: 1.95 pF, -j1 ohm at 77 GHz (part of the emitter reactance, Le includes it);
* shorts Rdeg's noise; 20 ohm x 2 pF = 40 ps.
XCdegp eep VSS cap_cmim w=36u l=36u
XCdegn een VSS cap_cmim w=36u l=36u

* --- cascode: CB at VBCB, Vce(CE) = VBCB - Vbe(CB) - Rdeg*I = 0.87 V at tt (0.70-1.08) ---
* CB: Nx = 3, same density as the CE (same fT, same Vbe).
XQ2p c2p VBCB c1p VSS npn13G2 Nx=3
XQ2n c2n VBCB c1n VSS npn13G2 Nx=3
* Cbcb: 1 pF, -j2 ohm at 77 GHz for the common mode (the differential mode is a virtual ground).
XCbcb VBCB VSS cap_cmim w=26u l=26u

* --- collector tank at 77 GHz ---
* Ct: 31 fF fixed tank capacitance, so the tank is set by a drawn part rather than by the
* HBT's 9 fF collector; reduce it by the ring's RF-terminal capacitance seen through Cc.
XCtp c2p VSS cap_cmim w=4.5u l=4.5u
XCtn c2n VSS cap_cmim w=4.5u l=4.5u
* Lc: 105 pH resonates Ct + collector at 78 GHz (unloaded Zout peak 520 ohm a side).
XLcp c2p rt coil l=105p
XLcn c2n rt coil l=105p
* Rfeed: 28 ohm x 12 mA = 0.34 V drop. Vce(CB) = (RAIL - VBCB) + Vbe - drop = 0.45 + 0.95
* - 0.34 = 1.06-1.17 V DC; without it 1.4-1.5 V at DC alone (VBCB is fixed at RAIL - 0.45 V).
XRfeed RAIL rt VSS rppd w=8u l=0.6u b=0
* Crt: 1.95 pF common-mode ground of the tanks' centre tap.
XCrt rt VSS cap_cmim w=36u l=36u

* --- output coupling to the ring, DC at VCM ---
* Cc: 296 fF, -j7 ohm in series with the ring's 50 ohm.
XCcp c2p RFA cap_cmim w=14u l=14u
XCcn c2n RFB cap_cmim w=14u l=14u
* Rdc: 2 kohm, 40x the ring's input: carries no DC, costs 0.2 dB of signal.
XRdcp RFA VCM VSS rppd w=0.5u l=3.7u b=0
XRdcn RFB VCM VSS rppd w=0.5u l=3.7u b=0
.ends rfbuf
