"""Tests of the report reading in flow/run.py, the stock flow's command bench."""
import importlib.util
import shutil
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", PROJECT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# routing and antenna metrics

def test_route_takes_final_counts():
    # the antenna metric is written twice; the second (2) is the final check, the first (5) is not
    assert run.route_violations(CASES / "route_dirty.json") == (4, 2)


@pytest.mark.parametrize("name", ["route_no_drc_count.json", "route_truncated.json", "absent.json"])
def test_route_without_figures_fails(name):
    with pytest.raises(run.ReportError):
        run.route_violations(CASES / name)


# KLayout DRC

def test_drc_counts_density_apart():
    assert run.drc_markers(CASES / "drc_markers.lyrdb") == (3, 2)


def test_drc_clean():
    assert run.drc_markers(CASES / "drc_clean.lyrdb") == (0, 0)


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_other_cell.lyrdb", "drc_unknown_rule.lyrdb",
                                  "absent.lyrdb"])
def test_drc_unreadable_fails(name):
    with pytest.raises(run.ReportError):
        run.drc_markers(CASES / name)


# slack by corner

def test_hold_worse_than_setup():
    slacks = run.corner_slack(CASES / "corners_hold_worst.rpt")
    assert slacks == {("slow", "setup"): 66.634, ("slow", "hold"): 0.324,
                      ("fast", "setup"): 67.414, ("fast", "hold"): -0.042}
    assert min(slacks.values()) == -0.042


def test_setup_worse_than_hold():
    slacks = run.corner_slack(CASES / "corners_setup_worst.rpt")
    assert slacks == {("fast", "setup"): 3.125, ("fast", "hold"): 0.105,
                      ("slow", "setup"): -1.25, ("slow", "hold"): 0.324}
    assert min(slacks.values()) == -1.25


@pytest.mark.parametrize("name", ["corners_no_fast.rpt", "corners_garbled.rpt", "corners_no_paths.rpt",
                                  "corners_empty_hold.rpt", "absent.rpt"])
def test_incomplete_slack_report_fails(name):
    with pytest.raises(run.ReportError):
        run.corner_slack(CASES / name)


def test_slack_agrees_with_flow_metrics():
    slacks = run.corner_slack(CASES / "corners_hold_worst.rpt")
    run.check_against_metrics(slacks, CASES / "finish_metrics.json")


def test_slack_disagreeing_with_flow_metrics_fails():
    slacks = run.corner_slack(CASES / "corners_setup_worst.rpt")
    with pytest.raises(run.ReportError):
        run.check_against_metrics(slacks, CASES / "finish_metrics.json")


# whole flow folder

def flow_tree(root, leave_out=None):
    logs = root / "logs" / "ihp-sg13g2" / "testctl" / "base"
    reports = root / "reports" / "ihp-sg13g2" / "testctl" / "base"
    files = {logs / "5_2_route.json": "route_dirty.json",
             logs / "6_report.json": "finish_metrics.json",
             reports / "6_drc.lyrdb": "drc_markers.lyrdb",
             reports / "6_finish_corners.rpt": "corners_hold_worst.rpt"}
    for target, source in files.items():
        if source != leave_out:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, target)
    return root


def test_collect_sums_violations(tmp_path):
    figures = run.collect(flow_tree(tmp_path))
    assert figures["violations"] == 4 + 2 + 3
    assert figures["drc_density_markers"] == 2
    assert figures["worst_slack_ns"] == -0.042
    assert figures["hold_slack_fast_ns"] == -0.042
    assert figures["setup_slack_slow_ns"] == 66.634
    assert figures["cells"] == 193


@pytest.mark.parametrize("name", ["route_dirty.json", "finish_metrics.json", "drc_markers.lyrdb",
                                  "corners_hold_worst.rpt"])
def test_collect_with_a_file_missing_fails(tmp_path, name):
    with pytest.raises(run.ReportError):
        run.collect(flow_tree(tmp_path, leave_out=name))


# the command

def test_failing_make_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(CASES / "failing_flow"))
    assert run.main() != 0
    captured = capsys.readouterr()
    assert "GRT-0116" in captured.err
    assert "violations" not in captured.out


def test_missing_run_folder_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run.main() != 0
