"""The balun's three-port lumped model, after section 3 of "Analysis and Modeling of Broadband CMOS
Monolithic Balun up to Millimeter-Wave Frequencies"."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import inductance as ind
from .errors import BalunError
from .geometry import SECTION_NODES, Geometry, eddy_ring_segments, winding_segments
from .kit import EPS0, MetalStack
from .network import Circuit, one_port

SKIN_CONSTANT = 0.315      # L1/L11 = 0.315 R11/R1
EPS_SI = 11.9              # relative permittivity of silicon (a physical constant, not a kit figure)
PWELL_THICK_UM = 1.0       # thickness given to the p-well eddy ring in the bar formula; its
                           # width (the coil's footprint, over 100 um) dominates (w + t)
UM = 1e-6


# windings
def skin_constraint_ratio(l1: float, l11: float, r1: float, r11: float) -> float:
    """(L1/L11) / (0.315 R11/R1): 1 when the skin branch meets the constraint."""
    return (l1 / l11) / (SKIN_CONSTANT * r11 / r1)


def skin_factor(sheet_ohm: float, thick_um: float, f: float) -> float:
    """R_ac/R_dc of one metal layer: t / (delta (1 - exp(-t/delta))), delta = sqrt(rho/(pi f mu0)),
    rho = sheet * t (the current flows in an effective depth delta (1 - e^(-t/delta)), the form
    used for spiral inductors over a substrate).  met5 and met4 of the strap each get their own
    factor and are put in parallel.  Current crowding across the width (proximity) is not in
    this figure: the R11 || L11 branch and its proximity mutuals carry it."""
    t = thick_um * UM
    delta = math.sqrt(sheet_ohm * t / (math.pi * f * ind.MU0))
    return (t / delta) / (1.0 - math.exp(-t / delta))


def via_array_ohm(st: MetalStack, width_um: float) -> float:
    """One via4 array landing a track of width w: floor(w/pitch)^2 cuts in parallel."""
    n = max(1, int(width_um // st.via4_pitch_um)) ** 2
    return st.via4_ohm / n


@dataclass
class TrackPieces:
    """Lengths (um) of a winding section by layer: strapped, met5 alone, met4 alone; transitions."""
    strapped: float
    m5_only: float
    m4_only: float
    width: float
    via_arrays: int

    def resistance(self, st: MetalStack, f: float | None = None) -> float:
        k5 = skin_factor(st.m5_sheet_ohm, st.m5_thick_um, f) if f else 1.0
        k4 = skin_factor(st.m4_sheet_ohm, st.m4_thick_um, f) if f else 1.0
        r5, r4 = st.m5_sheet_ohm * k5, st.m4_sheet_ohm * k4
        strap = 1.0 / (1.0 / r5 + 1.0 / r4)
        return ((strap * self.strapped + r5 * self.m5_only + r4 * self.m4_only) / self.width
                + self.via_arrays * via_array_ohm(st, self.width))


def section_pieces(g: Geometry, section: str) -> TrackPieces:
    """A section's track by layer.  At each crossing the over conductor is in met5 alone and
    the under one in met4 alone, each for the other's width across the angle plus a spacing
    either side (Crossing.over_run_um, under_run_um), with a via4 array at each end of the
    piece; the rest of the track is strapped."""
    m5 = m4 = 0.0
    pieces = 0
    for x in g.crossings():
        if x.over.section == section:
            m5 += x.over_run_um(g)
            pieces += 1
        if x.under.section == section:
            m4 += x.under_run_um(g)
            pieces += 1
    width = g.wp_um if section == "P" else g.ws_um
    return TrackPieces(g.section_length_um(section) - m5 - m4, m5, m4, width, 2 * pieces)


def branch_split(r1: float, r11: float) -> float:
    """Share of a winding's DC current that flows in the skin branch, R1 / (R1 + R11)."""
    return r1 / (r1 + r11)


