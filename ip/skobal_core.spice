.subckt skobal_core VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VGO VG CT IREF SERVO_EN CORE_EN LOW_GAIN_EN LOW_POWER_EN

* rf pair
XM1 D1 INP SP VSS sky130_fd_pr__nfet_01v8 W=320 L=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 $ moderate inversion for noise
XM2 D2 INN SN VSS sky130_fd_pr__nfet_01v8 W=320 L=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 $ moderate inversion for noise
XCex1 INP SP sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 $ input Q near 1.2, 14.8 um for the gate shunt's drawn load (noise figure with rc)
XCex2 INN SN sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 $ input Q near 1.2

* cascodes
XM3 OUTP VCAS D1 VSS sky130_fd_pr__nfet_01v8 W=240 L=0.25 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ long L for sleep leakage
XM4 OUTN VCAS D2 VSS sky130_fd_pr__nfet_01v8 W=240 L=0.25 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ long L for sleep leakage

* output tanks
XCt1 OUTP VDDRF sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 $ centres the tank at 2.44 GHz with the drawn output shunt's off load
XCt2 OUTN VDDRF sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9

* tank de-q and common-mode degeneration
XRq1 VDDRF OUTP VSS sky130_fd_pr__res_high_po_5p73 L=8 $ tank Q near 4
XRq2 VDDRF OUTN VSS sky130_fd_pr__res_high_po_5p73 L=8 $ tank Q near 4
XRcm1 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25 $ eight strips, about 30 ohm, 10 dB of common-mode rejection
XRcm2 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25
XRcm3 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25
XRcm4 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25
XRcm5 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25
XRcm6 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25
XRcm7 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25
XRcm8 LSCT VSS sky130_fd_pr__res_generic_po W=5 L=25

* cascode gate
XMcs VCAS CORE_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcz VCAS CORE_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcas1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=20 $ 4 pF in four kit-sized plates
XCcas2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=20
XCcas3 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=20
XCcas4 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=20

* low-gain gate shunt
* A native device because INP and INN sit at about 1.0 V: with its gate at VDDA a low-Vt switch
* has under 0.1 V of overdrive at tt and none at ss_cold. Each femtofarad on the gates costs about
* 0.002 dB of normal-mode noise figure at ss_hot, so the switch is as small as the step allows.
XRgs1a INP GP sky130_fd_pr__res_generic_po W=5 L=4.4 $ two strips, 22 ohm of body and about 33 ohm of ends with rc, take half the swing off the switch for IIP3
XRgs1b INP GP sky130_fd_pr__res_generic_po W=5 L=4.4
XRgs2a INN GN sky130_fd_pr__res_generic_po W=5 L=4.4
XRgs2b INN GN sky130_fd_pr__res_generic_po W=5 L=4.4
XMgs GP LOW_GAIN_ENBB GN VSS sky130_fd_pr__nfet_03v3_nvt W=22 L=0.5 nf=5 ad=3.828 as=3.828 pd=28.14 ps=28.14 $ 110 to 190 ohm on, odd nf for equal sides

* low-gain source capacitor
* About 1.2 pF across SP and SN resonates with the degeneration coil near 2.9 GHz, which raises
* the input's real part so that the gate shunt keeps S11. Load on SP costs about a thirtieth of
* the same load on the gates, so this switch can be wide.
XCss1 SP SCP sky130_fd_pr__cap_mim_m3_1 W=34 L=34 $ top plate on SP, bottom plate behind the switch
XCss2 SN SCN sky130_fd_pr__cap_mim_m3_1 W=34 L=34
XMss SCP LOW_GAIN_ENBB SCN VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 6 to 9 ohm, the resonance's Q sets the step
XMscp SCP LOW_GAIN_ENBB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch's source at VSS
XMscn SCN LOW_GAIN_ENBB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-gain output shunt
* One shunt to VSS on each side, not one across the outputs: a differential shunt left the
* common mode at full gain and tripled the phase imbalance. Steering devices on D1 and D2 cost
* 0.023 dB of noise figure at ss_hot for each 1.7 dB of step, where the outputs cost none.
XCos1 OUTP OCP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 36 ohm at 2.44 GHz, keeps the shunt mostly resistive
XCos2 OUTN OCN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRos1a OCP ORP sky130_fd_pr__res_generic_po W=5 L=1.7 $ two strips, about 40 ohm with their ends under rc, linear part of the shunt
XRos1b OCP ORP sky130_fd_pr__res_generic_po W=5 L=1.7
XRos2a OCN ORN sky130_fd_pr__res_generic_po W=5 L=1.7
XRos2b OCN ORN sky130_fd_pr__res_generic_po W=5 L=1.7
XMos1 ORP LOW_GAIN_ENBB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 16 to 24 ohm on, 40 um because Magic puts about 19 ohm in the strips of a 20 um switch
XMos2 ORN LOW_GAIN_ENBB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* enable inverters
XMia CORE_ENB CORE_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib CORE_ENB CORE_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMic SERVO_ENB SERVO_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMid SERVO_ENB SERVO_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMie LOW_POWER_ENB LOW_POWER_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L for sleep leakage
XMif LOW_POWER_ENB LOW_POWER_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for sleep leakage
XMig LOW_POWER_ENBB LOW_POWER_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second stage drives MPs
XMih LOW_POWER_ENBB LOW_POWER_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for sleep leakage
XMij LOW_GAIN_ENB LOW_GAIN_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L for sleep leakage
XMik LOW_GAIN_ENB LOW_GAIN_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for sleep leakage
XMil LOW_GAIN_ENBB LOW_GAIN_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage drives every switch of the gain step
XMim LOW_GAIN_ENBB LOW_GAIN_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for sleep leakage

