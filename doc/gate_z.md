# The ring's gate impedance at 77 GHz (make gate-z)

Written by `make gate-z` (benches/gate_z_record.py) from the runs of 2026-12-21 13:03 UTC
(commit 11fef5f and the working tree), tt_2v5_27C: `benches/records/gate_z.sp` through
`signoff sim signoff/records/gate_z.toml gate_z`, once on the extracted core and once with
`--schematic`. The core alone, sources and drains at VCM = 0.52 VDD, the gates' bias 0.4 V above
it, LO pair off; each gate port driven by 1 V ac while the other is held; Z = V/I at the port.

- schematic: `cells/core.sp` (drawn instances, w = 5 um, ng = 2, no wiring capacitance);
- drawn instances, extracted nets: the extraction with each pair of one-finger devices put back as
  its drawn instance (`gate_z_record.py drawn`): the instances' own gate resistance on the
  extraction's nets and capacitances, the reference;
- extracted: the netlist that every bench simulates (32 one-finger devices);
- extracted + 0.73 ohm: with the series resistance that the top carries at each gate node (rx of
  XLK_GA_3 and XLK_GB_2 in `cells/vicringmix.sp`).

| gate | schematic (ohm) | drawn instances, extracted nets | extracted | extracted + 0.73 ohm | error against the reference (re / im) |
|---|---|---|---|---|---|
| GA | 9.34 -44.00j | 3.11 -35.38j | 2.32 -35.21j | 3.05 -35.21j | -1.9 % / -0.5 % |
| GB | 9.34 -44.00j | 3.08 -35.20j | 2.30 -35.03j | 3.03 -35.03j | -1.6 % / -0.5 % |

Within 5 % in both parts at both gates.
The schematic has none of the drawn wiring's capacitance (about 27 fF a gate node), which in
parallel with the devices lowers both the reactance and, more, the real part at the port; it is
shown for reference only.

