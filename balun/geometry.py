"""The balun's geometry: read and check geometry.toml, then lay the windings out.

Layout (square, interleaved 1:2, all widths and spacings on the track centre lines):

    ring 0 (outer)   secondary, turn 1      width ws
    ring 1 (middle)  primary, its one turn  width wp
    ring 2 (inner)   secondary, turn 2      width ws

All five leads leave at the top, in the order S1, P1, CT, P2, S2: the outer ring is open at
the top between S1 and S2, the primary ring is open between P1 and P2 and the centre tap
leaves the inner ring's top-middle through both gaps, so no lead crosses a winding.  The
secondary changes ring at the bottom (its crossover): half A runs S1 -> outer left half ->
crossover -> inner right half -> CT, half B runs CT -> inner left half -> crossover -> outer
right half -> S2, both counter-clockwise, so the two halves are mirror images and each
primary half faces equal lengths of both secondary halves.

Crossings (the only places where met5 and met4 are not strapped by via4 arrays):
  X1  secondary A over secondary B (45 degrees): B in met4 alone for sqrt(2) ws + 2 s,
      A in met5 alone for the same length.
  X2, X3  the primary over secondary A and over secondary B (90 degrees): A and B each in
      met4 alone for wp + 2 s; the primary in met5 alone for ws + 2 s at each.
The single-turn primary, whose Q is the lowest, keeps met4 under it except over X2 and X3.
"""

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
    "substrate": ["resistivity_ohm_cm", "effective_depth_um"],
    "model": ["frequency_hz", "q_target"],
}
POSITIVE = [("coil", "outer_diameter_um"), ("coil", "spacing_um"), ("primary", "width_um"),
            ("secondary", "width_um"), ("substrate", "resistivity_ohm_cm"),
            ("substrate", "effective_depth_um"), ("model", "frequency_hz"), ("model", "q_target")]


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
    sub_depth_um: float
    f0: float
    q_target: float

    # --- ring centre-line sides (um) ---
    @property
    def side_outer_um(self) -> float:
        return self.od_um - self.ws_um

    @property
    def side_primary_um(self) -> float:
        return self.od_um - 2 * self.ws_um - 2 * self.s_um - self.wp_um

    @property
    def side_inner_um(self) -> float:
        return self.od_um - 2 * (self.ws_um + self.s_um + self.wp_um + self.s_um) - self.ws_um

    @property
    def id_um(self) -> float:
        """Inner diameter: the inner edge of the inner ring."""
        return self.side_inner_um - self.ws_um

    # --- per-winding diameters for the L_dc formula ---
    @property
    def primary_od_ad_um(self):
        od = self.od_um - 2 * (self.ws_um + self.s_um)
        return od, od - self.wp_um

    @property
    def secondary_od_ad_um(self):
        return self.od_um, 0.5 * (self.od_um + self.id_um)

    # --- track lengths (um) ---
    @property
    def primary_length_um(self) -> float:
        return 4 * self.side_primary_um

    @property
    def half_length_um(self) -> float:
        """One secondary half: half the outer ring, half the inner ring, one crossover leg."""
        return 2 * self.side_outer_um + 2 * self.side_inner_um + crossover_leg_um(self)

    # --- crossings (um) ---
    @property
    def x1_length_um(self) -> float:
        return math.sqrt(2) * self.ws_um + 2 * self.s_um

    @property
    def x2_length_secondary_um(self) -> float:
        return self.wp_um + 2 * self.s_um

    @property
    def x2_length_primary_um(self) -> float:
        return self.ws_um + 2 * self.s_um


