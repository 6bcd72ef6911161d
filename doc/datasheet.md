# skobal datasheet

skobal is the receive front end of a duty-cycled 2.4 GHz ISM radio on SKY130 (sky130A). A
single-ended 50 ohm antenna drives an on-chip, interleaved, centre-tapped 1:2 transformer balun
(2:4 turns, met5 strapped by met4). The balun's secondary drives an inductively degenerated
differential cascode LNA in nfet_01v8, whose outputs drive the mixer that follows (200 fF per side).
A constant-gm reference and a replica servo set the LNA current to 448 times the reference current.
A sequencer clocked at 32 MHz wakes the front end from sleep and asserts READY once the LNA current
has settled, within 500 ns of EN. Every spiral coil is a lumped model, and the balun's model is
computed from its drawn geometry and the kit's metal stack (doc/balun.md). Nothing is trimmed.

![skobal_core layout](skobal_core.png)

The core as drawn in Magic (`make layout-plot`): the RF pair, cascodes, replica, bias mirror and
op-amp, 539 x 105 um (doc/core.md).

![skobal_balun layout](skobal_balun.png)

The balun as drawn by its KLayout script from the geometry that its model is computed from, 550 x
570 um with the leads (doc/balun.md).

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | RF input | balun primary, from the 50 ohm antenna (the primary's other end is tied to VSS on chip) |
| OUTP, OUTN | RF output | cascode drains, DC at VDDRF, each loaded by the mixer (200 fF) |
| EN | digital input | high to wake, low for sleep, asynchronous to CLK. Low stops the clock at its root and resets the sequencer |
| CLK | digital input | 32 MHz. It may run in sleep, where it reaches one kit gate only |
| READY | digital output | asserted only once the LNA current is within 2 % of its final value |
| VDDRF | supply | the load coils only, so its current is the LNA current |
| VDDA | supply | reference, servo and LNA bias |
| VDDD | supply | POR, clock gate, sequencer and pin drivers |
| VSS | ground | one ground for every block |

## Operating conditions

Every supply (VDDA, VDDD, VDDRF) runs from 1.62 to 1.98 V, and the temperature from -40 to 85 C. The
supplies may ramp in any order (the POR bench runs every order with
1 us and 1 ms ramps). The
specification's rows are judged at four locked corners, each with the wiring corner of the balun and
coil models (parameter metal_rc) following the kit's resistor and capacitor corner.

| corner | devices | supply | temperature | resistors and capacitors | metal_rc |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical | 0 |
| ss_cold | slow | 1.62 V | -40 C | high | 1 |
| ss_hot | slow | 1.62 V | 85 C | high | 1 |
| ff_hot | fast | 1.98 V | 85 C | low | -1 |

## Results

The extracted column is the worst over each row's corners in the final CI run (`.ci/run` on a clean
clone, 2026-12-25, build/signoff/skobal/spec/values.csv). There every bench simulates the drawn core
as Magic extracts it (capacitance only), with the balun and coils as lumped models and the
reference, POR and control as schematics. The schematic column is the worst in `signoff sim
signoff/skobal.toml BENCH --schematic --corner tt,ss_cold,ss_hot,ff_hot -j 2` (2026-12-25). Both
come from the README's results table, which also lists the project's own rows. The model column
is the worst over the four corners of the real-number model (doc/model.md), with its parameters from
block simulations of the extracted core at each corner, in `make model-params` (2026-12-25, which
runs `signoff sim signoff/skobal.toml model` at the four corners); sign-off runs it at tt, where it
agrees with the transistors' wake within 1.9 % (row model_agree). The model holds gain, noise
figure and the wake-up alone. A figure marked (30) is the worst of 30
fixed-seed mismatch samples, and (stretch) marks a row that gates nothing.

| row | limit | schematic, worst | extracted, worst | model |
|---|---|---|---|---|
| voltage gain at 2.44 GHz (gain) | at least 12 dB | 17.2 dB (ss_hot) | 17.5 dB (ss_hot) | 17.5 dB (ss_hot) |
| noise figure at 2.44 GHz, balun included (nf) | at most 6 dB | 4.68 dB (ss_hot) | 5.00 dB (ss_hot) | 5.01 dB (ss_hot) |
| S11, 2.40 to 2.48 GHz (s11) | at most -8 dB | -12.8 dB (ff_hot) | -13.2 dB (tt) | not modelled |
| output phase imbalance (phase) | at most 7 deg | 1.06 deg (tt) | 0.975 deg (tt) | not modelled |
| phase imbalance with mismatch (phase_mc) | at most 7 deg | 1.36 deg (tt, 30) | 1.41 deg (tt, 30) | not modelled |
| wake-up, EN to LNA current within 2 % with READY high (wake) | at most 500 ns | 390 ns (ss_cold) | 390 ns (ss_cold) | 389 ns (every corner) |
| READY after the LNA current has settled (ready) | at least 0 ns | 39.6 ns (ss_cold) | 19.2 ns (ss_cold) | 33.8 ns (ss_cold) |
| active power, all supplies (power) | at most 14 mW | 12.7 mW (tt) | 12.7 mW (tt) | not modelled |
| sleep current, CLK running (sleep) | at most 2 uA | 0.344 uA (ff_hot) | 0.364 uA (ff_hot) | not modelled |
| whole circuit, tone gain after READY (main) | at least 12 dB | 17.2 dB (ss_hot) | 17.5 dB (ss_hot) | not modelled |
| amplitude imbalance (amp_imb, stretch) | at most 0.5 dB | 0.0571 dB (ff_hot) | 0.0996 dB (ff_hot) | not modelled |
| S11 (s11_stretch, stretch) | at most -10 dB | -12.8 dB (ff_hot) | -13.2 dB (tt) | not modelled |

