skobal powerup bench: VDDD ramps first, VDDA and VDDRF follow, EN already high, transient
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

* logic supply first
Vdda_b vdda_b 0 PWL(0 0 4u 0 6u {vdd})
Vddd_b vddd_b 0 PWL(0 0 1u 0 3u {vdd})
Vddrf_b vddrf_b 0 PWL(0 0 4u 0 6u {vdd})
Ven_b en_b_s 0 PWL(0 0 1u 0 3u {vdd})
Ren_b en_b_s en_b 1k
.param low_gain = 0 low_power = 0
Vlg_b lg_b_s 0 PWL(0 0 1u 0 3u {low_gain*vdd})
Rlg_b lg_b_s lg_b 1k
Vlp_b lp_b_s 0 PWL(0 0 1u 0 3u {low_power*vdd})
Rlp_b lp_b_s lp_b 1k
Rs_b rfin_b 0 50
Xb rfin_b outp_b outn_b en_b lg_b lp_b clk ready_b vdda_b vddd_b vddrf_b 0 skobal_top
Clpb outp_b 0 200f
Clnb outn_b 0 200f
Crdyb ready_b 0 20f

* KLU, at the project's reltol of 1e-4: at 1e-3 the sequencer misbehaved at ff_hot, five of its
* flops falling together on a falling clock edge with the trapezoidal rule, and READY never rising
* in powerup_late with Gear's.
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(ready_b) i(vddrf_b)
* a 5 ns step limit gave the margins of a 2 ns one within 0.15 ns at tt and ss_cold
tran 0.2n 8u 0 5n
let i_lna = -i(vddrf_b)
let ready = v(ready_b)
wrdata powerup_b.txt ready i_lna
.endc
.end
