#!/usr/bin/env python3
"""Flow bench: the decimator through flow/run.sh, with violations and slack read from the flow's own reports."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sinc3_decimator"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the corner report prints four decimals and the flow's metrics five
AGREEMENT_NS = 1e-3


class ReportError(ValueError):
    pass


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def route_violations(drc_report, route_log):
    """Violations in the detailed router's report; its log's last count must say the same."""
    entries = sum(1 for line in drc_report.splitlines() if line.lstrip().startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"the route log counts {counts[-1]} violations and its report {entries}")
    return entries


def corner_slack(report):
    """{(corner, check): worst slack in ns} from the flow's corner report, one line for each pair."""
    slack = {}
    for line in report.splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if match is None or (match[1], match[2]) in slack:
            raise ReportError(f"unreadable line in the corner report: {line!r}")
        value = float(match[3])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{match[1]} {match[2]} slack of {value} ns: no path was timed")
        slack[(match[1], match[2])] = value
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    if set(slack) != wanted:
        raise ReportError(f"the corner report holds {sorted(slack)}")
    return slack


def agrees_with_metrics(slack, metrics):
    """The worst of the corners must be the worst slack of the flow's own final metrics."""
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise ReportError(f"the flow's metrics lack {key}")
        worst = min(slack[(corner, check)] for corner in CORNERS)
        if abs(worst - float(metrics[key])) > AGREEMENT_NS:
            raise ReportError(f"{check}: the corners' worst {worst} ns against {metrics[key]} ns in the metrics")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set; run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work.parent.mkdir(parents=True, exist_ok=True)

    with open(work.parent / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"flow/run.sh failed (exit {result.returncode}), see {work.parent / 'flow.log'}")

    reports = work / "reports/ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs/ihp-sg13g2" / DESIGN / "base"
    try:
        violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
        slack = corner_slack((reports / "6_corner_slack.rpt").read_text())
        agrees_with_metrics(slack, json.loads((logs / "6_report.json").read_text()))
    except (OSError, ValueError) as error:
        fail(str(error))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}")
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
