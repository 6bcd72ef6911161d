import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balun import figures as fg
from balun import inductance as ind
from balun.coil import coil_q_lines
from balun.errors import BalunError
from balun.geometry import load_geometry
from balun.kit import read_inductor_substrate, read_metal_stack
from balun.model import (add_winding, build_circuit, build_parts, series_impedance, set_q,
                         skin_branch, skin_constraint_ratio)
from balun.network import Circuit, one_port, z_matrix
from balun.spice import ngspice_terminated, write_subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GEOMETRY = ROOT / "balun" / "geometry.toml"
F0 = 2.44e9


def polar(mag, deg):
    return cmath.rect(mag, math.radians(deg))


@pytest.fixture(scope="module")
def model():
    g = load_geometry(GEOMETRY)
    st = read_metal_stack("sky130A")
    parts = build_parts(g, st, read_inductor_substrate("sky130A").tau_s)
    rq, q_phys, q_final = set_q(parts, g.q_target, g.f0)
    return g, st, parts, rq, q_phys, q_final, build_circuit(parts, rq)


# the paper's published 3:2 balun values
# "Analysis and Modeling of Broadband CMOS Monolithic Balun up to Millimeter-Wave Frequencies",
# section 4: L1 = 1.77 nH, L11 = 0.28 nH, R1 = 0.95 ohm, R11 = 19.2 ohm
PUBLISHED = dict(r1=0.95, l1=1.77e-9, r11=19.2, l11=0.28e-9)


def winding_z(r1, l1, r11, l11, freqs, rq=0.0):
    c = Circuit(ports=("a",))
    add_winding(c, "1", "11", "a", "0", "p", r1, l1, r11, l11, rq)
    return one_port(c, freqs, "a", ())


def test_published_skin_values_meet_constraint():
    ratio = skin_constraint_ratio(1.77e-9, 0.28e-9, 0.95, 19.2)
    assert abs(ratio - 1) < 0.01
    assert abs(skin_constraint_ratio(1.77e-9, 0.28e-9, 19.2, 0.95) - 1) > 0.5


def test_published_values_at_low_frequency():
    # equations (2) and (3): 0.95 x 19.2 / 20.15 = 0.9052 ohm, 1.77 + (0.95 / 20.15)^2 0.28 = 1.7706 nH
    f = 1e6
    z = winding_z(**PUBLISHED, freqs=[f])[0]
    assert z.real == pytest.approx(0.905, rel=0.005)
    assert z.imag / (2 * math.pi * f) == pytest.approx(1.771e-9, rel=0.005)
    assert series_impedance(**PUBLISHED, f=f) == pytest.approx(z, rel=1e-9)
    # R1 and R11 swapped give the same R but 2.02 nH
    swapped = winding_z(19.2, 1.77e-9, 0.95, 0.28e-9, [f])[0]
    assert swapped.real == pytest.approx(0.905, rel=0.005)
    assert swapped.imag / (2 * math.pi * f) == pytest.approx(2.024e-9, rel=0.005)


def test_published_values_tend_to_r1():
    # L11 blocks the branch: R -> R1 = 0.95 ohm, not R1 + R11 or the DC 0.905 ohm
    z = winding_z(**PUBLISHED, freqs=[1e12])[0]
    assert z.real == pytest.approx(0.95, rel=1e-4)
    r = winding_z(**PUBLISHED, freqs=[1e8, 1e9, 1e10, 1e11]).real
    assert np.all(np.diff(r) > 0)


def test_rq_adds_in_series():
    bare = winding_z(**PUBLISHED, freqs=[F0])[0]
    assert winding_z(**PUBLISHED, freqs=[F0], rq=0.5)[0] == pytest.approx(bare + 0.5, rel=1e-9)


