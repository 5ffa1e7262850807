import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def flow():
    spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# routing log

def test_clean_route_reads_last_iteration(flow):
    assert flow.route_violations(case("flow_route_clean.log")) == 0


def test_dirty_route_reads_last_iteration(flow):
    assert flow.route_violations(case("flow_route_dirty.log")) == 3


def test_unfinished_route_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_unfinished.log"))


def test_garbled_or_empty_route_log_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# timing reports

def test_positive_slack(flow):
    report = case("flow_sta_fast.log")
    assert flow.worst_slack(report, "min") == pytest.approx(0.107)
    assert flow.worst_slack(report, "max") == pytest.approx(48.933)


def test_negative_slack(flow):
    report = case("flow_sta_negative.log")
    assert flow.worst_slack(report, "max") == pytest.approx(-1.25)
    assert flow.worst_slack(report, "min") == pytest.approx(-0.042)


def test_worst_of_two_reports_in_either_order(flow):
    positive, negative = case("flow_sta_fast.log"), case("flow_sta_negative.log")
    assert flow.worst_slack(positive + negative, "max") == pytest.approx(-1.25)
    assert flow.worst_slack(negative + positive, "max") == pytest.approx(-1.25)
    assert flow.worst_slack(positive + negative, "min") == pytest.approx(-0.042)
    assert flow.worst_slack(negative + positive, "min") == pytest.approx(-0.042)


def test_garbled_unconstrained_or_missing_slack_fails(flow):
    for name in ("flow_sta_garbled.log", "flow_sta_unconstrained.log", "flow_route_clean.log"):
        with pytest.raises(flow.FlowError):
            flow.worst_slack(case(name), "max")


# bench

def test_missing_report_fails(flow, tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "5_2_route.log"))


def test_failing_tool_fails(flow, tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], str(tmp_path / "false.log"), dict(os.environ))


def test_missing_tools_fail(flow, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(flow.FlowError, match="not installed"):
        flow.main()


def test_missing_run_folder_fails(flow, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError):
        flow.main()
