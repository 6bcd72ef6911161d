skobal p1db deck: one 2.44 GHz tone in steps of available power, .tran a step
* Not a sign-off bench. benches/p1db.py runs it under the corner header and cells of a signoff run of rf.
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.include ../ip/skobal_afe.spice

* supplies and enables
Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
.param low_gain = 0 low_power = 0
Vlg lg_s 0 {low_gain*vdd}
Rlg lg_s lg 1k
Vlp lp_s 0 {low_power*vdd}
Rlp lp_s lp 1k

* antenna, EMF for pin dBm available
.param pin=-30
.param emf={sqrt(8*50*1e-3*10**(pin/10))}
Vs src 0 dc 0 sin(0 {emf} 2.44e9)
Rs src rfin 50

* front end and mixer loads
X1 rfin outp outn vdda vddrf 0 en en en lg lp skobal_afe
Clp outp 0 200f
Cln outn 0 200f

.control
set wr_singlescale
set wr_vecnames
* the steps above 0 dBm are for LOW_GAIN
foreach p -40 -30 -20 -16 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4 -2 0 2 4 6 8
  alterparam pin=$p
  reset
  tran 10p 30n 0 10p
  wrdata p1db_$p v(src) v(outp) v(outn)
end
.endc
.end
