#!/usr/bin/env python3
"""Input P1dB at 2.44 GHz, outside CI.

    python3 benches/p1db.py [--corner tt,ss_cold] [--extracted] [--low-gain]
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.data import MeasurementError  # noqa: E402
from meas.deck import assemble  # noqa: E402

OUT = ROOT / "build" / "p1db"


def run(cmd, cwd, log, env=None):
    print("$", " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env, timeout=1800)
    log.write_text(proc.stdout + proc.stderr)
    return proc


def corner_figures(corner, schematic, low_gain):
    out = OUT / (f"{corner}_low_gain" if low_gain else corner)
    out.mkdir(parents=True, exist_ok=True)

    # the rf bench gives the corner header, the cells and signoff's ngspice start-up file
    cmd = ["signoff", "sim", "signoff/skobal.toml", "rf", "--corner", corner, "--samples", "0",
           "-j", "1", "--out", str(out / "rf")]
    if schematic:
        cmd.append("--schematic")
    run(cmd, ROOT, out / "rf.log")
    rf_run = out / "rf" / "spec" / "rf" / corner
    init = out / "rf" / "spice"
    if not (rf_run / "run.sp").is_file() or not (init / ".spiceinit").is_file():
        raise MeasurementError(f"signoff sim rf left no run in {rf_run}")

    deck = out / "deck"
    deck.mkdir(exist_ok=True)
    for old in deck.glob("p1db_*"):
        old.unlink()
    text = assemble(rf_run / "run.sp", ROOT / "benches" / "p1db.sp")
    if low_gain:
        # the deck's own .param low_gain = 0 would otherwise hold
        text = re.sub(r"^\.end\s*$", ".param low_gain=1\n.end", text, flags=re.M)
    (deck / "p1db.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init))
    proc = run(["ngspice", "-b", "p1db.sp"], deck, deck / "p1db.log", env)
    if proc.returncode != 0:
        raise MeasurementError(f"ngspice failed on the p1db deck (exit {proc.returncode}, {deck / 'p1db.log'})")

    proc = subprocess.run([sys.executable, "-m", "meas.post", "p1db", str(deck)], cwd=ROOT,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise MeasurementError(proc.stderr.strip())
    return proc.stdout


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt,ss_cold")
    ap.add_argument("--extracted", action="store_true", help="the drawn core as extracted, not its schematic")
    ap.add_argument("--low-gain", action="store_true", help="LOW_GAIN_EN high")
    args = ap.parse_args()
    view = "extracted" if args.extracted else "schematic"
    if args.low_gain:
        view += ", low gain"
    lines = []
    try:
        for corner in args.corner.split(","):
            for line in corner_figures(corner, not args.extracted, args.low_gain).splitlines():
                lines.append(f"{corner} {view}: {line}")
                print(lines[-1], flush=True)
    except MeasurementError as e:
        print(f"p1db: {e}", file=sys.stderr)
        return 1
    name = ("extracted" if args.extracted else "schematic") + ("_low_gain" if args.low_gain else "")
    (OUT / f"figures_{name}.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
