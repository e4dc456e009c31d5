* coil: lumped on-chip inductor with skin-effect loss, R growing as sqrt(f), Q = 15 at 77 GHz.
* The only coil model of vicringmix; never inside the drawn core.
* An R-L ladder fitted to R(f) = (2 pi 77 GHz l / 15) sqrt(f / 77 GHz) over 5-200 GHz: R within
* 0.7 % of that law over the range, and at 77 GHz the same L and Q as the former fixed-R coil
* (Q 15.00, L = l). Q 4.5, 6.0, 8.2, 11.5, 15, 17.0, 23.6 at 5, 10, 20, 44, 77, 100, 200 GHz; the
* ladder's internal inductance makes L 1.17 l at 5 GHz, 1.02 l at 44 GHz and 0.97 l at 200 GHz.
* Every element scales with l but Rm1-Rm3. Fit and element values: doc/coil_ladder.md.
* Rm1-Rm3 (1 mohm each, in series with L1-L3): no inductor is a bare short across its resistor
* at DC; without them the chain's operating point failed with KLU at ss_2v375_m40C and
* ff_2v625_125C (stab and gain benches, 2026-12-21 12:46-12:55 UTC; doc/failures.md).
.subckt coil A B l=100p
* wq: the series R per henry that gives Q = 15 at 77 GHz
.param wq={2*3.14159265*77e9/15}
* the outer inductance: l less the three sections' inductance seen at 77 GHz
L0 A n1 {0.95355*l}
* DC resistance (the floor of the sqrt(f) law under the first section's corner)
R0 n1 n2 {0.16619*wq*l}
* section 1: corner R/(2 pi L) = 7.33 GHz, the current leaves the inner conductor from 5 GHz up
R1 n2 n3 {0.24670*wq*l}
L1 n2 m1 {0.17271*l}
Rm1 m1 n3 1m
* section 2: corner 37.7 GHz, the loss rise through the LO's second-harmonic band down to 20 GHz
R2 n3 n4 {0.49625*wq*l}
L2 n3 m2 {0.067493*l}
Rm2 m2 n4 1m
* section 3: corner 194 GHz, the rise from 77 GHz up to 200 GHz
R3 n4 B {1.39372*wq*l}
L3 n4 m3 {0.036826*l}
Rm3 m3 B 1m
.ends coil
