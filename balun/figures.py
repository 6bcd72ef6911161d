"""Balun figures from its network, and Touchstone files with ports P1, S1, S2 (P2, CT, SUB grounded)."""

from __future__ import annotations

import cmath
import math
from pathlib import Path

import numpy as np
import skrf

from .errors import BalunError
from .network import Circuit, z_matrix

PORT_NODES = ("P1", "S1", "S2")
GROUNDED = ("P2", "CT", "SUB")


def imbalance(v_s1: complex, v_s2: complex):
    """Amplitude and phase imbalance of two outputs meant to be equal and opposite.
    r = -V(S1)/V(S2); phase = |arg r| in degrees (the argument of the ratio, so a pair either
    side of the +-180 degree cut is handled without wrapping); amplitude = |20 log10 |r|| dB.
    Swapping the outputs gives 1/r: the same two figures."""
    if v_s1 == 0 or v_s2 == 0:
        raise BalunError("imbalance: an output is zero")
    r = -v_s1 / v_s2
    return abs(20 * math.log10(abs(r))), abs(math.degrees(cmath.phase(r)))


def q_of(r: float, x: float) -> float:
    """Quality factor of an impedance r + jx: x / r."""
    return x / r


def three_port_z(circuit: Circuit, freqs) -> np.ndarray:
    return z_matrix(circuit, freqs, PORT_NODES, GROUNDED)


def to_network(freqs, z, name="skobal_balun", z0=50.0) -> skrf.Network:
    freq = skrf.Frequency.from_f(np.asarray(freqs), unit="hz")
    return skrf.Network(frequency=freq, s=skrf.network.z2s(z, z0=z0), z0=z0, name=name)


