"""Gain, S11, output imbalance, band shape and compression of the front end."""
import numpy as np

from .data import MeasurementError, at


def imbalance(vp, vn):
    """(phase_imb_deg, amp_imb_db) from r = -V(OUTP) / V(OUTN). The phase is |arg r| in (-180, 180], so it
    never wraps at the cut, and swapped outputs give the same figures."""
    vp = np.asarray(vp, dtype=complex)
    vn = np.asarray(vn, dtype=complex)
    if np.any(vn == 0) or np.any(vp == 0):
        raise MeasurementError("an output is exactly zero: no imbalance can be taken")
    r = -vp / vn
    return np.abs(np.degrees(np.angle(r))), np.abs(20 * np.log10(np.abs(r)))


def gain_db(vp, vn, v_avail=1.0):
    """Differential voltage gain in dB from the available input voltage."""
    vd = np.abs(np.asarray(vp, dtype=complex) - np.asarray(vn, dtype=complex))
    if np.any(vd == 0):
        raise MeasurementError("no differential output")
    return 20 * np.log10(vd / v_avail)


def s11_db(vin, emf=2.0):
    """S11 in dB at each point. With an EMF of 2 V through Rs, V(RFIN) - 1 is Gamma."""
    gamma = np.asarray(vin, dtype=complex) * (2.0 / emf) - 1.0
    return 20 * np.log10(np.maximum(np.abs(gamma), 1e-12))


def worst_s11_db(freq, vin, f_lo, f_hi, emf=2.0):
    """The largest S11 (dB) over f_lo..f_hi; the band must hold simulated points at both edges."""
    freq = np.asarray(freq, dtype=float)
    sel = (freq >= f_lo * (1 - 1e-9)) & (freq <= f_hi * (1 + 1e-9))
    if not sel.any() or freq[sel].min() > f_lo * (1 + 1e-6) or freq[sel].max() < f_hi * (1 - 1e-6):
        raise MeasurementError(f"the band {f_lo:g}..{f_hi:g} Hz is not covered by the simulated points")
    return float(np.max(s11_db(np.asarray(vin)[sel], emf)))


def _sweep(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasurementError("the gain sweep needs at least three points, one gain a frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("non-finite value in the gain sweep")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("the gain sweep's frequencies do not rise")
    return freq, gain


def gain_below_db(freq, gain, f_band, f_out):
    """Gain at f_band less the gain at f_out (dB), both simulated points; positive when f_out is weaker."""
    freq, gain = _sweep(freq, gain)
    return float(at(freq, gain, f_band) - at(freq, gain, f_out))


def peak_frequency(freq, gain):
    """Frequency of the gain's peak, refined by a parabola through the three points about it in dB. A peak
    on the sweep's first or last point may lie outside it, so that fails."""
    freq, gain = _sweep(freq, gain)
    i = int(np.argmax(gain))
    if i == 0 or i == freq.size - 1:
        raise MeasurementError(f"the gain's peak lies on the sweep's edge ({freq[i]:g} Hz)")
    x, y = freq[i - 1:i + 2], gain[i - 1:i + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(freq[i])
    return float(x[1] + np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1]))


def available_dbm(emf_amplitude, rs=50.0):
    """Available power in dBm of a source of the given peak EMF behind rs."""
    emf = np.asarray(emf_amplitude, dtype=float)
    if np.any(emf <= 0) or rs <= 0:
        raise MeasurementError("the source has no tone")
    return 10 * np.log10(emf ** 2 / (8 * rs) / 1e-3)


def p1db_dbm(pin_dbm, gain_db, plateau_db=0.1):
    """Input power at which the gain first falls 1 dB under its small-signal value, interpolated
    linearly between steps. The two lowest steps set the small-signal gain and must agree within
    plateau_db; a sweep that never compresses by 1 dB fails."""
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or pin.size < 3:
        raise MeasurementError("the compression sweep needs at least three steps, one gain a step")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasurementError("non-finite value in the compression sweep")
    order = np.argsort(pin)
    pin, gain = pin[order], gain[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("two steps have the same input power")
    if abs(gain[1] - gain[0]) > plateau_db:
        raise MeasurementError(f"the lowest steps differ by {abs(gain[1] - gain[0]):.3g} dB: no small-signal gain")
    drop = gain[0] - gain
    past = np.nonzero(drop >= 1.0)[0]
    if past.size == 0:
        raise MeasurementError(f"the gain falls only {drop.max():.3g} dB up to {pin[-1]:g} dBm")
    k = past[0]
    return float(pin[k - 1] + (1.0 - drop[k - 1]) * (pin[k] - pin[k - 1]) / (drop[k] - drop[k - 1]))


def iip3_dbm(p_in_dbm, fundamentals, products):
    """Input third-order intercept from one tone pair: the input power per tone plus half the
    ratio of fundamental to third-order product at the output, the lower of the two sides."""
    fund = np.asarray(fundamentals, dtype=float)
    im3 = np.asarray(products, dtype=float)
    if fund.shape != (2,) or im3.shape != (2,) or np.any(fund <= 0) or np.any(im3 <= 0):
        raise MeasurementError("want two fundamentals and two third-order products, all above zero")
    if np.any(im3 >= fund):
        raise MeasurementError("a third-order product is as large as its fundamental: not a small-signal test")
    return float(p_in_dbm + np.min(20 * np.log10(fund / im3)) / 2)
