# The wake-up sequencer and its control wrapper

`rtl/skobal_seq.sv` raises the front end's enables in order after EN, on the 32 MHz clock
(T = 31.25 ns), and sets the front end's two modes from the pins LOW_GAIN and LOW_POWER.
`ip/skobal_ctl.spice` wraps it in kit standard cells: the clock gate, the reset gate and the pin
drivers.

## Pins

| pin (`skobal_ctl`) | port (`skobal_seq`) | direction | function |
|--------------------|---------------------|-----------|----------|
| CLK | `clk` (through the clock gate, CLKG) | in | 32 MHz clock, free-running |
| EN | `rst_n` (through the reset gate), and the clock gate | in | high: awake; low: sleep, every flop at 0 |
| POR | `rst_n` (through the reset gate) | in | high: every flop at 0 |
| LOW_GAIN | `low_gain` | in | high: the gain step. Asynchronous to CLK, VDDD level |
| LOW_POWER | `low_power` | in | high: about half the LNA current. Asynchronous to CLK, VDDD level |
| REF_EN | `ref_en` | out | reference on |
| SERVO_EN | `servo_en` | out | replica servo on |
| CORE_EN | `core_en` | out | LNA core biased |
| READY | `ready` | out | the LNA current and the gain state are settled |
| LOW_GAIN_EN | `low_gain_en` | out | the gain step, to the front end |
| LOW_POWER_EN | `low_power_en` | out | the low-current servo target, to the front end |

Every output is a flop of its own, reset by RST_N = EN and not POR, and driven off the wrapper by a
`buf_2`. With both mode pins low the front end runs in its normal mode. The pins can be static, held
through sleep, or changed while awake.

## Timing, in words

- EN low (or POR high): RST_N = EN and not POR is low, every flop is held at 0, all outputs are 0.
  The clock gate (one `and2` at the root, CLKG = CLK and EN) holds the sequencer's clock at 0, so
  in sleep the clock toggles that one gate's input only.
- EN rises: RST_N rises one gate later. A two-flop synchroniser (D tied high) takes the release
  onto CLKG. If EN rises while CLK is high, CLKG starts with a runt edge; the first flop may take
  it or not, and the second flop absorbs the doubt.
- The edge at which the second synchroniser flop rises is **count 0**: `ref_en` rises there, and
  `low_gain_en` and `low_power_en` take the pins.
- **Count 3** (3 edges later): `servo_en` and `core_en` rise.
- **Count 11** (8 edges after that): `ready` rises. The counter saturates; outputs stay high.
- EN falls or POR rises at any time: all outputs fall at once (asynchronous reset). The next
  release starts again from count 0.

## Modes

Each mode pin has its own two-flop synchroniser on CLKG, reset by RST_N like every other flop, so
the pin synchronisers start on the same edges as the release synchroniser. At the release edge their
first flops hold the pins as they were one edge earlier, while their second flops still read 0. The
mode outputs load from the first flops there, with no change event. A wake with a pin already high,
or held high through sleep, is therefore an ordinary wake in that mode, on the counts above.
Reading the second flops at count 0 would see every high pin as a change from the 0 of sleep
(Design review, DR23).

After the release, a change is a synchronised pin (second flop) unequal to its mode output. A change
counts only at the edge that brings the count to 11 or at any edge after it. A change seen earlier
in a wake waits for that edge, so READY does not rise there and the change is taken instead. At the
edge that takes a change:

| change | READY | mode outputs | count | READY again |
|--------|-------|--------------|-------|-------------|
| LOW_POWER, alone or with LOW_GAIN | falls | both take the pins | back to 3 (`CORE_COUNT`); `servo_en` and `core_en` stay high | at count 11, 8 periods (250 ns) later |
| LOW_GAIN alone | falls | `low_gain_en` takes the pin | to 8 (`READY_COUNT - GAIN_COUNT`) | at count 11, 3 periods (93.75 ns) later |

A pin that changes between two edges is taken by the third edge after it, so READY falls 2 to 3
periods after the pin and returns after the period count above. A change that comes back before the
count reaches 11 is never taken. A further change during the wait is taken when the count reaches 11
again. The enables `ref_en`, `servo_en` and `core_en` never fall except with the reset.

