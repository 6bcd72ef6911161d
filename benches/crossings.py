"""Short benches at the crossings, outside CI.

    python3 benches/crossings.py [--only BENCH,...] [--jobs N] [--dry-run]
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "crossings")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")

# name: process, vdd, temp, res and cap, metal_rc
CROSSINGS = {
    "ss_hv_cold": ("ss", 1.98, -40, "high", 1),
    "ff_lv_hot": ("ff", 1.62, 85, "low", -1),
    "ff_lv_cold": ("ff", 1.62, -40, "low", -1),
    "fs_lv_cold": ("fs", 1.62, -40, None, 0),
    "fs_lv_hot": ("fs", 1.62, 85, None, 0),
    "sf_lv_cold": ("sf", 1.62, -40, None, 0),
    "sf_lv_hot": ("sf", 1.62, 85, None, 0),
    "ff_rchi_lv_hot": ("ff", 1.62, 85, "high", 1),
    "ff_rchi_hv_hot": ("ff", 1.98, 85, "high", 1),
    "ff_rchi_lv_cold": ("ff", 1.62, -40, "high", 1),
    "ss_rclo_lv_cold": ("ss", 1.62, -40, "low", -1),
    "ss_rclo_lv_hot": ("ss", 1.62, 85, "low", -1),
    "ss_rclo_hv_hot": ("ss", 1.98, 85, "low", -1),
}

SUPPLY_CROSSINGS = ["ss_hv_cold", "ff_lv_hot", "ff_lv_cold", "fs_lv_cold", "fs_lv_hot",
                    "sf_lv_cold", "sf_lv_hot"]

# each bench at the supply crossings and at its own worst case of the two wiring crossings
PLAN = {
    "rf": SUPPLY_CROSSINGS + ["ff_rchi_lv_hot", "ss_rclo_lv_hot"],
    "noise": SUPPLY_CROSSINGS + ["ff_rchi_lv_hot", "ss_rclo_lv_hot"],
    "loop": SUPPLY_CROSSINGS + ["ff_rchi_hv_hot", "ss_rclo_lv_cold"],
    "startup": SUPPLY_CROSSINGS + ["ff_rchi_hv_hot", "ss_rclo_lv_cold"],
    "por_trip": SUPPLY_CROSSINGS + ["ff_rchi_lv_hot", "ss_rclo_lv_cold"],
    "linereg": SUPPLY_CROSSINGS + ["ff_rchi_lv_cold", "ss_rclo_lv_cold"],
    "servo_step": SUPPLY_CROSSINGS + ["ff_rchi_lv_cold", "ss_rclo_lv_cold"],
    "sleep": SUPPLY_CROSSINGS + ["ff_rchi_hv_hot", "ss_rclo_hv_hot"],
    "whole": SUPPLY_CROSSINGS + ["ff_rchi_lv_cold", "ss_rclo_lv_cold"],
}


def load(path):
    with open(os.path.join(ROOT, path), "rb") as f:
        return tomllib.load(f)


def value(v):
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, list):
        return "[" + ", ".join(value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {value(x)}" for k, x in v.items()) + "}"
    return repr(v)


def table(name, entry):
    lines = [f"[[{name}]]"]
    lines += [f"{k} = {value(v)}" for k, v in entry.items()]
    return "\n".join(lines) + "\n"


def configuration(chosen):
    project = load("signoff/skobal.toml")
    limits = load(project["include"])
    benches = {b["name"]: b for b in project["bench"]}
    missing = [b for b in chosen if b not in benches]
    if missing:
        raise SystemExit(f"crossings: bench not in signoff/skobal.toml: {', '.join(missing)}")

    out = ['kind = "models"', f'kit = {value(limits["kit"])}', "",
           "[models]", 'no_liberty = "crossings only, run by signoff sim"', "",
           "[library]"]
    out += [f"{k} = {value(v)}" for k, v in project["library"].items()]
    out.append("")
    for cell in project.get("cell", []):
        out.append(table("cell", cell))
    out += ["[spice]"] + [f"{k} = {value(v)}" for k, v in project.get("spice", {}).items()] + [""]

    for name, (process, vdd, temp, rescap, metal_rc) in CROSSINGS.items():
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if rescap:
            corner.update(res=rescap, cap=rescap)
        corner["params"] = {"metal_rc": metal_rc}
        out.append(table("corner", corner))
    for name in chosen:
        out.append(table("bench", benches[name]))

    # rows of named corners and mismatch rows stay out
    for row in limits.get("spec", []) + project.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench in chosen and "corners" not in row and "samples" not in row:
            out.append(table("spec", row))
    return "\n".join(out)


def figures(folder):
    found = []
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path) as f:
            for line in f:
                match = FIGURE.match(line.strip())
                if match:
                    found.append((match[1], match[2]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", default="", help="benches, with commas between them")
    parser.add_argument("--jobs", default="2", help="simulations at once")
    parser.add_argument("--dry-run", action="store_true")
    args = parser.parse_args()
    os.chdir(ROOT)
    chosen = [b for b in args.only.split(",") if b] or list(PLAN)
    unknown = [b for b in chosen if b not in PLAN]
    if unknown:
        raise SystemExit(f"crossings: no plan for bench {', '.join(unknown)}")
    os.makedirs(OUT, exist_ok=True)
    config = os.path.join(OUT, "crossings.toml")
    with open(config, "w") as f:
        f.write(configuration(chosen))
    subprocess.run(["signoff", "validate", config], check=True)

    failed = []
    for bench in chosen:
        command = ["signoff", "sim", config, bench, "--corner", ",".join(PLAN[bench]),
                   "--samples", "0", "-j", args.jobs, "--out", os.path.join(OUT, bench)]
        print(" ".join(command), flush=True)
        if args.dry_run:
            continue
        if subprocess.run(command).returncode != 0:
            failed.append(bench)

    # every figure printed, one line a bench, corner and figure
    with open(os.path.join(OUT, "figures.csv"), "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench in chosen:
            for corner in PLAN[bench]:
                for name, number in figures(os.path.join(OUT, bench, "spec", bench, corner)):
                    writer.writerow([bench, corner, name, number])
    if failed:
        print(f"crossings: signoff sim exited non-zero (a row missed or a run failed) for {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
