skobal sleep bench: supply current asleep, clock running, transient
* skobal_top with the sequencer as synthesised kit cells; EN low from t = 0 resets the logic through
* its inputs (no reliance on an operating point), the 32 MHz clock runs throughout (50 ohm, 1 ns edges).
* gmin is lowered to 1e-15 S: the default 1e-12 S across every junction draws more than the cells leak.
* meas/post.py (sleep) averages the current of all three supplies over the last ten clock periods.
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
Vdda vdda 0 PWL(0 0 100n {vdd})
Vddd vddd 0 PWL(0 0 100n {vdd})
Vddrf vddrf 0 PWL(0 0 100n {vdd})
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 1k
Rs rfin 0 50
X1 rfin outp outn en clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f
.option gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd) i(vddrf)
tran 0.1n 2010n 0 1n
let i_tot = -(i(vdda) + i(vddd) + i(vddrf))
wrdata sleep.txt i_tot
.endc
.end
