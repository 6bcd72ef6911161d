"""The model bench: block simulations at the corner give the model's parameters; the model then
wakes with the sequencer's RTL and is compared with a transistor wake of the whole circuit.

    python3 benches/model.py            under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import mode, model  # noqa: E402
from meas.data import MeasurementError, read_columns  # noqa: E402

# the netlist from signoff holds these; the decks' own copies are dropped
CELL_FILES = {"skobal_core.spice", "skobal_opamp.spice", "skobal_ref.spice", "skobal_por.spice"}
# (run, deck, low_gain, low_power), the longest first, four at a time
RUNS = [("model_core", "model_core", 0, 0), ("whole", "whole", 0, 0), ("mode_change", "mode_change", 0, 0),
        ("two_tone_lp", "two_tone", 0, 1), ("two_tone_lg", "two_tone", 1, 0), ("two_tone", "two_tone", 0, 0),
        ("servo_dc", "servo_dc", 0, 0),
        ("startup", "startup", 0, 0), ("loop", "loop", 0, 0), ("rf", "rf", 0, 0), ("noise", "noise", 0, 0)]
# the rf bench raises LOW_GAIN in each of its runs, so it runs once more, in LOW_POWER
RUNS += [("rf_lp", "rf", *model.MODES["lp"])]
RUNS += [(f"noise_{tag}", "noise", *pins) for tag, pins in model.MODES.items()]
POSTED = {"mode_change", "whole", "two_tone", "loop", "servo_dc", "rf", "noise"}
MODE_LINE = ".param low_gain = 0 low_power = 0"
JOBS = 4


def deck(name, run_dir, header, netlist, low_gain=0, low_power=0):
    """The bench's deck with signoff's header and netlist in place of the cells' files, and the
    mode pins set in its own .param line."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as f:
        lines = f.read().splitlines()
    if (low_gain or low_power) and lines.count(MODE_LINE) != 1:
        raise MeasurementError(f"{name}.sp has no line '{MODE_LINE}' to set the mode in")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line == MODE_LINE:
            line = f".param low_gain = {low_gain} low_power = {low_power}"
        m = re.match(r"\s*\.include\s+\.\./ip/(\S+)\s*$", line, re.I)
        if m and m.group(1) in CELL_FILES:
            continue
        if m:
            line = f".include {ip_copy(m.group(1), run_dir)}"
        out.append(line)
    path = os.path.join(run_dir, "run.sp")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    # the kit's models need ngspice's HSPICE-compatible reading, as in signoff's own runs
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    return path


