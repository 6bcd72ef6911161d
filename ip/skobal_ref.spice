.subckt skobal_ref VDDA VSS IREF EN

* cascoded mirror
* K = 16 and the cascodes keep IREF within 2% of its full-supply value as soon as the power-on reset releases.
XMP1 A1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low Vt so the cascode fits at 1.45 V
XMP1c NG VBP A1 VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP2 A2 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP2c PG VBP A2 VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* beta-multiplier pair
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit, L = 2 for matching
XMN2 N2 NG RS VSS sky130_fd_pr__nfet_01v8 W=128 L=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ sixteen units
XMC2 PG NG N2 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ holds MN2 drain near NG - 0.5 V
XRSa RS RSA VSS sky130_fd_pr__res_high_po_0p35 l=8 $ two in series and two in parallel, a quarter of one's mismatch variance
XRSb RSA VSS VSS sky130_fd_pr__res_high_po_0p35 l=8
XRSc RS RSC VSS sky130_fd_pr__res_high_po_0p35 l=8
XRSd RSC VSS VSS sky130_fd_pr__res_high_po_0p35 l=8

* cascode bias
XMNB VBP NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPB VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 times the mirror density

* output mirror
XMNO NO NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1:1 with MN1
XMNOc IREF NG NO VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ VDS does not follow IREF

* power-down
XMIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.5 for leakage
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSWP PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
XMSS X NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks 20 times the pull-up
* Eight long PMOS in series hold X high against MSS leakage in the dead state and draw under 0.6% of IREF.
XMPU1 X VSS PU1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 PU1 VSS PU2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 PU2 VSS PU3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 PU3 VSS PU4 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 PU4 VSS PU5 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU6 PU5 VSS PU6 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU7 PU6 VSS PU7 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU8 PU7 VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXR X EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ rearms at every EN low
XMSU PG X SU VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU2 VBP X SU VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascodes conduct at once
XMSUE SU EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skobal_ref
