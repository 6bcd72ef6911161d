* The cells of bench test
* skobal_core, extracted by Magic
.subckt skobal_core A B
R1 A B 1k
.ends skobal_core