def skin_branch(l_dc: float, r_dc: float, r_ac: float, f: float):
    """R1, L1, R11, L11 from equations (1) to (3) with the network's resistance at f equal to
    R_ac.  R11 is the free variable: for each R11 above R_dc, equation (2) gives R1, and
    equations (1) and (3) give L11 and L1.

    The resistance at f rises from R_dc (R11 just above R_dc, R1 very large) to a maximum and
    falls back to R_dc as R11 grows, so two R11 fit.  The larger is taken.  The smaller puts
    nearly the whole winding in the branch, with R1 in the kilohms and L1 near zero."""
    if not (r_dc > 0 and l_dc > 0 and f > 0):
        raise BalunError(f"skin branch: L_dc {l_dc}, R_dc {r_dc} and f {f} must be positive")
    if r_ac <= r_dc:
        raise BalunError(f"skin branch: R_ac {r_ac} is not above R_dc {r_dc}")

    def solve(r11):
        r1 = r_dc * r11 / (r11 - r_dc)
        l11 = l_dc / (SKIN_CONSTANT * r11 / r1 + branch_split(r1, r11) ** 2)
        return r1, SKIN_CONSTANT * r11 / r1 * l11, r11, l11

    def excess(u):
        return series_impedance(*solve(r_dc * (1.0 + u)), f).real - r_ac

    grid = np.logspace(-6, 8, 2801)
    values = np.array([excess(u) for u in grid])
    peak = int(np.argmax(values))
    if values[peak] < 0:
        raise BalunError(f"skin branch: R_ac {r_ac:.4g} ohm exceeds the {values[peak] + r_ac:.4g} ohm "
                         f"that the network can give at {f / 1e9:.3g} GHz under equations (1) to (3)")
    if values[-1] >= 0:
        raise BalunError(f"skin branch: no R11 up to {grid[-1]:.0e} R_dc brings the resistance down "
                         f"to R_ac {r_ac:.4g} ohm")
    upper = brentq(excess, grid[peak], grid[-1], xtol=1e-14, rtol=1e-13)
    return solve(r_dc * (1.0 + upper))


def series_impedance(r1, l1, r11, l11, f, rq=0.0):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    branch = r11 + 1j * w * l11
    return rq + 1j * w * l1 + r1 * branch / (r1 + branch)


# inductances
def winding_inductances(g: Geometry):
    """L_dc of the primary (N turns) and of the whole secondary (2N turns) from the paper's
    formula, with each winding's own outer and average diameters (its outermost ring's outer
    edge, its innermost ring's inner edge; the other winding's rings between count as fill)."""
    odp, adp = g.winding_od_ad_um("P")
    ods, ads = g.winding_od_ad_um("S")
    return ind.l_dc(g.turns_p, odp * UM, adp * UM), ind.l_dc(g.turns_s, ods * UM, ads * UM)


def greenhouse(g: Geometry, st: MetalStack):
    """Greenhouse segment sums over the layout: pieces P, A, B and the two eddy rings.
    Returns (owners, matrix in H)."""
    z = st.strap_centre_um * UM
    t = st.strap_thick_um * UM
    segs = winding_segments(g, z, t)
    segs += eddy_ring_segments(g, 0.0, PWELL_THICK_UM * UM, "W")        # p-well surface layer
    depth = eddy_depth_um(g) * UM
    segs += eddy_ring_segments(g, -0.5 * depth, depth, "S")              # bulk, centred mid-depth
    owners = ["P", "A", "B", "W", "S"]
    m = ind.piece_matrix(segs, owners)
    ind.check_positive_definite(m, "Greenhouse segment sums")
    return owners, m


def model_inductance_matrix(g: Geometry, st: MetalStack):
    """Self inductances: L_dc for the primary; the secondary's L_dc shared between its halves
    through their Greenhouse coupling, L_half = L_s / (2 (1 + k_AB)); Greenhouse for the eddy
    rings.  Couplings: the Greenhouse k of every pair."""
    owners, m = greenhouse(g, st)
    k = ind.coupling_from(m)
    lp, ls = winding_inductances(g)
    kab = k[1, 2]
    lhalf = ls / (2 * (1 + kab))
    selfs = np.array([lp, lhalf, lhalf, m[3, 3], m[4, 4]])
    return owners, selfs, k, m


