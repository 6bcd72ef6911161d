* series R and L of 1 nH, Q = 10 at 2.44 GHz with the default R
.subckt coil_rl A B R=1.533097
L1 A n1 1n
R1 n1 B {R}
.ends coil_rl