* bias mirror
XMP0 IREF IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt for the reference's headroom at 1.62 V
XMPoff IREF SERVO_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 T IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 IREF into the replica in either mode
XMP1s TS IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3 IREF more in the normal mode
XMP2 IB IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ op-amp bias

* low-power switch
* A transmission gate in low-Vt devices: T sits only 0.77 V above VSS at ss_cold, where a pfet_01v8
* switch took 2% off the normal mode's current, and a PMOS alone moved the LNA current's 2% supply
* point from 1.395 to 1.49 V at ss devices, 1.98 V, -40 C. The PMOS is L 0.5 because at L 0.35 its
* leakage added 3% to the low-power current at ff_hot. A switch at MP1s's gate instead cost 1 ns of
* READY margin.
XMPs T LOW_POWER_ENBB TS VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ opens MP1s's drain in low power
XMNs T LOW_POWER_ENB TS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ with MPs a gate that passes T at low VDDA

* replica of one side at 1/32
XM3r T VCAS DR VSS sky130_fd_pr__nfet_01v8 W=7.5 L=0.25 nf=2 ad=1.088 as=2.175 pd=8.08 ps=16.16
XM1r DR VG SR VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Rr is eight Rcm strips in series, each 2% longer for 32 times the half coil, so heads and
* contacts ratio exactly to Rcm's. Its VSS end is taken from Rcm's VSS end.
XRr1 SR RR1 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr2 RR1 RR2 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr3 RR2 RR3 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr4 RR3 RR4 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr5 RR4 RR5 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr6 RR5 RR6 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr7 RR6 RR7 sky130_fd_pr__res_generic_po W=5 L=25.51
XRr8 RR7 VSS sky130_fd_pr__res_generic_po W=5 L=25.51

* servo reference
XMPx NX IREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx NX NX VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNy VRT NX VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 8 IREF
XMP0b VRT VRT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ half MP0's current density
XMPoffb VRT SERVO_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpg VRT VDDA sky130_fd_pr__cap_mim_m3_1 W=20 L=25
* RT returns to VRT, not to the mirror's gate. At wake-up all of MP1's current flows through RT, and
* on the mirror's gate it would starve MP0 and with it the op-amp's bias.
XRT T VRT VSS sky130_fd_pr__res_high_po_1p41 L=8 $ replica stage gain near 1

* servo op-amp
Xop VDDA VSS T VRT VGO IB SERVO_EN skobal_opamp

* centre-tap bias
XRiso VG CT VSS sky130_fd_pr__res_high_po_1p41 L=8 $ Riso Cct near 15 ns
XCct1 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 6.4 pF in eight kit-sized plates
XCct2 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCct3 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCct4 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCct5 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCct6 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCct7 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCct8 CT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMct CT CORE_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply decoupling
XRdrf VDDRF DRF sky130_fd_pr__res_generic_po W=10 L=4 $ about 19 ohm, damps the bond wire against the decoupling
XCdrf1 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 10 pF in eight kit-sized plates
XCdrf2 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdrf3 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdrf4 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdrf5 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdrf6 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdrf7 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdrf8 DRF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XRda VDDA DA sky130_fd_pr__res_generic_po W=10 L=4 $ about 19 ohm
XCda1 DA VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 5 pF in four kit-sized plates
XCda2 DA VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCda3 DA VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCda4 DA VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends skobal_core
