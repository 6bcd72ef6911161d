import math
import os

import numpy as np
import pytest

from meas import loop, noise, post, rf, servo, stability, wake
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


# band shape
WIDE = np.linspace(1e9, 4.5e9, 351)


def _bandpass_db(f, f0, q=4.0, peak_db=25.0):
    """A second-order band-pass with its peak of peak_db at f0."""
    x = f / f0 - f0 / f
    return peak_db - 10 * np.log10(1 + (q * x) ** 2)


def _below(f, f0, q=4.0):
    x = f / f0 - f0 / f
    return 10 * math.log10(1 + (q * x) ** 2)


def test_band_known_attenuation_and_peak():
    g = _bandpass_db(WIDE, 2.44e9)
    assert rf.gain_below_db(WIDE, g, 2.44e9, 1.9e9) == pytest.approx(_below(1.9e9, 2.44e9), abs=1e-9)   # 7.07 dB
    assert rf.gain_below_db(WIDE, g, 2.44e9, 3.5e9) == pytest.approx(_below(3.5e9, 2.44e9), abs=1e-9)   # 9.87 dB
    assert rf.peak_frequency(WIDE, g) == pytest.approx(2.44e9, abs=1e6)
    # a peak between points, and a Q twice as high
    g = _bandpass_db(WIDE, 2.4463e9, q=8.0)
    assert rf.peak_frequency(WIDE, g) == pytest.approx(2.4463e9, abs=1.5e6)
    assert rf.gain_below_db(WIDE, g, 2.44e9, 1.9e9) == pytest.approx(
        _below(1.9e9, 2.4463e9, 8.0) - _below(2.44e9, 2.4463e9, 8.0), abs=1e-9)


def test_band_sign_swap_is_caught():
    # a tank centred at 1.9 GHz: the wanted band is the weaker one, so the figure is negative
    g = _bandpass_db(WIDE, 1.9e9)
    assert rf.gain_below_db(WIDE, g, 2.44e9, 1.9e9) == pytest.approx(-_below(2.44e9, 1.9e9), abs=1e-9)
    g = _bandpass_db(WIDE, 2.44e9)
    assert rf.gain_below_db(WIDE, g, 1.9e9, 2.44e9) == pytest.approx(-_below(1.9e9, 2.44e9), abs=1e-9)


@pytest.mark.parametrize("f0", [0.9e9, 4.7e9])
def test_band_peak_on_edge_fails(f0):
    with pytest.raises(MeasurementError, match="edge"):
        rf.peak_frequency(WIDE, _bandpass_db(WIDE, f0))


def test_band_bad_sweep_fails():
    f = np.linspace(1e9, 4.5e9, 500)            # 7 MHz steps miss 1.9 GHz
    with pytest.raises(MeasurementError, match="no point"):
        rf.gain_below_db(f, _bandpass_db(f, 2.44e9), 2.44e9, 1.9e9)
    g = _bandpass_db(WIDE, 2.44e9)
    g[10] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        rf.peak_frequency(WIDE, g)
    with pytest.raises(MeasurementError, match="rise"):
        rf.peak_frequency(WIDE[::-1], _bandpass_db(WIDE, 2.44e9))
    with pytest.raises(MeasurementError):
        rf.peak_frequency(WIDE[:100], _bandpass_db(WIDE, 2.44e9))


def _write_ac(path, freq, vectors):
    names = [n for n in vectors for _ in (0, 1)]
    rows = [" ".join(["frequency"] + names)]
    for i, f in enumerate(freq):
        vals = [f"{f:.10e}"]
        for n in vectors:
            vals += [f"{vectors[n][i].real:.10e}", f"{vectors[n][i].imag:.10e}"]
        rows.append(" ".join(vals))
    path.write_text("\n".join(rows) + "\n")


