"""Tests of the datasheet's coil Q and balun loss (balun/loss.py, balun/coil.py) and of the plot
decks' assembly (meas/deck.py)."""

import math
from pathlib import Path

import numpy as np
import pytest

from balun.coil import one_port_z
from balun.errors import BalunError
from balun.loss import differential_load, operating, q_factor, terminated
from meas.data import MeasurementError
from meas.deck import assemble, cells_view

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
W0 = 2 * math.pi * F0

# 50 ohm T attenuator of 6.0206 dB (voltage ratio 2): series 16.61 ohm, shunt 66.93 ohm
PAD_SERIES = 50 * (2 - 1) / (2 + 1)
PAD_SHUNT = 2 * 50 * 2 / (2 ** 2 - 1)
PAD_DB = 20 * math.log10(2)


def pad():
    return np.array([[PAD_SERIES + PAD_SHUNT, PAD_SHUNT], [PAD_SHUNT, PAD_SHUNT + PAD_SERIES]])


def ideal_balun(lp=1e-3, k=1.0 - 1e-12):
    """Lossless coupled inductors P1 | S1-CT | CT-S2 with CT grounded: each half has the primary's
    turns, so 1:2 end to end; S2 is driven in antiphase."""
    m, mab = k * lp, k * lp
    return 1j * W0 * np.array([[lp, m, -m], [m, lp, -mab], [-m, -mab, lp]])


def test_q_known_answers():
    assert q_factor(1 + 10j) == pytest.approx(10, rel=1e-12)
    assert q_factor(0.5 + 10j) == pytest.approx(20, rel=1e-12)
    for bad in (1 - 10j, 0 + 10j, -1 + 10j, complex(float("nan"), 1)):
        with pytest.raises(BalunError):
            q_factor(bad)


def test_coil_q_from_ngspice():
    netlist = CASES / "coil_rl.spice"
    z = one_port_z(netlist, "X1 a 0 coil_rl", "a", F0)
    assert q_factor(z) == pytest.approx(10.0, rel=1e-3)
    assert z.imag / W0 == pytest.approx(1e-9, rel=1e-3)
    half = one_port_z(netlist, "X1 a 0 coil_rl R=0.7665485", "a", F0)
    assert q_factor(half) == pytest.approx(20.0, rel=1e-3)
    with pytest.raises(BalunError):
        one_port_z(CASES / "no_such_coil.spice", "X1 a 0 coil_rl", "a", F0)


def test_ideal_transformer_has_no_loss():
    t = terminated(ideal_balun(), 50.0, [100.0, 100.0])
    assert t["dissipative_db"] == pytest.approx(0.0, abs=1e-6)
    assert t["transducer_db"] == pytest.approx(0.0, abs=1e-6)
    assert t["zin"] == pytest.approx(50.0, abs=1e-3)
    assert t["v"][1] == pytest.approx(-t["v"][2], rel=1e-9)
    # 25 ohm per side reflects 12.5 ohm: nothing dissipated, the mismatch is the whole transducer loss
    m = terminated(ideal_balun(), 50.0, [25.0, 25.0])
    assert m["zin"] == pytest.approx(12.5, abs=1e-3)
    assert m["dissipative_db"] == pytest.approx(0.0, abs=1e-6)
    assert m["transducer_db"] == pytest.approx(-10 * math.log10(1 - 0.6 ** 2), abs=1e-6)


def test_resistive_pad_loss():
    t = terminated(pad(), 50.0, [50.0])
    assert t["zin"] == pytest.approx(50.0, rel=1e-9)
    assert t["transducer_db"] == pytest.approx(PAD_DB, abs=1e-6)
    assert t["dissipative_db"] == pytest.approx(PAD_DB, abs=1e-6)
    # same voltages read back through the admittance, either way round
    live = operating(np.linalg.inv(pad()), t["v"], inputs=[0], outputs=[1])
    assert live["dissipative_db"] == pytest.approx(PAD_DB, abs=1e-6)
    with pytest.raises(BalunError):
        operating(np.linalg.inv(pad()), t["v"], inputs=[1], outputs=[0])


def test_differential_load():
    zd = 80 - 130j
    i = 0.01 + 0.002j
    assert differential_load(0.5 * zd * i, -0.5 * zd * i, i, -i) == pytest.approx(zd, rel=1e-12)
    assert differential_load(-0.5 * zd * i, 0.5 * zd * i, -i, i) == pytest.approx(zd, rel=1e-12)
    with pytest.raises(BalunError):
        differential_load(1, -1, 0.5, 0.5)


def test_bad_input_fails():
    with pytest.raises(BalunError):
        terminated(np.ones((3, 2)), 50.0, [100.0, 100.0])
    with pytest.raises(BalunError):
        terminated(np.full((3, 3), np.nan), 50.0, [100.0, 100.0])
    with pytest.raises(BalunError):
        terminated(ideal_balun(), 50.0, [100.0])
    with pytest.raises(BalunError):
        terminated(ideal_balun(), 50.0, [100.0, -100.0])
    with pytest.raises(BalunError):
        operating(np.linalg.inv(pad()), [1.0], inputs=[0], outputs=[1])
    with pytest.raises(BalunError):
        operating(np.linalg.inv(pad()), [1.0, 0.5], inputs=[0], outputs=[0])


def test_deck_assembly():
    text = assemble(CASES / "signoff_run" / "run.sp", CASES / "plot_deck.sp")
    lines = text.splitlines()
    assert lines[0] == "plot deck of the deck assembly test"
    assert ".param metal_rc=0" in lines
    assert f".include {(CASES / 'signoff_run' / 'cells.spice').resolve()}" in lines
    assert f".include {(CASES / 'deck_coil.spice').resolve()}" in lines
    assert not any("deck_core.spice" in line for line in lines)
    assert not any("bench_copy" in line for line in lines)
    assert cells_view((CASES / "signoff_run" / "cells.spice").read_text()) == "extracted"
    assert cells_view("* skobal_core\n.subckt skobal_core A B\n.ends\n") == "schematic"


def test_deck_assembly_fails_on_bad_input(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt skobal_core A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(MeasurementError):
        assemble(tmp_path / "run.sp", CASES / "plot_deck.sp")
    with pytest.raises(MeasurementError):
        assemble(CASES / "signoff_run" / "run.sp", tmp_path / "missing.sp")
    with pytest.raises(MeasurementError):
        cells_view(".subckt skobal_core A B\n.ends\n")
    with pytest.raises(MeasurementError):
        cells_view("* skobal_core, extracted by Magic\n.subckt skobal_ref A B\n.ends\n")
