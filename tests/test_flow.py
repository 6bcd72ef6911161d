import os
import shutil

import pytest

from meas import flow
from meas.data import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def sta(setup, hold):
    """A corner log with the given slack lines, in the order given."""
    lines = ["== annotation", "Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.",
             "== floating", "== constraints", "== electrical", "== setup"]
    lines += [f"{value:12.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in setup]
    lines += ["== hold"]
    lines += [f"{value:12.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in hold]
    return "\n".join(lines + ["== end", ""])


# known answers from a flow run

def test_route_takes_the_last_pass():
    assert flow.route_violations(case("flow_route.log")) == 0
    text = "Number of violations = 7.\nNumber of violations = 2.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(text) == 2


def test_antenna_known():
    assert flow.antenna_violations(case("flow_antenna.log")) == 0


def test_corner_known():
    setup, hold = flow.corner_slacks(case("flow_sta.log"))
    assert setup == pytest.approx(24.8826, abs=1e-4)
    assert hold == pytest.approx(0.7503, abs=1e-4)


def test_figures_of_a_work_folder(tmp_path, capsys):
    route = tmp_path / flow.ROUTE_LOG
    route.parent.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_route.log"), route)
    shutil.copy(os.path.join(CASES, "flow_antenna.log"), tmp_path / "antenna.log")
    shutil.copy(os.path.join(CASES, "flow_sta.log"), tmp_path / "sta_slow.log")
    (tmp_path / "sta_fast.log").write_text(sta([25.68, 26.1], [0.2009, 0.31]))
    assert flow.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [
        "route_violations = 0",
        "antenna_violations = 0",
        "setup_slack_slow_ns = 24.8826",
        "hold_slack_slow_ns = 0.7503",
        "setup_slack_fast_ns = 25.6800",
        "hold_slack_fast_ns = 0.2009",
    ]


# worst in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_both_orders(order):
    setup, hold = flow.corner_slacks(sta([3.5, -0.25][::order], [0.4, 0.12][::order]))
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_antenna_larger_count_both_orders(order):
    lines = ["[INFO ANT-0002] Found 3 net violations.", "[INFO ANT-0001] Found 5 pin violations."][::order]
    assert flow.antenna_violations("\n".join(["== antenna", *lines, "== end"])) == 5


# missing and garbled reports

def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="unparsed setup line"):
        flow.corner_slacks(case("flow_sta_garbled.log"))


def test_verdict_against_sign_fails():
    with pytest.raises(MeasurementError, match="disagrees"):
        flow.corner_slacks(sta([1.0], [0.3]).replace("0.3000   slack (MET)", "0.3000   slack (VIOLATED)"))


def test_truncated_session_fails():
    text = case("flow_sta.log")
    with pytest.raises(MeasurementError, match="ended before"):
        flow.corner_slacks(text[: text.index("== hold")])


def test_no_paths_fails():
    with pytest.raises(MeasurementError, match="no hold paths"):
        flow.corner_slacks(sta([1.0], []))


def test_unconstrained_endpoint_fails():
    text = case("flow_sta.log").replace(
        "== constraints\n", "== constraints\nWarning: There are 4 unconstrained endpoints.\n")
    with pytest.raises(MeasurementError, match="check_setup"):
        flow.corner_slacks(text)


def test_unannotated_drivers_fail():
    with pytest.raises(MeasurementError, match="parasitics missing: Found 45 unannotated drivers, 0 of them named"):
        flow.corner_slacks(case("flow_sta_unannotated.log"))


def test_unannotated_driver_with_a_load_fails():
    text = case("flow_sta.log").replace("no load: clkload0/Y\n", "")
    with pytest.raises(MeasurementError, match=r"1 unannotated drivers with loads \(clkload0/Y\)"):
        flow.corner_slacks(text)


def test_annotation_count_missing_fails():
    text = case("flow_sta.log").replace("Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(MeasurementError, match="no count of partially unannotated drivers"):
        flow.corner_slacks(text)


def test_floating_section_missing_fails():
    text = case("flow_sta.log")
    text = text[: text.index("== floating")] + text[text.index("== constraints"):]
    with pytest.raises(MeasurementError, match="no floating section"):
        flow.corner_slacks(text)


def test_missing_parasitics_fail():
    text = case("flow_sta.log").replace("Found 0 partially unannotated drivers.",
                                        "Found 1 partially unannotated drivers.\n ready_q$_DFF_PN0_/Q")
    with pytest.raises(MeasurementError, match="parasitics missing: 1 partially unannotated"):
        flow.corner_slacks(text)


def test_route_incomplete_fails():
    text = case("flow_route.log").replace("Complete detail routing", "")
    with pytest.raises(MeasurementError, match="did not complete"):
        flow.route_violations(text)


def test_antenna_count_missing_fails():
    text = case("flow_antenna.log").replace("[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(MeasurementError, match="no pin violation count"):
        flow.antenna_violations(text)


def test_missing_report_fails(tmp_path, capsys):
    assert flow.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
