"""A plot-only deck run under the corner header and cells of a signoff run.

signoff writes each run's deck (run.sp) as its corner header, ending in `.include cells.spice`, then
the bench. The header and that cells file are kept, and the bench is replaced by another deck whose
includes are made absolute. An include that defines a subcircuit already in the cells file is
dropped, as signoff drops the deck's own copies of its cells.
"""
import re
from pathlib import Path

from .data import MeasurementError

CELLS_LINE = re.compile(r"^\.include\s+cells\.spice\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def cells_view(cells_text):
    """'extracted' or 'schematic': how signoff's cells file gives skobal_core."""
    m = re.search(r"^\*\s*skobal_core\b(.*)$", cells_text, re.M)
    if not m or not re.search(r"^\.subckt\s+skobal_core\s", cells_text, re.M | re.I):
        raise MeasurementError("the cells file does not hold skobal_core")
    return "extracted" if "extracted" in m.group(1).lower() else "schematic"


def assemble(run_deck, deck):
    """The text of `deck` under the header of signoff's `run_deck` (both paths)."""
    run_deck, deck = Path(run_deck), Path(deck)
    try:
        run_lines = run_deck.read_text().splitlines()
        deck_lines = deck.read_text().splitlines()
    except OSError as e:
        raise MeasurementError(f"cannot read {e.filename}: {e.strerror}") from None
    ends = [k for k, line in enumerate(run_lines) if CELLS_LINE.match(line.strip())]
    if len(ends) != 1:
        raise MeasurementError(f"{run_deck}: expected one '.include cells.spice' line, found {len(ends)}")
    cells = run_deck.parent / "cells.spice"
    try:
        defined = subckt_names(cells.read_text())
    except OSError as e:
        raise MeasurementError(f"cannot read {cells}: {e.strerror}") from None
    if not defined:
        raise MeasurementError(f"{cells}: no subcircuit")
    if not deck_lines or not deck_lines[0].strip() or deck_lines[0].lstrip().startswith("."):
        raise MeasurementError(f"{deck}: no title line")

    out = [deck_lines[0], *run_lines[:ends[0]], f".include {cells.resolve()}"]
    for line in deck_lines[1:]:
        m = INCLUDE.match(line.strip())
        if not m:
            out.append(line)
            continue
        path = (deck.parent / m.group(1)).resolve()
        try:
            text = path.read_text()
        except OSError as e:
            raise MeasurementError(f"{deck}: cannot read include {path}: {e.strerror}") from None
        if subckt_names(text) & defined:
            continue
        out.append(f".include {path}")
    return "\n".join(out) + "\n"
