Design review
=============

The plan was reviewed twice before design work, and a third time when the layout, the balun's skin
branch, the model and the logic's bench were planned. Each finding below gives the failing case that
was worked through, its severity, the fix that went into the design (or the reason for none), and the
test or run that covers it. Severity is high where a binding row or the IP's function would fail, and
medium where a check could pass on a broken design. The results name the run that made them. Rows of
``signoff/skobal.toml`` are named in the form ``row gain``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 22 14

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR1
     - No element resonates the gate capacitance. Each gate looks like about 100 - j(330 to 590)
       ohm, the primary sees about 50 - j(160 to 300) ohm, so S11 is near -1 dB and 5 to 10 dB of
       gain is lost.
     - high
     - Balun and gate network form one match with input Q 1 to 1.5: Cex 0.52 pF kit MIM beside Cgs,
       Ls 0.8 nH per half, the secondary's leakage inductance, and Cp 0.52 pF across the primary.
     - rf and noise benches at every corner (rows gain, s11, nf)
     - met: gain 17.5 dB (ss_hot), S11 -13.2 dB (tt), NF 5.00 dB (ss_hot), worst corners (extracted core, final CI run)
   * - DR2
     - S11 at the corners with input Q up to 4: band edge, 3 % centre shift and 15 to 20 % movement of
       Re(Zin) give about -8 dB.
     - high
     - Input Q at most 1.5. The RFIN wire load and the primary MIM are in every corner run, and the
       balun and coil models follow the corner's metal RC.
     - rf bench at tt, ss_cold, ss_hot, ff_hot (rows s11, s11_stretch); crossings (doc/crossings.md)
     - met: S11 -13.2 dB (tt) worst (limit -8, stretch -10) (extracted core, final CI run)
   * - DR3
     - Q = 10 windings in met5 alone need OD about 530 um, with 1.5 to 2 pF of Cox and a
       self-resonance near 3.4 GHz.
     - medium
     - met5 strapped by met4 with via4 arrays except at the crossings. The self-resonance stays under
       its 4.5 GHz target because the match needs the inductance (doc/balun.md).
     - balun tool report (each winding's Q, self-resonance and loss); tests/test_balun.py
     - self-resonance under 4.5 GHz at every wiring corner: open, on signoff/pending (balun-srf)
   * - DR4
     - The servo has a dead equilibrium. Comparing the replica's drain with the pair's, both are off
       at VG = 0, and a negative offset pins VG at 0 V while READY still rises.
     - high
     - The op-amp compares the replica's top node T with VRT, a copy of the mirror's gate voltage, so
       a starved replica lets T rise and the error always has a sign.
     - loop bench: Tian probe at the op-amp output (row servo_pm) and a .dc sweep of VG (row
       servo_crossings); whole bench wakes from sleep
     - met: phase margin 69.1 deg (ff_hot) worst, exactly one zero crossing at every corner (extracted core, final CI run)
   * - DR5
     - The centre tap floats at RF and the pair passes common mode at full gain. 5 % quadrature common
       mode gives about 11 degrees of phase imbalance.
     - high
     - Cct 6.4 pF from CT to VSS with Riso 2 kohm to VG. Rcm 30 ohm under the Ls centre tap gives
       about 10 dB of common-mode rejection. The output tanks are de-Q'd to about 4.
     - rf bench at four corners and 30 mismatch samples (rows phase, phase_mc, amp_imb)
     - met: phase imbalance 0.975 deg (tt), 1.41 deg (tt sample 14) over 30 samples (extracted core, final CI run)
   * - DR6
     - Clocking in sleep alone reaches the sleep limit: a clocked synchroniser, a clock gate and its
       tree buffer draw about 2 to 2.8 uA at ff.
     - high
     - One kit and2 driven by the raw EN stops CLK at its root. Tree buffers sit downstream only,
       and the cascodes are 0.25 um long.
     - sleep bench at ff_hot, EN low, CLK running, sequencer in kit cells (row sleep)
     - met: sleep current 0.364 uA (ff_hot) (extracted core, final CI run)
   * - DR7
     - No power-on reset. With EN high while the supplies ramp, about one start in 16 begins past
       the READY count, or core_en rises before ref_en.
     - high
     - skobal_por on kit devices. The sequencer's reset is !EN or POR, released synchronously.
     - powerup bench (both supply orders, EN high, row powerup_ready); Icarus bench with EN high from
       t = 0 (bench logic)
     - met: READY margin 29.3 ns (ss_cold) (all supplies together) and 29.3 ns (ss_cold) (VDDD first); reset test 0 unknown outputs (extracted core, final CI run)
   * - DR8
     - Wake and READY figures pass on a dead or railed bias, since a flat current is "within 2 %" at
       0 ns.
     - medium
     - Settling is the last exit from the 2 % band. The final LNA current is held within 15 % of
       448 IREF at each corner.
     - whole bench (rows wake, ready, i_lna_*); tests/test_meas.py with ringing, dead and early-READY
       waveforms
     - met: LNA current within 15 % of 448 IREF at every corner; measurement tests pass (extracted core, final CI run)
   * - DR9
     - Model agreement is met trivially when READY is on a fixed count.
     - medium
     - wake_err_pct is the larger error of wake and settling time, and the model's own figures are
       held by rows.
     - model bench at tt (rows model_agree, model_settle, model_wake, model_gain, model_nf); the
       model fault riso_narrow
     - met: wake_err_pct 1.90 % at tt, where the model settles in 310.2 ns against the transistors'
       304.4 ns and both wake in 389 ns (model against the extracted core, final CI run and
       ``make model-params``); at the other corners 3.7 to 6.4 % (``make model-params``)
   * - DR10
     - The reference's start-up stays on at ff_hot, or does not fire again after a short EN-low pulse.
     - high
     - Memoryless start-up sensing the core's current, reset while EN is low.
     - startup bench (0 V ramp, long sleep, short EN-low pulses; rows ref_start, iref_err,
       startup_leak, and the mismatch rows); whole bench's EN pulse mid-wake; fault ref_start_dead
     - met: IREF 10.7 uA (ss_cold) after a start from 0 V, 9.67 uA (ss_cold sample 9) over 30 samples; start-up leak 0.533 % (ff_hot); fault ref_start_dead caught (extracted core, final CI run)
   * - DR11
     - The phase-imbalance figure wraps at 180 degrees: -179 and +2 degrees print 361.
     - medium
     - r = -V(OUTP)/V(OUTN), phase imbalance = abs(arg r), amplitude imbalance = abs(20 log abs(r)).
     - tests/test_meas.py: a 3 degree, 0.3 dB pair across the cut in both orders, missing and
       garbled input
     - tests pass (pytest)
   * - R2-1
     - READY can rise with the LNA unpowered, because the POR sensed VDDD only.
     - high
     - skobal_por watches VDDD, VDDA and VDDRF. The reference's line regulation keeps the LNA current
       within 2 % of final from 1.45 V up.
     - por bench (rows por_ok, por_trip, por_trip_hi, por_current); linereg bench (row lna_supply);
       powerup bench; POR trip under mismatch
     - met: POR trip 1.53 V (ff_hot) least, 1.50 V (ss_cold sample 19) over 30 samples; LNA 2 % supply point 1.43 V (ss_cold); one crossing misses (signoff/pending, crossing-lna-supply) (extracted core, final CI run)
   * - R2-2
     - Binding rows can pass on the schematic core while the extracted core misses them.
     - high
     - skobal_core is drawn and has its layout key in signoff/skobal.toml, so every bench simulates
       the extracted core. Its estimated wire loads are gone.
     - signoff run of signoff/skobal.toml and signoff/skobal_core.toml (drc, lvs, pex, row servo_pm)
     - built: drc and lvs pass, every row above runs on the extracted core (capacitance only); with resistance extracted the noise figure misses at ss_hot, open on signoff/pending (core-rc) (extracted core, final CI run)
   * - R2-3
     - The whole bench completed only a wake that followed an interrupted one.
     - medium
     - The whole bench first completes an uninterrupted wake from settled sleep, then a wake cut by a
       50 ns EN-low pulse, and prints the worse of the two.
     - whole bench (rows wake, ready)
     - met: wake 390 ns (ss_cold), READY margin 19.2 ns (ss_cold) (extracted core, final CI run)
   * - DR12
     - The planted logic fault (READY on count 8) passes a bench judged at tt: READY still comes
       after settling there, though at ss_cold it comes 53 ns early.
     - medium
     - The logic bench holds the model at its slowest corner's settling and checks the exact counts.
     - bench logic (``rtl/tb_skobal_seq.sv``, the model at all four parameter files, rows
       logic_bench and logic_reset); fault ready_count8 against row logic_bench
     - met: 0 failures, READY 33.8 ns after the ss_cold band at least; the fault gives 1323 count
       and 165 ss_cold settling failures, READY up to 60.0 ns early (model, ``signoff sim ... logic
       --corner tt``); fault ready_count8 caught in the final CI run
   * - DR13
     - A circuit fault in a drawn block patches a netlist that no longer runs, so no row moves.
     - medium
     - A fault patches what is simulated: a layout script with a build that remakes the GDS, or a
       block that stays schematic. The layout fault patches layout/skobal_core.tcl and rebuilds.
     - layout fault layout_pair_finger (check lvs of skobal_core); model fault riso_narrow, which
       patches layout/skobal_core.tcl and rebuilds with ``make layout``, against rows model_settle
       and wake
     - fault layout_pair_finger caught by lvs of skobal_core, and riso_narrow_settle and
       riso_narrow_wake caught (final CI run). With riso_narrow the whole bench wakes in 644 ns at tt and 791 ns at ss_cold, and the model
       settles in 666 ns at tt (development runs on the patched layout)
   * - DR14
     - model_agree is met by construction when the model's servo parameter is a settling time of the
       same loop.
     - medium
     - The model computes settling from element parameters (op-amp GBW and slew, loop crossover and
       phase margin, Riso.Cct, the reference's start delay).
     - model bench at tt; model fault
     - met: the model's parameters are node admittances, the op-amp's GBW and slew in place, the
       loop's crossover and margin, Riso.Cct and the reference's start delay, each from a block
       deck; the whole bench's wake is only compared. Under riso_narrow the model follows the
       slip through tau_ct (666 against 644 ns, development run); in the final CI run the fault
       entries riso_narrow_settle and riso_narrow_wake are caught
   * - DR15
     - The CI budget breaks with mismatch on long benches: 30 seeds of the por bench cost 75 CPU
       minutes.
     - medium
     - Mismatch runs on short benches (one POR detector on a slow ramp, a servo step, the reference's
       start). The configurations run in parallel, and .ci/run prints its time.
     - CI time printed by .ci/run
     - the final CI run took 25 minutes on 8 cores, all three configurations side by side
       (signoff/skobal.toml 1410 s: its spec 1062 s, its four faults 347 s), under the 28 minute
       budget
   * - DR16
     - The balun has no device, so P1 and P2 extract as one net and S1, CT and S2 as another, and
       LVS against the ports fails.
     - high
     - The kit's metal-resistor marker on one single-metal piece of each section gives three metal
       resistors. The balun's LVS schematic is those three, and the lumped model stays the
       simulation view.
     - lvs of skobal_balun (signoff/skobal_balun.toml)
     - LVS match, DRC clean, signoff/skobal_balun.toml SIGNOFF PASS (extracted core, final CI run)
