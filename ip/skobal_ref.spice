* skobal_ref: constant-gm (beta-multiplier) current reference with a current-sensing start-up and power-down.
* IREF sinks the core current from an outside diode-connected PMOS: 13.7 uA at tt, 9.2 uA at ss_cold,
* 13.5 uA at ss_hot, 19.5 uA at ff_hot (benches/startup.sp).
* EN is a logic level on VDDD = VDDA; EN low turns every branch off and holds IREF's mirror off.
* Junction rule for every MOSFET: W is the total width, nf fingers of Wf = W/nf; nd = floor((nf+1)/2) drain
* strips and ns = floor(nf/2)+1 source strips, each 0.29 um long: ad = nd*Wf*0.29, pd = 2*nd*(Wf+0.29),
* as = ns*Wf*0.29, ps = 2*ns*(Wf+0.29).
.subckt skobal_ref VDDA VSS IREF EN

* ---- core: I = 2/(beta1*RS^2)*(1-1/sqrt(K))^2 with K = 4 ----
* PMOS 1:1 mirror: W/L = 20 keeps Vsg low enough to leave MN2 and RS 0.4 V at ss_cold, 1.62 V; L = 1, not 2,
* because PG's gate capacitance set the settling after EN (L = 2, W = 40 took 81 ns at tt, this takes 47 ns)
XMP1 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* NMOS pair: MN1 unit, MN2 four units (K = 4); L = 2 for matching and output resistance
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2 PG NG RS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* RS sets the current: l = 4.5 (about 5.5 kohm at tt) gives 9.2 uA at ss_cold to 19.5 uA at ff_hot
XRS RS VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.5

* ---- output: IREF mirror, same unit as MN1 (1:1) ----
XMNO IREF NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- power-down ----
* local inverter for ENB; L = 0.5 keeps its leakage low
XMIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* EN low: PMOS gates to VDDA, NMOS gates (and IREF's mirror) to VSS
XMSWP PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up: senses the core current, no memory ----
* MSS mirrors the core current (gate NG) and pulls X low once the core runs: it can sink about 20 times the
* pull-up current or more, so X sits within 7 mV of VSS and MSU is off (pA) at every corner
XMSS X NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up of X: eight W=0.42 L=20 PMOS in series (L = 160): 39 nA at ss_cold to 103 nA at ff_hot,
* under 0.6% of IREF, yet enough to hold X high against MSS's leakage in the dead state
XMPU1 X VSS PU1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 PU1 VSS PU2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 PU2 VSS PU3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 PU3 VSS PU4 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 PU4 VSS PU5 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU6 PU5 VSS PU6 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU7 PU6 VSS PU7 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU8 PU7 VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low sets X high at once, so that the start-up fires at the next EN rise however short the sleep
XMXR X EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MSU pulls the PMOS gates down while X is high (W = 2 L = 0.5: tens of uA, starts the core in a few ns);
* MSUE cuts that path while EN is low
XMSU PG X SU VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSUE SU EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skobal_ref
