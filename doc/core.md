# skobal_core layout

The LNA pair, the cascodes, the output tank capacitors, the LOW_GAIN network, the replica, the bias
mirror, the servo op-amp and the supply decoupling are drawn by one Magic script, layout/skobal_core.tcl, from the kit's device
generators (the MOSFET, poly resistor and MIM generators of the sky130A Magic setup, and its via and
guard-ring helpers). `make layout` runs it in batch and writes build/layout/skobal_core.gds, which
every bench of signoff/skobal.toml simulates after extraction. The circuit is described in "Bias: the
reference, the servo op-amp and the power-on reset". The GDS holds one cell for each device group,
placed in the top cell `skobal_core`.

![skobal_core layout](skobal_core.png)

The picture is made by `make layout-plot` (layout/plot.py, KLayout with the kit's layer colours).

## Floorplan

The device groups stand in two rows, one on each side of a single routing channel. Groups in the
upper row sit on the channel with their lower edge, groups in the lower row hang from it with their
upper edge. The RF devices form one group of fourteen columns at the left end, mirrored about the
channel: the upper row holds the INP side's Cex, Ct, Rq and output shunt, the lower row the INN
side's, and the pair, the cascodes and Rcm are split evenly between the rows. Each column starts at
the same x in both rows, so the two halves of the pair and of the cascodes line up across the
channel. The LOW_GAIN source capacitor and gate shunt stand left of Cex, with the gate shunt next
to it, so that INP and INN reach only one column further than the pair needs. INP and INN enter at
Rgs, and OUTP and OUTN leave at the right edge of the output shunt.

| column | upper row | lower row |
|---|---|---|
| 1 | Css1 (SP to SCP) | Css2 (SN to SCN) |
| 2 | half of Mss (SCN to SCP) | half of Mss (SCP to SCN) |
| 3 | Mscp | Mscn |
| 4 | Mgs (GP to GN) | |
| 5 | Rgs1a, Rgs1b (INP to GP) | Rgs2a, Rgs2b (INN to GN) |
| 6 | Cex1 (INP to SP) | Cex2 (INN to SN) |
| 7 | Rcm1 to Rcm4 | Rcm5 to Rcm8 |
| 8 | upper half of M1/M2, M1r at its centre | lower half of M1/M2 |
| 9 | upper half of M3/M4 | lower half of M3/M4 |
| 10 | Ct1 (OUTP to VDDRF) | Ct2 (OUTN to VDDRF) |
| 11 | Rq1 | Rq2 |
| 12 | Cos1 (OUTP to OCP) | Cos2 (OUTN to OCN) |
| 13 | Ros1a, Ros1b (OCP to ORP) | Ros2a, Ros2b (OCN to ORN) |
| 14 | Mos1 | Mos2 |

The rest of each row follows from left to right:

| upper row | lower row |
|---|---|
| Rr (eight strips) | M3r |
| LOW_POWER and LOW_GAIN inverters (Mie, Mig and Mij, Mif, Mih and Mik), LOW_GAIN drivers (Mil, Mim), MPs, MNs | Rda, Cda1 and Cda2 (two plates) |
| bias mirror: MP0, MP1, MP1s, MP2, MPx, MP0b | Mcz, Mia, Mic, MSB |
| MPoff, MPoffb, MIP | op-amp bias: MB, M5, M7 |
| RT, Cpg | VRT mirror: MNx, MNy |
| Mib and Mid, Mcs, header MH | op-amp sleep switches: MSV, MSD, MSX |
| Riso | op-amp input pair M1, M2 |
| Cct (eight plates in four columns) | op-amp load M3, M4, M6 |
| Ccas (four plates in two columns) | RZ, CC |
| Rdrf | Mct and MSO, MIN |
| Cdrf1 to Cdrf4 (two columns) | Cda3 and Cda4, Cdrf5 to Cdrf8 (three columns) |

The op-amp's bias and the VRT mirror sit under the bias mirror because the op-amp's bias node IB
(about 2 pF of gates, charged by one IREF after SERVO_EN) sets much of the wake-up time, and every
femtofarad of wiring on IB and IREF delays READY (Design failures, row 26).

## Ports

Every port of `skobal_core` is labelled in the top cell where the level above connects it, and T
and VRT, which the loop bench probes, are labelled on their tracks.

| port | layer | place |
|---|---|---|
| INP, INN | metal4 | left end of their tracks, at Rgs's strap |
| OUTP, OUTN | metal4 | right end of their tracks, at Cos's strap |
| SP, SN | metal4 | their tracks, at the pair's centre |
| LSCT | metal5 | centre of the plate over the Rcm column |
| VSS | metal5 | strap over the VSS track, at the pair's centre |
| VDDRF | metal5 | strap over the VDDRF track, at its left end in the Ct column |
| VDDA, VGO, VG, CT, IREF, SERVO_EN, CORE_EN, LOW_GAIN_EN, LOW_POWER_EN | metal4 | middle of their tracks |

## Device groups and common-centroid patterns

A MOS group is a row of units from the kit's MOSFET generator (no ring of its own), each unit with its
own diffusion and its own gate, drain and source nets. All units of a group have one finger width.
Matched devices are split into units and interleaved. Dummies at the ends of a row have gate, drain
and source on the group's supply, and LVS drops them as shorted devices.

| group | unit | pattern, left to right (d = dummy) |
|---|---|---|
| M1/M2 (A = M1, B = M2, r = M1r) | 16 fingers of 5 um, L 0.15 um (M1r and d: two fingers) | upper row d A B r B A d, lower row d B A d A B d |
| M3/M4 (C = M3, D = M4) | 12 fingers of 5 um, L 0.25 um | upper row d C D D C d, lower row d D C C D d |
| bias mirror | one finger of 4 um, L 1 um | d b s b b b 1 b b b 1 b 2 0 s x b 1 b b b 1 b b b s b d (0 = MP0, 1 = MP1, s = MP1s, 2 = MP2, x = MPx, b = MP0b) |
| VRT mirror (x = MNx, y = MNy) | two fingers of 4 um, L 2 um | d y y y y x y y y y d |
| op-amp bias (B = MB, 5 = M5, 7 = M7) | two fingers of 4 um, L 2 um | d 7 7 5 7 7 5 7 B 7 5 7 7 5 7 7 d |
| op-amp input pair (1 = M1, 2 = M2) | four fingers of 5 um, L 1 um | d 1 2 2 1 d |
| op-amp load (3 = M3, 4 = M4, 6 = M6) | two fingers of 5 um, L 1 um | d 6 6 6 6 6 3 4 4 3 6 6 6 6 6 d |
| Mss | ten fingers of 5 um, L 0.15 um | one unit a row |
| Mgs | five fingers of 4.4 um, L 0.5 um (nfet_03v3_nvt) | one unit |
| Mos1, Mos2 | eight fingers of 5 um, L 0.15 um | one unit each |

The pair is a two-dimensional common centroid: each device has two units in each row, mirrored about
the middle of the row, and the rows are mirror images of each other. M1r, the replica of one side at
1/32, stands at the middle of the upper row, on the pair's centroid in x and one row height from it
in y. The lower row has a dummy of the same size in that place. M3r is a group of its own in the
lower row, just after Rq2.

The pair's, the replica's and the cascodes' fingers are shorter than 0.26 um, so the kit generator
contacts their gates at alternate ends of the fingers. The script joins the finger ends of each such
NMOS unit with a poly bar at the height of the contact pads, on both sides, and places a poly contact
and a first-metal via on every finger in both bars. W, L, the finger count and the diffusion are
those of the generator, so the schematic's sizes are unchanged. The bias mirror's pattern puts MP0
next to the middle with MP1, MP1s and MP0b spread around it. MP1 and MP1s share the seven places
of the replica's units, so the normal mode's mirror is the same. MP1 takes the inner four (centroid
half a unit from MP0's), MP1s the outer two and the one next to MP0 (two thirds of a unit). MPs
(eight fingers of 4 um, L 0.5 um) and MNs (eight fingers of 4 um, L 0.15 um) are groups of their own
just left of the mirror, and the LOW_POWER inverters stand left of MPs. Resistors and MIMs are single devices from their generators, except
Rcm, Rr and the plates of Ccas, Cct, Cdrf and Cda, whose plates are limited to 30 x 30 um.

## Rcm, Rr and the replica's ground

Rcm is eight parallel strips of res_generic_po, 5 um wide and 25 um long, four in each row's
column 2. Rr is eight strips of the same width in series, each 25.51 um long. The extra 2% is 32
times the half coil's DC resistance, so that Rr is 64 Rcm plus 32 times the half coil, as the
replica needs. Because both resistors are made of the same 5 um strips, their heads and contacts
ratio by exactly 64 as well. This holds for Magic's resistance extraction too, which lumps each strip
end into one element.

In each row the strips' LSCT ends face away from the channel. Their pads are joined by a second-metal
bar and stacked through via2, via3 and via4 arrays to a fifth-metal plate, which covers the whole
column and crosses the channel to the other row. LSCT is labelled at the plate's centre. The VSS ends
face the channel, on a second-metal bar with a 2 um third-metal strap for each strip down to the VSS
track.

The replica's ground is taken from Rcm's VSS bars (Kelvin). A strap from the middle of each row's bar
(between the second and third strip) goes to a track of its own, which runs to the VSS end of Rr and
to nothing else. That track carries Rr's current and, between the two bars, a small share of the
pair's. The wiring from Rcm's bars to the VSS port, which carries the pair's current, is common to
the pair and the replica.

## Routing

Every group carries horizontal second-metal rails. In the pair and cascode rows each unit has its
own source and drain rails (0.6 um, 1 um apart) across its strips, so every rail is as short as its
unit. Dummies and M1r take two lower levels, so their short rails never meet a neighbour's. Elsewhere
a group has one rail for each net of its drains and sources, with first vias where a strip belongs to
that net. Gate rails run above the gate contacts for each gate net, and below where the generator
splits the gate contacts of short fingers. In the RF rows each unit's gate pad bar reaches its rail
by a first-metal stub every 3 um. A ring rail runs on the guard ring's side that faces the channel.

A rail is reached by a vertical third-metal strap, 0.5 um wide, placed on a 1 um grid as near the
rail's middle as a free position allows: even positions in the upper row and odd positions in the
lower row. A unit's own rail keeps its strap within its strips. The RF nets (INP, INN, SP, SN, D1,
D2, OUTP, OUTN) get 0.68 um straps with via arrays at both ends, one for each unit rail and each gate
rail cluster, and SP and SN get three on each unit. The script stops with an error if a strap of the
upper row and a strap of the lower row on different nets would share the channel.

Cex is 14.8 x 14.8 um in the schematic and in the layout. The wiring adds about 43 fF between each
input and its source (the Cex straps, and the SP track and straps next to and under the INP track),
which acts as part of Cex, so the plate is sized with that coupling counted.

Cex and Ct leave their top plates by a 2 um fourth-metal tab to a 1.6 um strap to the left of the
plate, and their bottom plates by a 2 um strap of their own third metal. The positions differ
between the rows (tab at 1.8 um and 4.2 um, bottom strap at 12 um and 17 um from the column's edge),
so that the upper and lower straps never overlap. Rq's ends are filled with first and second vias
and leave by 0.9 um straps, four of them at separate positions across the two rows. The other MIMs
keep a 1 um tab and a 0.5 um strap.

Each net is one fourth-metal track in the channel, as long as its straps' span. The RF pairs take
mirrored lanes: OUTP, INP, SP and D1 from the top of the channel down, OUTN, INN, SN and D2 from the
bottom up, so that both sides see the same straps and the same neighbours. The other nets are packed
left edge first in the lanes between, and in the RF lanes beyond their ends, with 2 um between the
ends of tracks that share a lane. Each takes the free lane nearest the row that holds most of its pins,
which keeps IB's straps from the op-amp's bias short. VSS and VDDRF are doubled by fifth-metal straps over their tracks,
joined by via4 arrays along their length (the VSS strap stops short of the LSCT plate).
The channel keeps at least 19 lanes, the height at which the RF group's wiring resistance is
signed off, even where the other nets would pack into fewer. The LOW_GAIN network's nets left of
Cex (GP, GN, SCP and SCN) end before OUTP, OUTN, D1 and D2 begin, so they take those four lanes
and the channel keeps its height. Its other nets (OCP, OCN, ORP, ORN) lie right of Rq and pack in
the RF lanes there. All eight are RF nets for their straps.

| tracks | width (um) |
|---|---|
| VSS | 4.0 |
| INP, INN, SP, SN, D1, D2, SCP, SCN, VDDRF | 3.0 |
| VDDA, OUTP, OUTN, OCP, OCN, ORP, ORN | 2.0 |
| all others | 0.6 |

## Guard rings

Every group has its own ring, drawn on the ring's centre line with the kit's guard-ring helper, with
first metal along the side that faces the channel. NMOS groups and resistors have a p-tap ring tied to
VSS. PMOS groups have an n-tap ring in their own n-well, tied to the devices' bulk: VDDA for the
mirror, the switches and the header, VDDI for the op-amp's low-Vt load, which sits behind the header.
Mgs, the one thick-oxide device, has a thick-oxide p-tap ring whose sides across the gate rails are
widened to 0.3 um, because a ring of the helper's width leaves an hvi strip under the 0.6 um rule.

## Results

`signoff run signoff/skobal_core.toml` checks this layout: DRC (KLayout deck and Magic's full
rules), LVS (Magic and netgen), extraction, the loop bench at four corners (row servo_pm) and the
planted fault. Its verdict, the area (skobal_core.area_um2) and the extracted wiring capacitance
(skobal_core.wiring_fF) of the final CI run are in doc/results.md, with every row of
signoff/skobal.toml (capacitance only) and signoff/skobal_rc.toml (wiring resistance too) on this
layout.

The tables below are development runs. They were made on the layout before the LOW_GAIN network
was drawn (its figures are under "LOW_GAIN network") and before the VRT diode MP0b was doubled to
sixteen units, which widened the bias mirror's row by 20 um and lowered the LNA
current by about 1.3% at tt (rf bench, extracted core, c: 6.469 against 6.551 mA).

The extracted core inside the whole front end, from `signoff sim` of the rf bench without its
mismatch samples (`--samples 0`) and of the noise bench at each corner. The rows marked c use
signoff/skobal.toml (capacitance only). The rows marked rc use a configuration in build/ with the
same library, cell, [spice] and benches and parasitics = "rc" on skobal_core.

| figure | extraction | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| voltage gain at 2.44 GHz, rf (dB) | c | 25.3 | 24.6 | 24.7 | 25.5 |
| voltage gain at 2.44 GHz, rf (dB) | rc | 24.4 | 23.7 | 23.7 | 24.6 |
| noise figure at 2.44 GHz, noise (dB) | c | 3.89 | 3.60 | 5.02 | 3.60 |
| noise figure at 2.44 GHz, noise (dB) | rc | 4.45 | 4.10 | 5.60 | 4.19 |
| S11, 2.40 to 2.48 GHz, rf (dB) | c | -12.8 | -13.1 | -13.2 | -14.9 |
| S11, 2.40 to 2.48 GHz, rf (dB) | rc | -12.5 | -12.8 | -12.8 | -15.2 |
| output phase imbalance, rf (deg) | c | 0.48 | 0.18 | 0.13 | 0.24 |
| output phase imbalance, rf (deg) | rc | 1.09 | 0.56 | 0.50 | 0.61 |
| amplitude imbalance, rf (dB) | c | 0.032 | 0.007 | 0.008 | 0.065 |
| amplitude imbalance, rf (dB) | rc | 0.001 | 0.010 | 0.007 | 0.050 |
| LNA current, rf (mA) | c | 6.551 | 4.858 | 6.432 | 8.769 |
| LNA current, rf (mA) | rc | 6.620 | 4.903 | 6.490 | 8.866 |
| LNA current, rc against c (%) | | +1.1 | +0.9 | +0.9 | +1.1 |

The budgets for rc are a noise figure of at most 4.6 dB at tt and 5.7 dB at every corner, S11 of at
most -12 dB, a phase imbalance of at most 3 deg and an LNA current within 3% of the figure with c.
All are met. The LNA current stays within 1.1% because the replica copies Rcm's strips and their ends
and takes its ground from Rcm's VSS bar. The schematic
gives 3.54 dB of noise figure at tt and 4.55 dB at ss_hot (noise bench, `--schematic`).

The tank's band, from a wide-band deck (the rf bench's circuit, .ac from 1 to 4.5 GHz in 5 MHz steps,
differential output voltage over the antenna's available voltage) run on the extracted core with c:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain peak (GHz) | 2.435 | 2.350 | 2.345 | 2.535 |
| gain at the peak (dB) | 25.3 | 25.0 | 25.1 | 25.7 |
| gain at 2.44 GHz (dB) | 25.3 | 24.6 | 24.7 | 25.5 |
| gain at 1.9 GHz under 2.44 GHz (dB) | 5.1 | 4.2 | 4.3 | 6.0 |
| gain at 3.5 GHz under 2.44 GHz (dB) | 12.5 | 13.5 | 13.7 | 10.0 |

Ct was 14.5 x 14.5 um for these runs, which put the peak at tt on 2.44 GHz within one 5 MHz step
with the drawn wiring (about 108 fF on each output) and the 200 fF mixer load. With the output
shunt drawn it is 12.9 x 12.9 um.

Other benches of signoff/skobal.toml on the extracted core with c (`signoff sim signoff/skobal.toml
BENCH --corner CORNER`, with a configuration in build/ that includes it):

| figure | corner | extracted core | budget for the extracted core |
|---|---|---|---|
| output phase imbalance, worst of 30 mismatch samples, rf (deg) | tt | 1.02 | at most 4 |
| wake-up, whole (ns) | tt / ss_cold | 389.4 / 389.6 | at most 450 |
| READY after settling, whole (ns) | tt / ss_cold | 83.9 / 17.0 | at least 20 |
| active power, whole (mW) | tt | 12.7 | at most 13.3 |
| final LNA current, whole (mA) | tt / ss_cold | 6.55 / 4.86 | |
| tone gain after READY, whole (dB) | tt / ss_cold | 25.3 / 24.6 | |
| sleep current with CLK running, sleep (uA) | ff_hot | 0.368 | |

The main extracted wiring loads (c), summed over every capacitor of the net in the extracted netlist:

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| INP | 151 | INN | 143 |
| SP | 158 | SN | 158 |
| D1 | 187 | D2 | 193 |
| OUTP | 108 | OUTN | 106 |
| T | 75 | VRT | 149 |
| IREF | 31 | IB | 81 |
| VG | 84 | VGO | 153 |
| CT | 329 | VCAS | 357 |
| LSCT | 91 | DR, SR | 38, 32 |

Of these, INP and INN couple 11 fF to each other and 42 to 43 fF each to their own source, which adds
to Cex, and 63 fF each to VSS. Magic extracts about 36 fF between the plates of every 20 x 20 um MIM in the kit generator's
own cell, which is most of CT's, VCAS's and VRT's figure.

### Resistance extraction

Magic's resistance network holds about 18,000 resistors. The resistances below are read from the rc
netlist of the rf run at tt, with every terminal of the named devices joined into one node:

| path | ohm | path | ohm |
|---|---|---|---|
| INP to the gates of M1 | 9.8 | INN to the gates of M2 | 10.0 |
| SP to the sources of M1 | 1.9 | SN to the sources of M2 | 1.8 |
| INP to Cex1's top plate | 0.9 | INN to Cex2's top plate | 0.8 |
| SP to Cex1's bottom plate | 1.5 | SN to Cex2's bottom plate | 1.4 |
| drains of M1 to sources of M3 | 4.4 | drains of M2 to sources of M4 | 4.4 |
| OUTP to the drains of M3 | 3.2 | OUTN to the drains of M4 | 3.2 |
| OUTP to Ct1 | 1.6 | OUTN to Ct2 | 1.5 |
| OUTP to Rq1 | 4.5 | OUTN to Rq2 | 4.0 |
| LSCT to Rcm | 4.2 | Rcm to VSS | 4.5 |

Nearly all of the 4.2 ohm between LSCT and Rcm is the eight elements that Magic puts between each
strip's end contacts and its terminal, which Rr's sixteen ends copy at 64 times. The wiring from Rcm
to the VSS port is crossed by the pair's current and by none of the replica's, so it shifts the pair
and the replica alike. Most of the gate figure is the fingers themselves: Magic joins each 5 um
finger's gate at one point, which gives R/4 for a finger contacted at both ends (about 6 ohm for the
64 fingers of one side).

## LOW_POWER mode

LOW_POWER_EN high lowers the LNA current to 4/7 of the normal mode's by changing the servo's target.
The seven 4 um units of the mirror's replica output are split into MP1 (four units), which always
feeds the replica's top node T, and MP1s (three units), whose drain reaches T through the switch MPs.
In LOW_POWER, MPs is off, the replica carries 4 IREF instead of 7, and the servo sets VG for a pair
current of 2 x 32 x 4 IREF. The rest of the VDDA bias keeps its current. Two inverters on VDDA (Mie
and Mif, Mig and Mih) make LOW_POWER_ENB and LOW_POWER_ENBB from the pin. They are drawn at L 0.5 um
because inverters at L 0.15 um raised the sleep current at ff_hot from 0.344 to 0.440 uA.

MPs and MNs form a transmission gate in low-Vt devices: MPs is a PMOS, W 32 um and L 0.5 um, with
its gate on LOW_POWER_ENBB, and MNs an NMOS, W 32 um and L 0.15 um, with its gate on LOW_POWER_ENB.
At ss_cold T sits only 0.77 V above VSS, so a PMOS alone has little gate drive there. A pfet_01v8
switch took 2% off the normal mode's current, and the low-Vt PMOS alone moved the LNA current's 2%
supply point from 1.395 to 1.49 V at ss devices, 1.98 V and -40 C (row lna_supply of
signoff/skobal_cross.toml). With MNs beside it the point is 1.395 V again (linereg, extracted core).
MPs is L 0.5 um because at L 0.35 um it leaked enough at ff_hot to raise the LOW_POWER current by 3%.
A transmission gate at MP1s's gate held the normal current to within 0.2% but cost 1 ns of READY
margin at ss_cold, because MP1s's gate lags IREF at wake-up (Design failures, rows 47, 48 and 52).

Cex is not switched. The input at RFIN is about 51 - 21j ohm in the normal mode (rf, tt,
schematic). LOW_POWER's lower gm takes the real part to 40 ohm and leaves the reactance where it was.
Removing part of Cex raises the real part but makes the reactance more capacitive, so S11 gets worse,
not better (Design failures, row 49).

The figures below are from `signoff sim signoff/skobal.toml rf noise --schematic --samples 0
--at low_power=0` and `--at low_power=1` at each corner, run with MPs alone. MNs leaves LOW_POWER's
figures as they are and raises the normal mode's LNA current at ss_cold from 4.846 to 4.871 mA (rf,
schematic). Power is the VDDRF and VDDA currents times the supply.

