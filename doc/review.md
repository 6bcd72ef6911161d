# Design review table

The findings of the project's design review of the plan (DR1 to DR11) and of its second review (R2-1 to
R2-3), each with the test or run that covers it and its present result. "Result" names the run;
figures are from the schematic (no block is drawn yet) unless a line says otherwise. The results are
filled in from the last whole `signoff run` (see the README's results table, which names it).

| finding | test or run | result |
|---|---|---|
| DR1 no element resonates the gate capacitance | rf and noise benches (skobal_afe: Cex, Cp, the balun's leakage inductance) | see README table: gain, s11, nf rows |
| DR2 S11 at the corners with input Q up to 4 | rf bench at tt, ss_cold, ss_hot, ff_hot, with the RFIN wire load and the primary MIM in every run | see README table: s11 row |
| DR3 Q = 10 windings in met5 alone need OD ~530 um | balun tool report (python3 -m balun generate): each winding's Q, self-resonance and loss; tests/test_balun.py | see doc/balun.md |
| DR4 the servo has a dead equilibrium | loop bench: Tian probe at the op-amp output (pm_deg) and a .dc sweep of VG (crossings = 1, row servo_crossings); whole bench wakes from sleep | see README table: servo_pm, servo_crossings |
| DR5 the centre tap floats at RF; the pair passes common mode | Cct 6.4 pF from CT to VSS, Riso 2 kohm; Rcm 30 ohm under the Ls centre tap; rf bench phase at four corners and 30 mismatch samples | see README table: phase, phase_mc |
| DR6 clocking in sleep reaches the sleep limit | sleep bench at ff_hot, EN low, CLK running, sequencer in kit cells behind one kit and2 at the root of CLK | see README table: sleep row |
| DR7 no power-on reset | skobal_por on all three supplies; powerup bench (supplies in both orders, EN high, kit-cell sequencer), row powerup_ready; Icarus bench with EN high from t = 0 (rtl/tb_skobal_seq.sv) | see README table: powerup_ready |
| DR8 wake and ready figures pass on a dead or railed bias | whole bench: settling as the last exit from the 2% band, final LNA current printed and held by rows i_lna_tt, i_lna_ss_cold, i_lna_ss_hot, i_lna_ff_hot (within 15% of 448 IREF at each corner); tests/test_meas.py: ringing, dead and early-READY waveforms | see README table: wake, ready, i_lna |
| DR9 model agreement met trivially | the model is not built yet: open, in signoff/pending | open |
| DR10 reference start-up stuck on or not firing again | startup bench: 0 V ramp, long sleep, short EN-low pulses; rows ref_start, iref_err, startup_leak; whole bench's EN pulse mid-wake; planted fault ref_start_dead | see README table |
| DR11 phase imbalance wraps at 180 degrees | meas/rf.py r = -V(OUTP)/V(OUTN); tests/test_meas.py: a 3 degree, 0.3 dB pair across the cut in both orders, zero and garbled inputs; the balun tool's own test | tests pass (pytest) |
| R2-1 READY can rise with the LNA unpowered: the POR sensed VDDD only | skobal_por holds reset until all three supplies exceed its trip (por bench: six ramp orders and speeds, rows por_ok, por_trip at least 1.45 V); the reference's line regulation (K = 16, cascoded mirror and output) keeps the LNA current within 2% of final from 1.43 V up at every corner (linereg bench, row lna_supply at most 1.45 V); powerup bench, case a (all supplies over 10 us) and case b (VDDD first), row powerup_ready | see README table: por_trip, lna_supply, powerup_ready |
| R2-2 binding rows can pass on the schematic core while the extracted core misses them | skobal_core has its layout key in signoff/skobal.toml, so every bench of the main configuration simulates the extracted core; signoff/skobal_core.toml holds its DRC, LVS and the servo's phase margin on the extracted core at four corners | see doc/core.md |
| R2-3 the whole bench completed only a wake that followed an interrupted one | whole bench: first an uninterrupted wake from settled sleep, then a separate wake cut by a 50 ns EN-low pulse; meas/post.py prints the larger t_wake_ns and the smaller ready_margin_ns of the two | see README table: wake, ready |