@pytest.mark.parametrize("l_dc, r_dc, r_ac", [(2.05e-9, 0.95, 1.40), (2.094e-9, 1.604, 2.091)])
def test_skin_branch_meets_equations(l_dc, r_dc, r_ac):
    # equations (1) to (3) hold together, and the network's R at 2.44 GHz is R_ac; these replace
    # the earlier R1 = R_dc and L1 + L11 = L_dc
    r1, l1, r11, l11 = skin_branch(l_dc, r_dc, r_ac, F0)
    assert l1 / l11 == pytest.approx(0.315 * r11 / r1, rel=1e-9)
    assert r1 * r11 / (r1 + r11) == pytest.approx(r_dc, rel=1e-9)
    assert l1 + (r1 / (r1 + r11)) ** 2 * l11 == pytest.approx(l_dc, rel=1e-9)
    assert winding_z(r1, l1, r11, l11, [F0])[0].real == pytest.approx(r_ac, rel=1e-9)
    low = winding_z(r1, l1, r11, l11, [1e5])[0]
    assert low.real == pytest.approx(r_dc, rel=1e-6)
    assert low.imag / (2 * math.pi * 1e5) == pytest.approx(l_dc, rel=1e-6)
    # the root with R1 of the order of R_dc, not the one with R1 in the kilohms
    assert r_dc < r1 < 2 * r_dc and r11 > r1


def test_primary_branch_at_35_um():
    # the primary with 35 um tracks (L_dc 2.094 nH, R_dc 1.604 ohm, R_ac 2.091 ohm): R11/R1 near 3,
    # L at 2.44 GHz 5.5% under L_dc
    r1, l1, r11, l11 = skin_branch(2.094e-9, 1.604, 2.091, F0)
    assert r11 / r1 == pytest.approx(3.06, abs=0.05)
    l_f = winding_z(r1, l1, r11, l11, [F0])[0].imag / (2 * math.pi * F0)
    assert l_f / 2.094e-9 == pytest.approx(0.945, abs=0.005)


def test_skin_branch_refuses_what_it_cannot_fit():
    with pytest.raises(BalunError, match="not above R_dc"):
        skin_branch(2e-9, 1.6, 1.5, F0)
    with pytest.raises(BalunError, match="exceeds"):
        skin_branch(2e-9, 1.6, 1000.0, F0)


# imbalance
def test_imbalance_either_order():
    a, b = polar(1.0, 10.0), polar(0.8, -165.0)   # unequal on purpose
    amp1, ph1 = fg.imbalance(a, b)
    amp2, ph2 = fg.imbalance(b, a)
    assert amp1 == pytest.approx(amp2, abs=1e-12) and ph1 == pytest.approx(ph2, abs=1e-12)
    assert amp1 == pytest.approx(20 * math.log10(1 / 0.8), abs=1e-9)   # 1.938 dB
    assert ph1 == pytest.approx(5.0, abs=1e-9)                           # 10 - (-165) = 175


@pytest.mark.parametrize("p_deg, n_deg", [(-179.0, 4.0), (-179.0, -2.0), (179.0, -4.0)])
def test_phase_across_the_cut(p_deg, n_deg):
    # a pair either side of +-180: difference 183 or 177 (or -183), i.e. 3 degrees off opposite;
    # amplitudes 0.3 dB apart
    outp, outn = polar(1.0, p_deg), polar(10 ** (-0.3 / 20), n_deg)
    for x, y in ((outp, outn), (outn, outp)):
        amp, ph = fg.imbalance(x, y)
        assert ph == pytest.approx(3.0, abs=0.01)
        assert amp == pytest.approx(0.3, abs=0.01)


def test_imbalance_of_zero_output_fails():
    with pytest.raises(BalunError, match="zero"):
        fg.imbalance(1.0, 0.0)


# Touchstone
def test_garbled_touchstone_fails_clearly():
    with pytest.raises(BalunError, match="cannot read Touchstone file .*balun_garbled.s3p"):
        fg.read_touchstone(CASES / "balun_garbled.s3p")


def test_missing_touchstone_fails_clearly(tmp_path):
    with pytest.raises(BalunError, match="not found"):
        fg.read_touchstone(tmp_path / "absent.s3p")


def test_touchstone_round_trip(model, tmp_path):
    circuit = model[-1]
    freqs = np.array([1e9, F0, 4e9])
    ntwk = fg.to_network(freqs, fg.three_port_z(circuit, freqs))
    path = tmp_path / "b.s3p"
    fg.write_touchstone(ntwk, path)
    back = fg.read_touchstone(path)
    assert np.allclose(back.s, ntwk.s, rtol=1e-9, atol=1e-12)
    assert np.allclose(fg.z_at(back, F0), fg.three_port_z(circuit, [F0])[0], rtol=1e-6)