| figure | mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| LNA current (mA) | normal | 6.463 | 4.846 | 6.395 | 8.495 |
| LNA current (mA) | LOW_POWER | 3.701 | 2.796 | 3.671 | 4.880 |
| VDDA current (mA) | normal | 0.523 | 0.378 | 0.508 | 0.708 |
| VDDA current (mA) | LOW_POWER | 0.478 | 0.345 | 0.464 | 0.650 |
| power (mW) | normal | 12.57 | 8.46 | 11.18 | 18.22 |
| power (mW) | LOW_POWER | 7.52 | 5.09 | 6.70 | 10.95 |
| gain at 2.44 GHz (dB) | normal | 24.9 | 25.0 | 25.1 | 24.4 |
| gain at 2.44 GHz (dB) | LOW_POWER | 22.7 | 22.7 | 22.7 | 22.8 |
| S11, 2.40 to 2.48 GHz (dB) | normal | -13.5 | -14.1 | -14.2 | -12.0 |
| S11, 2.40 to 2.48 GHz (dB) | LOW_POWER | -12.1 | -12.1 | -12.0 | -14.3 |
| noise figure at 2.44 GHz (dB) | normal | 3.556 | 3.271 | 4.578 | 3.352 |
| noise figure at 2.44 GHz (dB) | LOW_POWER | 4.28 | 4.02 | 5.57 | 3.87 |
| output phase imbalance (deg) | normal | 1.04 | 0.70 | 0.65 | 0.72 |
| output phase imbalance (deg) | LOW_POWER | 0.98 | 0.67 | 0.62 | 0.66 |