def proximity_k(k_windings: float) -> float:
    """Coupling of two windings' skin branches (L11 with L22): the windings' own geometric k.
    L11 is the part of a winding's inductance that its current leaves as it crowds, and what
    crowds it at f is the field that couples the windings.  At DC each branch carries the share
    a = R1 / (R1 + R11) of its winding's current, so the terminal mutual is
    k (sqrt(L1 L2) + a1 a2 sqrt(L11 L22)), which equals k sqrt(L_dc L_dc') when a^2 L11 / L1 is
    the same in both windings.  An estimate, because the paper fits these mutuals to measured
    S-parameters and none exist for this coil."""
    return k_windings


# capacitances
CAP_NAMES = {("P1", "S1"): "CK1", ("P1", "S2"): "CK2", ("P2", "S1"): "CK3", ("P2", "S2"): "CK4",
             ("P1", "CT"): "CKT1", ("P2", "CT"): "CKT2", ("S1", "S2"): "CSS",
             ("P1", "P2"): "CPP", ("S1", "CT"): "CSA", ("CT", "S2"): "CSB"}


def node_weights(section: str, t: float) -> dict:
    """A point at electrical position t along a section, as weights on its two end nodes (the
    voltage along a section taken linear in its turns)."""
    a, b = SECTION_NODES[section]
    return {a: 1.0 - t, b: t}


def lump_cap(c: float, x, y, out: dict):
    """Put a capacitance c between points x and y ((section, t) each) on the model's nodes.

    gamma = weights(x) - weights(y) gives the capacitor's voltage as sum gamma_n V_n.  When
    gamma has two non-zero entries (+g, -g), c g^2 between those nodes stores the same energy
    exactly (so a crossing between the two secondary halves' midpoints is c/4 from S1 to S2).
    Otherwise (a point inside the primary against one inside the secondary) no set of positive
    capacitors can, and c is split bilinearly: c w_i w_j between node i of x and node j of y;
    a share landing on one node at both ends stores nothing and is dropped."""
    wx, wy = node_weights(*x), node_weights(*y)
    gamma = {n: wx.get(n, 0.0) - wy.get(n, 0.0) for n in set(wx) | set(wy)}
    nz = sorted((n, v) for n, v in gamma.items() if abs(v) > 1e-12)
    if not nz:
        return
    if len(nz) == 2:
        _add_cap(out, nz[0][0], nz[1][0], c * nz[0][1] ** 2)
        return
    for n1, a in wx.items():
        for n2, b in wy.items():
            if n1 != n2 and a * b > 0:
                _add_cap(out, n1, n2, c * a * b)


def _add_cap(out, n1, n2, value):
    key = (n1, n2) if (n1, n2) in CAP_NAMES else (n2, n1)
    if key not in CAP_NAMES:
        raise BalunError(f"capacitance between {n1} and {n2}: no element for that pair")
    out[key] = out.get(key, 0.0) + value


def sidewall_runs(g: Geometry, st: MetalStack):
    """Facing half rings of neighbouring lanes: (half, lane i, lane i+1, C in F).  C is the Magic
    sidewall terms of met5 and met4 at spacing s times the facing length, half the perimeter of
    the gap's centre line, 2 (a + w + s) for the inner ring's side a and width w."""
    sides = g.sides_um
    runs = []
    for i in range(len(g.lanes) - 1):
        c_um = st.sidewall_af_per_um(g.gap_um(i)) * 1e-18
        length = 2 * (sides[i + 1] + g.width_of_lane(i + 1) + g.gap_um(i))
        for half in ("left", "right"):
            runs.append((half, i, i + 1, c_um * length))
    return runs


def coupling_caps(g: Geometry, st: MetalStack):
    """The coupling capacitors between the model's nodes, from the distributed capacitance.

    Each facing run of neighbouring half rings (sidewall_runs) puts half its capacitance at its
    top end and half at its bottom end; each crossing's met5-over-met4 plate (overlap area times
    the kit's overlap cap) sits at the crossing.  Each is put on the nodes by lump_cap at the two
    conductors' electrical positions there (a half ring's top end at a terminal ring is that
    terminal).  Returns {name: (node, node, C)} in a fixed order; empty pairs are left out."""
    halves = {(h.lane, h.half): h for h in g.half_rings()}
    acc = {}
    for half, i, j, c in sidewall_runs(g, st):
        hi, hj = halves[(i, half)], halves[(j, half)]
        lump_cap(0.5 * c, (hi.section, hi.t_top), (hj.section, hj.t_top), acc)
        lump_cap(0.5 * c, (hi.section, hi.t_bottom), (hj.section, hj.t_bottom), acc)
    ov = st.m5_m4_overlap_af_um2 * 1e-18
    for x in g.crossings():
        lump_cap(ov * x.overlap_um2(g), (x.over.section, x.over.t), (x.under.section, x.under.t), acc)
    return {CAP_NAMES[key]: (key[0], key[1], acc[key]) for key in CAP_NAMES if acc.get(key, 0.0) > 0}


