"""Coil Q and the balun's loss in a given termination or in the front end itself.

Two losses are given. The transducer loss is the power available from the source over the power
that the loads take, so it holds the mismatch at the input. The dissipative loss is the power that
enters the network over the power that leaves it, which is what a lossless input match would leave.
"""

from __future__ import annotations

import math

import numpy as np

from .errors import BalunError


def q_factor(z) -> float:
    """Q of an impedance, Im Z / Re Z; only an inductive impedance with loss has one."""
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise BalunError(f"Q: impedance {z} is not finite")
    if z.real <= 0:
        raise BalunError(f"Q: impedance {z} has no positive resistance")
    if z.imag <= 0:
        raise BalunError(f"Q: impedance {z} is not inductive")
    return z.imag / z.real


def _square(matrix, label):
    m = np.asarray(matrix, dtype=complex)
    if m.ndim != 2 or m.shape[0] != m.shape[1] or m.shape[0] < 2:
        raise BalunError(f"{label}: expected a square matrix of two ports or more, got shape {m.shape}")
    if not np.all(np.isfinite(m)):
        raise BalunError(f"{label}: non-finite value")
    return m


def _db(ratio, what):
    if not (ratio > 0 and math.isfinite(ratio)):
        raise BalunError(f"{what}: power ratio {ratio} is not positive")
    return 10 * math.log10(ratio)


def terminated(z, zs: float, loads) -> dict:
    """Port 0 driven by 1 V (peak) behind zs, port k >= 1 into loads[k - 1] to ground.

    Returns port voltages and currents (into the network), the powers and both losses in dB."""
    z = _square(z, "terminated")
    loads = [complex(x) for x in loads]
    if len(loads) != z.shape[0] - 1:
        raise BalunError(f"terminated: {z.shape[0]} ports need {z.shape[0] - 1} loads, got {len(loads)}")
    if not zs > 0:
        raise BalunError(f"terminated: source resistance {zs} is not positive")
    if any(not (x.real > 0) for x in loads):
        raise BalunError("terminated: every load needs a positive resistance")

    emf = np.zeros(z.shape[0], dtype=complex)
    emf[0] = 1.0
    try:
        i = np.linalg.solve(z + np.diag([zs, *loads]), emf)
    except np.linalg.LinAlgError as exc:
        raise BalunError("terminated: singular network") from exc
    v = z @ i

    p_avail = 1.0 / (8 * zs)
    p_in = 0.5 * (v[0] * i[0].conjugate()).real
    p_load = sum(0.5 * abs(i[k + 1]) ** 2 * loads[k].real for k in range(len(loads)))
    zin = v[0] / i[0]
    return dict(v=v, i=i, zin=zin, p_avail=p_avail, p_in=p_in, p_load=p_load,
                s11_db=20 * math.log10(max(abs((zin - zs) / (zin + zs)), 1e-15)),
                transducer_db=_db(p_avail / p_load, "transducer loss"),
                dissipative_db=_db(p_in / p_load, "dissipative loss"))


def operating(y, v, inputs, outputs) -> dict:
    """Loss of a network from its port admittance y and the port voltages v seen in a circuit.

    Port currents are y v, into the network. The power that enters at `inputs` over the power
    that leaves at `outputs` is the dissipative loss; each port must be in one list or the other."""
    y = _square(y, "operating")
    v = np.asarray(v, dtype=complex)
    if v.shape != (y.shape[0],) or not np.all(np.isfinite(v)):
        raise BalunError(f"operating: {y.shape[0]} finite port voltages needed, got shape {v.shape}")
    if sorted([*inputs, *outputs]) != list(range(y.shape[0])):
        raise BalunError("operating: every port must be an input or an output, exactly once")

    i = y @ v
    p = 0.5 * (v * i.conj()).real
    p_in = float(sum(p[k] for k in inputs))
    p_out = -float(sum(p[k] for k in outputs))
    if p_in <= 0 or p_out <= 0:
        raise BalunError(f"operating: power in {p_in:.4g} W, out {p_out:.4g} W; the ports are swapped "
                         "or the network is not driven")
    return dict(i=i, p=p, p_in=p_in, p_out=p_out, dissipative_db=_db(p_in / p_out, "dissipative loss"))


def differential_load(v_pos, v_neg, i_pos, i_neg) -> complex:
    """Differential impedance of a load from its two terminal voltages and the currents that
    flow into it: (V+ - V-) over the differential current (I+ - I-) / 2."""
    i_diff = 0.5 * (complex(i_pos) - complex(i_neg))
    if i_diff == 0:
        raise BalunError("differential_load: no differential current")
    return (complex(v_pos) - complex(v_neg)) / i_diff
