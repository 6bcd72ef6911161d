skobal whole bench: the IP wakes from sleep, raises READY and amplifies a 2.44 GHz tone, transient
* skobal_top with every analog block as transistors and the sequencer's RTL in d_cosim (Verilator) behind
* kit buffers. Supplies rise at t = 0 with EN low (sleep, clock running). Then:
*   wake 1   EN rises at 1027.125 ns, 0.5 ns after a falling clock edge (the slowest phase: a rise while
*            CLK is high gives a runt first edge that the synchroniser takes), from settled sleep;
*            EN falls at 2527.125 ns (1 us of settled sleep follows)
*   wake 2   EN rises at 3527.125 ns and is cut by a 50 ns EN-low pulse at 3727.125 ns (mid-wake), then
*            rises again at 3777.125 ns, again 0.5 ns after a falling clock edge
*   tone     2 mV (EMF) at 2.44 GHz from 5000 ns, so 1 mV available, through 50 ohm
* meas/post.py (whole) prints the larger t_wake_ns and the smaller ready_margin_ns of wake 1 and of the
* restart of wake 2, the final LNA current, the active power over ten clock periods at the end of wake 1,
* and rf_gain_db of the tone (last 40 periods).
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
.param tr=100n
Vdda vdda 0 PWL(0 0 {tr} {vdd})
Vddd vddd 0 PWL(0 0 {tr} {vdd})
Vddrf vddrf 0 PWL(0 0 {tr} {vdd})
* 32 MHz clock through 50 ohm, 1 ns edges; rising edges start at 10 ns + k 31.25 ns, falling at 25.625 ns + k 31.25 ns
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50
* EN through 1 kohm, 1 ns edges
Ven en_s 0 PWL(0 0 1027.125n 0 1028.125n {vdd} 2527.125n {vdd} 2528.125n 0 3527.125n 0 3528.125n {vdd}
+ 3727.125n {vdd} 3728.125n 0 3777.125n 0 3778.125n {vdd})
Ren en_s en 1k
Vs src 0 SIN(0 2m 2.44G 5000n)
Rs src rfin 50
X1 rfin outp outn en clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f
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
