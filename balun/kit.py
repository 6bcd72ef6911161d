"""Metal stack read from the kit's Magic technology file, with each value's file, line and text kept for the report."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import BalunError

EPS0 = 8.8541878128e-12  # F/m

# Magic shields a layer's fringe to the substrate by a neighbour on the same layer. This constant
# fits its extraction of two parallel 28 um by 1 mm tracks of met4 or met5 alone, 1, 2 and 4 um
# apart (sky130A, nominal), within 0.2%: the share left is (2/pi) atan(gap / (1.475 height)).
FRINGE_SHIELD_K = 1.475

# Magic extract-style variants: nominal, high R and high C, low R and low C.
CORNER_VARIANT = {"nom": "", "high": "hrhc", "low": "lrlc"}


@dataclass
class MetalStack:
    kit: str
    corner: str
    tech_file: Path
    m4_height_um: float
    m4_thick_um: float
    m5_height_um: float
    m5_thick_um: float
    v4_height_um: float
    v4_thick_um: float
    m4_sheet_ohm: float
    m5_sheet_ohm: float
    via4_ohm: float
    pwell_sheet_ohm: float
    m4_area_af_um2: float
    m4_fringe_af_um: float
    m5_fringe_af_um: float
    m5_sidewall_af: float
    m5_sidewall_offset_um: float
    m4_sidewall_af: float
    m4_sidewall_offset_um: float
    m5_m4_overlap_af_um2: float
    via4_pitch_um: float
    m5_min_width_um: float
    m5_min_space_um: float
    sources: dict = field(default_factory=dict)

    def edge_fringe_af_um(self, gap_um: float | None = None) -> float:
        """Fringe capacitance to the substrate of one edge of a strapped track (aF/um), met4's
        and met5's as Magic extracts them: the whole perimeter cap on a free edge (gap None),
        and on an edge that faces another conductor gap_um away the share that Magic leaves
        there, (2/pi) atan(gap / (FRINGE_SHIELD_K height)) for each layer at its height."""
        if gap_um is None:
            return self.m4_fringe_af_um + self.m5_fringe_af_um
        share = [2.0 / math.pi * math.atan(gap_um / (FRINGE_SHIELD_K * h))
                 for h in (self.m4_height_um, self.m5_height_um)]
        return self.m4_fringe_af_um * share[0] + self.m5_fringe_af_um * share[1]

    @property
    def strap_sheet_ohm(self) -> float:
        """met5 and met4 in parallel (strapped by via4 arrays): 1/(1/R5 + 1/R4)."""
        return 1.0 / (1.0 / self.m5_sheet_ohm + 1.0 / self.m4_sheet_ohm)

    @property
    def eps_ox(self) -> float:
        """Relative permittivity of the inter-metal oxide, from met4's area cap and height."""
        return self.m4_area_af_um2 * 1e-18 / 1e-12 * self.m4_height_um * 1e-6 / EPS0

    @property
    def strap_thick_um(self) -> float:
        """Bottom of met4 to top of met5: the strapped conductor's thickness."""
        return self.m5_height_um + self.m5_thick_um - self.m4_height_um

    @property
    def strap_centre_um(self) -> float:
        """Height of the strapped conductor's centre above the substrate."""
        return self.m4_height_um + 0.5 * self.strap_thick_um

    def sidewall_af_per_um(self, spacing_um: float) -> float:
        """Same-layer coupling between two strapped tracks spacing_um apart, aF per um of facing edge.

        met5 and met4 both face the neighbour: the two Magic sidewall terms add.
        """
        return (self.m5_sidewall_af / (spacing_um + self.m5_sidewall_offset_um)
                + self.m4_sidewall_af / (spacing_um + self.m4_sidewall_offset_um))


