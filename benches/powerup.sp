skobal powerup bench: all three supplies ramp together with EN already high, transient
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

* clock
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50

* supplies together
Vdda_a vdda_a 0 PWL(0 0 5u {vdd})
Vddd_a vddd_a 0 PWL(0 0 5u {vdd})
Vddrf_a vddrf_a 0 PWL(0 0 5u {vdd})
Ven_a en_a_s 0 PWL(0 0 5u {vdd})
Ren_a en_a_s en_a 1k
.param low_gain = 0 low_power = 0
Vlg_a lg_a_s 0 PWL(0 0 5u {low_gain*vdd})
Rlg_a lg_a_s lg_a 1k
Vlp_a lp_a_s 0 PWL(0 0 5u {low_power*vdd})
Rlp_a lp_a_s lp_a 1k
Rs_a rfin_a 0 50
Xa rfin_a outp_a outn_a en_a lg_a lp_a clk ready_a vdda_a vddd_a vddrf_a 0 skobal_top
Clpa outp_a 0 200f
Clna outn_a 0 200f
Crdya ready_a 0 20f

* KLU, at the project's reltol of 1e-4: at 1e-3 the sequencer misbehaved at ff_hot, five of its
* flops falling together on a falling clock edge with the trapezoidal rule, and READY never rising
* in powerup_late with Gear's.
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(ready_a) i(vddrf_a)
* a 5 ns step limit gave the margins of a 2 ns one within 0.15 ns at tt and ss_cold
tran 0.2n 7u 0 5n
let i_lna = -i(vddrf_a)
let ready = v(ready_a)
wrdata powerup_a.txt ready i_lna
.endc
.end