def ip_copy(name, run_dir):
    """A block's file with $ROOT and $PDK_ROOT written in, as signoff does for its own decks."""
    with open(os.path.join(ROOT, "ip", name)) as f:
        text = f.read().replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    path = os.path.join(run_dir, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def simulate(run, top, header, netlist):
    name, bench, low_gain, low_power = run
    run_dir = os.path.join(top, name)
    os.makedirs(run_dir, exist_ok=True)
    path = deck(bench, run_dir, header, netlist, low_gain, low_power)
    with open(os.path.join(run_dir, "run.log"), "w") as log:
        env = dict(os.environ, SPICE_USERINIT_DIR=run_dir)
        rc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    with open(os.path.join(run_dir, "run.log")) as f:
        text = f.read()
    if rc != 0 or re.search(r"^(Error|ERROR)", text, re.M):
        raise MeasurementError(f"{name}: ngspice failed (exit {rc}); see {run_dir}/run.log")
    if bench in POSTED:
        with open(os.path.join(run_dir, "post.log"), "w") as log:
            rc = subprocess.run([sys.executable, "-m", "meas.post", bench, run_dir], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise MeasurementError(f"{name}: its figures could not be read; see {run_dir}/post.log")
    return name


def run_model(top, params):
    build = os.path.join(top, "model")
    os.makedirs(build, exist_ok=True)
    vvp = os.path.join(build, "tb_model_wake.vvp")
    sources = [os.path.join(ROOT, p) for p in
               ("rtl/skobal_seq.sv", "model/skobal_afe_model.sv", "model/tb_model_wake.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", vvp, *sources], check=True)
    wave = os.path.join(build, "model_wake.txt")
    res = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}", f"+out={wave}"],
                         capture_output=True, text=True)
    with open(os.path.join(build, "vvp.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0:
        raise MeasurementError(f"the model did not run: {res.stdout[-300:]}{res.stderr[-300:]}")
    rf = model.printed(res.stdout, ["gain_at_ready_db", "nf_at_ready_db"])
    t, v = read_columns(wave, ["v(en)", "v(ready)", "i_lna"])
    figures = model.whole_wake(t, v["v(en)"], v["v(ready)"], v["i_lna"], 1.0)
    figures["gain_db"] = rf["gain_at_ready_db"]
    figures["nf_db"] = rf["nf_at_ready_db"]
    return figures


def run_model_mode(top, params):
    """The model through the mode_change bench's changes: each change's figures."""
    build = os.path.join(top, "model")
    os.makedirs(build, exist_ok=True)
    vvp = os.path.join(build, "tb_model_mode.vvp")
    sources = [os.path.join(ROOT, p) for p in
               ("rtl/skobal_seq.sv", "model/skobal_afe_model.sv", "model/tb_model_mode.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", vvp, *sources], check=True)
    wave = os.path.join(build, "model_mode.txt")
    res = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}", f"+out={wave}"],
                         capture_output=True, text=True)
    with open(os.path.join(build, "vvp_mode.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0:
        raise MeasurementError(f"the model did not run the mode changes: {res.stdout[-300:]}{res.stderr[-300:]}")
    t, v = read_columns(wave, ["v(en)", "v(lp)", "v(lg)", "v(ready)", "i_lna"])
    return mode.after_wake(t, v["v(en)"], v["v(lp)"], v["v(lg)"], v["v(ready)"], v["i_lna"], 1.0)


def main():
    top = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
        raise MeasurementError("ngspice and iverilog are both needed")

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for job in [pool.submit(simulate, r, top, header, netlist) for r in RUNS]:
            job.result()

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    p = model.params(top)
    params = os.path.join(top, "params.txt")
    model.write_params(p, params, f"benches/model.py at corner {corner}")
    mod = run_model(top, params)
    mod_mode = run_model_mode(top, params)
    with open(os.path.join(top, "mode_change", "post.log")) as f:
        tr_mode = model.printed(f.read(), [f"t_settle_{n}_ns" for n in ("lp", "normal")])
    tr_mode = {n: {"t_settle_ns": tr_mode[f"t_settle_{n}_ns"]} for n in ("lp", "normal")}
    with open(os.path.join(top, "whole", "post.log")) as f:
        tr = model.printed(f.read(), ["t_wake_ns", "t_settle_ns"])

    print(f"gain_db = {mod['gain_db']:.4f}")
    print(f"nf_db = {mod['nf_db']:.4f}")
    print(f"t_settle_ns = {mod['t_settle_ns']:.2f}")
    print(f"t_wake_ns = {mod['t_wake_ns']:.2f}")
    print(f"ready_margin_ns = {mod['ready_margin_ns']:.2f}")
    print(f"t_settle_tr_ns = {tr['t_settle_ns']:.2f}")
    print(f"t_wake_tr_ns = {tr['t_wake_ns']:.2f}")
    print(f"wake_err_pct = {model.agreement_pct(mod, tr):.3f}")

    # after the LOW_POWER changes
    mode_pct, mode_ns = model.mode_errors(mod_mode, tr_mode)
    for n in ("lp", "normal"):
        print(f"t_settle_{n}_ns = {mod_mode[n]['t_settle_ns']:.2f}")
        print(f"t_settle_{n}_tr_ns = {tr_mode[n]['t_settle_ns']:.2f}")
        print(f"ready_margin_{n}_ns = {mod_mode[n]['ready_margin_ns']:.2f}")
    print(f"mode_err_pct = {mode_pct:.3f}")

    # the same file again with the model's own errors, for the sequencer's bench
    error = model.settle_error_ns(mod, tr)
    model.write_params(p, params, f"benches/model.py at corner {corner}", error, mode_ns)
    print(f"settle_err_ns = {error:.2f}")
    print(f"mode_settle_err_ns = {mode_ns:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError, subprocess.CalledProcessError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