def write_touchstone(ntwk: skrf.Network, path: Path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ntwk.write_touchstone(str(path.with_suffix("")), skrf_comment=False)
    written = path.with_suffix(f".s{ntwk.nports}p")
    if written != path:
        written.replace(path)


def read_touchstone(path) -> skrf.Network:
    """Read a three-port Touchstone file, failing with a clear message if it is not one."""
    path = Path(path)
    if not path.is_file():
        raise BalunError(f"Touchstone file {path} not found")
    try:
        ntwk = skrf.Network(str(path))
    except Exception as exc:  # scikit-rf raises several types on a malformed file
        raise BalunError(f"cannot read Touchstone file {path}: {type(exc).__name__}: {exc}") from exc
    if ntwk.nports != 3:
        raise BalunError(f"Touchstone file {path}: {ntwk.nports} ports, expected 3 (P1, S1, S2)")
    if len(ntwk.f) == 0 or not np.all(np.isfinite(ntwk.s)):
        raise BalunError(f"Touchstone file {path}: no data or non-finite values")
    return ntwk


def z_at(ntwk: skrf.Network, f: float) -> np.ndarray:
    """The network's 3x3 Z at f: exact if f is a grid point, else interpolated."""
    idx = np.flatnonzero(np.isclose(ntwk.f, f, rtol=1e-9, atol=0))
    if idx.size:
        return ntwk.z[idx[0]]
    if not ntwk.f[0] <= f <= ntwk.f[-1]:
        raise BalunError(f"{f:g} Hz is outside the network's {ntwk.f[0]:g}..{ntwk.f[-1]:g} Hz")
    return ntwk.interpolate(skrf.Frequency.from_f([f], unit="hz")).z[0]


def terminated(z3: np.ndarray, zs: float, zl: complex) -> dict:
    """Source EMF 1 V behind zs at port 1, zl from each of ports 2 and 3 to ground.
    (Z + diag(zs, zl, zl)) I = (1, 0, 0); V = Z I.  Insertion loss is the transducer loss:
    power available from the source over the power the two loads take."""
    if zs <= 0 or zl.real <= 0:
        raise BalunError("terminations need positive resistance")
    i = np.linalg.solve(z3 + np.diag([zs, zl, zl]), np.array([1.0, 0.0, 0.0]))
    v = z3 @ i
    p_avail = 1.0 / (8 * zs)
    p_load = 0.5 * (abs(i[1]) ** 2 + abs(i[2]) ** 2) * zl.real
    zin = v[0] / i[0]
    amp, ph = imbalance(v[1], v[2])
    return dict(v=v, i=i, il_db=-10 * math.log10(p_load / p_avail), zin=zin,
                s11_db=20 * math.log10(abs((zin - zs) / (zin + zs))), amp_db=amp, phase_deg=ph,
                p_common=0.5 * abs(0.5 * (v[1] + v[2])) ** 2)


def differential_two_port(z3: np.ndarray) -> np.ndarray:
    """Port 1 = P1, port 2 = S1 - S2 with the current entering S1 leaving at S2."""
    return np.array([[z3[0, 0], z3[0, 1] - z3[0, 2]],
                     [z3[1, 0] - z3[2, 0], z3[1, 1] - z3[1, 2] - z3[2, 1] + z3[2, 2]]])


def max_gain(z2: np.ndarray):
    """Rollett K and the maximum available gain of a two-port given by Z (for a passive
    reciprocal network K >= 1 and MAG = |z21/z12| (K - sqrt(K^2 - 1)))."""
    z11, z12, z21, z22 = z2[0, 0], z2[0, 1], z2[1, 0], z2[1, 1]
    k = (2 * z11.real * z22.real - (z12 * z21).real) / abs(z12 * z21)
    if k < 1:
        raise BalunError(f"two-port is not unconditionally stable (K = {k:.4f})")
    return k, abs(z21 / z12) * (k - math.sqrt(k * k - 1))


def conjugate_match(z2: np.ndarray):
    """Source and load impedances of the simultaneous conjugate match of a stable two-port,
    from its S-parameters in a 50 ohm reference: Gamma_ms = (B1 - sqrt(B1^2 - 4|C1|^2)) / (2 C1),
    B1 = 1 + |S11|^2 - |S22|^2 - |D|^2, C1 = S11 - D conj(S22), D = S11 S22 - S12 S21 (and the
    same with the ports swapped for Gamma_ml); the root with |Gamma| < 1 is kept."""
    s = skrf.network.z2s(z2[None, :, :], z0=50.0)[0]
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    d = s11 * s22 - s12 * s21
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(d) ** 2
    b2 = 1 + abs(s22) ** 2 - abs(s11) ** 2 - abs(d) ** 2
    c1 = s11 - d * s22.conjugate()
    c2 = s22 - d * s11.conjugate()

    def root(b, c):
        g = (b - np.sqrt(complex(b * b - 4 * abs(c) ** 2))) / (2 * c)
        return g if abs(g) < 1 else (b + np.sqrt(complex(b * b - 4 * abs(c) ** 2))) / (2 * c)

    gs, gl = root(b1, c1), root(b2, c2)
    return 50 * (1 + gs) / (1 - gs), 50 * (1 + gl) / (1 - gl)


def z_inductances(circuit: Circuit, f: float) -> dict:
    """Self and mutual inductances read from the model's own three-port Z matrix at f (P1, S1, S2
    against ground; P2, CT, SUB grounded) as Im(Z_ij) / w, equation (5) of section 3 of "Analysis
    and Modeling of Broadband CMOS Monolithic Balun up to Millimeter-Wave Frequencies".  Half B
    runs from CT to S2, so the terms with S2 change sign: M13 = -Im Z(P1,S2) / w and
    M23 = -Im Z(S1,S2) / w."""
    z = three_port_z(circuit, [f])[0]
    w = 2 * math.pi * f
    return {"L1": z[0, 0].imag / w, "L2": z[1, 1].imag / w, "L3": z[2, 2].imag / w,
            "M12": z[0, 1].imag / w, "M13": -z[0, 2].imag / w, "M23": -z[1, 2].imag / w}


def coupling(z2: np.ndarray, f: float):
    """Lp, Ls (from Im Z11, Im Z22 over w), M and k = Im Z12 / sqrt(Im Z11 Im Z22) of the
    primary / differential-secondary two-port (secondary measured with its centre tap open)."""
    w = 2 * math.pi * f
    lp, ls, m = z2[0, 0].imag / w, z2[1, 1].imag / w, z2[0, 1].imag / w
    return lp, ls, m, m / math.sqrt(lp * ls)