# formulas against hand values
def test_l_dc_hand_value():
    # N = 2, OD = 400 um, AD = 300 um:
    # 9.375 * mu0 = 9.375 * 1.2566371e-6 = 1.1780972e-5; * N^2 = 4.7123890e-5;
    # * AD^2 = 4.7123890e-5 * 9e-8 = 4.2411501e-12;
    # 11 OD - 7 AD = 4.4e-3 - 2.1e-3 = 2.3e-3 m;  L = 4.2411501e-12 / 2.3e-3 = 1.8439783e-9 H
    assert ind.l_dc(2, 400e-6, 300e-6) == pytest.approx(1.8439783e-9, rel=1e-6)


def test_q_of_known_rl_pair():
    # R = 2 pi 2.44e9 * 1 nH / 10 = 1.5330972 ohm: Q = 10, not 5 or 20
    r = 2 * math.pi * F0 * 1e-9 / 10
    assert fg.q_of(r, 2 * math.pi * F0 * 1e-9) == pytest.approx(10.0, rel=1e-12)
    c = Circuit(ports=("a",))
    c.add("R", "R1", "a", "m", r)
    c.add("L", "L1", "m", "0", 1e-9)
    z = one_port(c, F0, "a", ())[0]
    assert z.imag / z.real == pytest.approx(10.0, rel=1e-9)
    assert z.imag == pytest.approx(2 * math.pi * F0 * 1e-9, rel=1e-9)


def test_coupled_inductors_shorted_secondary():
    # Zin = j w L1 (1 - k^2) with the secondary shorted: catches a wrong sign or factor on M
    c = Circuit(ports=("a",))
    c.add("L", "L1", "a", "0", 2e-9)
    c.add("L", "L2", "b", "0", 3e-9)
    c.add("R", "RS", "b", "0", 1e-9)
    c.couple("K", "L1", "L2", 0.6)
    z = one_port(c, F0, "a", ())[0]
    assert z.imag == pytest.approx(2 * math.pi * F0 * 2e-9 * (1 - 0.36), rel=1e-6)


def test_insertion_loss_known_answers():
    # P1, S1, S2 tied by 1 mOhm links, 1 GOhm to ground: 50 ohm source into 100 || 100 = 50 ohm
    # is matched, IL = 0 dB, and the outputs are in phase (180 degrees off antiphase)
    c = Circuit(ports=("P1", "S1", "S2"))
    c.add("R", "R1", "P1", "S1", 1e-3)
    c.add("R", "R2", "P1", "S2", 1e-3)
    c.add("R", "RG", "P1", "0", 1e9)
    z3 = z_matrix(c, [F0], ("P1", "S1", "S2"))[0]
    t = fg.terminated(z3, 50.0, 100 + 0j)
    assert t["il_db"] == pytest.approx(0.0, abs=1e-4)
    assert t["phase_deg"] == pytest.approx(180.0, abs=1e-6)
    # 200 ohm per side: 100 ohm total from 50 ohm, |Gamma| = 1/3, IL = -10 log10(8/9) = 0.5115 dB
    t = fg.terminated(z3, 50.0, 200 + 0j)
    assert t["il_db"] == pytest.approx(-10 * math.log10(8 / 9), abs=1e-4)


# the kit
def test_kit_variants_read_from_magic_tech():
    nom, high, low = (read_metal_stack("sky130A", c) for c in ("nom", "high", "low"))
    assert (nom.m5_sheet_ohm, high.m5_sheet_ohm, low.m5_sheet_ohm) == pytest.approx((0.029, 0.036, 0.021))
    assert nom.strap_sheet_ohm == pytest.approx(1 / (1 / 0.029 + 1 / 0.047))
    assert 3.5 < nom.eps_ox < 4.2
    assert all("sky130A.tech" in s for s in nom.sources.values())


def test_nokit_fails_in_library():
    with pytest.raises(BalunError, match="kit 'nokit' not found"):
        read_metal_stack("nokit")


