skobal step bench: the gain step, and S11, imbalance and LNA current in LOW_GAIN, .ac in both modes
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

.control
set wr_singlescale
set wr_vecnames
op
let i_rf = -i(vddrf)*1e3
echo "i_rf_ma = $&i_rf"
set i_normal = $&i_rf
ac lin 9 2.40e9 2.48e9
wrdata step_normal.txt v(rfin) v(outp) v(outn)
alterparam low_gain = 1
reset
op
let i_rf = -i(vddrf)*1e3
let shift = 100*abs(i_rf - $i_normal)/$i_normal
echo "i_rf_lg_ma = $&i_rf"
echo "i_rf_shift_pct = $&shift"
ac lin 9 2.40e9 2.48e9
wrdata step_low_gain.txt v(rfin) v(outp) v(outn)
.endc
.end
