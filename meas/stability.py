"""Two-port stability of the front end: Rollett K, delta and Edwards-Sinsky mu, and the output common mode."""
import numpy as np

from .data import MeasurementError

Z0 = (50.0, 100.0)          # antenna port, differential output port


def z_matrix(z11, z21, z12, z22):
    """Stack open-circuit parameters (one value a frequency) into an (N, 2, 2) array."""
    parts = [np.atleast_1d(np.asarray(p, dtype=complex)) for p in (z11, z21, z12, z22)]
    n = parts[0].shape
    if any(p.shape != n or p.ndim != 1 for p in parts) or n[0] == 0:
        raise MeasurementError("the four Z parameters must be equal-length vectors")
    if not all(np.all(np.isfinite(p)) for p in parts):
        raise MeasurementError("non-finite Z parameter")
    z = np.empty((n[0], 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1] = parts
    return z


def s_from_z(z, z0=Z0):
    """S parameters with real reference impedances z0 (one a port)."""
    z = np.asarray(z, dtype=complex)
    if z.ndim != 3 or z.shape[1:] != (2, 2):
        raise MeasurementError("Z must be an (N, 2, 2) array")
    if min(z0) <= 0:
        raise MeasurementError("reference impedances must be positive")
    g = np.diag(1 / np.sqrt(np.asarray(z0, dtype=float)))
    zn = g @ z @ g
    eye = np.eye(2)
    return (zn - eye) @ np.linalg.inv(zn + eye)


def _loop(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError("S must be an (N, 2, 2) array")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("non-finite S parameter")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("no transmission through the two-port: K is undefined")
    return s11, s12, s21, s22, loop


def rollett(s):
    """(K, |delta|) at each frequency."""
    s11, s12, s21, s22, loop = _loop(s)
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def mu(s):
    """Edwards-Sinsky mu at each frequency, the distance from the centre of the Smith chart at the output
    to the nearest unstable load; mu > 1 alone means unconditional stability."""
    s11, s12, s21, s22, loop = _loop(s)
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)


def figures(freq, z, z0=Z0):
    """k_min, its frequency, delta_max and mu_min over the sweep."""
    freq = np.asarray(freq, dtype=float)
    s = s_from_z(z, z0)
    if freq.shape != (s.shape[0],):
        raise MeasurementError("one frequency a Z matrix is needed")
    k, delta = rollett(s)
    m = mu(s)
    i = int(np.argmin(k))
    return {"k_min": float(k[i]), "f_k_min_ghz": float(freq[i] / 1e9),
            "delta_max": float(delta.max()), "mu_min": float(m.min())}


def re_zcm_min(freq, vcm, icm):
    """(least real part of Vcm / Icm, its frequency) over the sweep."""
    freq = np.asarray(freq, dtype=float)
    vcm = np.asarray(vcm, dtype=complex)
    if vcm.shape != freq.shape or freq.size == 0 or not np.all(np.isfinite(vcm)):
        raise MeasurementError("common-mode voltage does not match the sweep")
    if icm == 0:
        raise MeasurementError("no common-mode drive")
    r = (vcm / icm).real
    i = int(np.argmin(r))
    return float(r[i]), float(freq[i])