def oxide_caps(g: Geometry, st: MetalStack):
    """Cox of each winding (F), as Magic extracts a strapped track: met4's area cap under the
    track (met4 is the bottom plate), met4's and met5's fringe on the free edges (the outer
    ring's outer edge and the inner ring's inner edge), and on every edge that faces the next
    ring the share of that fringe which Magic leaves at the coil's spacing. The primary has no
    free edge: both its edges face the secondary."""
    area = st.m4_area_af_um2 * 1e-18
    free = st.edge_fringe_af_um() * 1e-18
    facing = st.edge_fringe_af_um(g.s_um) * 1e-18
    free_len = 4 * (g.od_um + g.id_um)
    c_p = area * g.primary_length_um * g.wp_um + facing * 2 * g.primary_length_um
    c_s = (area * 2 * g.half_length_um * g.ws_um + free * free_len
           + facing * (4 * g.half_length_um - free_len))
    return c_p, c_s


def substrate_rc(area_um2: float, g: Geometry, st: MetalStack, tau_s: float):
    """Yue-Wong substrate pair under one end of a section of conductor area A:
    Rsub = 2 / (A Gsub'), Csub = A Csub' / 2.
    Gsub' = Cox' / tau: the kit's own spiral inductor models put Rsub * Cox = tau at each end
    (kit.read_inductor_substrate), which in Yue-Wong's form is Cox'/Gsub' whatever the area, so
    with the balun's own Cox' (met4's area cap) the conductance per area follows.
    Csub' = Gsub' rho eps_si eps0: the bulk's conductance and capacitance share its dielectric
    relaxation time rho eps (rho from geometry.toml [substrate]; the kit gives none)."""
    a = area_um2 * UM * UM
    cox_per = st.m4_area_af_um2 * 1e-18 / (UM * UM)
    g_per = cox_per / tau_s
    c_per = g_per * g.rho_sub_ohm_m * EPS_SI * EPS0
    return 2.0 / (a * g_per), 0.5 * a * c_per


# eddy loops
def eddy_depth_um(g: Geometry) -> float:
    """Depth of the bulk eddy ring: the coil's mean radius AD/2 (a loop's field falls off over
    about its radius below it, so that is where the induced current flows)."""
    return 0.25 * (g.od_um + g.id_um)


def eddy_loop_resistances(g: Geometry, st: MetalStack):
    """Ring resistances: p-well surface layer, kit sheet * length / width; bulk,
    rho * length / (width * depth), depth = eddy_depth_um.  Length: the ring's centre-line
    perimeter; width: the coil's footprint."""
    side = 0.5 * (g.od_um + g.id_um)
    length = 4 * side
    width = 0.5 * (g.od_um - g.id_um)
    r_w = st.pwell_sheet_ohm * length / width
    r_s = g.rho_sub_ohm_m * (length * UM) / (width * UM * eddy_depth_um(g) * UM)
    return r_w, r_s


# assembly
@dataclass
class Parts:
    geometry: Geometry
    stack: MetalStack
    sections: dict          # name -> dict(r1, l1, r11, l11, rdc, rac, ldc)
    selfs: np.ndarray
    k: np.ndarray
    greenhouse: np.ndarray
    lp_dc: float
    ls_dc: float
    caps: dict
    cox: tuple
    eddy_r: tuple
    tau_s: float


