* skobal_ctl: the control wrapper of the sequencer, kit standard cells only (sky130_fd_sc_hd).
* EN gates the clock at its root, so in sleep the 32 MHz clock reaches one gate; rst_n =
* EN and not POR resets the sequencer at once; kit buffers drive the analog enables.
* The sequencer skobal_seq is not defined here: a bench includes either view of it,
*   ip/skobal_seq_cosim.spice         the RTL in ngspice's d_cosim (behavioural)
*   build/rtl/skobal_seq_cells.spice  the synthesised kit cells (make -C rtl cells)
* Kit cell ports: data pins, then VGND VNB VPB VPWR, then the output.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt skobal_ctl VDDD VSS CLK EN POR REF_EN SERVO_EN CORE_EN READY
* Clock gate: CLKG = CLK and EN. With EN low the NAND stage's lower device (B = EN) is off,
* so CLK toggling moves only this gate's inputs and one inner node; the flops see a still 0.
Xclkg CLK EN VSS VSS VDDD VDDD CLKG sky130_fd_sc_hd__and2_1
* Reset: RST_N = EN and not POR (and2b: X = !A_N & B), low for sleep and during power-on.
Xrst POR EN VSS VSS VDDD VDDD RST_N sky130_fd_sc_hd__and2b_1
* The sequencer.
Xseq VDDD VSS CLKG RST_N ref_q servo_q core_q ready_q skobal_seq
* Drivers of the analog enables and ready (buf_2: the pins leave the digital block).
Xbref ref_q VSS VSS VDDD VDDD REF_EN sky130_fd_sc_hd__buf_2
Xbservo servo_q VSS VSS VDDD VDDD SERVO_EN sky130_fd_sc_hd__buf_2
Xbcore core_q VSS VSS VDDD VDDD CORE_EN sky130_fd_sc_hd__buf_2
Xbready ready_q VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2
.ends skobal_ctl