# the model
def test_model_q_and_srf(model):
    g, st, parts, rq, q_phys, q_final, circuit = model
    assert q_final["P"] == pytest.approx(10.0, abs=1e-6)
    assert q_final["S"] == pytest.approx(10.0, abs=1e-6)
    assert q_phys["P"] >= 10 and q_phys["S"] >= 10
    for name in ("P", "A", "B"):
        s = parts.sections[name]
        assert skin_constraint_ratio(s["l1"], s["l11"], s["r1"], s["r11"]) == pytest.approx(1.0, abs=1e-9)
        assert s["r1"] * s["r11"] / (s["r1"] + s["r11"]) == pytest.approx(s["rdc"], rel=1e-9)
        assert s["l1"] + (s["r1"] / (s["r1"] + s["r11"])) ** 2 * s["l11"] == pytest.approx(s["ldc"], rel=1e-9)
        assert winding_z(s["r1"], s["l1"], s["r11"], s["l11"], [F0])[0].real == pytest.approx(s["rac"], rel=1e-9)


def test_equation_5_reads_known_mutuals():
    # M12 = 0.6 sqrt(2 x 3) = 1.4697 nH, M13 = 0.5 sqrt(6) = 1.2247 nH, M23 = 0.4 x 3 = 1.2 nH, with
    # half B wound from CT to S2 as in the model
    c = Circuit(ports=("P1", "S1", "S2"))
    c.add("L", "L1", "P1", "P2", 2e-9)
    c.add("L", "L2A", "S1", "CT", 3e-9)
    c.add("L", "L2B", "CT", "S2", 3e-9)
    c.add("R", "RSUB", "P1", "SUB", 1e9)
    c.couple("KP_A", "L1", "L2A", 0.6)
    c.couple("KP_B", "L1", "L2B", 0.5)
    c.couple("KA_B", "L2A", "L2B", 0.4)
    m = fg.z_inductances(c, 1e8)
    assert m["M12"] == pytest.approx(0.6 * math.sqrt(6) * 1e-9, rel=1e-6)
    assert m["M13"] == pytest.approx(0.5 * math.sqrt(6) * 1e-9, rel=1e-6)
    assert m["M23"] == pytest.approx(1.2e-9, rel=1e-6)
    assert m["L1"] == pytest.approx(2e-9, rel=1e-6) and m["L3"] == pytest.approx(3e-9, rel=1e-6)


def test_model_mutuals_by_equation_5(model):
    # at 100 MHz the model's Z gives the DC mutual of its elements within 1%
    parts, circuit = model[2], model[-1]
    sec = parts.sections
    a = {n: sec[n]["r1"] / (sec[n]["r1"] + sec[n]["r11"]) for n in sec}
    k = parts.k[0, 1]
    expected = k * (math.sqrt(sec["P"]["l1"] * sec["A"]["l1"])
                    + a["P"] * a["A"] * math.sqrt(sec["P"]["l11"] * sec["A"]["l11"]))
    m = fg.z_inductances(circuit, 1e8)
    assert m["M12"] == pytest.approx(expected, rel=0.01)
    assert m["M13"] == pytest.approx(m["M12"], rel=0.01)
    assert m["L1"] == pytest.approx(sec["P"]["ldc"], rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: each winding self-resonates near 3.2 GHz, below "
                   "4.5 GHz, with the 2:4 geometry (signoff/pending balun_srf)")
def test_model_srf_above_4p5_ghz(model):
    circuit = model[-1]
    from balun.model import self_resonance
    assert self_resonance(circuit, "P") > 4.5e9 and self_resonance(circuit, "S") > 4.5e9


def test_wheeler_and_greenhouse_agree(model):
    parts = model[2]
    assert parts.greenhouse[0, 0] == pytest.approx(parts.lp_dc, rel=0.05)
    assert parts.greenhouse[1:3, 1:3].sum() == pytest.approx(parts.ls_dc, rel=0.05)


def test_ngspice_matches_numpy(model, tmp_path):
    circuit = model[-1]
    net = tmp_path / "skobal_balun.spice"
    net.write_text(write_subckt(circuit, "test"))
    for zl in (100 + 0j, 40 - 90j):
        vp, v1, v2 = ngspice_terminated(net, F0, 50.0, zl)
        t = fg.terminated(fg.three_port_z(circuit, [F0])[0], 50.0, zl)
        for a, b in ((vp, t["v"][0]), (v1, t["v"][1]), (v2, t["v"][2])):
            assert abs(a - b) / abs(b) < 1e-4


# command line: failures with a clear message and a non-zero exit
def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "balun", *args], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=120)


