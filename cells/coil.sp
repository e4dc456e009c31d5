* coil: lumped on-chip inductor, series loss for Q = 15 at 77 GHz.
* The only coil model of vicringmix; never inside the drawn core.
.subckt coil A B l=100p
* R = omega*L/Q at 77 GHz, Q = 15
L1 A n1 {l}
R1 n1 B {2*3.14159265*77e9*l/15}
.ends coil
