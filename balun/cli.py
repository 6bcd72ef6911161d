"""Command line of the balun tool. Every error is one line on stderr and exit status 2."""

from __future__ import annotations

import argparse
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from . import figures as fg
from .errors import BalunError
from .geometry import check_kit_rules, load_geometry
from .kit import CORNER_VARIANT, read_inductor_substrate, read_metal_stack
from .model import (branch_split, build_circuit, build_parts, physical_q, proximity_k, self_resonance,
                    series_impedance, set_q, skin_constraint_ratio, winding_q)
from .network import z_matrix
from .spice import combine_corners, ngspice_terminated, write_subckt


EQ5_FREQUENCY = 1e8   # low enough that the capacitors barely load the windings


def touchstone_grid():
    """0.1 to 9.99 GHz in 20 MHz steps (2.44 GHz is a grid point)."""
    return np.array([(5 + n) * 2e7 for n in range(495)])


def parse_load(text: str) -> complex:
    try:
        z = complex(text.replace(" ", ""))
    except ValueError as exc:
        raise BalunError(f"load '{text}' is not a number like 100 or 40-90j") from exc
    if z.real <= 0:
        raise BalunError(f"load '{text}' needs a positive resistance")
    return z


def fmt_z(z: complex) -> str:
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm"


def termination_lines(z3, f, zs, zl, label):
    t = fg.terminated(z3, zs, zl)
    return t, [
        f"Termination ({label}): source {zs:g} ohm at P1 (P2 grounded); S1 and S2 each into "
        f"{fmt_z(zl)} to ground; CT and SUB grounded",
        f"  insertion loss (transducer: available power over power in both loads) = {t['il_db']:.3f} dB",
        f"  input impedance at P1 = {fmt_z(t['zin'])}, S11 = {t['s11_db']:.2f} dB "
        f"(mismatch loss at P1 {-10 * math.log10(1 - 10 ** (t['s11_db'] / 10)):.3f} dB of it)",
        f"  amplitude imbalance = {t['amp_db']:.3f} dB, phase imbalance = {t['phase_deg']:.3f} deg "
        "(r = -V(S1)/V(S2))",
    ]


OUTPUT_OPTIONS = ("--out", "--report", "--touchstone")


def netlist_command(argv) -> str:
    """The generate command as the netlist names it: the arguments that shape the model, without
    the output paths (so the netlist's bytes do not depend on where it is written)."""
    words, skip = [], False
    for a in argv:
        if skip:
            skip = False
            continue
        if a in OUTPUT_OPTIONS:
            skip = True
            continue
        if a.split("=", 1)[0] in OUTPUT_OPTIONS:
            continue
        words.append(a)
    return "python3 -m balun " + " ".join(shlex.quote(a) for a in words)


def turns_text(n: int) -> str:
    return f"{n} turn" + ("" if n == 1 else "s")


def layout_lines(g) -> list:
    """The rings and the crossings, as the model lays them out (balun/geometry.py)."""
    sides = g.sides_um
    lines = ["Rings, outer to inner (centre-line side, width; section on the left half / right half, "
             "electrical position at top -> bottom, 0 at P1 / S1 / CT):"]
    halves = {(h.lane, h.half): h for h in g.half_rings()}
    for i, kind in enumerate(g.lanes):
        hl, hr = halves[(i, "left")], halves[(i, "right")]
        lines.append(f"  ring {i} {'primary' if kind == 'P' else 'secondary'}: side {sides[i]:g} um, "
                     f"width {g.width_of_lane(i):g} um; left {hl.section} {hl.t_top:.3g}->{hl.t_bottom:.3g}, "
                     f"right {hr.section} {hr.t_top:.3g}->{hr.t_bottom:.3g}")
    lines.append("Crossings (over in met5 alone, under in met4 alone; strapped everywhere else):")

    def name(p):
        if hasattr(p, "lane_from"):
            return f"{p.section} leg ring {p.lane_from}->{p.lane_to}"
        return f"{p.section if p.section == 'P' else 'CT'} ring {p.lane} (midpoint)"
    for x in g.crossings():
        lines.append(f"  {x.name} {x.side} middle, {x.angle_deg:g} deg: {name(x.over)} over {name(x.under)}; "
                     f"met5 alone {x.over_run_um(g):.1f} um, met4 alone {x.under_run_um(g):.1f} um, "
                     f"overlap {x.overlap_um2(g):.0f} um^2")
    return lines


