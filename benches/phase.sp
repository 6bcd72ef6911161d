skobal phase bench: gain, S11 and output imbalance in the band, .ac, for mismatch samples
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

* antenna, 1 V available
Vs src 0 dc 0 ac 2
Rs src rfin 50

* front end and mixer loads
X1 rfin outp outn vdda vddrf 0 en en en lg lp skobal_afe
Clp outp 0 200f
Cln outn 0 200f

* KLU: the figures of the default solver within 0.002 dB and 0.001 deg on the rc netlist at tt
.option klu

.control
set wr_singlescale
set wr_vecnames
ac lin 9 2.40e9 2.48e9
wrdata rf.txt v(rfin) v(outp) v(outn)
.endc
.end
