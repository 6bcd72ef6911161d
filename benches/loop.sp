skobal loop bench: stability of the current servo and the sign of its error
* The front end of skobal_afe, wired here with the loop broken at the op-amp output (VGO) ahead of
* both the replica gate and Riso (VG), by Tian's two-sided probe: Vi (+ on the load side x) and Ii into
* x. Two .ac runs (ac 1 on Vi, then on Ii) give the loop gain; meas/post.py (loop) prints pm_deg and
* gm_db. Then a .dc sweep of VG with the op-amp's output cut off: err = V(T) - VREF_T must change sign
* exactly once (no dead equilibrium at VG = 0); VREF_T is the core's node VRT.
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Rs rfin 0 50
* the front end as in skobal_afe, with the probe between VGO and VG
Cwrf rfin 0 50f
XCp rfin 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
Xbal rfin 0 inp inn ct 0 skobal_balun
Xls sp sn lsct 0 skobal_coil_ct L=0.8n
Xld1 vddrf outp 0 skobal_coil L=5n
Xld2 vddrf outn 0 skobal_coil L=5n
Xcore vdda vddrf 0 inp inn sp sn lsct outp outn vgo x ct iref en en skobal_core
Xref vdda 0 iref en skobal_ref
Clp outp 0 200f
Cln outn 0 200f
Vi x vgo dc 0 ac 0
Ii 0 x dc 0 ac 0
* a second front end for the .dc sweep: VG from Vsw, the op-amp output (vgo2) left open
Xbal2 rfin2 0 inp2 inn2 ct2 0 skobal_balun
Rs2 rfin2 0 50
Xls2 sp2 sn2 lsct2 0 skobal_coil_ct L=0.8n
Xld3 vddrf outp2 0 skobal_coil L=5n
Xld4 vddrf outn2 0 skobal_coil L=5n
Xcore2 vdda vddrf 0 inp2 inn2 sp2 sn2 lsct2 outp2 outn2 vgo2 vg2 ct2 iref2 en en skobal_core
Xref2 vdda 0 iref2 en skobal_ref
Vsw vg2 0 dc 0
.control
set wr_singlescale
set wr_vecnames
op
alter vi acmag=1
alter ii acmag=0
ac dec 20 1e3 10e9
wrdata loop_v.txt v(x) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 20 1e3 10e9
wrdata loop_i.txt v(x) i(vi)
dc vsw 0 1.6 0.01
let err = v(xcore2.t) - v(xcore2.vrt)
wrdata loop_dc.txt err
.endc
.end