def generate(args) -> str:
    command = "python3 -m balun " + " ".join(shlex.quote(a) for a in args.argv)
    g = load_geometry(args.geometry)
    st = read_metal_stack(args.kit, args.corner, args.pdk_root)
    check_kit_rules(g, st)
    sub = read_inductor_substrate(args.kit, args.pdk_root)
    zl = parse_load(args.load)
    zs = args.source_ohm
    f0 = g.f0
    parts = build_parts(g, st, sub.tau_s)
    rq, q_phys, q_model = set_q(parts, g.q_target, f0)
    circuit = build_circuit(parts, rq)
    # each winding's Q before RQ at every RC corner (same geometry)
    q_corners = {}
    for corner in CORNER_VARIANT:
        st_c = st if corner == st.corner else read_metal_stack(args.kit, corner, args.pdk_root)
        q_corners[corner] = physical_q(build_parts(g, st_c, sub.tau_s), f0)

    # netlist
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    n = g.turns_p
    header = [f"geometry: OD {g.od_um:g} um, primary {turns_text(n)} {g.wp_um:g} um, secondary "
              f"{turns_text(g.turns_s)} {g.ws_um:g} um (centre-tapped, interleaved), spacing {g.s_um:g} um, "
              "met5 + met4 strap",
              f"kit: {st.kit} ({st.tech_file}), RC corner {st.corner}",
              f"each winding's series Q = {g.q_target:g} at {f0 / 1e9:g} GHz (RQ*)"]
    out.write_text(write_subckt(circuit, netlist_command(args.argv), header))

    # three-port network, Touchstone out and back in
    freqs = touchstone_grid()
    ntwk = fg.to_network(freqs, fg.three_port_z(circuit, freqs))
    fg.write_touchstone(ntwk, Path(args.touchstone))
    back = fg.read_touchstone(args.touchstone)
    z3 = fg.z_at(back, f0)

    lines = [f"skobal_balun report, made by: {command}", ""]
    lines += [f"Kit {st.kit}, RC corner {st.corner} (Magic extract variant), from {st.tech_file}:"]
    lines += [f"  {key}: {src.split(': ', 1)[1]}  [line {src.split(':')[1]}]"
              for key, src in st.sources.items()]
    lines += [f"  => strapped met5+met4 sheet {st.strap_sheet_ohm * 1e3:.2f} mOhm/sq, thickness "
              f"{st.strap_thick_um:.3f} um, oxide eps_r {st.eps_ox:.2f} (areacap x height / eps0), "
              f"via4 pitch {st.via4_pitch_um:.2f} um", ""]
    lines += [f"Geometry {g.path}: interleaved {n}:{g.turns_s}, OD {g.od_um:g} um, ID {g.id_um:g} um, "
              f"spacing {g.s_um:g} um; primary {turns_text(n)}, {g.wp_um:g} um; secondary "
              f"{turns_text(g.turns_s)}, {g.ws_um:g} um, centre tap",
              f"  track length: primary {g.primary_length_um:.0f} um, each secondary half "
              f"{g.half_length_um:.0f} um; substrate resistivity {g.rho_sub_ohm_m * 100:g} ohm cm (assumed)"]
    lines += ["  " + line for line in layout_lines(g)]
    lines += [f"Substrate time constant Rsub*Cox = {sub.tau_s * 1e9:.4g} ns: median over the kit's inductor "
              f"models ({sub.source}):"]
    seen = set()
    for path, name, r, c, tau in sub.entries:
        if (name, r, c) not in seen:
            seen.add((name, r, c))
            lines.append(f"  {name}: Rsub {r:g} ohm, Cox {c * 1e15:g} fF, tau {tau * 1e9:.4g} ns  [{path.name}]")
    lines += [""]
    lines += ["Winding sections (RQ, L1, R1 || (R11 + L11)); equations (2) and (3) give R_dc and L_dc back, "
              f"and the network's R at {f0 / 1e9:g} GHz is R_ac:"]
    for name, tag in (("P", "primary"), ("A", "secondary half A (S1-CT)"), ("B", "secondary half B (CT-S2)")):
        s = parts.sections[name]
        ratio = skin_constraint_ratio(s["l1"], s["l11"], s["r1"], s["r11"])
        share = branch_split(s["r1"], s["r11"])
        r_eq2 = s["r1"] * s["r11"] / (s["r1"] + s["r11"])
        l_eq3 = s["l1"] + share ** 2 * s["l11"]
        z_f = series_impedance(s["r1"], s["l1"], s["r11"], s["l11"], f0)
        pc = s["pieces"]
        lines.append(f"  {tag}: L_dc {s['ldc'] * 1e9:.4f} nH, R_dc {s['rdc']:.4f} ohm, R_ac({f0 / 1e9:g} GHz) "
                     f"{s['rac']:.4f} ohm -> R1 {s['r1']:.4f} ohm, L1 {s['l1'] * 1e9:.4f} nH, "
                     f"R11 {s['r11']:.3f} ohm, L11 {s['l11'] * 1e9:.4f} nH, R11/R1 {s['r11'] / s['r1']:.3f}; "
                     f"RQ {rq[name]:.4f} ohm")
        lines.append(f"    (1) L1/L11 over 0.315 R11/R1 = {ratio:.6f}; (2) {r_eq2:.4f} ohm; (3) {l_eq3 * 1e9:.4f} nH; "
                     f"network at {f0 / 1e9:g} GHz {z_f.real:.4f} ohm, {z_f.imag / (2 * math.pi * f0) * 1e9:.4f} nH")
        lines.append(f"    track: strapped {pc.strapped:.1f} um, met5 alone {pc.m5_only:.1f} um, met4 alone "
                     f"{pc.m4_only:.1f} um, {pc.via_arrays} via4 arrays")
    lines.append("Coupling capacitors: " + ", ".join(f"{k} {v[2] * 1e15:.2f} fF" for k, v in parts.caps.items())
                 + f"; Cox primary {parts.cox[0] * 1e15:.1f} fF, secondary {parts.cox[1] * 1e15:.1f} fF")
    lines += ["",
              f"Inductance, L_dc formula: primary {parts.lp_dc * 1e9:.4f} nH, secondary {parts.ls_dc * 1e9:.4f} nH; "
              f"Greenhouse segment sums: primary {parts.greenhouse[0, 0] * 1e9:.4f} nH, secondary "
              f"{parts.greenhouse[1:3, 1:3].sum() * 1e9:.4f} nH",
              f"  Greenhouse couplings: k(P,A) = k(P,B) = {parts.k[0, 1]:.4f}, k(A,B) = {parts.k[1, 2]:.4f}, "
              f"k(P, p-well ring) = {parts.k[0, 3]:.4f}, k(P, bulk ring) = {parts.k[0, 4]:.4f}"]
    for f, label in ((f0 / 10, "low frequency"), (f0, "design frequency")):
        z2 = fg.differential_two_port(z_matrix(circuit, [f], fg.PORT_NODES, ("P2", "SUB"))[0])
        lp, ls, m, k = fg.coupling(z2, f)
        lines.append(f"  at {f / 1e9:.3g} GHz ({label}; secondary end to end, CT open): Lp {lp * 1e9:.4f} nH, "
                     f"Ls {ls * 1e9:.4f} nH, M {m * 1e9:.4f} nH, k {k:.4f}; leakage Lp(1-k^2) "
                     f"{lp * (1 - k * k) * 1e9:.4f} nH, Ls(1-k^2) {ls * (1 - k * k) * 1e9:.4f} nH")
    zl_read = fg.z_inductances(circuit, EQ5_FREQUENCY)
    sec = parts.sections
    share = {n: branch_split(sec[n]["r1"], sec[n]["r11"]) for n in sec}

    def element_mutual(i, j, a, b):
        return (parts.k[i, j] * math.sqrt(sec[a]["l1"] * sec[b]["l1"]) + proximity_k(parts.k[i, j])
                * share[a] * share[b] * math.sqrt(sec[a]["l11"] * sec[b]["l11"]))
    lines += [f"Equation (5) at {EQ5_FREQUENCY / 1e6:g} MHz, Im(Z_ij)/w of the model's three-port Z (P1, S1, S2; "
              "P2, CT, SUB grounded; S2 terms negated, half B runs CT to S2):",
              f"  M12 {zl_read['M12'] * 1e9:.4f} nH, M13 {zl_read['M13'] * 1e9:.4f} nH, M23 {zl_read['M23'] * 1e9:.4f} nH; "
              f"L11 {zl_read['L1'] * 1e9:.4f} nH, L22 {zl_read['L2'] * 1e9:.4f} nH, L33 {zl_read['L3'] * 1e9:.4f} nH",
              f"  from the elements at DC, k sqrt(L1 L2) + k a1 a2 sqrt(L11 L22) with a = R1/(R1 + R11): "
              f"M12 {element_mutual(0, 1, 'P', 'A') * 1e9:.4f} nH, M13 {element_mutual(0, 2, 'P', 'B') * 1e9:.4f} nH, "
              f"M23 {element_mutual(1, 2, 'A', 'B') * 1e9:.4f} nH"]
    tg = g.targets
    lp_m, lh_m, ls_m = parts.selfs[0], parts.selfs[1], parts.ls_dc
    kpa, kpb, kab = parts.k[0, 1], parts.k[0, 2], parts.k[1, 2]

    def within(x, rng):
        return rng[0] <= x <= rng[1]
    target_checks = [
        ("primary L", lp_m * 1e9, "nH", tg["lp_nh"]),
        ("each secondary half L", lh_m * 1e9, "nH", tg["l_half_nh"]),
        ("secondary L end to end", ls_m * 1e9, "nH", tg["ls_nh"]),
        ("k primary - half A", kpa, "", tg["k_primary_half"]),
        ("k primary - half B", kpb, "", tg["k_primary_half"]),
        ("k half A - half B", kab, "", tg["k_halves"]),
    ]
    lines += ["", "Targets (geometry.toml [targets]; L_dc = L1 + (R1/(R1 + R11))^2 L11 and the K elements):"]
    for label, val, unit, rng in target_checks:
        lines.append(f"  {label} {val:.4f}{' ' + unit if unit else ''} in {rng[0]:g}..{rng[1]:g}: "
                     f"{'met' if within(val, rng) else 'NOT MET'}")
    srf_p, srf_s = self_resonance(circuit, "P"), self_resonance(circuit, "S")
    q1p = {w: float(winding_q(circuit, f0, w)[0]) for w in ("P", "S")}
    q_low = min(min(q.values()) for q in q_corners.values())
    lines += ["",
              f"Q at {f0 / 1e9:g} GHz, series (winding R, L, eddy loops; no capacitors): primary "
              f"{q_model['P']:.3f}, secondary {q_model['S']:.3f} (before RQ: {q_phys['P']:.3f}, {q_phys['S']:.3f})",
              "  before RQ at each RC corner (same geometry): "
              + "; ".join(f"{c} primary {q['P']:.3f}, secondary {q['S']:.3f}" for c, q in q_corners.items()),
              f"Q at {f0 / 1e9:g} GHz, one-port with oxide, substrate and coupling capacitors (primary: P2, "
              f"CT, SUB grounded; secondary: S2, P2, SUB grounded, P1 and CT open): primary {q1p['P']:.3f}, secondary {q1p['S']:.3f}",
              f"Self-resonance (one-port, grounded as for the one-port Q): primary "
              + (f"{srf_p / 1e9:.3f} GHz" if srf_p else "none below 100 GHz")
              + ", secondary " + (f"{srf_s / 1e9:.3f} GHz" if srf_s else "none below 100 GHz"),
              ""]
    def verdict(ok):
        return "met" if ok else "NOT MET"
    lines += [f"Checks: series Q = {g.q_target:g} at {f0 / 1e9:g} GHz: "
              f"{verdict(abs(q_model['P'] - g.q_target) < 1e-3 and abs(q_model['S'] - g.q_target) < 1e-3)}; "
              f"self-resonance above {g.srf_min_hz / 1e9:g} GHz: "
              f"{verdict(all(s is None or s > g.srf_min_hz for s in (srf_p, srf_s)))}; "
              f"Q before RQ at least {g.q_target:g} at every RC corner: {verdict(q_low >= g.q_target)}; "
              f"targets: {verdict(all(within(v, r) for _, v, _, r in target_checks))}", ""]
    t, tl = termination_lines(z3, f0, zs, zl, f"at {f0 / 1e9:g} GHz, from the Touchstone file read back")
    lines += tl
    z2 = fg.differential_two_port(z3)
    kr, mag = fg.max_gain(z2)
    zs_opt, zl_opt = fg.conjugate_match(z2)
    lines += [f"Differential two-port P1 | S1-S2 (CT open): Rollett K {kr:.3f}, maximum available gain "
              f"{10 * math.log10(mag):.3f} dB (least insertion loss, both ends conjugate-matched)",
              f"  matched terminations: source at P1 {fmt_z(zs_opt)}, differential load at S1-S2 {fmt_z(zl_opt)}",
              ""]
    # ngspice against numpy, same termination
    vp, v1, v2 = ngspice_terminated(out, f0, zs, zl)
    z3_exact = fg.three_port_z(circuit, [f0])[0]
    tn = fg.terminated(z3_exact, zs, zl)
    diff = max(abs(a - b) / abs(b) for a, b in ((v1, tn["v"][1]), (v2, tn["v"][2]), (vp, tn["v"][0])))
    amp_n, ph_n = fg.imbalance(v1, v2)
    lines += [f"ngspice ({args.out}, .ac at {f0 / 1e9:g} GHz, same termination) against the numpy solve:",
              f"  V(S1) ngspice {v1:.6g}, numpy {tn['v'][1]:.6g}; V(S2) ngspice {v2:.6g}, numpy {tn['v'][2]:.6g}",
              f"  largest relative difference of V(P1), V(S1), V(S2): {diff:.2e}; ngspice imbalance "
              f"{amp_n:.3f} dB, {ph_n:.3f} deg"]
    if diff > 1e-3:
        raise BalunError(f"ngspice and the numpy solve differ by {diff:.2e} (more than 1e-3)")
    lines += ["", f"Touchstone: {args.touchstone} (P1, S1, S2 against ground, 50 ohm, "
              f"{freqs[0] / 1e9:g}-{freqs[-1] / 1e9:g} GHz, {len(freqs)} points; P2, CT, SUB grounded)"]
    text = "\n".join(lines) + "\n"
    rep = Path(args.report)
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(text)
    return text


