skobal powerup bench: supplies ramped with EN already high, in two orders, transient
* Two copies of skobal_top (sequencer as kit cells), EN high from t = 0, clock running:
*   a  all three supplies ramp together from 0 to vdd over 10 us
*   b  VDDD ramps first (0 to vdd over 2 us, from 1 us); VDDA and VDDRF follow from 6 us over 2 us
* READY must rise only after the LNA current has settled: meas/post.py (powerup) prints the worse
* ready_margin_ns of the two (READY time less the last exit of the LNA current from its 2% band).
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
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50
* a: together
Vdda_a vdda_a 0 PWL(0 0 10u {vdd})
Vddd_a vddd_a 0 PWL(0 0 10u {vdd})
Vddrf_a vddrf_a 0 PWL(0 0 10u {vdd})
Ven_a en_a_s 0 PWL(0 0 10u {vdd})
Ren_a en_a_s en_a 1k
Rs_a rfin_a 0 50
Xa rfin_a outp_a outn_a en_a clk ready_a vdda_a vddd_a vddrf_a 0 skobal_top
Clpa outp_a 0 200f
Clna outn_a 0 200f
Crdya ready_a 0 20f
* b: logic supply first
Vdda_b vdda_b 0 PWL(0 0 6u 0 8u {vdd})
Vddd_b vddd_b 0 PWL(0 0 1u 0 3u {vdd})
Vddrf_b vddrf_b 0 PWL(0 0 6u 0 8u {vdd})
Ven_b en_b_s 0 PWL(0 0 1u 0 3u {vdd})
Ren_b en_b_s en_b 1k
Rs_b rfin_b 0 50
Xb rfin_b outp_b outn_b en_b clk ready_b vdda_b vddd_b vddrf_b 0 skobal_top
Clpb outp_b 0 200f
Clnb outn_b 0 200f
Crdyb ready_b 0 20f
.control
set wr_singlescale
set wr_vecnames
save v(ready_a) v(ready_b) i(vddrf_a) i(vddrf_b)
tran 0.2n 12u 0 2n
let i_lna = -i(vddrf_a)
let ready = v(ready_a)
wrdata powerup_a.txt ready i_lna
let i_lna = -i(vddrf_b)
let ready = v(ready_b)
wrdata powerup_b.txt ready i_lna
.endc
.end
