import math
import os
import re
import subprocess

import numpy as np
import pytest

from meas import mode, model, wake
from meas.data import MeasurementError, read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def test_admittance_known_node():
    g, c = 100e-6, 1.5e-12
    v_low = 1 / complex(g, 2 * math.pi * model.F_LOW * c)
    v_high = 1 / complex(g, 2 * math.pi * model.F_HIGH * c)
    g_us, c_pf = model.admittance(v_low, v_high)
    assert g_us == pytest.approx(100, rel=1e-6)
    assert c_pf == pytest.approx(1.5, rel=1e-6)


def test_admittance_refuses_a_negative_capacitance():
    with pytest.raises(MeasurementError):
        model.admittance(1 / complex(1e-4, 0), 1 / complex(1e-4, -1e-5))


def test_lag_of_a_first_order_pole():
    tau = 20e-9
    h = 1 / complex(1, 2 * math.pi * 1e7 * tau)
    assert model.lag_ns(h, 1.0, 1e7) == pytest.approx(20, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.lag_ns(1.0, h, 1e7)


def test_replica_line():
    vg = np.linspace(0, 1.6, 161)
    err = 0.2 - 0.65 * vg
    err_off, k = model.replica(vg, err, 1.0)
    assert err_off == pytest.approx(0.2)
    assert k == pytest.approx(0.65)


def test_replica_refuses_positive_feedback_and_short_sweeps():
    vg = np.linspace(0, 1.6, 161)
    with pytest.raises(MeasurementError):
        model.replica(vg, 0.2 + 0.65 * vg, 1.0)
    with pytest.raises(MeasurementError):
        model.replica(vg[50:], 0.2 - 0.65 * vg[50:], 1.0)


def test_slew_of_a_ramp():
    t = np.linspace(0, 100e-9, 1001)
    v = np.clip(0.2 + 40e6 * (t - 20e-9), 0.2, 1.7)
    assert model.slew_v_us(t, v, 0.5, 0.9) == pytest.approx(40, rel=1e-3)


def test_wake_level_read_after_the_enable():
    t = np.linspace(0, 100e-9, 1001)
    en = np.where(t >= 50e-9, 1.8, 0.0)
    vg = np.where(t >= 50e-9, 0.03e9 * (t - 50e-9), 0.0)      # 0.03 V/ns from the enable
    assert model.wake_level(t, en, vg, 1.8) == pytest.approx(0.6, abs=2e-3)
    assert model.wake_level(t, en, vg, 1.8, 40e-9) == pytest.approx(1.2, abs=2e-3)


def test_wake_level_needs_an_enable_and_the_read_time():
    t = np.linspace(0, 100e-9, 1001)
    vg = np.full_like(t, 0.5)
    with pytest.raises(MeasurementError, match="never rises"):
        model.wake_level(t, np.zeros_like(t), vg, 1.8)
    with pytest.raises(MeasurementError, match="before VG is read"):
        model.wake_level(t, np.where(t >= 90e-9, 1.8, 0.0), vg, 1.8)


def test_printed_wants_each_name_once():
    assert model.printed("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(MeasurementError):
        model.printed("a = 1\n", ["a", "b"])
    with pytest.raises(MeasurementError):
        model.printed("a = 1\na = 2\n", ["a"])
    with pytest.raises(MeasurementError):
        model.printed("a = nan?\n", ["a"])


def test_agreement_takes_the_larger_error_either_way():
    tr = {"t_wake_ns": 400.0, "t_settle_ns": 300.0}
    assert model.agreement_pct({"t_wake_ns": 440.0, "t_settle_ns": 306.0}, tr) == pytest.approx(10)
    assert model.agreement_pct({"t_wake_ns": 408.0, "t_settle_ns": 270.0}, tr) == pytest.approx(10)
    with pytest.raises(MeasurementError):
        model.agreement_pct(tr, {"t_wake_ns": 0.0, "t_settle_ns": 300.0})


def test_settle_error_either_way():
    tr = {"t_wake_ns": 389.6, "t_settle_ns": 370.4}
    assert model.settle_error_ns({"t_settle_ns": 355.3}, tr) == pytest.approx(15.1)
    assert model.settle_error_ns({"t_settle_ns": 385.5}, tr) == pytest.approx(15.1)
    with pytest.raises(MeasurementError):
        model.settle_error_ns({"t_settle_ns": 300.0}, {"t_settle_ns": 0.0})


def test_params_file_ends_with_the_settle_error(tmp_path):
    p = {k: 1.0 for k in model.PARAM_ORDER}
    path = tmp_path / "params.txt"
    model.write_params(p, str(path), "a test", 15.1)
    lines = path.read_text().splitlines()
    assert lines[-1] == "settle_err_ns = 15.1"
    assert sum(1 for line in lines if " = " in line) == len(model.PARAM_ORDER) + 1


def test_params_need_every_bench(tmp_path):
    with pytest.raises((MeasurementError, OSError)):
        model.params(str(tmp_path))


def run_model(tmp_path, params, bench="tb_model_wake"):
    vvp = tmp_path / "tb.vvp"
    sources = [os.path.join(ROOT, p) for p in
               ("rtl/skobal_seq.sv", "model/skobal_afe_model.sv", f"model/{bench}.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], check=True)
    wave = tmp_path / "wake.txt"
    res = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}", f"+out={wave}"],
                         capture_output=True, text=True)
    return res, wave


def test_model_settles_as_one_lag_when_the_servo_is_fast(tmp_path):
    res, wave = run_model(tmp_path, os.path.join(CASES, "model_fast_servo.txt"))
    assert res.returncode == 0, res.stdout + res.stderr
    t, v = read_columns(str(wave), ["v(en)", "v(ready)", "i_lna"])
    figures = model.whole_wake(t, v["v(en)"], v["v(ready)"], v["i_lna"], 1.0)
    # servo_en 139.125 ns after EN (count 3), then Riso.Cct = 20 ns into the 2 % band of a
    # square-law LNA with 0.5 V of overdrive, from 1.0 V
    expected = 139.125 + 20 * math.log(1.0 / (0.5 * (1 - math.sqrt(0.98))))
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=3)
    # READY at count 11
    assert figures["t_wake_ns"] == pytest.approx(139.125 + 8 * 31.25, abs=0.2)


def test_model_low_power_step_settles_as_one_lag_when_the_servo_is_fast(tmp_path):
    res, wave = run_model(tmp_path, os.path.join(CASES, "model_fast_servo.txt"), "tb_model_mode")
    assert res.returncode == 0, res.stdout + res.stderr
    t, v = read_columns(str(wave), ["v(en)", "v(lp)", "v(lg)", "v(ready)", "i_lna"])
    each = mode.after_wake(t, v["v(en)"], v["v(lp)"], v["v(lg)"], v["v(ready)"], v["i_lna"], 1.0)
    # the third clock edge after a pin takes it, 76.625 ns later; then Riso.Cct = 20 ns moves CT
    # between the square law's points for 5 and 2.5 mA (0.5 V of overdrive)
    r = math.sqrt(0.5)
    assert each["lp"]["i_final"] == pytest.approx(2.5e-3, rel=1e-3)
    assert each["lp"]["t_settle_ns"] == pytest.approx(76.625 + 20 * math.log((1 - r) / (math.sqrt(0.51) - r)), abs=3)
    assert each["normal"]["t_settle_ns"] == pytest.approx(76.625 + 20 * math.log((1 - r) / (1 - math.sqrt(0.98))), abs=3)
    assert each["lp"]["t_ready_ns"] == pytest.approx(76.625 + 8 * 31.25, abs=0.2)
    assert each["lg"]["t_ready_ns"] == pytest.approx(76.625 + 3 * 31.25, abs=0.2)
    # the gain state at each READY: normal, LOW_POWER, normal, LOW_GAIN
    gains = [float(x) for x in re.findall(r"gain_db = (\S+)", res.stdout)]
    assert gains == pytest.approx([18, 15, 18, 8], abs=0.05)


@pytest.mark.parametrize("v_g_wake, i_ma", [(0.9, 3.2), (1.0, 5.0)])
def test_model_wake_starts_the_op_amp_at_its_wake_level(tmp_path, v_g_wake, i_ma):
    # an op-amp too slow to move in a wake: VG stays where the wake started it, and the LNA's
    # square law (0.5 V of overdrive at VG = 1.0 V, 5 mA) gives the current there
    with open(os.path.join(CASES, "model_fast_servo.txt")) as f:
        text = f.read()
    for name, value in (("gbw_mhz", "1e-6"), ("slew_v_us", "1e-6"), ("v_g_wake", str(v_g_wake))):
        text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    frozen = tmp_path / "frozen.txt"
    frozen.write_text(text)
    res, wave = run_model(tmp_path, frozen)
    assert res.returncode == 0, res.stdout + res.stderr
    t, v = read_columns(str(wave), ["v(en)", "v(ready)", "i_lna"])
    assert wake.mean_over(t, v["i_lna"], 2.3e-6, 2.5e-6) == pytest.approx(i_ma * 1e-3, rel=1e-3)


def test_model_fails_on_a_garbled_or_short_parameter_file(tmp_path):
    with open(os.path.join(CASES, "model_fast_servo.txt")) as f:
        lines = f.read().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(ln for ln in lines if not ln.startswith("tau_ct_ns")) + "\n")
    res, _ = run_model(tmp_path, short)
    assert res.returncode != 0 and "38 of the 39" in res.stdout + res.stderr
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines + ["tau_ct_ns twenty"]) + "\n")
    res, _ = run_model(tmp_path, garbled)
    assert res.returncode != 0 and "unparsed line" in res.stdout + res.stderr
    res, _ = run_model(tmp_path, tmp_path / "none.txt")
    assert res.returncode != 0 and "cannot open" in res.stdout + res.stderr


