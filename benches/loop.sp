skobal loop bench: stability of the current servo, Tian probe, .ac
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
Rs rfin 0 50

* front end with Tian's probe between VGO and VG
Cwrf rfin 0 50f
XCp rfin 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
Xbal rfin 0 inp inn ct 0 skobal_balun
Xls sp sn lsct 0 skobal_coil_ct L=0.8n
Xld1 vddrf outp 0 skobal_coil L=5n
Xld2 vddrf outn 0 skobal_coil L=5n
Xcore vdda vddrf 0 inp inn sp sn lsct outp outn vgo x ct iref en en 0 0 skobal_core
Xref vdda 0 iref en skobal_ref
Clp outp 0 200f
Cln outn 0 200f

* probe
Vi x vgo dc 0 ac 0
Ii 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* loop gain, two runs
alter vi acmag=1
alter ii acmag=0
ac dec 20 1e3 10e9
wrdata loop_v.txt v(x) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 20 1e3 10e9
wrdata loop_i.txt v(x) i(vi)
.endc
.end