A LOW_POWER change seen during a wake waits for count 11 and then takes 8 periods more, so READY can
come up to 21 periods after the clock edge before EN (653.25 ns after EN in the bench, with EN
3 ns after that edge). That is longer than
the wake budget of 500 ns, which the bench holds only for wakes with the pins static and for
changes made with READY high (up to 11 periods, 343.75 ns).

A runt first edge can meet the release in the first flop of a pin synchroniser and in `sync_q[0]`
with different outcomes. If the release flop takes the runt and the pin flop does not, the mode
loads 0 at the release and the pin is taken as a change at count 11, so READY comes later, never
earlier.

## Counts, and why

| parameter     | value | time after count 0 | intent (first cut) |
|---------------|-------|--------------------|--------|
| `REF_COUNT`   | 0     | 0                  | the reference starts first, as soon as the release is clean |
| `SERVO_COUNT` | 3     | 93.75 ns           | time for the reference current to start before the servo and core take it |
| `CORE_COUNT`  | 3     | 93.75 ns           | the core is biased by the servo, so they start together; a LOW_POWER change reloads it |
| `READY_COUNT` | 11    | 343.75 ns          | 8 periods (250 ns) for the servo and LNA bias to settle |
| `GAIN_COUNT`  | 3     | 93.75 ns after a LOW_GAIN change | the gain switch's settling, 12 to 18 ns after READY falls at tt and ss_cold (mode_change bench in the last `make model-params`, extracted core, c) |

These are first-cut values: they are parameters so that the analog settling, once simulated,
can move them. Elaboration stops unless `REF_COUNT` and `SERVO_COUNT` are at most `CORE_COUNT`,
`GAIN_COUNT` is at least 1 and `CORE_COUNT + GAIN_COUNT` is at most `READY_COUNT`, because a
reload must leave every enable high. The wake-up budget is 500 ns from EN. From EN to count 0 is
one to two periods (the synchroniser) plus the EN phase, so ready follows EN by 12 to 13 periods:

- EN just after a falling clock edge (CLK low, no runt): the first full edge is T/2 later, so
  ready comes 12.5 T = 390.6 ns after EN, less the phase. This is the worst phase seen in the
  simulations below.
- EN while CLK is high: the runt edge is taken (RST_N, through `and2b`, is released before the
  runt reaches the flops, as simulated at tt in both views), so ready comes 12 T after EN.
- Bound: a runt that lands inside the first flop's recovery window could be lost; then ready
  comes up to 13 T = 406.25 ns after EN, still inside the budget.

## What each build makes

`make -C rtl TARGET`, or from the project's root `make -f rtl/Makefile TARGET` (both work: the
Makefile finds the project from its own place). Everything goes to `build/rtl/`.

| target       | makes | how |
|--------------|-------|-----|
| `cosim`      | `build/rtl/skobal_seq_cosim.so` | ngspice's `vlnggen` script runs Verilator on `rtl/skobal_seq_cosim_wrap.sv` (one input vector {clk, rst_n, low_gain, low_power}, one output vector {ref_en, servo_en, core_en, ready, low_gain_en, low_power_en}) and `rtl/skobal_seq.sv` |
| `cells`      | `build/rtl/skobal_seq_cells.spice` (and `.v`, `.json`, `.stat`) | Yosys (`read_slang`) onto sky130_fd_sc_hd, tt Liberty; `rtl/cells_to_spice.py` writes `.subckt skobal_seq VDDD VSS CLK RST_N LOW_GAIN LOW_POWER REF_EN SERVO_EN CORE_EN READY LOW_GAIN_EN LOW_POWER_EN` |
| `bench`      | `build/rtl/tb_skobal_seq.log` | lint, then the Icarus bench `rtl/tb_skobal_seq.sv` around the model; prints its figures, `failures = N` and `reset_unknowns = N` among them, and fails only when they are missing (bench `logic` of signoff/skobal.toml runs it) |
| `test`       | the same | `bench`, then fails unless both counts are 0 |
| `test-gates` | `build/rtl/gates/tb_skobal_seq_gates.log` | the same bench on a netlist with the kit's Verilog cell models: the synthesised one, or `GATES=FILE` (`GATES_OUT=DIR` for the outputs) |
| `lint`       | - | Verilator `-Wall` on the sequencer and the wrapper; default warnings on the bench |

