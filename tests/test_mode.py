import math

import numpy as np
import pytest

from meas import mode, post, rf
from meas.data import MeasurementError

VDD = 1.8
T = np.arange(0, 2300e-9, 0.1e-9)


def _step(t, t0, t1):
    return np.where((t >= t0) & (t < t1), VDD, 0.0)


def _run(tau_lp=20e-9, tau_back=30e-9, lp_back_ready=1300e-9):
    """EN at 100 ns, READY at 200 ns; LOW_POWER up at 500 ns and down at 1100 ns, LOW_GAIN up
    at 1700 ns. The current falls from 6 to 3.5 mA 20 ns after the first change and returns 10 ns
    after the second; LOW_GAIN leaves it alone."""
    en = _step(T, 100e-9, 1.0)
    lp = _step(T, 500e-9, 1100e-9)
    lg = _step(T, 1700e-9, 1.0)
    ready = _step(T, 200e-9, 1.0) - _step(T, 600e-9, 800e-9) - _step(T, 1200e-9, lp_back_ready) \
        - _step(T, 1800e-9, 1900e-9)
    i = np.full_like(T, 6e-3)
    down = (T >= 520e-9) & (T < 1110e-9)
    i[down] = 3.5e-3 + 2.5e-3 * np.exp(-(T[down] - 520e-9) / tau_lp)
    up = T >= 1110e-9
    i[up] = 6e-3 - (6e-3 - i[down][-1]) * np.exp(-(T[up] - 1110e-9) / tau_back)
    return en, lp, lg, ready, i


def _settle_ns(delay, tau, step, final):
    return (delay + tau * math.log(step / (0.02 * final))) * 1e9


def test_known_changes():
    en, lp, lg, ready, i = _run()
    got = mode.changes(T, lp, lg, ready, i, VDD, 200e-9)
    assert sorted(got) == ["lg", "lp", "normal"]
    want_lp = _settle_ns(20e-9, 20e-9, 2.5e-3, 3.5e-3)
    assert got["lp"]["t_settle_ns"] == pytest.approx(want_lp, abs=0.2)
    assert got["lp"]["t_ready_ns"] == pytest.approx(300, abs=0.2)
    assert got["lp"]["t_fall_ns"] == pytest.approx(100, abs=0.2)
    assert got["lg"]["t_fall_ns"] == pytest.approx(100, abs=0.2)
    assert got["lp"]["ready_margin_ns"] == pytest.approx(300 - want_lp, abs=0.2)
    assert got["lp"]["i_final"] == pytest.approx(3.5e-3, rel=1e-4)
    want_back = _settle_ns(10e-9, 30e-9, 2.5e-3, 6e-3)
    assert got["normal"]["t_settle_ns"] == pytest.approx(want_back, abs=0.3)
    assert got["normal"]["t_ready_ns"] == pytest.approx(200, abs=0.2)
    assert got["lg"]["t_settle_ns"] == pytest.approx(0, abs=0.2)
    assert got["lg"]["t_ready_ns"] == pytest.approx(200, abs=0.2)


def test_factor_two_and_sign_are_caught():
    en, lp, lg, ready, i = _run(tau_lp=40e-9)
    slow = mode.changes(T, lp, lg, ready, i, VDD, 200e-9)["lp"]
    want = _settle_ns(20e-9, 40e-9, 2.5e-3, 3.5e-3)
    assert slow["t_settle_ns"] == pytest.approx(want, abs=0.2)
    assert slow["ready_margin_ns"] == pytest.approx(300 - want, abs=0.2)
    # READY before the settling gives a negative margin, not its magnitude
    en, lp, lg, ready, i = _run(tau_lp=100e-9)
    late = mode.changes(T, lp, lg, ready, i, VDD, 200e-9)["lp"]
    assert late["ready_margin_ns"] < 0
    assert late["ready_margin_ns"] == pytest.approx(300 - late["t_settle_ns"], abs=1e-9)


def test_worst_in_either_order():
    a = {"t_ready_ns": 300.0, "t_settle_ns": 150.0, "ready_margin_ns": 150.0}
    b = {"t_ready_ns": 200.0, "t_settle_ns": 180.0, "ready_margin_ns": 20.0}
    for figures in ({"lp": a, "normal": b}, {"lp": b, "normal": a}):
        w = mode.worst(figures)
        assert w == {"t_mode_ready_ns": 300.0, "t_mode_settle_ns": 180.0, "ready_margin_mode_ns": 20.0}


