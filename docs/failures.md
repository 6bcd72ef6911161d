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
