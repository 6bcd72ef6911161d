import math
import os

import numpy as np
import pytest

from meas import loop, noise, post, rf, servo, wake
from meas.data import MeasurementError, read_columns

CASES = os.path.join(os.path.dirname(__file__), "cases")


# imbalance (the +-180 degree cut)
def _pair(phase_err_deg, amp_err_db, base_deg):
    """OUTP at base_deg, OUTN 180 + phase_err away, OUTP larger by amp_err_db."""
    vp = 10 ** (amp_err_db / 20) * np.exp(1j * np.radians(base_deg))
    vn = np.exp(1j * np.radians(base_deg + 180 + phase_err_deg))
    return vp, vn


@pytest.mark.parametrize("base", [-179.0, 0.0, 178.5])
def test_imbalance_known_pair_both_orders(base):
    vp, vn = _pair(3.0, 0.3, base)
    for a, b in ((vp, vn), (vn, vp)):
        ph, amp = rf.imbalance(a, b)
        assert ph == pytest.approx(3.0, abs=0.01)
        assert amp == pytest.approx(0.3, abs=0.01)


def test_imbalance_across_cut_is_not_361():
    # phase(OUTP) = -179, phase(OUTN) = +2: one degree off 180
    ph, _ = rf.imbalance(np.exp(1j * np.radians(-179)), np.exp(1j * np.radians(2)))
    assert ph == pytest.approx(1.0, abs=1e-9)


def test_imbalance_zero_output_fails():
    with pytest.raises(MeasurementError):
        rf.imbalance(1.0, 0.0)


# gain and S11
def test_gain_known():
    assert rf.gain_db(2.0, -2.0) == pytest.approx(20 * math.log10(4))   # 12.04 dB, a factor 2 is 6 dB
    assert rf.gain_db(2.0, -2.0) != pytest.approx(rf.gain_db(1.0, -1.0), abs=1)


def test_s11_known_and_worst_in_either_order():
    # Zin = 100 ohm from EMF 2 through 50: V = 4/3, Gamma = 1/3 -> -9.54 dB; Zin = 50: matched
    f = np.array([2.40e9, 2.44e9, 2.48e9])
    v_bad, v_good = 2 * 100 / 150, 1.0 + 0.01
    assert rf.worst_s11_db(f, [v_good, v_good, v_bad], 2.40e9, 2.48e9) == pytest.approx(-9.542, abs=1e-3)
    assert rf.worst_s11_db(f, [v_bad, v_good, v_good], 2.40e9, 2.48e9) == pytest.approx(-9.542, abs=1e-3)


def test_s11_band_not_covered_fails():
    with pytest.raises(MeasurementError):
        rf.worst_s11_db([2.42e9, 2.44e9], [1, 1], 2.40e9, 2.48e9)


# noise figure
def test_nf_known():
    e_src = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise.nf_db(e_src) == pytest.approx(10 * math.log10(2), abs=1e-9)      # equal noise: 3.01 dB
    assert noise.nf_db(math.sqrt(3) * e_src) == pytest.approx(6.0206, abs=1e-3)  # x3 power: 6.02 dB
    assert noise.nf_db(0.0) == 0.0


def test_nf_bad_input_fails():
    with pytest.raises(MeasurementError):
        noise.nf_db(-1e-9)


# loop gain
def _toy_runs(a, zo, zl):
    """Probe readings, worked by hand, of a loop whose driver is -A v(x) behind zo into a load zl, with
    loop.py's probe: Vi's + end on the load side x, I(Vi) into that end, Ii into x."""
    v1 = 1 / (1 + a + zo / zl)             # run 1: V(x) - V(driver) = 1
    i1 = -v1 / zl
    v2 = 1 / ((1 + a) / zo + 1 / zl)       # run 2: 1 A into x
    i2 = (1 + a) * v2 / zo
    return v1, i1, v2, i2


