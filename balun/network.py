"""Small R, L, C, K network solved by modified nodal analysis."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .errors import BalunError

GROUND = "0"


@dataclass
class Element:
    name: str
    kind: str   # "R", "L", "C"
    a: str
    b: str
    value: float
    note: str = ""


@dataclass
class Coupling:
    name: str
    l1: str
    l2: str
    k: float
    note: str = ""


@dataclass
class Circuit:
    ports: tuple
    elements: list = field(default_factory=list)
    couplings: list = field(default_factory=list)

    def add(self, kind, name, a, b, value, note=""):
        if not (value > 0 and math.isfinite(value)):
            raise BalunError(f"element {name}: value {value!r} is not a positive number")
        if any(e.name == name for e in self.elements):
            raise BalunError(f"element {name} defined twice")
        self.elements.append(Element(name, kind, a, b, float(value), note))

    def couple(self, name, l1, l2, k, note=""):
        names = {e.name for e in self.elements if e.kind == "L"}
        if l1 not in names or l2 not in names:
            raise BalunError(f"coupling {name}: unknown inductor {l1} or {l2}")
        if not -1.0 < k < 1.0:
            raise BalunError(f"coupling {name}: |k| = {abs(k)} is not below 1")
        self.couplings.append(Coupling(name, l1, l2, float(k), note))

    def element(self, name) -> Element:
        for e in self.elements:
            if e.name == name:
                return e
        raise KeyError(name)

    def inductance_matrix(self):
        inds = [e for e in self.elements if e.kind == "L"]
        pos = {e.name: i for i, e in enumerate(inds)}
        m = np.diag([e.value for e in inds])
        for c in self.couplings:
            i, j = pos[c.l1], pos[c.l2]
            m[i, j] = m[j, i] = c.k * math.sqrt(inds[i].value * inds[j].value)
        return inds, m


def z_matrix(circuit: Circuit, freqs, ports, grounded=()) -> np.ndarray:
    """Impedance matrix (F x P x P) seen at `ports` (each against ground), with the nodes in
    `grounded` tied to ground and every other node left as the network makes it."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    gnd = {GROUND, *grounded}
    nodes = []
    for e in circuit.elements:
        for n in (e.a, e.b):
            if n not in gnd and n not in nodes:
                nodes.append(n)
    for p in ports:
        if p in gnd or p not in nodes:
            raise BalunError(f"port node {p} is grounded or not in the network")
    idx = {n: i for i, n in enumerate(nodes)}
    inds, mmat = circuit.inductance_matrix()
    nn, nl = len(nodes), len(inds)
    size = nn + nl
    rhs = np.zeros((size, len(ports)), dtype=complex)
    for j, p in enumerate(ports):
        rhs[idx[p], j] = 1.0
    out = np.empty((len(freqs), len(ports), len(ports)), dtype=complex)
    for fi, f in enumerate(freqs):
        w = 2 * math.pi * f
        a = np.zeros((size, size), dtype=complex)
        for e in circuit.elements:
            if e.kind == "L":
                continue
            y = 1.0 / e.value if e.kind == "R" else 1j * w * e.value
            ia, ib = idx.get(e.a), idx.get(e.b)
            if ia is not None:
                a[ia, ia] += y
            if ib is not None:
                a[ib, ib] += y
            if ia is not None and ib is not None:
                a[ia, ib] -= y
                a[ib, ia] -= y
        for k, e in enumerate(inds):
            row = nn + k
            ia, ib = idx.get(e.a), idx.get(e.b)
            if ia is not None:
                a[ia, row] += 1.0      # branch current leaves node a
                a[row, ia] += 1.0
            if ib is not None:
                a[ib, row] -= 1.0
                a[row, ib] -= 1.0
            a[row, nn:] -= 1j * w * mmat[k]
        try:
            x = np.linalg.solve(a, rhs)
        except np.linalg.LinAlgError as exc:
            raise BalunError(f"nodal solve failed at {f:g} Hz: singular network") from exc
        out[fi] = x[[idx[p] for p in ports], :]
    return out


def one_port(circuit, freqs, port, grounded):
    return z_matrix(circuit, freqs, [port], grounded)[:, 0, 0]
