# The real-number model

`model/skobal_afe_model.sv` models the front end's wake-up and its mode changes, and its gain, noise
figure and IIP3 at 2.44 GHz in each mode, in SystemVerilog with real numbers. It takes the
sequencer's enables (`ref_en`, `servo_en`, `core_en`) and mode outputs (`low_gain_en`,
`low_power_en`) and gives the LNA current, a flag that is high while the model is settled, and the
RF figures at the present current and mode. Its element parameters come from block simulations at
one corner, made by the model bench. No parameter is a settling time of the servo loop, so the
model's settling after a wake or a LOW_POWER change is a prediction that the bench compares with
transistor runs of the whole circuit.

| port | direction | meaning |
|---|---|---|
| `ref_en`, `servo_en`, `core_en` | in | the sequencer's enables |
| `low_gain`, `low_power` | in | the sequencer's `low_gain_en` and `low_power_en` |
| `i_lna_ma` | out, real | LNA current (mA) |
| `settled` | out | LNA current within 2 % of its final value in the present mode, and the LOW_GAIN switch within 2 % of its final state |
| `gain_db`, `nf_db`, `iip3_dbm` | out, real | gain, noise figure and input IIP3 at 2.44 GHz at the present current and mode |

The model reads its parameters at time 0 from a text file of `name = value` lines, given as the
parameter `PARAMS` or the plusarg `+model_params=FILE`. A missing file, a missing parameter or an
unparsed line stops it with `$fatal`. It steps its equations every 0.1 ns: the bias nodes, VRT and
the op-amp by forward Euler, the step being under a tenth of the fastest of their time constants at
any corner (VRT, about 2.5 ns), and the three lags (the loop's second pole, the centre tap and the
LOW_GAIN switch) exactly. A 0.05 ns step moved the sequencer's bench's least READY margin by 0.05 ns
and doubled its run time (development runs of the bench, both steps). The RF outputs are recomputed only when the current has moved by more than
1 ppm of its final value or the switch or mode has changed, because their logarithms are most of a
step's cost in the sequencer's bench.

## Equations

Units are ns, V, uA, uS, pF and MHz. `share(v, V, Vov) = ((v - V + Vov) / Vov)^2` above
`V - Vov` and 0 below it is the square-law fraction of a device's final current, with
`Vov = 2 I / gm` from its final current and gm.

| stage | equation |
|---|---|
| reference | IREF = IREF0 from `t_ref` after `ref_en` rises, 0 before |
| op-amp bias (IB) and servo mirror (NX) | C dv/dt = IREF - IREF0 share(v); C is the gates' capacitance below threshold until v reaches V - Vov, then the node's capacitance at the operating point |
| replica | e = T - VRT = err_off (r IREF/IREF0 - share(VG, VG0, 2 err_off/k)), no more than VDDA - VRT |
| replica's ratio | r = 1 in the normal mode; in LOW_POWER r = share(VG_lp, VG0, 2 err_off/k), with VG_lp = VG0 - Vov_lna (1 - sqrt(I_lp / I0)) the gate voltage at which the LNA's law gives I_lp (CT = VG at DC) |
| VRT | C_rt dVRT/dt = 8 IREF0 (share_p(VRT) - share(NX)) + e / RT, with RT = err_off / (7 IREF0) and MP0b's square law from VDDA |
| op-amp | Vint = VG = VG_wake at the step `servo_en` rises, then dVint/dt = 2 pi GBW s_ib e, limited to +-SR s_ib, where s_ib = share(IB) scales the tail current |
| loop's second pole | tau_2 dVG/dt = Vint - VG, tau_2 = tan(90 deg - PM) / (2 pi f_unity); none (VG = Vint) at 90 degrees of margin or more |
| centre tap | tau_ct dCT/dt = VG - CT while `core_en` is high, CT = 0 otherwise |
| LNA | I = I0 share(CT, CT0, 2 I0 / gm) while `core_en` is high; its final value I_m is I0, or I_lp in LOW_POWER |
| LOW_GAIN switch | tau_lg dx/dt = LG - x, x from 0 (off) to 1 (on); x = LG when tau_lg = 0 |
| gain, noise | gain = (1 - x) G(0, LP) + x G(1, LP) + 10 log(I / I_m) (gm follows the root of the current); F_m from NF = (1 - x) NF(0, LP) + x NF(1, LP) in dB, then F = 1 + (F_m - 1) sqrt(I_m / I) |
| IIP3 | IIP3(LP) + x dIIP3_lg, in dBm |

G(LG, LP) and NF(LG, LP) are the settled figures of each of the four modes. A LOW_POWER change is
thus a step of the replica's source current that the servo settles with the wake's equations and
element parameters. A LOW_GAIN change moves the switch alone.