Power is judged at tt and sleep current at ff_hot alone. The wake-up of 390 ns is set by the
sequencer's count of 12.5 clock periods from the worst EN phase (doc/sequencer.md), so it barely
moves with the corner.

## Coils

Every coil is a lumped model whose series resistance gives a Q of 10 at 2.44 GHz with its own
inductance. The one-port Q adds the coil's oxide and substrate network and, for the balun, its
coupling capacitors, with the far end or centre tap as stated and the substrate grounded. Figures
are from `make plots` (doc/plots.py, 2026-12-25): the balun's at the nominal wiring corner from its
model in balun/, the others from ngspice .ac of ip/skobal_coil.spice with metal_rc = 0. The
balun's inductances are its L_dc from the balun tool's report (doc/balun.md), and that of Ls end to
end is Im Z / w from `python3 -m balun coilcheck`.

| coil | inductance | series Q | one-port Q at 2.44 GHz |
|---|---|---|---|
| balun primary, P1 to P2, secondary open | 2.809 nH | 10.00 | 4.93 |
| balun secondary, S1 to S2, centre tap and primary open | 9.549 nH | 10.00 | 2.40 |
| load coil Ld (each side), VDDRF end grounded | 5 nH | 10.00 | 7.83 |
| source coil Ls, one half, centre tap grounded | 0.8 nH | 10.00 | 9.84 |
| source coil Ls, end to end, centre tap open | 2.53 nH | 15.8 | 14.45 |

The balun's one-port Q is low because each winding self-resonates near 3.2 GHz (primary 3.24 GHz,
secondary 3.13 GHz at the nominal wiring corner). The load coil loses most to its substrate
network, whose loss grows with the square of the inductance. The coupled halves of Ls give 1 + K
(K = 0.58) times the inductance of two halves for the same resistance, so their series Q end to
end is 15.8.

## Balun loss

The dissipative loss is the power that enters the primary over the power that leaves the secondary
and centre tap, which is the insertion loss with a lossless match at the input. The transducer loss
is the power available from the 50 ohm source over the power in the loads, so it also holds the
mismatch at the input. Both are computed at 2.44 GHz by balun/loss.py from the balun's own network
at the nominal wiring corner.

In the front end, the balun's port voltages come from an .ac run of the whole front end at tt
(benches/band.sp, run by `make plots`), and its port currents from its admittance. The LNA's
differential input impedance follows from the same voltages and currents: 85.6 - j131.6 ohm with
the extracted core and 101.7 - j141.3 ohm with the schematic. The other rows terminate the balun's
three-port (P2 and CT grounded) with 50 ohm at the primary. Cp is the MIM capacitor across the
primary, which completes the input match in the front end.

| termination at 2.44 GHz | dissipative loss | transducer loss | impedance into P1 |
|---|---|---|---|
| in the front end, extracted core, tt | 1.72 dB | 1.91 dB (Cp and mismatch included) | 51.2 + j0.9 ohm |
| in the front end, schematic core, tt | 1.61 dB | 1.78 dB (Cp and mismatch included) | 56.7 + j5.8 ohm |
| LNA input of the extracted core, half of 85.6 - j131.6 ohm per side | 1.72 dB | 1.72 dB | 51.1 + j0.0 ohm |
| 50 ohm at every port (100 ohm differential) | 1.72 dB | 2.61 dB | 26.0 + j24.6 ohm |
| 200 ohm differential (100 ohm per side) | 1.44 dB | 2.28 dB | 35.4 + j36.2 ohm |

The balun's loss adds to the noise figure directly, so it accounts for about 1.7 dB of the 3.89 dB
noise figure at tt (extracted core). The 50 ohm termination is the one in which "Analysis and
Modeling of Broadband CMOS Monolithic Balun up to Millimeter-Wave Frequencies" (Xia, Wang, Wu, Li;
Chinese Journal of Semiconductors, 2008) measures its baluns. Its section 4 gives their S21 and S31
only as plotted curves, so no number is compared here. The 200 ohm termination is that of "Design
and Fabrication of a Compact GaAs IPD Balun" (Abrokwah et al.), whose 2:4-turn balun in thick gold
on GaAs, tuned by input and output capacitors, measures 0.91 dB at 2.48 GHz (section IV), against
the 1.44 dB dissipative loss here.

