skobal_ctl sleep current, sequencer as synthesised kit cells
* The control wrapper asleep: EN low, POR low, the 32 MHz clock running (from a source through
* 50 ohm, 1 ns edges), so it reaches the clock gate only. The synthesised sequencer
* (build/rtl/skobal_seq_cells.spice; build it with make -C rtl cells), outputs loaded by 20 fF.
* Prints i_ctl_sleep_ua: the current drawn from VDDD, averaged over the 10 whole clock periods
* from 4*tclk to 14*tclk (the first periods let the start settle). The clock source's own
* current, which charges the gate's input, is not VDDD current and is left out.

.include ../build/rtl/skobal_seq_cells.spice
.include ../ip/skobal_ctl.spice

.param vdd=1.8
.param tclk=31.25n

Vdd vddd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 50
Vpor por_s 0 0
Rpor por_s por 50

Xctl vddd 0 clk en por ref_en servo_en core_en ready skobal_ctl
Cref ref_en 0 20f
Cservo servo_en 0 20f
Ccore core_en 0 20f
Cready ready 0 20f

* ngspice's default gmin (1e-12 S from every node to ground) alone draws about 0.3 nA from
* the cells' high nodes, more than their leakage at tt; 1e-15 S takes that floor away.
.option gmin=1e-15
.tran 20p {15*tclk} 0 100p

* The supply's current flows into its + node, so the drawn current is -i(Vdd).
.meas tran i_vdd_avg AVG i(Vdd) FROM={4*tclk} TO={14*tclk}
.meas tran i_ctl_sleep_ua PARAM='-i_vdd_avg*1e6'
* READY stays low asleep: its highest level in the window, in mV.
.meas tran v_ready_max MAX v(ready) FROM={4*tclk} TO={14*tclk}
.meas tran v_ready_sleep_mv PARAM='v_ready_max*1e3'
.end
