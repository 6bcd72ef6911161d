#!/usr/bin/env python3
"""The datasheet's plots and figures at tt, extracted core and schematic.

    python3 doc/plots.py [--reuse]
"""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from balun import figures as fg  # noqa: E402
from balun.coil import one_port_z  # noqa: E402
from balun.errors import BalunError  # noqa: E402
from balun.geometry import load_geometry  # noqa: E402
from balun.kit import read_inductor_substrate, read_metal_stack  # noqa: E402
from balun.loss import differential_load, operating, q_factor, terminated  # noqa: E402
from balun.model import build_circuit, build_parts, set_q, winding_q  # noqa: E402
from balun.network import z_matrix  # noqa: E402
from meas import noise, rf  # noqa: E402
from meas.data import MeasurementError, at, read_columns  # noqa: E402
from meas.deck import assemble, cells_view  # noqa: E402

F0 = 2.44e9
CORNER = "tt"
METAL_RC = 0
BALUN_PORTS = ("P1", "S1", "S2", "CT")
PLOT_PX = (640, 360)
EMF = 2.0                   # the band deck's source, through 50 ohm
LS_K = 0.58


def signoff_sim(bench, out, schematic, reuse):
    run = out / bench / "spec" / bench / CORNER
    if reuse and (run / "run.sp").is_file():
        return run
    cmd = ["signoff", "sim", "signoff/skobal.toml", bench, "--corner", CORNER, "--samples", "0",
           "-j", "1", "--out", str(out / bench)]
    if schematic:
        cmd.append("--schematic")
    print("$", " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}.log").write_text(proc.stdout + proc.stderr)
    print(proc.stdout.splitlines()[0] if proc.stdout else "", f"(exit {proc.returncode})", flush=True)
    if not (run / "run.sp").is_file():
        raise MeasurementError(f"signoff sim {bench} left no run in {run} (exit {proc.returncode})")
    return run


