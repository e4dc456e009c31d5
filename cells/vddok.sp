* vddok -- VDD-present input cell of vicringmix's sequencer (IHP SG13G2), on VDDD
*
*   VDD   the 2.5 V supply, sensed (2.375-2.625 V; a gate input only)
*   OK    1.2 V CMOS to seq.sv's VDD_OK: high once VDD is up, low while VDD is absent
*   VDDD  supply 1.08-1.32 V (logic supply), VSS 0
*
* It sits beside the sequencer (the floor plan's seq outline), so VDD_OK crosses no block.
* An inverter on VDDD whose input is VDD: VDD above VDDD turns its PMOS fully off and its nMOS
* on, VDD at 0 V the reverse, so neither state draws current (leakage only), from VDD or VDDD.
* It resolves VDD at about one sg13_hv nMOS threshold: VDD_OK rises at VDD = 0.63-0.67 V and
* falls again at 0.45-0.66 V (ss_2v375_m40C, ff_2v625_125C; scratch run, slow VDD ramps,
* 2026-12-21 22:48 UTC); between VDDD - |Vtp| and that threshold both devices are off and VDDLO
* keeps its level.
* A second inverter (sg13_lv) restores the polarity and a full VDDD swing for the logic.

.subckt vddok VDD OK VDDD VSS
* sg13_hv: the gates see VDD (2.6 V) against VDDD and VSS
* XPV: pulls VDDLO to VDDD while VDD is absent; 2 um so VDDLO follows VDDD's ramp
XPV VDDLO VDD VDDD VDDD sg13_hv_pmos w=2u l=0.4u
* XNV: pulls VDDLO low once VDD passes its threshold; no fight, XPV is off by then
XNV VDDLO VDD VSS VSS sg13_hv_nmos w=1u l=0.45u
* output inverter, 1.2 V domain (thin oxide, every terminal <= 1.32 V): drives seq's input
XNO OK VDDLO VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPO OK VDDLO VDDD VDDD sg13_lv_pmos w=1u l=0.13u
.ends vddok
