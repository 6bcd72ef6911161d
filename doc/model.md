# The real-number model

`model/skobal_afe_model.sv` models the front end's wake-up, and its gain and noise figure at
2.44 GHz, in SystemVerilog with real numbers. It takes the sequencer's enables (`ref_en`,
`servo_en`, `core_en`) and gives the LNA current, a flag that is high while that current is within
2 % of its final value, and the gain and noise figure at the present current. Its element parameters
come from block simulations at one corner, made by the model bench; no parameter is a settling time
of the servo loop, so the model's settling is a prediction that the bench compares with a transistor
wake of the whole circuit.

| port | direction | meaning |
|---|---|---|
| `ref_en`, `servo_en`, `core_en` | in | the sequencer's enables |
| `i_lna_ma` | out, real | LNA current (mA) |
| `settled` | out | LNA current within 2 % of its final value |
| `gain_db`, `nf_db` | out, real | gain and noise figure at 2.44 GHz at the present current |

The model reads its parameters at time 0 from a text file of `name = value` lines, given as the
parameter `PARAMS` or the plusarg `+model_params=FILE`. A missing file, a missing parameter or an
unparsed line stops it with `$fatal`. It integrates its equations with forward Euler on a 0.05 ns
step, which is under a tenth of the fastest time constant met at any corner (VRT, about 2.5 ns).

## Equations

Units are ns, V, uA, uS, pF and MHz. `share(v, V, Vov) = ((v - V + Vov) / Vov)^2` above
`V - Vov` and 0 below it is the square-law fraction of a device's final current, with
`Vov = 2 I / gm` from its final current and gm.

| stage | equation |
|---|---|
| reference | IREF = IREF0 from `t_ref` after `ref_en` rises, 0 before |
| op-amp bias (IB) and servo mirror (NX) | C dv/dt = IREF - IREF0 share(v); C is the gates' capacitance below threshold until v reaches V - Vov, then the node's capacitance at the operating point |
| replica | e = T - VRT = err_off (IREF/IREF0 - share(VG, VG0, 2 err_off/k)), no more than VDDA - VRT |
| VRT | C_rt dVRT/dt = 8 IREF0 (share_p(VRT) - share(NX)) + e / RT, with RT = err_off / (7 IREF0) and MP0b's square law from VDDA |
| op-amp | dVint/dt = 2 pi GBW s_ib e, limited to +-SR s_ib, where s_ib = share(IB) scales the tail current |
| loop's second pole | tau_2 dVG/dt = Vint - VG, tau_2 = tan(90 deg - PM) / (2 pi f_unity) |
| centre tap | tau_ct dCT/dt = VG - CT while `core_en` is high, CT = 0 otherwise |
| LNA | I = I0 share(CT, CT0, 2 I0 / gm) while `core_en` is high |
| gain, noise | gain = G0 + 10 log(I / I0) (gm follows the root of the current); F = 1 + (F0 - 1) sqrt(I0 / I) |

Sleep resets the servo's nodes at once (IB and NX to 0, VRT to VDDA, VG and CT to 0). In the
circuit the sleep switches do this in a few nanoseconds, well inside the shortest EN-low pulse of the
whole bench (50 ns).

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
| `tau_ct_ns` | Riso.Cct with the gates' load, from v(CT)/v(VG) at 10 MHz | model_core (.ac) |
| `gm_lna_ms` | the LNA's gm from CT | model_core (.ac, 1 A into CT) |
| `err_off_v`, `k_rep` | the replica stage: T - VRT at VG = 0, and its slope at VG0 | loop (.dc sweep of VG) |
| `f_unity_mhz`, `pm_deg` | the servo loop's crossover and phase margin | loop (Tian's probe) |
| `t_ref_ns` | the reference's start delay, EN to IREF within 2 % | startup |
| `gain_db`, `nf_db` | gain and noise figure at 2.44 GHz, settled | rf, noise |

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
| `gain_db`, `nf_db` | model: gain and noise figure when READY first rises | model_gain (at least 12 dB), model_nf (at most 6 dB) |
| `t_settle_tr_ns`, `t_wake_tr_ns` | the transistor wake's figures, for reference | none |

The bench runs two simulations at a time, each on one ngspice thread, and takes about 3 minutes.

## Results

Typical corner, extracted core (capacitance only), `signoff sim build/dev/dev.toml model --corner tt`
(a development configuration that includes signoff/skobal.toml and adds this bench, before it was
added there):

| figure | model | transistors (whole bench) |
|---|---|---|
| t_settle_ns | 310.0 | 304.4 |
| t_wake_ns | 389.1 | 389.4 |
| gain at READY (dB) | 17.99 | 17.99 (rf bench) |
| NF at READY (dB) | 3.89 | 3.89 (noise bench) |

wake_err_pct is 1.86 %. The first cut of the model took one capacitance for each bias node, the
node's capacitance at the operating point, and predicted 334 ns against 304 ns (9.8 %): below
threshold the gates' capacitance is about half of it (0.80 against 1.43 pF at IB, 0.50 against
0.91 pF at NX), so the bias nodes charge about twice as fast at first. With the capacitance below
threshold measured as a parameter of its own the error fell to 1.9 %.

What the model leaves out: the op-amp's output jumps to about 0.8 V as it is enabled, before its bias
has come up, and precharges CT a little; the T node's own capacitance; the cascode gate's charge
(VCAS, a few nanoseconds); the reference as a step at its 2 % time rather than its overshoot.

## Records on the model (make targets, outside CI)

`make model-params` runs the model bench at the four corners and writes `model/params/CORNER.txt`
(generated files, committed), which the sequencer's bench uses.

`make model-sweep` wakes the model from settled sleep with EN at every phase of the clock, in
0.25 ns steps (`model/tb_model_phase.sv`), with each corner's parameters, and writes
`build/model-sweep/CORNER.txt`.

## Planted fault

`tests/faults/riso_narrow.patch` draws Riso in the 0.35 um wide high-resistance poly in place of the
1.41 um one, about four times the resistance, in the core's layout script. The entries
`riso_narrow_settle` (row model_settle) and `riso_narrow_wake` (row wake) rebuild the GDS with
`make layout`.
