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
from the same geometry that its model is computed from.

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
`.ci/run` on a clean clone (RUN_EXT), in which every bench of signoff/skobal.toml simulates the
drawn core as Magic extracts it (capacitance only, the configuration's default), with the balun and
coils as lumped models that follow the corner's wiring RC, and the reference, POR and control as
schematics. The schematic column is the worst corner of RUN_SCHEM, the same benches with the core's
schematic. Its verdict is **SIGNOFF OPEN**: every locked transistor row is met, and what is open is
on signoff/pending (the model, the sequencer's flow and its bench around the model, the datasheet,
two planted faults, the balun's self-resonance and one crossing). Corners: tt 1.80 V 27 C; ss_cold
1.62 V -40 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C (slow corners with high R and C, fast with low).
A dash means that the row is judged elsewhere. A figure marked (30) is the worst of 30 fixed-seed
mismatch samples.

TABLE

The drawn blocks have their own configurations. signoff/skobal_core.toml (DRC, LVS, extraction, the
servo's phase margin at four corners and the layout fault) and signoff/skobal_balun.toml (DRC, LVS,
the drawn capacitance against the model and the balun's layout fault) both end SIGNOFF PASS in the
same CI run. The core is 539 x 105 um (doc/core.md), the balun 550 x 550 um (doc/balun.md).

Each block's shortest bench was also run at the crossings of process, supply, temperature and wiring
corner, once on the schematic and once on the extracted core (doc/crossings.md). Every row that holds
at every corner was met there, except the LNA current's 2% supply point with ss devices and low
passives at 1.62 V and -40 C (listed on signoff/pending). The mismatch rows run on short benches
(doc/bias.md, Mismatch). The balun tool's figures are in doc/balun.md, the design-review table in
doc/design_review.rst, and each design failure with its cause and fix in doc/failures.md.

## What the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges every row of
  signoff/skobal.toml (the locked specification rows in signoff/skobal.limits.toml plus the
  project's own rows) at the four corners. Its last line is the verdict: **only SIGNOFF PASS is
  signed off**. SIGNOFF OPEN means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice 45 (with d_cosim), Verilator, Icarus Verilog, Yosys and the sky130A kit under
  $PDK_ROOT; Python 3.11 with the packages in requirements.txt (installed by the commands below);
  Magic for the core's layout and KLayout's Python module for the balun's (`make layout` runs the
  latter with $PYTHON_EXE, or python3 where that is not set).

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
| layout/ | skobal_core.tcl (Magic, the core's GDS into build/layout/), skobal_balun.py (KLayout, the balun's GDS into build/gds/), the balun's LVS view and the layout plot script (`make layout`, `make layout-plot`) |
| rtl/ | the sequencer in SystemVerilog, its Icarus bench, the d_cosim library and the kit-cell netlist (doc/sequencer.md) |
| benches/ | plain ngspice decks: rf, noise, loop, startup, por, linereg, whole, sleep, powerup, powerup_late, and the short mismatch benches por_trip, servo_step, ref_start; crossings.py (`make crossings`, outside CI) |
| meas/ | the measurements the benches' post scripts run (settling, S11, NF, imbalance, phase margin, the servo step) and the drawn balun's capacitance against its model (drawn.py) |
| tests/ | pytest tests of the balun tool, its layout script and the measurements; tests/faults/ holds planted faults |
| signoff/ | the sign-off configurations (skobal.toml for every row; skobal_core.toml and skobal_balun.toml for the drawn blocks), the copied locked limits and the pending list |
| doc/ | balun.md, bias.md, core.md (the core's layout), crossings.md, sequencer.md, design_review.rst (the design-review table), failures.md, layout pictures |