def test_tian_recovers_known_loop_gain():
    # unilateral driver and load: T = A zl / (zl + zo) = 100 * 3k / 4k = 75
    t = loop.tian(*_toy_runs(100.0, 1e3, 3e3))
    assert abs(t) == pytest.approx(75.0, rel=1e-6)
    assert t.real > 0
    # a factor 2 in the gain shows: 200 * 3/4 = 150
    assert abs(loop.tian(*_toy_runs(200.0, 1e3, 3e3))) == pytest.approx(150.0, rel=1e-6)


def test_margins_of_a_two_pole_loop():
    f = np.logspace(3, 10, 2000)
    p1, p2, a0 = 1e4, 1e8, 1e4
    t = a0 / (1 + 1j * f / p1) / (1 + 1j * f / p2)
    pm, gm, fu = loop.margins(f, t)
    # analytic: |T| = 1 where f ~ fu; pm = 180 - atan(fu/p1) - atan(fu/p2)
    mag = lambda x: a0 / math.hypot(1, x / p1) / math.hypot(1, x / p2)
    lo, hi = 1e6, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    pm_true = 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))
    assert fu == pytest.approx(lo, rel=0.01)
    assert pm == pytest.approx(pm_true, abs=0.5)
    assert gm == float("inf")   # two poles never reach -180


def test_margins_open_loop_fails():
    with pytest.raises(MeasurementError):
        loop.margins([1, 10], [0.5, 0.1])


def test_zero_crossings():
    assert loop.zero_crossings([0.3, 0.2, -0.1, -0.4]) == 1
    assert loop.zero_crossings([0.3, 0.2, 0.1]) == 0           # dead: never crosses
    assert loop.zero_crossings([-0.1, 0.2, -0.3]) == 2         # two equilibria


# wake, settling and READY
T = np.linspace(0, 1e-6, 20001)


def _ready_at(t_r):
    return np.where(T >= t_r, 1.8, 0.0)


def test_wake_ringing_settles_at_last_exit():
    # 6 mA with a decaying ring: last exit from +-2% where 0.3 e^-t/tau = 0.02 -> t = tau ln 15
    tau, t0 = 50e-9, 100e-9
    i = np.where(T < t0, 0.0, 6e-3 * (1 - 0.3 * np.exp(-(T - t0) / tau) * np.cos(2 * np.pi * 40e6 * (T - t0))))
    w = wake.wake(T, i, _ready_at(600e-9), t0, 1e-6, (0.9e-6, 1e-6), 1.8, 1e-3)
    bound = tau * math.log(15) * 1e9
    assert w["t_settle_ns"] <= bound + 1
    assert w["t_settle_ns"] > bound - 30          # within a ring period of the envelope's exit
    assert w["t_ready_ns"] == pytest.approx(500, abs=0.1)
    assert w["t_wake_ns"] == pytest.approx(500, abs=0.1)
    assert w["ready_margin_ns"] == pytest.approx(w["t_ready_ns"] - w["t_settle_ns"], abs=1e-6)


def test_wake_early_ready_gives_negative_margin():
    t0 = 100e-9
    i = np.where(T < t0, 0.0, 6e-3 * (1 - np.exp(-(T - t0) / 100e-9)))   # settles at 100 ln 50 = 391 ns
    w = wake.wake(T, i, _ready_at(300e-9), t0, 1e-6, (0.9e-6, 1e-6), 1.8, 1e-3)
    assert w["t_settle_ns"] == pytest.approx(100 * math.log(50), abs=1.5)
    assert w["ready_margin_ns"] == pytest.approx(200 - 391.2, abs=1.5)
    assert w["t_wake_ns"] == pytest.approx(391.2, abs=1.5)


def test_wake_dead_bias_fails():
    i = np.full_like(T, 5e-9)          # flat leakage "settles" at once: must fail
    with pytest.raises(MeasurementError, match="dead"):
        wake.wake(T, i, _ready_at(400e-9), 100e-9, 1e-6, (0.9e-6, 1e-6), 1.8, 1e-3)


