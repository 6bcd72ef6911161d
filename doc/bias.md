# Bias: the reference, the servo op-amp and the power-on reset

Three blocks set up the front end's bias and hold it off until the supplies can carry it:
`skobal_ref` makes IREF, `skobal_opamp` closes the servo that turns IREF into the LNA current, and
`skobal_por` holds the sequencer in reset until all three supplies are high enough for that current
to be final. The servo's replica and mirror sit in `skobal_core`, whose circuit is described here and
whose layout is in "skobal_core layout". Every figure below is from the schematic, printed by
`signoff sim signoff/skobal.toml BENCH --corner CORNER --samples 0 --schematic` unless a line says
otherwise.
Corners: tt 1.80 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C.

## skobal_ref: constant-gm current reference

`.subckt skobal_ref VDDA VSS IREF EN`. IREF sinks the core's current from an outside
diode-connected PMOS.

The reference is a beta multiplier. MN1 (one unit, W = 8 L = 2) and MN2 (K = 16 units) carry
equal currents set by the low-Vt PMOS 1:1 mirror MP1/MP2, and RS in MN2's source sets

    I = 2 / (beta1 RS^2) (1 - 1/sqrt(K))^2

RS is four res_high_po_0p35 of l = 8, two in series and two in parallel (one element's value,
about 9.8 kohm at tt), for about 14 uA at tt; four elements carry a quarter of one's mismatch
variance. EN is a logic
level on VDDD = VDDA. EN low pulls PG to VDDA and NG (with IREF's mirror) to VSS, so every branch
is off.

MN2 has sixteen units against one in MN1. The LNA current follows IREF, and READY may rise soon
after the power-on reset releases on a slow supply ramp, so IREF must be near its final value by
then. A mirror error e moves the current by e/(sqrt(K) - 1), which is 1.0 e for K = 4 and 0.33 e
for K = 16. From 1.45 to 1.8 V at tt, IREF moved 8.9% with the first cut (K = 4, no cascode) and
0.5% with this one (dev sweeps).

Low-voltage cascodes keep e from following VDDA. MP1c/MP2c (low-Vt PMOS, W = 40 L = 1) hold both
mirror drains at VBP + VSG, and the diode connection is taken from MP2c's drain (PG). VBP is VDDA
less the VSG of a narrow low-Vt diode MPB (W/L = 1, about 20 times the mirror's current density),
fed by MNB (one unit on NG), which leaves the mirror devices about 0.2 V of VSD. MC2 (low-Vt NMOS,
W = 64 L = 1, gate on NG) holds MN2's drain near NG - 0.5 V whatever PG does. The mirror is low-Vt
(VSG about 0.7 V) so that the cascode fits above MN1 and MC2 at 1.45 V.

The output mirror MNO (one unit, 1:1 with MN1) is cascoded by MNOc (low-Vt, W = 32 L = 1), so that
its VDS does not follow the IREF node, which sits a PMOS VSG below VDDA in the core.

The start-up senses the core current and has no memory. MSS (W = 1 L = 2, gate on NG) pulls X low
once the core runs. It can sink about 20 times the pull-up current, so X sits within 7 mV of VSS
and MSU is off at every corner. A weak pull-up of eight W = 0.42 L = 20 PMOS in series holds X high
in the dead state and draws 39 nA at ss_cold to 103 nA at ff_hot, under 0.6% of IREF. While X is
high, MSU (W = 2 L = 0.5, tens of uA) pulls PG down and MSU2 pulls VBP down, so the cascodes conduct
from the first instant and the core starts in a few ns. MSUE cuts that path while EN is low, and
MXR sets X high while EN is low so that the start-up fires at the next EN rise however short the
sleep.

### Figures: startup bench, schematic

Runs of 2026-12-26. Three starts into the core's load from every node at 0 V (ramp, long sleep, 20 ns and 50 ns EN-low
pulses); rows ref_start (iref_ua at least 1 uA), iref_err (at most 2 %) and startup_leak (at most 1 %).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| iref_ua (uA) | 14.065 | 10.429 | 13.780 | 18.778 |
| iref_err_pct (%) | 2.4e-5 | 6.4e-5 | 1.3e-4 | 7.8e-6 |
| startup_pct (%) | 0.476 | 0.372 | 0.273 | 0.550 |
| t_ref_ns, EN rise to IREF within 2 % (ns) | 87.9 | 95.1 | 94.8 | 72.5 |
| t_ramp_ns, supply ramp end to IREF within 2 % (ns) | 144.9 | 1425.6 | 1364.4 | 0 |
| i_sleep_na, EN low (nA) | 2.89 | 2.64 | 3.32 | 9.18 |

All three rows are met at every corner. t_ref_ns at ss_cold (95.1 ns) is 1.35 ns longer than the
sequencer's 93.75 ns from ref_en to servo_en and core_en; no row judges that gap on its own.

### Planted fault ref_start_dead

The fault ties XMSU's gate to VSS (MSU2 is left). Applied to a copy of the project, the startup
bench printed iref_ua = 0.000598 uA at tt, 0.000192 uA at ss_cold and 0.000695 uA at ss_hot: row
ref_start fails, so the fault is caught. At ff_hot the faulted reference still started
(iref_ua = 19.375 uA, t_ref_ns = 990.9 ns): the low-Vt mirror's leakage at 85 C, with the cascodes
opened by MSU2, carries the core out of its dead state in about 1 us. The start-up device is what
starts the reference at the other three corners, and what starts it in tens of ns at ff_hot.

## skobal_core: the LNA pair and its replica servo

`.subckt skobal_core VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VGO VG CT IREF SERVO_EN CORE_EN`.
The coils (Ld, the centre-tapped Ls) and the balun sit outside, in `skobal_afe`. Every device inside
is a kit device.

| port | use |
|---|---|
| VDDA | bias supply (mirror, op-amp, enable inverters, cascode gate) |
| VDDRF | RF load supply, feeding only Rq here and the Ld coils outside |
| VSS | ground |
| INP, INN | gates of the pair, from the balun's secondary ends |
| SP, SN, LSCT | sources of the pair to the centre-tapped Ls, and its centre tap |
| OUTP, OUTN | cascode drains, with Ld to VDDRF and the 200 fF mixer loads outside |
| VGO, VG | op-amp output and the net it drives (replica gate, Riso), one node in `skobal_afe` but two ports so that the loop bench can break the loop between them |
| CT | balun centre tap: the pair's DC gate bias, fed from VG through Riso and held by Cct |
| IREF | the reference's sinking current, into the mirror diode MP0 |
| SERVO_EN, CORE_EN | enables from kit buffers on VDDD; low is sleep |

### Normal operation

The mirror pushes I_rep = 7 IREF into the replica's top node T. The op-amp compares T with VRT and
drives VG until the replica sinks exactly I_rep. A starved replica lets T rise, so the error always
has a sign and VG = 0 is never an equilibrium. The replica copies one side of the pair at 1/32 (M1r,
M3r and Rr), so the pair carries 2 x 32 x 7 = 448 IREF (6.47 mA at tt in the whole bench, schematic, `make plots`). VG reaches the balun's
centre tap through Riso, and Riso Cct (about 15 ns) filters it outside the loop. Cct also puts the
op-amp's noise in common mode.

VRT is made by a second low-Vt diode MP0b at half MP0's current density: MPx copies IREF into the
NMOS diode MNx, and MNy sinks 8 IREF from MP0b's sixteen units. At equilibrium T = VRT, so MP1 copies
at the diode's VSD and the LNA current follows IREF alone, not VDDA. MP0b's VSG is a little below
MP0's, so VRT and T sit a little higher than the mirror's gate. This keeps the replica cascode M3r out
of triode and leaves the op-amp's tail some headroom at 1.62 V and -40 C, at the cost of about 1% of
LNA current from MP1's lower VSD. RT sets the replica stage's gain near 1, so that the op-amp's
integrator is the loop's one dominant pole. It carries no current at equilibrium and costs no accuracy.

RT returns to VRT and not to the mirror's gate. When the replica is off at wake-up, all of MP1's
current flows through RT, and on the mirror's own gate it would leave MP0 only IREF/8, starving MP1,
MP2 and the op-amp. VRT carries 8 IREF, so it stays put and T rises only 7 IREF x RT (about 0.2 V)
above it, inside the op-amp's input range (Design failures, rows 8 and 9).

### Sizing

- M1/M2: 320 um in 64 fingers of 5 um, 3.2 mA a side at an overdrive near 0.1 V (moderate inversion,
  best gm/Id for the noise). Cgs is about 0.25 pF. Cex (15.3 x 15.3 um MIM, about 0.48 pF, with about 43 fF of
  drawn wiring from the gate to the source beside it) gate to source makes about 0.75 pF a side, an input Q near 1.2, and sets Re(Zin) = gm Ls / (Cgs + Cex).
- M3/M4: three quarters of the pair's width at L = 0.25 um, because they stack under a 0 V gate in
  sleep and the longer L cuts the leakage.
- Ct (14.5 x 14.5 um MIM) from each output to VDDRF centres the Ld tank at 2.44 GHz with the 200 fF
  load and about 108 fF of drawn wiring. Rq (res_high_po_5p73, L = 8 um) de-Qs the tanks to about 4,
  which keeps the phase flat across the band and corners and the gain at 1.9 and 3.5 GHz well under
  the band's.
- Rcm under the Ls centre tap, about 30 ohm of poly (res_generic_po, eight 5 x 25 um strips in
  parallel, drawn beside the pair), gives
  1 + 2 gm Rcm, about 3.2 or 10 dB, of common-mode rejection.
- VCAS is VDDA when awake (Mcs) and 0 V in sleep (Mcz). Ccas, 4 pF of MIM, holds it at RF.
- VDDRF and VDDA are decoupled on chip by 10 pF and 5 pF of MIM, each through about 19 ohm of poly
  (res_generic_po, 10 x 4 um). The resistor damps the bond wire's resonance with the MIM, and with
  1 nH and 0.3 ohm on every supply it keeps the outputs' common-mode resistance positive up to 20 GHz
  (stability bench). Among 10 to 40 ohm, 19 ohm gave the most common-mode loss at 20 GHz.
- The mirror is pfet_01v8_lvt at L = 1 um for matching and output resistance. Its VSG is about
  0.6 V at 10 uA against about 1.1 V for pfet_01v8, which leaves the reference's sink headroom at
  1.62 V. Asleep, MPoff and MPoffb pull the mirror's gate and VRT to VDDA, so no copy conducts. There
  is no series switch in the diode (Design failures, row 6).
- Replica: M1r is 10 um in two 5 um fingers as in the pair, M3r 7.5 um. Rr = 2 x 32 x Rcm plus 32
  times the Ls half coil's DC resistance (about 1.2 ohm at Q = 10), about 1.97 kohm, so that M1r sees
  the pair's source voltage. It is built from Rcm's own strip, eight 5 um wide strips in series,
  each 2 % longer than an Rcm strip for the half coil's share, so that heads, contacts and the
  temperature coefficient ratio exactly. Its VSS end has its own track to Rcm's VSS bars, so the
  replica's ground is taken where the pair's current leaves Rcm.
- Riso (res_high_po_1p41, L = 8 um) and Cct (6.4 pF) give about 15 ns, inside the wake budget.
- Ccas and Cct are drawn as plates of at most 30 x 30 um, the largest the kit's generator draws:
  Ccas as four 25 x 20 um plates (2000 um^2, as one 40 x 50 um) and Cct as eight 20 x 20 um plates
  (3200 um^2, as two 40 x 40 um). The schematic lists the plates, so the design is unchanged apart
  from about 1% more fringe capacitance.
- Junction areas: W is the total width in nf fingers of W/nf. There are floor((nf+1)/2) drain
  strips and floor(nf/2)+1 source strips, each 0.29 um long, so ad = nd Wf 0.29,
  pd = 2 nd (Wf + 0.29) and likewise for the source. The extracted netlist has its own areas.

## skobal_opamp: the servo's two-stage Miller op-amp

`.subckt skobal_opamp VDDA VSS INP INN OUT IBIAS EN`. IBIAS: 10 uA into the pin from the outside PMOS
mirror. EN low: no current, OUT at VSS (the LNA gate bias is then 0 V), and every inner node at VSS.

Topology: low-Vt NMOS input pair M1/M2 with a low-Vt PMOS mirror load M3/M4, tail M5; second stage
M6 (low-Vt PMOS) with M7 (NMOS) as its current source; Miller capacitor with a series resistor; one
regular-Vt PMOS header for both stages.

Sizing reasons:

- Input common mode 0.9 to 1.3 V with VDDA down to 1.62 V. A PMOS pair would need its common mode
  below about VDDA - VSG - Vdsat(tail) = 0.4 V at ss_cold (pfet_01v8 VSG is 1.0 to 1.2 V there). An
  NMOS pair fits when both its VGS and the load's VSG are low: the low-Vt devices give 0.6 V and 0.8 V
  at ss_cold, leaving the tail 0.28 V at 0.9 V and the pair 0.15 V of VDS at 1.3 V.
- Bias unit: NMOS W = 4 L = 2 at 5 uA (Vov about 0.15 V); L = 2 for mirror accuracy and output
  resistance. MB two units (10 uA), M5 eight units (40 uA), M7 twenty units (100 uA).
- M1/M2: W/L = 40 (W = 40 L = 1) puts the pair near weak inversion (gm about 0.4 mS, low VGS); L = 1
  for gain and offset. M3/M4: W = 20 L = 1 for output resistance (stage-1 gain about 47 to 50 at tt).
- M6: five times M3 at the same L and current density, so X1 rests at M3's drain voltage (no
  systematic offset). OUT reaches down to about M7's Vdsat, 0.2 V.
