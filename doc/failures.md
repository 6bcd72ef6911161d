# Design failures

Each note: what failed, in which run, the cause and the fix. "dev run" means a plain ngspice deck at tt
on the schematic with placeholder coil and balun models while the core was first sized; those decks
were not kept.

| # | block | what failed (run) | cause | fix |
|---|---|---|---|---|
| 1 | skobal_core | cascode gate VCAS at 1.59 V instead of VDDA, awake (dev run, .op) | the sleep pull-down on VCAS was driven by CORE_EN, not its complement, and fought the pull-up | pull-down gate on CORE_ENB |
| 2 | skobal_core | the PMOS mirror diode sat at VDDA - 1.26 V with 10 uA (dev run, .op) | pfet_01v8 needs about 1.1 V of VSG at 10 uA, leaving the reference's sink almost no headroom at 1.62 V | mirror in pfet_01v8_lvt (VSG ~0.6 V) |
| 3 | skobal_core | pair current 7% under 32 x the replica's (dev run, .op) | replica source resistor in res_high_po against Rcm in 48 ohm/sq poly, and the Ls coil's DC resistance left out: 5 mV of VGS at gm/Id ~15 | Rr in the same poly as Rcm, sized for 2 N Rcm + N R_Ls: 0.3% |
| 4 | skobal_core | I_rep moved with VDDA (plan review, then dev run) | VREF_T from a 0.75 VDDA divider gave MP1 a VDS unlike the diode's, so the LNA current followed the supply and would settle only at the top of a slow power-up ramp | VREF_T = the mirror's gate PG: MP1 copies at the diode's VDS |
| 5 | skobal_afe | gain 13.8 dB at 2.44 GHz with Ld = 10 nH (dev run, .ac) | each output carries ~0.85 pF (mixer, cascode drain, Rq, wires), not the 0.4 pF guessed; the tank resonated below the band | Ld = 5 nH; Rq 510 ohm de-Qs the tank to Q ~4 |
| 6 | skobal_core | whole circuit dead at ss_cold (dev op bench): LNA current near zero | a pfet_01v8 switch in series with the mirror diode had VSG 0.93 V against a ~1.1 V threshold at ss_cold, 1.62 V, and starved the whole bias | no series switch: MPoff pulls the mirror's gate to VDDA in sleep |
| 7 | skobal_balun | S11 -0.5 dB and gain 5.6 dB with the LNA (balun tool, 1:2 turns at OD 420 um; rf bench, tt) | one primary turn gave 0.60 nH and each secondary half 0.64 nH, far too little inductance to tune the gate network | interleaved 2:4 turns at OD 550 um: 2.09 nH and 2.24 nH per half, k 0.65; S11 -17.5 dB, gain 18.2 dB (rf, tt). Its self-resonance is now 3.2 GHz, under the 4.5 GHz aimed at (listed in signoff/pending) |
| 8 | skobal_core | wake-up still in progress after 1.2 us; after an interrupted wake the LNA stayed near 0 mA (whole bench, tt, first run) | RT (T to VREF_T) returned to the mirror's own gate: with the replica off, MP1's current flowed back through RT into the diode node and left MP0 only IREF/8, starving the op-amp's bias | VREF_T made by a second lvt diode MP0b (node VRT) carrying its own copy of IREF |
| 9 | skobal_core | READY 25 to 70 ns before the LNA current settled (whole bench, tt, second run) | with IREF alone in MP0b, RT's current turned MP0b off and both op-amp inputs rose to ~1.75 V, out of the NMOS pair's range, so the op-amp slewed at a fraction of its rate | MP0b eight units carrying 8 IREF: VRT stays at the diode voltage and T rises only ~0.2 V above it; settling 290 ns, margin 99 ns (whole, tt) |
| 10 | skobal_ref | READY 644 ns before the LNA current settled when all supplies ramp together over 10 us (powerup bench, tt, case a) | the LNA current follows IREF, and IREF rose 8.9% from 1.45 V to 1.8 V (9.5% from 1.5 V to 1.9 V; dev .dc sweep, schematic): the beta multiplier's mirror drains followed VDDA (K = 4 turns a mirror error e into 1.0 e of current), and so did the output's VDS. READY rises about 0.4 us after the power-on reset releases at ~1.47 V, with the supply still far from its final value | dev .dc sweeps of VDDA at tt (schematic), IREF change 1.5 -> 1.9 V: longer PMOS (L 4) 7.4%; longer NMOS (L 4) 7.0%; K = 16 with long devices 2.9%; plus cascodes on MN2 and the output 2.2%; low-voltage cascode PMOS mirror, lvt cascodes on MN2 and the output, K = 16 (kept): 0.6% |
| 11 | por bench | first run at tt: ERROR "case 1: too few samples with VDDD >= 1.0 V and a supply below 1.3 V" | the 1 us ramp crosses 1.0 to 1.3 V in about 170 ns: three samples at the 2.3 ms transient's 50 ns step | case 1 judged on its own 40 us transient with a 2 ns step |
| 12 | por bench | second run at tt: ERROR "final supply 0.054 V is not a corner's VDD" | the supply check in the new short transient read a copy still on its 1 ms ramp | check the supply on copy 1, which is up by 11 us |
| 13 | skobal_por | trip 1.443 V at ss_cold with RT l = 26 (por bench, all corners 1.443 to 1.479 V) | only 18 mV above the LNA current's 2% point at ss_cold (1.425 V, linereg bench), and under 1.45 V | RT l = 30: 1.479 to 1.526 V |
| 14 | skobal_balun layout | LVS: no res_generic_m5 in the layout, the three resistor bodies left as nets of their own (signoff run signoff/skobal_balun.toml --only drc,lvs, first run) | the met5 resistor markers sat on three crossing pieces, which are 45 degree ramps, and Magic extracts no resistor whose body is not Manhattan | markers on 4 um of met5 alone at the ends of the P1, S1 and S2 leads: three res_generic_m5, LVS match |
| 15 | skobal_balun model | crossing plates 41% larger than drawn and tracks 3.5% longer; the model's primary-secondary capacitance 943 fF against 858 fF extracted from the drawing (dev comparison of the balun tool's capacitors with signoff extract) | the model crossed two legs at 45 degrees and counted each leg by its radial run, while the drawn legs are 45 degree ramps that cross at 90 degrees | the model follows the drawing: leg crossings at 90 degrees, each leg adds dy (sqrt 2 - 1); 832 fF, 3.0% from the extraction (drawn bench); rf at tt S11 -19.4 dB, gain 18.3 dB, noise at tt NF 3.30 dB |
| 16 | skobal_balun model | Cox 11.7% (primary) and 18.6% (secondary) under Magic's capacitance to the substrate of the drawn windings (drawn bench, first run) | the model took met4's fringe on the coil's free edges only, where Magic counts met4's and met5's fringe on every edge and shields only part of it on edges that face a neighbour 2 um away | Cox as Magic extracts a strapped track, its shielding fitted on two parallel tracks: 2.2% and 2.6%, now rows oxide_primary and oxide_secondary; the front-end figures moved by under 0.02 dB, READY margin at ss_cold 38.3 -> 34.7 ns (whole, ss_cold) |
| 17 | skobal_balun model, input match | S11 at ff_hot -8.30 dB, against -10.05 dB before, with the winding network of equations (1) to (3) (rf at tt, ss_cold, ss_hot, ff_hot; tt -16.44, ss -20.49 and -20.79 dB) | the balun's inductance at 2.44 GHz fell by about 5.5% (R11/R1 near 3), which moved the match up in frequency, and at the low RC corner the balun's smaller capacitance moves it further. A shunt capacitor added at RFIN to those runs' input impedance left some corner above -11 dB at every value from -0.4 to +0.8 pF | tracks 28 / 20 um in place of 35 / 28 um, Cp unchanged: S11 -13.76 / -14.24 / -14.34 / -13.08 dB, NF 3.69 dB at tt and 4.73 dB at ss_hot (4.41 dB before); drawn rows 2.4 to 2.9% |
| 18 | skobal_por | trip of one detector down to 1.338 V at ss_cold, 21 of 30 samples under 1.45 V (por_trip bench, 30 mismatch samples) | the comparator (pair W 4 L 2, mirror W 2 L 2, both low-Vt) had about 5 mV of offset, which the bandgap comparison multiplies about twelve times at the trip | pair W 16 L 8, mirror W 12 L 12; RB l 20 and RSH l 120 flatten the trip over temperature and bring the multiplier to 9.9; least trip 1.498 V at ss_cold, greatest 1.566 V at ss_hot over 30 samples |
| 19 | skobal_por | detector set at 1.0 to 1.2 V during the 5 us ramp (por_trip bench, tt, ss_hot, ff_hot), with a W 32 L 16 pair | not traced; the smaller pair sets correctly | pair kept at W 16 L 8 |
| 20 | skobal_por | POR released at 1.24 V, with two supplies still under 1.3 V, on the 1 us ramps at ff_hot (por bench, por_ok 0) | with both the pair and the mirror enlarged (either alone set correctly), OUT was coupled up on the fast ramp past the 50 fF that holds it low | XCO 7 x 7 um, about 100 fF (10 x 10 um also set correctly) |
| 21 | skobal_por | first wake 920 ns at ss_hot (whole bench, RTL l 50): POR released after EN rose, and 1.1 us after the end of a 1 us ramp (por bench) | the W 20 L 20 mirror (about 6 pF on D1) slews down from the supply by a VSG on the tail current after a ramp | RTL l 25 (608 ns), then mirror W 12 L 12: wake 389.6 ns at ss_hot, release 0.36 us after a 1 us ramp |
| 22 | skobal_core, skobal_ref | LNA current's 2% supply point 1.465 V at ss devices with res and cap low, 1.62 V, -40 C (make crossings, linereg), over row lna_supply's 1.45 V | not separated: at 1.45 V there (a probe of the linereg deck, not kept) T and VRT sit at 0.49 V, under the op-amp's 0.9 V input range, and the reference's cascode MP1c has 0.24 V across it (0.33 V at ss_hv_cold); IREF is 15.9 uA there against 10.8 uA at ss_cold | not mended: the POR trip there is 1.548 V, 83 mV above it; listed as an open item |
| 23 | skobal_ref, skobal_core | active power 14.07 mW at tt in 1 of 30 mismatch samples (servo_step bench, row servo_power_mc) | the LNA current spreads with sigma 4.5% at tt, mostly from IREF (sigma 3.5%) | not mended; on the extracted core the same 30 samples give 13.75 mW greatest (final CI run), so row servo_power_mc is met there by 0.25 mW |
| 24 | skobal_core layout | first `make layout`: four cells of the kit's SRAM library (pinv and its contacts) came out in the GDS in place of the drawn inverter group | Magic's search path holds the kit's libraries, and `load pinv` read that cell instead of creating one | every cell of the script is named skobal_core_* |
| 25 | skobal_core layout | Magic DRC of the first full layout: 44 errors (make layout) | the dummies' drain and source vias, one net on adjacent strips, stood 0.12 um apart; MIM bottom-plate straps stopped 0.1 um short of the plate; the top-plate tab's third metal was 0.95 um from capm, under the 1.34 um rule | one first-metal bar across a dummy's vias; straps from the plate's drawn edge; the MIM placed 2 um right of its tab: 0 errors |
| 26 | skobal_core layout | READY margin 11.1 ns at ss_cold on the extracted core, 40.3 ns on the schematic, under the 20 ns budget for the drawn core (whole bench, ss_cold, first floorplan) | the op-amp's bias node IB (about 2 pF of MB, M5 and M7 gates) charges from one IREF after SERVO_EN; with the bias mirror and the op-amp bias 150 um apart, IB carried 108 fF and IREF 44 fF of wiring. Removing those capacitors from the extracted netlist gave back 7 and 3 ns (dev runs of the whole deck at ss_cold) | the op-amp bias, the VRT mirror and MSB placed under the bias mirror, MPoff beside it, rails cut to their vias: IB 77 fF, IREF 32 fF, margin 20.6 ns |
| 27 | skobal_core layout | noise figure 6.20 dB at tt and 7.55 dB at ss_hot with parasitics = "rc" (noise bench, extracted core, dev configuration in build/), against 3.88 and 4.98 dB with "c" and the 6.0 dB limit | Magic's network put 17.7 ohm between INP and the pair's gates (5 um fingers contacted at alternate ends), 24.8 ohm between LSCT and Rcm and 27.8 ohm between the VSS port and Rcm. The replica does not copy the last two, so the LNA current fell from 6.55 to 3.38 mA at tt (rf bench) | gate bars with a contact on every finger at both ends (9.5 ohm), a via and a strap every 5 um on Rcm's ends (13.5 and 17.8 ohm): 5.54 dB at tt, 6.84 dB at ss_hot and 4.30 mA. Still over the limit at ss_hot with "rc"; open (skobal_core layout, Open items) |
| 28 | powerup bench | 1374 to 1618 s for each corner on the extracted core, so `signoff run signoff/skobal.toml` took 2003 s, over the 30 minute CI budget for all configurations (signoff run, extracted core, first whole run) | one deck held both supply orders as two copies of the whole chip, now with about 430 extracted devices each, on a 2 ns step through 12 us | the two orders are two benches, powerup and powerup_late, with rows powerup_ready and powerup_ready_late, which run side by side |
| 29 | model | the model settled in 334 ns against the transistors' 304 ns at tt, wake_err_pct 9.8 % against the 5 % budget (model bench, development configuration, first cut) | each bias node charged through one capacitance, its value at the operating point; below threshold the gates' capacitance is about half of it (0.80 against 1.43 pF at IB, 0.50 against 0.91 pF at NX) | the capacitance below threshold measured on its own (model_core, copy c) and used until the node reaches threshold: 310 ns, 1.9 % |
| 30 | model bench | the first run gave IREF 13.72 uA against 14.54 uA in signoff's own run of the same deck (model bench, tt) | the bench's own ngspice runs read the kit's models without the HSPICE-compatible mode that signoff sets | the bench writes a .spiceinit with ngbehavior=hsa and one thread beside each of its decks |
| 31 | model fault | with the op-amp's Miller capacitor ten times too large the whole bench woke in 482 ns at ss_cold, 404 ns at ss_hot and 389 ns at tt, inside row wake's 500 ns (development runs on the patched layout) | the op-amp's output starts near its final value at enable, so it slews little; the servo's settling is set by its bias nodes and Riso.Cct | the fault draws Riso in the 0.35 um poly (about four times the resistance): 644 ns at tt, 791 ns at ss_cold; the whole bench's restart runs 1.2 us before its tone so that such a wake is still measured |
| 32 | model | the loop's second pole went negative with the Miller capacitor ten times too large, and VG diverged (model bench, development run) | the loop bench gave 94 degrees of phase margin, and tan(90 - PM) is negative there | no second pole at 90 degrees or more; both lags integrated exactly rather than by forward Euler |
| 33 | skobal_afe, skobal_core | gain 23.6 dB at 3.7 GHz against 18.0 dB at 2.44 GHz, so 3.5 GHz blockers had 5 dB more gain than the band (.ac from 0.1 to 20 GHz under the rf bench's header, extracted core, tt) | each output carries about 0.33 pF, not the 0.85 pF of row 5, so the 5 nH tanks resonated near 3.9 GHz | a MIM Ct per output from OUTP and OUTN to VDDRF, 14.5 x 14.5 um on the drawn core: peak 2.435 GHz at tt, 2.345 to 2.535 GHz over the corners (dev wide-band deck, extracted core, c) |
| 34 | skobal_core | real part of the output common-mode impedance -0.047 ohm at 20 GHz with 1 nH + 0.3 ohm on every supply (stability bench, extracted core, tt) | VDDRF had no decoupling on chip, so the bond wire's inductance sat in series with the cascodes' common mode | 10 pF of MIM on VDDRF and 5 pF on VDDA, each through about 19 ohm of poly (19 ohm gave the largest common-mode loss at 20 GHz among 10 to 40 ohm) |
| 35 | skobal_core layout | amplitude imbalance 0.57 dB with rc at tt, over the 0.5 dB stretch row (rc rf bench, first RF floorplan) | OUTP to Ct1 9.4 ohm against 6.7 ohm on the N side, and OUTP to Rq1 15.1 against 11.5 ohm: single 0.5 um straps and lanes taken first come first served | wide Ct and Rq straps with via arrays, and mirrored channel lanes for the RF pairs: 0.014 dB |
| 36 | skobal_core layout | LNA current 2.6% above the capacitance-only figure with rc at tt (rc rf bench) | a ninth, short Rr strip for the half coil's share added two strip ends that Rcm's strips do not have | eight Rr strips, each 2% longer than an Rcm strip: within 1.1% at every corner |
| 37 | skobal_core layout | 606 met5 spacing errors in Magic and 1 in KLayout (first build of the RF floorplan) | met5 over the VSS and VDDRF tracks stood on lanes 0.6 um apart against the 1.6 um rule | met5 inset 0.5 um from each track's edges |
| 38 | skobal_core layout | the layout script stopped on its strap check, VDDRF and VSS meeting near x 182.6 um (make layout) | the lower row's guard-ring strap fell under Rq1's wide strap | the ring's via moved for wide-strapped resistors, and strap offsets kept clear of both rows' ring straps |
| 39 | skobal_core layout | 36 met1 spacing errors in KLayout and 180 in Magic after widening the gate pad bar by 0.3 um (make layout, drc) | the wider bar came too near the source and drain straps | the bar kept at its width, gate stubs every 3 um |
| 40 | skobal_core layout | LNA current 6.38 mA and NF 5.43 dB at ss_hot on the extracted core (c) with the pair in 2.5 um fingers (rf and noise, dev run) | M1r kept 5 um fingers, so the replica no longer matched the pair, and the extra fingers' wiring loaded the gates | pair back to 5 um fingers |
| 41 | skobal_core layout | NF 5.79 to 5.87 dB at ss_hot with rc against the 5.7 dB budget (noise, rc) | wiring capacitance on INP and INN cost 0.44 dB (INP to SP 0.14 dB, INP to VSS 0.14 dB), D1 and D2 0.19 dB, SP and SN 0.19 dB (noise at ss_hot, c, on copies of the extracted netlist with one net's wiring capacitors removed) | Cex 16 to 15.3 um square, so that the 43 fF of INP to SP wiring stands in for the difference, and INP and INN tracks 3 um in place of 4 um: 5.02 dB with c and 5.60 dB with rc |
| 42 | skobal_core layout | READY 15.8 ns after settling at ss_cold, under the 20 ns budget (whole bench, extracted core, c) | nets of the lower row took the upper row's RF lanes, so IB carried 89 fF of wiring | lanes searched from the row that holds most of a net's pins: IB 81 fF, 17.0 ns. Still under the budget; the locked row (at least 0 ns) holds. Removing IB's and IREF's wiring capacitors from the extracted netlist gives 27.8 ns (dev run), so the op-amp's bias node remains the lever |
| 43 | front end | input P1dB -10.36 dBm at ss_cold against the -10 dBm budget; -9.00 dBm at tt (make p1db, schematic); -10.46 and -8.85 dBm on the extracted core (benches/p1db.py --extracted) | the input pair and its network compress softly from about -20 dBm (0.09 dB down there); 0.2 V more on VDDRF gave -10.22 dBm and 0.2 V more on VDDA -10.84 dBm (dev runs) | not mended; the budget is the plan's, no row of the specification bounds compression |
| 44 | skobal_core | LNA current's 2% supply point 1.47 V at ss devices, res and cap low, 1.62 V, -40 C, over 1.45 V (row 22; skobal_cross, linereg, extracted core) | VCAS follows VDDA, and at 1.45 V the replica's cascode M3r has 0.07 V across it, in triode, so the replica stops copying the pair's VDS (dev sweeps of one supply at a time, schematic: the reference alone holds to 1.205 V). Attempts on the schematic: M3r in low-Vt NMOS 1.47 V; M3, M4 and M3r in low-Vt NMOS 1.46 V; MP0b doubled 1.41 V | MP0b doubled to sixteen units at half MP0's current density, so VRT and T sit higher: 1.41 V there and 1.395 V at 1.98 V -40 C (extracted core), READY margin at ss_cold 17.0 to 16.4 ns, LNA current 1.3% lower at tt |
| 45 | model bench | "node admittance G = 1 S, C = 0 F" on the extracted core at tt (make model-params, tt) | the schematic had gained the tank and decoupling capacitors before the layout drew them, so the extracted netlist held Magic's own names for IB, NX and VRT | parameters made from the drawn core once the layout and the schematic matched again |
| 46 | flow bench | a check that failed on any unannotated driver failed the real flow on two (flow/run.sh) | the clock tree's dummy load clkload0/Y and the tie cell's unused LO output drive nothing, so the parasitics have no net for them | flow/sta.tcl lists the outputs with no load, and meas/flow.py fails on every unannotated driver that is not among them |
| 47 | skobal_core | normal-mode LNA current 2.3% low at ss_cold with MP1s switched by a pfet_01v8 W 8 in its drain, 1.8% low with W 32 (rf deck, dev runs, schematic) | T sits 0.77 V above VSS at ss_cold (rf, .op), which leaves a switch with its gate at 0 V little overdrive, and its drop lowers MP1s's VSD | low-Vt switch (row 48) |
| 48 | skobal_core | with MP1s switched at its gate by a transmission gate to IREF and a pull-up, READY margin 38.00 ns at ss_cold against 39.09 ns without the mode devices (whole, schematic); wider or low-Vt gates gave 37.5 to 37.8 ns, a low-Vt PMOS alone 23.0 ns, and a pfet_01v8 W 1 alone left MP1s off at ss_cold. A low-Vt drain switch at L 0.35 raised the LOW_POWER current 3.3% at ff_hot by its leakage (rf, schematic) | MP1s's gate follows IREF through the gate's resistance and lags it by about 15 ns at wake-up at ss_cold | drain switch in pfet_01v8_lvt W 32 L 0.5: READY margin 39.16 ns at ss_cold, normal current 0.76% under the core without the mode devices at ss_cold and 0.10% at tt, LOW_POWER current 0.4% over the gate switch's at ff_hot |
| 49 | skobal_core | LOW_POWER S11 worse, not better, with part of Cex switched off: -11.46 dB worst with Cex 14 um square in place of 15.3 um, -10.03 dB with 12.5 um, against -11.97 dB unswitched; a 49 fF switched part with a W 20 switch cost the normal mode 0.046 dB of noise figure at ss_hot (rf and noise decks, dev runs, schematic, four corners) | the input at RFIN is 51 - 21j ohm in the normal mode and 40 - 20j ohm in LOW_POWER at tt; less Cex raises the real part and makes the reactance more capacitive (48 - 30j ohm at 12.5 um). Cex's part moved to VSS or across to the other source in LOW_POWER gave -9.4 and -7.5 dB | Cex not switched: S11 -11.97 dB worst and noise figure 5.57 dB at ss_hot in LOW_POWER (rf, noise, schematic) |
| 50 | skobal_core | sleep current 0.440 uA at ff_hot against 0.344 uA before (sleep, schematic) with the LOW_POWER_EN inverters drawn like the other enable inverters (L 0.15 um) | the off devices of two more inverters leak about 50 nA each at 1.98 V and 85 C | inverters at L 0.5 um: 0.3444 uA |
| 51 | stability bench | the same figures with low_power 0 and 1 (stability, schematic, --at low_power=1) | the mode parameters were set inside the subcircuit of the wired front end, where they shadow the value that --at sets | parameters at the deck's top level: K of at least 104 in LOW_POWER against 60 in the normal mode |
| 52 | skobal_core | LNA current's 2% supply point 1.49 V at ss devices, 1.98 V, -40 C and 1.455 V at ss, res and cap low, 1.62 V, -40 C, over 1.45 V (row lna_supply, skobal_cross, extracted core) | the low-Vt PMOS MPs in MP1s's drain has its gate at VSS and its source near T, about 0.6 V there, so it barely conducts at low VDDA; W 128 um gave 1.46 V (linereg, schematic) | a low-Vt NMOS MNs beside it, gate on LOW_POWER_ENB: 1.395 and 1.41 V, as without the switch |
| 53 | skobal_core | with the gain step drawn (gate R-C shunt of two 28 um MIMs a side, 30 um source capacitors, M5/M6 50 um, M3/M4 split into 40 and 200 um): normal-mode NF with rc 4.76 dB at tt and 5.97 dB at ss_hot against budgets of 4.6 and 5.7, S11 with rc -11.91 dB, gain peak 2.29 GHz at ss_hot, LOW_GAIN step with rc 13.1 to 15.1 dB (rf, noise, extracted core, c and rc) | about 0.12 dB of NF from the network's load on INP and SP, mostly the MIM bottom plates to substrate, and 0.1 dB from the split cascodes' longer rows, which also pull the peak down; with rc, about 50 ohm of wiring at each plate terminal and 100 ohm at each switch strip sit in series with the shunts and weaken the step (dev runs on copies of the extracted netlist) | not kept: the core keeps the normal mode without the gain step, which stays open. A network with less plate area on the gates, or the step taken at the balun's primary, is the next try |
| 54 | skobal_core layout | with the LOW_GAIN network first drawn at the schematic's sizes (Rgs 2 x 2.2 um, Ros 2 x 4 um, Mos 20 um, Cex 15.3 um, Ct 13.7 um): LOW_GAIN step with rc 9.5 dB at tt against 15, against 19.4 dB with c; normal-mode NF with rc 5.75 dB at ss_hot against 5.7 (rf, noise, extracted core, c and rc, low_gain 0 and 1) | Magic's network put about 90 ohm between each end of a 2 um poly resistor and its terminal, so with rc Rgs and Ros were about 230 and 280 ohm; the network's drawn load on the gates (12 to 14 fF on INP and INN, 16 and 21 fF on GP and GN) cost about 0.1 dB of NF beyond the schematic's estimate (dev runs on copies of the extracted netlist with some of its elements removed) | resistors of 5 um strips with filled end pads, sized with their ends counted (Rgs two strips of 4.4 um, Ros two of 1.7 um), Mos 40 um, Cex 14.8 um and Ct 12.9 um in the schematic and the layout: step with rc 16.6 to 18.2 dB, NF with rc 4.50 dB at tt and 5.64 dB at ss_hot, S11 with rc -12.07 dB at tt |
| 55 | rf bench | with LOW_GAIN high through a whole rf run (`--at low_gain=1`), meas.post rf failed: "the gain's peak lies on the sweep's edge (1.7e+09 Hz)" (benches/p1db.py --low-gain's header run, extracted core, tt) | in LOW_GAIN the gate shunt and the output shunts leave a response that rises toward low frequencies, 7.7 dB at 1.7 GHz against -0.2 dB at 2.44 GHz (rf_wide.txt of that run), so it has no peak in the band sweep | the rf bench raises LOW_GAIN after the normal mode's sweeps in the same run and reports the step, S11 and phase from that pass; the model bench and p1db.py take LOW_GAIN from it or from their own deck's parameter |
| 56 | skobal_core | LOW_GAIN IIP3 +5.83 dBm at tt and +4.60 dBm at ss_cold against the +8 dBm budget, the normal mode's +1.04 and -0.86 dBm (model bench runs two_tone and two_tone_lg, -20 dBm a tone, extracted core, c; `make model-params`) | on the schematic the same network gave +9.70 and +8.87 dBm at -20 dBm a tone and +6.0 and +5.1 dBm at -26 dBm, so LOW_GAIN's IIP3 depends on the tone level, mostly through the native gate-shunt switch (schematic dev runs); drawn, the shunts are stronger with c (step 25.7 to 29.9 dB, against 16.6 to 18.2 dB with rc). The cause of the lower figure on the drawn core was not isolated, and no two-tone run was made with rc | not mended; open (signoff/pending, low-gain-iip3). The first recorded attempt on the drawn network |
| 57 | CI | `.ci/run` took 46 minutes on 8 cores on the RF floorplan (its final CI run), over the 30 minute aim, and 62 minutes once LOW_POWER was in, with a development run beside it (skobal's spec check 41 and its faults 14 minutes) | the sequencer's bench ran twice, once alone before the sign-off (5 minutes); the whole-chip transients (whole, mode_change, powerup) ran at reltol 1e-4 with the default solver and the power-up ramps took 10 us; the rf bench swept 351 points, and rf, stability and phase ran on the rc netlist with the default solver (stability 331 s a corner under load); the model stepped every 0.05 ns | the sequencer's bench once (bench logic), the model at 0.1 ns, reltol 1e-3 and KLU where a run only times READY, power-up ramps over 5 us on a 5 ns step limit, KLU on rf, stability, phase and sleep, the wide sweep from 1.7 to 3.7 GHz, coarser step limits on por and ctl_cells, the model bench four runs at a time: 20 minutes (final CI run). A 0.5 ns step limit on the startup bench moved t_ref by 7 to 32 ns and KLU slowed the .dc sweeps of linereg and servo_dc, so neither was kept |
| 58 | skobal_por | POR not asserted on the second ramp after all three supplies had been at 0 V for 20 us: it fell at VDDD 0.58 V (least POR/VDDD 0.00017), so READY rose 1546 ns before the LNA current settled (powercycle bench, tt, extracted core c) | each detector's latch kept its state with its supply at 0 V. G had no path to VSS but leakage and sat at about 0.37 V, and on the next ramp MH's 170 fF gate, then on G, coupled G up with S until the latch regenerated set | a supply-loss clear in each detector (XMR, XCR, XZP, XZN; XCLR on G and XCLRO on GOOD), MH's gate on an inverter of its own, and low-Vt NAND pull-ups of L 2 um (rows por_rearm, powercycle_por and powercycle_ready). Tried on the way with POR-alone dev decks at four corners (not kept): the clear on G alone left GOOD at 0.3 V and POR under 0.8 VDDD on a 1 us ramp at ss_cold; clearing GOOD too still left POR under 0.8 VDDD there, dragged to -0.33 V by XCP as VDDD fell; low-Vt pull-ups of L 0.5 um mended that, but with G still on MH a 1 ms fall and a 20 us ramp came back set at tt (por_cycle bench), because VR followed S down and the clear did not fire, and those pull-ups leaked 0.2 uA at ff_hot (por bench, row por_current); with MH on GOOD, standard-Vt pull-ups left POR at 0.65 VDDD on a 1 us ramp at ss_cold, and low-Vt ones of L 2 um at 0.98 VDDD with 4.4 nA of leakage at ff_hot, but POR fell while VDDA and VDDRF were still ramping after VDDD at ss_cold (por bench, case 3), which MH's gate on an inverter of its own mended; XZN at L 20 um stopped the ss_cold and ss_hot runs at their first time point |
| 59 | powerup and powercycle benches | READY 458 ns before the LNA current settled at ff_hot (powerup, row powerup_ready; powercycle -267 ns), after the POR change of row 58 had moved the release 19 ns earlier against the clock (CI run on a clean clone) | five of the sequencer's flops (count, synchroniser, run, core enable) fell together within 0.2 ns of a falling edge of the gated clock with RST_N steady, and the count restarted in LOW_POWER. The decks ran at reltol 1e-3: the same powerup run at reltol 1e-4 kept every flop. Gear integration at 1e-3 kept them in that run but not in powerup_late at ff_hot, where core_en toggled and READY never rose (debug copies of the decks at ff_hot, not kept) | the powerup, powerup_late and powercycle benches at the project's reltol of 1e-4 with KLU; the powercycle bench stops its clock while the supplies are at 0 V: powerup 140.9 ns, powerup_late 145.6 ns and powercycle 140.8 ns at ff_hot (final CI run), with 6 to 12 minutes a corner for these three benches |
| 60 | skobal_opamp | READY 3.7 ns before the LNA current settled in LOW_POWER at ss_cold on a wake that followed a wake cut 189 ns after EN and 10 us of sleep with the clock running (short_wake bench, extracted core c, row short_wake_ready) | in sleep nothing defined VDDI, X1, D1, CZ or TAIL. A wake cut 48 ns into the servo's run left them near 0.9 V, and at -40 C they were still there 10 us later, against about 0.4 V after a long sleep, so the next wake's servo started elsewhere. The front end alone at ss_cold settled 226.5 ns after SERVO_EN after such a wake and 213.2 ns after a long sleep (front-end deck on the schematic, not kept) | sleep switches MSV on VDDI, MSD on TAIL and MSX on X1 (nfet_01v8 W 2 L 0.15, gate ENB; the PMOS that tied X1 to VDDI removed), which hold every inner node at VSS: 200.9 and 202.4 ns in the same deck; the switches drawn beside the input pair so that D1's wiring stays as it was |
| 61 | real-number model | after the sleep switches of row 60 the model settled 27.5 ns late at tt (9.7 %) and 56.4 ns late at ff_hot (26.3 %, row model_agree's figure) against the whole bench (make model-params, extracted core c) | the whole bench takes the later of its two wakes. Before the switches the restart after the 50 ns EN-low pulse began with X1 high and VG rose with the op-amp's bias, as the model's op-amp does. Now both wakes begin with X1 at VSS, and the second stage lifts VG before the bias is up | the model starts its op-amp output at v_g_wake, VG 20 ns after SERVO_EN in a transistor wake from sleep (model_core, copy d): 1.7 % at tt, 5.9 % at ss_cold, 1.5 % at ss_hot and 0.4 % at ff_hot (make model-params) |
| 62 | skobal_ref | row servo_power_mc missed: 14.368 mW at tt sample 20 against at most 14 mW, two of 30 samples over (CI run on a clean clone of d216f82) | the sleep switches of row 60 added devices ahead of the reference in the netlist, so each mismatch sample drew new values. The row had 13.9 mW before; the power's spread is 4.4 % (one sigma) against 12.58 mW, 2.55 sigma under the limit (DC deck of the servo at tt, 200 samples, dev run). IREF's spread is 3.7 %: MP1/MP2 hold about 45 % of its variance, MNO 33 % and RS 19 % (same deck, one group at a time at four times the area) | RS as four elements, two in series and two in parallel, and IREF 3 % lower (l = 8): servo_power_mc 13.96 mW (servo_step bench, 30 samples, tt), nf_budget with rc 5.687 dB at ss_hot against 5.7 dB. Tried on the way (servo_step bench, 30 samples): MP1/MP2 at L = 4 with RS in four cut IREF's spread to 2.2 % but slowed t_ref at ss_cold from 94 ns to 134 ns (W 10) and 140 ns (W 20), and still left 14.18 and 14.19 mW; MNO as four of MN1's units with RS in four cost 11 ns of t_ref and left 14.20 mW; IREF 2.2 % lower with RS in four left 14.10 mW; 5 % lower passed with 13.66 mW but put nf_budget at 5.72 dB |
| 63 | stability bench | the operating point at ss_cold failed dynamic and true gmin stepping and source stepping, and the transient op did not end within signoff's time-out (skobal_rc, CI run on a clean clone of 5b419ff) | Magic's resistance extraction numbers its nodes differently from run to run, and in that run's netlist of three rc copies Newton's method found no path; another extraction of the same layout converged (development run) | `.option rshunt=1e12` in the stability deck: that run's netlist converged, and on the other netlist k_min moved from 51.160 to 51.132 and delta_max from 0.82008 to 0.82012 (copies of both run folders, ngspice alone) |
