skobal lp_step bench: LNA current settling after LOW_POWER_EN changes with the servo running, transient
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.param tclk=31.25n tref=100n
.param tservo={tref + 3*tclk}
.param tdown=1000n tup=2000n tend=3000n
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tend={tend}

* supplies
Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}

* wake on the sequencer's counts, then low power from tdown to tup; 1 ns edges through 1 kohm
Vref ref_s 0 pwl(0 0 {tref} 0 {tref + 1n} {vdd})
Rref ref_s ref_en 1k
Vservo servo_s 0 pwl(0 0 {tservo} 0 {tservo + 1n} {vdd})
Rservo servo_s servo_en 1k
Rcore servo_s core_en 1k
Vlp lp_s 0 pwl(0 0 {tdown} 0 {tdown + 1n} {vdd} {tup} {vdd} {tup + 1n} 0)
Rlp lp_s lp 1k

* front end as in skobal_afe
Rs rfin 0 50
Cwrf rfin 0 50f
XCp rfin 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
Xbal rfin 0 inp inn ct 0 skobal_balun
Xls sp sn lsct 0 skobal_coil_ct L=0.8n
Xld1 vddrf outp 0 skobal_coil L=5n
Xld2 vddrf outn 0 skobal_coil L=5n
Xcore vdda vddrf 0 inp inn sp sn lsct outp outn vg vg ct iref servo_en core_en 0 lp skobal_core
Xref vdda 0 iref ref_en skobal_ref
Clp outp 0 200f
Cln outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save i(vddrf)
tran 0.1n $&tend 0 1n
linearize i(vddrf)
let i_lna = -i(vddrf)

* final currents from the last 100 ns before each change and before the end
let w_normal = (time gt tdown - 100n) and (time le tdown)
let w_low = (time gt tup - 100n) and (time le tup)
let w_back = time gt tend - 100n
let i_normal = mean(i_lna*w_normal)/mean(w_normal)
let i_low = mean(i_lna*w_low)/mean(w_low)
let i_back = mean(i_lna*w_back)/mean(w_back)

* settling: the last time outside 2% of the final value, from the change
let out_low = (abs(i_lna - i_low) gt 0.02*i_low) and (time gt tdown) and (time le tup)
let out_back = (abs(i_lna - i_back) gt 0.02*i_back) and (time gt tup)
let settle_low_ns = (vecmax(time*out_low) - tdown)*1e9
let settle_back_ns = (vecmax(time*out_back) - tup)*1e9
let i_normal_ma = i_normal*1e3
let i_low_ma = i_low*1e3
let i_back_ma = i_back*1e3
echo "i_normal_ma = $&i_normal_ma"
echo "i_low_ma = $&i_low_ma"
echo "i_back_ma = $&i_back_ma"
echo "settle_low_ns = $&settle_low_ns"
echo "settle_back_ns = $&settle_back_ns"
wrdata lp_step.txt i_lna
.endc
.end
