* skobal_por: power-on reset for the three supplies VDDD, VDDA, VDDRF.
* POR is a logic level on VDDD; high holds reset. It falls once each of the three supplies has crossed its
* own detector's threshold (bandgap-referenced): lowest supply at release 1.48 V at ss_cold, 1.49 V at tt,
* 1.51 V at ff_hot, 1.53 V at ss_hot (por bench, schematic).
* Each supply has its own detector (skobal_por_det), powered by that supply alone, so the order in which the
* supplies come up does not matter. A detector that has seen its supply above the threshold sets a latch
* and switches its own bias off: after release only leakage flows. The latch forgets (and the detector
* re-arms) only when its supply collapses; a sag after release is not watched.
* Junction rule for every MOSFET: W is the total width, nf fingers of Wf = W/nf; nd = floor((nf+1)/2) drain
* strips and ns = floor(nf/2)+1 source strips, each 0.29 um long: ad = nd*Wf*0.29, pd = 2*nd*(Wf+0.29),
* as = ns*Wf*0.29, ps = 2*ns*(Wf+0.29).

* ---------------------------------------------------------------------------------------------------
* One supply's detector. S: the supply watched (and the detector's own supply). GOOD: high (at S) once
* S has crossed the threshold; 0 V while S is absent.
.subckt skobal_por_det S VSS GOOD

* ---- bias switch: on until the latch is set (gate = G). W = 40 keeps its drop near 5 mV at 15 uA ----
XMH SD G S S sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ---- threshold: a bandgap comparison ----
* Q1 (one unit) and Q2 (eight units) carry equal currents at the threshold, where X - E1 = 0, that is
* I*RB = VT*ln(8): SP = Vbe1 + (RA/RB)*VT*ln(8), about 1.19 V and nearly flat in temperature.
* RT carries RSH's current (flat) and the cores' (PTAT): trip = SP*(1 + RT/RSH) + 2*RT*VT*ln(8)/RB, about
* 1.5 V. l = 30 (not 26, which tripped at 1.44 V at ss_cold) keeps the trip above 1.45 V at every corner,
* where the LNA current is within 2% of final, and about 0.1 V under the 1.62 V supply at ss_hot
XRT SD SP VSS sky130_fd_pr__res_high_po_0p35 l=30
XRSH SP VSS VSS sky130_fd_pr__res_high_po_0p35 l=240
XRA1 SP E1 VSS sky130_fd_pr__res_high_po_0p35 l=110
XRA2 SP X VSS sky130_fd_pr__res_high_po_0p35 l=110
XRB X E2 VSS sky130_fd_pr__res_high_po_0p35 l=16
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* ---- comparator: OUT high once X > E1. The pair's polarity makes a starved comparator (S too low for the
* pair and its lvt mirror, below about 1.2 V at ss_cold) read "not yet": OUT then sits near TL ----
* M1/M2: lvt NMOS for headroom at Vbe (0.8 to 0.9 V); W*L = 8 um^2 for a small offset (the threshold
* moves about six times the comparator's offset)
XM1 D1 X TL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 OUT E1 TL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M3/M4: lvt mirror, so that the comparator works from about 1.2 V at ss_cold
XM3 D1 D1 SD SD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUT D1 SD SD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: about 100 kohm, 2 to 3 uA
XRTL TL VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
* 50 fF holds OUT low against its coupling to SD on a fast ramp
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- set: OUT buffered on S (on S, not SD, so that SET is 0 V once the bias switch is off) ----
XB1P OB OUT S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N OB OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2P SET OB S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2N SET OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- latch on S: G (good) and GB. Skewed to come up with G = 0: GB's inverter has a strong PMOS and a
* weak NMOS, G's inverter a strong NMOS and a weak PMOS; GB is tied to S and G to VSS by 50 fF ----
XLBP GB G S S sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN GB G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAP G GB S S sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN G GB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGB GB S sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* MSET pulls GB down against XLBP (W = 2 L = 0.5 against W = 0.42 L = 2)
XMSET GB SET VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output: G buffered twice ----
XO1P GN G S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1N GN G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2P GOOD GN S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2N GOOD GN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends skobal_por_det

* ---------------------------------------------------------------------------------------------------
.subckt skobal_por VDDD VDDA VDDRF VSS POR
XDD VDDD VSS GDD skobal_por_det
XDA VDDA VSS GDA skobal_por_det
XDRF VDDRF VSS GDRF skobal_por_det
* POR = NAND of the three GOODs, on VDDD: any supply not yet good (or absent) holds POR high
XNP1 POR GDD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 POR GDA VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP3 POR GDRF VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN1 POR GDD N1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN2 N1 GDA N2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN3 N2 GDRF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 fF to VDDD keeps POR with VDDD on a fast ramp, before the gates have a supply to work with
XCP POR VDDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends skobal_por
