skobal sleep bench: supply current asleep, clock running, transient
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

* supplies
Vdda vdda 0 PWL(0 0 100n {vdd})
Vddd vddd 0 PWL(0 0 100n {vdd})
Vddrf vddrf 0 PWL(0 0 100n {vdd})

* clock and enable
* EN is low from t = 0, so the logic is reset through its inputs and not by an operating point.
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 1k

* mode pins, set with the supply
.param low_gain = 0 low_power = 0
Vlg lg_s 0 PWL(0 0 100n {low_gain*vdd})
Rlg lg_s lg 1k
Vlp lp_s 0 PWL(0 0 100n {low_power*vdd})
Rlp lp_s lp 1k

* ip and loads
Rs rfin 0 50
X1 rfin outp outn en lg lp clk ready vdda vddd vddrf 0 skobal_top
Clp outp 0 200f
Cln outn 0 200f
Crdy ready 0 20f

* The default gmin of 1e-12 S across every junction draws more than the cells leak, so it is lowered.
* KLU: the same current at ff_hot, about 15% faster.
.option gmin=1e-15 klu

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd) i(vddrf)
tran 0.1n 2010n 0 1n
let i_tot = -(i(vdda) + i(vddd) + i(vddrf))
wrdata sleep.txt i_tot
.endc
.end
