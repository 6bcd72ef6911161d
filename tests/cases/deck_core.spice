* a schematic of skobal_core, which the cells file replaces
.subckt skobal_core A B
R1 A B 2k
.ends skobal_core
