import os
import re
import sys

from .data import MeasurementError

ROUTE_LOG = os.path.join("logs", "sky130hd", "skobal_seq", "base", "5_2_route.log")
CORNERS = ("slow", "fast")

_NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasurementError(f"{path}: cannot read the report ({e.strerror})") from None


def sections(text, path):
    """Split a session log at its '== name' markers; the last must be '== end'."""
    found = {}
    name = None
    for line in text.splitlines():
        mark = re.match(r"^== (\w+)\s*$", line)
        if mark:
            name = mark.group(1)
            if name in found:
                raise MeasurementError(f"{path}: section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if name != "end":
        raise MeasurementError(f"{path}: the session ended before '== end' (last section {name})")
    return found


def route_violations(text, path="route log"):
    """Violations left by the last pass of detailed routing."""
    counts = []
    complete = False
    for line in text.splitlines():
        if "Number of violations" in line:
            m = re.search(r"Number of violations = (\d+)\.?\s*$", line)
            if not m:
                raise MeasurementError(f"{path}: unparsed line: {line.strip()}")
            counts.append(int(m.group(1)))
            complete = False
        elif "Complete detail routing" in line:
            complete = True
    if not counts:
        raise MeasurementError(f"{path}: no violation count from detailed routing")
    if not complete:
        raise MeasurementError(f"{path}: detailed routing did not complete after its last count")
    return counts[-1]


def antenna_violations(text, path="antenna log"):
    """The larger of check_antennas' net and pin counts."""
    lines = sections(text, path).get("antenna")
    if lines is None:
        raise MeasurementError(f"{path}: no antenna section")
    counts = {}
    for line in lines:
        if "ANT-" not in line:
            continue
        m = re.search(r"Found (\d+) (net|pin) violations\.?\s*$", line)
        if not m:
            raise MeasurementError(f"{path}: unparsed line: {line.strip()}")
        if m.group(2) in counts:
            raise MeasurementError(f"{path}: two {m.group(2)} counts")
        counts[m.group(2)] = int(m.group(1))
    for kind in ("net", "pin"):
        if kind not in counts:
            raise MeasurementError(f"{path}: no {kind} violation count from check_antennas")
    return max(counts.values())


def worst_slack(lines, what, path):
    """Least slack over every path that report_checks printed."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        m = re.match(rf"^\s*{_NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", line)
        if not m:
            raise MeasurementError(f"{path}: unparsed {what} line: {line.strip()}")
        value = float(m.group(1))
        if (value < 0) != (m.group(2) == "VIOLATED"):
            raise MeasurementError(f"{path}: {what} slack {value} disagrees with its verdict {m.group(2)}")
        slacks.append(value)
    if not slacks:
        raise MeasurementError(f"{path}: no {what} paths reported")
    return min(slacks)


def annotation_counts(lines, path):
    """Driver pins that report_parasitic_annotation lists under each count; every count must
    list as many pins as it gives."""
    counts = {}
    kind = None
    for line in lines:
        if not line.strip():
            continue
        m = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.?\s*$", line.strip())
        if m:
            kind = m.group(2)
            if kind in counts:
                raise MeasurementError(f"{path}: two counts of {kind} drivers")
            counts[kind] = (int(m.group(1)), [])
        elif kind is not None and line.startswith(" "):
            counts[kind][1].append(line.strip().replace("\\", ""))
        else:
            raise MeasurementError(f"{path}: unparsed annotation line: {line.strip()}")
    pins = {}
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise MeasurementError(f"{path}: no count of {kind} drivers")
        number, named = counts[kind]
        if number != len(named):
            raise MeasurementError(f"{path}: parasitics missing: Found {number} {kind} drivers, "
                                   f"{len(named)} of them named")
        pins[kind] = named
    return pins


def corner_slacks(text, path="timing log"):
    """(setup, hold) worst slacks in ns from one corner's session."""
    found = sections(text, path)
    for name in ("constraints", "electrical", "setup", "hold"):
        if name not in found:
            raise MeasurementError(f"{path}: no {name} section")

    # every driver annotated, except outputs that drive nothing
    for name in ("annotation", "floating"):
        if name not in found:
            raise MeasurementError(f"{path}: no {name} section")
    unannotated = annotation_counts(found["annotation"], path)
    floating = set()
    for line in found["floating"]:
        if not line.strip():
            continue
        m = re.match(r"^no load: (\S+)\s*$", line)
        if not m:
            raise MeasurementError(f"{path}: unparsed floating line: {line.strip()}")
        floating.add(m.group(1))
    if unannotated["partially unannotated"]:
        raise MeasurementError(f"{path}: parasitics missing: {len(unannotated['partially unannotated'])}"
                               f" partially unannotated drivers")
    loaded = [pin for pin in unannotated["unannotated"] if pin not in floating]
    if loaded:
        raise MeasurementError(f"{path}: parasitics missing: {len(loaded)} unannotated drivers with loads"
                               f" ({', '.join(loaded[:5])})")

    # both print nothing on a clean design
    for name, tool in (("constraints", "check_setup"), ("electrical", "report_check_types")):
        lines = [ln.strip() for ln in found[name] if ln.strip()]
        if lines:
            raise MeasurementError(f"{path}: {tool} reports: {lines[0]}")

    return worst_slack(found["setup"], "setup", path), worst_slack(found["hold"], "hold", path)


def figures(work):
    out = {}
    path = os.path.join(work, ROUTE_LOG)
    out["route_violations"] = route_violations(_read(path), path)
    path = os.path.join(work, "antenna.log")
    out["antenna_violations"] = antenna_violations(_read(path), path)
    for corner in CORNERS:
        path = os.path.join(work, f"sta_{corner}.log")
        setup, hold = corner_slacks(_read(path), path)
        out[f"setup_slack_{corner}_ns"] = setup
        out[f"hold_slack_{corner}_ns"] = hold
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meas.flow WORK_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except MeasurementError as e:
        print(f"meas.flow: {e}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
