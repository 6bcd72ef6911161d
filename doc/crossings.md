# Crossings

The locked corners pair slow devices with a low supply and fast devices with a high supply, and move
the kit's resistors and capacitors with the devices. The crossings pair them the other way, so that a
block which only works because its worst cases never meet is found. Each block's shortest bench was
run once at the crossings below, on the schematic, and again on the extracted core once it was drawn
(Extracted core, at the end). The runs are not part of CI.

| crossing | devices | supply (V) | temperature (C) | kit res and cap | metal_rc |
|---|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 | -40 | high | 1 |
| ff_lv_hot | ff | 1.62 | 85 | low | -1 |
| ff_lv_cold | ff | 1.62 | -40 | low | -1 |
| fs_lv_cold | fs | 1.62 | -40 | typical | 0 |
| fs_lv_hot | fs | 1.62 | 85 | typical | 0 |
| sf_lv_cold | sf | 1.62 | -40 | typical | 0 |
| sf_lv_hot | sf | 1.62 | 85 | typical | 0 |
| ff_rchi_lv_hot | ff | 1.62 | 85 | high | 1 |
| ff_rchi_lv_cold | ff | 1.62 | -40 | high | 1 |
| ff_rchi_hv_hot | ff | 1.98 | 85 | high | 1 |
| ss_rclo_lv_cold | ss | 1.62 | -40 | low | -1 |
| ss_rclo_lv_hot | ss | 1.62 | 85 | low | -1 |
| ss_rclo_hv_hot | ss | 1.98 | 85 | low | -1 |

The first seven are the supply and temperature crossings, and every bench runs at all of them. The
last six put the passives against the transistors. Each bench runs at two of them, the supply and
temperature chosen as the worst for its block:

| bench | block | ff devices, res and cap high | ss devices, res and cap low | why |
|---|---|---|---|---|
| rf, noise | LNA with balun | ff_rchi_lv_hot | ss_rclo_lv_hot | gain and noise are worst hot, headroom at the low supply |
| loop | servo | ff_rchi_hv_hot | ss_rclo_lv_cold | fast devices at the high supply for the phase margin, slow and cold for the op-amp's input range |
| startup | reference | ff_rchi_hv_hot | ss_rclo_lv_cold | start-up branch's share of IREF at the high supply, slow start cold |
| por_trip | POR | ff_rchi_lv_hot | ss_rclo_lv_cold | the trip against the release supply, and cold for the lowest trip |
| linereg | LNA bias supply point | ff_rchi_lv_cold | ss_rclo_lv_cold | the 2% supply point is highest cold |
| servo_step | servo wake | ff_rchi_lv_cold | ss_rclo_lv_cold | the settling is slowest cold with the least IREF |
| sleep | control in kit cells | ff_rchi_hv_hot | ss_rclo_hv_hot | leakage is largest hot at the high supply |
| whole | the IP | ff_rchi_lv_cold | ss_rclo_lv_cold | the READY margin is least cold |

## Running the crossings

`make crossings` runs `benches/crossings.py`. The script writes its own configuration into
`build/crossings/crossings.toml`, with the cells, benches and `[spice]` settings of
`signoff/skobal.toml`, the crossings as its corners, and those rows of both sign-off files that hold
at every corner and have no samples. It includes no locked file. It then runs
`signoff sim build/crossings/crossings.toml BENCH --corner ... --samples 0 -j 2` for each bench and
collects every printed figure into `build/crossings/figures.csv`. `--only rf,noise` runs some
benches, and `--jobs 1` runs one simulation at a time.

