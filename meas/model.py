"""Element parameters of the real-number model from block simulations, and its agreement figures."""
import math
import os
import re

import numpy as np

from . import mode, wake
from .data import MeasurementError, read_columns

F_LOW = 1e3
F_HIGH = 1e7
TAG = {F_LOW: "1e3", F_HIGH: "1e7"}
NODES = {"ib": "v(xcore.ib)", "nx": "v(xcore.nx)", "rt": "v(xcore.vrt)", "ct": "v(ct)"}
AC_VECTORS = ["v(xcore.ib)", "v(xcore.nx)", "v(xcore.vrt)", "v(ct)", "v(vg)", "v(xcore.t)", "i(vddrf)"]
OP_NAMES = ["v_dda", "iref_ua", "i_lna_ma", "v_g", "v_ct", "v_ib", "v_nx", "v_rt"]
PARAM_ORDER = [
    "v_dda", "iref_ua", "t_ref_ns",
    "v_ib", "g_ib_us", "c_ib_pf", "c_ib_off_pf",
    "v_nx", "g_nx_us", "c_nx_pf", "c_nx_off_pf",
    "v_rt", "g_rt_us", "c_rt_pf",
    "err_off_v", "k_rep", "v_g",
    "gbw_mhz", "slew_v_us", "v_g_wake", "f_unity_mhz", "pm_deg",
    "tau_ct_ns", "v_ct", "i_lna_ma", "gm_lna_ms",
    "gain_db", "nf_db",
    "i_lna_lp_ma", "gain_lp_db", "nf_lp_db", "gain_lg_db", "nf_lg_db", "gain_lglp_db", "nf_lglp_db",
    "iip3_dbm", "iip3_lp_dbm", "iip3_lg_step_db", "tau_lg_ns",
]
# the rf and noise decks' runs in each mode other than the normal one: suffix, (low_gain, low_power)
MODES = {"lp": (0, 1), "lg": (1, 0), "lglp": (1, 1)}
BAND = 0.02
WAKE_READ = 20e-9           # VG read this long after the servo's enable, copy d of model_core


def printed(text, names):
    """Figures printed as 'name = number' in a log; every name must be there, once."""
    out = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise MeasurementError(f"{name}: printed {len(hits)} times, want once")
        try:
            out[name] = float(hits[0])
        except ValueError:
            raise MeasurementError(f"{name}: '{hits[0]}' is not a number") from None
    return out


def ac_point(path, freq, vectors=AC_VECTORS):
    """Complex node values of a one-point .ac run at freq."""
    f, v = read_columns(path, vectors, complex_=True)
    if f.size != 1 or not math.isclose(f[0], freq, rel_tol=1e-6):
        raise MeasurementError(f"{path}: want one point at {freq:g} Hz, have {f}")
    return {k: complex(x[0]) for k, x in v.items()}


def admittance(v_low, v_high):
    """(G in uS, C in pF) of a node driven by 1 A of ac current: Y = 1/V."""
    y_low, y_high = 1 / v_low, 1 / v_high
    g = y_low.real
    c = y_high.imag / (2 * math.pi * F_HIGH)
    if g <= 0 or c <= 0:
        raise MeasurementError(f"node admittance G = {g:.3g} S, C = {c:.3g} F: not a node to ground")
    return g * 1e6, c * 1e12


def lag_ns(v_out, v_in, freq):
    """Time constant of a first-order lag v_out / v_in = 1 / (1 + j w tau)."""
    tau = (v_in / v_out).imag / (2 * math.pi * freq)
    if tau <= 0:
        raise MeasurementError(f"lag of {tau:.3g} s: the output leads its input")
    return tau * 1e9


def replica(vg, err, vg0):
    """(err_off, k): T - VRT with the replica off (VG = 0) and -d(T - VRT)/dVG at VG0."""
    vg = np.asarray(vg, dtype=float)
    err = np.asarray(err, dtype=float)
    if vg.size < 5 or vg[0] > 1e-9 or not np.all(np.diff(vg) > 0) or not vg[0] < vg0 < vg[-1]:
        raise MeasurementError("the replica sweep must start at VG = 0 and span VG0")
    k = -np.interp(vg0 + 0.05, vg, err) + np.interp(vg0 - 0.05, vg, err)
    k /= 0.1
    if err[0] <= 0 or k <= 0:
        raise MeasurementError(f"replica err_off {err[0]:.3g} V, gain {k:.3g}: the loop is not negative")
    return float(err[0]), float(k)


