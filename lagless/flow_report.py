import argparse
import json
import re
import sys
from pathlib import Path

from lagless import NUMBER, MeasurementError, report

SIDES = {"setup": "max", "hold": "min"}
METRICS = (
    ("die_area_um2", "finish__design__die__area"),
    ("cell_area_um2", "finish__design__instance__area"),
    ("cell_count", "finish__design__instance__count"),
)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(path, check):
    """Worst slack (ns) of a timing log, as report_worst_slack printed it for setup (max) or hold (min)."""
    text = read_text(path)
    side = SIDES[check]
    error = re.search(r"^(\[ERROR.*|Error:.*)$", text, re.M)
    if error:
        raise MeasurementError(f"{path}: {error[1]}")

    # check_setup warns of unconstrained endpoints, unclocked registers and loops in this form
    warning = re.search(r"^Warning: There (is|are) .*$", text, re.M)
    if warning:
        raise MeasurementError(f"{path}: {warning[0]}")

    printed = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.M)
    if len(printed) != 1:
        raise MeasurementError(f"{path} holds {len(printed)} lines 'worst slack {side}', expected one")
    if not NUMBER.fullmatch(printed[0]):
        raise MeasurementError(f"{path}: worst slack {side} reads {printed[0]!r}")
    return float(printed[0])


def drc_violations(path):
    """Violations listed in the detailed router's DRC report, which is empty when it has none."""
    count = 0
    has_box = True
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise MeasurementError(f"{path}: the violation above line {number} has no bbox")
            count += 1
            has_box = False
        elif line.startswith("\t") and count:
            has_box = has_box or re.match(r"\tbbox = \(.*\) - \(.*\) on Layer \S+$", line) is not None
        else:
            raise MeasurementError(f"{path}: line {number} is not part of a violation: {line!r}")
    if not has_box:
        raise MeasurementError(f"{path}: the last violation has no bbox")
    return count


def route_violations(report_path, log_path):
    """Violations in the router's final report, which must agree with the last count in its log."""
    count = drc_violations(report_path)
    logged = re.findall(r"Number of violations = (\d+)\.", read_text(log_path))
    if not logged:
        raise MeasurementError(f"{log_path} holds no count of violations")
    if int(logged[-1]) != count:
        raise MeasurementError(f"{report_path} lists {count} violations, the router's log ends at {logged[-1]}")
    return count


def design_metrics(path):
    """Die area, cell area and cell count from the flow's final metrics (fill cells are not counted)."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from error
    figures = []
    for name, key in METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise MeasurementError(f"{path} has no number under {key}")
        figures.append((name, value))
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m lagless.flow_report")
    parser.add_argument("--setup", required=True, help="timing log at the slow corner")
    parser.add_argument("--hold", required=True, help="timing log at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--metrics", required=True, help="final metrics JSON")
    options = parser.parse_args(arguments)
    try:
        figures = [
            ("setup_slack_ns", worst_slack(options.setup, "setup")),
            ("hold_slack_ns", worst_slack(options.hold, "hold")),
            ("route_violations", route_violations(options.drc, options.route_log)),
        ] + design_metrics(options.metrics)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"lagless.flow_report: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
