#!/usr/bin/env python3
"""Draws skobal_balun in GDS from balun/geometry.toml, as the balun tool models it.

    $PYTHON_EXE layout/skobal_balun.py --geometry balun/geometry.toml --out build/gds/skobal_balun.gds
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from balun.errors import BalunError  # noqa: E402
from balun.geometry import Through, load_geometry  # noqa: E402

CELL = "skobal_balun"
DBU = 0.001
GRID = 0.01        # every edge offset; 45 degree edges then meet on the kit's 5 nm grid

MET3 = (70, 20)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_PIN = (72, 16)
MET5_LABEL = (72, 5)
MET5_RES = (72, 13)

VIA4_CUT = 0.8
VIA4_PITCH = 1.6
VIA4_M5_ENCLOSURE = 0.31
VIA3_CUT = 0.2
VIA3_PITCH = 0.4
VIA3_ENCLOSURE = 0.065

STAGE_PITCH_UM = 30.0    # x between the rounds of lane swaps at the bottom or top middle
STUB_UM = 40.0           # length of ring track that belongs to a leg, each side of its ramp
VIA_BAND_UM = 4.0        # depth of each via4 array beside a single-metal piece
LEAD_UM = 20.0           # terminal leads beyond the outer diameter
LEAD_GAP_UM = 12.0       # between the P1 and P2 leads, where CT's met3 leaves
PIN_UM = 4.0
MARKER_UM = 4.0
CT_WIDTH_UM = 8.0


def up(value: float) -> float:
    return math.ceil(value / GRID - 1e-9) * GRID


def dbu(value: float) -> int:
    return int(round(value / DBU))


def box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def band(x0, y0, x1, y1, half_width, grow=0.0) -> db.Region:
    """A straight 45 degree track whose centre line runs from (x0, y0) to (x1, y1), clipped to
    the rows of its two ends; half_width is the track's, grow widens it on every side."""
    slope = 1.0 if (y1 - y0) * (x1 - x0) > 0 else -1.0
    offset = y0 - slope * x0
    half = up((half_width + grow) * math.sqrt(2.0))
    ylo = min(y0, y1) - half_width - grow
    yhi = max(y0, y1) + half_width + grow
    pts = [((ylo - (offset - half)) / slope, ylo), ((ylo - (offset + half)) / slope, ylo),
           ((yhi - (offset + half)) / slope, yhi), ((yhi - (offset - half)) / slope, yhi)]
    poly = db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in pts])
    return db.Region(poly)


class Piece:
    """A part of one winding section drawn as one unit: a leg (its ramp and the ring track next to
    it) or a plain run of ring or lead."""

    def __init__(self, section, name, leg=None):
        self.section = section
        self.name = name
        self.leg = leg
        self.shapes = []     # (kind, args): rectangles and 45 degree bands
        self.region = db.Region()
        self.no_met5 = db.Region()
        self.no_met4 = db.Region()

    def add_box(self, x0, y0, x1, y1):
        self.shapes.append(("box", (x0, y0, x1, y1)))
        self.region += box(x0, y0, x1, y1)

    def add_band(self, x0, y0, x1, y1, half_width):
        self.shapes.append(("band", (x0, y0, x1, y1, half_width)))
        self.region += band(x0, y0, x1, y1, half_width)

    def grown(self, by: float) -> db.Region:
        """The piece widened by `by` on every side, with its 45 degree edges on the grid."""
        out = db.Region()
        for kind, args in self.shapes:
            if kind == "box":
                x0, y0, x1, y1 = args
                out += box(min(x0, x1) - by, min(y0, y1) - by, max(x0, x1) + by, max(y0, y1) + by)
            else:
                out += band(*args, grow=by)
        return out.merged()


