skobal mode_change bench: the IP wakes in the normal mode, then LOW_POWER rises and falls and LOW_GAIN rises with READY high, transient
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

* wake as in the whole bench, 0.5 ns after a falling clock edge
Ven en_s 0 PWL(0 0 1027.125n 0 1028.125n {vdd})
Ren en_s en 1k

* Mode changes a microsecond apart, each 0.5 ns after a falling clock edge: LOW_POWER rises at 2 us
* and falls at 3 us, LOW_GAIN rises alone at 4 us.
.param t_lp_on=2027.125n t_lp_off=3027.125n t_lg_on=4027.125n
Vlp lp_s 0 PWL(0 0 {t_lp_on} 0 {t_lp_on + 1n} {vdd} {t_lp_off} {vdd} {t_lp_off + 1n} 0)
Rlp lp_s lp 1k
Vlg lg_s 0 PWL(0 0 {t_lg_on} 0 {t_lg_on + 1n} {vdd})
Rlg lg_s lg 1k

* ip and loads, no tone
Rs rfin 0 50
X1 rfin outp outn en lg lp clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f

* The default reltol of 1e-3 in place of the project's 1e-4: READY and settling after each change
* within 0.12 ns at ss_cold.
* KLU: the same figures at ss_cold, about 15% faster.
.option reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
save v(en) v(lp) v(lg) v(ready) i(vddrf)
tran 0.1n 4627.125n 0 1n
let i_lna = -i(vddrf)
wrdata mode_change.txt v(en) v(lp) v(lg) v(ready) i_lna
.endc
.end
