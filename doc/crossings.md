# Crossings

The locked corners pair slow devices with a low supply and fast devices with a high supply, and move
the kit's resistors and capacitors with the devices. The crossings pair them the other way, so that a
block which only works because its worst cases never meet is found. Each block's shortest bench was
run once at every crossing in the table below, on the schematic. The runs are not part of CI.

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

## Running them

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

RESULTS

## Findings

FINDINGS
