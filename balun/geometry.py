"""Balun geometry: geometry.toml, the rings, the legs and their crossings."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import BalunError

REQUIRED = {
    "coil": ["outer_diameter_um", "spacing_um"],
    "primary": ["turns", "width_um"],
    "secondary": ["turns", "width_um", "centre_tap"],
    "layers": ["top", "strap", "via"],
    "substrate": ["resistivity_ohm_cm"],
    "model": ["frequency_hz", "q_target", "srf_min_hz"],
    "targets": ["lp_nh", "l_half_nh", "k_primary_half", "k_halves", "ls_nh"],
}
POSITIVE = [("coil", "outer_diameter_um"), ("coil", "spacing_um"), ("primary", "width_um"),
            ("secondary", "width_um"), ("substrate", "resistivity_ohm_cm"),
            ("model", "frequency_hz"), ("model", "q_target"), ("model", "srf_min_hz")]
MAX_PRIMARY_TURNS = 4

# nodes at the two ends of each section: the primary, and the secondary's halves
SECTION_NODES = {"P": ("P1", "P2"), "A": ("S1", "CT"), "B": ("CT", "S2")}


@dataclass
class Segment:
    """A straight piece of conductor on a centre line, carrying the current from a to b."""
    a: tuple      # (x, y, z) in metres
    b: tuple
    width: float  # metres
    thick: float
    owner: str    # "P", "A", "B" (windings) or an eddy loop's name

    @property
    def axis(self) -> int:
        return 0 if abs(self.b[0] - self.a[0]) > abs(self.b[1] - self.a[1]) else 1

    @property
    def length(self) -> float:
        return math.dist(self.a, self.b)


@dataclass(frozen=True)
class HalfRing:
    """Half of ring `lane` ("left": top middle to bottom middle; "right": bottom to top), run
    by `section` from electrical position t_start to t_end (0 at the section's first node)."""
    section: str
    lane: int
    half: str
    t_start: float
    t_end: float

    @property
    def t_top(self) -> float:
        return self.t_start if self.half == "left" else self.t_end

    @property
    def t_bottom(self) -> float:
        return self.t_end if self.half == "left" else self.t_start


@dataclass(frozen=True)
class Leg:
    """A ring change at the top or bottom middle: `section` leaves lane `lane_from` for
    `lane_to` at electrical position t."""
    section: str
    side: str        # "top" or "bottom"
    lane_from: int
    lane_to: int
    t: float

    @property
    def left_lane(self) -> int:
        """The lane on the left of the axis (legs at the bottom run left to right, at the top
        right to left)."""
        return self.lane_from if self.side == "bottom" else self.lane_to

    @property
    def right_lane(self) -> int:
        return self.lane_to if self.side == "bottom" else self.lane_from


@dataclass(frozen=True)
class Through:
    """A ring that runs straight through the top or bottom middle (a winding's midpoint)."""
    section: str
    side: str
    lane: int
    t: float

    @property
    def left_lane(self) -> int:
        return self.lane

    @property
    def right_lane(self) -> int:
        return self.lane


@dataclass(frozen=True)
class Crossing:
    """One conductor over another: `over` in met5 alone, `under` in met4 alone."""
    name: str
    side: str
    over: object     # Leg or Through
    under: object
    angle_deg: float

    def over_run_um(self, g) -> float:
        """Length of the over conductor left without its met4: the under track's width across
        the angle, plus a spacing each side."""
        return g.width_of_lane(_lane_of(self.under)) / math.sin(math.radians(self.angle_deg)) + 2 * g.s_um

    def under_run_um(self, g) -> float:
        return g.width_of_lane(_lane_of(self.over)) / math.sin(math.radians(self.angle_deg)) + 2 * g.s_um

    def overlap_um2(self, g) -> float:
        return (g.width_of_lane(_lane_of(self.over)) * g.width_of_lane(_lane_of(self.under))
                / math.sin(math.radians(self.angle_deg)))


def _lane_of(piece) -> int:
    return piece.lane if isinstance(piece, Through) else piece.lane_from


@dataclass
class Geometry:
    path: Path
    od_um: float
    s_um: float
    wp_um: float
    ws_um: float
    turns_p: int
    turns_s: int
    layers: tuple
    rho_sub_ohm_m: float
    f0: float
    q_target: float
    srf_min_hz: float
    targets: dict
    rings: str = ""
    s_ss_um: float = 0.0     # spacing between two secondary rings (0: spacing_um)

    # rings
    @property
    def lanes(self) -> list:
        """Ring kinds outer to inner: 'S' secondary, 'P' primary."""
        return list(self.rings) if self.rings else ["S", "P", "S"] * self.turns_p

    def width_of_lane(self, lane: int) -> float:
        return self.wp_um if self.lanes[lane] == "P" else self.ws_um

    def gap_um(self, lane: int) -> float:
        """Spacing between ring `lane` and the next ring in."""
        if self.s_ss_um and self.lanes[lane] == "S" and self.lanes[lane + 1] == "S":
            return self.s_ss_um
        return self.s_um

    @property
    def sides_um(self) -> list:
        """Centre-line side of each ring (um): the outermost at OD - w, each next one smaller
        by twice the centre-to-centre pitch (w_i + w_j)/2 + s (gap_um)."""
        out = [self.od_um - self.width_of_lane(0)]
        for i in range(1, len(self.lanes)):
            out.append(out[-1] - (self.width_of_lane(i - 1) + 2 * self.gap_um(i - 1) + self.width_of_lane(i)))
        return out

    @property
    def id_um(self) -> float:
        """Inner diameter: the inner edge of the innermost ring."""
        return self.sides_um[-1] - self.width_of_lane(len(self.lanes) - 1)

    def winding_lanes(self, kind: str) -> list:
        return [i for i, k in enumerate(self.lanes) if k == kind]

    def winding_od_ad_um(self, kind: str):
        """A winding's own outer diameter (outer edge of its outermost ring) and average
        diameter (mean of that and the inner edge of its innermost ring), for L_dc."""
        lanes = self.winding_lanes(kind)
        sides = self.sides_um
        od = sides[lanes[0]] + self.width_of_lane(lanes[0])
        idw = sides[lanes[-1]] - self.width_of_lane(lanes[-1])
        return od, 0.5 * (od + idw)

    # paths
    def half_rings(self) -> list:
        """Every half ring with its section and electrical positions."""
        out = []
        for kind, first, second in (("P", "P", "P"), ("S", "A", "B")):
            lanes = self.winding_lanes(kind)
            n = len(lanes)
            # the primary is one section (t over both half paths), the secondary two
            span = 2 * n if kind == "P" else n
            for k, lane in enumerate(lanes):
                half = "left" if k % 2 == 0 else "right"
                out.append(HalfRing(first, lane, half, k / span, (k + 1) / span))
            off = n if kind == "P" else 0
            for k in range(n):
                lane = lanes[n - 1 - k]
                half = "right" if (n - 1 - k) % 2 == 0 else "left"
                out.append(HalfRing(second, lane, half, (off + k) / span, (off + k + 1) / span))
        return out

    def legs(self) -> list:
        out = []
        for kind, first, second in (("P", "P", "P"), ("S", "A", "B")):
            lanes = self.winding_lanes(kind)
            n = len(lanes)
            span = 2 * n if kind == "P" else n
            off = n if kind == "P" else 0
            for k in range(n - 1):
                side = "bottom" if k % 2 == 0 else "top"
                out.append(Leg(first, side, lanes[k], lanes[k + 1], (k + 1) / span))
                # the way back: from lanes[n-1-k] to lanes[n-2-k], at the same side as the way in
                j = n - 2 - k
                side_back = "bottom" if j % 2 == 0 else "top"
                out.append(Leg(second, side_back, lanes[j + 1], lanes[j], (off + k + 1) / span))
        return out

    def throughs(self) -> list:
        """Midpoint rings: the primary's innermost ring (t = 1/2) and the secondary's (CT)."""
        out = []
        for kind, t in (("P", 0.5), ("S", 1.0)):
            lanes = self.winding_lanes(kind)
            n = len(lanes)
            side = "bottom" if (n - 1) % 2 == 0 else "top"
            out.append(Through("P" if kind == "P" else "A", side, lanes[-1], t))
        return out

    def crossings(self) -> list:
        """Every crossing at the top and bottom middle, named X1, X2, ... bottom first, then by
        the outer lane, the wider jump first."""
        pieces = self.legs() + self.throughs()
        found = []
        for side in ("bottom", "top"):
            here = [p for p in pieces if p.side == side]
            for i, p in enumerate(here):
                for q in here[i + 1:]:
                    if (p.left_lane - q.left_lane) * (p.right_lane - q.right_lane) < 0:
                        found.append((side, p, q))
        order = {"bottom": 0, "top": 1}
        found.sort(key=lambda c: (order[c[0]], min(_lane_of(c[1]), _lane_of(c[2])),
                                  -max(_lane_of(c[1]), _lane_of(c[2])), c[1].t, c[2].t))
        out, ab_count = [], 0
        for n, (side, p, q) in enumerate(found, 1):
            secs = {p.section, q.section}
            if secs == {"A", "B"}:
                a_first = ab_count % 2 == 0
                ab_count += 1
                over = p if (p.section == "A") == a_first else q
            elif "P" in secs and secs != {"P"}:
                over = p if p.section == "P" else q
            else:
                over = p if p.t < q.t else q
            under = q if over is p else p
            angle = 45.0 if isinstance(p, Through) or isinstance(q, Through) else 90.0
            out.append(Crossing(f"X{n}", side, over, under, angle))
        return out

    # lengths in um
    def leg_run_um(self, leg: Leg) -> float:
        """The leg's radial run dy."""
        sides = self.sides_um
        return 0.5 * abs(sides[leg.lane_from] - sides[leg.lane_to])

    def section_length_um(self, section: str) -> float:
        sides = self.sides_um
        rings = sum(2 * sides[h.lane] for h in self.half_rings() if h.section == section)
        legs = sum((math.sqrt(2.0) - 1.0) * self.leg_run_um(l) for l in self.legs() if l.section == section)
        return rings + legs

    @property
    def primary_length_um(self) -> float:
        return self.section_length_um("P")

    @property
    def half_length_um(self) -> float:
        """One secondary half (A; B is its mirror image)."""
        return self.section_length_um("A")


def _range(path, section, key, value):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
            or not value[0] < value[1]):
        raise BalunError(f"geometry file {path}: [{section}] {key} must be a range [low, high] "
                         f"with low < high, got {value!r}")
    return (float(value[0]), float(value[1]))


