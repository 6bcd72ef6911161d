skobal short-wake bench: a wake cut before READY, 10 us of sleep with the clock running, then a full wake
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.include ../ip/skobal_por.spice
.include ../ip/skobal_afe.spice
.include ../ip/skobal_seq_cosim.spice
.include ../ip/skobal_ctl.spice
.include ../ip/skobal_top.spice

* supplies
.param tr=100n
Vdda vdda 0 PWL(0 0 {tr} {vdd})
Vddd vddd 0 PWL(0 0 {tr} {vdd})
Vddrf vddrf 0 PWL(0 0 {tr} {vdd})

* clock, rising at 10 ns + k 31.25 ns
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50

* enable schedule
* Both rises 0.5 ns after a falling clock edge, as in the whole bench. Wake 1 is cut 189 ns after
* EN, with the servo on for about 48 ns; wake 2 comes 326 clock periods after wake 1.
.param t1=2496.125n t_cut=189n t2={t1 + 326*31.25n}
Ven en_s 0 PWL(0 0 {t1} 0 {t1+1n} {vdd} {t1+t_cut} {vdd} {t1+t_cut+1n} 0 {t2} 0 {t2+1n} {vdd})
Ren en_s en 1k

* mode pins, set with the supply; LOW_POWER high, where READY has the least margin
.param low_gain = 0 low_power = 1
Vlg lg_s 0 PWL(0 0 {tr} {low_gain*vdd})
Rlg lg_s lg 1k
Vlp lp_s 0 PWL(0 0 {tr} {low_power*vdd})
Rlp lp_s lp 1k

* ip and loads
Rs rfin 0 50
X1 rfin outp outn en lg lp clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) i(vddrf)
tran 0.1n 13.3u 0 1n
let i_lna = -i(vddrf)
wrdata short_wake.txt v(en) v(ready) i_lna
.endc
.end