def run_band(rf_run, out, reuse):
    folder = out / "band"
    if reuse and (folder / "band_noise.txt").is_file():
        return folder
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("band_ac.txt", "band_noise.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "band.sp").write_text(assemble(rf_run / "run.sp", ROOT / "benches" / "band.sp"))
    print(f"$ ngspice -b {folder / 'band.sp'}", flush=True)
    # signoff's own ngspice start-up file (hsa compatibility, one thread)
    init = out / "rf" / "spice"
    if not (init / ".spiceinit").is_file():
        raise MeasurementError(f"{init}: no .spiceinit from signoff")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init))
    proc = subprocess.run(["ngspice", "-b", "band.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env=env)
    (folder / "band.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise MeasurementError(f"ngspice failed on the band deck (exit {proc.returncode}, {folder / 'band.log'})")
    return folder


def bench_figures(run):
    figures = {}
    for line in (run / "post.log").read_text().splitlines() if (run / "post.log").is_file() else []:
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    if not figures:
        raise MeasurementError(f"{run}: no figures in post.log")
    return figures


def balun_circuit():
    geometry = load_geometry(ROOT / "balun" / "geometry.toml")
    stack = read_metal_stack("sky130A", "nom")
    parts = build_parts(geometry, stack, read_inductor_substrate("sky130A").tau_s)
    rq, _, _ = set_q(parts, geometry.q_target, geometry.f0)
    return build_circuit(parts, rq)


def coil_figures(circuit):
    rows = []
    for which, name in (("P", "balun primary (P1 to P2, P2 and CT grounded)"),
                        ("S", "balun secondary (S1 to S2, S2 and P2 grounded, P1 and CT open)")):
        series = float(winding_q(circuit, F0, which, series=True)[0])
        whole = float(winding_q(circuit, F0, which)[0])
        rows.append((name, series, whole))
    netlist = ROOT / "ip" / "skobal_coil.spice"
    # each half's series R is 2 pi f L / 10, so the pair end to end has 10 (1 + K) with R and L alone
    cases = [("load coil Ld, 5 nH (VDDRF end grounded)", "X1 a 0 0 skobal_coil L=5n", 10.0),
             ("source coil Ls, one half (CT grounded)", f"X1 a b 0 0 skobal_coil_ct L=0.8n K={LS_K}", 10.0),
             ("source coil Ls, end to end (CT open)", f"X1 a 0 c 0 skobal_coil_ct L=0.8n K={LS_K}",
              10.0 * (1 + LS_K))]
    for name, instance, series in cases:
        z = one_port_z(netlist, instance, "a", F0, METAL_RC)
        rows.append((name, series, q_factor(z)))
    return rows


def balun_losses(circuit, ac):
    f = ac["freq"]
    z4 = z_matrix(circuit, [F0], BALUN_PORTS, ("P2", "SUB"))[0]
    y4 = np.linalg.inv(z4)
    v = np.array([at(f, ac[name], F0) for name in ("v(rfin)", "v(x1.inp)", "v(x1.inn)", "v(x1.ct)")])
    live = operating(y4, v, inputs=[0], outputs=[1, 2, 3])
    zd = differential_load(v[1], v[2], -live["i"][1], -live["i"][2])
    p_avail = EMF ** 2 / (8 * 50.0)
    front = dict(zd=zd, zin=v[0] / live["i"][0], dissipative_db=live["dissipative_db"],
                 transducer_db=10 * math.log10(p_avail / live["p_out"]))

    z3 = fg.z_at(fg.read_touchstone(ROOT / "build" / "balun" / "skobal_balun.s3p"), F0)
    rows = []
    for name, load in (("LNA input, Zd / 2 per side", zd / 2), ("50 ohm at every port", 50.0),
                       ("200 ohm differential, 100 ohm per side", 100.0)):
        t = terminated(z3, 50.0, [load, load])
        rows.append((name, t["dissipative_db"], t["transducer_db"], t["zin"]))
    return front, rows


def style(ax, xlabel, ylabel):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, color="0.85")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Description": "generated by doc/plots.py (make plots)"})
    plt.close(fig)
    size = path.stat().st_size
    if size > 150_000:
        raise MeasurementError(f"{path}: {size} bytes, over 150 kB")
    print(f"{path.relative_to(ROOT)}: {size // 1024} kB")


VIEWS = ("extracted", "schematic")
DASH = {"extracted": "-", "schematic": "--"}


def figure(height=1.0):
    return plt.subplots(figsize=(PLOT_PX[0] / 100, height * PLOT_PX[1] / 100))


def plot_rf(data, path):
    fig, ax = figure()
    for view, d in data.items():
        f = d["ac"]["freq"] / 1e9
        ax.plot(f, d["gain"], color="tab:blue", ls=DASH[view], label=f"gain, {view}")
        ax.plot(f, d["s11"], color="tab:red", ls=DASH[view], label=f"S11, {view}")
    ax.axvspan(2.40, 2.48, color="0.92")
    ax.axhline(12, color="tab:blue", ls=":", lw=1)
    ax.axhline(-8, color="tab:red", ls=":", lw=1)
    style(ax, "frequency (GHz)", "dB")
    ax.set_title("gain and S11, tt", fontsize=10)
    ax.legend(loc="center right", fontsize=8)
    save(fig, path)


def plot_nf(data, path):
    fig, ax = figure()
    for view, d in data.items():
        ax.plot(d["noise"]["freq"] / 1e9, d["nf"], color="tab:green", ls=DASH[view], label=view)
    ax.axvspan(2.40, 2.48, color="0.92")
    ax.axhline(6, color="tab:green", ls=":", lw=1)
    style(ax, "frequency (GHz)", "noise figure (dB)")
    ax.set_ylim(0, 7)
    ax.set_title("noise figure, balun included, tt", fontsize=10)
    ax.legend(loc="lower right", fontsize=8)
    save(fig, path)


def first_wake(whole, vdd=1.8):
    t, v = read_columns(whole / "whole.txt", ["v(en)", "v(ready)", "i_lna"])
    rise = np.nonzero((v["v(en)"][:-1] < vdd / 2) & (v["v(en)"][1:] >= vdd / 2))[0]
    if rise.size == 0:
        raise MeasurementError(f"{whole}: EN never rises")
    t0 = t[rise[0]]
    sel = (t >= t0 - 50e-9) & (t <= t0 + 600e-9)
    return (t[sel] - t0) * 1e9, {name: values[sel] for name, values in v.items()}


def plot_wake(data, path):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(PLOT_PX[0] / 100, 1.3 * PLOT_PX[1] / 100),
                                      gridspec_kw=dict(height_ratios=[1, 2]))
    for view, d in data.items():
        ts, v = d["wake"]
        if view == VIEWS[0]:
            top.plot(ts, v["v(en)"], color="tab:gray", label="EN")
        top.plot(ts, v["v(ready)"], color="tab:orange", ls=DASH[view], label=f"READY, {view}")
        bottom.plot(ts, v["i_lna"] * 1e3, color="tab:blue", ls=DASH[view], label=view)
    style(top, "", "V")
    top.legend(loc="center right", fontsize=7)
    style(bottom, "time from EN rising (ns)", "LNA current (mA)")
    bottom.legend(loc="center right", fontsize=8)
    top.set_title("wake-up from sleep, whole circuit, tt", fontsize=10)
    save(fig, path)


def fmt_z(z):
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm"


def view_data(view, out, reuse):
    schematic = view == "schematic"
    folder = out / view
    folder.mkdir(parents=True, exist_ok=True)
    runs = {b: signoff_sim(b, folder, schematic, reuse) for b in ("rf", "noise", "whole")}
    for bench, run in runs.items():
        seen = cells_view((run / "cells.spice").read_text())
        if seen != view:
            raise MeasurementError(f"{run}: the core is the {seen} view, expected {view}")
    band = run_band(runs["rf"], folder, reuse)
    f_ac, ac = read_columns(band / "band_ac.txt",
                            ["v(rfin)", "v(outp)", "v(outn)", "v(x1.inp)", "v(x1.inn)", "v(x1.ct)"],
                            complex_=True)
    ac["freq"] = f_ac
    f_nz, nz = read_columns(band / "band_noise.txt", ["inoise_spectrum"])
    nz["freq"] = f_nz
    return dict(runs=runs, ac=ac, noise=nz, gain=rf.gain_db(ac["v(outp)"], ac["v(outn)"]),
                s11=rf.s11_db(ac["v(rfin)"]), nf=noise.nf_db(nz["inoise_spectrum"]),
                wake=first_wake(runs["whole"]))


def view_lines(view, d, circuit):
    f_ac, f_nz = d["ac"]["freq"], d["noise"]["freq"]
    gain, s11, nf = d["gain"], d["s11"], d["nf"]
    rf_fig, nf_fig, wake_fig = (bench_figures(d["runs"][b]) for b in ("rf", "noise", "whole"))
    band = (f_ac >= 2.40e9 * (1 - 1e-9)) & (f_ac <= 2.48e9 * (1 + 1e-9))
    checks = [("gain_db at 2.44 GHz", float(at(f_ac, gain, F0)), rf_fig["gain_db"]),
              ("s11_db, 2.40 to 2.48 GHz", float(np.max(s11[band])), rf_fig["s11_db"]),
              ("nf_db at 2.44 GHz", float(at(f_nz, nf, F0)), nf_fig["nf_db"])]
    lines = [f"{view} core, tt; band deck against the signoff benches:"]
    for name, mine, theirs in checks:
        lines.append(f"  {name}: band {mine:.3f}, bench {theirs:.3f}")
        if abs(mine - theirs) > 0.05:
            raise MeasurementError(f"{view}: the band deck gives {name} {mine:.3f}, the bench {theirs:.3f}")
    k = int(np.argmin(nf))
    lines.append(f"  2.3 to 2.6 GHz: gain {gain.min():.2f} to {gain.max():.2f} dB, S11 {s11.min():.2f} to "
                 f"{s11.max():.2f} dB, NF {nf[k]:.2f} dB at {f_nz[k] / 1e9:.3f} GHz to {nf.max():.2f} dB")
    lines.append(f"  whole: t_wake_ns {wake_fig['t_wake_ns']:.1f}, t_settle_ns {wake_fig['t_settle_ns']:.1f}, "
                 f"ready_margin_ns {wake_fig['ready_margin_ns']:.1f}, i_lna_ma {wake_fig['i_lna_ma']:.3f}")
    front, rows = balun_losses(circuit, d["ac"])
    lines.append(f"  balun at {F0 / 1e9:g} GHz, LNA differential input impedance {fmt_z(front['zd'])}")
    lines.append(f"  in the front end: dissipative {front['dissipative_db']:.3f} dB; from the 50 ohm source's "
                 f"available power, Cp and mismatch included, {front['transducer_db']:.3f} dB; into P1 "
                 f"{fmt_z(front['zin'])}")
    for name, diss, trans, zin in rows:
        lines.append(f"  {name}, CT grounded, 50 ohm source: dissipative {diss:.3f} dB, transducer "
                     f"{trans:.3f} dB, input impedance {fmt_z(zin)}")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--reuse", action="store_true", help="keep runs already in build/plots")
    args = ap.parse_args()
    out = ROOT / "build" / "plots"
    out.mkdir(parents=True, exist_ok=True)

    try:
        data = {view: view_data(view, out, args.reuse) for view in VIEWS}
        doc = ROOT / "doc"
        plot_rf(data, doc / "skobal_rf.png")
        plot_nf(data, doc / "skobal_nf.png")
        plot_wake(data, doc / "skobal_wake.png")

        circuit = balun_circuit()
        lines = ["datasheet figures (doc/plots.py)"]
        for view in VIEWS:
            lines += view_lines(view, data[view], circuit)
        lines.append(f"coil Q at {F0 / 1e9:g} GHz (series R and L / one-port with capacitors and substrate), "
                     "wiring corner nom:")
        for name, series, whole in coil_figures(circuit):
            lines.append(f"  {name}: {series:.2f} / {whole:.2f}")
    except (MeasurementError, BalunError, OSError, subprocess.TimeoutExpired) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (out / "figures.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
