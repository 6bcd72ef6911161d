skobal noise bench: noise figure at 2.44 GHz, .noise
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

* source
* Rs is noiseless, and meas/post.py adds its 4 k T0 R at T0 = 290 K for the standard noise figure.
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0

* front end and mixer loads
X1 rfin outp outn vdda vddrf 0 en en en lg lp skobal_afe
Clp outp 0 200f
Cln outn 0 200f

* The default sparse solver is kept because KLU breaks .noise.
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
