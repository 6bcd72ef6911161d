import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import drawn
from meas.data import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "drawn_extracted.spice").read_text()
MODEL = (CASES / "drawn_model.spice").read_text()


def test_known_capacitances():
    f = drawn.compare(EXTRACTED, MODEL)
    assert f["cps_ff"] == pytest.approx(100.0)
    assert f["cps_model_ff"] == pytest.approx(80.0)
    assert f["cps_err_pct"] == pytest.approx(25.0)
    assert f["cox_p_ff"] == pytest.approx(200.0)
    assert f["cox_p_err_pct"] == pytest.approx(100.0)
    assert f["cox_s_ff"] == pytest.approx(300.0)
    assert f["cox_s_err_pct"] == pytest.approx(25.0)


def test_error_is_unsigned_in_either_direction():
    # the model larger than the extraction, and the nodes of each capacitor in the other order
    swapped = "\n".join(" ".join([w[0], w[2], w[1]] + w[3:]) if w and w[0].startswith("C") else line
                        for line in EXTRACTED.splitlines() for w in [line.split()])
    doubled = MODEL.replace("CKT2 P2 CT 50f", "CKT2 P2 CT 150f")
    f = drawn.compare(swapped, doubled)
    assert f["cps_ff"] == pytest.approx(100.0)
    assert f["cps_model_ff"] == pytest.approx(180.0)
    assert f["cps_err_pct"] == pytest.approx(100.0 * 80 / 180)


def test_value_units():
    assert drawn._value("1.5p") == pytest.approx(1.5e-12)
    assert drawn._value("4e-14") == pytest.approx(4e-14)
    assert drawn._value("2fF") == pytest.approx(2e-15)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit"),
    (".subckt skobal_balun P1 P2 S1 S2 CT\nR0 P1 P2 1\n.ends\n", "no capacitor"),
    (".subckt skobal_balun P1 P2 S1 S2 CT\nC0 P1 CT 1x2\n.ends\n", "not a number"),
    (".subckt skobal_balun P1 P2 S1 S2 CT\nC0 P1 untied_substrate 1f\nC1 CT untied_substrate 1f\n.ends\n",
     "between primary and secondary"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        drawn.compare(text, MODEL)


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert drawn.main([str(tmp_path / "none.spice"), str(CASES / "drawn_model.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def _klayout_python():
    return os.environ.get("PYTHON_EXE", sys.executable)


def test_layout_draws_the_geometry(tmp_path):
    out = tmp_path / "skobal_balun.gds"
    run = subprocess.run([_klayout_python(), str(ROOT / "layout" / "skobal_balun.py"), "--geometry",
                          str(ROOT / "balun" / "geometry.toml"), "--out", str(out)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0
    assert "markers in the leads of P1, S1, S2" in run.stdout


def test_layout_refuses_a_crossing_it_cannot_draw(tmp_path):
    # one turn each: the primary's midpoint ring runs through the secondary's legs
    text = (ROOT / "balun" / "geometry.toml").read_text()
    text = text.replace("turns = 2", "turns = 1", 1).replace("turns = 4", "turns = 2", 1)
    geometry = tmp_path / "one_turn.toml"
    geometry.write_text(text)
    run = subprocess.run([_klayout_python(), str(ROOT / "layout" / "skobal_balun.py"), "--geometry",
                          str(geometry), "--out", str(tmp_path / "x.gds")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert "runs through" in run.stderr
    assert not (tmp_path / "x.gds").exists()
