"""Gain, S11 and output imbalance of the rf bench."""
import numpy as np

from .data import MeasurementError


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