def load_geometry(path) -> Geometry:
    """Read geometry.toml, failing clearly on a missing key or a non-positive size."""
    path = Path(path)
    if not path.is_file():
        raise BalunError(f"geometry file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise BalunError(f"geometry file {path}: not valid TOML: {exc}") from exc
    for section, keys in REQUIRED.items():
        if section not in data or not isinstance(data[section], dict):
            raise BalunError(f"geometry file {path}: missing section [{section}]")
        for key in keys:
            if key not in data[section]:
                raise BalunError(f"geometry file {path}: missing key '{key}' in [{section}]")
    for section, key in POSITIVE:
        value = data[section][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BalunError(f"geometry file {path}: [{section}] {key} must be a number, got {value!r}")
        if value <= 0:
            raise BalunError(f"geometry file {path}: [{section}] {key} must be positive, got {value}")
    tp, ts = data["primary"]["turns"], data["secondary"]["turns"]
    if (not isinstance(tp, int) or isinstance(tp, bool) or not isinstance(ts, int) or isinstance(ts, bool)
            or not 1 <= tp <= MAX_PRIMARY_TURNS or ts != 2 * tp or data["secondary"]["centre_tap"] is not True):
        raise BalunError(f"geometry file {path}: only the interleaved N:2N layout is modelled "
                         f"(primary turns N = 1..{MAX_PRIMARY_TURNS}, secondary turns 2N, "
                         f"centre_tap = true); got {tp!r}:{ts!r}")
    layers = (data["layers"]["top"], data["layers"]["strap"], data["layers"]["via"])
    if layers != ("met5", "met4", "via4"):
        raise BalunError(f"geometry file {path}: layers must be met5 strapped by met4 with via4, got {layers}")
    targets = {key: _range(path, "targets", key, data["targets"][key]) for key in REQUIRED["targets"]}
    g = Geometry(
        path=path,
        od_um=float(data["coil"]["outer_diameter_um"]),
        s_um=float(data["coil"]["spacing_um"]),
        wp_um=float(data["primary"]["width_um"]),
        ws_um=float(data["secondary"]["width_um"]),
        turns_p=tp, turns_s=ts, layers=layers,
        rho_sub_ohm_m=float(data["substrate"]["resistivity_ohm_cm"]) * 1e-2,
        f0=float(data["model"]["frequency_hz"]),
        q_target=float(data["model"]["q_target"]),
        srf_min_hz=float(data["model"]["srf_min_hz"]),
        targets=targets,
        rings=data["coil"].get("rings", ""),
        s_ss_um=float(data["coil"].get("spacing_ss_um", 0.0)),
    )
    if g.id_um <= 2 * g.ws_um:
        raise BalunError(f"geometry file {path}: the windings do not fit: inner diameter "
                         f"{g.id_um:.1f} um for outer diameter {g.od_um:g} um")
    for leg in g.legs():
        if leg.side == "top" and min(leg.lane_from, leg.lane_to) < 2:
            raise BalunError(f"geometry file {path}: a top leg reaches the terminal rings")  # layout invariant
    return g


def check_kit_rules(g: Geometry, st):
    """met5 minimum width and spacing, as the kit's Magic drc section gives them."""
    if min(g.wp_um, g.ws_um) < st.m5_min_width_um:
        raise BalunError(f"geometry {g.path}: width below the met5 minimum {st.m5_min_width_um:g} um")
    if g.s_um < st.m5_min_space_um:
        raise BalunError(f"geometry {g.path}: spacing below the met5 minimum {st.m5_min_space_um:g} um")


def _ring_half(side_um, z, w, t, owner, half):
    """Half of a square ring (counter-clockwise), left (from top-middle to bottom-middle) or right
    (from bottom-middle to top-middle).  Coordinates in metres."""
    h = 0.5 * side_um * 1e-6
    if half == "left":
        pts = [(0.0, h), (-h, h), (-h, -h), (0.0, -h)]
    else:
        pts = [(0.0, -h), (h, -h), (h, h), (0.0, h)]
    return [Segment((p[0], p[1], z), (q[0], q[1], z), w, t, owner) for p, q in zip(pts, pts[1:])]


def leg_offsets_um(g: Geometry) -> dict:
    """x of each leg's radial segment (um): the two legs that swap a pair of lanes (an X) sit
    either side of the axis, half a pitch (w + s)/2 out, the one leaving the outer lane on the
    left (the legs run diagonally through the crossing region; this keeps their mean place and
    their opposite radial currents side by side)."""
    out = {}
    for l in g.legs():
        lo = min(l.lane_from, l.lane_to)
        sign = -1.0 if l.left_lane == lo else 1.0
        out[l] = sign * 0.5 * (g.width_of_lane(lo) + g.s_um)
    return out


def winding_segments(g: Geometry, z: float, thick: float):
    """Centre-line segments of the primary (P) and the secondary halves (A, B), counter-clockwise;
    each leg a radial segment near the axis (leg_offsets_um) from its ring to the next."""
    sides = g.sides_um
    segs = []
    for h in g.half_rings():
        segs += _ring_half(sides[h.lane], z, g.width_of_lane(h.lane) * 1e-6, thick, h.section, h.half)
    xs = leg_offsets_um(g)
    for leg in g.legs():
        sign = -1.0 if leg.side == "bottom" else 1.0
        x = xs[leg] * 1e-6
        y0 = sign * 0.5 * sides[leg.lane_from] * 1e-6
        y1 = sign * 0.5 * sides[leg.lane_to] * 1e-6
        segs.append(Segment((x, y0, z), (x, y1, z), g.width_of_lane(leg.lane_from) * 1e-6, thick,
                            leg.section))
    return segs


def eddy_ring_segments(g: Geometry, z: float, thick: float, owner: str):
    """An image ring in the substrate under the coil's footprint (centre line at the coil's
    average diameter, width = footprint width), counter-clockwise."""
    side = 0.5 * (g.od_um + g.id_um)
    width = 0.5 * (g.od_um - g.id_um) * 1e-6
    return (_ring_half(side, z, width, thick, owner, "left")
            + _ring_half(side, z, width, thick, owner, "right"))