def build_parts(g: Geometry, st: MetalStack, tau_s: float) -> Parts:
    owners, selfs, k, gh = model_inductance_matrix(g, st)
    lp, ls = winding_inductances(g)
    f = g.f0
    sections = {}
    for name, pieces, ldc in (("P", section_pieces(g, "P"), selfs[0]),
                              ("A", section_pieces(g, "A"), selfs[1]),
                              ("B", section_pieces(g, "B"), selfs[2])):
        rdc = pieces.resistance(st)
        rac = pieces.resistance(st, f)
        r1, l1, r11, l11 = skin_branch(ldc, rdc, rac, f)
        sections[name] = dict(r1=r1, l1=l1, r11=r11, l11=l11, rdc=rdc, rac=rac, ldc=ldc,
                              pieces=pieces)
    return Parts(g, st, sections, selfs, k, gh, lp, ls, coupling_caps(g, st), oxide_caps(g, st),
                 eddy_loop_resistances(g, st), tau_s)


def add_winding(c: Circuit, tag, skin, a, b, prefix, r1, l1, r11, l11, rq=0.0):
    """One winding section from a to b: RQ (when positive), L1, then R1 in parallel with the
    skin branch R11 + L11."""
    first = a
    if rq > 0:
        c.add("R", f"RQ{tag}", a, f"{prefix}_q", rq, "sets Q to the target at f0")
        first = f"{prefix}_q"
    c.add("L", f"L{tag}", first, f"{prefix}_l", l1, "series L")
    c.add("R", f"R{tag}", f"{prefix}_l", b, r1, "series R, alone at high frequency")
    c.add("R", f"R{skin}", f"{prefix}_l", f"{prefix}_s", r11, "skin/proximity branch R")
    c.add("L", f"L{skin}", f"{prefix}_s", b, l11, "skin/proximity branch L")


def build_circuit(parts: Parts, rq=None) -> Circuit:
    """The network of the subcircuit skobal_balun P1 P2 S1 S2 CT SUB."""
    g, st = parts.geometry, parts.stack
    rq = rq or {"P": 0.0, "A": 0.0, "B": 0.0}
    c = Circuit(ports=("P1", "P2", "S1", "S2", "CT", "SUB"))
    ends = {"P": ("P1", "P2", "1", "p"), "A": ("S1", "CT", "2A", "sa"), "B": ("CT", "S2", "2B", "sb")}
    for sec, (na, nb, tag, pre) in ends.items():
        s = parts.sections[sec]
        skin = "11" if sec == "P" else "22" + sec
        add_winding(c, tag, skin, na, nb, pre, s["r1"], s["l1"], s["r11"], s["l11"], rq[sec])
    k = parts.k
    c.couple("KP_A", "L1", "L2A", k[0, 1], "primary - secondary half A")
    c.couple("KP_B", "L1", "L2B", k[0, 2], "primary - secondary half B")
    c.couple("KA_B", "L2A", "L2B", k[1, 2], "secondary half A - half B")
    c.couple("KXP_A", "L11", "L22A", proximity_k(k[0, 1]), "proximity mutual (skin branches), same k")
    c.couple("KXP_B", "L11", "L22B", proximity_k(k[0, 2]), "proximity mutual")
    c.couple("KXA_B", "L22A", "L22B", proximity_k(k[1, 2]), "proximity mutual")
    for name, (a, b, val) in parts.caps.items():
        c.add("C", name, a, b, val, "coupling")
    # oxide + substrate per port
    cp, cs = parts.cox
    area_p = g.primary_length_um * g.wp_um
    area_h = g.half_length_um * g.ws_um
    share = {"P1": (0.5 * cp, area_p), "P2": (0.5 * cp, area_p),
             "S1": (0.25 * cs, area_h), "S2": (0.25 * cs, area_h), "CT": (0.5 * cs, 2 * area_h)}
    for port, (cox, area) in share.items():
        rsub, csub = substrate_rc(area, g, st, parts.tau_s)
        node = f"x_{port.lower()}"
        c.add("C", f"COX_{port}", port, node, cox, "oxide")
        c.add("R", f"RSUB_{port}", node, "SUB", rsub, "substrate R")
        c.add("C", f"CSUB_{port}", node, "SUB", csub, "substrate C")
    # eddy loops: closed rings through SUB
    r_w, r_s = parts.eddy_r
    c.add("L", "LSUB0", "SUB", "e0", parts.selfs[3], "p-well eddy ring")
    c.add("R", "RSUB0", "e0", "SUB", r_w, "p-well eddy ring")
    c.add("L", "LSUB", "SUB", "e1", parts.selfs[4], "bulk eddy ring")
    c.add("R", "RSUB", "e1", "SUB", r_s, "bulk eddy ring")
    for i, lw in ((0, "L1"), (1, "L2A"), (2, "L2B")):
        c.couple(f"KM{i + 1}S0", lw, "LSUB0", k[i, 3], "winding - p-well ring")
        c.couple(f"KM{i + 1}S", lw, "LSUB", k[i, 4], "winding - bulk ring")
    c.couple("KS0S", "LSUB0", "LSUB", k[3, 4], "p-well ring - bulk ring")
    ind.check_positive_definite(c.inductance_matrix()[1], "balun model")
    return c


