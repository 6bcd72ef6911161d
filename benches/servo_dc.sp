skobal servo_dc bench: the sign of the servo error against VG, loop open, .dc
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice

* supplies and enables
Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k

* front end with the loop open
* VG comes from Vsw and the op-amp output vgo is left open, so the error must change sign exactly once.
Xbal rfin 0 inp inn ct 0 skobal_balun
Rs rfin 0 50
Xls sp sn lsct 0 skobal_coil_ct L=0.8n
Xld1 vddrf outp 0 skobal_coil L=5n
Xld2 vddrf outn 0 skobal_coil L=5n
Xcore vdda vddrf 0 inp inn sp sn lsct outp outn vgo vg ct iref en en 0 0 skobal_core
Xref vdda 0 iref en skobal_ref
Vsw vg 0 dc 0

.control
set wr_singlescale
set wr_vecnames
* servo error against VG
dc vsw 0 1.6 0.01
let err = v(xcore.t) - v(xcore.vrt)
wrdata loop_dc.txt err
.endc
.end
