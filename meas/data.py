"""Column files written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
import numpy as np


class MeasurementError(RuntimeError):
    """A bench output is missing, garbled or cannot give the figure."""


def read_columns(path, names, complex_=False):
    """Return (scale, {name: array}) from a wrdata file that must hold every name in `names`.

    With complex_=True each named vector is read as real and imaginary columns.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasurementError(f"{path}: cannot read bench output ({e.strerror})") from None
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    head = [h.lower() for h in lines[0].split()]
    try:
        rows = np.array([[float(t) for t in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: unparsed line in the data") from None
    if rows.ndim != 2 or rows.shape[1] != len(head):
        raise MeasurementError(f"{path}: data rows do not match the header {head}")
    scale = rows[:, 0]
    out = {}
    for name in names:
        idx = [i for i, h in enumerate(head) if i > 0 and h == name.lower()]
        if not idx:
            raise MeasurementError(f"{path}: vector {name} missing (has {sorted(set(head[1:]))})")
        if complex_:
            # a complex vector is written as two columns under its name: real, imaginary
            if len(idx) != 2 or idx[1] != idx[0] + 1:
                raise MeasurementError(f"{path}: vector {name} is not complex in this file")
            out[name] = rows[:, idx[0]] + 1j * rows[:, idx[1]]
        else:
            if len(idx) != 1:
                raise MeasurementError(f"{path}: vector {name} is complex or repeated in this file")
            out[name] = rows[:, idx[0]]
    if not np.all(np.isfinite(scale)) or any(not np.all(np.isfinite(v)) for v in out.values()):
        raise MeasurementError(f"{path}: non-finite value in the data")
    return scale, out


def at(scale, values, x, tol=1e-6):
    """The value at scale point x, which must be one of the simulated points."""
    i = int(np.argmin(np.abs(scale - x)))
    if abs(scale[i] - x) > tol * max(abs(x), 1.0):
        raise MeasurementError(f"no point at {x:g} (nearest {scale[i]:g})")
    return values[i]
