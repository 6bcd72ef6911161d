"""Magic's capacitance of the drawn balun against its lumped model.

    python3 -m meas.drawn [EXTRACTED [MODEL]]     default: $SIGNOFF_NETLIST, ip/skobal_balun.spice
"""
import os
import re
import sys

from .data import MeasurementError

PRIMARY = ("P1", "P2")
SECONDARY = ("S1", "S2", "CT")
SUBSTRATE = ("0", "gnd", "vsubs", "sub", "untied_substrate")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


CORNER_CHOICE = re.compile(r"\{\s*metal_rc\s*>\s*0\s*\?\s*(\S+)\s*:\s*\(\s*metal_rc\s*<\s*0\s*\?\s*(\S+)"
                           r"\s*:\s*(\S+?)\s*\)\s*\}")


def _value(word):
    # a model value chosen by metal_rc: Magic's extraction is nominal, so the nominal one
    choice = CORNER_CHOICE.fullmatch(word.strip())
    if choice:
        word = choice.group(3)
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not m:
        raise MeasurementError(f"capacitor value '{word}' is not a number")
    scale = 1.0
    if m.group(2):
        if m.group(2)[0] not in UNITS:
            raise MeasurementError(f"capacitor value '{word}' has an unknown unit")
        scale = UNITS[m.group(2)[0]]
    return float(m.group(1)) * scale


def capacitors(text, subckt):
    """Every capacitor of subcircuit `subckt` as (node, node, farads), names upper-cased."""
    inside, found, out = False, False, []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"capacitor line '{line}' is short")
            value = line.split(None, 3)[3]
            if not value.startswith("{"):
                value = words[3]
            out.append((words[1].upper(), words[2].upper(), _value(value)))
    if not found:
        raise MeasurementError(f"no subcircuit {subckt} in the netlist")
    if not out:
        raise MeasurementError(f"subcircuit {subckt} holds no capacitor")
    return out


def _group(node):
    if node in PRIMARY:
        return "P"
    if node in SECONDARY:
        return "S"
    if node.lower() in SUBSTRATE:
        return "sub"
    return None


def extracted_totals(caps):
    """Primary-secondary coupling and each winding's capacitance to the substrate (F)."""
    out = {"ps": 0.0, "p_sub": 0.0, "s_sub": 0.0}
    for a, b, c in caps:
        pair = {_group(a), _group(b)}
        if pair == {"P", "S"}:
            out["ps"] += c
        elif pair == {"P", "sub"}:
            out["p_sub"] += c
        elif pair == {"S", "sub"}:
            out["s_sub"] += c
    for key, label in (("ps", "between primary and secondary"), ("p_sub", "from the primary to the substrate"),
                       ("s_sub", "from the secondary to the substrate")):
        if out[key] <= 0:
            raise MeasurementError(f"the extracted netlist has no capacitance {label}")
    return out


def model_totals(caps):
    """The model's coupling between the windings' nodes and its oxide capacitors (F)."""
    out = {"ps": 0.0, "p_sub": 0.0, "s_sub": 0.0}
    for a, b, c in caps:
        pair = {_group(a), _group(b)}
        if pair == {"P", "S"}:
            out["ps"] += c
        elif pair & {"P", "S"} and None in pair:
            # an oxide capacitor runs from a port to its substrate network's node
            out["p_sub" if "P" in pair else "s_sub"] += c
    for key in out:
        if out[key] <= 0:
            raise MeasurementError(f"the model has no capacitance for '{key}'")
    return out


def compare(extracted_text, model_text, subckt="skobal_balun"):
    ext = extracted_totals(capacitors(extracted_text, subckt))
    mod = model_totals(capacitors(model_text, subckt))
    figures = {}
    for key, name in (("ps", "cps"), ("p_sub", "cox_p"), ("s_sub", "cox_s")):
        figures[f"{name}_ff"] = ext[key] * 1e15
        figures[f"{name}_model_ff"] = mod[key] * 1e15
        figures[f"{name}_err_pct"] = abs(ext[key] - mod[key]) / mod[key] * 100
    return figures


def _read(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasurementError(f"{path}: cannot read the {what} ({e.strerror})") from None


def main(argv):
    extracted = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", "")
    model = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("ROOT", "."), "ip", "skobal_balun.spice")
    try:
        if not extracted:
            raise MeasurementError("no extracted netlist: give its path or set SIGNOFF_NETLIST")
        figures = compare(_read(extracted, "extracted netlist"), _read(model, "model"))
    except MeasurementError as e:
        print(f"meas.drawn: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
