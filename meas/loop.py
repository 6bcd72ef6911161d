"""Loop gain by Tian's two-sided probe, its margins and the servo error's zero crossings."""
import numpy as np

from .data import MeasurementError


def tian(v1, i1, v2, i2):
    """T from the two runs of the probe: Vi (0 V, + end on the load side x) carries ac 1 in run 1 and
    Ii (0 A into x) in run 2, each giving v = V(x) and i = I(Vi). T > 0 at low frequency for a
    negative-feedback loop."""
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / d)


def margins(freq, t):
    """(pm_deg, gm_db, f_unity_hz). pm at the first fall of |T| through 1; gm at the first fall of the
    unwrapped phase through -180 degrees (gm_db = -20 log |T| there; 'inf' if it never gets there)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasurementError(f"loop gain {mag[0]:.3g} at the lowest frequency: the loop is not closed")
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph = ph - 360 * np.round(ph[0] / 360)          # start within (-180, 180]
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below 1 in the swept range")
    k = below[0]
    # interpolate on log|T| against log f between points k-1 and k
    x0, x1 = np.log(mag[k - 1]), np.log(mag[k])
    w = x0 / (x0 - x1)
    fu = float(np.exp(np.log(freq[k - 1]) + w * (np.log(freq[k]) - np.log(freq[k - 1]))))
    ph_u = ph[k - 1] + w * (ph[k] - ph[k - 1])
    pm = 180.0 + ph_u
    gm = float("inf")
    cross = np.nonzero(ph <= -180)[0]
    if cross.size:
        j = cross[0]
        if j == 0:
            raise MeasurementError("phase at or below -180 degrees at the lowest frequency")
        w = (ph[j - 1] + 180) / (ph[j - 1] - ph[j])
        lm = np.log(mag[j - 1]) + w * (np.log(mag[j]) - np.log(mag[j - 1]))
        gm = float(-20 * lm / np.log(10))
    return float(pm), gm, fu


def zero_crossings(err):
    """Sign changes of a swept error (exact zeros count once)."""
    s = np.sign(np.asarray(err, dtype=float))
    s = s[s != 0]
    return int(np.count_nonzero(s[1:] != s[:-1]))
