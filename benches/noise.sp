skobal noise bench: noise figure at 2.44 GHz, .noise
* skobal_afe awake; the 50 ohm source resistor is noiseless (noisy=0) and meas/post.py adds the
* source's 4 k T0 R with T0 = 290 K, which gives the standard noise figure at every bench temperature.
* The default sparse solver is kept (KLU breaks .noise).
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
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
X1 rfin outp outn vdda vddrf 0 en en en skobal_afe
Clp outp 0 200f
Cln outn 0 200f
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
