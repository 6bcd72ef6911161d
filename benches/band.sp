skobal band deck: S11, gain and noise figure from 2.3 to 2.6 GHz, for the datasheet's plots
* Not a sign-off bench. doc/plots.py runs it under the corner header and cells of a signoff run of rf.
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

* antenna, noiseless Rs
Vs src 0 dc 0 ac 2
Rs src rfin 50 noisy=0

* front end and mixer loads
X1 rfin outp outn vdda vddrf 0 en en en lg lp skobal_afe
Clp outp 0 200f
Cln outn 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.3e9 2.6e9
wrdata band_ac.txt v(rfin) v(outp) v(outn) v(x1.inp) v(x1.inn) v(x1.ct)
noise v(outp,outn) vs lin 31 2.3e9 2.6e9
setplot noise1
wrdata band_noise.txt inoise_spectrum
.endc
.end
