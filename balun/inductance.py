"""L_dc of each winding, and Greenhouse segment sums for the couplings."""

from __future__ import annotations

import math

import numpy as np

from .errors import BalunError

MU0 = 4e-7 * math.pi


def l_dc(n: float, od: float, ad: float) -> float:
    """L_dc = 9.375 mu0 N^2 AD^2 / (11 OD - 7 AD), OD the outer and AD the average diameter (m)."""
    den = 11.0 * od - 7.0 * ad
    if den <= 0 or ad <= 0:
        raise BalunError(f"L_dc: diameters out of range (OD {od}, AD {ad})")
    return 9.375 * MU0 * n * n * ad * ad / den


def bar_self(length: float, w: float, t: float) -> float:
    """Greenhouse: partial self-inductance of a straight bar of rectangular cross-section.
    L = mu0 l / (2 pi) [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)]."""
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / (w + t)) + 0.50049 + (w + t) / (3 * length))


def _phi(u: float, d: float) -> float:
    return u * math.asinh(u / d) - math.sqrt(u * u + d * d)


def filament_mutual(a1: float, b1: float, a2: float, b2: float, d: float) -> float:
    """Neumann's integral for two parallel filaments on [a1,b1] and [a2,b2] (a < b), d apart."""
    return MU0 / (4 * math.pi) * (_phi(b2 - a1, d) - _phi(b2 - b1, d) - _phi(a2 - a1, d) + _phi(a2 - b1, d))


def gmd(s1, s2, n_w: int = 8, n_t: int = 3) -> float:
    """Geometric mean distance of two parallel bars' rectangular cross-sections (Greenhouse's
    d for the mutual of non-filamentary conductors): exp(mean ln distance), by the midpoint
    rule over n_w points across each width and n_t through each thickness.  Where the two
    cross-sections overlap (legs side by side in the crossing region), a distance below a grid
    cell's own GMD, 0.2235 (cell width + cell thickness), is taken as that."""
    other = 1 - s1.axis
    u = (np.arange(n_w) + 0.5) / n_w - 0.5
    v = (np.arange(n_t) + 0.5) / n_t - 0.5
    uu, vv = np.meshgrid(u, v, indexing="ij")
    y1, z1 = (s1.a[other] + s1.width * uu).ravel(), (s1.a[2] + s1.thick * vv).ravel()
    y2, z2 = (s2.a[other] + s2.width * uu).ravel(), (s2.a[2] + s2.thick * vv).ravel()
    dy = y1[:, None] - y2[None, :]
    dz = z1[:, None] - z2[None, :]
    cell = 0.2235 * (min(s1.width, s2.width) / n_w + min(s1.thick, s2.thick) / n_t)
    return float(np.exp(np.mean(0.5 * np.log(np.maximum(dy * dy + dz * dz, cell * cell)))))


def segment_mutual(s1, s2) -> float:
    """Signed partial mutual inductance of two straight segments (0 if perpendicular): the
    filament formula at the cross-sections' geometric mean distance."""
    if s1.axis != s2.axis:
        return 0.0
    ax = s1.axis
    other = 1 - ax
    sgn1 = 1.0 if s1.b[ax] > s1.a[ax] else -1.0
    sgn2 = 1.0 if s2.b[ax] > s2.a[ax] else -1.0
    a1, b1 = sorted((s1.a[ax], s1.b[ax]))
    a2, b2 = sorted((s2.a[ax], s2.b[ax]))
    if math.hypot(s1.a[other] - s2.a[other], s1.a[2] - s2.a[2]) < 1e-12 \
            and s1.width == s2.width and s1.thick == s2.thick:
        # collinear pieces of one track: the bar's own GMD, as in the self formula
        d = 0.2235 * (s1.width + s1.thick)
    else:
        d = gmd(s1, s2)
    return sgn1 * sgn2 * filament_mutual(a1, b1, a2, b2, d)


def partial_matrix(segments) -> np.ndarray:
    n = len(segments)
    m = np.zeros((n, n))
    for i, si in enumerate(segments):
        m[i, i] = bar_self(si.length, si.width, si.thick)
        for j in range(i + 1, n):
            m[i, j] = m[j, i] = segment_mutual(si, segments[j])
    return m


def piece_matrix(segments, owners):
    """Sum the partial matrix over each owner's segments: the owners' L and M (H)."""
    m = partial_matrix(segments)
    idx = {o: [i for i, s in enumerate(segments) if s.owner == o] for o in owners}
    out = np.zeros((len(owners), len(owners)))
    for p, op in enumerate(owners):
        for q, oq in enumerate(owners):
            out[p, q] = m[np.ix_(idx[op], idx[oq])].sum()
    return out


def coupling_from(matrix: np.ndarray) -> np.ndarray:
    """k_ij = M_ij / sqrt(L_i L_j)."""
    d = np.sqrt(np.diag(matrix))
    return matrix / np.outer(d, d)


def check_positive_definite(matrix: np.ndarray, what: str):
    try:
        np.linalg.cholesky(0.5 * (matrix + matrix.T))
    except np.linalg.LinAlgError as exc:
        raise BalunError(f"{what}: inductance matrix is not positive definite") from exc