def slew_v_us(t, v, lo, hi):
    """Rising slew rate between levels lo and hi (first crossings), in V/us."""
    t_lo = wake.rise_time(t, v, lo, t[0])
    t_hi = wake.rise_time(t, v, hi, t_lo)
    if t_hi <= t_lo:
        raise MeasurementError("the slew window is empty")
    return (hi - lo) / (t_hi - t_lo) * 1e-6


def wake_level(t, en, vg, vdd, delay=WAKE_READ):
    """VG `delay` after the enable's first rise through vdd/2."""
    t_en = wake.rise_time(t, en, vdd / 2, t[0])
    if t_en + delay > t[-1]:
        raise MeasurementError(f"the run ends {(t[-1] - t_en) * 1e9:.1f} ns after the enable, "
                               f"before VG is read")
    return float(np.interp(t_en + delay, t, vg))


def params(d):
    """Every model parameter from the block benches' outputs in d/BENCH."""
    p = {}
    with open(os.path.join(d, "model_core", "run.log")) as f:
        p.update(printed(f.read(), OP_NAMES))
    ac = {}
    for node in NODES:
        for freq in (F_LOW, F_HIGH):
            ac[node, freq] = ac_point(os.path.join(d, "model_core", f"model_ac_{node}_{TAG[freq]}.txt"), freq)
    for node, key in (("ib", "ib"), ("nx", "nx"), ("rt", "rt")):
        g, c = admittance(ac[node, F_LOW][NODES[node]], ac[node, F_HIGH][NODES[node]])
        p[f"g_{key}_us"] = g
        p[f"c_{key}_pf"] = c
    for node in ("ib", "nx"):
        path = os.path.join(d, "model_core", f"model_ac_off_{node}.txt")
        i = ac_point(path, F_HIGH, [f"i(v{node}c)"])[f"i(v{node}c)"]
        # the source's current flows out of the held node, so the node takes -i
        c = (-i).imag / (2 * math.pi * F_HIGH)
        if c <= 0:
            raise MeasurementError(f"{path}: capacitance {c:.3g} F below threshold")
        p[f"c_{node}_off_pf"] = c * 1e12
    x = ac["nx", F_HIGH]
    p["gbw_mhz"] = abs(x["v(vg)"] / (x["v(xcore.t)"] - x["v(xcore.vrt)"])) * F_HIGH / 1e6
    p["tau_ct_ns"] = lag_ns(x["v(ct)"], x["v(vg)"], F_HIGH)
    y = ac["ct", F_LOW]
    p["gm_lna_ms"] = (-y["i(vddrf)"] / y["v(ct)"]).real * 1e3
    if p["gm_lna_ms"] <= 0:
        raise MeasurementError("the LNA's current falls as its gate rises")
    t, v = read_columns(os.path.join(d, "model_core", "model_slew.txt"), ["v(vgb)"])
    p["slew_v_us"] = slew_v_us(t, v["v(vgb)"], 0.5, 0.9)
    t, v = read_columns(os.path.join(d, "model_core", "model_wake.txt"), ["v(enw)", "v(vgw)"])
    p["v_g_wake"] = wake_level(t, v["v(enw)"], v["v(vgw)"], p["v_dda"])

    vg, e = read_columns(os.path.join(d, "servo_dc", "loop_dc.txt"), ["err"])
    p["err_off_v"], p["k_rep"] = replica(vg, e["err"], p["v_g"])
    with open(os.path.join(d, "loop", "post.log")) as f:
        p.update(printed(f.read(), ["f_unity_mhz", "pm_deg"]))
    with open(os.path.join(d, "startup", "run.log")) as f:
        p["t_ref_ns"] = printed(f.read(), ["t_ref_ns"])["t_ref_ns"]
    with open(os.path.join(d, "rf", "post.log")) as f:
        p.update(printed(f.read(), ["gain_db", "gain_lg_db"]))
    with open(os.path.join(d, "noise", "post.log")) as f:
        p["nf_db"] = printed(f.read(), ["nf_db"])["nf_db"]

    # the other modes
    with open(os.path.join(d, "rf_lp", "post.log")) as f:
        lp = printed(f.read(), ["gain_db", "gain_lg_db"])
    p["gain_lp_db"], p["gain_lglp_db"] = lp["gain_db"], lp["gain_lg_db"]
    for tag in MODES:
        with open(os.path.join(d, f"noise_{tag}", "post.log")) as f:
            p[f"nf_{tag}_db"] = printed(f.read(), ["nf_db"])["nf_db"]
    with open(os.path.join(d, "rf_lp", "run.log")) as f:
        p["i_lna_lp_ma"] = printed(f.read(), ["i_rf_ma"])["i_rf_ma"]
    with open(os.path.join(d, "two_tone", "post.log")) as f:
        p["iip3_dbm"] = printed(f.read(), ["iip3_dbm"])["iip3_dbm"]
    with open(os.path.join(d, "two_tone_lp", "post.log")) as f:
        p["iip3_lp_dbm"] = printed(f.read(), ["iip3_dbm"])["iip3_dbm"]
    with open(os.path.join(d, "two_tone_lg", "post.log")) as f:
        p["iip3_lg_step_db"] = lg_iip3_step_db(p["iip3_dbm"], printed(f.read(), ["iip3_dbm"])["iip3_dbm"])
    with open(os.path.join(d, "mode_change", "post.log")) as f:
        lg = printed(f.read(), ["t_settle_lg_ns", "t_fall_lg_ns"])
    # the switch moves when the sequencer's output changes, at READY's fall
    p["tau_lg_ns"] = switch_lag_ns(max(lg["t_settle_lg_ns"] - lg["t_fall_lg_ns"], 0.0))
    return p