## Changes from the original balun

The balun follows the model of the paper by Xia et al. cited above (section 3), whose baluns are
made in a 0.13 um eight-metal CMOS process. Its 1:2 balun has an outer diameter of 300 um, 10 um
tracks and 2 um spacing, and operates above 30 GHz (section 4).

| | original 1:2 balun | skobal_balun | reason |
|---|---|---|---|
| top metals | an eight-metal stack with thicker top metals | met5 (1.26 um) strapped by met4 (0.845 um) | SKY130's top metals are thinner, so every track is strapped and widened (28 um primary, 20 um secondary) to keep the loss down |
| size | 1:2 turns, 300 um outer diameter | 2:4 turns, 550 um outer diameter | re-sized for 2.4 GHz, where the gate match needs about 2.8 nH in the primary and 3 nH in each secondary half |
| ground shield | none | none | as in the original, a patterned shield's capacitance would lower the self-resonance, which is already under its 4.5 GHz target here, so the oxide, substrate and eddy parts of the model carry the substrate's loss |
| parameters | from formulas and from fits to measured S-parameters | computed from the geometry and the kit's Magic tech file by formulas alone | no measured S-parameters exist for this coil, so R11 is set by the skin-effect resistance at 2.44 GHz and the mutuals come from Greenhouse sums |

## Curves

Every curve is at tt, from the runs that `make plots` (doc/plots.py, 2026-12-25) makes: `signoff sim
signoff/skobal.toml BENCH --corner tt --samples 0` for rf, noise and whole, once with the extracted
core (solid) and once with `--schematic` (dashed). The band curves come from benches/band.sp, which
doc/plots.py runs in ngspice under the corner header, cells and start-up file of that rf run, so it
simulates the same netlists. At 2.44 GHz it gives the rf and noise benches' own figures (gain
17.99 dB and NF 3.89 dB extracted, 17.71 dB and 3.65 dB schematic). No curve comes from the model.

![gain and S11](skobal_rf.png)

Gain from the available input voltage to the differential output, and S11, from 2.3 to 2.6 GHz
(benches/band.sp, extracted core and schematic, tt). The shaded band is 2.40 to 2.48 GHz, and the
dotted lines are the 12 dB and -8 dB limits. S11 is at most -12.3 dB over the whole sweep
(extracted core at 2.6 GHz).

![noise figure](skobal_nf.png)

Noise figure with the balun's loss included, from 2.3 to 2.6 GHz (benches/band.sp, .noise,
extracted core and schematic, tt): 3.66 to 4.17 dB extracted, against the 6 dB limit.

![wake-up](skobal_wake.png)

Wake-up from settled sleep in the whole circuit (bench whole, transient, extracted core and
schematic, tt): EN, READY and the LNA current (the current from VDDRF). The small step near 140 ns
marks the servo and core enables, three clock periods after the sequencer's synchroniser has taken
EN. READY follows at 389 ns, 85 ns after the LNA current has settled within 2 % (100.6 ns with the
schematic).

## Limitations

- No brown-out is detected after release. Each POR detector latches and switches its bias off once
  every supply has come up, so a supply sag after release neither resets the sequencer nor drops
  READY (doc/bias.md).
- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise figure
  is from .noise of the awake front end with its enables held high, so the noise of the clocked
  parts (sequencer, clock gate and enable buffers) is left out, and the figure is an estimate.
- Magic extracts no inductance, so the balun and every coil are lumped models in every simulation.
  With its substrate network, each single coil's one-port Q at 2.44 GHz is below its series Q of 10
  (Coils).
- The real-number model holds gain and noise figure at 2.44 GHz and the wake-up alone. It starts
  the servo's output at 0 V at enable, where the circuit's op-amp output jumps near its final value,
  so it overstates the cost of a slow op-amp (doc/model.md).
- The following items of signoff/pending are open:
  - Each balun winding self-resonates near 3.2 GHz, under the 4.5 GHz design target.
  - With slow devices, low resistors and capacitors, 1.62 V and -40 C, a crossing outside the
    locked corners, the LNA current stays within 2 % only down to 1.465 V (schematic) and 1.47 V
    (extracted core), above the 1.45 V that row lna_supply allows. The POR releases at 1.548 V
    there, above that point (doc/crossings.md).
  - Sign-off extracts the core's capacitance only. With wiring resistance extracted as well, the
    LNA current falls from 6.55 to 4.30 mA at tt, and the noise figure reaches 6.84 dB at ss_hot,
    over the 6 dB limit (doc/core.md, Resistance extraction).