def swap_stages(order):
    """Rounds of adjacent swaps that sort `order` (the destination of each position); returns,
    for each starting position, the rounds in which its content moves."""
    order = list(order)
    who = list(range(len(order)))
    rounds = {i: [] for i in range(len(order))}
    stage = 0
    while True:
        moved, i = False, 0
        while i < len(order) - 1:
            if order[i] > order[i + 1]:
                order[i], order[i + 1] = order[i + 1], order[i]
                who[i], who[i + 1] = who[i + 1], who[i]
                rounds[who[i]].append(stage)
                rounds[who[i + 1]].append(stage)
                moved = True
                i += 2
            else:
                i += 1
        if not moved:
            return rounds, stage
        stage += 1


class Drawing:
    def __init__(self, g):
        self.g = g
        self.sides = g.sides_um
        self.pieces = []
        self.ends = {}       # (side, lane, "left"|"right") -> x where the ring's arm stops
        self.leg_piece = {}  # Leg or Through -> Piece
        self.markers = {}    # port -> metal-resistor marker
        self.terminals = {}  # port -> (pin, lead piece)

    def width(self, lane):
        return self.g.width_of_lane(lane)

    def row_y(self, side, lane):
        return (1.0 if side == "top" else -1.0) * 0.5 * self.sides[lane]

    # legs at the top and bottom middle
    def plan_legs(self):
        g = self.g
        legs, throughs = g.legs(), g.throughs()
        for side in ("bottom", "top"):
            here = [l for l in legs if l.side == side]
            thru = [t for t in throughs if t.side == side]
            lanes = sorted([l.left_lane for l in here] + [t.lane for t in thru])
            dest = {l.left_lane: l.right_lane for l in here}
            dest.update({t.lane: t.lane for t in thru})
            rounds, count = swap_stages([dest[lane] for lane in lanes])
            for t in thru:
                if rounds[lanes.index(t.lane)]:
                    raise BalunError(f"layout: a leg crosses the ring that runs through the {side} "
                                     "middle; only crossings between legs are drawn")
                self.ends[(side, t.lane, "left")] = 0.0
                self.ends[(side, t.lane, "right")] = 0.0
            for leg in here:
                moves = rounds[lanes.index(leg.left_lane)]
                centre = STAGE_PITCH_UM * (sum(moves) / len(moves) - 0.5 * (count - 1))
                y0, y1 = self.row_y(side, leg.left_lane), self.row_y(side, leg.right_lane)
                x0 = centre - 0.5 * abs(y1 - y0)
                x1 = centre + 0.5 * abs(y1 - y0)
                self.ends[(side, leg.left_lane, "left")] = x0 - STUB_UM
                self.ends[(side, leg.right_lane, "right")] = x1 + STUB_UM
                w_left, w_right = self.width(leg.left_lane), self.width(leg.right_lane)
                if w_left != w_right:
                    raise BalunError("layout: a leg joins rings of two widths")
                piece = Piece(leg.section, f"{leg.section} {side} {leg.lane_from}-{leg.lane_to}", leg)
                piece.add_box(x0 - STUB_UM, y0 - w_left / 2, x0, y0 + w_left / 2)
                piece.add_band(x0, y0, x1, y1, w_left / 2)
                piece.add_box(x1, y1 - w_right / 2, x1 + STUB_UM, y1 + w_right / 2)
                self.pieces.append(piece)
                self.leg_piece[leg] = piece

    # terminals: S1, S2 on the outer secondary ring, P1, P2 on the outer primary ring, at the top
    def plan_terminals(self):
        g = self.g
        lanes_p, lanes_s = g.winding_lanes("P"), g.winding_lanes("S")
        outer_p, outer_s = lanes_p[0], lanes_s[0]
        if outer_s != 0 or outer_p != 1:
            raise BalunError("layout: terminals are drawn for rings S P ... outer to inner")
        wp, ws, s = self.width(outer_p), self.width(outer_s), g.s_um
        p_inner = LEAD_GAP_UM / 2
        p_outer = p_inner + wp
        s_inner = p_outer + s
        s_outer = s_inner + ws
        top = 0.5 * g.od_um + LEAD_UM
        self.ends[("top", outer_p, "left")] = -p_inner
        self.ends[("top", outer_p, "right")] = p_inner
        self.ends[("top", outer_s, "left")] = -s_inner
        self.ends[("top", outer_s, "right")] = s_inner
        y_p, y_s = self.row_y("top", outer_p), self.row_y("top", outer_s)
        leads = (("P1", "P", -p_outer, -p_inner, y_p - wp / 2),
                 ("P2", "P", p_inner, p_outer, y_p - wp / 2),
                 ("S1", "A", -s_outer, -s_inner, y_s - ws / 2),
                 ("S2", "B", s_inner, s_outer, y_s - ws / 2))
        # The P1, S1 and S2 leads end in met5 alone under the kit's metal-resistor marker, so that
        # LVS sees one device a section. Magic extracts no resistor whose body is not Manhattan, so
        # the markers sit here and not on a crossing.
        for port, section, xa, xb, ylow in leads:
            piece = Piece(section, f"lead {port}")
            piece.add_box(xa, ylow, xb, top)
            if port == "P2":
                piece.no_met4 += box(xa, top - PIN_UM, xb, top)
            else:
                piece.no_met4 += box(xa, top - PIN_UM - MARKER_UM, xb, top)
                self.markers[port] = box(xa, top - PIN_UM - MARKER_UM, xb, top - PIN_UM)
            self.pieces.append(piece)
            self.terminals[port] = (box(xa, top - PIN_UM, xb, top), piece)

    # the ring arms: each half ring is a top arm, a side and a bottom arm
    def plan_rings(self):
        for h in self.g.half_rings():
            half = 0.5 * self.sides[h.lane]
            w = self.width(h.lane)
            sign = -1.0 if h.half == "left" else 1.0
            outer = sign * (half + w / 2)
            x_top = self.ends[("top", h.lane, h.half)]
            x_bottom = self.ends[("bottom", h.lane, h.half)]
            piece = Piece(h.section, f"{h.section} ring {h.lane} {h.half}")
            piece.add_box(outer, half - w / 2, x_top, half + w / 2)
            piece.add_box(outer, -half - w / 2, sign * (half - w / 2), half + w / 2)
            piece.add_box(outer, -half - w / 2, x_bottom, -half + w / 2)
            self.pieces.append(piece)

    # crossings: the one over loses its met4, the one under its met5, a spacing each side
    def plan_crossings(self):
        g = self.g
        s = g.s_um
        drawn = set()
        legs = [p for p in self.pieces if p.leg is not None]
        for i, a in enumerate(legs):
            for b in legs[i + 1:]:
                if not (a.region & b.region).is_empty():
                    drawn.add(frozenset((a.leg, b.leg)))
        modelled = set()
        for c in g.crossings():
            if isinstance(c.over, Through) or isinstance(c.under, Through):
                raise BalunError(f"layout: crossing {c.name} is with a ring that runs through; not drawn")
            over, under = self.leg_piece[c.over], self.leg_piece[c.under]
            modelled.add(frozenset((c.over, c.under)))
            under.no_met5 += under.region & over.grown(s)
            over.no_met4 += over.region & under.grown(s)
            for p in self.pieces:
                if p.leg is None and not (p.region & (over.grown(s) & under.grown(s))).is_empty():
                    raise BalunError(f"layout: crossing {c.name} reaches past its legs' stubs")
        if drawn != modelled:
            extra = [" x ".join(sorted(p.name for p in self.leg_piece_of(pair))) for pair in drawn - modelled]
            missing = [" x ".join(sorted(p.name for p in self.leg_piece_of(pair))) for pair in modelled - drawn]
            raise BalunError(f"layout: the drawn crossings differ from the model's: extra {extra}, missing {missing}")

    def leg_piece_of(self, pair):
        return [self.leg_piece[leg] for leg in pair]

    def layers(self):
        met5, met4, vias = db.Region(), db.Region(), db.Region()
        for p in self.pieces:
            m5 = p.region - p.no_met5
            m4 = p.region - p.no_met4
            met5 += m5
            met4 += m4
            alone = (p.no_met5 + p.no_met4).merged()
            if not alone.is_empty():
                near = alone.sized(dbu(VIA_BAND_UM))
                vias += via_array(m5 & m4, near - alone)
        return met5.merged(), met4.merged(), vias


