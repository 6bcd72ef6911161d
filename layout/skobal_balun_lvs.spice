* skobal_balun, LVS view: one metal resistor per section where its marker sits on met5 alone
.subckt skobal_balun P1 P2 S1 S2 CT
RP P1 P2 sky130_fd_pr__res_generic_m5 w=28 l=4
RA S1 CT sky130_fd_pr__res_generic_m5 w=20 l=4
RB CT S2 sky130_fd_pr__res_generic_m5 w=20 l=4
.ends
