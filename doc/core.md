# skobal_core layout

The LNA pair, the cascodes, the replica, the bias mirror and the servo op-amp are drawn by one Magic
script, layout/skobal_core.tcl, from the kit's device generators (the MOSFET, poly resistor and MIM
generators of the sky130A Magic setup, and its via and guard-ring helpers). `make layout` runs it in
batch and writes build/layout/skobal_core.gds, which every bench of signoff/skobal.toml simulates
after extraction. The circuit is described in "Bias: the reference, the servo op-amp and the
power-on reset". The GDS holds one cell for each device group, placed in the top cell `skobal_core`.

![skobal_core layout](skobal_core.png)

The picture is made by `make layout-plot` (layout/plot.py, KLayout with the kit's layer colours).

## Floorplan

The device groups stand in two rows, one on each side of a single routing channel. Groups in the
upper row sit on the channel with their lower edge, groups in the lower row hang from it with their
upper edge. The RF devices are at the left end, where the upper and lower halves of the pair and of
the cascodes face each other across the channel. The bias mirror, the VRT mirror and the op-amp
follow in the middle, and the large capacitors fill the right end.

| upper row, left to right | lower row, left to right |
|---|---|
| Cex1 (INP to SP) | Cex2 (INN to SN) |
| M1r with a dummy on each side | M3r |
| upper half of M1/M2 | lower half of M1/M2 |
| upper half of M3/M4 | lower half of M3/M4 |
| Rq1 | Rq2 |
| Rr | Mcz, Mia, Mic, MSB |
| bias mirror: MP0, MP1, MP2, MPx, MP0b | op-amp bias: MB, M5, M7 |
| MPoff, MPoffb, MIP, MSX | VRT mirror: MNx, MNy |
| RT, Cpg | op-amp input pair M1, M2 |
| Mib and Mid, Mcs, header MH | op-amp load M3, M4, M6 |
| Riso | RZ, CC |
| Cct (eight plates in four columns) | Rcm |
| Ccas (four plates in two columns) | Mct and MSO, MIN |

The first five groups of the two rows have equal widths, so the pair and the cascodes line up across
the channel. The op-amp's bias and the VRT mirror sit under the bias mirror because the op-amp's
bias node IB (about 2 pF of gates, charged by one IREF after SERVO_EN) sets much of the wake-up
time, and every femtofarad of wiring on IB and IREF delays READY's margin (Design failures, row 26).

## Device groups and common-centroid patterns

A MOS group is a row of units from the kit's MOSFET generator (no ring of its own), each unit with its
own diffusion and its own gate, drain and source nets. All units of a group have one finger width.
Matched devices are split into units and interleaved. Dummies at the ends of a row have gate, drain
and source on the group's supply, and LVS drops them as shorted devices.

| group | unit | pattern, left to right (d = dummy) |
|---|---|---|
| M1/M2 (A = M1, B = M2) | 16 fingers of 5 um, L 0.15 um | upper row d A B B A d, lower row d B A A B d |
| M3/M4 (C = M3, D = M4) | 12 fingers of 5 um, L 0.25 um | upper row d C D D C d, lower row d D C C D d |
| bias mirror | one finger of 4 um, L 1 um | d b 1 b 1 b 2 1 b 0 1 b x 1 b 1 b 1 b d (0 = MP0, 1 = MP1, 2 = MP2, x = MPx, b = MP0b) |
| VRT mirror (x = MNx, y = MNy) | two fingers of 4 um, L 2 um | d y y y y x y y y y d |
| op-amp bias (B = MB, 5 = M5, 7 = M7) | two fingers of 4 um, L 2 um | d 7 7 5 7 7 5 7 B 7 5 7 7 5 7 7 d |
| op-amp input pair (1 = M1, 2 = M2) | four fingers of 5 um, L 1 um | d 1 2 2 1 d |
| op-amp load (3 = M3, 4 = M4, 6 = M6) | two fingers of 5 um, L 1 um | d 6 6 6 6 6 3 4 4 3 6 6 6 6 6 d |

The pair's, the replica's and the cascodes' fingers are shorter than 0.26 um, so the kit generator
contacts their gates at alternate ends of the fingers. The script joins the finger ends of each such
NMOS unit with a poly bar at the height of the contact pads, on both sides, and places a poly contact
and a first-metal via on every finger in both bars. The gate rails above and below the row pick up
both bars. W, L, the finger count and the diffusion are those of the generator, so the schematic's
sizes are unchanged.

The pair is a two-dimensional common centroid: each device has two units in each row, mirrored about
the middle of the row, and the rows are mirror images of each other. M1r, the replica of one side at
1/32, stands directly beside the pair's upper half with a dummy on each side, and M3r below it. The
bias mirror's pattern puts MP0 next to the middle with MP1 and MP0b spread around it. MP1 and MP0b
have their centroids within 0.3 unit of the row's middle. Resistors and MIMs are single devices from
their generators, except Ccas and Cct, whose plates are limited to 30 x 30 um.

## Routing

Every group carries horizontal second-metal rails, one for each net of its drains and sources
(across the strips, with first vias where a strip belongs to that net), one above the gate contacts
for each gate net (and one below where the generator splits the gate contacts of short fingers), and
one on the guard ring's side that faces the channel. A rail runs only from its first via to its last.
It is reached by a vertical third-metal strap, 0.5 um wide, placed on a 1 um grid as near the
rail's middle as a free position allows: even positions in the upper row and odd positions in the
lower row, so straps from the two rows never meet in the channel. The RF nets (INP, INN, SP, SN, D1,
D2, OUTP, OUTN) get a strap for each unit, with two-cut vias at both ends and on the gate stubs, to
keep their series resistance low.

Rcm's end contacts are 40 um wide and carry the pair's whole current. Each end has a first via
every 5 um (eight an end), and every via gets its own strap to the channel, as on the RF nets.

Each net is one fourth-metal track in the channel, as long as its straps' span. Tracks are packed
left edge first, with 2 um between the ends of tracks that share a lane. The supplies are 2 um wide,
the RF nets and LSCT 1.5 um and the rest 0.6 um. MIM top plates leave by a fourth-metal tab to the
left of the plate, and bottom plates by a strap from their own third metal.

Every port of `skobal_core` is labelled on its track in the top cell, and so are T and VRT, which
the loop bench probes.

## Guard rings

Every group has its own ring, drawn on the ring's centre line with the kit's guard-ring helper, with
first metal along the side that faces the channel. NMOS groups and resistors have a p-tap ring tied to
VSS. PMOS groups have an n-tap ring in their own n-well, tied to the devices' bulk: VDDA for the
mirror, the switches and the header, VDDI for the op-amp's low-Vt load, which sits behind the header.

## Results

From `signoff run signoff/skobal_core.toml -j 2` on this layout (the whole configuration, DRC, LVS,
extraction, the loop bench at four corners and the planted fault), whose verdict is SIGNOFF PASS:

| check or figure | result |
|---|---|
| drc (KLayout deck and Magic's full rules) | pass, 0 errors |
| lvs (Magic and netgen) | pass |
| area (skobal_core.area_um2) | 56832 um^2 (539 x 105 um) |
| extracted wiring capacitance (skobal_core.wiring_fF) | 2370 fF |
| servo_pm, extracted core | 72.9 / 75.6 / 75.3 / 69.1 deg (tt / ss_cold / ss_hot / ff_hot), at least 45 |
| fault layout_pair_finger | caught by lvs |

The extracted core (parasitics "c") inside the whole front end, each bench at tt (`signoff sim
signoff/skobal.toml BENCH --corner tt -j 1`), against the schematic's figures at tt from the
schematic run that the README names. Every row but the last is from this layout. The powerup row is from the layout before the
gate bars and Rcm's straps, because that bench (over 20 minutes a run) was not repeated.

| figure | schematic | extracted core | budget for the extracted core |
|---|---|---|---|
| voltage gain at 2.44 GHz, rf (dB) | 17.7 | 18.0 | at least 16 |
| noise figure at 2.44 GHz, noise (dB) | 3.65 | 3.89 | at most 5.0 |
| S11, 2.40 to 2.48 GHz, rf (dB) | -13.9 | -13.2 | at most -12 |
| output phase imbalance, rf (deg) | 1.06 | 0.97 | at most 4 |
| phase imbalance, worst of 30 mismatch samples, rf (deg) | 1.36 | 1.41 | at most 4 |
| amplitude imbalance, rf (dB) | 0.049 | 0.089 | |
| LNA current, rf (mA) | | 6.55 | |
| wake-up, whole (ns) | 389 | 389 | at most 450 |
| READY after settling, whole (ns) | 100.6 | 85.0 | at least 20 |
| active power, whole (mW) | 12.7 | 12.7 | at most 13.3 |
| final LNA current, whole (mA) | 6.55 | 6.55 | |
| servo phase margin, loop (deg) | 78.7 | 72.9 | at least 55 |
| READY after settling on supply ramps, powerup (ns) | 99.2 | 85.8 | at least 0 (row powerup_ready) |

The same benches at the other corners on the extracted core (`signoff sim signoff/skobal.toml BENCH
--corner CORNER`). The schematic's worst corners were ss_hot for the noise figure and ss_cold for
S11 and READY. The powerup row is from the layout before, the rest from this layout.

| figure | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| voltage gain, rf (dB) | 17.6 | 17.5 | 18.7 |
| noise figure, noise (dB) | 3.59 | 5.00 | 3.61 |
| S11, rf (dB) | -13.5 | -13.6 | -15.0 |
| phase imbalance, rf (deg) | 0.67 | 0.64 | 0.65 |
| phase imbalance, worst of 30 mismatch samples, rf (deg) | 1.37 | 1.14 | 0.88 |
| READY after settling, whole (ns) | 19.5 | | |
| READY after settling on supply ramps, powerup (ns) | 30.1 | | |
| sleep current with CLK running, sleep (uA) | | | 0.364 |

Two budgets for the extracted core are missed at the slow corners. READY's margin at ss_cold is
19.5 ns against 20 ns (19.2 ns in the latest CI run, whose whole bench lets the restart after the
short EN-low pulse run 1.2 us, so that its final current is averaged over a later window), and the noise figure at ss_hot is 5.002 dB against 5.0 dB. The same tools on
the layout before gave 19.7 ns and 4.98 dB (a configuration in build/ that points at its GDS,
parasitics "c"), so the gate bars and Rcm's straps cost 0.2 ns and 0.02 dB. The figures recorded
earlier for that layout (20.3 ns, 4.61 dB, and at tt 18.2 dB of gain and -16.3 dB of S11) were made
with the balun of 35 and 28 um tracks, before its winding network of equations (1) to (3)
("skobal_balun: the transformer balun and its lumped model", section "In the front end"). With
the present balun the same layout gives 18.0 dB and -13.3 dB at tt. The powerup rows date from
those earlier runs.

The main extracted wiring loads, summed over every capacitor of the net in the extracted netlist:

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| INP | 109 | INN | 106 |
| SP | 130 | SN | 125 |
| D1 | 150 | D2 | 155 |
| OUTP | 72 | OUTN | 66 |
| T | 92 | VRT | 150 |
| IREF | 32 | IB | 78 |
| VG | 62 | VGO | 155 |
| CT | 348 | VCAS | 375 |
| LSCT | 41 | | |

Of these, INP and INN couple 11 fF to each other and 35 to 37 fF each to their own source. The gate
bars add 6 to 8 fF to INP and INN and 12 fF to VCAS, and Rcm's straps add 19 fF to LSCT. Magic also
extracts about 36 fF between the plates of every 20 x 20 um MIM in the kit generator's own cell (45 fF
for the 20 x 25 um Cpg), which is most of CT's, VCAS's and VRT's figure.

### Resistance extraction

Sign-off extracts capacitance only. With parasitics = "rc" (a configuration in build/ that differs
from signoff/skobal.toml only in that key and in the GDS it points at), Magic adds a resistor network
of about 19,000 elements, and the noise figure misses its 6.0 dB limit. The three layouts compared
are the one before the change, the same with gate bars only, and this one (gate bars and Rcm's
straps). Every rc figure is from the noise bench or from the rf bench without its mismatch samples
(`--samples 0`), at the corner shown.

| figure | corner | c, before | c, this layout | rc, before | rc, gate bars | rc, this layout |
|---|---|---|---|---|---|---|
| noise figure, noise (dB) | tt | 3.88 | 3.89 | 6.20 | 6.00 | 5.54 |
| noise figure, noise (dB) | ss_hot | 4.98 | 5.00 | 7.55 | 7.36 | 6.84 |
| voltage gain, rf (dB) | tt | 18.0 | 18.0 | 14.1 | 14.2 | 15.2 |
| S11, rf (dB) | tt | -13.3 | -13.2 | -12.2 | -12.0 | -12.8 |
| phase imbalance, rf (deg) | tt | 0.94 | 0.97 | 1.68 | 1.69 | 1.71 |
| LNA current, rf (mA) | tt | 6.55 | 6.55 | 3.38 | 3.38 | 4.30 |
| voltage gain, rf (dB) | ss_hot | | | 13.8 | 13.8 | 14.8 |
| S11, rf (dB) | ss_hot | | | -12.4 | -12.2 | -13.0 |
| phase imbalance, rf (deg) | ss_hot | | | 1.54 | 1.57 | 1.54 |
| LNA current, rf (mA) | ss_hot | | | 3.59 | 3.59 | 4.49 |

Most of the loss with "rc" is a loss of bias current, not the gate's thermal noise. The servo sets
VG so that the replica sinks 7 IREF, and Rr is 64 times Rcm plus the half coil, so that M1r sees the
pair's source voltage. Wiring in series with Rcm, which the replica does not copy, lowers the pair's
current and with it the gain. The resistances below are read from the rc netlists, with
every terminal of the named devices joined into one node.

| path | before (ohm) | this layout (ohm) |
|---|---|---|
| INP to the gates of M1 (INN to M2 alike) | 17.7 | 9.5 |
| SP to the sources of M1 (SN to M2 alike) | 3.3 | 3.3 |
| LSCT to Rcm | 24.8 | 13.5 |
| VSS to Rcm | 27.8 | 17.8 |
| INP to Cex1's top plate (INN to Cex2: 6.8) | 9.1 | 9.1 |
| SP to Cex1's bottom plate (SN to Cex2: 3.4) | 4.8 | 4.8 |

The gate network fell by half, not by four as a distributed gate contacted at both ends would, which
suggests that Magic joins each finger's gate at one point. Of the 13.5 ohm between LSCT and Rcm,
11.5 ohm is a single element between the end's vias and the resistor's terminal. The corresponding
element at Rr's SR end is 218 ohm. The VSS figure runs from the VSS port on its channel track to
Rcm, near the right end of the lower row.

To rank what remains, the noise deck at ss_hot was rerun on this layout's rc netlist with one group
of wiring resistors set to 1 mohm at a time (dev runs of the bench's own deck):

| wiring set to 1 mohm | noise figure at ss_hot (dB) |
|---|---|
| none | 6.84 |
| VSS | 6.44 |
| LSCT | 6.49 |
| SP and SN | 6.41 |
| INP and INN, gates only | 6.59 |
| INP and INN, gates and Cex | 6.26 |
| all | 5.00 |

## Simulation time

The extracted core has one device for every finger (about 430 against 45 in the schematic), so the
benches that hold it run longer. Wall times of `signoff sim signoff/skobal.toml BENCH --corner CORNER
-j 1` on the layout before the gate bars, with one other simulation running on the same machine:

| bench | corner | extracted core (s) | schematic (s) |
|---|---|---|---|
| rf, with its 30 mismatch samples | tt | 83 | |
| noise | tt | 7 | |
| loop | tt | 119 | |
| whole | tt | 93 | |
| whole | ss_cold | 101 | |
| linereg | tt | 50 | |
| powerup | tt | 1457 | 747 |
| powerup (no other simulation running) | ss_cold | 1272 | |
| sleep | ff_hot | 37 | |
| signoff/skobal_core.toml, whole run (loop at four corners, DRC, LVS, fault) | all | 652 | |

The powerup bench (minutes = 30) took 21 to 24 minutes, close to its time-out.

With parasitics "rc" every bench extracts and simulates the resistor network as well. Wall times of
the runs in the resistance tables above, on this layout, with one or two other simulations of this
configuration and other users' runs on the machine:

| bench | corner | "c" (s) | "rc" (s) |
|---|---|---|---|
| noise | tt | 8 | 43 |
| noise | ss_hot | 7 | 40 |
| rf, nominal only | tt | 7 | 69 |
| rf, nominal only | ss_hot | | 54 |
| rf, with its 30 mismatch samples | tt | 85 | |
| loop | tt | 231 | |
| whole | ss_cold | 123 | |
| signoff/skobal_core.toml, whole run, `-j 2` | all | 369 | |

An rc run of rf with its mismatch samples was stopped during its ninth sample. The samples took 19
to 41 s each, so the whole run would take about 15 minutes. The loop and whole benches were not run with
"rc".

## Planted fault

tests/faults/layout_pair_finger.patch draws one finger of M1 on M2's nets (the first A unit of the
upper row becomes 15 fingers of M1 and one of M2). The entry layout_pair_finger in
signoff/skobal_core.toml rebuilds the GDS with `make layout` and expects lvs to fail. It does:
M1 is 315 um and M2 325 um in the layout.

## Open items

- Only capacitance is extracted (the configuration's default, parasitics = "c"). With "rc" the noise
  figure of this layout is 5.54 dB at tt and 6.84 dB at ss_hot, over the 6.0 dB limit, and the LNA
  current is 4.30 mA against 6.55 mA at tt (Resistance extraction, above). What remains is the
  VSS path from the port to Rcm, the element at Rcm's ends, the Cex connections, the gate networks
  and the sources, in roughly equal shares. Shorter fingers (2.5 um, 128 of them) would cut the gate
  network's share by about four, but five drain and source rails do not fit across a 2.5 um finger,
  so the pair's rail scheme would have to change. The kit's transistor model has no gate resistance
  (rgatemod = 0) but does contain a source and drain resistance (rdsw), so the source figure is
  partly counted twice. The benches take the ground at the single VSS port on a 540 um track, and the
  top level's VSS connection is not drawn yet.
- READY's margin at ss_cold is 19.2 ns on the extracted core (latest CI run), under the 20 ns budget
  for the drawn core (19.7 ns on the layout before), and no mismatch run of the whole bench has been made on it.
  The noise figure at ss_hot, 5.002 dB, is at its 5.0 dB budget.
- The benches of signoff/skobal.toml were run on the extracted core only where the tables above
  show a figure. The crossings (ss at 1.98 V and -40 C, ff at 1.62 V, fs and sf) were not run on it.
- Antenna and density rules are not checked (signoff's notes), and the core has no LEF.
- The powerup bench's run time on the extracted core was not measured at ss_hot or ff_hot.
