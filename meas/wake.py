"""Wake-up figures from a transient: LNA settling, READY, the wake time and the margin."""
import numpy as np

from .data import MeasurementError


def mean_over(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on the simulator's own points)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasurementError(f"window {t0:g}..{t1:g} s is outside the run {t[0]:g}..{t[-1]:g} s")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    yy = np.interp(grid, t, y)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(grid)) / 2 / (t1 - t0))


def rise_time(t, v, level, t_from):
    """First time after t_from at which v rises through `level` (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.nonzero((t >= t_from))[0]
    if idx.size < 2:
        raise MeasurementError(f"no samples after {t_from:g} s")
    tt, vv = t[idx], v[idx]
    if vv[0] >= level:
        return float(tt[0])
    up = np.nonzero((vv[:-1] < level) & (vv[1:] >= level))[0]
    if up.size == 0:
        raise MeasurementError(f"the signal never rises through {level:g} after {t_from:g} s")
    k = up[0]
    return float(tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]))


def settle_time(t, i, t_start, t_end, final, band=0.02):
    """Last time in [t_start, t_end] at which i lies outside final*(1 +- band); t_start if never.
    The last exit is taken, not the first entry, which would hide ringing."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    sel = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(sel) < 2:
        raise MeasurementError("too few samples in the settling window")
    tt, ii = t[sel], i[sel]
    out = np.abs(ii - final) > band * abs(final)
    if out[-1]:
        raise MeasurementError("the current is outside the band at the end of the window: not settled")
    if not out.any():
        return float(t_start)
    k = np.nonzero(out)[0][-1]
    # interpolate the exit between sample k (outside) and k+1 (inside)
    edge = final * (1 + band) if ii[k] > final else final * (1 - band)
    return float(tt[k] + (edge - ii[k]) * (tt[k + 1] - tt[k]) / (ii[k + 1] - ii[k]))


def wake(t, i_lna, ready, t_en, t_end, final_window, vdd, i_min):
    """Figures of one wake: dict with t_wake_ns, ready_margin_ns, i_final, t_settle_ns, t_ready_ns.
    A final current under i_min is a dead bias and fails, since flat leakage would settle at once."""
    final = mean_over(t, i_lna, *final_window)
    if final < i_min:
        raise MeasurementError(f"final LNA current {final:.3g} A is below {i_min:.3g} A: dead bias")
    ts = settle_time(t, i_lna, t_en, t_end, final)
    tr = rise_time(t, ready, vdd / 2, t_en)
    if tr > t_end:
        raise MeasurementError("READY rose after the end of the wake window")
    return {
        "i_final": final,
        "t_settle_ns": (ts - t_en) * 1e9,
        "t_ready_ns": (tr - t_en) * 1e9,
        "t_wake_ns": (max(ts, tr) - t_en) * 1e9,
        "ready_margin_ns": (tr - ts) * 1e9,
    }


def edges(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if rising:
        k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return [float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])) for j in k]


def two_wakes(t, en, ready, i_lna, vdd, t_end, i_min=1e-3):
    """The whole bench's wakes: wake 1 from settled sleep (first EN rise to first fall) and the
    restart after the short EN-low pulse (third rise to t_end)."""
    rises = edges(t, en, vdd / 2, True)
    falls = edges(t, en, vdd / 2, False)
    if len(rises) != 3 or len(falls) != 2:
        raise MeasurementError(f"expected EN to rise 3 and fall 2 times, saw {len(rises)} and {len(falls)}")
    if not rises[0] < falls[0] < rises[1] < falls[1] < rises[2] < t_end:
        raise MeasurementError("the EN edges are not where the whole bench puts them")
    w1 = wake(t, i_lna, ready, rises[0], falls[0] - 1e-9, (falls[0] - 200e-9, falls[0] - 1e-9), vdd, i_min)
    w2 = wake(t, i_lna, ready, rises[2], t_end, (t_end - 200e-9, t_end), vdd, i_min)
    return w1, w2


def after_short_wake(t, en, ready, i_lna, vdd, t_end, i_min=1e-3):
    """The short-wake bench's second wake: EN rises, falls before READY has risen, and rises again
    after a sleep; the second wake is judged from its EN rise to t_end."""
    rises = edges(t, en, vdd / 2, True)
    falls = edges(t, en, vdd / 2, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1] < t_end:
        raise MeasurementError(f"expected EN to rise, fall and rise again, saw {len(rises)} rises and "
                               f"{len(falls)} falls")
    t = np.asarray(t, dtype=float)
    ready = np.asarray(ready, dtype=float)
    if np.any(ready[t < rises[1]] > vdd / 2):
        raise MeasurementError("READY rose before the second wake: the first wake was not cut short")
    w = wake(t, i_lna, ready, rises[1], t_end, (t_end - 200e-9, t_end), vdd, i_min)
    return {"t_sleep_ns": (rises[1] - falls[0]) * 1e9, **w}


def power_cycle(t, vddd, por, ready, i_lna, vdd, t_end, i_min=1e-3):
    """Figures of the supplies' second ramp after a power cycle: the second ramp starts where VDDD
    last sat under 1% of vdd before its second rise. por_hold is the least POR/VDDD while VDDD is
    from 1.0 to 1.3 V on that ramp; the wake is judged from the ramp's start to t_end."""
    t = np.asarray(t, dtype=float)
    vddd = np.asarray(vddd, dtype=float)
    por = np.asarray(por, dtype=float)
    ready = np.asarray(ready, dtype=float)
    rises = edges(t, vddd, vdd / 2, True)
    falls = edges(t, vddd, vdd / 2, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1] < t_end:
        raise MeasurementError(f"expected VDDD up, down and up again, saw {len(rises)} rises and "
                               f"{len(falls)} falls through {vdd / 2:g} V")
    first = (t > rises[0]) & (t < falls[0])
    if not np.any(ready[first] > vdd / 2):
        raise MeasurementError("READY never rose before the supplies fell: the first wake did not complete")
    off = np.nonzero((t < rises[1]) & (vddd < 0.01 * vdd))[0]
    if off.size == 0 or t[off[-1]] < falls[0]:
        raise MeasurementError("VDDD never reached 0 V between the two ramps")
    t_ramp = float(t[off[-1]])
    window = (t >= t_ramp) & (vddd >= 1.0) & (vddd <= 1.3)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few samples with VDDD from 1.0 to 1.3 V on the second ramp")
    w = wake(t, i_lna, ready, t_ramp, t_end, (t_end - 200e-9, t_end), vdd, i_min)
    return {"por_hold": float(np.min(por[window] / vddd[window])), "t_ramp": t_ramp, **w}


def tone_amplitude(t, v, freq, t0, t1):
    """Amplitude of the component of v at freq over [t0, t1] (a whole number of periods), by
    projection on a uniform grid of 64 points a period."""
    n_per = round((t1 - t0) * freq)
    if n_per < 4 or abs((t1 - t0) * freq - n_per) > 1e-3:
        raise MeasurementError("the tone window must hold a whole number (>= 4) of periods")
    grid = t0 + np.arange(64 * n_per) / (64 * freq)
    t = np.asarray(t, dtype=float)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasurementError("the tone window is outside the run")
    y = np.interp(grid, t, np.asarray(v, dtype=float))
    y = y - y.mean()
    c = 2 * np.mean(y * np.exp(-2j * np.pi * freq * grid))
    return float(np.abs(c))
