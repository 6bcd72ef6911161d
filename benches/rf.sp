skobal rf bench: gain, S11, output imbalance and band shape of the front end, .ac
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

* KLU: the figures of the default solver to five digits on the rc netlist at tt and ss_hot
.option klu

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
* 20 MHz steps land on 1.9, 2.44 and 3.5 GHz
ac lin 101 1.7e9 3.7e9
wrdata rf_wide.txt v(outp) v(outn)

* LOW_GAIN raised in the same run, for the gain step
let vsup = op1.v(vdda)
alter vlg dc = $&vsup
op
let i_rf_lg = -i(vddrf)*1e3
echo "i_rf_lg_ma = $&i_rf_lg"
ac lin 9 2.40e9 2.48e9
wrdata rf_lg.txt v(rfin) v(outp) v(outn)
.endc
.end
