# skobal_core layout

The LNA pair, the cascodes, the replica, the bias mirror and the servo op-amp are drawn by one Magic
script, layout/skobal_core.tcl, from the kit's device generators (the MOSFET, poly resistor and MIM
generators of the sky130A Magic setup, and its via and guard-ring helpers). `make layout` runs it in
batch and writes build/layout/skobal_core.gds, which every bench of signoff/skobal.toml simulates
after extraction. The circuit is described in doc/bias.md. The GDS holds one cell for each device
group, placed in the top cell `skobal_core`.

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
time, and every femtofarad of wiring on IB and IREF delays READY's margin (doc/failures.md, row 26).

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

From `signoff run signoff/skobal_core.toml` (the whole configuration, DRC, LVS, extraction, the loop
bench at four corners and the planted fault):

| check or figure | result |
|---|---|
| drc (KLayout deck and Magic's full rules) | pass, 0 errors |
| lvs (Magic and netgen) | pass |
| area (skobal_core.area_um2) | 56832 um^2 (539 x 105 um) |
| extracted wiring capacitance (skobal_core.wiring_fF) | 2329 fF |
| servo_pm, extracted core | 73.0 / 75.6 / 75.3 / 69.6 deg (tt / ss_cold / ss_hot / ff_hot), at least 45 |
| fault layout_pair_finger | caught by lvs |

The extracted core inside the whole front end, each bench at tt (`signoff sim signoff/skobal.toml
BENCH --corner tt -j 1`, on the layout of this revision), against the schematic's figures from the
README's table:

| figure | schematic | extracted core | budget for the extracted core |
|---|---|---|---|
| voltage gain at 2.44 GHz, rf (dB) | 18.3 | 18.2 | at least 16 |
| noise figure at 2.44 GHz, noise (dB) | 3.40 | 3.56 | at most 5.0 |
| S11, 2.40 to 2.48 GHz, rf (dB) | -17.6 | -16.3 | at most -12 |
| output phase imbalance, rf (deg) | 1.15 | 1.03 | at most 4 |
| phase imbalance, worst of 30 mismatch samples, rf (deg) | 1.46 | 1.44 | at most 4 |
| amplitude imbalance, rf (dB) | 0.101 | 0.148 | |
| wake-up, whole (ns) | 389 | 389 | at most 450 |
| READY after settling, whole (ns) | 98.9 | 83.2 | at least 20 |
| active power, whole (mW) | 12.7 | 12.7 | at most 13.3 |
| final LNA current, whole (mA) | 6.55 | 6.55 | |
| servo phase margin, loop (deg) | 78.4 | 73.0 | at least 55 |
| READY after settling on supply ramps, powerup (ns) | 95.8 | 85.8 | at least 0 (row powerup_ready) |

The same benches at the other corners on the extracted core (`signoff sim signoff/skobal.toml BENCH
--corner CORNER`). The schematic's worst corners were ss_hot for the noise figure and ss_cold for
S11 and READY.

| figure | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| voltage gain, rf (dB) | 17.8 | 17.8 | 18.5 |
| noise figure, noise (dB) | 3.28 | 4.61 | 3.66 |
| S11, rf (dB) | -14.9 | -14.9 | -16.7 |
| phase imbalance, rf (deg) | 0.81 | 0.77 | 1.25 |
| phase imbalance, worst of 30 mismatch samples, rf (deg) | 1.49 | 1.25 | 1.47 |
| READY after settling, whole (ns) | 20.3 | | |
| READY after settling on supply ramps, powerup (ns) | 30.1 | | |
| sleep current with CLK running, sleep (uA) | | | 0.365 |

Every budget for the extracted core is met. READY's margin at ss_cold is the tightest, 0.3 ns over
its 20 ns budget.

The main extracted wiring loads, summed over every capacitor of the net in the extracted netlist:

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| INP | 103 | INN | 98 |
| SP | 129 | SN | 125 |
| D1 | 148 | D2 | 153 |
| OUTP | 71 | OUTN | 65 |
| T | 92 | VRT | 150 |
| IREF | 32 | IB | 78 |
| VG | 62 | VGO | 155 |
| CT | 346 | VCAS | 363 |

Of these, INP and INN couple 11 fF to each other and 34 to 35 fF each to their own source. Magic also
extracts about 36 fF between the plates of every 20 x 20 um MIM in the kit generator's own cell (45 fF
for the 20 x 25 um Cpg), which is most of CT's, VCAS's and VRT's figure.

## Simulation time

The extracted core has one device for every finger (about 430 against 45 in the schematic), so the
benches that hold it run longer. Wall times of `signoff sim signoff/skobal.toml BENCH --corner CORNER
-j 1` on this revision, with one other simulation running on the same machine:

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

## Planted fault

tests/faults/layout_pair_finger.patch draws one finger of M1 on M2's nets (the first A unit of the
upper row becomes 15 fingers of M1 and one of M2). The entry layout_pair_finger in
signoff/skobal_core.toml rebuilds the GDS with `make layout` and expects lvs to fail. It does:
M1 is 315 um and M2 325 um in the layout.

## Open items

- Only capacitance is extracted (the configuration's default, parasitics = "c"), so no wire,
  contact or gate resistance is in the figures above. With parasitics = "rc" the noise figure at tt
  was 5.85 dB against 3.56 dB (noise bench, extracted core, one dev run). Magic's resistance network
  put about 17.5 ohm between INP and the pair's gates, mostly the poly of 5 um fingers contacted at
  one end, and about 3.1 ohm between SP and the sources, mostly in the per-finger diffusion
  contacts. The kit's transistor model has no gate resistance (rgatemod = 0) but does contain a
  source and drain resistance (rdsw), so the second figure is partly counted twice. Shorter fingers
  (2.5 um, 128 of them) would cut the gate's share by about four.
- READY's margin at ss_cold is 20.3 ns on the extracted core, just over the 20 ns budget for the
  drawn core, and no mismatch run of the whole bench has been made on it.
- The benches of signoff/skobal.toml were run on the extracted core only where the tables above
  show a figure. The crossings (ss at 1.98 V and -40 C, ff at 1.62 V, fs and sf) were not run on it.
- Antenna and density rules are not checked (signoff's notes), and the core has no LEF.
- The powerup bench's run time on the extracted core was not measured at ss_hot or ff_hot.
