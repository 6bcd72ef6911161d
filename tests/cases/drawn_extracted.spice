* a small extracted balun: 100 fF between the windings, 200 fF and 300 fF to the substrate
.subckt skobal_balun P1 P2 S1 S2 CT
R0 P1 P2 sky130_fd_pr__res_generic_m5 w=35 l=4
C0 CT P2 60f
C1 S1 P1 4e-14
C2 P2 untied_substrate 0.15p
C3 untied_substrate P1 50f
C4 CT untied_substrate 300f
C5 S1 S2 70f
C6 net_body_m5 P1 5f
.ends skobal_balun
