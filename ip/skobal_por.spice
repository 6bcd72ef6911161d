* one supply's detector: GOOD rises (on S) once S has crossed the trip
.subckt skobal_por_det S VSS GOOD

* bias switch, off once the latch is set
* MH's gate has its own inverter: on G its 170 fF would couple G up with S on a ramp and set the latch
* from whatever G kept while S was off, and on GOOD it would lift GOOD and release POR early.
XMH SD MHG S S sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ a few mV of drop

* bandgap threshold
XRT SD SP VSS sky130_fd_pr__res_high_po_0p35 l=30
XRSH SP VSS VSS sky130_fd_pr__res_high_po_0p35 l=120 $ centres the trip near 1.52 V
XRA1 SP E1 VSS sky130_fd_pr__res_high_po_0p35 l=110
XRA2 SP X VSS sky130_fd_pr__res_high_po_0p35 l=110
XRB X E2 VSS sky130_fd_pr__res_high_po_0p35 l=20 $ flat trip over temperature
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* comparator
* A starved comparator reads "not yet": OUT sits near TL until the pair and its mirror have headroom.
XM1 D1 X TL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large area: the trip moves ten times its offset
XM2 OUT E1 TL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large area: the trip moves ten times its offset
XM3 D1 D1 SD SD sky130_fd_pr__pfet_01v8_lvt W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ large area for offset, lvt for headroom
XM4 OUT D1 SD SD sky130_fd_pr__pfet_01v8_lvt W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ large area for offset, lvt for headroom
XRTL TL VSS VSS sky130_fd_pr__res_high_po_0p35 l=25
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ holds OUT low on a fast ramp

* set, on S so that SET is low once the bias is off
XB1P OB OUT S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N OB OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2P SET OB S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2N SET OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch, skewed to power up with G low
XLBP GB G S S sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN GB G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAP G GB S S sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN G GB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGB GB S sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMSET GB SET VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XLBP

* supply-loss clear
* With S at 0 V, G keeps a few hundred mV for milliseconds. As S falls, Z rises on VR's charge and
* empties G and GOOD.
XMR VR VR S VR sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR VR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XZP Z S VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, fires early in the fall
XZN Z S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the fall drains little of VR
XCLR G Z VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLRO GOOD Z VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer and MH's driver
XO1P GN G S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1N GN G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2P GOOD GN S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2N GOOD GN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHP MHG GN S S sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN MHG GN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends skobal_por_det

.subckt skobal_por VDDD VDDA VDDRF VSS POR

* one detector per supply
XDD VDDD VSS GDD skobal_por_det
XDA VDDA VSS GDA skobal_por_det
XDRF VDDRF VSS GDRF skobal_por_det

* nand on VDDD
XNP1 POR GDD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt: XCP leaves POR under VSS after a fall; long, for leakage
XNP2 POR GDA VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP3 POR GDRF VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN1 POR GDD N1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN2 N1 GDA N2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN3 N2 GDRF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP POR VDDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds POR with VDDD before the gates can
.ends skobal_por