- Cc about 1.0 pF (22 x 22 um MIM) sets GBW = gm1 / (2 pi Cc) near 30 MHz; RZ about 2 kohm, above
  1/gm6, moves the zero into the left half plane.
- Header MH (pfet_01v8, W = 80 L = 0.35): the low-Vt PMOS leak about 1 uA at ff_hot with VSG = 0, so
  they must not see VDDA while EN is low; it drops 12 to 16 mV at 150 uA.
- Sleep switches MSV, MSD and MSX (nfet_01v8 W = 2 L = 0.15) hold VDDI, TAIL and X1 at VSS while EN
  is low; D1 follows TAIL through M1, whose gate VRT is at VDDA in sleep, and CZ follows X1. Each
  wake then starts from the same state whatever the last one left (Design failures, row 60); VDDI is
  down about 10 ns after EN falls at ss_cold. The switch sits on TAIL rather than on D1, so it adds
  nothing to the mirror pole at D1.

### Figures: op-amp bench (benches/opamp.sp) and loop bench, schematic

The op-amp bench is not one of the configuration's benches and no row judges it: it was run through a
development configuration that includes signoff/skobal.toml and adds it as a bench (run of 2026-12-26,
`--schematic`). Open loop, the
worst of five (common mode, output) points; IBIAS 10 uA ideal; load 100 fF plus 2 kohm and 6 pF.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| a0_db, open-loop gain at 1 Hz (dB) | 63.95 | 60.81 | 61.87 | 61.62 |
| gbw_mhz (MHz) | 32.82 | 37.64 | 26.41 | 30.23 |
| pm_deg, unity-gain feedback (deg) | 72.3 | 82.5 | 72.8 | 65.5 |
| i_opamp_ua, supply plus IBIAS (uA) | 162.7 | 163.4 | 163.2 | 162.2 |
| t_settle_ns, 0.2 V follower step to 2 % (ns) | 38.0 | 36.2 | 44.1 | 38.6 |
| i_off_na, EN low (nA) | 0.0043 | 0.0034 | 0.0066 | 0.0130 |

