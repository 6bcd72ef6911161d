.subckt skobal_opamp VDDA VSS INP INN OUT IBIAS EN

* bias
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 5 uA units
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* header
* The low-Vt PMOS leak about 1 uA at ff_hot with VSG = 0, so one regular-Vt header cuts both stages off VDDA in sleep.
XMH VDDI ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 12 to 16 mV drop

* first stage
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ near weak inversion, low VGS
XM2 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ near weak inversion, low VGS
XM3 D1 D1 VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 X1 D1 VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* second stage
XM6 OUT X1 VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ M3's density, no systematic offset
XM7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* compensation
XRZ X1 CZ VSS sky130_fd_pr__res_high_po_0p35 l=1 $ zero in the left half plane
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ GBW near 30 MHz

* enable
XMIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep levels
* VDDI, D1 and X1 held at VSS, and with them CZ and TAIL, so that each wake starts from the same
* state: left floating, they still held a cut wake's levels after 10 us of sleep at ss_cold.
XMSV VDDI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VDDI down in about 10 ns at ss_cold
XMSD TAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSX X1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skobal_opamp