def test_post_rf_band_figures_and_garbled_sweep(tmp_path, capsys):
    band = np.linspace(2.40e9, 2.48e9, 9)
    one = np.ones(9, dtype=complex)
    _write_ac(tmp_path / "rf.txt", band, {"v(rfin)": one, "v(outp)": 5 * one, "v(outn)": -5 * one})
    vd = 10 ** (_bandpass_db(WIDE, 2.44e9) / 20) * (1 + 0j)
    _write_ac(tmp_path / "rf_wide.txt", WIDE, {"v(outp)": vd / 2, "v(outn)": -vd / 2})
    lag = np.exp(1j * np.radians(-175.0))
    _write_ac(tmp_path / "rf_lg.txt", band, {"v(rfin)": 0.2 * one, "v(outp)": 0.5 * one, "v(outn)": 0.5 * lag * one})
    assert post.main(["rf", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gain_db = 20" in out
    assert f"gain_1g9_below_db = {_below(1.9e9, 2.44e9):.6g}" in out
    assert "f_peak_ghz = 2.44" in out
    assert "gain_lg_db = -0.008" in out
    assert "step_lg_db = 20.008" in out
    assert f"s11_lg_db = {20 * np.log10(0.8):.6g}" in out
    assert "phase_lg_deg = 5" in out

    # LOW_GAIN louder than the normal mode gives a negative step
    _write_ac(tmp_path / "rf_lg.txt", band, {"v(rfin)": one, "v(outp)": 50 * one, "v(outn)": -50 * one})
    assert post.main(["rf", str(tmp_path)]) == 0
    assert "step_lg_db = -20" in capsys.readouterr().out
    (tmp_path / "rf_lg.txt").unlink()
    assert post.main(["rf", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err

    (tmp_path / "rf_wide.txt").write_text("frequency v(outp) v(outp)\n1e9 1 0\n2e9 x 0\n")
    assert post.main(["rf", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err
    (tmp_path / "rf_wide.txt").unlink()
    assert post.main(["rf", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_phase_reads_the_band_alone(tmp_path, capsys):
    band = np.linspace(2.40e9, 2.48e9, 9)
    one = np.ones(9, dtype=complex)
    lag = np.exp(1j * np.radians(-175.0))         # 5 degrees off opposition
    _write_ac(tmp_path / "rf.txt", band, {"v(rfin)": one, "v(outp)": 5 * one, "v(outn)": 2.5 * lag * one})
    assert post.main(["phase", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "phase_imb_deg = 5" in out
    assert "amp_imb_db = 6.0" in out
    assert "f_peak_ghz" not in out
    (tmp_path / "rf.txt").write_text("frequency v(rfin) v(rfin) v(outp) v(outp)\n2.4e9 1 0 x 0\n")
    assert post.main(["phase", str(tmp_path)]) == 1
    assert "meas.post phase" in capsys.readouterr().err


# compression
def _compressing(p_in, g0=25.0, p_sat=-5.0):
    """A limiter's gain, 10 log10 of 1 / (1 + (P / Psat)**2): 1 dB down at Psat + 5 log10(10**0.1 - 1)."""
    return g0 - 10 * np.log10(1 + 10 ** ((np.asarray(p_in) - p_sat) / 5))


def test_p1db_known_answer_in_either_order():
    p = np.array([-30, -20, -16, -14, -12, -10, -9, -8, -7, -6, -5, -4, -3, -2, 0], dtype=float)
    exact = -5.0 + 5 * math.log10(10 ** 0.1 - 1)            # -7.93 dBm
    fine = np.arange(-40, 0.01, 0.05)
    assert rf.p1db_dbm(fine, _compressing(fine)) == pytest.approx(exact, abs=0.01)
    assert rf.p1db_dbm(p, _compressing(p)) == pytest.approx(exact, abs=0.1)
    assert rf.p1db_dbm(p[::-1], _compressing(p)[::-1]) == pytest.approx(exact, abs=0.1)
    assert rf.p1db_dbm(p, _compressing(p, p_sat=-2.0)) == pytest.approx(exact + 3, abs=0.1)


def test_p1db_expansion_then_compression():
    p = np.array([-30.0, -20, -10, -5, 0])
    g = np.array([20.0, 20.0, 20.5, 19.5, 18.0])        # 1 dB down between -5 and 0 dBm: -5 + 5 * 0.5 / 1.5
    assert rf.p1db_dbm(p, g) == pytest.approx(-5 + 5 * 0.5 / 1.5, abs=1e-9)


def test_p1db_bad_sweeps_fail():
    p = np.array([-30.0, -20, -10, 0])
    with pytest.raises(MeasurementError, match="falls only"):
        rf.p1db_dbm(p, [20.0, 20.0, 19.8, 19.5])
    with pytest.raises(MeasurementError, match="small-signal"):
        rf.p1db_dbm(p, [20.0, 19.0, 18.0, 17.0])
    with pytest.raises(MeasurementError, match="non-finite"):
        rf.p1db_dbm(p, [20.0, np.nan, 18.0, 17.0])
    with pytest.raises(MeasurementError, match="same input"):
        rf.p1db_dbm([-30.0, -30, -10, 0], [20.0, 20, 18, 17])
    with pytest.raises(MeasurementError):
        rf.p1db_dbm(p[:2], [20.0, 20.0])


def test_available_power_known():
    assert rf.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)       # 0.2 V peak behind 50 ohm: 0.1 mW
    assert rf.available_dbm(0.4) == pytest.approx(-10.0 + 20 * math.log10(2), abs=1e-9)
    with pytest.raises(MeasurementError):
        rf.available_dbm(0.0)


def _write_tone(path, t, src, outp, outn):
    rows = ["time v(src) v(outp) v(outn)"] + [f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(t, src, outp, outn)]
    path.write_text("\n".join(rows) + "\n")


def test_post_p1db_on_a_synthetic_limiter(tmp_path, capsys):
    f0 = 2.44e9
    t = np.arange(0, 30 / f0, 1 / (64 * f0))
    for p in (-30, -20, -12, -10, -8, -6, -4):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10))
        vd = emf / 2 * 10 ** (_compressing(p) / 20)
        s = np.sin(2 * np.pi * f0 * t)
        _write_tone(tmp_path / f"p1db_{p}", t, emf * s, 0.9 + vd / 2 * s, 0.9 - vd / 2 * s)
    assert post.main(["p1db", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gain_small_db = 25" in out
    value = float(out.split("p1db_dbm = ")[1].split()[0])
    assert value == pytest.approx(-5.0 + 5 * math.log10(10 ** 0.1 - 1), abs=0.15)
    (tmp_path / "p1db_-8").write_text("time v(src) v(outp) v(outn)\n0 0 0 x\n")
    assert post.main(["p1db", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err
    for f in tmp_path.iterdir():
        f.unlink()
    assert post.main(["p1db", str(tmp_path)]) == 1
    assert "fewer than three" in capsys.readouterr().err


# two-port stability
def _tee(series, shunt):
    """Open-circuit parameters of a symmetric T of two series arms and one shunt arm."""
    return stability.z_matrix([series + shunt], [shunt], [shunt], [series + shunt])


def _k_from_z(z):
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    return (2 * z11.real * z22.real - (z12 * z21).real) / np.abs(z12 * z21)


def test_stability_attenuator_known_k_delta_mu():
    # 6.02 dB T pad for 50 ohm: S11 = S22 = 0, S21 = 0.5, delta = -0.25, K = 1.0625 / 0.5
    z = _tee(50 * 0.5 / 1.5, 2 * 50 * 0.5 / 0.75)
    s = stability.s_from_z(z, (50.0, 50.0))
    assert s[0, 1, 0] == pytest.approx(0.5, abs=1e-12)
    assert s[0, 0, 0] == pytest.approx(0.0, abs=1e-12)
    k, delta = stability.rollett(s)
    assert k[0] == pytest.approx(2.125, rel=1e-9)
    assert delta[0] == pytest.approx(0.25, rel=1e-9)
    assert stability.mu(s)[0] == pytest.approx(4.0, rel=1e-9)
    # a 12.04 dB pad: S21 = 0.25, K = (1 + 0.25**4) / (2 * 0.25**2)
    z = _tee(50 * 0.75 / 1.25, 2 * 50 * 0.25 / (1 - 0.0625))
    k, delta = stability.rollett(stability.s_from_z(z, (50.0, 50.0)))
    assert k[0] == pytest.approx((1 + 0.25 ** 4) / 0.125, rel=1e-9)
    assert delta[0] == pytest.approx(0.0625, rel=1e-9)


def test_stability_k_does_not_depend_on_the_references():
    z = stability.z_matrix([60 - 15j, 40 + 5j], [180 + 90j, -220 + 30j], [2 - 1j, 0.5 + 3j], [90 + 40j, 130 - 60j])
    for z0 in ((50.0, 50.0), (50.0, 100.0), (75.0, 20.0)):
        k, _ = stability.rollett(stability.s_from_z(z, z0))
        assert k == pytest.approx(_k_from_z(z), rel=1e-9)


def test_stability_negative_resistor_gives_k_under_one():
    # series arms of -30 ohm: K = (2 * 36.67**2 - 66.67**2) / 66.67**2 = -0.395
    z = _tee(-30.0, 200 / 3)
    k, _ = stability.rollett(stability.s_from_z(z))
    assert k[0] == pytest.approx((2 * (200 / 3 - 30) ** 2 - (200 / 3) ** 2) / (200 / 3) ** 2, rel=1e-9)
    assert k[0] < 1
    assert stability.figures([2.44e9], z)["k_min"] < 1


def test_stability_swapped_ports_same_k_and_worst_in_either_order():
    z = stability.z_matrix([60 - 15j, 40 + 5j], [180 + 90j, -220 + 30j], [2 - 1j, 0.5 + 3j], [90 + 40j, 130 - 60j])
    swapped = z[:, ::-1, ::-1]
    k, delta = stability.rollett(stability.s_from_z(z, (50.0, 100.0)))
    k_sw, delta_sw = stability.rollett(stability.s_from_z(swapped, (100.0, 50.0)))
    assert k_sw == pytest.approx(k, rel=1e-9)
    assert delta_sw == pytest.approx(delta, rel=1e-9)
    f = np.array([1e9, 2e9])
    a = stability.figures(f, z)
    b = stability.figures(f[::-1], z[::-1])
    assert a["k_min"] == pytest.approx(min(k)) and b["k_min"] == pytest.approx(min(k))
    assert a["f_k_min_ghz"] == b["f_k_min_ghz"] == pytest.approx(f[int(np.argmin(k))] / 1e9)
    assert a["delta_max"] == b["delta_max"] == pytest.approx(max(delta))


def test_stability_bad_input_fails():
    with pytest.raises(MeasurementError, match="equal-length"):
        stability.z_matrix([1, 2], [1], [1, 2], [1, 2])
    with pytest.raises(MeasurementError, match="non-finite"):
        stability.z_matrix([np.nan], [1], [1], [1])
    with pytest.raises(MeasurementError, match="no transmission"):
        stability.rollett(stability.s_from_z(stability.z_matrix([50], [10], [0], [100])))
    with pytest.raises(MeasurementError, match="one frequency"):
        stability.figures([1e9, 2e9], _tee(10.0, 50.0))


def test_re_zcm_known_and_worst_in_either_order():
    f = np.array([1e9, 10e9, 20e9])
    v = np.array([5 + 1j, -0.3 + 2j, 2 - 4j])
    assert stability.re_zcm_min(f, v, 1.0) == pytest.approx((-0.3, 10e9))
    assert stability.re_zcm_min(f[::-1], v[::-1], 1.0) == pytest.approx((-0.3, 10e9))
    assert stability.re_zcm_min(f, v, 0.5)[0] == pytest.approx(-0.6)
    with pytest.raises(MeasurementError):
        stability.re_zcm_min(f, v[:2], 1.0)
    with pytest.raises(MeasurementError):
        stability.re_zcm_min(f, v, 0.0)


def test_post_stability_on_a_known_pad_and_garbled_run(tmp_path, capsys):
    f = np.array([1e9, 5e9, 20e9])
    r1, r2 = 50 * 0.5 / 1.5, 2 * 50 * 0.5 / 0.75
    one = np.ones(3, dtype=complex)
    vecs = {"v(a_rfin)": (r1 + r2) * one, "v(a_outp)": r2 / 2 * one, "v(a_outn)": -r2 / 2 * one,
            "v(b_rfin)": r2 * one, "v(b_outp)": (r1 + r2) / 2 * one, "v(b_outn)": -(r1 + r2) / 2 * one,
            "v(c_outp)": np.array([3, -0.2, 1]) + 0.1 + 0j, "v(c_outn)": np.array([3, -0.2, 1]) + 0.1 + 0j,
            "v(c_vss)": 0.1 * one}
    _write_ac(tmp_path / "stability.txt", f, vecs)
    assert post.main(["stability", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # the same pad seen from 50 and 100 ohm: K is 2.125 whatever the references
    assert "k_min = 2.125" in out
    assert "re_zcm_min_ohm = -0.2" in out
    assert "f_zcm_min_ghz = 5" in out
    text = (tmp_path / "stability.txt").read_text().splitlines()
    text[2] = text[2].replace("e+", "x+", 1)
    (tmp_path / "stability.txt").write_text("\n".join(text) + "\n")
    assert post.main(["stability", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err
    _write_ac(tmp_path / "stability.txt", f, {n: vecs[n] for n in vecs if n != "v(c_vss)"})
    assert post.main(["stability", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "stability.txt").unlink()
    assert post.main(["stability", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# noise figure
def test_nf_known():
    e_src = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise.nf_db(e_src) == pytest.approx(10 * math.log10(2), abs=1e-9)      # equal noise: 3.01 dB
    assert noise.nf_db(math.sqrt(3) * e_src) == pytest.approx(6.0206, abs=1e-3)  # x3 power: 6.02 dB
    assert noise.nf_db(0.0) == 0.0


def test_nf_bad_input_fails():
    with pytest.raises(MeasurementError):
        noise.nf_db(-1e-9)


def test_post_servo_dc_counts_sign_changes(tmp_path, capsys):
    vg = np.linspace(0, 1.6, 161)
    path = tmp_path / "loop_dc.txt"
    path.write_text("v-sweep err\n" + "".join(f"{x:.6e} {0.2 - 0.3 * x:.6e}\n" for x in vg))
    assert post.main(["servo_dc", str(tmp_path)]) == 0
    assert "crossings = 1" in capsys.readouterr().out
    path.write_text("v-sweep err\n" + "".join(f"{x:.6e} {(x - 0.5) * (x - 1.2):.6e}\n" for x in vg))
    assert post.main(["servo_dc", str(tmp_path)]) == 0
    assert "crossings = 2" in capsys.readouterr().out
    path.write_text("v-sweep err\n0 0.1\n0.01 nan?\n")
    assert post.main(["servo_dc", str(tmp_path)]) == 1
    assert "meas.post servo_dc" in capsys.readouterr().err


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


# power cycle: up in 1 us, down at 3 to 4 us, off to 24 us, up again by 29 us
TC = np.arange(0, 31e-6, 1e-9)
VDDD_CYCLE = np.interp(TC, [0, 1e-6, 3e-6, 4e-6, 24e-6, 29e-6, 31e-6], [0, 1.8, 1.8, 0, 0, 1.8, 1.8])


def _cycle(rearm=True, first_ready=True, t_ready2=29.4e-6):
    release = (TC > 24e-6) & (VDDD_CYCLE >= 1.53)
    if rearm:
        por = np.where((TC < 1e-6) | ((TC >= 24e-6) & ~release), VDDD_CYCLE, 0.0)
    else:
        por = np.where((TC >= 24e-6) & (VDDD_CYCLE < 0.58), VDDD_CYCLE, 0.0)
    ready = np.where((TC >= 1.5e-6) & (TC < 3e-6), 1.8, 0.0) if first_ready else np.zeros_like(TC)
    ready = np.where(TC >= t_ready2, 1.8, ready)
    t_rel = TC[release][0]
    i = np.where(TC < t_rel, 0.0, 6e-3 * (1 - np.exp(-(TC - t_rel) / 50e-9)))   # 2% at 50 ln 50 = 195.6 ns
    return TC, VDDD_CYCLE, por, ready, i


def test_power_cycle_known_hold_and_margin():
    t, vddd, por, ready, i = _cycle()
    w = wake.power_cycle(t, vddd, por, ready, i, 1.8, t[-1])
    t_rel = 24e-6 + 5e-6 * 1.53 / 1.8
    assert w["por_hold"] == pytest.approx(1.0, abs=1e-9)
    assert w["t_ramp"] == pytest.approx(24e-6 + 5e-6 * 0.01, abs=2e-9)    # last sample under 1% of VDD
    assert w["ready_margin_ns"] == pytest.approx((29.4e-6 - t_rel) * 1e9 - 50 * math.log(50), abs=2)
    assert w["i_final"] == pytest.approx(6e-3, rel=1e-6)


def test_power_cycle_catches_a_por_that_does_not_rearm():
    t, vddd, por, ready, i = _cycle(rearm=False, t_ready2=24e-6 + 5e-6 * 0.9 / 1.8)
    w = wake.power_cycle(t, vddd, por, ready, i, 1.8, t[-1])
    assert w["por_hold"] == pytest.approx(0.0, abs=1e-9)
    assert w["ready_margin_ns"] < -1500


@pytest.mark.parametrize("dip_at", [1.05, 1.25])
def test_power_cycle_hold_is_the_least_wherever_it_dips(dip_at):
    t, vddd, por, ready, i = _cycle()
    dip = (t > 24e-6) & (np.abs(vddd - dip_at) < 0.01)
    por = np.where(dip, 0.5 * vddd, por)
    assert wake.power_cycle(t, vddd, por, ready, i, 1.8, t[-1])["por_hold"] == pytest.approx(0.5, abs=1e-9)


def test_power_cycle_bad_runs_fail():
    t, vddd, por, ready, i = _cycle(first_ready=False)
    with pytest.raises(MeasurementError, match="first wake"):
        wake.power_cycle(t, vddd, por, ready, i, 1.8, t[-1])
    t, vddd, por, ready, i = _cycle()
    with pytest.raises(MeasurementError, match="up, down and up"):
        wake.power_cycle(t, np.where(t > 3e-6, 1.8, vddd), por, ready, i, 1.8, t[-1])
    with pytest.raises(MeasurementError, match="0 V"):
        wake.power_cycle(t, np.maximum(vddd, 0.3), por, ready, i, 1.8, t[-1])
    with pytest.raises(MeasurementError, match="dead"):
        wake.power_cycle(t, vddd, por, ready, i * 1e-3, 1.8, t[-1])


def test_post_powercycle_fails_on_garbled_run(tmp_path, capsys):
    (tmp_path / "powercycle.txt").write_text("time ready i_lna vddd por\n0 0 0 0 0\n1e-9 0 x 0 0\n")
    assert post.main(["powercycle", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err


# short wake: EN up at 1 us, down at 1.2 us, up again at 11 us, run to 12 us
TS = np.arange(0, 12e-6, 1e-9)


def _short(t_ready2=11.3e-6, first_ready=False, tau=50e-9):
    en = np.where(((TS >= 1e-6) & (TS < 1.2e-6)) | (TS >= 11e-6), 1.8, 0.0)
    ready = np.where(TS >= t_ready2, 1.8, 0.0)
    if first_ready:
        ready = np.where((TS >= 1.15e-6) & (TS < 1.2e-6), 1.8, ready)
    i = np.where(TS < 11e-6, 0.0, 3e-3 * (1 - np.exp(-(TS - 11e-6) / tau)))   # 2% at tau ln 50
    return TS, en, ready, i


def test_short_wake_known_margin_and_sleep():
    w = wake.after_short_wake(*_short(), 1.8, TS[-1])
    assert w["t_settle_ns"] == pytest.approx(50 * math.log(50), abs=1.5)
    assert w["ready_margin_ns"] == pytest.approx(300 - 50 * math.log(50), abs=1.5)
    assert w["t_sleep_ns"] == pytest.approx(9800, abs=1)
    assert w["i_final"] == pytest.approx(3e-3, rel=1e-4)


def test_short_wake_early_ready_is_negative():
    w = wake.after_short_wake(*_short(t_ready2=11.15e-6, tau=60e-9), 1.8, TS[-1])
    assert w["ready_margin_ns"] == pytest.approx(150 - 60 * math.log(50), abs=1.5)
    assert w["ready_margin_ns"] < 0


def test_short_wake_bad_runs_fail():
    with pytest.raises(MeasurementError, match="not cut short"):
        wake.after_short_wake(*_short(first_ready=True), 1.8, TS[-1])
    t, en, ready, i = _short()
    with pytest.raises(MeasurementError, match="rise, fall and rise"):
        wake.after_short_wake(t, np.where(t >= 1e-6, 1.8, 0.0), ready, i, 1.8, t[-1])
    with pytest.raises(MeasurementError, match="dead"):
        wake.after_short_wake(t, en, ready, i * 1e-3, 1.8, t[-1])


def test_post_short_wake_fails_on_garbled_run(tmp_path, capsys):
    (tmp_path / "short_wake.txt").write_text("time v(en) v(ready) i_lna\n0 0 0 0\n1e-9 0 x 0\n")
    assert post.main(["short_wake", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err
    (tmp_path / "short_wake.txt").unlink()
    assert post.main(["short_wake", str(tmp_path)]) == 1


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