def switch_lag_ns(t_settle_ns):
    """The time constant of a first-order lag that settles to 2 % of its step in t_settle_ns."""
    if t_settle_ns < 0:
        raise MeasurementError(f"a settling time of {t_settle_ns:g} ns")
    return t_settle_ns / math.log(1 / BAND)


def lg_iip3_step_db(iip3_dbm, iip3_lg_dbm):
    """LOW_GAIN's shift of the IIP3, from two-tone runs in the normal mode and in LOW_GAIN. The
    step ahead of the input pair must raise it, so a shift below zero fails."""
    if not (math.isfinite(iip3_dbm) and math.isfinite(iip3_lg_dbm)):
        raise MeasurementError(f"an IIP3 of {iip3_dbm:g} or {iip3_lg_dbm:g} dBm")
    step = iip3_lg_dbm - iip3_dbm
    if step < 0:
        raise MeasurementError(f"LOW_GAIN lowers the IIP3 by {-step:.2f} dB")
    return step


def write_params(p, path, generator, settle_err_ns=None, mode_err_ns=None):
    """The model's parameters, and after them the model's own settling errors after a wake and
    after a LOW_POWER change, which the model does not read and the sequencer's bench widens its
    settling checks by."""
    missing = [k for k in PARAM_ORDER if k not in p]
    if missing:
        raise MeasurementError(f"parameters missing: {missing}")
    with open(path, "w") as f:
        f.write(f"# generated by {generator}\n")
        for k in PARAM_ORDER:
            f.write(f"{k} = {p[k]:.6g}\n")
        if settle_err_ns is not None:
            f.write("# the model against the transistors' whole bench, for the sequencer's bench only\n")
            f.write(f"settle_err_ns = {settle_err_ns:.6g}\n")
        if mode_err_ns is not None:
            f.write(f"mode_settle_err_ns = {mode_err_ns:.6g}\n")


def whole_wake(t, en, ready, i_lna, vdd):
    """t_settle_ns and t_wake_ns, the larger of the whole bench's two wakes, and the smaller
    ready_margin_ns, as meas.post reads them."""
    w1, w2 = wake.two_wakes(t, en, ready, i_lna, vdd, float(t[-1]))
    return {
        "t_settle_ns": max(w1["t_settle_ns"], w2["t_settle_ns"]),
        "t_wake_ns": max(w1["t_wake_ns"], w2["t_wake_ns"]),
        "ready_margin_ns": min(w1["ready_margin_ns"], w2["ready_margin_ns"]),
    }


def settle_error_ns(model, transistors):
    """How far the model's settling time lies from the transistors', either way."""
    ref = transistors["t_settle_ns"]
    if ref <= 0 or model["t_settle_ns"] <= 0:
        raise MeasurementError("a settling time of zero or less: no wake to compare with")
    return abs(model["t_settle_ns"] - ref)


def agreement_pct(model, transistors):
    """The larger relative error of wake and settling time, in %."""
    errs = []
    for name in ("t_wake_ns", "t_settle_ns"):
        ref = transistors[name]
        if ref <= 0:
            raise MeasurementError(f"transistor {name} = {ref:g}: no wake to compare with")
        errs.append(abs(model[name] - ref) / ref * 100)
    return max(errs)


def mode_errors(model, transistors):
    """The model's settling after the LOW_POWER changes against the transistors': the larger
    relative error in % and the larger difference in ns, over both directions."""
    pct, ns = [], []
    for name in ("lp", "normal"):
        ref = transistors[name]["t_settle_ns"]
        if ref <= 0:
            raise MeasurementError(f"transistor settling after the {name} change is {ref:g} ns: nothing to compare with")
        ns.append(abs(model[name]["t_settle_ns"] - ref))
        pct.append(ns[-1] / ref * 100)
    return max(pct), max(ns)
