* skobal_afe: the analog front end, wired: primary MIM, balun, coils, LNA core and bias reference.
* The deck includes the blocks it uses: skobal_balun, skobal_coil, skobal_core (with skobal_opamp),
* skobal_ref. Coils are lumped models with Q = 10 at 2.44 GHz (skobal_coil); the balun is the model that
* the balun tool computes from its geometry and the kit's metal stack.
*
* Ports: RFIN (antenna, 50 ohm), OUTP OUTN (to the mixer), supplies VDDA VDDRF, ground VSS,
*        REF_EN SERVO_EN CORE_EN (logic enables from the sequencer's kit buffers).
.subckt skobal_afe RFIN OUTP OUTN VDDA VDDRF VSS REF_EN SERVO_EN CORE_EN
* RFIN wire and pad-side routing: estimated load until the top level is drawn
Cwrf RFIN VSS 50f
* Cp: kit MIM across the primary; with the secondary's leakage inductance and the gate network it
* completes the input match (Q_in ~1.2). 16 x 16 um ~ 0.52 pF.
XCp RFIN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* balun: P1 hot, P2 to VSS on chip; S1/S2 to the gates; CT carries the gate bias
Xbal RFIN VSS INP INN CT VSS skobal_balun
* Ls: centre-tapped source coil, 0.8 nH per half: Re(Zin) = gm Ls / (Cgs + Cex)
Xls SP SN LSCT VSS skobal_coil_ct L=0.8n
* Ld: load coils to VDDRF, 5 nH: resonate ~0.85 pF at each output (200 fF mixer, drains, Rq, wires)
Xld1 VDDRF OUTP VSS skobal_coil L=5n
Xld2 VDDRF OUTN VSS skobal_coil L=5n
Xcore VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VG VG CT IREF SERVO_EN CORE_EN skobal_core
Xref VDDA VSS IREF REF_EN skobal_ref
.ends skobal_afe
