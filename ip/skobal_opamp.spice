* skobal_opamp: two-stage Miller op-amp for the LNA current servo.
* IBIAS: 10 uA flows into the pin from an outside PMOS mirror; MB, an NMOS diode, makes the bias.
* EN high = on; EN low = no current, OUT pulled to VSS (the LNA gate bias is then 0 V).
* Input pair: NMOS, low threshold (nfet_01v8_lvt), with a low-threshold PMOS mirror load. The input common
* mode is 0.9 to 1.3 V at VDDA down to 1.62 V. A PMOS pair would need its common mode below about
* VDDA - Vsg - Vdsat(tail) = 0.4 V at ss_cold (pfet_01v8 Vsg is 1.0 to 1.2 V there), so it cannot
* work at 0.9 V. An NMOS pair fits when both its Vgs and the load's Vsg are low; the lvt devices give
* 0.6 V and 0.8 V at ss_cold, leaving the tail 0.28 V at 0.9 V and the pair 0.15 V of Vds at 1.3 V.
* Junction rule for every MOSFET: W is the total width, nf fingers of Wf = W/nf; nd = floor((nf+1)/2) drain
* strips and ns = floor(nf/2)+1 source strips, each 0.29 um long: ad = nd*Wf*0.29, pd = 2*nd*(Wf+0.29),
* as = ns*Wf*0.29, ps = 2*ns*(Wf+0.29).
.subckt skobal_opamp VDDA VSS INP INN OUT IBIAS EN

* ---- bias: NMOS unit W=4 L=2 at 5 uA (Vov about 0.15 V); L = 2 for mirror accuracy and output resistance ----
* MB: 2 units, takes IBIAS = 10 uA
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* M5 tail: 8 units, 40 uA
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* ---- power switch: one header (regular pfet) for both stages. The lvt PMOS leak about 1 uA at ff_hot with
* Vsg = 0, so they must not see VDDA while EN is low; W = 80 L = 0.35 drops 12 to 16 mV at 150 uA ----
XMH VDDI ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* ---- stage 1: 20 uA a side ----
* M1/M2: W/L = 40 puts the pair near weak inversion (gm about 0.4 mS, low Vgs); L = 1 for gain and offset
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* M3/M4: lvt mirror, L = 1 for output resistance (stage-1 gain about 47 to 50 at tt)
XM3 D1 D1 VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 X1 D1 VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ---- stage 2: 100 uA ----
* M6: five times M3 at the same L and current density, so X1 rests at M3's drain voltage (no systematic offset)
XM6 OUT X1 VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* M7: 20 bias units; OUT reaches down to about its Vdsat, 0.2 V
XM7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* ---- compensation: Cc about 1.0 pF (22 x 22 um MIM) sets GBW = gm1/(2 pi Cc) near 30 MHz; RZ about 2 kohm,
* above 1/gm6, moves the zero into the left half plane ----
XRZ X1 CZ VSS sky130_fd_pr__res_high_po_0p35 l=1
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- enable ----
* local inverter for ENB; L = 0.5 keeps its leakage low
XMIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* EN low: bias line to VSS (tail and M7 off), X1 to the switched rail (M6 off), OUT to VSS
XMSB IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX X1 EN VDDI VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skobal_opamp
