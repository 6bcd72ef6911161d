skobal two_tone deck: tones at 2.43 and 2.45 GHz, -20 dBm available each, .tran for the third-order products
* Not a sign-off bench. The model bench runs it for the model's IIP3 in the normal mode and LOW_POWER.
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

* two tones in series, EMF for pin dBm available each
.param pin=-20
.param emf={sqrt(8*50*1e-3*10**(pin/10))}
Vs1 src mid dc 0 sin(0 {emf} 2.43e9)
Vs2 mid 0 dc 0 sin(0 {emf} 2.45e9)
Rs src rfin 50

* front end and mixer loads
X1 rfin outp outn vdda vddrf 0 en en en lg lp skobal_afe
Clp outp 0 200f
Cln outn 0 200f

* 100 ns after 20 ns of start-up: a whole number of periods of every tone and product on a 10 MHz grid
.control
set wr_singlescale
set wr_vecnames
tran 10p 120n 0 10p
let vout = v(outp) - v(outn)
wrdata two_tone.txt v(src) v(mid) vout
.endc
.end