def test_mode_errors_either_way_and_the_larger_direction():
    tr = {"lp": {"t_settle_ns": 150.0}, "normal": {"t_settle_ns": 100.0}}
    for lp, normal in ((165.0, 95.0), (135.0, 105.0)):
        pct, ns = model.mode_errors({"lp": {"t_settle_ns": lp}, "normal": {"t_settle_ns": normal}}, tr)
        assert pct == pytest.approx(10.0) and ns == pytest.approx(15.0)
    pct, ns = model.mode_errors({"lp": {"t_settle_ns": 150.0}, "normal": {"t_settle_ns": 120.0}}, tr)
    assert pct == pytest.approx(20.0) and ns == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        model.mode_errors(tr, {"lp": {"t_settle_ns": 0.0}, "normal": {"t_settle_ns": 100.0}})


def test_switch_lag_of_a_known_settling():
    assert model.switch_lag_ns(20 * math.log(50)) == pytest.approx(20.0)
    assert model.switch_lag_ns(0.0) == 0.0
    with pytest.raises(MeasurementError):
        model.switch_lag_ns(-1.0)


def test_lg_iip3_step_from_two_tone_runs():
    assert model.lg_iip3_step_db(1.62, 9.70) == pytest.approx(8.08)
    assert model.lg_iip3_step_db(1.62, 1.62) == 0.0
    with pytest.raises(MeasurementError, match="lowers"):
        model.lg_iip3_step_db(9.70, 1.62)
    with pytest.raises(MeasurementError):
        model.lg_iip3_step_db(float("nan"), 9.70)