Sleep resets the servo's nodes at once (IB and NX to 0, VRT to VDDA, VG and CT to 0). In the
circuit the sleep switches do this in a few nanoseconds, well inside the shortest EN-low pulse of the
whole bench (50 ns); the op-amp's own switches hold its inner nodes at VSS too, so each wake starts
from one state. From that state the op-amp's second stage lifts VG before the op-amp's bias has
come up: its gate X1 is at VSS and its current sink M7 is still off. The model takes this as a start
level, VG_wake, the transistors' VG 20 ns after SERVO_EN, and from there IB's charging and the loop
take over. At 20 ns IB is still under its threshold at every corner (0.20 to 0.41 V against 0.51 to
0.62 V, development runs of the front end on the schematic).

## Parameters and where they come from

The model bench (`benches/model.py`, bench `model`) runs these decks at the corner, each under
signoff's header and netlist (the extracted core), and writes `params.txt` in its run folder.

| parameter | meaning | block simulation |
|---|---|---|
| `iref_ua`, `i_lna_ma`, `v_g`, `v_ct`, `v_ib`, `v_nx`, `v_rt`, `v_dda` | operating point | model_core (.op) |
| `g_ib_us`, `c_ib_pf`, `g_nx_us`, `c_nx_pf`, `g_rt_us`, `c_rt_pf` | each node's conductance (1 kHz) and capacitance (10 MHz) | model_core (.ac, 1 A into the node) |
| `c_ib_off_pf`, `c_nx_off_pf` | the bias gates' capacitance below threshold | model_core, copy c (the nodes held at 0.3 V, 1 V of ac) |
| `gbw_mhz` | the op-amp's gain-bandwidth in place, v(VG)/(v(T) - v(VRT)) times 10 MHz | model_core (.ac) |
| `slew_v_us` | the op-amp's slew in place, VG from 0.5 V to 0.9 V after a 0.2 V input step | model_core, copy b (transient) |
| `v_g_wake` | VG 20 ns after SERVO_EN and CORE_EN rise from sleep, with the reference on | model_core, copy d (transient) |
| `tau_ct_ns` | Riso.Cct with the gates' load, from v(CT)/v(VG) at 10 MHz | model_core (.ac) |
| `gm_lna_ms` | the LNA's gm from CT | model_core (.ac, 1 A into CT) |
| `err_off_v`, `k_rep` | the replica stage: T - VRT at VG = 0, and its slope at VG0 | loop (.dc sweep of VG) |
| `f_unity_mhz`, `pm_deg` | the servo loop's crossover and phase margin | loop (Tian's probe) |
| `t_ref_ns` | the reference's start delay, EN to IREF within 2 % | startup |
| `gain_db`, `nf_db` | gain and noise figure at 2.44 GHz, settled | rf, noise |
| `gain_lp_db`, `nf_lp_db`, `gain_lg_db`, `nf_lg_db`, `gain_lglp_db`, `nf_lglp_db` | the same in LOW_POWER, LOW_GAIN and both | rf_lp and noise with `.param low_gain`, `low_power` set (runs noise_lp and so on); the LOW_GAIN gains from the LOW_GAIN pass of rf and rf_lp |
| `i_lna_lp_ma` | the LNA current in LOW_POWER | rf_lp (.op) |
| `iip3_dbm`, `iip3_lp_dbm` | input IIP3, the lower of the two third-order products, normal mode and LOW_POWER | two_tone, two_tone_lp (2.43 and 2.45 GHz at -20 dBm available a tone, 100 ns after 20 ns) |
| `iip3_lg_step_db` | LOW_GAIN's shift of the IIP3, either power mode | two_tone_lg less two_tone; a shift below 0 stops the bench |
| `tau_lg_ns` | the LOW_GAIN switch's time constant, the LNA current's settling after READY falls on a LOW_GAIN rise (where `low_gain_en` changes) divided by ln 50 | mode_change (`t_settle_lg_ns` less `t_fall_lg_ns`) |

The decks of the other modes are the normal mode's with their `.param low_gain = 0 low_power = 0`
line rewritten, so a deck without that line cannot run in another mode.

The sequencer's counts are not parameters: the model bench runs `rtl/skobal_seq.sv` itself.

## The model bench

`model/tb_model_wake.sv` drives the RTL and the model with the whole bench's clock and EN (a wake
from settled sleep, then a wake cut by a 50 ns EN-low pulse), and writes the LNA current and READY.
The bench reads them with the same code as the whole bench (`meas.wake.two_wakes`), runs the whole
bench itself for the transistor wake, and prints:

