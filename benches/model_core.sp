skobal model parameters: the servo's bias nodes, replica, op-amp and centre tap at the operating point
* Copy a, the front end as in skobal_afe with every enable high: the operating point, then one .ac
* point at a time with 1 A of ac current into one node (ib, nx, vrt, ct). The node's admittance
* Y = 1/V gives its conductance (1 kHz) and capacitance (10 MHz); the same runs give the op-amp's gain
* v(vg)/(v(t) - v(vrt)) at 10 MHz, the centre tap's lag v(ct)/v(vg) and the LNA's gm from ct.
* Copy c holds ib and nx at 0.3 V; 1 V of ac on each (10 MHz) gives the gates' capacitance below threshold.
* Copy b, the op-amp in place with its inputs forced: t steps from vrt - 0.1 V to vrt + 0.1 V at
* 50 ns, and the output's slew through 0.5 V to 0.9 V is read with its real load (Riso, Cct, replica).
* Copy d wakes from sleep with the reference on: SERVO_EN and CORE_EN rise at 50 ns, and VG is read
* 20 ns later, where the op-amp's second stage, started with its inner nodes at VSS, has put it.
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice

Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k

* copy a
Rs rfin 0 50
Cwrf rfin 0 50f
XCp rfin 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
Xbal rfin 0 inp inn ct 0 skobal_balun
Xls sp sn lsct 0 skobal_coil_ct L=0.8n
Xld1 vddrf outp 0 skobal_coil L=5n
Xld2 vddrf outn 0 skobal_coil L=5n
Xcore vdda vddrf 0 inp inn sp sn lsct outp outn vg vg ct iref_c en en 0 0 skobal_core
Vmi iref_c iref 0
Xref vdda 0 iref en skobal_ref
Clp outp 0 200f
Cln outn 0 200f
Iib 0 xcore.ib dc 0 ac 0
Inx 0 xcore.nx dc 0 ac 0
Irt 0 xcore.vrt dc 0 ac 0
Ict 0 ct dc 0 ac 0

* copy b
Vddb vddb 0 {vdd}
Vddrfb vddrfb 0 {vdd}
Rsb rfinb 0 50
Xbalb rfinb 0 inpb innb ctb 0 skobal_balun
Xlsb spb snb lsctb 0 skobal_coil_ct L=0.8n
Xld1b vddrfb outpb 0 skobal_coil L=5n
Xld2b vddrfb outnb 0 skobal_coil L=5n
Xcoreb vddb vddrfb 0 inpb innb spb snb lsctb outpb outnb vgb vgb ctb irefb en en 0 0 skobal_core
Xrefb vddb 0 irefb en skobal_ref
Vrtb xcoreb.vrt 0 dc 1.0
Vtb xcoreb.t 0 dc 0.9 pwl(0 0.9 50n 0.9 50.1n 1.1)

* copy c, the bias diodes held off at 0.3 V: their gates' capacitance below threshold
Vddc vddc 0 {vdd}
Vddrfc vddrfc 0 {vdd}
Rsc rfinc 0 50
Xbalc rfinc 0 inpc innc ctc 0 skobal_balun
Xlsc spc snc lsctc 0 skobal_coil_ct L=0.8n
Xld1c vddrfc outpc 0 skobal_coil L=5n
Xld2c vddrfc outnc 0 skobal_coil L=5n
Xcorec vddc vddrfc 0 inpc innc spc snc lsctc outpc outnc vgc vgc ctc irefc en en 0 0 skobal_core
Xrefc vddc 0 irefc en skobal_ref
Vibc xcorec.ib 0 dc 0.3 ac 0
Vnxc xcorec.nx 0 dc 0.3 ac 0

* copy d
Vddw vddw 0 {vdd}
Vddrfw vddrfw 0 {vdd}
Venw enw_s 0 pwl(0 0 50n 0 51n {vdd})
Renw enw_s enw 1k
Rsw rfinw 0 50
Cwrfw rfinw 0 50f
XCpw rfinw 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
Xbalw rfinw 0 inpw innw ctw 0 skobal_balun
Xlsw spw snw lsctw 0 skobal_coil_ct L=0.8n
Xld1w vddrfw outpw 0 skobal_coil L=5n
Xld2w vddrfw outnw 0 skobal_coil L=5n
Xcorew vddw vddrfw 0 inpw innw spw snw lsctw outpw outnw vgw vgw ctw irefw enw enw 0 0 skobal_core
Xrefw vddw 0 irefw en skobal_ref
Clpw outpw 0 200f
Clnw outnw 0 200f

.control
set wr_singlescale
set wr_vecnames
op
let v_dda = v(vdda)
let iref_ua = 1e6 * i(vmi)
let i_lna_ma = -1e3 * i(vddrf)
let v_g = v(vg)
let v_ct = v(ct)
let v_ib = v(xcore.ib)
let v_nx = v(xcore.nx)
let v_rt = v(xcore.vrt)
echo "v_dda = $&v_dda"
echo "iref_ua = $&iref_ua"
echo "i_lna_ma = $&i_lna_ma"
echo "v_g = $&v_g"
echo "v_ct = $&v_ct"
echo "v_ib = $&v_ib"
echo "v_nx = $&v_nx"
echo "v_rt = $&v_rt"

* 1 A of ac current into each node in turn
foreach node ib nx rt ct
  alter iib acmag=0
  alter inx acmag=0
  alter irt acmag=0
  alter ict acmag=0
  alter i$node acmag=1
  foreach f 1e3 1e7
    ac lin 1 $f $f
    wrdata model_ac_{$node}_{$f}.txt v(xcore.ib) v(xcore.nx) v(xcore.vrt) v(ct) v(vg) v(xcore.t) i(vddrf)
  end
end

* 1 V of ac on each held node of copy c
alter ict acmag=0
alter vibc acmag=1
ac lin 1 1e7 1e7
wrdata model_ac_off_ib.txt i(vibc)
alter vibc acmag=0
alter vnxc acmag=1
ac lin 1 1e7 1e7
wrdata model_ac_off_nx.txt i(vnxc)

tran 0.05n 300n
wrdata model_slew.txt v(vgb)
wrdata model_wake.txt v(enw) v(vgw)
.endc
.end
