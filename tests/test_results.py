import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402

CASES = Path(__file__).parent / "cases" / "results"


def test_worst_of_a_lone_min_is_the_least_in_either_order():
    row = {"name": "gain", "min": 12}
    a, b = ("tt", "", 18.0), ("ss_hot", "", 17.5)
    assert results.worst(row, [a, b]) == b
    assert results.worst(row, [b, a]) == b


def test_worst_of_a_lone_max_is_the_greatest_in_either_order():
    row = {"name": "nf", "max": 6.0}
    a, b = ("tt", "", 3.9), ("ss_hot", "", 5.0)
    assert results.worst(row, [a, b]) == b
    assert results.worst(row, [b, a]) == b


def test_worst_of_a_window_is_the_nearer_bound():
    row = {"name": "i_lna", "min": 5.5, "max": 7.5}
    low, high = ("tt", "", 5.7), ("tt", "", 7.4)
    assert results.worst(row, [low, high]) == high
    assert results.worst(row, [high, low]) == high
    outside = ("tt", "", 5.0)
    assert results.worst(row, [high, outside]) == outside


def test_margin_sign():
    assert results.margin({"name": "nf", "max": 6.0}, 6.5) == pytest.approx(-0.5)
    assert results.margin({"name": "gain", "min": 12}, 24) == pytest.approx(12)
    with pytest.raises(results.ResultsError):
        results.margin({"name": "free"}, 1.0)


def test_status_met_missed_pending():
    row = {"name": "nf", "max": 6.0}
    assert results.status(row, [("tt", "", 5.0)], "skobal", set()) == "met"
    assert results.status(row, [("tt", "", 6.2)], "skobal", set()) == "missed"
    assert results.status(row, [("tt", "", 6.2)], "skobal", {"skobal:spec:nf"}) == "pending"
    assert results.status(dict(row, stretch=True), [("tt", "", 6.2)], "skobal", set()) == "stretch, missed"


def test_values_file_read_with_samples_and_qualifiers():
    values = results.read_values(CASES / "values.csv")
    assert values["gain"] == [("tt", "", 24.0), ("ss_cold", "", 21.0)]
    assert len(values["phase_mc"]) == 3
    row = {"name": "phase_mc", "max": 7}
    assert results.cell_text(row, values["phase_mc"]) == "1.4 (3)"
    assert results.cell_text({"name": "leak", "max": 1}, values["leak"]) == "0.9 (vdd=1.98)"


def test_garbled_values_fail():
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(CASES / "garbled.csv")
    with pytest.raises(results.ResultsError, match="columns"):
        results.read_values(CASES / "nocolumns.csv")
    with pytest.raises(results.ResultsError, match="no values file"):
        results.read_values(CASES / "missing.csv")


def test_config_table_and_main_filter(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    (tmp_path / "signoff" / "a.limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n'
        '[[spec]]\nname = "gain"\nfigure = "rf.gain_db"\nmin = 12\nunit = "dB"\n')
    (tmp_path / "signoff" / "a.toml").write_text(
        'include = "signoff/a.limits.toml"\n'
        '[[spec]]\nname = "cold"\nfigure = "rf.gain_db"\nmin = 20\ncorners = ["ss_cold"]\n'
        '[[spec]]\nname = "phase_mc"\nfigure = "rf.phase_imb_deg"\nmax = 7\nsamples = 30\n')
    config = results.load_config(tmp_path / "signoff" / "a.toml", tmp_path)
    assert config["name"] == "a"
    assert [r["name"] for r in config["spec"]] == ["gain", "cold", "phase_mc"]
    table = results.config_table(config, results.read_values(CASES / "values.csv"), set())
    assert table[2] == "| gain | at least 12 dB | 24 | 21 | met |"
    assert table[3] == "| cold | at least 20 | - | 21 | met |"
    assert table[4] == "| phase_mc | at most 7 | 1.4 (3) | - | met |"
    text = results.main_table(CASES / "values.csv", tmp_path / "signoff" / "a.toml", tmp_path)
    assert "gain" in text and "cold" not in text and "phase_mc" not in text


def test_runs_need_every_report(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.toml").write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(results.ResultsError, match="no report"):
        results.load_runs(tmp_path / "runs", tmp_path)
    run = tmp_path / "runs" / "a"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text("{not json")
    with pytest.raises(results.ResultsError, match="report.json"):
        results.load_runs(tmp_path / "runs", tmp_path)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}, "figures": {}}))
    with pytest.raises(results.ResultsError, match="no values file"):
        results.load_runs(tmp_path / "runs", tmp_path)


def test_summary_takes_the_rc_twin(tmp_path):
    gain = {"name": "gain", "figure": "rf.gain_db", "min": 12, "unit": "dB"}
    skobal = {"name": "skobal", "spec": [gain]}
    rc = {"name": "skobal_rc", "spec": [dict(gain, name="gain_rc"), dict(gain, name="band", min=20)]}
    loaded = [("signoff/skobal.toml", skobal, {}, {"gain": [("tt", "", 24.0), ("ss_cold", "", 21.0)]}),
              ("signoff/skobal_rc.toml", rc, {}, {"gain_rc": [("ss_hot", "", 19.0), ("tt", "", 22.0)],
                                                   "band": [("tt", "", 1.0)]})]
    lines = results.summary_table(loaded)
    assert lines[2] == "| gain | at least 12 dB | 21 dB (ss_cold) | 19 dB (ss_hot) |"


def test_generated_block_replaced_and_markers_required(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"a\n{results.TABLE_START}\nold\n{results.TABLE_END}\nb\n")
    results.write_between(page, results.TABLE_START, results.TABLE_END, ["| new |"])
    text = page.read_text()
    assert "old" not in text and "| new |" in text and text.startswith("a\n") and text.endswith("b\n")
    (tmp_path / "bare.md").write_text("no markers\n")
    with pytest.raises(results.ResultsError, match="markers"):
        results.write_between(tmp_path / "bare.md", results.TABLE_START, results.TABLE_END, [])


def test_twin_needs_the_same_samples():
    phase = {"name": "phase", "figure": "rf.phase_imb_deg", "max": 7}
    phase_mc = dict(phase, name="phase_mc", samples=30)
    rc = {"spec": [dict(phase, name="phase_rc"), dict(phase_mc, name="phase_mc_rc")]}
    assert results.twin(phase, rc)["name"] == "phase_rc"
    assert results.twin(phase_mc, rc)["name"] == "phase_mc_rc"
    assert results.twin(dict(phase, max=3), rc) is None


def test_modes_table_worst_per_mode_and_unbuilt_rows():
    config = {"name": "skobal", "spec": [
        {"name": "gain", "figure": "rf.gain_db", "min": 12, "unit": "dB"},
        {"name": "lp_gain", "figure": "rf.gain_db", "min": 15, "unit": "dB"}]}
    values = {"gain": [("tt", "", 25.0), ("ss_cold", "", 24.0)],
              "lp_gain": [("ss_hot", "low_power=1.0", 21.3), ("tt", "low_power=1.0", 23.0)]}
    lines = results.modes_table([("signoff/skobal.toml", config, {}, values)])
    gain = next(line for line in lines if line.startswith("| gain at 2.44 GHz"))
    assert gain == "| gain at 2.44 GHz, worst (c) | 24 dB (ss_cold) | - | 21.3 dB (ss_hot low_power=1.0) |"
    step = next(line for line in lines if line.startswith("| gain step, least (c)"))
    assert step == "| gain step, least (c) | - | not built | - |"
    nf = next(line for line in lines if line.startswith("| noise figure"))
    assert nf.count("not built") == 3
