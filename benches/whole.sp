skobal whole bench: the IP wakes from sleep, raises READY and amplifies a 2.44 GHz tone, transient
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
* Each EN rise comes 0.5 ns after a falling clock edge, the slowest phase. A rise while CLK is high
* gives a runt first edge that the synchroniser takes. Wake 2 is cut by a 50 ns EN-low pulse.
Ven en_s 0 PWL(0 0 1027.125n 0 1028.125n {vdd} 2527.125n {vdd} 2528.125n 0 3527.125n 0 3528.125n {vdd}
+ 3727.125n {vdd} 3728.125n 0 3777.125n 0 3778.125n {vdd})
Ren en_s en 1k

* mode pins, set with the supply
.param low_gain = 0 low_power = 0
Vlg lg_s 0 PWL(0 0 {tr} {low_gain*vdd})
Rlg lg_s lg 1k
Vlp lp_s 0 PWL(0 0 {tr} {low_power*vdd})
Rlp lp_s lp 1k

* tone, 1 mV available from 5 us
Vs src 0 SIN(0 2m 2.44G 5000n)
Rs src rfin 50

* ip and loads
X1 rfin outp outn en lg lp clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f

* The default reltol of 1e-3 in place of the project's 1e-4: wake, settling and READY margin within
* 0.15 ns at tt and ss_cold in either mode, the tone's gain 0.06 to 0.26 dB lower, 1.7 times faster.
* KLU: the same figures at ss_cold, about 15% faster.
.option reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(src) v(outp) v(outn) v(vdda) v(vddd) v(vddrf) i(vdda) i(vddd) i(vddrf)
tran 0.1n 5025n 0 1n
let i_lna = -i(vddrf)
let p_tot = -(v(vdda)*i(vdda) + v(vddd)*i(vddd) + v(vddrf)*i(vddrf))
let vout = v(outp) - v(outn)
wrdata whole.txt v(en) v(ready) i_lna p_tot v(src) vout
.endc
.end
