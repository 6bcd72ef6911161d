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
     - rows gain, s11 and nf at every corner (doc/results.md, final CI run)
   * - DR2
     - S11 at the corners with input Q up to 4: band edge, 3 % centre shift and 15 to 20 % movement of
       Re(Zin) give about -8 dB.
     - high
     - Input Q at most 1.5. The RFIN wire load and the primary MIM are in every corner run, and the
       balun and coil models follow the corner's metal RC.
     - rf bench at tt, ss_cold, ss_hot, ff_hot (rows s11, s11_stretch); crossings (doc/crossings.md)
     - rows s11 and s11_stretch at every corner, with c and with rc (doc/results.md, final CI run)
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
     - rows servo_pm and servo_crossings at every corner (doc/results.md, final CI run)
   * - DR5
     - The centre tap floats at RF and the pair passes common mode at full gain. 5 % quadrature common
       mode gives about 11 degrees of phase imbalance.
     - high
     - Cct 6.4 pF from CT to VSS with Riso 2 kohm to VG. Rcm 30 ohm under the Ls centre tap gives
       about 10 dB of common-mode rejection. The output tanks are de-Q'd to about 4.
     - rf bench at four corners and 30 mismatch samples (rows phase, phase_mc, amp_imb)
     - rows phase, phase_mc and amp_imb, with c and with rc (doc/results.md, final CI run)
   * - DR6
     - Clocking in sleep alone reaches the sleep limit: a clocked synchroniser, a clock gate and its
       tree buffer draw about 2 to 2.8 uA at ff.
     - high
     - One kit and2 driven by the raw EN stops CLK at its root. Tree buffers sit downstream only,
       and the cascodes are 0.25 um long.
     - sleep bench at ff_hot, EN low, CLK running, sequencer in kit cells (row sleep)
     - row sleep at ff_hot (doc/results.md, final CI run)
   * - DR7
     - No power-on reset. With EN high while the supplies ramp, about one start in 16 begins past
       the READY count, or core_en rises before ref_en.
     - high
     - skobal_por on kit devices. The sequencer's reset is !EN or POR, released synchronously.
     - powerup bench (both supply orders, EN high, row powerup_ready); Icarus bench with EN high from
       t = 0 (bench logic)
     - rows powerup_ready and powerup_ready_late, and row logic_reset (doc/results.md, final CI run)
   * - DR8
     - Wake and READY figures pass on a dead or railed bias, since a flat current is "within 2 %" at
       0 ns.
     - medium
     - Settling is the last exit from the 2 % band. The final LNA current is held within 15 % of
       448 IREF at each corner.
     - whole bench (rows wake, ready, i_lna_*); tests/test_meas.py with ringing, dead and early-READY
       waveforms
     - rows i_lna_tt, i_lna_ss_cold, i_lna_ss_hot and i_lna_ff_hot (doc/results.md, final CI run); the measurement tests pass (pytest)
   * - DR9
     - Model agreement is met trivially when READY is on a fixed count.
     - medium
     - wake_err_pct is the larger error of wake and settling time, and the model's own figures are
       held by rows.
     - model bench at tt (rows model_agree, model_settle, model_wake, model_gain, model_nf); the
       model fault riso_long
     - rows model_agree, model_settle, model_wake, model_gain and model_nf at tt (doc/results.md, final CI run); faults riso_long_settle and riso_long_wake
   * - DR10
     - The reference's start-up stays on at ff_hot, or does not fire again after a short EN-low pulse.
     - high
     - Memoryless start-up sensing the core's current, reset while EN is low.
     - startup bench (0 V ramp, long sleep, short EN-low pulses; rows ref_start, iref_err,
       startup_leak, and the mismatch rows); whole bench's EN pulse mid-wake; fault ref_start_dead
     - rows ref_start, iref_err, startup_leak, startup_leak_hv, ref_start_mc and iref_err_mc (doc/results.md, final CI run); fault ref_start_dead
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
     - rows por_ok, por_trip, por_trip_hi, por_current, por_trip_mc, por_trip_hi_mc and lna_supply, and row lna_supply of signoff/skobal_cross.toml at its crossings (doc/results.md, final CI run)
   * - R2-2
     - Binding rows can pass on the schematic core while the extracted core misses them.
     - high
     - skobal_core is drawn and has its layout key in signoff/skobal.toml, so every bench simulates
       the extracted core. Its estimated wire loads are gone.
     - signoff run of signoff/skobal.toml and signoff/skobal_core.toml (drc, lvs, pex, row servo_pm)
     - every row of signoff/skobal.toml on the extracted core with c, the RF rows of signoff/skobal_rc.toml with rc, and drc, lvs and pex of signoff/skobal_core.toml (doc/results.md, final CI run)
   * - R2-3
     - The whole bench completed only a wake that followed an interrupted one.
     - medium
     - The whole bench first completes an uninterrupted wake from settled sleep, then a wake cut by a
       50 ns EN-low pulse, and prints the worse of the two.
     - whole bench (rows wake, ready)
     - rows wake and ready (doc/results.md, final CI run)
   * - DR12
     - The planted logic fault (READY on count 8) passes a bench judged at tt: READY still comes
       after settling there, though at ss_cold it comes 53 ns early.
     - medium
     - The logic bench holds the model at its slowest corner's settling and checks the exact counts.
     - bench logic (``rtl/tb_skobal_seq.sv``, the model at all four parameter files, rows
       logic_bench and logic_reset); fault ready_count8 against row logic_bench
     - row logic_bench with 0 failures, and fault ready_count8 caught (doc/results.md, final CI run)
   * - DR13
     - A circuit fault in a drawn block patches a netlist that no longer runs, so no row moves.
     - medium
     - A fault patches what is simulated: a layout script with a build that remakes the GDS, or a
       block that stays schematic. The layout fault patches layout/skobal_core.tcl and rebuilds.
     - layout fault layout_pair_finger (check lvs of skobal_core); model fault riso_long, which
       patches ip/skobal_core.spice and layout/skobal_core.tcl and rebuilds with ``make layout``,
       against rows model_settle and wake
     - fault layout_pair_finger caught by lvs of skobal_core; faults riso_long_settle and riso_long_wake, whose patch changes the schematic and the layout script alike, so that LVS matches and the rows move (doc/results.md, final CI run)
   * - DR14
     - model_agree is met by construction when the model's servo parameter is a settling time of the
       same loop.
     - medium
     - The model computes settling from element parameters (op-amp GBW and slew, loop crossover and
       phase margin, Riso.Cct, the reference's start delay).
     - model bench at tt; model fault
     - the model's parameters are node admittances, the op-amp's GBW and slew in place, the loop's crossover and margin, Riso.Cct and the reference's start delay, each from a block deck; the whole bench's wake is only compared; faults riso_long_settle and riso_long_wake (doc/results.md, final CI run)
   * - DR15
     - The CI budget breaks with mismatch on long benches: 30 seeds of the por bench cost 75 CPU
       minutes.
     - medium
     - Mismatch runs on short benches (one POR detector on a slow ramp, a servo step, the reference's
       start). The configurations run in parallel, and .ci/run prints its time.
     - CI time printed by .ci/run
     - the final CI run took 53 minutes on 8 cores with five configurations side by side, over
       the 30 minute aim; doc/results.md names the run
   * - DR16
     - The balun has no device, so P1 and P2 extract as one net and S1, CT and S2 as another, and
       LVS against the ports fails.
     - high
     - The kit's metal-resistor marker on one single-metal piece of each section gives three metal
       resistors. The balun's LVS schematic is those three, and the lumped model stays the
       simulation view.
     - lvs of skobal_balun (signoff/skobal_balun.toml)
     - lvs and drc of signoff/skobal_balun.toml (doc/results.md, final CI run)
   * - DR17
     - The steering pair of the gain step costs the normal mode its noise figure: M5/M6 five times
       M3/M4 (1200 um a side) raise the NF at ss_hot from 4.97 to 6.16 dB when off.
     - high
     - M5/M6 about 120 um a side at most, M3/M4's gate lowered in the gain step, and a normal-mode
       NF row with the mode devices drawn.
     - noise bench with rc at four corners, with the mode devices drawn (signoff/skobal_rc.toml)
     - rows nf, nf_budget and nf_budget_tt of signoff/skobal_rc.toml with the LOW_GAIN network drawn
       (doc/results.md, final CI run). The step needs no steering pair: a switched R-C shunt on each
       output takes what the input network leaves, and the cascodes stay whole (doc/core.md)
   * - DR18
     - An IIP3 of +8 dBm in the gain step is out of reach by steering: the input pair and its network
       set the compression, and steering behind them leaves the IIP3 near +1.7 dBm.
     - high
     - At least 6.5 dB of the step ahead of M1/M2, by a switched network that keeps S11 at most
       -10 dB in that mode.
     - two-tone transient at tt and ss_cold outside CI, whose figure the model's gain-step IIP3 takes
     - a switched resistor across the balun's secondary and a switched capacitor between the sources
       ahead of M1/M2; rows lg_step and lg_s11 of signoff/skobal_rc.toml and signoff/skobal.toml
       (doc/results.md, final CI run); two-tone in LOW_GAIN by the model bench (run two_tone_lg) and
       P1dB by benches/p1db.py --low-gain (doc/datasheet.md, Modes)
   * - DR19
     - The low-power state cannot meet 7 mW, an NF of 6.0 dB with rc and S11 of -10 dB together:
       the VDDA bias does not scale, and half the current raises the NF by 1.43 dB at ss_hot.
     - high
     - The low-power state has its own budgets (power at most 8 mW, NF at most 7.0 dB with rc, gain
       at least 15 dB), and part of Cex switches with the current so that wT Ls and S11 stay put.
     - rf and noise in the low-power state with rc at four corners; whole at tt for power
     - rows lp_gain, lp_s11, lp_phase and lp_nf of signoff/skobal_rc.toml and signoff/skobal.toml,
       lp_power at tt, lp_wake and lp_ready with the pin held through sleep. Cex is not switched:
       less Cex made S11 worse in the low-power state (doc/failures.md)
   * - DR20
     - A tank Q near 4 misses a 6 dB selectivity budget at 1.9 GHz: with Ct and Rq as planned the gain
       at 1.9 GHz is 4.7 dB under the band at tt and 3.2 dB at the slow corners, and a higher Q would
       push the cascode into triode at the output's trough.
     - medium
     - The tank keeps Q near 4. The gain at 1.9 GHz is held 3 dB and at 3.5 GHz 6 dB under the band,
       and the input P1dB at -10 dBm or more at tt and ss_cold.
     - rf bench at four corners with c and with rc (rows gain_band, gain_1g9, gain_3g5, f_peak in
       signoff/skobal.toml and signoff/skobal_rc.toml); ``make p1db`` at tt and ss_cold, outside CI
     - rows: doc/results.md. P1dB -8.85 dBm at tt and -10.46 dBm at ss_cold (benches/p1db.py
       on the extracted core, outside CI): the budget is missed at ss_cold (doc/failures.md,
       row 43)
   * - DR21
     - Step A's NF budget at tt lay below its floor: with every wiring fix the NF with rc was
       estimated at 4.34 dB at tt and 5.49 dB at ss_hot, against budgets of 4.3 and 5.5 dB.
     - medium
     - NF at most 4.6 dB at tt and 5.7 dB at every corner with rc.
     - noise bench with rc at four corners (rows nf, nf_budget and nf_budget_tt of
       signoff/skobal_rc.toml)
     - rows: doc/results.md
   * - DR22
     - The rc configuration as planned breaks the 30 minute CI: 30 phase samples with rc cost about
       15 minutes a corner, and an rc loop an estimated 40 to 80 core-minutes.
     - medium
     - rc rows nominal at four corners, the rc phase samples at tt alone, the loop on the
       capacitance-only extraction, every rc bench timed before the budget was set.
     - the time that .ci/run prints
     - the rc rows run nominal at four corners and the phase samples at tt alone, the rf, stability
       and phase benches with KLU; skobal_rc took 321 s of the final CI run's 53 minutes
       (doc/results.md names the run)
   * - DR23
     - A wake with the low-power pin held high reads as a mode change, so READY would come 62.5 ns
       early at ss_cold.
     - high
     - The sequencer samples the pins at release with no change event, and counts a change only once
       its count has saturated.
     - a logic bench case with the pin high through sleep at every EN phase, with exact counts
     - logic bench cases with each pin held high through sleep at every EN phase (row logic_bench);
       fault mode_sample_late, which loads the modes from the second synchroniser flops
   * - R3-1
     - After 20 us at 0 V every POR latch came back set, so READY rose before the LNA current.
     - high
     - Supply-loss clear in each latch; MH driven apart from G.
     - powercycle, por_cycle benches
     - rows powercycle_por, powercycle_ready, por_rearm (final CI run)
   * - R3-2
     - After a wake cut before READY and 10 us of sleep, READY rose 3.7 ns early at ss_cold: the
       op-amp's inner nodes floated.
     - high
     - Sleep switches hold them at VSS.
     - short_wake bench
     - row short_wake_ready (final CI run)
