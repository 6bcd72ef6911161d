* a small lumped model: 80 fF between the windings, 100 fF and 400 fF of oxide
.subckt skobal_balun P1 P2 S1 S2 CT SUB
CK1 P1 S1 30f ; coupling
CKT2 P2 CT 50f ; coupling
CSS S1 S2 20f ; coupling
COX_P1 P1 x_p1 100f ; oxide
RSUB_P1 x_p1 SUB 1k ; substrate R
CSUB_P1 x_p1 SUB 5f ; substrate C
COX_CT CT x_ct 400f ; oxide
RSUB_CT x_ct SUB 1k ; substrate R
.ends skobal_balun