The balun is the nominal lumped model in `ip/skobal_balun.spice` (the balun tool's RC corner nom),
and the coils in `ip/skobal_coil.spice` have no wiring corner either. metal_rc therefore changed
nothing in these runs, and the wiring corner is that of the kit's own devices alone.

## Results

Every figure below is from one run, `make crossings` on 2026-12-25, on the schematic, with the
POR as sized after rows 18 to 21 of Design failures. Each table lists every crossing its bench
ran at, and a last line with the limits of the rows that hold at every corner. The sleep limit
is judged at ff_hot only and is shown for scale.

### rf

| crossing | gain (dB) | S11 (dB) | phase imbalance (deg) | amplitude imbalance (dB) | LNA current (mA) |
|---|---|---|---|---|---|
| ss_hv_cold | 17.9 | -16.58 | 0.926 | 0.07 | 5.048 |
| ff_lv_hot | 18.17 | -16.78 | 1.342 | 0.148 | 8.508 |
| ff_lv_cold | 18.64 | -16.56 | 1.529 | 0.145 | 6.23 |
| fs_lv_cold | 18.33 | -17.34 | 1.209 | 0.103 | 5.464 |
| fs_lv_hot | 18.3 | -17.5 | 1.114 | 0.0975 | 7.428 |
| sf_lv_cold | 18.18 | -17.37 | 1.181 | 0.107 | 5.591 |
| sf_lv_hot | 18.09 | -17.43 | 1.081 | 0.103 | 7.377 |
| ff_rchi_lv_hot | 16.74 | -13.65 | 0.743 | 0.0873 | 5.81 |
| ss_rclo_lv_hot | 19.1 | -16.21 | 1.52 | 0.122 | 9.737 |
| limit | at least 12 | at most -8 | at most 7 | at most 0.5, stretch |  |

### noise

| crossing | NF (dB) |
|---|---|
| ss_hv_cold | 3.018 |
| ff_lv_hot | 3.781 |
| ff_lv_cold | 2.483 |
| fs_lv_cold | 2.83 |
| fs_lv_hot | 4.052 |
| sf_lv_cold | 2.75 |
| sf_lv_hot | 3.948 |
| ff_rchi_lv_hot | 4.478 |
| ss_rclo_lv_hot | 3.666 |
| limit | at most 6.0 |

### loop

| crossing | phase margin (deg) | gain margin (dB) | crossover (MHz) | error zero crossings |
|---|---|---|---|---|
| ss_hv_cold | 83.89 | 19.66 | 29.67 | 1 |
| ff_lv_hot | 74.49 | 20.37 | 34.31 | 1 |
| ff_lv_cold | 74.43 | 19.67 | 38.02 | 1 |
| fs_lv_cold | 76.3 | 19.84 | 31.68 | 1 |
| fs_lv_hot | 76.43 | 20.23 | 29.52 | 1 |
| sf_lv_cold | 78.47 | 19.51 | 28.78 | 1 |
| sf_lv_hot | 78.17 | 19.74 | 29.67 | 1 |
| ff_rchi_hv_hot | 81.23 | 19.85 | 26.17 | 1 |
| ss_rclo_lv_cold | 74.37 | 19.36 | 31.02 | 1 |
| limit | at least 45 |  |  | exactly 1 |

### startup

| crossing | IREF (uA) | IREF against warm (%) | start-up share (%) | EN to IREF in 2% (ns) |
|---|---|---|---|---|
| ss_hv_cold | 10.8 | 0.000377 | 0.897 | 99.08 |
| ff_lv_hot | 19.19 | 9.74e-06 | 0.258 | 69.55 |
| ff_lv_cold | 14.21 | 1e-06 | 0.331 | 84.47 |
| fs_lv_cold | 12.19 | 5.95e-05 | 0.407 | 90.11 |
| fs_lv_hot | 16.45 | 9.13e-06 | 0.3 | 70.03 |
| sf_lv_cold | 12.01 | 2.19e-06 | 0.303 | 103.1 |
| sf_lv_hot | 16.03 | 4.81e-05 | 0.236 | 89.02 |
| ff_rchi_hv_hot | 13.22 | 0.000138 | 0.781 | 91.19 |
| ss_rclo_lv_cold | 15.73 | 2.57e-05 | 0.247 | 85.8 |
| limit | at least 1 | at most 2 | at most 1 |  |

### por_trip

| crossing | least trip (V) | greatest trip (V) | current while watching (uA) |
|---|---|---|---|
| ss_hv_cold | 1.54 | 1.54 | 57.82 |
| ff_lv_hot | 1.534 | 1.534 | 65.69 |
| ff_lv_cold | 1.531 | 1.531 | 74.24 |
| fs_lv_cold | 1.53 | 1.53 | 62.72 |
| fs_lv_hot | 1.53 | 1.53 | 55.68 |
| sf_lv_cold | 1.545 | 1.545 | 65.66 |
| sf_lv_hot | 1.535 | 1.535 | 59.05 |
| ff_rchi_lv_hot | 1.519 | 1.519 | 50.56 |
| ss_rclo_lv_cold | 1.548 | 1.548 | 75.05 |
| limit | at least 1.45 | at most 1.6 |  |

### linereg

| crossing | 2% supply point (V) | LNA current (mA) |
|---|---|---|
| ss_hv_cold | 1.445 | 5.048 |
| ff_lv_hot | 1.33 | 8.508 |
| ff_lv_cold | 1.29 | 6.23 |
| fs_lv_cold | 1.31 | 5.464 |
| fs_lv_hot | 1.36 | 7.428 |
| sf_lv_cold | 1.405 | 5.591 |
| sf_lv_hot | 1.275 | 7.377 |
| ff_rchi_lv_cold | 1.23 | 4.255 |
| ss_rclo_lv_cold | 1.465 | 7.371 |
| limit | at most 1.45 |  |

### servo_step

| crossing | settling from SERVO_EN (ns) | READY margin (ns) | LNA current (mA) | error against 448 IREF (%) |
|---|---|---|---|---|
| ss_hv_cold | 193.2 | 56.82 | 5.048 | 4.105 |
| ff_lv_hot | 103.1 | 146.9 | 8.508 | 1.745 |
| ff_lv_cold | 126.5 | 123.5 | 6.23 | 2.582 |
| fs_lv_cold | 149.0 | 101.0 | 5.464 | 0.282 |
| fs_lv_hot | 123.1 | 126.8 | 7.428 | 0.228 |
| sf_lv_cold | 167.4 | 82.58 | 5.591 | 3.214 |
| sf_lv_hot | 142.5 | 107.5 | 7.377 | 2.017 |
| ff_rchi_lv_cold | 187.5 | 62.52 | 4.255 | 2.525 |
| ss_rclo_lv_cold | 131.1 | 118.9 | 7.371 | 3.358 |
| limit |  | at least 0 |  |  |

### sleep

| crossing | sleep current (uA) |
|---|---|
| ss_hv_cold | 0.0057 |
| ff_lv_hot | 0.202 |
| ff_lv_cold | 0.00973 |
| fs_lv_cold | 0.0133 |
| fs_lv_hot | 0.185 |
| sf_lv_cold | 0.0208 |
| sf_lv_hot | 0.0473 |
| ff_rchi_hv_hot | 0.343 |
| ss_rclo_hv_hot | 0.029 |
| limit | at most 2 (ff_hot) |

### whole

| crossing | wake (ns) | READY margin (ns) | final LNA current (mA) | active power (mW) | tone gain (dB) |
|---|---|---|---|---|---|
| ss_hv_cold | 389.4 | 39.68 | 5.048 | 10.78 | 17.93 |
| ff_lv_hot | 389.4 | 134.9 | 8.508 | 14.9 | 18.19 |
| ff_lv_cold | 389.4 | 116.6 | 6.23 | 10.9 | 18.67 |
| fs_lv_cold | 389.6 | 87.23 | 5.464 | 9.559 | 18.35 |
| fs_lv_hot | 389.5 | 112.5 | 7.428 | 13 | 18.32 |
| sf_lv_cold | 389.5 | 80 | 5.591 | 9.729 | 18.2 |
| sf_lv_hot | 389.4 | 97.68 | 7.377 | 12.87 | 18.11 |
| ff_rchi_lv_cold | 389.4 | 43.11 | 4.255 | 7.453 | 17.33 |
| ss_rclo_lv_cold | 389.6 | 116.9 | 7.371 | 12.81 | 19.19 |
| limit | at most 500 | at least 0 |  |  | at least 12 |

## Findings

Every row that holds at every corner was met at every crossing except lna_supply, and the whole
circuit woke, raised READY after the LNA current had settled and amplified its tone at each one.

- The LNA current's 2 % supply point is 1.465 V with ss devices and res and cap low at 1.62 V and
  -40 C, over the 1.45 V of row lna_supply. The requirement that the row stands for still holds
  there, because the POR trip at that crossing is 1.548 V. IREF is 15.9 uA there, against 10.8 uA
  at ss_cold. At 1.45 V the servo's inputs T and VRT sit at 0.49 V, under the op-amp's 0.9 V input
  range, and the reference's cascode MP1c has 0.24 V across it (0.33 V at ss_hv_cold), by a probe
  of the linereg deck that was not kept. Which of the two moves the current was not separated. The
  case cannot be written as a row of signoff/skobal.toml, whose corners have no ss devices with low
  res and cap, so it is listed as an open item.
- The start-up branch takes 0.90 % of IREF with ss devices at 1.98 V and -40 C, against the 1 % of
  row startup_leak. That case is a locked corner moved in supply, so it is kept as row
  startup_leak_hv (ss_cold at 1.98 V).
- The reference settles 99 ns (ss_hv_cold) and 103 ns (sf_lv_cold) after REF_EN, later than the
  sequencer's 93.75 ns from REF_EN to SERVO_EN. The whole bench's READY margin stays 39.7 ns and
  80.0 ns there. The least margin of all crossings, 39.7 ns at ss_hv_cold, is 1.3 ns under that of
  ss_cold.
- The passives against the transistors move the RF rows most. With ff devices and res and cap high
  at 85 C, S11 is -13.7 dB, the gain 16.7 dB and the noise figure 4.48 dB, each the worst of all
  crossings and corners, and each inside its limit.
- The POR trip lies between 1.519 V and 1.548 V at the crossings, and at least 83 mV above the 2 %
  supply point wherever both benches ran at the same crossing.

## Extracted core

The same script was run a second time, with `python3 benches/crossings.py --jobs 4`, once the core
was drawn (2026-12-25, the layout before the gate bars of Design failures row 27). Every bench there
simulated the extracted core, with capacitance only, and the balun and coil models followed each
crossing's metal_rc. The reference, the POR and the control stay schematics. The worst figure of each
bench over its nine crossings:

| figure | worst | crossing | limit |
|---|---|---|---|
| gain, rf (dB) | 16.36 | ff_rchi_lv_hot | at least 12 |
| S11, rf (dB) | -12.14 | ff_rchi_lv_hot | at most -8 |
| phase imbalance, rf (deg) | 0.958 | sf_lv_cold | at most 7 |
| amplitude imbalance, rf (dB) | 0.115 | ff_lv_hot | at most 0.5 (stretch) |
| noise figure, noise (dB) | 5.09 | ff_rchi_lv_hot | at most 6.0 |
| servo phase margin, loop (deg) | 68.7 | ff_lv_cold | at least 45 |
| servo error zero crossings, loop | 1 | every crossing | exactly 1 |
| IREF after a start, startup (uA) | 10.8 | ss_hv_cold | at least 1 |
| start-up branch share of IREF, startup (%) | 0.898 | ss_hv_cold | at most 1 |
| POR trip, least, por_trip (V) | 1.519 | ff_rchi_lv_hot | at least 1.45 |
| POR trip, greatest, por_trip (V) | 1.548 | ss_rclo_lv_cold | at most 1.6 |
| LNA current's 2 % supply point, linereg (V) | 1.47 | ss_rclo_lv_cold | at most 1.45, missed |
| READY margin, servo_step (ns) | 49.7 | ff_rchi_lv_cold | at least 15 |
| sleep current, sleep (uA) | 0.363 | ff_rchi_hv_hot | at most 2 (ff_hot only) |
| wake-up, whole (ns) | 389.6 | ss_rclo_lv_cold | at most 500 |
| READY margin, whole (ns) | 16.8 | ss_hv_cold | at least 0 |
| tone gain after READY, whole (dB) | 17.0 | ff_rchi_lv_cold | at least 12 |

The one miss is the same as on the schematic, 1.47 V against 1.465 V there, and is listed in
signoff/pending. The READY margin at ss_hv_cold falls from 39.7 ns on the schematic to 16.8 ns, the
same loss that the op-amp's bias node costs at ss_cold on the extracted core (Design failures row 26).
The run took 1411 s on four jobs, and its figures are in `build/crossings/figures.csv` of that run.

## Crossings in CI

signoff/skobal_cross.toml carries the crossings that a row needs as corners of its own, beside the
four locked corners, and runs the shortest bench of each such row there. Its rows have the limits
of signoff/skobal.toml and are judged at the crossings alone, since signoff/skobal.toml judges the
locked corners. The core is the extracted layout with capacitance only.

| crossing | benches | rows | why |
|---|---|---|---|
| ss_rclo_lv_cold | linereg, por_trip | lna_supply, por_trip, por_trip_hi | the 2 % supply point missed its limit here, and the POR trip is highest |
| ss_hv_cold | linereg | lna_supply | the 2 % supply point is next highest here (1.445 V on the schematic) |
| ff_rchi_lv_hot | rf, noise, por_trip | gain, s11, phase, nf, amp_imb and s11_stretch (stretch), por_trip, por_trip_hi | gain, S11 and noise figure are worst here of every corner and crossing, and the POR trip is lowest |

The figures of the final CI run of signoff/skobal_cross.toml are in doc/results.md.

The whole bench is left out although its READY margin is least at ss_hv_cold (16.8 ns on the
extracted core, against 19.2 ns at ss_cold), because it takes minutes a corner. Row ready still
holds there.

### The LNA current's 2 % supply point

Row lna_supply missed at ss_rclo_lv_cold with the VRT diode MP0b of eight units: 1.47 V on the
extracted core. Development decks at that crossing, every block as its schematic, swept one supply at a time with the others held at 1.62 V:

| swept | held at 1.62 V | 2 % supply point (V) |
|---|---|---|
| every supply (the linereg bench) | none | 1.465 |
| the reference's VDDA (IREF within 2 %) | the rest | 1.205 |
| VDDRF | VDDA | 1.205 |
| VDDA | VDDRF | 1.455 |
| VDDA | VDDRF and the op-amp's supply | 1.445 |
| VDDA | VDDRF and the source of the cascode gate VCAS | 1.225 |

The reference is not the cause. VCAS follows VDDA, so the pair's drain D1 and the replica's DR fall
with it. At 1.45 V on every supply T is 0.487 V, VRT 0.481 V, DR 0.419 V and D1 0.487 V, so the
replica's cascode M3r works in triode with 0.07 V across it and does not copy the pair's VDS. The
op-amp's tail node is at 4.7 mV (64 mV at 1.62 V). IREF moves by 0.3 %.

Three changes were tried on development copies of the core (schematic, linereg at ss_rclo_lv_cold):

| change | 2 % supply point (V) |
|---|---|
| MP0b twice as wide (W 64, 16 fingers), so VRT and T sit higher | 1.41 |
| M3r in the low-Vt NMOS | 1.47 |
| M3, M4 and M3r in the low-Vt NMOS | 1.46 |

With the first, the same decks gave 1.265, 1.365, 1.24, 1.375 and 1.395 V at tt, ss_cold, ss_hot,
ff_hot and ss_hv_cold, the servo's phase margin moved by under 2 degrees, and the LNA current fell
by 1.3 % at tt and 2.2 % at ff_hot. That change is in the core: MP0b has sixteen units, drawn in the
bias mirror's row. On the extracted core the linereg bench gives 1.41 V at ss_rclo_lv_cold and
1.395 V at ss_hv_cold (development runs of `signoff sim signoff/skobal_cross.toml linereg`), and
1.265 to 1.385 V at the locked corners.