Against the same runs on the core without the mode devices, the normal mode's noise figure rises by
at most 0.01 dB (ss_cold) and its LNA current falls by 0.10% at tt and 0.76% at ss_cold, from MPs's
drop. The whole bench gives a READY margin of 39.16 ns at ss_cold against 39.09 ns without the mode
devices (schematic). In LOW_POWER the stability bench gives K of at least 104, |delta| of at most
0.861, mu of at least 1.016 and a common-mode resistance of at least 3.69 ohm, and a copy of the loop
bench with LOW_POWER_EN high gives a phase margin of at least 75 deg and a gain margin of at least
20.3 dB, at every corner (schematic). With 30 mismatch samples at tt (rf, schematic) the LOW_POWER
phase imbalance is at most 1.48 deg, and the power is 7.50 mW on average with a standard deviation
of 0.26 mW. One sample lies over 8 mW, at 8.17 mW.

The benches/lp_step.sp deck wakes the front end, raises LOW_POWER_EN at 1 us and lowers it at 2 us,
and prints the time from each change until the VDDRF current stays within 2% of its final value
(schematic):

| settling (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| into LOW_POWER (settle_low_ns) | 74.6 | 89.6 | 95.5 | 57.8 |
| back to normal (settle_back_ns) | 65.3 | 79.4 | 83.7 | 50.2 |

Riso Cct and the loop set this, as at wake-up. The sequencer raises READY 250 ns after a change, so
the margin is at least 154 ns. The sleep bench gives 0.3444 uA at ff_hot with and without the mode
devices (schematic).

The extracted core gives the figures below at tt, from `signoff sim signoff/skobal.toml rf` and
`noise --corner tt` (c) and the same benches with signoff/skobal_rc.toml (rc), each also with
`--at low_power=1` for LOW_POWER. The rf figures are the nominal run, not the mismatch samples.

| figure | extraction | normal | LOW_POWER |
|---|---|---|---|
| LNA current (mA) | c | 6.463 | 3.701 |
| LNA current (mA) | rc | 6.507 | 3.727 |
| gain at 2.44 GHz (dB) | c | 25.26 | 23.02 |
| gain at 2.44 GHz (dB) | rc | 24.39 | 22.24 |
| S11, 2.40 to 2.48 GHz (dB) | c | -12.81 | -11.18 |
| S11, 2.40 to 2.48 GHz (dB) | rc | -12.50 | -11.14 |
| noise figure at 2.44 GHz (dB) | c | 3.91 | 4.81 |
| noise figure at 2.44 GHz (dB) | rc | 4.47 | 5.34 |

The same rf bench on the core drawn without the mode devices gave 6.469 mA (c) and 6.528 mA (rc) at
tt, so the normal mode's LNA current is 0.10% lower with c, as on the schematic, and 0.32% lower
with rc. With rc its gain and S11 move by less than 0.02 dB and its noise figure stays at 4.47 dB.
The RF group's cells, straps and tracks and the channel's height are unchanged. In LOW_POWER the
extracted S11 at tt is about 1 dB above the schematic's -12.1 dB.

## LOW_GAIN network

LOW_GAIN_EN takes 16 to 18 dB off the gain for strong signals. The circuit is in the core's
schematic: a native gate shunt across INP and INN (Rgs1, Mgs, Rgs2), a switched capacitor across
SP and SN (Css1, Mss, Css2, with Mscp and Mscn holding the switch's sides at VSS), and a shunt to
VSS on each output (Cos, Ros, Mos). Two inverters on VDDA make LOW_GAIN_ENB and LOW_GAIN_ENBB from
the pin. Mij and Mik stand in the LOW_POWER inverters' groups, and Mil and Mim in groups of their own
beside them. LOW_GAIN_ENBB drives every switch of the network on one 0.6 um track.

The gate shunt stands next to Cex, Rgs1 in the upper row and Rgs2 in the lower row, with Mgs in the
upper row of the column before them. INP and INN reach it by one more column of their tracks, and GP
and GN take the lanes of OUTP and OUTN, which start only at the cascodes. Css1 and Css2 stand at the left
end with their top plates on SP and SN and their bottom plates on SCP and SCN, and Mss is split into
one ten-finger unit in each row. The output shunts stand right of Rq.

Magic's resistance network puts about 33 ohm between each end of a 5 um poly strip and its
terminal, and about 90 ohm at a 2 um end. It also puts about 380 ohm um over the device's width in
the diffusion strips of each side of a switch, 19 ohm a side for 20 um. The resistors are therefore
5 um strips with their end pads filled with first vias (the script's pad_resistor), and the
schematic carries the drawn sizes. Rgs is two strips of 4.4 um in parallel, 22 ohm of body and about
56 ohm with its ends. Ros is two strips of 1.7 um, 8 ohm of body and about 40 ohm with its ends.
Mos is 40 um wide so that it and its strips stay near the 31 to 47 ohm of the 20 um switch. Magic's
capacitance-only extraction and the schematic have no ends, so there the shunts are stronger than
with rc. Mgs and Mss keep the schematic's sizes.

The network's drawn wiring adds about 12 fF to INP and 14 fF to INN, and GP and GN carry 16 and
21 fF (c extraction, Cex at 15.3 um), which act on the gates through Rgs almost in full. With Cex at
15.3 um this gave a noise figure of 4.59 dB at tt with rc (noise, dev run). Cex is 14.8 um, which moves the input match back onto the noise
optimum and leaves S11 at tt at -12.07 dB with rc. The output shunt's off load pulled the peak to
2.30 GHz at ss_hot with Ct at 13.7 um, so Ct is 12.9 um.

The figures below are from the extracted core, `signoff sim signoff/skobal_rc.toml rf noise --corner
CORNER --samples 0 --at low_gain=0 -j 2` (rc, normal), `signoff sim signoff/skobal_rc.toml rf
--corner CORNER --samples 0 --at low_gain=1` (rc, LOW_GAIN) and `signoff sim signoff/skobal.toml rf
--corner CORNER --samples 0 --at low_gain=0` (c). The step is the normal gain less the LOW_GAIN gain,
both with rc.

| figure | mode | extraction | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| gain at 2.44 GHz, rf (dB) | normal | rc | 24.26 | 23.77 | 23.75 | 24.41 |
| gain at 2.44 GHz, rf (dB) | LOW_GAIN | rc | 6.12 | 5.61 | 7.19 | 7.10 |
| gain step (dB) | | rc | 18.14 | 18.15 | 16.56 | 17.31 |
| noise figure at 2.44 GHz, noise (dB) | normal | rc | 4.50 | 4.13 | 5.64 | 4.25 |
| S11, 2.40 to 2.48 GHz, rf (dB) | normal | rc | -12.07 | -12.36 | -12.47 | -14.69 |
| S11, 2.40 to 2.48 GHz, rf (dB) | LOW_GAIN | rc | -20.39 | -18.11 | -15.11 | -17.73 |
| output phase imbalance, rf (deg) | normal | rc | 0.42 | 0.11 | 0.13 | 0.03 |
| output phase imbalance, rf (deg) | LOW_GAIN | rc | 3.80 | 2.92 | 2.42 | 2.32 |
| gain peak, rf (GHz) | normal | rc | 2.440 | 2.368 | 2.361 | 2.525 |
| gain peak, rf (GHz) | normal | c | 2.448 | 2.375 | 2.370 | 2.536 |
| LNA current, rf (mA) | normal | c | 6.465 | 4.802 | 6.339 | 8.562 |
| LNA current, rf (mA) | normal | rc | 6.528 | 4.846 | 6.391 | 8.646 |
| LNA current, rc against c (%) | normal | | +0.98 | +0.90 | +0.82 | +0.98 |

Against the core without the network (the tables under Results), the noise figure with rc is
0.05 dB higher at tt and 0.04 dB higher at ss_hot, and S11 at tt is 0.4 dB nearer its -12 dB
budget, which is now the closest margin. On the extracted core LOW_GAIN's stability is judged in
CI (rows lg_stability_*), its noise figure and IIP3 come from the model bench (model/params) and its
compression from benches/p1db.py (doc/datasheet.md, Limitations). The mismatch samples were not run
in LOW_GAIN.

## Simulation time

With one other simulation running on the same machine, an rc run of rf without mismatch samples
took 40 to 45 s and an rc noise run 30 to 35 s a corner. The same benches with c take 5 to 8 s. The
rf bench with its 30 mismatch samples took about 75 s with c, and the whole bench about 2 minutes
at tt and at ss_cold.

## Planted fault

tests/faults/layout_pair_finger.patch draws one finger of M1 on M2's nets (the first A unit of the
upper row becomes 15 fingers of M1 and one of M2). The entry layout_pair_finger in
signoff/skobal_core.toml rebuilds the GDS with `make layout` and expects lvs to fail. It does.

## Open items

- The noise figure with rc is 4.53 dB at tt and 5.69 dB at ss_hot, 0.07 and 0.01 dB under its budgets (final CI run, doc/results.md).
  Most of the rest of the wiring's cost is capacitance: with c alone it is 0.47 dB over the schematic
  at ss_hot. The 5 um fingers leave about 6 ohm of gate resistance in Magic's network.
- The rc rows run in signoff/skobal_rc.toml (rf, noise and stability). The loop, whole and powerup
  benches run with c alone.
- Antenna and density rules are not checked (signoff's notes), and the core has no LEF.
