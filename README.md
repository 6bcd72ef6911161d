# skobal: 2.4 GHz ISM receive front end on SKY130

skobal is product IP: the receive front end of a duty-cycled 2.4 GHz radio on SKY130 (sky130A,
1.62 to 1.98 V, -40 to 85 C). A single-ended 50 ohm antenna drives an on-chip, interleaved,
centre-tapped 1:2 transformer balun (2:4 turns, met5 strapped by met4), which drives an inductively
degenerated differential cascode LNA into the mixer's 200 fF per side. A constant-gm reference and
a replica servo bias the LNA; a clocked sequencer wakes it from sleep and raises READY within
500 ns, once the LNA current has settled. The balun's three-port lumped model is computed from its
geometry and the kit's metal stack by the project's Python tool (balun/), and the benches simulate
that model. The LNA pair, cascodes, replica, bias mirror and op-amp are drawn in Magic from the kit's
device generators, and every bench simulates that core as extracted. A KLayout script draws the balun
from the same geometry that its model is computed from. A real-number SystemVerilog model of the
front end takes its parameters from block simulations of that core and predicts its wake-up, and the
sequencer goes through the kit's OpenROAD flow. doc/datasheet.md is the datasheet.

```
 RFIN ─┬─ P1 skobal_balun S1 ── INP ─┐ skobal_core: M1/M2 (+Cex), M3/M4 cascodes, Ld || Rq to VDDRF
 Cp MIM│   (2:4, met5+met4) S2 ── INN ─┤ Ls centre-tapped, Rcm to VSS (common-mode degeneration)
 VSS ──┴─ P2                 CT ─┬ Cct MIM to VSS                      OUTP/OUTN ── 200 fF each
                                 └ Riso ── VG ── op-amp ◄─ T (replica top) vs VRT (copy of the
 skobal_ref (constant-gm) ── IREF ──► mirror: 7 IREF into the replica       mirror's gate voltage)
 EN ─┬─ and2 (kit) ── CLKG ─► skobal_seq ── ref_en, servo_en, core_en (kit buffers) ─► ref, core
 CLK ┘  skobal_por (VDDD, VDDA, VDDRF) ─ POR ─► (reset = !EN | POR)      └─ READY
```

## Results