The synthesis keeps one flop per register (the `keep` attribute is set on the flops before
`synth`, which would otherwise merge `servo_en` and `core_en` into one flop and put two ports on
one net), leaves out the kit's `lpflow`, clock and probe cells, and takes the synchroniser's
constant D from a `conb_1` tie cell. It fails on a latch or a flop without reset. The netlist:
51 cells (16 `dfrtp_1`, 1 `conb_1`, 34 logic cells), 623.1 um2 by the tt Liberty.

## The SPICE views and benches

- `ip/skobal_seq_cosim.spice`: the RTL in `d_cosim`. Inputs read as a fraction of VDDD
  (threshold VDDD/2), outputs VDDD times the 0/1 state, so both follow the supply pin. The
  XSPICE bridges and `d_cosim` default to 1 ns delays; all are set to 1 ps, with 20 ps output
  edges, so this view has no clock-to-output delay. The library path is
  `$ROOT/build/rtl/skobal_seq_cosim.so`: signoff writes the project's root for `$ROOT` in the deck
  and in every file the deck includes, since each run has its own folder.
- `build/rtl/skobal_seq_cells.spice`: the synthesised kit cells (same ports).
- `ip/skobal_ctl.spice`: `and2_1` clock gate, `and2b_1` reset gate (RST_N = EN and not POR), the
  sequencer, six `buf_2` drivers (the four enables and the two mode outputs). LOW_GAIN and
  LOW_POWER go to the sequencer with no gate. It includes the kit's standard-cell SPICE; under signoff
  the kit cells' bodies in that file are dropped and signoff supplies each used kit cell from the
  kit itself, so the include only matters for plain ngspice.
- `ip/skobal_top.spice`: pins RFIN OUTP OUTN EN LOW_GAIN LOW_POWER CLK READY VDDA VDDD VDDRF VSS.
  The front end takes LOW_GAIN_EN and LOW_POWER_EN from the wrapper.
- Every bench that holds the wrapper or the top (ctl_cells, whole, sleep, powerup, powerup_late)
  drives LOW_GAIN and LOW_POWER through the same source resistance as EN (50 ohm in ctl_cells,
  1 kohm in the others), at `{low_gain*vdd}` and `{low_power*vdd}` with `.param low_gain = 0
  low_power = 0`, and ramps them with VDDD where VDDD ramps. `--at low_power=1` (or
  `low_gain=1`) runs the same wake in that mode.
- `benches/ctl_cells.sp` (cells view), bench `ctl_cells` of signoff/skobal.toml: CLK 32 MHz
  through 50 ohm with 1 ns edges, EN 0.5 ns after a falling clock edge, POR and the mode pins
  low, 20 fF on each output. It prints `t_ref_ns`, `t_servo_ns`, `t_core_ns`, `t_ready_ns` (EN at VDD/2 to the
  output at VDD/2), and `core_to_ready_periods`, `ref_to_core_periods`. Rows ctl_ref_to_core
  (3 periods), ctl_core_to_ready (8 periods) and ctl_ready (at most 500 ns) hold it at every
  corner, so that the synthesised netlist is checked on the kit's transistors at the supply and
  temperature corners, which neither the Icarus bench nor the flow's timing does.

## The bench around the model

