# skobal: 2.4 GHz ISM receive front end on SKY130

skobal is product IP: the receive front end of a duty-cycled 2.4 GHz radio on SKY130 (sky130A,
1.62 to 1.98 V, -40 to 85 C). A single-ended 50 ohm antenna drives an on-chip, interleaved,
centre-tapped 1:2 transformer balun (2:4 turns, met5 strapped by met4), which drives an inductively
degenerated differential cascode LNA into the mixer's 200 fF per side. A constant-gm reference and
a replica servo bias the LNA; a clocked sequencer wakes it from sleep and raises READY within
500 ns, once the LNA current has settled. The balun's three-port lumped model is computed from its
geometry and the kit's metal stack by the project's Python tool (balun/), and the benches simulate
that model. A KLayout script draws the balun from the same geometry; signoff/skobal_balun.toml
checks its DRC and LVS and holds its extracted capacitance against the model.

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

Every figure below is from the schematic (no block is drawn yet; coils and balun are lumped models),
taken from the final CI run: `.ci/run` on a clean clone, whose `make test` ends with
`signoff run signoff/skobal.toml` (2026-12-25; build/signoff/skobal/spec/values.csv). Its verdict:
**SIGNOFF OPEN**, every transistor row met; what is open is on signoff/pending (the model, the
sequencer's flow, the layout, the datasheet, three planted faults, the balun's self-resonance).
Corners: tt 1.80 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C (slow corners
with high R and C, fast with low). A dash: the row is judged at one corner only.

| row | limit | tt | ss_cold | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|---|
| voltage gain at 2.44 GHz (gain) | at least 12 dB | 18.3 | 17.9 | 17.8 | 18.5 | dB |
| noise figure at 2.44 GHz (balun included) (nf) | at most 6.0 dB | 3.40 | 3.11 | 4.39 | 3.53 | dB |
| S11, 2.40 to 2.48 GHz (s11) | at most -8 dB | -17.6 | -16.4 | -16.4 | -17.2 | dB |
| output phase imbalance (phase) | at most 7 deg | 1.15 | 0.918 | 0.845 | 1.42 | deg |
| amplitude imbalance (stretch) (amp_imb) | at most 0.5 dB | 0.101 | 0.071 | 0.068 | 0.139 | dB |
| wake-up, EN to current within 2% with READY high (wake) | at most 500 ns | 389 | 390 | 390 | 389 | ns |
| READY after settling (margin) (ready) | at least 0 ns | 98.9 | 41.0 | 69.3 | 139 | ns |
| whole circuit: tone gain after READY (transient) (main) | at least 12 dB | 18.3 | 17.9 | 17.9 | 18.6 | dB |
| active power, all supplies (power) | at most 14 mW (tt) | 12.7 | - | - | - | mW |
| sleep current, clock running (sleep) | at most 2 uA (ff_hot) | - | - | - | 0.345 | uA |
| servo phase margin (servo_pm) | at least 45 deg | 78.4 | 80.4 | 80.2 | 75.0 | deg |
| servo error zero crossings over VG (servo_crossings) | exactly 1 | 1 | 1 | 1 | 1 |  |
| IREF after a start from 0 V (ref_start) | at least 1 uA | 14.5 | 10.7 | 14.2 | 19.4 | uA |
| start-up current / IREF (startup_leak) | at most 1 % | 0.462 | 0.361 | 0.265 | 0.533 | % |
| READY margin on supply ramps, EN high (powerup_ready) | at least 0 ns | 95.8 | 45.0 | 69.4 | 136 | ns |
| lowest supply with LNA current within 2% of final (lna_supply) | at most 1.45 V | 1.305 | 1.425 | 1.215 | 1.360 | V |
| POR release, lowest supply (least case) (por_trip) | at least 1.45 V | 1.495 | 1.479 | 1.526 | 1.509 | V |
| POR release, lowest supply (greatest slow case) (por_trip_hi) | at most 1.6 V | 1.495 | 1.479 | 1.526 | 1.509 | V |
| POR current after release (por_current) | at most 0.1 uA (ff_hot) | - | - | - | 0.00017 | uA |
| final LNA current, within 15% of 448 IREF (i_lna_*) | 5.52-7.47 / 4.09-5.53 / 5.40-7.31 / 7.38-9.98 mA | 6.55 | 5.03 | 6.62 | 8.55 | mA |

Also from that run: output phase imbalance over 30 fixed-seed mismatch samples at tt (phase_mc),
worst 1.46 deg (limit 7); S11 stretch row (at most -10 dB) met at every corner; whole circuit at tt
(main_tt) 18.3 dB; IREF within 2% of its warm value after every start (iref_err, worst 8e-5 %); POR
held and released once in all six ramp cases (por_ok = 1 at every corner); the sequencer's reset test in
Icarus, 0 unknown outputs (logic_reset); the planted fault ref_start_dead (start-up device wired dead)
fails row ref_start, as it must. Not met or not built: see signoff/pending; the balun tool's own figures
are in doc/balun.md, the bias blocks' in doc/bias.md.

## What the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges every row of
  signoff/skobal.toml (the locked specification rows in signoff/skobal.limits.toml plus the
  project's own rows) at the four corners. Its last line is the verdict: **only SIGNOFF PASS is
  signed off**. SIGNOFF OPEN means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice 45 (with d_cosim), Verilator, Icarus Verilog, Yosys and the sky130A kit under
  $PDK_ROOT; Python 3.11 with the packages in requirements.txt (installed by the commands below);
  KLayout's Python module for the balun's layout (`make layout` runs it with $PYTHON_EXE, or
  python3 where that is not set).

## Two commands

On a fresh machine, from the repository's root:

    make main     # set-up, build from source, every bench once at the typical corner (build/main/*.log)
    make test     # set-up, build, the project's tests, then `signoff run` whole on every configuration

`make test` is what CI runs (.ci/run, which also installs make and patch with apt where it can).
The final CI run took 11 minutes on 8 cores (as `nproc` reported them; `.ci/run` prints both).

## Where things are

| path | what |
|---|---|
| balun/ | the balun tool: geometry.toml, the lumped model (doc/balun.md), `python3 -m balun generate` |
| ip/ | one block a file, hand-written SPICE (skobal_balun.spice is generated by the balun tool) |
| layout/ | skobal_balun.py, which draws the balun's GDS into build/gds/ (`make layout`), and the balun's LVS view |
| rtl/ | the sequencer in SystemVerilog, its Icarus bench, the d_cosim library and the kit-cell netlist (doc/sequencer.md) |
| benches/ | plain ngspice decks: rf, noise, loop, startup, por, whole, sleep, powerup |
| meas/ | the measurements the benches' post scripts run (settling, S11, NF, imbalance, phase margin) and the drawn balun's capacitance against its model (drawn.py) |
| tests/ | pytest tests of the balun tool, its layout script and the measurements; tests/faults/ holds planted faults |
| signoff/ | the sign-off configurations (skobal.toml; skobal_balun.toml for the drawn balun), the copied locked limits and the pending list |
| doc/ | balun.md, bias.md, sequencer.md, design_review.rst (the design-review table), failures.md |
