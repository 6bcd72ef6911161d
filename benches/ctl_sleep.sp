skobal_ctl sleep current, sequencer as synthesised kit cells

.include ../build/rtl/skobal_seq_cells.spice
.include ../ip/skobal_ctl.spice

.param vdd=1.8
.param tclk=31.25n

* sources
Vdd vddd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 50
Vpor por_s 0 0
Rpor por_s por 50

* wrapper and loads
Xctl vddd 0 clk en por ref_en servo_en core_en ready skobal_ctl
Cref ref_en 0 20f
Cservo servo_en 0 20f
Ccore core_en 0 20f
Cready ready 0 20f

* The default gmin of 1e-12 S draws about 0.3 nA from the cells' high nodes, more than their leakage
* at tt, so it is lowered.
.option gmin=1e-15
.tran 20p {15*tclk} 0 100p

* VDDD current after the start settles
.meas tran i_vdd_avg AVG i(Vdd) FROM={4*tclk} TO={14*tclk}
.meas tran i_ctl_sleep_ua PARAM='-i_vdd_avg*1e6'

* ready level asleep
.meas tran v_ready_max MAX v(ready) FROM={4*tclk} TO={14*tclk}
.meas tran v_ready_sleep_mv PARAM='v_ready_max*1e3'
.end
