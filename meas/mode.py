"""Mode changes with READY high: READY's return, the LNA current's settling and the margin."""
import numpy as np

from . import wake
from .data import MeasurementError

FINAL_WINDOW = 200e-9


def pin_changes(t, lp, lg, vdd):
    """Every edge of the two pins, in time order, each named by the mode it enters: lp for
    LOW_POWER rising, normal for it falling, lg for LOW_GAIN rising, lg_off for it falling."""
    found = []
    for pin, up, down in ((lp, "lp", "normal"), (lg, "lg", "lg_off")):
        found += [(x, up) for x in wake.edges(t, pin, vdd / 2, True)]
        found += [(x, down) for x in wake.edges(t, pin, vdd / 2, False)]
    return sorted(found)


def change(t, ready, i_lna, vdd, t_pin, t_next, i_min=1e-3):
    """Figures of one change at t_pin, with the next change (or the run's end) at t_next: READY
    must fall after the pin and rise again before t_next, and the current settles to its mean
    over the last 200 ns before t_next."""
    if t_next - t_pin < 2 * FINAL_WINDOW:
        raise MeasurementError(f"{(t_next - t_pin) * 1e9:.0f} ns between changes is too short")
    final = wake.mean_over(t, i_lna, t_next - FINAL_WINDOW, t_next)
    if final < i_min:
        raise MeasurementError(f"final LNA current {final:.3g} A is below {i_min:.3g} A: dead bias")
    falls = [x for x in wake.edges(t, ready, vdd / 2, False) if t_pin < x < t_next]
    if len(falls) != 1:
        raise MeasurementError(f"READY fell {len(falls)} times after the change at {t_pin * 1e9:.1f} ns, want once")
    back = wake.rise_time(t, ready, vdd / 2, falls[0])
    if back > t_next - FINAL_WINDOW:
        raise MeasurementError(f"READY did not return within the change at {t_pin * 1e9:.1f} ns")
    settle = wake.settle_time(t, i_lna, t_pin, t_next, final)
    return {
        "i_final": final,
        "t_fall_ns": (falls[0] - t_pin) * 1e9,
        "t_ready_ns": (back - t_pin) * 1e9,
        "t_settle_ns": (settle - t_pin) * 1e9,
        "ready_margin_ns": (back - settle) * 1e9,
    }


def changes(t, lp, lg, ready, i_lna, vdd, t_first, i_min=1e-3):
    """Each change after t_first (READY high from the wake), keyed by the mode it enters."""
    t = np.asarray(t, dtype=float)
    found = [x for x in pin_changes(t, lp, lg, vdd) if x[0] > t_first]
    if not found:
        raise MeasurementError("no pin changes after the wake")
    names = [name for _, name in found]
    if len(set(names)) != len(names):
        raise MeasurementError(f"a mode is entered twice: {names}")
    ends = [x for x, _ in found[1:]] + [float(t[-1])]
    return {name: change(t, ready, i_lna, vdd, x, end, i_min) for (x, name), end in zip(found, ends)}


def after_wake(t, en, lp, lg, ready, i_lna, vdd):
    """The changes of a run with one wake: every pin change after READY first rises."""
    rises = wake.edges(t, en, vdd / 2, True)
    if len(rises) != 1:
        raise MeasurementError(f"expected EN to rise once, saw {len(rises)}")
    first = wake.rise_time(t, ready, vdd / 2, rises[0])
    return changes(t, lp, lg, ready, i_lna, vdd, first)


def worst(figures):
    """The longest change-to-READY and settling times and the least margin over the changes."""
    if not figures:
        raise MeasurementError("no changes")
    return {
        "t_mode_ready_ns": max(f["t_ready_ns"] for f in figures.values()),
        "t_mode_settle_ns": max(f["t_settle_ns"] for f in figures.values()),
        "ready_margin_mode_ns": min(f["ready_margin_ns"] for f in figures.values()),
    }