| figure | meaning | row |
|---|---|---|
| `wake_err_pct` | the larger of the relative errors of the model's t_wake and t_settle against the transistors' | model_agree, at most 10 % (tt) |
| `t_settle_ns` | model: EN to the LNA current within 2 %, the larger of the two wakes | model_settle, at most 370 ns (tt) |
| `t_wake_ns` | model: EN to the current within 2 % with READY high | model_wake, at most 500 ns (tt) |
| `ready_margin_ns` | model: READY less the settling, the smaller of the two wakes | none |
| `gain_db`, `nf_db` | model: gain and noise figure when READY first rises | model_gain (at least 12 dB), model_nf (at most 6 dB) |
| `t_settle_tr_ns`, `t_wake_tr_ns` | the transistor wake's figures, for reference | none |
| `settle_err_ns` | the model's t_settle less the transistors', as a magnitude | none |
| `t_settle_lp_ns`, `t_settle_normal_ns` | model: the LOW_POWER pin's rise (lp) and fall (normal) to the LNA current within 2 % of its new final value | none |
| `t_settle_lp_tr_ns`, `t_settle_normal_tr_ns` | the same from the mode_change bench on transistors | none |
| `ready_margin_lp_ns`, `ready_margin_normal_ns` | model: READY's return less the settling | none |
| `mode_err_pct` | the larger of the relative errors of the model's two LOW_POWER settling times against the transistors' | none yet |
| `mode_settle_err_ns` | the larger of the two differences, as a magnitude | none |

`model/tb_model_mode.sv` drives the RTL and the model with the mode_change bench's clock, EN and
pins, and the bench reads its changes with the same code as that bench (`meas.mode.after_wake`).
Both errors are written after the parameters (`settle_err_ns`, `mode_settle_err_ns`), where the
sequencer's bench reads them.

The bench runs four simulations at a time, each on one ngspice thread, model_core first because it
is the longest. The last `make model-params` (`MODEL_JOBS=4`, the four corners at once, beside
other simulations) took 15 minutes with the build.

## Mode changes on transistors

The mode_change bench (`benches/mode_change.sp`) is the whole bench's circuit without the tone:
`skobal_top` with the sequencer's d_cosim view, a 50 ohm source, the 32 MHz clock through 50 ohm,
and EN and the pins through 1 kohm with 1 ns edges. EN rises at 1027.125 ns, LOW_POWER rises at
2027.125 ns and falls at 3027.125 ns, and LOW_GAIN rises alone at 4027.125 ns, every edge 0.5 ns
after a falling clock edge. The run ends 600 ns after the last change. For each change
`meas/mode.py` takes the final current as the mean over the 200 ns before the next change (or the
end), the settling time as the last exit from the 2 % band after the pin's edge, and READY's
return as its first rise after its fall. A change after which READY does not fall exactly once, or
does not return, fails.

| figure | meaning |
|---|---|
| `i_lna_ma`, `i_lna_lp_ma`, `i_lna_normal_ma`, `i_lna_lg_ma` | LNA current before the first change and after each change |
| `t_fall_X_ns` | the pin's edge to READY's fall, X as below |
| `t_ready_X_ns` | the pin's edge to READY's return, X = lp (LOW_POWER rises), normal (it falls), lg (LOW_GAIN rises) |
| `t_settle_X_ns` | the pin's edge to the LNA current within 2 % of its new final value |
| `ready_margin_X_ns` | READY's return less the settling; it must not be negative |
| `t_mode_ready_ns`, `t_mode_settle_ns`, `ready_margin_mode_ns` | the longest, the longest and the least over the three changes |

READY falls at the third rising clock edge after the pin and returns 8 periods later after a
LOW_POWER change and 3 after a LOW_GAIN change. A LOW_GAIN change moves the LNA current for a few
tens of nanoseconds, while the output shunts' capacitors charge through their switches, and the model
bench takes `tau_lg_ns` from that settling. The bench's figures at tt and ss_cold are in
doc/results.md (rows lp_change, lp_change_ready, lg_change and lg_change_ready).

## Results

`make model-params MODEL_JOBS=2` runs `signoff sim signoff/skobal.toml model --corner
tt,ss_cold,ss_hot,ff_hot -j 2` on the extracted core (capacitance only) and writes each corner's
parameters, with the model's settling errors after a wake and after a LOW_POWER change, to
model/params/CORNER.txt. Those files are the record of the last run. The IIP3 is the lower of the
two intercepts given by the products at 2.41 and 2.47 GHz, at -20 dBm available a tone. In LOW_GAIN
it depends on the tone level, mostly through the native gate-shunt switch, so `iip3_lg_step_db`
holds only near -20 dBm a tone.

