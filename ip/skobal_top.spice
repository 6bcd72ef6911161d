* skobal_top: the IP. Front end (skobal_afe), power-on reset on all three supplies (skobal_por) and the
* control wrapper (skobal_ctl: the kit and2 clock gate at the root of CLK, reset = !EN | POR, the
* sequencer and the kit buffers that drive the enables and READY). The deck includes the blocks and
* one implementation of skobal_seq: the Verilator library through d_cosim, or the kit-cell netlist.
.subckt skobal_top RFIN OUTP OUTN EN CLK READY VDDA VDDD VDDRF VSS
Xafe RFIN OUTP OUTN VDDA VDDRF VSS REF_EN SERVO_EN CORE_EN skobal_afe
Xpor VDDD VDDA VDDRF VSS POR skobal_por
Xctl VDDD VSS CLK EN POR REF_EN SERVO_EN CORE_EN READY skobal_ctl
.ends skobal_top