def _tech_path(kit: str, pdk_root: str | None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise BalunError("PDK_ROOT is not set: cannot find the kit's files")
    kit_dir = Path(root) / kit
    if not kit_dir.is_dir():
        raise BalunError(f"kit '{kit}' not found: no directory {kit_dir}")
    tech = kit_dir / "libs.tech" / "magic" / f"{kit}.tech"
    if not tech.is_file():
        raise BalunError(f"kit '{kit}': Magic technology file {tech} not found")
    return tech


def _sections(lines):
    """Yield (section name, [(line number, stripped text)]) for the tech file's top-level sections."""
    name, body = None, []
    for num, raw in enumerate(lines, 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        if name is None:
            name, body = text.split()[0], []
        elif text == "end":
            yield name, body
            name = None
        else:
            body.append((num, text))


def _variant_lines(body, variant):
    """The lines of an extract section that apply to one style variant ('' is the nominal)."""
    active = True
    for num, text in body:
        if text.startswith("variants"):
            spec = text.split(None, 1)[1].strip()
            if spec == "*":
                active = True
            else:
                names = [v.strip().strip("()") for v in spec.split(",")]
                active = variant in names
            continue
        if active:
            yield num, text


def read_metal_stack(kit: str, corner: str = "nom", pdk_root: str | None = None) -> MetalStack:
    """Parse the kit's Magic tech file for the figures the balun model needs."""
    if corner not in CORNER_VARIANT:
        raise BalunError(f"unknown RC corner '{corner}': use one of {sorted(CORNER_VARIANT)}")
    tech = _tech_path(kit, pdk_root)
    lines = tech.read_text(errors="replace").splitlines()
    sections = {}
    for name, body in _sections(lines):
        sections.setdefault(name, body)
    if "extract" not in sections or "drc" not in sections:
        raise BalunError(f"{tech}: no 'extract' or 'drc' section")

    wanted = {
        "m4_height": (r"height\s+allm4\s+(\S+)\s+(\S+)$", 2),
        "m5_height": (r"height\s+allm5\s+(\S+)\s+(\S+)$", 2),
        "v4_height": (r"height\s+v4\s+(\S+)\s+(\S+)$", 2),
        "m4_sheet": (r"resist\s+\(allm4\)/metal4\s+(\S+)$", 1),
        "m5_sheet": (r"resist\s+\(allm5\)/metal5\s+(\S+)$", 1),
        "via4": (r"contact\s+via4\s+(\S+)$", 1),
        "pwell": (r"resist\s+\(pwell,isosub\)/well\s+(\S+)$", 1),
        "m4_area": (r"defaultareacap\s+allm4\s+metal4\s+(\S+)$", 1),
        "m4_fringe": (r"defaultperimeter\s+allm4\s+metal4\s+(\S+)$", 1),
        "m5_fringe": (r"defaultperimeter\s+allm5\s+metal5\s+(\S+)$", 1),
        "m5_side": (r"defaultsidewall\s+allm5\s+metal5\s+(\S+)\s+(\S+)$", 2),
        "m4_side": (r"defaultsidewall\s+allm4\s+metal4\s+(\S+)\s+(\S+)$", 2),
        "m5_m4_ov": (r"defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s+(\S+)$", 1),
    }
    found, sources = {}, {}
    for num, text in _variant_lines(sections["extract"], CORNER_VARIANT[corner]):
        for key, (pattern, _n) in wanted.items():
            if key in found:
                continue
            m = re.match(pattern, text)
            if m:
                found[key] = [float(g) for g in m.groups()]
                sources[key] = f"{tech}:{num}: {text}"
    drc_wanted = {"v4_width": (r"width\s+v4/m4\s+(\S+)", 1),
                  "v4_space": (r"spacing\s+v4\s+v4\s+(\S+)", 1),
                  "m5_width": (r"width\s+allm5\S*\s+(\S+)", 1),
                  "m5_space": (r"spacing\s+allm5\s+\S+\s+(\S+)", 1)}
    for key, (pattern, _n) in drc_wanted.items():
        for num, text in sections["drc"]:
            m = re.match(pattern, text)
            if m:
                found[key] = [float(m.group(1))]
                sources[key] = f"{tech}:{num}: {text}"
                break
    missing = [k for k in list(wanted) + list(drc_wanted) if k not in found]
    if missing:
        raise BalunError(f"{tech}: cannot find {', '.join(missing)} in the tech file")

    return MetalStack(
        kit=kit, corner=corner, tech_file=tech,
        m4_height_um=found["m4_height"][0], m4_thick_um=found["m4_height"][1],
        m5_height_um=found["m5_height"][0], m5_thick_um=found["m5_height"][1],
        v4_height_um=found["v4_height"][0], v4_thick_um=found["v4_height"][1],
        m4_sheet_ohm=found["m4_sheet"][0] * 1e-3,      # file unit: mOhm/sq
        m5_sheet_ohm=found["m5_sheet"][0] * 1e-3,
        via4_ohm=found["via4"][0] * 1e-3,              # mOhm per cut
        pwell_sheet_ohm=found["pwell"][0] * 1e-3,
        m4_area_af_um2=found["m4_area"][0],
        m4_fringe_af_um=found["m4_fringe"][0],
        m5_fringe_af_um=found["m5_fringe"][0],
        m5_sidewall_af=found["m5_side"][0], m5_sidewall_offset_um=found["m5_side"][1],
        m4_sidewall_af=found["m4_side"][0], m4_sidewall_offset_um=found["m4_side"][1],
        m5_m4_overlap_af_um2=found["m5_m4_ov"][0],
        # drc values are in nm (met5.1 reads 1600 = 1.6 um); the v4 box holds the cut and
        # its met4 enclosure, so box width + box spacing is the cut pitch.
        via4_pitch_um=(found["v4_width"][0] + found["v4_space"][0]) * 1e-3,
        m5_min_width_um=found["m5_width"][0] * 1e-3,
        m5_min_space_um=found["m5_space"][0] * 1e-3,
        sources=sources,
    )


@dataclass
class SubstrateFit:
    """The substrate time constant Rsub * Cox of the kit's own spiral inductor models."""
    tau_s: float
    entries: list          # (file, subckt, Rsub, Cox, tau)
    source: Path


def _spice_value(text: str) -> float:
    text = text.strip().strip("'\"{}")
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(text)
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    return float(m.group(1)) * scale[m.group(2).lower()]


def read_inductor_substrate(kit: str, pdk_root: str | None = None) -> SubstrateFit:
    """Rsub * Cox of each spiral inductor model the kit's ngspice library includes
    (libs.tech/ngspice/sky130_fd_pr__model__inductors.model.spice and the files it includes):
    per model, each resistor to the `sub` pin in series with the capacitor at its other node.
    Their median is the substrate time constant tau; the balun's substrate conductance per area
    is then its own oxide capacitance per area over tau (Yue-Wong: Rsub Cox = Cox'/Gsub')."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    _tech_path(kit, pdk_root)  # the same clear failure for a missing kit
    lib = Path(root) / kit / "libs.tech" / "ngspice" / "sky130_fd_pr__model__inductors.model.spice"
    if not lib.is_file():
        raise BalunError(f"kit '{kit}': inductor model library {lib} not found")
    files = [(lib.parent / m.group(1)).resolve()
             for m in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', lib.read_text(), re.M | re.I)]
    entries = []
    for path in files:
        if not path.is_file():
            raise BalunError(f"{lib}: included file {path} not found")
        name, res, caps = None, [], []
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
            elif words[0][0] in "Rr" and len(words) >= 4:
                val = words[3].split("=", 1)[-1]
                res.append((words[1].lower(), words[2].lower(), _spice_value(val)))
            elif words[0][0] in "Cc" and len(words) >= 4:
                val = words[3].split("=", 1)[-1]
                caps.append((words[1].lower(), words[2].lower(), _spice_value(val)))
        for a, b, r in res:
            if "sub" not in (a, b):
                continue
            node = b if a == "sub" else a
            for ca, cb, c in caps:
                if node in (ca, cb):
                    entries.append((path, name, r, c, r * c))
    if not entries:
        raise BalunError(f"kit '{kit}': no substrate resistor found in the inductor models of {lib}")
    taus = sorted(e[4] for e in entries)
    return SubstrateFit(tau_s=float(np.median(taus)), entries=entries, source=lib)