After a wake the model settles early at every corner: 4.7 ns at tt (1.6 %), 20.3 ns at ss_cold
(5.7 %), 3.8 ns at ss_hot and 1.6 ns at ff_hot (model/params, `settle_err_ns`). The sequencer's
bench takes each corner's error as a guard band (doc/sequencer.md, The bench around the model).

Row model_agree is judged at tt only. The model's wake is READY's time at every corner, as the
transistors' is, so the settling time carries the agreement.

The first cut of the model took one capacitance for each bias node, the node's capacitance at the
operating point, and predicted 334 ns against 304 ns at tt (9.8 %). Below threshold the gates'
capacitance is about half of it (0.80 against 1.43 pF at IB, 0.50 against 0.91 pF at NX), so the bias
nodes charge about twice as fast at first. With the capacitance below threshold as a parameter of its
own the error fell to 1.9 %.

What the model leaves out: the shape of the op-amp's first 20 ns, which it replaces by the step to
VG_wake (the transistors' VG peaks at about 0.9 V within 3 ns at tt and falls back to 0.65 V as M7
comes up, in a development run of the front end on the schematic); the T node's own capacitance; the cascode gate's charge (VCAS, a few nanoseconds); the
reference as a step at its 2 % time rather than its overshoot.

After a LOW_POWER change the model keeps the normal mode's loop parameters (crossover, phase
margin, the replica's slope and the LNA's gm), although the loop runs at the LOW_POWER bias, and it
leaves out the switch MPs and the LOW_POWER inverters' delay. The settling errors in the parameter files
include both.

## Records on the model (make targets, outside CI)

`make model-params` runs the model bench at the four corners and writes `model/params/CORNER.txt`
(generated files, committed), which the sequencer's bench uses. `MODEL_JOBS=1` runs one corner at a
time (four simulations in all). The bench writes `settle_err_ns` and `mode_settle_err_ns` after the
element parameters. The model does not read them. The sequencer's bench widens its settling check
by the first after a wake and by the second after a mode change, because the model settles early at
some corners (every corner after a wake in the run above), and a margin read from the model alone would
then be larger than the transistors'. A wake with LOW_POWER held high takes the normal wake's error, because
the model bench compares the model's wake in the normal mode only.

`make model-sweep` wakes the model from settled sleep with EN at every phase of the clock, in
0.25 ns steps (`model/tb_model_phase.sv`), with each corner's parameters, and writes
`build/model-sweep/CORNER.txt`. Phase 0 is EN at a rising clock edge. The worst of the 125 phases,
from `make model-sweep` with the parameter files above:

| corner | t_wake (ns) | at phase (ns) | least READY margin (ns) | t_settle, longest (ns) |
|---|---|---|---|---|
| tt | 390.50 | 15.75 | 79.00 | 311.50 |
| ss_cold | 390.50 | 15.75 | 33.85 | 356.65 |
| ss_hot | 390.50 | 15.75 | 40.65 | 349.85 |
| ff_hot | 390.50 | 15.75 | 119.75 | 270.75 |

The wake is longest for EN just after a falling clock edge, where the first whole clock edge is half a
period away. The margin hardly moves with the phase, because settling and READY both count from the
same release edge.

The model holds the gain and noise figure at 2.44 GHz alone. The gain over the band was tried as a
second-order band-pass fitted to the band deck's sweep (2.30 to 2.60 GHz), but the extracted front
end's gain rises by 1.2 dB across that range at tt with its peak well above it, and the fit ran to the
edge of its search (5.2 GHz, Q 0.9), so it described nothing that the sweep itself does not. The gain,
S11 and NF over the band are recorded on transistors instead, by `make plots` (doc/datasheet.md).

## Planted fault

`tests/faults/riso_long.patch` enters Riso 32 um long in place of 8 um, in ip/skobal_core.spice and
in the core's layout script alike, so LVS matches while Riso and Riso.Cct are four times their
value. The entries `riso_long_settle` (row model_settle) and `riso_long_wake` (row wake) rebuild the
GDS with `make layout`. In a development run of the whole bench on the patched layout (extracted
core, c) the wake took 582 ns at tt and 731 ns at ss_cold, against row wake's 500 ns, and READY came
193 and 341 ns before the current had settled.

The Miller capacitor ten times too large, the first choice, does not serve: the whole bench then woke
in 389 ns at tt, 404 ns at ss_hot and 482 ns at ss_cold, inside the 500 ns of row wake, because the
op-amp's output starts near its final value at enable and slews little (the row ready fails at both
slow corners). The whole bench's restart after the short EN-low pulse runs 1.2 us before the tone,
so that a wake of up to about 1.2 us is still measured.