def via_array(strapped: db.Region, where: db.Region) -> db.Region:
    """via4 cuts on their pitch, wholly inside `where` and enclosed by the strapped metal."""
    inside = strapped.sized(-dbu(VIA4_M5_ENCLOSURE + 0.005)) & where
    if inside.is_empty():
        return db.Region()
    bbox = inside.bbox()
    pitch, cut = dbu(VIA4_PITCH), dbu(VIA4_CUT)
    x0 = (bbox.left // pitch) * pitch
    y0 = (bbox.bottom // pitch) * pitch
    cuts = db.Region()
    for x in range(x0, bbox.right, pitch):
        for y in range(y0, bbox.top, pitch):
            cuts.insert(db.Box(x, y, x + cut, y + cut))
    return cuts.inside(inside)


def via3_array(x0, y0, x1, y1) -> db.Region:
    cuts = db.Region()
    pitch, cut = dbu(VIA3_PITCH), dbu(VIA3_CUT)
    for x in range(dbu(x0 + VIA3_ENCLOSURE), dbu(x1 - VIA3_ENCLOSURE) - cut + 1, pitch):
        for y in range(dbu(y0 + VIA3_ENCLOSURE), dbu(y1 - VIA3_ENCLOSURE) - cut + 1, pitch):
            cuts.insert(db.Box(x, y, x + cut, y + cut))
    return cuts


def draw(geometry_path, out_path):
    g = load_geometry(geometry_path)
    d = Drawing(g)
    d.plan_legs()
    d.plan_terminals()
    d.plan_rings()
    d.plan_crossings()
    met5, met4, via4 = d.layers()

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)

    def put(layer, region):
        top.shapes(layout.layer(*layer)).insert(region)

    put(MET5, met5)
    put(MET4, met4)
    put(VIA4, via4)
    for region in d.markers.values():
        put(MET5_RES, region)

    # centre tap: met3 from the innermost ring's top middle, out between the P1 and P2 leads
    lanes_s = g.winding_lanes("S")
    inner = lanes_s[-1]
    y_inner = d.row_y("top", inner)
    w_inner = d.width(inner)
    y_top = 0.5 * g.od_um + LEAD_UM
    half = CT_WIDTH_UM / 2
    put(MET3, box(-half, y_inner - w_inner / 2, half, y_top))
    put(VIA3, via3_array(-half, y_inner - w_inner / 2 + 1, half, y_inner + w_inner / 2 - 1))

    # ports, labelled on their metal at the ends of the leads
    for port, (end, _) in sorted(d.terminals.items()):
        put(MET5_PIN, end)
        c = end.bbox().center()
        top.shapes(layout.layer(*MET5_LABEL)).insert(db.Text(port, db.Trans(c)))
    ct_end = box(-half, y_top - PIN_UM, half, y_top)
    put(MET3_PIN, ct_end)
    top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text("CT", db.Trans(ct_end.bbox().center())))

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return d, met5, met4, via4


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw skobal_balun from its geometry file")
    ap.add_argument("--geometry", default="balun/geometry.toml")
    ap.add_argument("--out", default="build/gds/skobal_balun.gds")
    args = ap.parse_args(argv)
    try:
        d, met5, met4, via4 = draw(args.geometry, args.out)
    except BalunError as exc:
        print(f"skobal_balun layout: {exc}", file=sys.stderr)
        return 2
    um2 = DBU * DBU
    print(f"{args.out}: met5 {met5.area() * um2:.0f} um2, met4 {met4.area() * um2:.0f} um2, {via4.count()} via4 cuts, "
          f"metal-resistor markers in the leads of {', '.join(sorted(d.markers))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
