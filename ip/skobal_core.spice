* skobal_core: inductively degenerated differential cascode LNA with its replica current servo.
* Sizes in um (the kit's models set scale = 1e-6). Coils (Ld, centre-tapped Ls) and the balun sit
* outside, in skobal_afe; everything here is a kit device. Estimated wire loads (Cw*) stand for the
* routing until the block is drawn.
*
* Ports
*   VDDA VDDRF VSS     bias supply, RF load supply (feeds only Rq and, outside, the Ld coils), ground
*   INP INN            gates of the pair (from the balun secondary ends S1/S2)
*   SP SN LSCT         sources of the pair to the centre-tapped Ls coil; LSCT = its centre tap
*   OUTP OUTN          cascode drains; outside, Ld coils to VDDRF and the 200 fF mixer loads
*   VGO VG             op-amp output and the net it drives (replica gate, Riso): one node in skobal_afe,
*                      kept as two ports so that the loop bench can break the servo loop between them
*   CT                 balun centre tap: the pair's DC gate bias, fed from VG through Riso, held by Cct
*   IREF               sinking bias current from skobal_ref (into the PMOS mirror diode here)
*   SERVO_EN CORE_EN   logic enables (kit buffers on VDDD); low = sleep
*
* Servo: the mirror pushes I_rep = 7 IREF into the replica's top node T. The op-amp compares T with
* VREF_T = VRT, a copy of the mirror's gate voltage, and drives VG until the replica sinks exactly I_rep. A starved replica
* lets T rise, so the error always has a sign and VG = 0 is no equilibrium. RT (T to VRT) sets the
* replica stage's gain so that the op-amp's integrator is the loop's one dominant pole; at equilibrium
* T = VREF_T, so RT carries no current and costs no accuracy. The replica copies one side of the pair at
* 1/N = 1/32 (M1r, M3r, Rr = 2 N Rcm), so the pair carries 2 x 32 x I_rep.
.subckt skobal_core VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VGO VG CT IREF SERVO_EN CORE_EN

* ---- RF pair: 320 um, 64 fingers of 5 um: 3.2 mA per side at Vov ~0.1 V (moderate inversion, best
* gm/Id for the noise); Cgs ~0.25 pF, with Cex 0.5 pF gives ~0.75 pF per side: input Q ~1.2 (DR1, DR2)
XM1 D1 INP SP VSS sky130_fd_pr__nfet_01v8 W=320 L=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
XM2 D2 INN SN VSS sky130_fd_pr__nfet_01v8 W=320 L=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
* Cex: kit MIM gate to source, 16 x 16 um = 0.52 pF, sets Q_in and Re(Zin) = gm Ls / (Cgs + Cex)
XCex1 INP SP sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCex2 INN SN sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* ---- cascodes: L 0.25 um for sleep leakage (stacked under a 0 V gate), 3/4 of the pair's width
XM3 OUTP VCAS D1 VSS sky130_fd_pr__nfet_01v8 W=240 L=0.25 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
XM4 OUTN VCAS D2 VSS sky130_fd_pr__nfet_01v8 W=240 L=0.25 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
* ---- Rq: de-Q the Ld tanks to Q ~4 (gain to spare, flatter phase across the band and corners)
XRq1 VDDRF OUTP VSS sky130_fd_pr__res_high_po_5p73 L=8
XRq2 VDDRF OUTN VSS sky130_fd_pr__res_high_po_5p73 L=8
* ---- Rcm: under the Ls centre tap, ~30 ohm of wide poly (6.4 mA): common-mode degeneration
* 1 + 2 gm Rcm ~ 3.2 (10 dB) of common-mode rejection (DR5)
XRcm LSCT VSS sky130_fd_pr__res_generic_po W=40 L=25

* ---- cascode gate VCAS: VDDA when awake (PMOS switch), 0 V in sleep (NMOS), 4 pF MIM holds it at RF
XMcs VCAS CORE_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcz VCAS CORE_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=50

* ---- enable inverters on VDDA (the enables come from kit buffers on VDDD)
XMia CORE_ENB CORE_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib CORE_ENB CORE_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMic SERVO_ENB SERVO_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMid SERVO_ENB SERVO_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- PMOS mirror: IREF (sinking) into the diode MP0; L = 1 um for matching and output resistance;
* low-Vt PMOS (|Vgs| ~0.6 V at 10 uA, against ~1.1 V for pfet_01v8) leaves the reference's sink headroom at 1.62 V.
* Asleep, MPoff pulls the mirror gate to VDDA so no copy conducts (the reference's sink is off then too;
* between REF_EN and SERVO_EN the reference sinks its current from MPoff). No series switch: a pfet_01v8
* in series was off at ss_cold (VSG 0.93 V under a ~1.1 V threshold) and starved the whole bias.
XMP0 IREF IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPoff IREF SERVO_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I_rep = 7 x IREF into T: seven unit devices (the LNA carries 448 IREF: 6.55 mA at tt with the reference's ~14.6 uA)
XMP1 T IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=28 L=1 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 1 x IREF into the op-amp's IBIAS
XMP2 IB IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- replica of one side at 1/32: M1r 10 um (2 x 5 um fingers as in the pair), M3r 7.5 um,
* Rr = 2 x 32 x Rcm plus 32 x the Ls half-coil's DC resistance (~1.2 ohm at Q = 10), ~1.97 kohm, so M1r
* sees the pair's source voltage; the same 48 ohm/sq poly as Rcm, so both follow one corner and TC
* (1 um wide: L 38.6 rather than 40 for the kit's narrow-width correction, from a .op of the two)
XM3r T VCAS DR VSS sky130_fd_pr__nfet_01v8 W=7.5 L=0.25 nf=2 ad=1.088 as=2.175 pd=8.08 ps=16.16
XM1r DR VG SR VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRr SR VSS sky130_fd_pr__res_generic_po W=1 L=38.6

* ---- servo reference VRT: a copy of the mirror's gate voltage, made by a second lvt diode MP0b at the
* same current density as MP0 (eight units carrying 8 IREF: MPx copies IREF into the NMOS diode MNx, MNy
* sinks 8 IREF from MP0b). At equilibrium T = VRT, the gate voltage of MP0, so MP1 copies at the same VSD
* as the diode (~0.6 V at every supply): the LNA current follows IREF alone, not VDDA. RT returns to VRT,
* not to the mirror's gate: when the replica is off at wake-up, all of MP1's 7 IREF flows through RT, and
* on the mirror's own gate it would have left MP0 only IREF/8 (starving MP1, MP2 and so the op-amp). On
* VRT it is less than the 8 IREF there, so VRT stays put and T rises only 7 IREF x RT (~0.2 V) above it,
* inside the op-amp's input range (with IREF alone on MP0b, T and VRT both rose near VDDA, out of the
* NMOS pair's range, and the wake-up took 460 ns; doc/failures.md). T - VRT = RT x I_RT > 0 keeps its sign.
XMPx NX IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx NX NX VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNy VRT NX VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMP0b VRT VRT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* asleep, VRT is pulled to VDDA like the mirror's gate
XMPoffb VRT SERVO_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpg VRT VDDA sky130_fd_pr__cap_mim_m3_1 W=20 L=25
* RT: replica stage gain ~gm_eff RT ~ 1; no DC current at equilibrium
XRT T VRT VSS sky130_fd_pr__res_high_po_1p41 L=8

* ---- servo op-amp: T against VREF_T = VRT, drives VG (0 V when disabled)
Xop VDDA VSS T VRT VGO IB SERVO_EN skobal_opamp

* ---- VG to the balun centre tap: Riso x Cct ~ 15 ns settles outside the loop; Cct puts the op-amp's
* noise in common mode (DR5). Cct ~6 pF: two 40 x 40 um MIMs.
XRiso VG CT VSS sky130_fd_pr__res_high_po_1p41 L=8
XCct1 CT VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCct2 CT VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* asleep, the centre tap (and so both gates) is pulled to VSS
XMct CT CORE_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- estimated wire loads (not drawn yet): pair drains, outputs, gates, T
Cw1 D1 VSS 20f
Cw2 D2 VSS 20f
Cw3 OUTP VSS 30f
Cw4 OUTN VSS 30f
Cw5 INP VSS 15f
Cw6 INN VSS 15f
Cw7 T VSS 10f
.ends skobal_core