def crossover_leg_um(g: Geometry) -> float:
    """Radial run of one crossover leg, outer ring centre line to inner ring centre line."""
    return 0.5 * (g.side_outer_um - g.side_inner_um)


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
    if (tp, ts) != (1, 2) or data["secondary"]["centre_tap"] is not True:
        raise BalunError(f"geometry file {path}: only the interleaved 1:2 layout is modelled "
                         f"(primary turns = 1, secondary turns = 2, centre_tap = true); got {tp}:{ts}")
    layers = (data["layers"]["top"], data["layers"]["strap"], data["layers"]["via"])
    if layers != ("met5", "met4", "via4"):
        raise BalunError(f"geometry file {path}: layers must be met5 strapped by met4 with via4, got {layers}")
    g = Geometry(
        path=path,
        od_um=float(data["coil"]["outer_diameter_um"]),
        s_um=float(data["coil"]["spacing_um"]),
        wp_um=float(data["primary"]["width_um"]),
        ws_um=float(data["secondary"]["width_um"]),
        turns_p=tp, turns_s=ts, layers=layers,
        rho_sub_ohm_m=float(data["substrate"]["resistivity_ohm_cm"]) * 1e-2,
        sub_depth_um=float(data["substrate"]["effective_depth_um"]),
        f0=float(data["model"]["frequency_hz"]),
        q_target=float(data["model"]["q_target"]),
    )
    if g.id_um <= 2 * g.ws_um:
        raise BalunError(f"geometry file {path}: the windings do not fit: inner diameter "
                         f"{g.id_um:.1f} um for outer diameter {g.od_um} um")
    return g


def check_kit_rules(g: Geometry, min_width_um: float = 1.6, min_space_um: float = 1.6):
    """met5.1/met5.2 minimum width and spacing (1.6 um each in the kit's drc section)."""
    if min(g.wp_um, g.ws_um) < min_width_um:
        raise BalunError(f"geometry {g.path}: width below met5 minimum {min_width_um} um")
    if g.s_um < min_space_um:
        raise BalunError(f"geometry {g.path}: spacing below met5 minimum {min_space_um} um")


def _ring_half(side_um, z, w, t, owner, half, reverse=False):
    """Half of a square ring (counter-clockwise), left (from top-middle to bottom-middle) or right
    (from bottom-middle to top-middle).  Coordinates in metres."""
    h = 0.5 * side_um * 1e-6
    if half == "left":
        pts = [(0.0, h), (-h, h), (-h, -h), (0.0, -h)]
    else:
        pts = [(0.0, -h), (h, -h), (h, h), (0.0, h)]
    segs = [Segment((p[0], p[1], z), (q[0], q[1], z), w, t, owner) for p, q in zip(pts, pts[1:])]
    return segs


def winding_segments(g: Geometry, z: float, thick: float):
    """Centre-line segments of the primary (P) and the secondary halves (A, B), counter-clockwise."""
    wp, ws = g.wp_um * 1e-6, g.ws_um * 1e-6
    segs = []
    segs += _ring_half(g.side_primary_um, z, wp, thick, "P", "left")
    segs += _ring_half(g.side_primary_um, z, wp, thick, "P", "right")
    yo, yi = -0.5 * g.side_outer_um * 1e-6, -0.5 * g.side_inner_um * 1e-6
    # half A: S1 at the outer top-middle, outer left half, crossover leg (up, x ~ 0), inner right half
    segs += _ring_half(g.side_outer_um, z, ws, thick, "A", "left")
    segs.append(Segment((0.0, yo, z), (0.0, yi, z), ws, thick, "A"))
    segs += _ring_half(g.side_inner_um, z, ws, thick, "A", "right")
    # half B: CT at the inner top-middle, inner left half, crossover leg (down), outer right half
    segs += _ring_half(g.side_inner_um, z, ws, thick, "B", "left")
    segs.append(Segment((0.0, yi, z), (0.0, yo, z), ws, thick, "B"))
    segs += _ring_half(g.side_outer_um, z, ws, thick, "B", "right")
    return segs


def eddy_ring_segments(g: Geometry, z: float, thick: float, owner: str):
    """An image ring in the substrate under the coil's footprint (centre line at the coil's
    average diameter, width = footprint width), counter-clockwise."""
    side = 0.5 * (g.od_um + g.id_um)
    width = 0.5 * (g.od_um - g.id_um) * 1e-6
    return (_ring_half(side, z, width, thick, owner, "left")
            + _ring_half(side, z, width, thick, owner, "right"))
