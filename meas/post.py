"""Figures of the skobal benches, from the files their decks write in $SIGNOFF_DIR.

    python3 -m meas.post BENCH [DIR]
"""
import os
import re
import sys

import numpy as np

from . import loop, mode, noise, rf, servo, stability, wake
from .data import MeasurementError, at, read_columns

F0 = 2.44e9                 # the specification's frequency
BAND = (2.40e9, 2.48e9)     # S11 band
F_BELOW = 1.9e9             # selectivity points under and over the band
F_ABOVE = 3.5e9
T_CLK = 31.25e-9            # 32 MHz clock period
P1DB_PERIODS = 20           # periods of the tone at the end of each compression step
TONES = (2.43e9, 2.45e9)    # two-tone test, products at 2.41 and 2.47 GHz
TONE_WINDOW = (20e-9, 120e-9)


def _say(name, value):
    print(f"{name} = {value:.6g}")


def band_figures(path):
    """Gain, phase and amplitude imbalance at 2.44 GHz and the worst S11 of one band sweep."""
    f, v = read_columns(path, ["v(rfin)", "v(outp)", "v(outn)"], complex_=True)
    vp, vn = at(f, v["v(outp)"], F0), at(f, v["v(outn)"], F0)
    ph, amp = rf.imbalance(vp, vn)
    return {"gain_db": rf.gain_db(vp, vn), "s11_db": rf.worst_s11_db(f, v["v(rfin)"], *BAND),
            "phase_imb_deg": ph, "amp_imb_db": amp}


def post_phase(d):
    band = band_figures(os.path.join(d, "rf.txt"))
    for name, value in band.items():
        _say(name, value)
    return band


def post_rf(d):
    normal = post_phase(d)
    fw, w = read_columns(os.path.join(d, "rf_wide.txt"), ["v(outp)", "v(outn)"], complex_=True)
    g = rf.gain_db(w["v(outp)"], w["v(outn)"])
    _say("gain_1g9_below_db", rf.gain_below_db(fw, g, F0, F_BELOW))
    _say("gain_3g5_below_db", rf.gain_below_db(fw, g, F0, F_ABOVE))
    _say("f_peak_ghz", rf.peak_frequency(fw, g) / 1e9)

    # the same run with LOW_GAIN high
    lg = band_figures(os.path.join(d, "rf_lg.txt"))
    _say("gain_lg_db", lg["gain_db"])
    _say("step_lg_db", normal["gain_db"] - lg["gain_db"])
    _say("s11_lg_db", lg["s11_db"])
    _say("phase_lg_deg", lg["phase_imb_deg"])


def post_stability(d):
    names = ["v(a_rfin)", "v(a_outp)", "v(a_outn)", "v(b_rfin)", "v(b_outp)", "v(b_outn)",
             "v(c_outp)", "v(c_outn)", "v(c_vss)"]
    f, v = read_columns(os.path.join(d, "stability.txt"), names, complex_=True)

    # 1 A into RFIN with the output open, then 1 A into OUTP and out of OUTN with RFIN open
    z = stability.z_matrix(v["v(a_rfin)"], v["v(a_outp)"] - v["v(a_outn)"],
                           v["v(b_rfin)"], v["v(b_outp)"] - v["v(b_outn)"])
    for name, value in stability.figures(f, z).items():
        _say(name, value)

    # 0.5 A into each output against the chip's ground
    vcm = (v["v(c_outp)"] + v["v(c_outn)"]) / 2 - v["v(c_vss)"]
    r, f_r = stability.re_zcm_min(f, vcm, 1.0)
    _say("re_zcm_min_ohm", r)
    _say("f_zcm_min_ghz", f_r / 1e9)


def post_p1db(d):
    files = sorted(f for f in os.listdir(d) if re.fullmatch(r"p1db_-?[0-9]+", f)) if os.path.isdir(d) else []
    if len(files) < 3:
        raise MeasurementError(f"{d}: fewer than three compression steps (p1db_*)")
    pin, gain = [], []
    for name in files:
        t, v = read_columns(os.path.join(d, name), ["v(src)", "v(outp)", "v(outn)"])
        t_end = float(t[-1])
        t0 = t_end - P1DB_PERIODS / F0
        a_src = wake.tone_amplitude(t, v["v(src)"], F0, t0, t_end)
        a_out = wake.tone_amplitude(t, v["v(outp)"] - v["v(outn)"], F0, t0, t_end)
        pin.append(float(rf.available_dbm(a_src)))
        gain.append(float(20 * np.log10(a_out / (a_src / 2))))
    _say("gain_small_db", gain[int(np.argmin(pin))])
    _say("p1db_dbm", rf.p1db_dbm(pin, gain))