@pytest.mark.parametrize("geometry, kit, message", [
    (CASES / "balun_missing_key.toml", "sky130A", "missing key 'width_um' in [primary]"),
    (CASES / "balun_negative_width.toml", "sky130A", "[secondary] width_um must be positive"),
    (GEOMETRY, "nokit", "kit 'nokit' not found"),
])
def test_cli_refuses_bad_input(tmp_path, geometry, kit, message):
    proc = run_cli("generate", "--geometry", str(geometry), "--kit", kit,
                   "--out", str(tmp_path / "b.spice"), "--report", str(tmp_path / "r.txt"),
                   "--touchstone", str(tmp_path / "b.s3p"))
    assert proc.returncode != 0
    assert message in proc.stderr
    assert not (tmp_path / "b.spice").exists()


def test_cli_refuses_garbled_touchstone():
    proc = run_cli("report", "--touchstone", str(CASES / "balun_garbled.s3p"))
    assert proc.returncode != 0
    assert "cannot read Touchstone file" in proc.stderr


# the hand-written coil models
def test_coil_models_q_in_ngspice():
    lines = coil_q_lines(ROOT / "ip" / "skobal_coil.spice", F0)   # raises if a judged Q is off
    judged = [l for l in lines if "pass" in l]
    assert len(judged) == 6          # two coils at three wiring corners


# the wiring corners in one subcircuit
def _corner_netlist(r1, c1, k):
    return ("* GENERATED by the balun tool: x\n* a\n* b\n* skobal_balun: test\n* kit: sky130A, RC corner nom\n"
            ".subckt skobal_balun P1 P2 S1 S2 CT SUB\n"
            f"R1 P1 P2 {r1} ; series R\nC1 S1 SUB {c1} ; oxide\nL1 S1 S2 1e-09\nL2 CT SUB 1e-09\n"
            f"K1 L1 L2 {k} ; coupling\n.ends skobal_balun\n")


def test_combined_corners_pick_by_metal_rc():
    from balun.spice import combine_corners, run_ngspice, parse_figures
    text = combine_corners(_corner_netlist(1.0, "1e-13", "0.5"), _corner_netlist(2.0, "1e-13", "0.5"),
                           _corner_netlist(4.0, "1e-13", "0.5"), "test")
    assert "C1 S1 SUB 1e-13 ; oxide" in text          # equal at every corner: a plain value
    assert "K1 L1 L2 0.5 ; coupling" in text
    assert text.count("metal_rc") == 3                 # R1's choice, and the header names it
    for metal_rc, ohm in ((0, 1.0), (1, 2.0), (-1, 4.0)):
        deck = (f"* test\n.param metal_rc={metal_rc}\n{text}X1 a 0 s1 s2 ct 0 skobal_balun\n"
                "V1 a 0 1\n.control\nop\nlet r = -1/i(V1)\necho \"r = $&r\"\n.endc\n.end\n")
        assert parse_figures(run_ngspice(deck))["r"] == pytest.approx(ohm, rel=1e-6)


def test_combined_corners_refuse_other_nodes():
    from balun.spice import combine_corners
    other = _corner_netlist(2.0, "1e-13", "0.5").replace("R1 P1 P2", "R1 P1 CT")
    with pytest.raises(BalunError, match="R1 differs"):
        combine_corners(_corner_netlist(1.0, "1e-13", "0.5"), other, _corner_netlist(4.0, "1e-13", "0.5"), "test")
    with pytest.raises(BalunError, match="no subcircuit"):
        combine_corners("* nothing\n", other, other, "test")


def test_edge_fringe_as_magic_extracts_it():
    # Magic's extraction (sky130A, nominal) of two parallel 28 um x 1 mm tracks, strapped met5 over
    # met4, 2 um apart: 329.23 fF each to the substrate against 391.05 fF for one track alone, so
    # the facing edge keeps 75.53 - 61.82 = 13.71 aF/um of the two layers' fringe.
    st = read_metal_stack("sky130A")
    assert st.edge_fringe_af_um() == pytest.approx(36.68 + 38.85)
    assert st.edge_fringe_af_um(2.0) == pytest.approx(13.71, abs=0.05)
    assert st.edge_fringe_af_um(1.0) < st.edge_fringe_af_um(2.0) < st.edge_fringe_af_um(4.0)
