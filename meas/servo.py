"""Servo step: the LNA bias waking on the sequencer's counts, and its final current against IREF."""
from . import wake
from .data import MeasurementError

LNA_RATIO = 448     # 7 IREF into the replica, which is 1/64 of the pair


def step(t, servo_en, ready, i_lna, iref, p_afe, vdd, window=200e-9):
    """Figures of one servo wake, timed from the servo enable's rise; the final values are the means
    over the last `window` of the run."""
    t_en = wake.rise_time(t, servo_en, vdd / 2, t[0])
    t_end = float(t[-1])
    final = (t_end - window, t_end)
    w = wake.wake(t, i_lna, ready, t_en, t_end, final, vdd, 1e-3)
    i_ref = wake.mean_over(t, iref, *final)
    if i_ref < 1e-6:
        raise MeasurementError(f"final IREF {i_ref:.3g} A is below 1 uA: dead reference")
    return {
        "t_settle_ns": w["t_settle_ns"],
        "ready_margin_ns": w["ready_margin_ns"],
        "i_lna_ma": w["i_final"] * 1e3,
        "iref_ua": i_ref * 1e6,
        "ratio_err_pct": abs(w["i_final"] / (LNA_RATIO * i_ref) - 1) * 100,
        "p_afe_mw": wake.mean_over(t, p_afe, *final) * 1e3,
    }
