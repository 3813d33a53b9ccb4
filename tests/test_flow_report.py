import json
import shutil
from pathlib import Path

import pytest

from lagless import MeasurementError, flow_report

CASES = Path(__file__).parent / "cases"


def run_report(capsys, **paths):
    arguments = []
    for option in ("setup", "hold", "drc", "route_log", "metrics"):
        arguments += [f"--{option.replace('_', '-')}", str(paths[option])]
    code = flow_report.main(arguments)
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def clean_run(**changes):
    paths = {
        "setup": CASES / "flow_setup.log",
        "hold": CASES / "flow_hold.log",
        "drc": CASES / "empty.txt",
        "route_log": CASES / "flow_route_clean.log",
        "metrics": CASES / "flow_metrics.json",
    }
    paths.update(changes)
    return paths


# SLACK
def test_setup_and_hold_of_a_routed_run():
    assert flow_report.worst_slack(CASES / "flow_setup.log", "setup") == 77.9104
    assert flow_report.worst_slack(CASES / "flow_hold.log", "hold") == 0.092


def test_negative_slack_keeps_its_sign():
    assert flow_report.worst_slack(CASES / "flow_setup_negative.log", "setup") == -1.8507


def test_hold_is_not_read_from_a_setup_log():
    with pytest.raises(MeasurementError, match="worst slack min"):
        flow_report.worst_slack(CASES / "flow_setup.log", "hold")


@pytest.mark.parametrize("case, message", [
    ("flow_setup_garbled.log", "reads"),
    ("flow_unconstrained.log", "unconstrained endpoints"),
    ("missing.log", "missing"),
])
def test_unreadable_setup_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        flow_report.worst_slack(CASES / case, "setup")


def test_truncated_hold_log_fails():
    with pytest.raises(MeasurementError, match="0 lines"):
        flow_report.worst_slack(CASES / "flow_hold_truncated.log", "hold")


def test_tool_error_fails(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text("[ERROR ORD-0007] 6_final.odb does not exist.\nworst slack max 1.0\n")
    with pytest.raises(MeasurementError, match="ORD-0007"):
        flow_report.worst_slack(log, "setup")


# ROUTE VIOLATIONS
def test_violations_of_an_unfinished_route():
    assert flow_report.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 10


def test_clean_route_is_zero():
    assert flow_report.route_violations(CASES / "empty.txt", CASES / "flow_route_clean.log") == 0


@pytest.mark.parametrize("report, log, message", [
    ("flow_route_drc.rpt", "flow_route_clean.log", "ends at 0"),
    ("empty.txt", "flow_route.log", "ends at 10"),
    ("flow_route_drc_truncated.rpt", "flow_route.log", "no bbox"),
    ("missing.rpt", "flow_route_clean.log", "missing"),
    ("empty.txt", "empty.txt", "no count"),
])
def test_route_figure_that_cannot_be_trusted_fails(report, log, message):
    with pytest.raises(MeasurementError, match=message):
        flow_report.route_violations(CASES / report, CASES / log)


def test_stray_line_in_drc_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    shutil.copy(CASES / "flow_route_drc.rpt", report)
    report.write_text(report.read_text() + "Segmentation fault\n")
    with pytest.raises(MeasurementError, match="not part of a violation"):
        flow_report.drc_violations(report)


# DESIGN FIGURES
def test_design_metrics():
    assert flow_report.design_metrics(CASES / "flow_metrics.json") == [
        ("die_area_um2", 3600), ("cell_area_um2", 1002.21), ("cell_count", 119)]


def test_metrics_without_cell_count_fail(tmp_path):
    metrics = json.loads((CASES / "flow_metrics.json").read_text())
    del metrics["finish__design__instance__count"]
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError, match="instance__count"):
        flow_report.design_metrics(path)


# COMMAND LINE
def test_prints_the_figures(capsys):
    code, out, error = run_report(capsys, **clean_run())
    assert code == 0, error
    assert out.splitlines()[:3] == ["setup_slack_ns = 77.9104", "hold_slack_ns = 0.092", "route_violations = 0"]


def test_prints_nothing_when_a_report_is_missing(capsys, tmp_path):
    code, out, error = run_report(capsys, **clean_run(hold=tmp_path / "timing_hold.log"))
    assert code == 1
    assert out == ""
    assert "missing" in error