def post_two_tone(d):
    t, v = read_columns(os.path.join(d, "two_tone.txt"), ["v(src)", "v(mid)", "vout"])
    f1, f2 = TONES
    a_in = [wake.tone_amplitude(t, v["v(src)"] - v["v(mid)"], f1, *TONE_WINDOW),
            wake.tone_amplitude(t, v["v(mid)"], f2, *TONE_WINDOW)]
    pin = rf.available_dbm(min(a_in))
    fund = [wake.tone_amplitude(t, v["vout"], f, *TONE_WINDOW) for f in TONES]
    im3 = [wake.tone_amplitude(t, v["vout"], f, *TONE_WINDOW) for f in (2 * f1 - f2, 2 * f2 - f1)]
    _say("pin_tone_dbm", pin)
    _say("iip3_dbm", rf.iip3_dbm(pin, fund, im3))


def post_noise(d):
    f, v = read_columns(os.path.join(d, "noise.txt"), ["inoise_spectrum"])
    _say("nf_db", noise.nf_db(at(f, v["inoise_spectrum"], F0)))


def post_loop(d):
    f1, a = read_columns(os.path.join(d, "loop_v.txt"), ["v(x)", "i(vi)"], complex_=True)
    f2, b = read_columns(os.path.join(d, "loop_i.txt"), ["v(x)", "i(vi)"], complex_=True)
    if f1.shape != f2.shape or not np.allclose(f1, f2):
        raise MeasurementError("the two probe runs have different frequencies")
    t = loop.tian(a["v(x)"], a["i(vi)"], b["v(x)"], b["i(vi)"])
    pm, gm, fu = loop.margins(f1, t)
    _say("pm_deg", pm)
    _say("gm_db", gm if np.isfinite(gm) else 99.0)
    _say("f_unity_mhz", fu / 1e6)


def post_servo_dc(d):
    vg, e = read_columns(os.path.join(d, "loop_dc.txt"), ["err"])
    _say("crossings", loop.zero_crossings(e["err"]))


def post_whole(d, vdd):
    names = ["v(en)", "v(ready)", "i_lna", "p_tot", "v(src)", "vout"]
    t, v = read_columns(os.path.join(d, "whole.txt"), names)
    src_on = np.nonzero(np.abs(v["v(src)"]) > 1e-9)[0]
    if src_on.size == 0:
        raise MeasurementError("no tone at the input")
    t_tone = float(t[src_on[0]])
    # wake 1 from settled sleep; wake 2 cut by a short EN-low pulse, its restart running to the tone
    w1, w2 = wake.two_wakes(t, v["v(en)"], v["v(ready)"], v["i_lna"], vdd, t_tone - 1e-9)
    falls = wake.edges(t, v["v(en)"], vdd / 2, False)
    _say("t_wake_ns", max(w1["t_wake_ns"], w2["t_wake_ns"]))
    _say("ready_margin_ns", min(w1["ready_margin_ns"], w2["ready_margin_ns"]))
    _say("t_settle_ns", max(w1["t_settle_ns"], w2["t_settle_ns"]))
    _say("i_lna_ma", w1["i_final"] * 1e3)
    _say("i_lna_restart_ma", w2["i_final"] * 1e3)
    # active power over ten whole clock periods ending 10 ns before wake 1 ends
    p = wake.mean_over(t, v["p_tot"], falls[0] - 10e-9 - 10 * T_CLK, falls[0] - 10e-9)
    _say("p_active_mw", p * 1e3)
    # the tone: the last 40 periods of the run against the source's own amplitude
    t_end = float(t[-1])
    n = 40
    a_out = wake.tone_amplitude(t, v["vout"], F0, t_end - n / F0, t_end)
    a_src = wake.tone_amplitude(t, v["v(src)"], F0, t_end - n / F0, t_end)
    _say("rf_gain_db", 20 * np.log10(a_out / (a_src / 2)))


