* skobal_ref: constant-gm (beta-multiplier) current reference with a current-sensing start-up and power-down.
* IREF sinks the core current from an outside diode-connected PMOS: 14.5 uA at tt, 10.7 uA at ss_cold,
* 14.2 uA at ss_hot, 19.4 uA at ff_hot (startup bench, schematic).
* EN is a logic level on VDDD = VDDA; EN low turns every branch off and holds IREF's mirror off.
* Junction rule for every MOSFET: W is the total width, nf fingers of Wf = W/nf; nd = floor((nf+1)/2) drain
* strips and ns = floor(nf/2)+1 source strips, each 0.29 um long: ad = nd*Wf*0.29, pd = 2*nd*(Wf+0.29),
* as = ns*Wf*0.29, ps = 2*ns*(Wf+0.29).
.subckt skobal_ref VDDA VSS IREF EN

* ---- core: I = 2/(beta1*RS^2)*(1-1/sqrt(K))^2 with K = 16 ----
* Line regulation sets the topology: the LNA current follows IREF, and READY may rise as soon as the
* power-on reset releases (about 1.47 V) on a slow supply ramp, so IREF must already be within 2% of its
* value at the full supply there. A mirror error e moves I by e (1/sqrt(K))/(1 - 1/sqrt(K)): 1.0 e at
* K = 4, 0.33 e at K = 16; cascodes keep e from following VDDA. From 1.45 to 1.8 V at tt, IREF moved 8.9%
* with the first cut (K = 4, no cascode) and 0.5% with this one (dev sweeps, doc/failures.md).
* PMOS 1:1 mirror, low-Vt (VSG ~0.7 V) so that a cascode fits above MN1/MC2 at 1.45 V. Low-voltage cascode:
* MP1c/MP2c hold both mirror drains (A1, A2) at VBP + VSG, equal whatever VDDA does; the diode connection
* is taken from MP2c's drain (PG)
XMP1 A1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP1c NG VBP A1 VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP2 A2 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP2c PG VBP A2 VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* NMOS pair: MN1 one unit (W=8 L=2), MN2 sixteen units (K = 16); L = 2 for matching
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2 N2 NG RS VSS sky130_fd_pr__nfet_01v8 W=128 L=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* MC2: low-Vt cascode on MN2, gate on NG: holds MN2's drain near NG - 0.5 V whatever PG does
XMC2 PG NG N2 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* RS sets the current: l = 7.8 (about 9.6 kohm at tt) gives about 13.7 uA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.8
* cascode bias VBP = VDDA - VSG of a narrow low-Vt diode (W/L = 1, 20 times the mirror's density) that
* carries one unit's copy of the core current: leaves the mirror devices about 0.2 V of VSD
XMNB VBP NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPB VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output: IREF mirror, one unit as MN1 (1:1), cascoded by a wide low-Vt device on NG so that its VDS
* (about 0.2 V) does not follow the IREF node, which sits a PMOS VSG below VDDA in the core ----
XMNO NO NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNOc IREF NG NO VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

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
* MSU2 pulls the cascode bias VBP down too, so the cascodes conduct from the first instant
XMSU2 VBP X SU VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSUE SU EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skobal_ref
