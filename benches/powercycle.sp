skobal powercycle bench: supplies up, READY high, down to 0 V for 20 us and up again, EN high
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.include ../ip/skobal_por.spice
.include ../ip/skobal_afe.spice
.include ../build/rtl/skobal_seq_cells.spice
.include ../ip/skobal_ctl.spice
.include ../ip/skobal_top.spice

* up in 1 us, on 2 us, down in 1 us, off 20 us, up in 5 us
.param t_up=1u t_fall=3u t_off=4u t_on2=24u t_top2=29u

* clock, stopped from 4.1 us to 24 us
* With every supply at 0 V the clock can change nothing on chip, and its edges would cost the run
* most of its time.
Vclk1 clk_s clk_m PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n 131)
Vclk2 clk_m 0 PULSE(0 {vdd} {t_on2+10n} 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50

* supplies together; EN on VDDD, the mode pins low
Vdda vdda 0 PWL(0 0 {t_up} {vdd} {t_fall} {vdd} {t_off} 0 {t_on2} 0 {t_top2} {vdd})
Vddd vddd 0 PWL(0 0 {t_up} {vdd} {t_fall} {vdd} {t_off} 0 {t_on2} 0 {t_top2} {vdd})
Vddrf vddrf 0 PWL(0 0 {t_up} {vdd} {t_fall} {vdd} {t_off} 0 {t_on2} 0 {t_top2} {vdd})
Ren vddd en 1k
.param low_gain = 0 low_power = 0
Rlg lg 0 1k
Rlp lp 0 1k
Rs rfin 0 50
Xtop rfin outp outn en lg lp clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f

* KLU at the project's reltol, as in the powerup benches
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(vddd) v(xtop.por) i(vddrf)
tran 0.2n 31u 0 5n
let i_lna = -i(vddrf)
let ready = v(ready)
let vddd = v(vddd)
let por = v(xtop.por)
wrdata powercycle.txt ready i_lna vddd por
.endc
.end