`rtl/tb_skobal_seq.sv` drives the sequencer as the control wrapper does (clk = CLK and EN,
rst_n = EN and not POR) and feeds its three enables to four copies of the real-number model
`model/skobal_afe_model.sv`, one for each parameter file in `model/params/` (tt, ss_cold, ss_hot
and ff_hot), and its two mode outputs to the model's mode inputs, so that a LOW_POWER change
moves the model's current and a LOW_GAIN change its switch.
EN reaches the clock gate and the reset gate 0.05 ns apart, in either order. A second copy of the
sequencer with unequal counts (ref 1, servo 2, core 4, ready 6, gain 1) runs on the same clock,
reset and pins, so that a swapped or shared output shows. At gate level the netlist's module is
renamed `skobal_seq_gates` and runs beside the RTL, because the netlist keeps no parameters. A pin
is set 0.1 ns or more away from a clock edge except in the case at a clock edge. The mode cases
sleep 62.5 ns before a wake, since the model's state clears with its enables.

| case | stimulus | wakes or changes |
|------|----------|-------|
| power-up | EN high from t = 0, POR released at 164.55 ns (8.3 ns after a clock edge) | 1 |
| EN phase | EN after 300 ns of sleep at 125 phases, 0.25 ns apart over one period, the clock gate and the reset gate first in turn | 125 |
| same instant | EN at both gates at the instant of a runt clock edge | 1 |
| short pulses | 13 EN pulses from 0.2 to 360 ns, each followed 1 to 250 ns later by a full wake | 13 |
| POR mid-wake | POR after 0 to 15 clock edges of a wake, held 20 to 155 ns, released with EN high | 16 |
| POR glitch | 1 ns POR while READY is high | 1 |
| pin held high | LOW_POWER high through sleep and wake at the 125 EN phases above; LOW_GAIN, and both, at every fifth | 175 |
| change with READY high | LOW_GAIN, LOW_POWER and both at 25 phases each, 1.25 ns apart from 0.1 ns, rising and falling in turn; LOW_GAIN and LOW_POWER crossing at 5 phases | 80 |
| change at a clock edge | LOW_GAIN, LOW_POWER and both, set at a rising edge of the clock | 3 |
| change during a wake | LOW_GAIN, LOW_POWER and both, from low to high 7.3 ns after each of the edges 0 to 14 counted from the edge before EN, and from high to low after edge 14 | 48 |
| pin pulse during a wake | each pin and both high for 4 periods from edge 4, back before count 11 | 3 |
| change at POR | pins changed while POR is high (4 cases) or in the instant POR is released (4 cases), POR from 0 to 14 edges into a wake | 8 |
| reset during a change | EN low (2 cases) or POR (2 cases) 4 to 7 periods after a change with READY high | 4 |

Every check adds to `failures`, except the reset check, which has its own count.

| check | fails when |
|-------|------------|
| counts | at a falling edge of the free clock, an output differs from what the edges since the release and the pins taken at each edge make, with each copy's counts read from its parameters; an output rises away from a clock edge, `ref_en`, `servo_en` or `core_en` falls with no reset, READY or a mode output falls neither at a clock edge nor with reset, or an output is not 0 just after reset |
| known answer, wake | READY does not come T - phase + (READY_COUNT + 1) T after the release (phase after the last free clock edge), or one period sooner when a runt edge is taken; after a wake the mode outputs differ from the pins, or a high one did not rise with `ref_en` |
| known answer, change | with READY high, READY does not fall exactly 3 T - phase after the pins (2 T or 3 T at a clock edge), the mode outputs change at another instant or to other values, or READY does not return exactly READY_COUNT - CORE_COUNT periods (LOW_POWER changed) or GAIN_COUNT periods (LOW_GAIN alone) after its fall; during a wake, READY does not come at the edge that takes the change plus those periods, that edge being the third after the pins or the edge of count 11, whichever is later; a pulse shorter than the count moves READY or the modes |
| wake-up | READY comes more than 500 ns after the last EN rise or POR release, or after a pin change made with READY high |
| settling | READY rises while any of the four models is not settled (its LNA current outside its 2 % band in the present mode, or its LOW_GAIN switch outside 2 % of its final state), or sooner after the model settled than that model's own settling error (`settle_err_ns` of its parameter file after a wake, `mode_settle_err_ns` after a mode change taken with `ref_en` high), or a model leaves its settled state while READY is high |
| reset (`reset_unknowns`) | an output is unknown just after reset |

