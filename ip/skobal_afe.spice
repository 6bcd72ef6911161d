.subckt skobal_afe RFIN OUTP OUTN VDDA VDDRF VSS REF_EN SERVO_EN CORE_EN LOW_GAIN_EN LOW_POWER_EN

* rfin routing
* Cwrf is an estimate of the pad-side wiring until the top level is drawn.
Cwrf RFIN VSS 50f

* input match
XCp RFIN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ completes the match with the balun, 0.52 pF
Xbal RFIN VSS INP INN CT VSS skobal_balun

* coils
Xls SP SN LSCT VSS skobal_coil_ct L=0.8n $ sets Re(Zin) with gm and Cgs + Cex
Xld1 VDDRF OUTP VSS skobal_coil L=5n $ resonates about 0.85 pF per output
Xld2 VDDRF OUTN VSS skobal_coil L=5n

* core and reference
Xcore VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VG VG CT IREF SERVO_EN CORE_EN LOW_GAIN_EN LOW_POWER_EN skobal_core
Xref VDDA VSS IREF REF_EN skobal_ref
.ends skobal_afe
