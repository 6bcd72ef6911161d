"""ngspice check of the hand-written coil models (ip/skobal_coil.spice): Q at 2.44 GHz.

A 1 A AC current into the driven end (the bench's outside world), SUB grounded; Q = Im Z / Re Z
of the driven end's impedance, at each wiring corner that the decks' metal_rc selects (1 high,
0 nominal, -1 low).  Judged against 10 +- 0.5: skobal_coil at its default L = 1n
(A driven, B grounded) and one half of skobal_coil_ct at its defaults (A driven, CT grounded,
B open).  Shown for information: skobal_coil at other L (the substrate shunt, about Rsub, takes
a loss that grows as (w L)^2), and the centre-tapped coil's differential pair (A driven, B
grounded, CT open), where each side sees L (1 + K).
"""

from __future__ import annotations

from pathlib import Path

from .errors import BalunError
from .spice import parse_figures, run_ngspice

Q_TARGET = 10.0
Q_TOL = 0.5
COIL_L = ("1n", "0.5n", "2n", "4n")     # the first is the default, judged
METAL_RC = {0: "nominal", 1: "high", -1: "low"}


def _deck(netlist: Path, f: float, cases, metal_rc: int) -> str:
    body, ctl = [], []
    for i, (inst, node) in enumerate(cases):
        body.append(inst.format(i=i))
        body.append(f"I{i} 0 {node.format(i=i)} dc 0 ac 1")
        ctl += [f"let z = v({node.format(i=i)})", "let q = imag(z)/real(z)", f'echo "q{i} = $&q"',
                "let l = imag(z)/(2*3.141592653589793*frequency)", f'echo "l{i} = $&l"']
    return "\n".join([f"* balun coilcheck of {netlist.name}", f".param metal_rc={metal_rc}",
                      f".include {netlist.resolve()}", *body,
                      ".control", "set num_threads=1", f"ac lin 1 {f:g} {f:g}", *ctl, ".endc", ".end", ""])


def coil_q_lines(netlist: Path, f: float = 2.44e9):
    if not netlist.is_file():
        raise BalunError(f"coil netlist {netlist} not found")
    cases, labels = [], []
    for lval in COIL_L:
        cases.append((f"XC{{i}} a{{i}} 0 0 skobal_coil L={lval}", "a{i}"))
        labels.append((f"skobal_coil L={lval}, A driven, B and SUB grounded", lval == COIL_L[0]))
    cases.append(("XC{i} a{i} b{i} 0 0 skobal_coil_ct", "a{i}"))
    labels.append(("skobal_coil_ct (L=0.8n K=0.58) one half: A driven, CT and SUB grounded, B open", True))
    cases.append(("XC{i} a{i} 0 c{i} 0 skobal_coil_ct", "a{i}"))
    labels.append(("skobal_coil_ct differential: A driven, B and SUB grounded, CT open", False))
    lines, bad = [f"ngspice .ac at {f / 1e9:g} GHz, {netlist}:"], []
    for metal_rc, corner in METAL_RC.items():
        fig = parse_figures(run_ngspice(_deck(netlist, f, cases, metal_rc)))
        lines.append(f" wiring corner {corner} (metal_rc = {metal_rc}):")
        for i, (label, judged) in enumerate(labels):
            if f"q{i}" not in fig:
                raise BalunError(f"coilcheck: ngspice printed no Q for case {i} ({label}), metal_rc {metal_rc}")
            q, l_eff = fig[f"q{i}"], fig[f"l{i}"]
            mark = ""
            if judged:
                ok = abs(q - Q_TARGET) <= Q_TOL
                mark = "  pass (10 +- 0.5)" if ok else "  FAIL (10 +- 0.5)"
                if not ok:
                    bad.append(f"{label}, {corner}")
            lines.append(f"  {label}: Q = {q:.3f}, Im Z / w = {l_eff * 1e9:.4f} nH{mark}")
    if bad:
        raise BalunError("coil Q outside 10 +- 0.5: " + "; ".join(bad) + "\n" + "\n".join(lines))
    return lines


def one_port_z(netlist: Path, instance: str, node: str, f: float = 2.44e9, metal_rc: int = 0) -> complex:
    """Impedance at `node` of one instance line of the netlist's subcircuits, from ngspice .ac."""
    if not netlist.is_file():
        raise BalunError(f"coil netlist {netlist} not found")
    deck = "\n".join([f"* balun one-port of {netlist.name}", f".param metal_rc={metal_rc}",
                      f".include {netlist.resolve()}", instance, f"Iprobe 0 {node} dc 0 ac 1",
                      ".control", "set num_threads=1", f"ac lin 1 {f:g} {f:g}",
                      f"let z = v({node})", "let zr = real(z)", "let zi = imag(z)",
                      'echo "z_re = $&zr"', 'echo "z_im = $&zi"', ".endc", ".end", ""])
    fig = parse_figures(run_ngspice(deck))
    if "z_re" not in fig or "z_im" not in fig:
        raise BalunError(f"one_port_z: ngspice printed no impedance for '{instance}'")
    return complex(fig["z_re"], fig["z_im"])