def test_missing_return_and_bad_input_fail():
    en, lp, lg, ready, i = _run(lp_back_ready=1.0)
    with pytest.raises(MeasurementError, match="never rises"):
        mode.changes(T, lp, lg, ready, i, VDD, 200e-9)
    en, lp, lg, ready, i = _run()
    with pytest.raises(MeasurementError, match="fell 0 times"):
        mode.changes(T, lp, lg, np.where(T > 200e-9, VDD, 0.0), i, VDD, 200e-9)
    with pytest.raises(MeasurementError, match="dead bias"):
        mode.changes(T, lp, lg, ready, i * 1e-3, VDD, 200e-9)
    with pytest.raises(MeasurementError, match="no pin changes"):
        mode.changes(T, lp * 0, lg * 0, ready, i, VDD, 200e-9)
    with pytest.raises(MeasurementError):
        mode.worst({})


def _write(path, columns):
    names = ["time", "v(en)", "v(lp)", "v(lg)", "v(ready)", "i_lna"]
    rows = np.column_stack([T, *columns])[::5]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")


def test_post_mode_change_and_garbled_file(tmp_path, capsys):
    _write(tmp_path / "mode_change.txt", _run())
    assert post.main(["mode_change", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["t_mode_ready_ns"]) == pytest.approx(300, abs=0.6)
    assert float(out["ready_margin_lg_ns"]) == pytest.approx(200, abs=0.6)
    assert float(out["i_lna_lp_ma"]) == pytest.approx(3.5, rel=1e-3)
    assert float(out["i_lna_ma"]) == pytest.approx(6.0, rel=1e-3)
    text = (tmp_path / "mode_change.txt").read_text().splitlines()
    (tmp_path / "mode_change.txt").write_text("\n".join(text[:100] + ["1e-7 x 0 0 0 0"] + text[100:]))
    assert post.main(["mode_change", str(tmp_path)]) == 1
    (tmp_path / "mode_change.txt").unlink()
    assert post.main(["mode_change", str(tmp_path)]) == 1


def _two_tone_run(path, a1=10.0, a3=-40.0, emf=0.02):
    """A memoryless y = a1 x + a3 x^3 on the available voltage (half the EMF): its input
    intercept is the available power at amplitude sqrt(4/3 |a1/a3|)."""
    t = np.arange(0, 120e-9, 2e-12)
    v1 = emf * np.sin(2 * np.pi * 2.43e9 * t)
    v2 = emf * np.sin(2 * np.pi * 2.45e9 * t)
    x = (v1 + v2) / 2
    y = a1 * x + a3 * x ** 3
    with open(path, "w") as f:
        f.write("time v(src) v(mid) vout\n")
        for row in zip(t, v1 + v2, v2, y):
            f.write(" ".join(f"{z:.12e}" for z in row) + "\n")
    a_iip3 = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(a_iip3 ** 2 / 2 / 50 / 1e-3)


@pytest.mark.parametrize("a3", [-40.0, 40.0])
def test_post_two_tone_known_intercept(tmp_path, capsys, a3):
    want = _two_tone_run(tmp_path / "two_tone.txt", a3=a3)
    assert post.main(["two_tone", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pin_tone_dbm"]) == pytest.approx(10 * math.log10(0.02 ** 2 / 400 / 1e-3), abs=1e-3)
    assert float(out["iip3_dbm"]) == pytest.approx(want, abs=0.05)
    # twice the cubic term lowers the intercept by 3 dB
    _two_tone_run(tmp_path / "two_tone.txt", a3=2 * a3)
    assert post.main(["two_tone", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["iip3_dbm"]) == pytest.approx(want - 3.01, abs=0.05)


def test_iip3_lower_side_in_either_order_and_bad_input():
    assert rf.iip3_dbm(-20, [1.0, 1.0], [1e-2, 1e-3]) == pytest.approx(0.0)
    assert rf.iip3_dbm(-20, [1.0, 1.0], [1e-3, 1e-2]) == pytest.approx(0.0)
    for fund, im3 in (([1.0], [1e-3]), ([1.0, 0.0], [1e-3, 1e-3]), ([1.0, 1.0], [1e-3, 2.0])):
        with pytest.raises(MeasurementError):
            rf.iip3_dbm(-20, fund, im3)
