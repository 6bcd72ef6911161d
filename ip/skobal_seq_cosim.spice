* skobal_seq, behavioural view: rtl/skobal_seq.sv compiled by Verilator and run inside ngspice
* by the XSPICE code model d_cosim. The same ports as the kit-cell view that synthesis writes
* (build/rtl/skobal_seq_cells.spice); a bench includes one of the two.
* Build the library first:  make -C rtl cosim   (build/rtl/skobal_seq_cosim.so).
* $ROOT is the project's root: signoff writes it in as it reads the deck, since each run
* has a folder of its own. Run this view through signoff sim, not plain ngspice.
*
* Timing: each XSPICE bridge and d_cosim itself delays 1 ns by default; here every delay
* is set to 1 ps and the output edges to 20 ps, so this view switches at the clock edge
* with no clock-to-output delay (the kit-cell view has the flops' real delays).
* Levels: an input is read as its voltage over VDDD, with the threshold at VDDD/2; an
* output is VDDD times the 0/1 state, so both follow the supply pin rather than a number.

.subckt skobal_seq VDDD VSS CLK RST_N REF_EN SERVO_EN CORE_EN READY
* Inputs, as a fraction of the supply (the floor of 0.1 V only keeps the division finite).
Bclk clk_f 0 V = V(CLK,VSS) / max(V(VDDD,VSS), 0.1)
Brst rst_f 0 V = V(RST_N,VSS) / max(V(VDDD,VSS), 0.1)
Ain [clk_f rst_f] [clk_d rst_d] seq_adc
.model seq_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* The RTL. The wrapper's vectors, most significant bit first: in [clk rst_n],
* out [ref_en servo_en core_en ready].
Aseq [clk_d rst_d] [ref_d servo_d core_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/rtl/skobal_seq_cosim.so" delay=1p

* Outputs: a 0/1 level with 20 ps edges, then scaled to the supply.
Aout [ref_d servo_d core_d ready_d] [ref_f servo_f core_f ready_f] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
Bref REF_EN VSS V = V(VDDD,VSS) * V(ref_f)
Bservo SERVO_EN VSS V = V(VDDD,VSS) * V(servo_f)
Bcore CORE_EN VSS V = V(VDDD,VSS) * V(core_f)
Bready READY VSS V = V(VDDD,VSS) * V(ready_f)
.ends skobal_seq
