import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from measure import flow

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def work_tree(folder, drc="flow_drc_clean.rpt", route="flow_route_clean.log",
              slack="flow_slack_clean.rpt", metrics="flow_report_clean.json"):
    logs = folder / "logs" / flow.PLACE
    reports = folder / "reports" / flow.PLACE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.log"),
                         (slack, reports / "6_corner_slack.rpt"), (metrics, logs / "6_report.json")):
        if case:
            shutil.copy(CASES / case, target)
    return folder


def read_only(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.flow", "--read-only", "--dir", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split("=")
        assert name.strip() not in found, output
        found[name.strip()] = float(value)
    return found


# ROUTING
def test_drc_report_counts_entries():
    assert flow.read_drc(CASES / "flow_drc_three.rpt") == 3
    assert flow.read_drc(CASES / "flow_drc_clean.rpt") == 0


def test_drc_report_garbled_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.read_drc(CASES / "flow_drc_garbled.rpt")


def test_violations_add_drc_and_last_antenna_check(tmp_path):
    # The earlier antenna check (4 nets) is before repair; the last one (2) counts.
    work_tree(tmp_path, drc="flow_drc_three.rpt", route="flow_route_three.log")
    result = read_only(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 5


def test_report_and_router_disagree(tmp_path):
    work_tree(tmp_path, drc="flow_drc_three.rpt", route="flow_route_clean.log")
    result = read_only(tmp_path)
    assert result.returncode != 0
    assert "violations" not in figures(result.stdout)
    assert "setup_slack_ns" in figures(result.stdout)


def test_missing_antenna_count_fails(tmp_path):
    work_tree(tmp_path, route="flow_route_no_antenna.log")
    result = read_only(tmp_path)
    assert result.returncode != 0
    assert "violations" not in figures(result.stdout)


def test_missing_drc_report_fails(tmp_path):
    work_tree(tmp_path, drc=None)
    result = read_only(tmp_path)
    assert result.returncode != 0
    assert "violations" not in figures(result.stdout)


# TIMING
def test_clean_run_known_answer(tmp_path):
    work_tree(tmp_path)
    result = read_only(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": 0, "setup_slack_ns": 5.0339, "hold_slack_ns": 0.1470}


@pytest.mark.parametrize("case", ["flow_slack_slow_worse.rpt", "flow_slack_fast_worse.rpt"])
def test_worse_corner_in_either_order(tmp_path, case):
    work_tree(tmp_path, slack=case, metrics="flow_report_negative.json")
    result = read_only(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_slack_ns"] == -0.1234
    assert found["hold_slack_ns"] == 0.1470


def test_corner_report_and_metrics_disagree(tmp_path):
    work_tree(tmp_path, slack="flow_slack_slow_worse.rpt", metrics="flow_report_clean.json")
    result = read_only(tmp_path)
    assert result.returncode != 0
    found = figures(result.stdout)
    assert "setup_slack_ns" not in found
    assert found["hold_slack_ns"] == 0.1470


@pytest.mark.parametrize("case", ["flow_slack_one_corner.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_unconstrained.rpt", None])
def test_bad_corner_report_fails(tmp_path, case):
    work_tree(tmp_path, slack=case)
    result = read_only(tmp_path)
    assert result.returncode != 0
    found = figures(result.stdout)
    assert "hold_slack_ns" not in found
    assert found["violations"] == 0


def test_metric_missing_fails(tmp_path):
    work_tree(tmp_path, metrics="flow_report_no_hold.json")
    result = read_only(tmp_path)
    assert result.returncode != 0
    found = figures(result.stdout)
    assert "hold_slack_ns" not in found
    assert found["setup_slack_ns"] == 5.0339


def test_metrics_not_json_fails(tmp_path):
    work_tree(tmp_path, metrics="flow_slack_clean.rpt")
    result = read_only(tmp_path)
    assert result.returncode != 0
    assert "setup_slack_ns" not in figures(result.stdout)


# MAKE
def test_failed_make_prints_nothing(tmp_path):
    # A flow folder without a Makefile stops make at once.
    work = work_tree(tmp_path / "work")
    result = subprocess.run(
        [sys.executable, "-m", "measure.flow", "--dir", str(work)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env=dict(os.environ, FLOW_HOME=str(tmp_path / "noflow")))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make stopped" in result.stderr


def test_unset_flow_home_fails(tmp_path):
    work = work_tree(tmp_path / "work")
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run(
        [sys.executable, "-m", "measure.flow", "--dir", str(work)],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME is not set" in result.stderr
