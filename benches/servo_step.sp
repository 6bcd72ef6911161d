skobal servo_step bench: LNA bias wake from sleep on the sequencer's counts, transient
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.param tclk=31.25n tref=100n
.param tservo={tref + 3*tclk} tready={tservo + 8*tclk}

* supplies
Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}

* enables on the sequencer's counts, 1 ns edges through 1 kohm
Vref ref_s 0 pwl(0 0 {tref} 0 {tref + 1n} {vdd})
Rref ref_s ref_en 1k
Vservo servo_s 0 pwl(0 0 {tservo} 0 {tservo + 1n} {vdd})
Rservo servo_s servo_en 1k
Rcore servo_s core_en 1k

* ready marker, 8 clock periods after the servo and core enables
Vready ready 0 pwl(0 0 {tready} 0 {tready + 1n} {vdd})

* front end as in skobal_afe, with IREF read between the reference and the mirror
Rs rfin 0 50
Cwrf rfin 0 50f
XCp rfin 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
Xbal rfin 0 inp inn ct 0 skobal_balun
Xls sp sn lsct 0 skobal_coil_ct L=0.8n
Xld1 vddrf outp 0 skobal_coil L=5n
Xld2 vddrf outn 0 skobal_coil L=5n
Xcore vdda vddrf 0 inp inn sp sn lsct outp outn vg vg ct iref_c servo_en core_en 0 0 skobal_core
Vmi iref_c iref 0
Xref vdda 0 iref ref_en skobal_ref
Clp outp 0 200f
Cln outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save v(servo_en) v(ready) v(vdda) v(vddrf) i(vdda) i(vddrf) i(vmi)
tran 0.1n 1000n 0 1n
let i_lna = -i(vddrf)
let iref = i(vmi)
let p_afe = -(v(vdda) * i(vdda) + v(vddrf) * i(vddrf))
wrdata servo_step.txt v(servo_en) v(ready) i_lna iref p_afe
.endc
.end
