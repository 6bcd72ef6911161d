skobal_ctl wake-up timing, sequencer as synthesised kit cells

.include ../build/rtl/skobal_seq_cells.spice
.include ../ip/skobal_ctl.spice

.param vdd=1.8
.param tclk=31.25n
* EN rises 0.5 ns after the fifth falling clock edge, the slowest phase. A rise while CLK is high
* gives a runt first edge that the first synchroniser flop takes, and READY comes half a period sooner.
.param ten=141.125n

* sources
Vdd vddd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 PULSE(0 {vdd} {ten} 1n 1n 1 2)
Ren en_s en 50
Vpor por_s 0 0
Rpor por_s por 50
.param low_gain = 0 low_power = 0
Vlg lg_s 0 {low_gain*vdd}
Rlg lg_s lg 50
Vlp lp_s 0 {low_power*vdd}
Rlp lp_s lp 50

* wrapper and loads
Xctl vddd 0 clk en por lg lp ref_en servo_en core_en ready low_gain_en low_power_en skobal_ctl
Cref ref_en 0 20f
Cservo servo_en 0 20f
Ccore core_en 0 20f
Cready ready 0 20f
Clg low_gain_en 0 20f
Clp low_power_en 0 20f

* KLU for the kit cells: at tt the same times 1.35 times faster
.option klu
* a 200 ps step limit gave the counts and READY of a 50 ps one within 0.01 ns at tt
.tran 20p 600n 0 200p

* EN to each enable
.meas tran t_ref_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(ref_en) VAL={vdd/2} RISE=1
.meas tran t_servo_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(servo_en) VAL={vdd/2} RISE=1
.meas tran t_core_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(core_en) VAL={vdd/2} RISE=1
.meas tran t_ready_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(ready) VAL={vdd/2} RISE=1
.meas tran t_ref_ns PARAM='t_ref_s*1e9'
.meas tran t_servo_ns PARAM='t_servo_s*1e9'
.meas tran t_core_ns PARAM='t_core_s*1e9'
.meas tran t_ready_ns PARAM='t_ready_s*1e9'

* counts in clock periods
.meas tran core_to_ready_periods PARAM='(t_ready_s - t_core_s)/tclk'
.meas tran ref_to_core_periods PARAM='(t_core_s - t_ref_s)/tclk'
.end
