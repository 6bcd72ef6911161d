* skobal_seq is not defined here. A bench includes either the d_cosim view (ip/skobal_seq_cosim.spice) or the kit cells (build/rtl/skobal_seq_cells.spice).

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt skobal_ctl VDDD VSS CLK EN POR LOW_GAIN LOW_POWER REF_EN SERVO_EN CORE_EN READY LOW_GAIN_EN LOW_POWER_EN
* clock gate
* EN gates CLK at its root, so in sleep the clock toggles only this gate's inputs and one inner node.
Xclkg CLK EN VSS VSS VDDD VDDD CLKG sky130_fd_sc_hd__and2_1

* reset
Xrst POR EN VSS VSS VDDD VDDD RST_N sky130_fd_sc_hd__and2b_1 $ EN and not POR

* sequencer
Xseq VDDD VSS CLKG RST_N LOW_GAIN LOW_POWER ref_q servo_q core_q ready_q gain_q power_q skobal_seq

* output drivers
Xbref ref_q VSS VSS VDDD VDDD REF_EN sky130_fd_sc_hd__buf_2
Xbservo servo_q VSS VSS VDDD VDDD SERVO_EN sky130_fd_sc_hd__buf_2
Xbcore core_q VSS VSS VDDD VDDD CORE_EN sky130_fd_sc_hd__buf_2
Xbready ready_q VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2
Xbgain gain_q VSS VSS VDDD VDDD LOW_GAIN_EN sky130_fd_sc_hd__buf_2
Xbpower power_q VSS VSS VDDD VDDD LOW_POWER_EN sky130_fd_sc_hd__buf_2
.ends skobal_ctl
