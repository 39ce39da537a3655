import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "flow", "flow_report.py")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow_report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def write(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(content)
    return str(path)


def run(slow="flow_sta_slow.log", fast="flow_sta_fast.log", drc="flow_drc_0.rpt",
        route="flow_route_0.log"):
    arguments = [sys.executable, SCRIPT]
    for option, name in (("--slow", slow), ("--fast", fast), ("--drc", drc), ("--route-log", route)):
        arguments += [option, name if os.path.isabs(name) else case(name)]
    return subprocess.run(arguments, capture_output=True, text=True)


def split_paths(log):
    # Banner, the path reports one by one, then the worst slack lines.
    head, rest = log.split("Startpoint:", 1)
    body, tail = rest.split("worst slack max", 1)
    paths = ["Startpoint:" + part for part in body.split("Startpoint:")]
    return head, paths, "worst slack max" + tail


# KNOWN ANSWERS
def test_slow_corner_known_answer():
    setup, hold = flow_report.corner_slacks(case("flow_sta_slow.log"))
    assert setup == pytest.approx(9.3755, abs=1e-4)
    assert hold == pytest.approx(0.6307, abs=1e-4)


def test_fast_corner_known_answer():
    setup, hold = flow_report.corner_slacks(case("flow_sta_fast.log"))
    assert setup == pytest.approx(9.8051, abs=1e-4)
    assert hold == pytest.approx(0.1590, abs=1e-4)


def test_route_violations_counted():
    assert flow_report.route_violations(case("flow_drc_15.rpt"), case("flow_route_15.log")) == 15
    assert flow_report.route_violations(case("flow_drc_0.rpt"), case("flow_route_0.log")) == 0


def test_whole_run_prints_five_figures():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_slow_ns = 9.3755",
        "hold_slack_slow_ns = 0.6307",
        "setup_slack_fast_ns = 9.8051",
        "hold_slack_fast_ns = 0.1590",
        "route_violations = 0",
    ]


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_either_order(tmp_path, reverse):
    head, paths, tail = split_paths(text("flow_sta_slow.log"))
    assert len(paths) == 5
    if reverse:
        paths = paths[::-1]
    path = write(tmp_path, "sta.log", head + "".join(paths) + tail)
    assert flow_report.corner_slacks(path) == pytest.approx((9.3755, 0.6307), abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.25, 0.75), (0.75, 0.25)])
def test_smaller_of_two_hold_paths(tmp_path, first, second):
    head, paths, _ = split_paths(text("flow_sta_fast.log"))
    hold_paths = [path for path in paths if "Path Type: min" in path]
    setup_paths = [path for path in paths if "Path Type: max" in path]
    template = hold_paths[0]
    edited = [re.sub(r"-?\d+\.\d+(\s+slack \()", f"{value:.3f}\\1", template) for value in (first, second)]
    worst = min(first, second)
    log = head + "".join(setup_paths + edited) + f"worst slack max 9.8051\nworst slack min {worst:.4f}\n"
    setup, hold = flow_report.corner_slacks(write(tmp_path, "sta.log", log))
    assert hold == pytest.approx(0.25, abs=1e-4)


def test_last_count_of_the_route_log():
    # The route log counts 43, 15, 8 and then 0; only the last one stands.
    assert flow_report.route_violations(case("flow_drc_0.rpt"), case("flow_route_0.log")) == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case("flow_drc_15.rpt"), case("flow_route_0.log"))


# MISSING OR GARBLED REPORTS
def test_missing_sta_log_fails(tmp_path):
    result = run(slow=str(tmp_path / "none.log"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_drc_report_fails(tmp_path):
    result = run(drc=str(tmp_path / "none.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_unconstrained_design_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(case("flow_sta_unconstrained.log"))


def test_worst_slack_disagreeing_with_paths_fails(tmp_path):
    log = text("flow_sta_slow.log").replace("worst slack min 0.6307", "worst slack min 0.7304")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(write(tmp_path, "sta.log", log))


@pytest.mark.parametrize("old, new", [
    ("worst slack max 9.3755", "worst slack max"),
    ("worst slack max 9.3755", "worst slack max nan"),
    ("worst slack min 0.6307", ""),
    ("9.375   slack (MET)", "9.375   slack"),
    ("0.631   slack (MET)", "x.631   slack (MET)"),
])
def test_garbled_sta_log_fails(tmp_path, old, new):
    log = text("flow_sta_slow.log")
    assert old in log
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(write(tmp_path, "sta.log", log.replace(old, new)))


def test_sta_error_line_fails(tmp_path):
    log = text("flow_sta_slow.log") + "[ERROR STA-0164] spef file not readable.\n"
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(write(tmp_path, "sta.log", log))


def test_garbled_drc_report_fails(tmp_path):
    drc = write(tmp_path, "drc.rpt", "\tsrcs: net:_105_ net:_117_\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(drc, case("flow_route_0.log"))


def test_route_log_without_count_fails(tmp_path):
    route = write(tmp_path, "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    result = run(route=route)
    assert result.returncode != 0
    assert result.stdout == ""
