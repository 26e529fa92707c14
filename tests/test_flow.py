import os
from types import SimpleNamespace

import pytest

from makeflat import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_answer():
    reports = {"slow": case("flow_report_slow.txt"), "fast": case("flow_report_fast.txt")}
    result = flow.figures(reports, case("flow_route_drc.txt"), case("flow_final_sdc.txt"),
                          case("flow_finish.txt"))
    assert result["setup_slack_slow_ns"] == pytest.approx(0.4123)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3967)
    assert result["setup_slack_fast_ns"] == pytest.approx(4.2071)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.0312)
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 3
    assert result["slew_violations"] == 2
    assert result["cap_violations"] == 1
    assert result["fanout_violations"] == 0
    assert result["violations"] == 8
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["flow_setup_slack_ns"] == pytest.approx(0.41)
    assert result["cells"] == 5297
    assert result["area_um2"] == pytest.approx(55569.5)


def test_clean_route_has_no_markers():
    assert flow.drc_violations("") == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_of_unequal_values(order):
    lines = ["worst slack max 0.250", "worst slack max -0.125"][::order]
    assert flow.worst_slack("\n".join(lines), "max") == -0.125


@pytest.mark.parametrize("order", [1, -1])
def test_violation_count_of_unequal_values(order):
    lines = ["max slew violation count 0", "max slew violation count 7"][::order]
    assert flow.report_count("\n".join(lines), "max slew violation count") == 7


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_derate_of_unequal_sides(order):
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0400"][::order]
    assert flow.derate_pct("\n".join(lines)) == pytest.approx(4.0)


def test_derate_by_delay_kind():
    sdc = "\n".join(["set_timing_derate -early -cell_delay 0.9000",
                     "set_timing_derate -late -cell_delay 1.1000",
                     "set_timing_derate -early -net_delay 0.9700",
                     "set_timing_derate -late -net_delay 1.0600"])
    assert flow.derate_pct(sdc) == pytest.approx(3.0)


def test_missing_side_counts_as_no_derate():
    assert flow.derate_pct("set_timing_derate -late 1.0500") == pytest.approx(0.0)


def test_missing_derate_raises():
    sdc = case("flow_final_sdc.txt").replace("set_timing_derate", "# set_timing_derate")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(sdc)


def test_garbled_report_raises():
    text = case("flow_report_garbled.txt")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")
    with pytest.raises(flow.FlowError):
        flow.report_count(text, "max slew violation count")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_missing_report_lines_raise():
    text = case("flow_report_slow.txt")
    for line in ("worst slack min", "max fanout violation count", "ANT-0002", "logic cell area"):
        cut = "\n".join(row for row in text.splitlines() if line not in row)
        with pytest.raises(flow.FlowError):
            flow.corner_figures(cut)


def test_garbled_drc_report_raises():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("Short at met1 ( 101.33, 57.12 )\n")


def test_make_variables():
    text = "RESULTS_DIR: /run/results\nLOG_DIR: /run/logs\nmake: Nothing to be done\n"
    assert flow.make_variables(text, ["RESULTS_DIR", "LOG_DIR"]) == {
        "RESULTS_DIR": "/run/results", "LOG_DIR": "/run/logs"}
    with pytest.raises(flow.FlowError):
        flow.make_variables(text, ["RESULTS_DIR", "REPORTS_DIR"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_final.sdc")


def test_route_iterations_over_both_calls():
    assert flow.route_iterations(case("flow_route_log.txt")) == 8


def test_route_log_without_iterations_raises():
    text = case("flow_route_log.txt").replace("[INFO DRT-0195] Start", "[INFO DRT-0195] Begin")
    with pytest.raises(flow.FlowError):
        flow.route_iterations(text)
    with pytest.raises(flow.FlowError):
        flow.route_iterations("")


def test_cpu_minutes():
    before = SimpleNamespace(ru_utime=100.0, ru_stime=20.0)
    after = SimpleNamespace(ru_utime=1840.0, ru_stime=80.0)
    assert flow.cpu_minutes(before, after) == pytest.approx(30.0)
    with pytest.raises(flow.FlowError):
        flow.cpu_minutes(after, before)
