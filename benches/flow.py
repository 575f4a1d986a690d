import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE_FOLDER = os.path.join("sky130hd", "cal_fsm", "base")
METRIC_TOLERANCE_NS = 0.002   # the metrics JSON keeps six digits, the corner report four decimals
UNCONSTRAINED_NS = 1e20       # OpenSTA's slack where no path is constrained


class FlowError(ValueError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{what}: not a number ({value!r})")
    if not math.isfinite(value):
        raise FlowError(f"{what}: not finite ({value!r})")
    return float(value)


def count(value, what):
    value = number(value, what)
    if value < 0 or value != int(value):
        raise FlowError(f"{what}: not a count ({value!r})")
    return int(value)


def read_metrics(path):
    # A key written twice (the antenna check before and after repair) keeps its last value.
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a JSON object")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    return metrics[key]


def corner_slacks(path):
    """{(corner, check): slack_ns} from the corner report that flow/corner_slack.tcl writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    slacks = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{line_number}: not 'CORNER setup|hold SLACK': {line!r}")
        corner, check, text = fields
        try:
            slack = float(text)
        except ValueError as error:
            raise FlowError(f"{path}:{line_number}: slack {text!r} is not a number") from error
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}:{line_number}: {corner} {check} has no constrained path ({text})")
        if (corner, check) in slacks:
            raise FlowError(f"{path}:{line_number}: {corner} {check} given twice")
        slacks[(corner, check)] = slack
    return slacks


def worst_slack(slacks, final_metrics, path="6_report.json"):
    """Worst setup or hold slack over the corners; the flow's own worst must agree."""
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report: missing {', '.join(missing)}")
    for check in CHECKS:
        own = min(slacks[(corner, check)] for corner in CORNERS)
        flow = number(metric(final_metrics, f"finish__timing__{check}__ws", path), f"{path}: {check} ws")
        if abs(own - flow) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{check} slack: corner report {own} ns, flow metrics {flow} ns")
    return min(slacks[(corner, check)] for corner in CORNERS for check in CHECKS)


def route_violations(route_metrics, path="5_2_route.json"):
    drc = count(metric(route_metrics, "detailedroute__route__drc_errors", path), f"{path}: drc_errors")
    antenna = count(metric(route_metrics, "detailedroute__antenna__violating__nets", path),
                    f"{path}: antenna violating nets")
    return drc + antenna


def drc_items(path):
    """Markers in KLayout's DRC database (.lyrdb)."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not XML ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database with an items list")
    return len(items.findall("item"))


def run_flow(work):
    log_path = os.path.join(os.path.dirname(work), "flow.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["bash", RUN_SCRIPT, work], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(log_path) as log:
            sys.stderr.write("".join(log.readlines()[-30:]))
        raise FlowError(f"flow/run.sh exited with {status} (log: {log_path})")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        raise FlowError("SIGNOFF_DIR is not set")
    work = os.path.join(os.path.abspath(signoff_dir), "flow")
    run_flow(work)

    logs = os.path.join(work, "logs", STAGE_FOLDER)
    reports = os.path.join(work, "reports", STAGE_FOLDER)
    final_path = os.path.join(logs, "6_report.json")
    route_path = os.path.join(logs, "5_2_route.json")
    slack = worst_slack(corner_slacks(os.path.join(reports, "6_corner_slack.rpt")),
                        read_metrics(final_path), final_path)

    # KLayout's DRC is the stock flow's only layout DRC on sky130hd (make drc, the platform's deck
    # with its back-end and grid rules). The flow has no Magic DRC.
    violations = route_violations(read_metrics(route_path), route_path)
    violations += drc_items(os.path.join(reports, "6_drc.lyrdb"))

    print(f"worst_slack_ns = {slack:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
