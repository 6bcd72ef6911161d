skobal_ctl wake-up timing, sequencer as synthesised kit cells
* The control wrapper with the synthesised sequencer (build/rtl/skobal_seq_cells.spice; build it with
* make -C rtl cells). benches/ctl.sp is the same bench on the RTL in d_cosim.
* CLK: 32 MHz from a source through 50 ohm, 1 ns edges. POR low. Each output loaded by 20 fF.
* EN rises at the worst phase: just after a falling clock edge. (EN while CLK is high makes a
* runt first edge of the gated clock; RST_N, one kit gate from EN, is released before that
* edge, so the first synchroniser flop takes it (as simulated at tt, both views) and ready
* comes half a period sooner.)
* Prints t_ready_ns, t_core_ns, t_servo_ns, t_ref_ns: EN crossing VDD/2 (rising) to the
* output crossing VDD/2 (rising). Expected: ready 12.5 periods (390.6 ns) less the 0.5 ns
* phase, plus the gates' delays; core and servo 8 periods before ready; ref 3 before those.
* Also prints core_to_ready_periods and ref_to_core_periods, the counts seen at the pins.

.include ../build/rtl/skobal_seq_cells.spice
.include ../ip/skobal_ctl.spice

.param vdd=1.8
.param tclk=31.25n
* EN starts to rise at ten. The fifth falling clock edge crosses VDD/2 at 4*tclk + tclk/2
* + 0.5 ns = 141.125 ns; EN crosses VDD/2 0.5 ns later.
.param ten=141.125n

Vdd vddd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 PULSE(0 {vdd} {ten} 1n 1n 1 2)
Ren en_s en 50
Vpor por_s 0 0
Rpor por_s por 50

Xctl vddd 0 clk en por ref_en servo_en core_en ready skobal_ctl
Cref ref_en 0 20f
Cservo servo_en 0 20f
Ccore core_en 0 20f
Cready ready 0 20f

.tran 20p 600n 0 50p

.meas tran t_ref_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(ref_en) VAL={vdd/2} RISE=1
.meas tran t_servo_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(servo_en) VAL={vdd/2} RISE=1
.meas tran t_core_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(core_en) VAL={vdd/2} RISE=1
.meas tran t_ready_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(ready) VAL={vdd/2} RISE=1
.meas tran t_ref_ns PARAM='t_ref_s*1e9'
.meas tran t_servo_ns PARAM='t_servo_s*1e9'
.meas tran t_core_ns PARAM='t_core_s*1e9'
.meas tran t_ready_ns PARAM='t_ready_s*1e9'
* The counts, in clock periods (8 and 3 at the default counts), free of the gates' delays.
.meas tran core_to_ready_periods PARAM='(t_ready_s - t_core_s)/tclk'
.meas tran ref_to_core_periods PARAM='(t_core_s - t_ref_s)/tclk'
.end