def post_mode_change(d, vdd):
    names = ["v(en)", "v(lp)", "v(lg)", "v(ready)", "i_lna"]
    t, v = read_columns(os.path.join(d, "mode_change.txt"), names)
    each = mode.after_wake(t, v["v(en)"], v["v(lp)"], v["v(lg)"], v["v(ready)"], v["i_lna"], vdd)
    if sorted(each) != ["lg", "lp", "normal"]:
        raise MeasurementError(f"expected LOW_POWER up and down and LOW_GAIN up, saw {sorted(each)}")
    first = min(x for x, _ in mode.pin_changes(t, v["v(lp)"], v["v(lg)"], vdd))
    _say("i_lna_ma", wake.mean_over(t, v["i_lna"], first - mode.FINAL_WINDOW, first) * 1e3)
    for name in ("lp", "normal", "lg"):
        _say(f"i_lna_{name}_ma", each[name]["i_final"] * 1e3)
        _say(f"t_fall_{name}_ns", each[name]["t_fall_ns"])
        _say(f"t_ready_{name}_ns", each[name]["t_ready_ns"])
        _say(f"t_settle_{name}_ns", each[name]["t_settle_ns"])
        _say(f"ready_margin_{name}_ns", each[name]["ready_margin_ns"])
    for name, value in mode.worst(each).items():
        _say(name, value)


def post_sleep(d):
    t, v = read_columns(os.path.join(d, "sleep.txt"), ["i_tot"])
    t_end = float(t[-1])
    _say("i_sleep_ua", wake.mean_over(t, v["i_tot"], t_end - 10 * T_CLK, t_end) * 1e6)


def post_powerup(d, vdd, tag):
    t, v = read_columns(os.path.join(d, f"powerup_{tag}.txt"), ["ready", "i_lna"])
    t_end = float(t[-1])
    w = wake.wake(t, v["i_lna"], v["ready"], 0.0, t_end, (t_end - 200e-9, t_end), vdd, 1e-3)
    _say("ready_margin_ns", w["ready_margin_ns"])


def post_powercycle(d, vdd):
    t, v = read_columns(os.path.join(d, "powercycle.txt"), ["vddd", "por", "ready", "i_lna"])
    w = wake.power_cycle(t, v["vddd"], v["por"], v["ready"], v["i_lna"], vdd, float(t[-1]))
    _say("por_hold", w["por_hold"])
    _say("ready_margin_ns", w["ready_margin_ns"])
    _say("t_ready_ns", w["t_ready_ns"])
    _say("i_lna_ma", w["i_final"] * 1e3)


def post_short_wake(d, vdd):
    t, v = read_columns(os.path.join(d, "short_wake.txt"), ["v(en)", "v(ready)", "i_lna"])
    w = wake.after_short_wake(t, v["v(en)"], v["v(ready)"], v["i_lna"], vdd, float(t[-1]))
    for name in ("ready_margin_ns", "t_ready_ns", "t_settle_ns", "t_sleep_ns"):
        _say(name, w[name])
    _say("i_lna_ma", w["i_final"] * 1e3)


def post_servo_step(d, vdd):
    names = ["v(servo_en)", "v(ready)", "i_lna", "iref", "p_afe"]
    t, v = read_columns(os.path.join(d, "servo_step.txt"), names)
    for name, value in servo.step(t, *(v[n] for n in names), vdd).items():
        _say(name, value)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[0]
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if bench == "rf":
            post_rf(d)
        elif bench == "phase":
            post_phase(d)
        elif bench == "stability":
            post_stability(d)
        elif bench == "p1db":
            post_p1db(d)
        elif bench == "two_tone":
            post_two_tone(d)
        elif bench == "noise":
            post_noise(d)
        elif bench == "loop":
            post_loop(d)
        elif bench == "servo_dc":
            post_servo_dc(d)
        elif bench == "whole":
            post_whole(d, vdd)
        elif bench == "mode_change":
            post_mode_change(d, vdd)
        elif bench == "sleep":
            post_sleep(d)
        elif bench == "powerup":
            post_powerup(d, vdd, "a")
        elif bench == "powerup_late":
            post_powerup(d, vdd, "b")
        elif bench == "powercycle":
            post_powercycle(d, vdd)
        elif bench == "short_wake":
            post_short_wake(d, vdd)
        elif bench == "servo_step":
            post_servo_step(d, vdd)
        else:
            print(f"meas.post: unknown bench {bench}", file=sys.stderr)
            return 2
    except MeasurementError as e:
        print(f"meas.post {bench}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