def report(args) -> str:
    ntwk = fg.read_touchstone(args.touchstone)
    z3 = fg.z_at(ntwk, args.frequency)
    zl = parse_load(args.load)
    _, lines = termination_lines(z3, args.frequency, args.source_ohm, zl,
                                 f"at {args.frequency / 1e9:g} GHz, from {args.touchstone}")
    z2 = fg.differential_two_port(z3)
    kr, mag = fg.max_gain(z2)
    lines.append(f"  differential two-port: K {kr:.3f}, maximum available gain {10 * math.log10(mag):.3f} dB")
    return "\n".join(lines) + "\n"


def coilcheck(args) -> str:
    from .coil import coil_q_lines
    return "\n".join(coil_q_lines(Path(args.netlist), args.frequency)) + "\n"


def combine(args) -> str:
    texts = []
    for path in (args.nom, args.high, args.low):
        try:
            texts.append(Path(path).read_text())
        except OSError as exc:
            raise BalunError(f"cannot read {path}: {exc.strerror}") from exc
    command = "python3 -m balun combine " + " ".join(
        f"--{name} {shlex.quote(path)}" for name, path in (("nom", args.nom), ("high", args.high), ("low", args.low)))
    text = combine_corners(*texts, command)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return f"{args.out}: {sum(1 for ln in text.splitlines() if '?' in ln)} values chosen by metal_rc\n"


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python3 -m balun", description="skobal_balun lumped model tool")
    sub = ap.add_subparsers(dest="cmd", required=True)
    gen = sub.add_parser("generate", help="netlist, report and Touchstone from a geometry and the kit")
    gen.add_argument("--geometry", required=True)
    gen.add_argument("--kit", required=True)
    gen.add_argument("--out", required=True)
    gen.add_argument("--report", required=True)
    gen.add_argument("--touchstone", required=True)
    gen.add_argument("--corner", default="nom", help="RC corner: nom, high or low (Magic variants)")
    gen.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    gen.add_argument("--source-ohm", type=float, default=50.0)
    gen.add_argument("--load", default="100", help="per secondary end, to ground, e.g. 100 or 40-90j")
    rep = sub.add_parser("report", help="terminated figures from a three-port Touchstone file")
    rep.add_argument("--touchstone", required=True)
    rep.add_argument("--frequency", type=float, default=2.44e9)
    rep.add_argument("--source-ohm", type=float, default=50.0)
    rep.add_argument("--load", default="100")
    coil = sub.add_parser("coilcheck", help="ngspice Q of the hand-written coil models")
    coil.add_argument("--netlist", default="ip/skobal_coil.spice")
    coil.add_argument("--frequency", type=float, default=2.44e9)
    comb = sub.add_parser("combine", help="the nom, high and low netlists in one subcircuit, chosen by metal_rc")
    comb.add_argument("--nom", required=True)
    comb.add_argument("--high", required=True)
    comb.add_argument("--low", required=True)
    comb.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    args.argv = argv
    try:
        text = {"generate": generate, "report": report, "coilcheck": coilcheck,
                "combine": combine}[args.cmd](args)
    except BalunError as exc:
        print(f"balun: error: {exc}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0
