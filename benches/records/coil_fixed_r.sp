* The former coil model (before the skin-effect ladder), for the comparison of benches/records/coil_ac.sp
.subckt coilold A B l=100p
L1 A n1 {l}
R1 n1 B {2*3.14159265*77e9*l/15}
.ends coilold