In its place in the servo (loop and servo_dc benches, `--schematic`, runs of 2026-12-26; rows servo_pm
at least 45 deg, servo_crossings exactly 1):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pm_deg (deg) | 71.90 | 79.47 | 75.27 | 68.53 |
| gm_db (dB) | 22.81 | 20.99 | 23.12 | 22.60 |
| f_unity_mhz (MHz) | 32.48 | 26.67 | 24.84 | 37.20 |
| crossings | 1 | 1 | 1 | 1 |

## skobal_por: power-on reset on three supplies

`.subckt skobal_por VDDD VDDA VDDRF VSS POR`; POR is a logic level on VDDD, high = reset.

Topology: one detector per supply, each powered by the supply it watches alone, so the supplies may
come up in any order; POR is the NAND of the three detectors' GOOD outputs, on VDDD, so an absent or
low supply holds reset. The NAND's pull-ups are low-Vt, because XCP drags POR below VSS when VDDD
falls, and POR must follow VDDD again early on the next ramp at ss_cold. They are 2 um long, since
at L = 0.5 um their leakage after release was 0.2 uA at ff_hot. In each detector:

- Threshold, a bandgap comparison: Q1 (one pnp unit) and Q2 (eight units) behind equal resistors RA
  carry equal currents where X = E1, that is where I RB = VT ln 8; then
  SP = Vbe1 + (RA/RB) VT ln 8, and RT over RSH lifts it to the supply:

      trip = SP (1 + RT/RSH) + 2 RT VT ln(8) / RB    (plus the bias switch's drop, a few mV)

- Comparator: low-Vt NMOS pair (W = 16 L = 8) with a low-Vt PMOS mirror (W = 12 L = 12), so that it
  works from about 1.2 V at ss_cold; its polarity makes a starved comparator read "not yet". The
  tail is RTL, res_high_po_0p35 l = 25.
- Latch, skewed (strong and weak inverters, 50 fF MIM to S on GB and to VSS on G) to come up with
  GOOD low on any ramp; set once through two inverters on S.
- The latch switches the detector's bias off (header MH, pfet_01v8 W = 40 L = 0.5): after release
  only leakage flows. MH's gate (about 170 fF) has an inverter of its own on GN. On G it would
  couple G up with S on a ramp and set the latch from any charge that G kept, and on GOOD it would
  lift GOOD on a late supply's ramp and release POR early.
- Clear. While S is at 0 V, G has no path to VSS but subthreshold and junction leakage, and keeps a
  few hundred mV for milliseconds. XMR, a diode-connected PMOS, charges VR (a 50 fF MIM) to about a
  threshold under S. When S falls, the low-Vt XZP raises Z from VR, and XCLR and XCLRO pull G and
  GOOD to VSS. While S is up, the long XZN holds Z at VSS. On a slow fall VR follows S down and the
  clear may not fire, but G then follows S down through XLAP, and the skew resets the latch on the
  next ramp.

The latch forgets whenever its supply has been at 0 V. The por_cycle bench takes all three supplies
up in 1 us and then down and up again, and judges POR on the second ramp, as the por bench does on
the first (row por_rearm): a 1 us fall, 20 us off and a 1 us ramp; a 100 us fall, 200 us off and a
20 us ramp; a 1 us fall, 2 ms off and a 20 us ramp; a 1 ms fall, 20 us off and a 20 us ramp. The
powercycle bench does the same to the whole chip (rows powercycle_por and powercycle_ready). A sag
after release that does not reach 0 V is not watched, and no bench runs one.

Sizing reasons for the trip. The LNA current is within 2 % of its value at the full supply from
1.305 V (tt), 1.425 V (ss_cold), 1.215 V (ss_hot) and 1.36 V (ff_hot) up (linereg bench, schematic;
row lna_supply holds it at 1.45 V or less), and every corner's supply is at least 1.62 V. The trip
is placed in the middle of that window, near 1.53 V. RB (l = 20) sets the share of VT ln 8 in SP so
that the trip is flat over temperature, and RSH (l = 120) against RT (l = 30) lifts it to 1.53 V.

The comparator's offset is multiplied at the trip by d(trip)/d(VT ln 8) = (RA/RB)(1 + RT/RSH) +
2 RT/RB, which is 9.9. The pair and the mirror are sized for that: the first cut (pair W = 4 L = 2,
mirror W = 2 L = 2) gave 57 mV of trip spread (one sigma) over 30 mismatch samples. The pair's gate
area is limited by the fast ramp, because with a W = 32 L = 16 pair the detector set itself at
1.0 V to 1.2 V on a 5 us ramp. The mirror's gate area is limited by the time to release after a
fast ramp, because D1 slews from the supply down by a VSG on the tail current. With W = 20 L = 20
the release came 1.9 us after a 1 us ramp at ss_hot (RTL l = 100), and 1.1 us after it with
RTL l = 50, which made the whole bench's first wake 920 ns. XCO (7 x 7 um, about 100 fF) holds
OUT low against the larger devices' coupling on a 1 us ramp, where 50 fF let the detector set at
1.24 V at ff_hot.

The three detectors draw 61 uA together while they watch their supplies at 1.40 V to 1.45 V
(por_trip bench at tt), and nothing but leakage once POR has released.

### Figures: por bench, schematic

Six copies: all three supplies together (1 us and 1 ms ramps), VDDD first (1 us; 1 ms), VDDA and
VDDRF first (1 ms), VDDRF last (1 ms after 1 us ramps); every node at 0 V at the start. The 1 us case
with all supplies together is judged on its own 40 us transient with a 2 ns step, the rest on a
2.3 ms transient with a 200 ns step limit. Rows: por_ok (1), por_trip (at least 1.45 V), por_trip_hi
(at most 1.6 V), por_current (at most 0.1 uA, ff_hot). The figures below are the por bench's lines
in the final CI run (doc/results.md names it).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| por_ok | 1 | 1 | 1 | 1 |
| por_trip_v, least lowest supply at release (V) | 1.5351 | 1.5379 | 1.5354 | 1.5336 |
| por_trip_hi_v, greatest over the 1 ms cases (V) | 1.5357 | 1.5385 | 1.5357 | 1.5341 |
| t_por_us, 1 us ramp end to release (us) | 0.040 | 0.158 | 0.330 | -0.018 |
| i_por_ua, all supplies after release (uA) | 1.0e-4 | 6.4e-5 | 2.2e-4 | 4.4e-3 |

Most of the leakage at ff_hot is the NAND's low-Vt pull-ups.

A negative t_por_us is a release before the 1 us ramp has ended (the supply already past the trip).
The por bench drives ideal ramps through 10 ohm. Inside the whole chip, in the same CI run, the
whole bench woke in 389.4 to 389.7 ns at the four corners and the sleep bench read 0.368 uA at
ff_hot.
The powerup benches ramp all supplies together over 5 us, or VDDD over 1 to 3 us and then VDDA and
VDDRF over 4 to 6 us, with EN high; their READY margins (rows powerup_ready and powerup_ready_late)
are in doc/results.md.

## Mismatch

Three limits rest on matching: the POR trip against the LNA current's 2 % supply point, the servo's
offset against the READY margin and the LNA current, and the reference's start. Each is run over
30 fixed-seed mismatch samples on a short bench, as rows with `samples = 30` in
`signoff/skobal.toml`. The decks load no mismatch model themselves. Matched devices are separate
instances and no netlist of the project uses m= (the eight Q2 units, the three detectors and the two
reference copies each take their own draw). A multi-finger device is one instance with one draw, and
the kit scales that draw by the device's whole area. Figures are from the schematic, printed by
`signoff sim signoff/skobal.toml BENCH --samples 30 -j 2` on 2026-12-25, which runs each row at its
own corners. The wall times are for those 2 jobs.

### POR trip (por_trip bench)

skobal_por with its three supplies on one ramp, 0 to 1.2 V in 5 us and then to the corner's supply
in 200 us. A detector's trip is the supply at which its GOOD crosses half the supply. trip_v is the
least of the three and trip_hi_v the greatest, since with the supplies in either order the release
can follow any one detector.

| row | corner | limit | nominal | over 30 samples | sigma of one detector |
|---|---|---|---|---|---|
| por_trip_mc (trip_v) | ss_cold | at least 1.45 V | 1.539 V | 1.510 V least (sample 26) | 13 mV |
| por_trip_hi_mc (trip_hi_v) | ss_hot | at most 1.6 V | 1.536 V | 1.566 V greatest (sample 24) | 16 mV |

The least and greatest over 30 samples are from the final CI run. The nominal and sigma columns
are from the 2026-12-25 run, made before the clear was added, and were not run again; 60 runs took
72 s (2.2 s of CPU each) in that run.

### Servo offset (servo_step bench)

The front end as in skobal_afe, awake from sleep on the sequencer's counts: REF_EN at 100 ns,
SERVO_EN and CORE_EN three clock periods later, and a READY marker eight periods after those.
The bench prints the settling of the LNA current into its 2 % band, the READY margin, the final
LNA current and IREF, their ratio's error against 448 and the active power of VDDA and VDDRF.

An offset Vos of the op-amp moves the servo's equilibrium to T = VRT + Vos, so RT carries Vos/RT
out of the replica's 7 IREF. The final LNA current moves by Vos/(7 IREF RT), about 5 % for 10 mV
(7 IREF RT is about 0.2 V). The mirror and the replica against the pair add their own errors. The
settling is measured into the band around each sample's own final current, so an offset moves it only
through the changed operating point, and mismatch shifts the READY margin by a few ns. The final
current moves more, and that shows in the active power.

| row | corner | limit | nominal | over 30 samples | sigma |
|---|---|---|---|---|---|
| servo_ready_mc (ready_margin_ns) | ss_cold | at least 15 ns | 46.8 ns | 37.3 ns least | 4.6 ns |
| servo_ratio_mc (ratio_err_pct) | ss_cold | at most 15 % | 4.10 % | 12.08 % greatest | 3.2 % |
| servo_ratio_mc (ratio_err_pct) | tt | at most 15 % | 0.56 % | 6.72 % greatest | 1.7 % |
| servo_power_mc (p_afe_mw) | tt | at most 14 mW | 12.735 mW | 14.069 mW greatest (sample 30), missed | 0.57 mW |

The margin row allows for the bench itself. Without mismatch it reads 46.8 ns at ss_cold, where the
whole bench reads 45.0 ns for its wake from settled sleep and 41.0 ns for its restart after a short
EN-low pulse, so 15 ns here leaves the whole chip a positive margin. At the other corners the step
bench reads more margin than the whole bench (14 ns more at tt, 48 ns more at ff_hot), which was not
traced, but those corners have 70 ns or more of margin in the whole bench.

At tt the LNA current spreads from 6.09 to 7.25 mA (sigma 4.5 %), mostly from IREF (13.7 to
15.5 uA, sigma 3.5 %), the rest from the servo's ratio. 60 runs took 33 s (0.9 s of CPU each).

On the extracted core, in the final CI run (`signoff run signoff/skobal.toml`, the core's layout
with capacitance only), the same 30 seeds give a READY margin of 28.5 ns least at ss_cold, a ratio
error of 10.7 % greatest at ss_cold, and an active power of 13.75 mW greatest at tt, so row
servo_power_mc is met there, by 0.25 mW. The 14.07 mW above was printed with the balun of 35
and 28 um tracks, and the schematic run that the README names gives 13.8 mW with the present
balun. The margin is small because the LNA current follows IREF, whose own mismatch is most of the
spread (Design failures row 23).

### Reference start (ref_start bench)

Two copies of skobal_ref into the core's mirror diode: one started with its supply and EN ramped
from 0 V in 10 us, the other the same and then EN low for 20 ns at 11 us. IREF is the mean of the
last 200 ns of a 13 us run, and the warm value is the operating point with EN high.

| row | corner | limit | nominal | over 30 samples |
|---|---|---|---|---|
| ref_start_mc (iref_ua) | tt | at least 1 uA | 14.50 uA | 13.32 uA least (sigma 0.47 uA) |
| ref_start_mc (iref_ua) | ss_cold | at least 1 uA | 10.74 uA | 9.67 uA least (sigma 0.43 uA) |
| iref_err_mc (iref_err_pct) | tt | at most 2 % | 0.0007 % | 0.0030 % greatest |
| iref_err_mc (iref_err_pct) | ss_cold | at most 2 % | 0.0076 % | 0.0100 % greatest |

60 runs took 74 s (2.4 s of CPU each).

## Not run

- Supply sags and brown-out after release (not watched by design), ramps other than 1 us and 1 ms.
- Layout: the reference and the POR are not drawn. The op-amp is drawn inside `skobal_core`
  ("skobal_core layout"), whose extracted figures are listed there.