# measurements
PRIMARY = ("P1", ("P2", "CT", "SUB"))      # drive P1; P2, CT, SUB grounded; S1, S2 open
SECONDARY = ("S1", ("S2", "P2", "SUB"))    # drive S1; S2, P2, SUB grounded; P1, CT open


def series_network(circuit: Circuit) -> Circuit:
    """The windings without their capacitances: R, L, K and the eddy loops (a winding's own
    loss and inductance, before the oxide, substrate and coupling capacitors load it)."""
    c = Circuit(ports=circuit.ports)
    c.elements = [e for e in circuit.elements if e.kind != "C"]
    c.couplings = list(circuit.couplings)
    return c


def winding_impedance(circuit: Circuit, f, which, series=False):
    """One-port impedance of the primary ("P", at P1 with P2, CT and SUB grounded) or the
    secondary ("S", end to end at S1 with S2, P2 and SUB grounded, P1 and CT open); with
    series=True, of the winding alone (capacitors removed)."""
    port, grounded = PRIMARY if which == "P" else SECONDARY
    net = series_network(circuit) if series else circuit
    return one_port(net, f, port, grounded)


def winding_q(circuit: Circuit, f, which, series=False):
    z = winding_impedance(circuit, f, which, series)
    return z.imag / z.real


def self_resonance(circuit: Circuit, which, f_lo=1e8, f_hi=1e11, points=400):
    """First frequency where the winding's one-port reactance falls through zero (Hz), or None."""
    fs = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    x = winding_impedance(circuit, fs, which).imag
    for i in range(len(fs) - 1):
        if x[i] > 0 >= x[i + 1]:
            return brentq(lambda f: float(winding_impedance(circuit, f, which).imag[0]),
                          fs[i], fs[i + 1], xtol=1e3)
    return None


def physical_q(parts: Parts, f: float) -> dict:
    """Each winding's series Q at f before any RQ: {"P": primary, "S": secondary end to end}."""
    base = build_circuit(parts)
    return {w: float(winding_q(base, f, w, series=True)[0]) for w in ("P", "S")}


def set_q(parts: Parts, q_target: float, f: float, iterations: int = 6):
    """RQ for the primary and for each secondary half such that each winding's series Q at f
    (its R, L and eddy loops, capacitors removed: Im Z / Re Z) equals q_target.  The halves get
    the same RQ; the secondary is measured end to end.  Returns (rq, physical Q, final Q)."""
    q_phys = physical_q(parts, f)
    rq = {"P": 0.0, "A": 0.0, "B": 0.0}
    for w in ("P", "S"):
        if q_phys[w] < q_target:
            raise BalunError(f"{'primary' if w == 'P' else 'secondary'}: series Q at {f / 1e9:.3g} GHz "
                             f"is {q_phys[w]:.2f} before any added R, below the target {q_target}; "
                             "widen the tracks or change the geometry")
    for _ in range(iterations):
        for w in ("P", "S"):
            def err(x, w=w):
                trial = dict(rq)
                if w == "P":
                    trial["P"] = x
                else:
                    trial["A"] = trial["B"] = x
                return float(winding_q(build_circuit(parts, trial), f, w, series=True)[0]) - q_target
            x = brentq(err, 0.0, 100.0, xtol=1e-10)
            if w == "P":
                rq["P"] = x
            else:
                rq["A"] = rq["B"] = x
    final = build_circuit(parts, rq)
    q_final = {w: float(winding_q(final, f, w, series=True)[0]) for w in ("P", "S")}
    return rq, q_phys, q_final
