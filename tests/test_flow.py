# Sequencer flow figure readers

import importlib.util

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"

# load scripts/flow.py by path: the folder flow/ would shadow its name
_spec = importlib.util.spec_from_file_location("harlev_flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


@pytest.fixture
def slow():
    return (CASES / "flow_sta_slow.rpt").read_text()


@pytest.fixture
def fast():
    return (CASES / "flow_sta_fast.rpt").read_text()


def test_reads_known_slacks(slow, fast):
    assert flow.read_worst_slack(slow, "max") == 9.0659
    assert flow.read_worst_slack(slow, "min") == 0.3752
    assert flow.read_worst_slack(fast, "max") == 9.6072
    assert flow.read_worst_slack(fast, "min") == 0.1283


def test_worst_of_corners_in_both_orders(slow, fast):
    # setup is worst at slow, hold at fast: each pick meets the other order
    assert flow.worst_of_corners({"slow": slow, "fast": fast}, "max") == (9.0659, "slow")
    assert flow.worst_of_corners({"fast": fast, "slow": slow}, "max") == (9.0659, "slow")
    assert flow.worst_of_corners({"slow": slow, "fast": fast}, "min") == (0.1283, "fast")
    assert flow.worst_of_corners({"fast": fast, "slow": slow}, "min") == (0.1283, "fast")


def test_negative_slack_is_negative(slow, fast):
    violated = fast.replace("worst slack min 0.1283", "worst slack min -0.1366")
    assert flow.read_worst_slack(violated, "min") == -0.1366
    assert flow.worst_of_corners({"slow": slow, "fast": violated}, "min") == (-0.1366, "fast")


@pytest.mark.parametrize("line", [
    "",                               # missing
    "worst slack min ",               # cut off
    "worst slack min 0.12x3",         # garbled
    "worst slack min INF",            # no constrained path
    "worst slack min 1e+30",          # no constrained path, as a number
    "worst slack min 0.1\nworst slack min 0.2",   # two reports in one
])
def test_bad_hold_report_fails(fast, line):
    text = fast.replace("worst slack min 0.1283", line)
    with pytest.raises(flow.FlowError):
        flow.read_worst_slack(text, "min")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of_corners({}, "max")


def test_route_count_is_the_last_iteration():
    text = (CASES / "flow_route.log").read_text()
    assert flow.read_route_violations(text) == 0
    # the same iterations the other way round
    swapped = text.replace("violations = 2.", "violations = @.").replace(
        "violations = 0.", "violations = 2.").replace("violations = @.", "violations = 0.")
    assert flow.read_route_violations(swapped) == 2


def _no_counts(text):
    return "\n".join(line for line in text.splitlines() if "Number of violations" not in line)


@pytest.mark.parametrize("change", [
    _no_counts,                                                               # missing
    lambda text: text.replace("violations = 0.", "violations = many."),       # garbled
    lambda text: text.replace("[INFO DRT-0198] Complete detail routing.", ""),  # cut off
])
def test_bad_route_log_fails(change):
    text = change((CASES / "flow_route.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(text)


def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "none"), "--read-only"]) == 1
    out = capsys.readouterr().out
    assert "FAILED" in out
    assert "slack_ns =" not in out and "route_violations =" not in out