The results table is taken from two runs. The extracted columns come from the final CI run,
`.ci/run` on a clean clone (2026-12-25, build/signoff/skobal/spec/values.csv). There every bench of
signoff/skobal.toml simulates the drawn core as Magic extracts it (capacitance only, the
configuration's default), with the balun and coils as lumped models that follow the corner's wiring
RC, and the reference, POR and control as schematics. That run's verdict is **SIGNOFF PASS** for all
three configurations: every locked row and every project row is met, and the four planted faults of
signoff/skobal.toml are caught. signoff/pending still lists three open items that no row judges: the
balun's self-resonance under its 4.5 GHz design target, one crossing outside the locked corners, and
the core's noise figure with wiring resistance extracted, which misses 6.0 dB at ss_hot.
The schematic column is the worst over each row's own corners in `signoff sim signoff/skobal.toml
BENCH ... --schematic --corner tt,ss_cold,ss_hot,ff_hot -j 2` (2026-12-25), the same benches with the
core's schematic, run before the gate bars of Design failures row 27, which change the layout alone.

Corners: tt 1.80 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C (slow corners
with high R and C, fast with low). Each figure is in the unit of its limit. A dash means that the row
is judged at other corners. A figure marked (30) is the worst of 30 fixed-seed mismatch samples. The
model's rows run at tt with parameters from the extracted core (doc/model.md, which also gives the
other corners), and the sequencer's bench and flow run once, with no transistor corner
(doc/sequencer.md), so they have no schematic figure.

| row | limit | schematic, worst | extracted tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (gain) | at least 12 dB | 17.2 (ss_hot) | 18.0 | 17.6 | 17.5 | 18.7 |
| noise figure at 2.44 GHz, balun included (nf) | at most 6 dB | 4.68 (ss_hot) | 3.89 | 3.59 | 5.00 | 3.61 |
| S11, 2.40 to 2.48 GHz (s11) | at most -8 dB | -12.8 (ff_hot) | -13.2 | -13.5 | -13.6 | -15.0 |
| output phase imbalance (phase) | at most 7 deg | 1.06 (tt) | 0.975 | 0.670 | 0.641 | 0.653 |
| phase imbalance, 30 mismatch samples (phase_mc) | at most 7 deg | 1.36 (tt sample 18) | 1.41 (30) | - | - | - |
| wake-up, EN to LNA current within 2 % with READY high (wake) | at most 500 ns | 390 (ss_cold) | 389 | 390 | 390 | 389 |
| READY after settling, whole circuit (ready) | at least 0 ns | 39.6 (ss_cold) | 85.0 | 19.2 | 53.6 | 136 |
| active power, all supplies (tt) (power) | at most 14 mW | 12.7 (tt) | 12.7 | - | - | - |
| sleep current, CLK running (ff_hot) (sleep) | at most 2 uA | 0.344 (ff_hot) | - | - | - | 0.364 |
| amplitude imbalance (stretch) (amp_imb) | at most 0.5 dB | 0.0571 (ff_hot) | 0.0892 | 0.0741 | 0.0756 | 0.0996 |
| S11 (stretch) (s11_stretch) | at most -10 dB | -12.8 (ff_hot) | -13.2 | -13.5 | -13.6 | -15.0 |
| whole circuit, tone gain after READY (tt) (main_tt) | at least 12 dB | 17.7 (tt) | 18.0 | - | - | - |
| whole circuit, tone gain after READY (main) | at least 12 dB | 17.2 (ss_hot) | 18.0 | 17.6 | 17.5 | 18.8 |
| servo phase margin (servo_pm) | at least 45 deg | 74.9 (ff_hot) | 72.9 | 75.6 | 75.3 | 69.1 |
| IREF after a start from 0 V (ref_start) | at least 1 uA | 10.7 (ss_cold) | 14.5 | 10.7 | 14.2 | 19.4 |
| unknown outputs after reset (Icarus) (logic_reset) | at most 0 | - | 0 | - | - | - |
| model against transistors, larger error of wake and settling (tt) (model_agree) | at most 10 % | - | 1.90 | - | - | - |
| model: EN to LNA current within 2 % (tt) (model_settle) | at most 370 ns | - | 310 | - | - | - |
| model: wake-up (tt) (model_wake) | at most 500 ns | - | 389 | - | - | - |
| model: gain at 2.44 GHz when READY rises (tt) (model_gain) | at least 12 dB | - | 18.0 | - | - | - |
| model: noise figure when READY rises (tt) (model_nf) | at most 6 dB | - | 3.89 | - | - | - |
| failures of the sequencer's bench around the model (logic_bench) | at most 0 | - | 0 | - | - | - |
| violations after detailed routing, sequencer (flow_drc) | at most 0 | - | 0 | - | - | - |
| antenna violations, sequencer (flow_antenna) | at most 0 | - | 0 | - | - | - |
| setup slack, slow corner, 5 % derate (flow_setup_slow) | at least 0 ns | - | 24.9 | - | - | - |
| hold slack, slow corner, 5 % derate (flow_hold_slow) | at least 0 ns | - | 0.750 | - | - | - |
| setup slack, fast corner, 5 % derate (flow_setup_fast) | at least 0 ns | - | 25.7 | - | - | - |
| hold slack, fast corner, 5 % derate (flow_hold_fast) | at least 0 ns | - | 0.201 | - | - | - |
| servo error zero crossings over VG (servo_crossings) | exactly 1 | 1.00 (tt) | 1.00 | 1.00 | 1.00 | 1.00 |
| final LNA current, 448 IREF +-15 % (tt) (i_lna_tt) | 5.52 to 7.47 mA | 6.55 (tt) | 6.55 | - | - | - |
| final LNA current (ss_cold) (i_lna_ss_cold) | 4.09 to 5.53 mA | 5.03 (ss_cold) | - | 4.95 | - | - |
| final LNA current (ss_hot) (i_lna_ss_hot) | 5.4 to 7.31 mA | 6.62 (ss_hot) | - | - | 6.55 | - |
| final LNA current (ff_hot) (i_lna_ff_hot) | 7.38 to 9.98 mA | 8.55 (ff_hot) | - | - | - | 8.62 |
| IREF after each start against warm (iref_err) | at most 2 % | 7.83e-05 (ss_cold) | 2.76e-05 | 7.83e-05 | 2.58e-05 | 2.35e-07 |
| start-up current / IREF (startup_leak) | at most 1 % | 0.533 (ff_hot) | 0.462 | 0.361 | 0.265 | 0.533 |
| READY after settling, supplies together, EN high (powerup_ready) | at least 0 ns | 43.7 (ss_cold) | 89.4 | 29.3 | 57.0 | 138 |
| READY after settling, VDDD first, EN high (powerup_ready_late) | at least 0 ns | 43.6 (ss_cold) | 90.8 | 29.3 | 57.0 | 145 |
| lowest supply with LNA current within 2 % (lna_supply) | at most 1.45 V | 1.43 (ss_cold) | 1.30 | 1.43 | 1.22 | 1.36 |
| POR held and released once, six ramp cases (por_ok) | at least 1 | 1.00 (tt) | 1.00 | 1.00 | 1.00 | 1.00 |
| POR release, lowest supply, least case (por_trip) | at least 1.45 V | 1.53 (ff_hot) | 1.54 | 1.54 | 1.54 | 1.53 |
| POR release, lowest supply, greatest slow case (por_trip_hi) | at most 1.6 V | 1.54 (ss_cold) | 1.54 | 1.54 | 1.54 | 1.53 |
| POR current after release (ff_hot) (por_current) | at most 0.1 uA | 0.000175 (ff_hot) | - | - | - | 0.000175 |
| POR trip, one detector, 30 samples (por_trip_mc) | at least 1.45 V | 1.50 (ss_cold sample 19) | - | 1.50 (30) | - | - |
| POR trip, greatest, 30 samples (por_trip_hi_mc) | at most 1.6 V | 1.57 (ss_hot sample 5) | - | - | 1.57 (30) | - |
| READY margin, servo step, 30 samples (servo_ready_mc) | at least 15 ns | 35.3 (ss_cold sample 16) | - | 28.5 (30) | - | - |
| LNA current against 448 IREF, 30 samples (servo_ratio_mc) | at most 15 % | 10.7 (ss_cold sample 26) | 7.68 (30) | 10.7 (30) | - | - |
| active power, servo step, 30 samples (servo_power_mc) | at most 14 mW | 13.8 (tt sample 24) | 13.8 (30) | - | - | - |
| IREF after a start, 30 samples (ref_start_mc) | at least 1 uA | 9.67 (ss_cold sample 9) | 13.3 (30) | 9.67 (30) | - | - |
| IREF against warm, 30 samples (iref_err_mc) | at most 2 % | 0.01 (ss_cold sample 15) | 0.00302 (30) | 0.01 (30) | - | - |
| start-up current / IREF, ss at 1.98 V -40 C (startup_leak_hv) | at most 1 % | 0.897 (ss_cold, 1.98 V) | - | 0.897 (1.98 V) | - | - |

The drawn blocks have their own configurations. signoff/skobal_core.toml (DRC, LVS, extraction, the
servo's phase margin at four corners and the layout fault) and signoff/skobal_balun.toml (DRC, LVS,
the drawn capacitance against the model and the balun's layout fault) both end SIGNOFF PASS in the
same CI run. The core takes 56,832 um^2 (539 x 105 um, doc/core.md) and the balun 313,500 um^2 (doc/balun.md).

Each block's shortest bench was also run at the crossings of process, supply, temperature and wiring
corner, once on the schematic and once on the extracted core (doc/crossings.md). Every row that holds
at every corner was met there, except the LNA current's 2% supply point with ss devices and low
passives at 1.62 V and -40 C (listed on signoff/pending). The mismatch rows run on short benches
(doc/bias.md, Mismatch). The balun tool's figures are in doc/balun.md, the design-review table in
doc/design_review.rst, and each design failure with its cause and fix in doc/failures.md.

## What the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges every row of
  signoff/skobal.toml (the locked specification rows in signoff/skobal.limits.toml plus the
  project's own rows) at the four corners, and the drawn blocks in signoff/skobal_core.toml and
  signoff/skobal_balun.toml. Its last line is the verdict: **only SIGNOFF PASS is
  signed off**. SIGNOFF OPEN means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice 45 (with d_cosim), Verilator, Icarus Verilog, Yosys and the sky130A kit under
  $PDK_ROOT; Python 3.11 with the packages in requirements.txt (installed by the commands below);
  Magic for the core's layout and KLayout's Python module for the balun's (`make layout` runs the
  latter with $PYTHON_EXE, or python3 where that is not set).
- The OpenROAD flow scripts under $FLOW_HOME, with OpenROAD, KLayout and GNU time, for the
  sequencer's flow (bench flow).

## Two commands

On a fresh machine, from the repository's root:

    make main     # set-up, build from source, every bench at the typical corner side by side, then the results table
    make test     # set-up, build, the project's tests, then `signoff run` whole on every configuration

`make main` judges every row at tt, so rows meant for other corners read as missed in its table;
the sign-off is `make test`. `make test` is what CI runs (.ci/run, which also installs make, patch
and time with apt where it can).
The final CI run took 25 minutes on 8 cores (as `nproc` reported them; `.ci/run` prints both), with
the three configurations side by side.

## Where things are

| path | what |
|---|---|
| balun/ | the balun tool: geometry.toml, the lumped model (doc/balun.md), `python3 -m balun generate`; coil Q and the balun's loss in a termination (loss.py) |
| ip/ | one block a file, hand-written SPICE (skobal_balun.spice is generated by the balun tool) |
| layout/ | skobal_core.tcl (Magic, the core's GDS into build/layout/), skobal_balun.py (KLayout, the balun's GDS into build/gds/), the balun's LVS view and the layout plot script (`make layout`, `make layout-plot`) |
| rtl/ | the sequencer in SystemVerilog, its Icarus bench, the d_cosim library and the kit-cell netlist (doc/sequencer.md) |
| flow/ | the sequencer's OpenROAD flow on sky130_fd_sc_hd and its timing at the slow and fast corners (`make flow`, bench flow; doc/sequencer.md, Flow) |
| model/ | the real-number SystemVerilog model of the front end and its wake bench (bench model; doc/model.md) |
| benches/ | plain ngspice decks: rf, noise, loop, startup, por, linereg, whole, sleep, powerup, powerup_late, and the short mismatch benches por_trip, servo_step, ref_start; model_core.sp and model.py, the model bench; crossings.py (`make crossings`, outside CI); band.sp, the datasheet's band sweep (`make plots`, outside CI) |
| meas/ | the measurements the benches' post scripts run (settling, S11, NF, imbalance, phase margin, the servo step, the model's parameters), the drawn balun's capacitance against its model (drawn.py) and the plot decks' assembly under a signoff run's header (deck.py) |
| tests/ | pytest tests of the balun tool, its layout script, the measurements, the flow's report reader and the model; tests/faults/ holds planted faults |
| signoff/ | the sign-off configurations (skobal.toml for every row; skobal_core.toml and skobal_balun.toml for the drawn blocks), the copied locked limits and the pending list |
| doc/ | [datasheet.md](doc/datasheet.md) (the datasheet: pins, conditions, results, coil Q, balun loss, curves, limitations), balun.md, bias.md, core.md (the core's layout), crossings.md, model.md (the real-number model), sequencer.md, design_review.rst (the design-review table), failures.md, layout pictures and plots (`make plots` runs doc/plots.py) |