def test_wake_never_ready_fails():
    i = np.full_like(T, 6e-3)
    with pytest.raises(MeasurementError):
        wake.wake(T, i, np.zeros_like(T), 100e-9, 1e-6, (0.9e-6, 1e-6), 1.8, 1e-3)


def test_tone_amplitude_known():
    t = np.linspace(0, 20 / 2.44e9, 4001)
    v = 0.3 * np.sin(2 * np.pi * 2.44e9 * t + 0.4) + 0.1
    assert wake.tone_amplitude(t, v, 2.44e9, t[0], t[-1]) == pytest.approx(0.3, rel=1e-3)


# servo step
def _servo_run(ratio, t_ready):
    t0 = 200e-9
    en = np.where(T >= t0, 1.8, 0.0)
    iref = np.full_like(T, 14.5e-6)
    final = ratio * servo.LNA_RATIO * 14.5e-6
    i = np.where(T < t0, 0.0, final * (1 - np.exp(-(T - t0) / 40e-9)))   # 2% at 40 ln 50 = 156.5 ns
    return T, en, _ready_at(t_ready), i, iref, 1.8 * (i + 0.5e-3)


def test_servo_step_known_ratio_and_margin():
    f = servo.step(*_servo_run(1.05, 450e-9), 1.8)
    assert f["p_afe_mw"] == pytest.approx(1.8 * (1.05 * 448 * 14.5e-3 + 0.5), rel=1e-3)
    assert f["ratio_err_pct"] == pytest.approx(5.0, abs=0.01)
    assert f["i_lna_ma"] == pytest.approx(1.05 * 448 * 14.5e-3, rel=1e-3)
    assert f["iref_ua"] == pytest.approx(14.5, rel=1e-6)
    assert f["t_settle_ns"] == pytest.approx(40 * math.log(50), abs=1)
    assert f["ready_margin_ns"] == pytest.approx(250 - 40 * math.log(50), abs=1)


def test_servo_step_ratio_error_is_unsigned():
    low = servo.step(*_servo_run(0.95, 450e-9), 1.8)
    high = servo.step(*_servo_run(1.05, 450e-9), 1.8)
    assert low["ratio_err_pct"] == pytest.approx(high["ratio_err_pct"], abs=0.01)


def test_servo_step_early_ready_is_negative():
    assert servo.step(*_servo_run(1.0, 300e-9), 1.8)["ready_margin_ns"] == pytest.approx(100 - 156.5, abs=1)


def test_servo_step_dead_reference_fails():
    t, en, ready, i, iref, p = _servo_run(1.0, 450e-9)
    with pytest.raises(MeasurementError, match="dead reference"):
        servo.step(t, en, ready, i, iref * 1e-3, p, 1.8)


def test_post_servo_step_fails_on_garbled_run(tmp_path, capsys):
    (tmp_path / "servo_step.txt").write_text("time v(servo_en) v(ready)\n0 0 0\n1e-9 x 0\n")
    assert post.main(["servo_step", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err


# reading bench files
def test_read_columns_complex_and_real():
    f, v = read_columns(os.path.join(CASES, "meas_ac.txt"), ["v(b)", "v(a)"], complex_=True)
    assert f[0] == 1000.0 and v["v(b)"][0] == pytest.approx(0.99996052 - 0.00628294j)
    with pytest.raises(MeasurementError):
        read_columns(os.path.join(CASES, "meas_ac.txt"), ["v(b)"])       # complex read as real


def test_read_columns_bad_inputs_fail():
    with pytest.raises(MeasurementError, match="cannot read"):
        read_columns(os.path.join(CASES, "no_such_file.txt"), ["v(b)"])
    with pytest.raises(MeasurementError, match="unparsed"):
        read_columns(os.path.join(CASES, "meas_garbled.txt"), ["v(b)"])
    with pytest.raises(MeasurementError, match="missing"):
        read_columns(os.path.join(CASES, "meas_ac.txt"), ["v(c)"], complex_=True)


def test_post_fails_on_missing_run(tmp_path, capsys):
    assert post.main(["rf", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
