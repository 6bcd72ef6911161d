skobal rf bench: gain, S11 and output imbalance of the front end, .ac
* skobal_afe with every enable high. The antenna is an EMF of 2 V (ac) through 50 ohm, so the available
* input voltage is 1 V; each output carries the mixer's 200 fF. Figures come from meas/post.py (rf).
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.include ../ip/skobal_afe.spice
Vdda vdda 0 {vdd}
Vddrf vddrf 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vs src 0 dc 0 ac 2
Rs src rfin 50
X1 rfin outp outn vdda vddrf 0 en en en skobal_afe
Clp outp 0 200f
Cln outn 0 200f
.control
set wr_singlescale
set wr_vecnames
op
let i_rf = -i(vddrf)*1e3
let i_a = -i(vdda)*1e3
echo "i_rf_ma = $&i_rf"
echo "i_vdda_ma = $&i_a"
ac lin 9 2.40e9 2.48e9
wrdata rf.txt v(rfin) v(outp) v(outn)
.endc
.end