The bench prints `count_failures` (counts and known answers), `wake_failures`, `settle_failures`
(ss_cold), `settle_failures_other` (the other three files), `ready_lag_max_ns`,
`ready_margin_ns` (the least time from the ss_cold model settling to READY after a wake, less the
model's settling error at ss_cold), `mode_margin_ns` (the same after a mode change, less the model's
error after a LOW_POWER change), `change_lag_max_ns` (READY after a pin change made with READY
high), `wake_change_lag_max_ns` (READY after EN when a change waited for count 11),
`failures` and `reset_unknowns`.

### Results

Figures of `make -C rtl test` (2026-12-26), the RTL with the model and the committed parameter
files (`make model-params` on the extracted core, as their first lines say), with the model's mode
inputs connected. The routed netlist of the flow run below passed the bench before the model took
the mode inputs, inside `flow/run.sh`.

| figure | value |
|--------|-------|
| `failures` | 0 |
| `reset_unknowns` | 0 |
| READY after EN, 125 phases from rest | 383.0 ns on average, 406.25 ns at most (`ready_lag_max_ns`) |
| READY after a pin change made with READY high | 343.65 ns at most (`change_lag_max_ns`) |
| READY after EN when a change waited for count 11 | 653.25 ns at most (`wake_change_lag_max_ns`) |

Each parameter file carries the model's own errors after a wake and after a LOW_POWER change
(`settle_err_ns`, `mode_settle_err_ns`), and the bench widens its settling checks at that corner by
them. The bench prints the least time from the model settling to READY, less that error, after a
wake (`ready_margin_ns`) and after a mode change (`mode_margin_ns`). The least wake margins are those
of wakes with LOW_POWER held high, in which the model settles to the LOW_POWER current a little
later than to the normal one. After a LOW_GAIN change the model's switch settles within about
20 ns of the enable at every corner (`tau_lg_ns` of 2.6 to 4.5 ns in model/params, from the last
`make model-params` on the extracted core, c), so the 3 periods of `GAIN_COUNT` leave the mode
margins to the LOW_POWER changes.

The bench takes 328 us of simulated time, about 3 minutes of one core on this machine (a
development run beside other simulations), nearly all of it in the four model copies.

With the earlier parameter files of the extracted core, which carried no error, the ss_cold margin
read 33.80 ns while the whole bench on transistors gave 19.2 ns, because the model settled 15.1 ns
early there. Taking that error off gives 18.7 ns (the same bench on those files with the error
added, development run).

These margins are the least over every wake of the bench, and they come from the model, not from a
transistor simulation.

### The logic fault

`tests/faults/ready_count8.patch` decodes READY from `READY_COUNT - CORE_COUNT`, the 8 periods that
the bias is given after the core starts, so READY rises at count 8 while the parameters still say
11. The [[fault]] entry `ready_count8` expects row logic_bench to fail. On a patched copy of
`rtl/`, `model/` and `tests/`, the bench as `make -C rtl bench` compiles and runs it printed
(2026-12-26):

| figure | value |
|--------|-------|
| `count_failures` | 4054 |
| `settle_failures` (ss_cold) | 415 |
| `settle_failures_other` | 830 (tt and ss_hot, 415 each; none at ff_hot) |
| `failures` | 5299 (row logic_bench missed) |
| READY before the ss_cold current enters its band | up to 59.20 ns |

The count check and the settling check each catch it. With these parameter files the settling
check fails at tt as well, and at ss_cold by the most, so it would still catch the slip with tt
passing (Design review, DR12).

## What was run, and what it printed

    make -C rtl cosim cells test         # lint inside test
    signoff sim signoff/skobal.toml ctl_cells --corner tt --out build/sim-ctl
    signoff sim signoff/skobal.toml ctl_cells --corner tt --at low_power=1 --out build/sim-ctl-lp
    signoff sim signoff/skobal.toml ctl_cells --corner ss_cold,ss_hot,ff_hot -j 1 --out build/sim-ctl3
    flow/run.sh                          # test-gates on the routed netlist inside

