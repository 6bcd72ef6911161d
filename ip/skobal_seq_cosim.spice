* $ROOT is written in by signoff as it reads the deck, so this view runs through signoff sim and not plain ngspice.
* Every bridge and d_cosim delay is 1 ps, not the 1 ns default, so outputs switch at the clock edge.

.subckt skobal_seq VDDD VSS CLK RST_N LOW_GAIN LOW_POWER REF_EN SERVO_EN CORE_EN READY LOW_GAIN_EN LOW_POWER_EN
* inputs over the supply
* The 0.1 V floor only keeps the division finite.
Bclk clk_f 0 V = V(CLK,VSS) / max(V(VDDD,VSS), 0.1)
Brst rst_f 0 V = V(RST_N,VSS) / max(V(VDDD,VSS), 0.1)
Bgain gain_f 0 V = V(LOW_GAIN,VSS) / max(V(VDDD,VSS), 0.1)
Bpower power_f 0 V = V(LOW_POWER,VSS) / max(V(VDDD,VSS), 0.1)
Ain [clk_f rst_f gain_f power_f] [clk_d rst_d gain_d power_d] seq_adc
.model seq_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* rtl
Aseq [clk_d rst_d gain_d power_d] [ref_d servo_d core_d ready_d gain_en_d power_en_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/rtl/skobal_seq_cosim.so" delay=1p

* outputs on the supply
Aout [ref_d servo_d core_d ready_d gain_en_d power_en_d] [ref_f servo_f core_f ready_f gain_en_f power_en_f] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
Bref REF_EN VSS V = V(VDDD,VSS) * V(ref_f)
Bservo SERVO_EN VSS V = V(VDDD,VSS) * V(servo_f)
Bcore CORE_EN VSS V = V(VDDD,VSS) * V(core_f)
Bready READY VSS V = V(VDDD,VSS) * V(ready_f)
Bgain_en LOW_GAIN_EN VSS V = V(VDDD,VSS) * V(gain_en_f)
Bpower_en LOW_POWER_EN VSS V = V(VDDD,VSS) * V(power_en_f)
.ends skobal_seq