The Icarus bench's figures are under The bench around the model. The bench before the mode pins
(`iverilog` and `vvp` as `make -C rtl bench` runs them, with the parameter files of 2026-12-25) was
run on six mutants of `rtl/skobal_seq.sv`, each in a scratch copy, and each gave a non-zero
`failures`:

| mutant | `count_failures` | `settle_failures` | `failures` | `reset_unknowns` |
|--------|------------------|-------------------|------------|------------------|
| ready decoded at count 10 | 484 | 0 | 484 | 0 |
| servo and core counts swapped | 343 | 0 | 343 | 0 |
| one synchroniser flop | 1173 | 0 | 1173 | 0 |
| ready without reset | 779 | 160 | 1419 | 2 |
| no saturation | 1625 | 0 | 1625 | 0 |
| `READY_COUNT` default 8 | 0 | 165 | 495 | 0 |

The last is the logic fault's slip made in the parameter itself. The bench reads its counts from
the parameters, so only the model catches it, with READY 59.95 ns before the ss_cold current is
within 2 % (parameter files of 2026-12-25). Count 10 leaves 2.55 ns of margin at ss_cold and is caught by the counts alone.
Leaving the counter's own reset out was not tried on this bench. The earlier bench, without the
model, did not see it, because the synchroniser's first edge clears the counter anyway. `make
cells` fails on it (both as a reset branch that holds the count and as a flop with no reset branch
at all).

The bench with the mode cases was run on twelve mutants of the mode logic, each in a scratch copy,
with the model replaced by one that is settled from the start, so that only the count, known-answer
and wake-up checks judge (2026-12-26). Every one gave a non-zero `failures`:

| mutant | `count_failures` | `wake_failures` | `reset_unknowns` |
|--------|------------------|-----------------|------------------|
| modes loaded from the second pin flops at the release (DR23) | 4782 | 2 | 0 |
| LOW_POWER alone loaded from its second flop at the release | 4020 | 2 | 0 |
| modes loaded one edge before the release | 4782 | 2 | 0 |
| a change taken at any count | 351 | 0 | 0 |
| a change taken one edge after saturation | 130 | 0 | 0 |
| a LOW_GAIN change reloads `CORE_COUNT` | 264 | 0 | 0 |
| a LOW_POWER change reloads `READY_COUNT - GAIN_COUNT` | 604 | 0 | 0 |
| a LOW_GAIN change loads the mode with no reload | 261 | 0 | 0 |
| changes seen on the first pin flops | 1256 | 0 | 0 |
| mode outputs swapped at a change | 1550 | 0 | 0 |
| a change loads `low_power_en` only | 2177 | 0 | 0 |
| mode outputs without reset | 718 | 0 | 4 |

Wake-up timing of the control wrapper with the kit-cell netlist, ns from EN (`ctl_cells`,
2026-12-26, the mode pins low; ff_hot 1.98 V 85 C, ss 1.62 V, tt 1.80 V 27 C). With
`--at low_power=1` at tt, LOW_POWER high from the start through sleep, the same deck printed the
same four times, an ordinary wake.

| corner  | t_ref | t_core = t_servo | t_ready | periods ref-core, core-ready |
|---------|-------|------------------|---------|------------------------------|
| tt      | 47.05 | 140.80 | 390.80 | 3, 8 |
| ss_cold | 47.56 | 141.31 | 391.31 | 3, 8 |
| ss_hot  | 47.43 | 141.18 | 391.18 | 3, 8 |
| ff_hot  | 46.87 | 140.62 | 390.62 | 3, 8 |

The delay beyond 12.5 T - 0.5 ns (390.125 ns) is the wrapper's kit gates and buffers and the
flops' clock-to-output. The sleep current of the wrapper is part of the sleep bench (row sleep).

## Flow

`flow/run.sh` places and routes the sequencer with the kit's stock OpenROAD flow on
sky130_fd_sc_hd. Yosys reads `rtl/skobal_seq.sv` with `read_slang`, so the block has the ten ports
of the RTL, and the clock gate, the reset gate and the pin drivers stay outside in
`ip/skobal_ctl.spice`. `make flow` works in `build/flow`; the bench `flow` of signoff/skobal.toml
runs the same script in `flow/` of its run folder. Both use two cores.

| setting | value |
|---|---|
| synthesis | tt Liberty, one flop per register (`keep` before synthesis, as in `make cells`) |
| corners (`CORNERS`) | slow: ss 100 C 1.60 V; fast: ff -40 C 1.95 V |
| repair margins | hold 0.1 ns, setup 0.2 ns, timing repaired after the tree is built |
| floorplan | die 60 x 60 um, core 48.8 x 49.0 um, placement density 0.4 |
| clock | `clk`, 31.25 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| derate | 0.95 early and 1.05 late, on cells and nets |

| port | outside | delay, max and min |
|---|---|---|
| `clk` | driven by the `and2_1` clock gate | - |
| `rst_n` | driven by the `and2b_1` reset gate | 5.0 and 0.0 ns |
| `low_gain`, `low_power` | the pins LOW_GAIN and LOW_POWER | 5.0 and 0.0 ns, hold not checked |
| `ref_en`, `servo_en`, `core_en`, `ready`, `low_gain_en`, `low_power_en` | 5 fF each (a `buf_2` input is 1.7 fF, plus wiring) | 5.0 and 0.0 ns |

The port delays count from the mean clock arrival at the flops (`at_mean_arrival` from sign-off's SDC
helper), so the flow sources the SDC again after the clock tree is built and repairs timing only
then. Removal is not checked on `rst_n`. Its release comes from EN, as does the first clock edge, so
it can land anywhere near an edge. At the release only the first flop of each synchroniser can have D
unequal to Q, and the second flop absorbs the doubt. Recovery is checked against the 5 ns budget.
The mode pins are asynchronous to the clock and each drives only the first flop of its own
synchroniser, so hold is not checked on them, and setup holds the wire to that flop inside the
5 ns budget.

Each corner is timed on its own, as sign-off times it. An OpenROAD session reads the final database
with that corner's Liberty alone, extracts it with OpenRCX and the kit's calibre rules (max at slow,
min at fast) and reads the SDC again. The slack is the worst over every path that `report_checks`
prints, recovery included with setup. The route figure is detailed routing's count after its last
pass, and the antenna figure the larger of `check_antennas`' net and pin counts on the final design.
The script stops with a message when the flow or a session fails, a report is missing or can't be
parsed, `check_setup` warns, a pin breaks a slew, capacitance or fanout limit, or a driver has no
parasitics or only some. The session lists every unannotated driver and every output pin that drives
no input, and only a driver on both lists (an output with no wire to extract) is let through. It also runs the
Icarus bench on the routed netlist (`make -C rtl test-gates` with `GATES` set to it) and stops
unless both of its counts are 0.

Figures of `flow/run.sh` (2026-12-26), on the routed layout with OpenRCX parasitics. It took
6.3 minutes on two cores, nearly 5 of them in the Icarus bench on the routed netlist.

| row | figure | limit |
|---|---|---|
| route violations (flow_drc) | 0 | at most 0 |
| antenna violations (flow_antenna) | 0 | at most 0 |
| setup slack, slow (flow_setup_slow) | 24.74 ns | at least 0 |
| hold slack, slow (flow_hold_slow) | 0.670 ns | at least 0 |
| setup slack, fast (flow_setup_fast) | 25.63 ns | at least 0 |
| hold slack, fast (flow_hold_fast) | 0.172 ns | at least 0 |

The worst setup path at both corners starts at the `low_gain_en` flop, and the worst hold path at
both is the second flop of the LOW_GAIN synchroniser. The routed block holds 16 `dfrtp_1`, 32 logic
cells, 10 buffers added by timing repair and 4 clock-tree cells, 826 um2 or 35% of the core. The
routed netlist passed the bench around the model inside the flow (`failures = 0`,
`reset_unknowns = 0`). Two drivers have no parasitics, the tree's dummy load (`clkload0/Y`) and the
tie cell's unused low output, and neither drives a pin. Not run on this layout: the flow's KLayout
DRC deck, LVS of the routed block, and any analog bench on it (those still simulate `make cells`).
