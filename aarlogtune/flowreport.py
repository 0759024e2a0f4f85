"""Router violations and per-corner slack from the reports of one ORFS run of tune_sar."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
_ROUTED = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(RuntimeError):
    """A report that is missing, truncated or not in the expected form."""


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text(errors="replace").splitlines()


def corner_slack(path, corner):
    """(setup, hold) worst slack in ns from one corner's OpenSTA report."""
    lines = _lines(path)
    if f"corner {corner}" not in lines:
        raise FlowReportError(f"{path}: not a report of the {corner} corner")
    slack = {}
    for line in lines:
        if not line.startswith("worst slack"):
            continue
        match = _SLACK.match(line.strip())
        if match is None:
            raise FlowReportError(f"{path}: cannot read '{line.strip()}'")
        if match[1] in slack:
            raise FlowReportError(f"{path}: worst slack {match[1]} appears twice")
        slack[match[1]] = float(match[2])
    missing = [kind for kind in ("max", "min") if kind not in slack]
    if missing:
        raise FlowReportError(f"{path}: no worst slack {' or '.join(missing)}, so the report is incomplete")
    return slack["max"], slack["min"]


def route_violations(log_path, drc_path):
    """The detailed router's final violation count, checked against its DRC report."""
    lines = _lines(log_path)
    counts = []
    for line in lines:
        if "Number of violations" not in line:
            continue
        match = _VIOLATIONS.match(line.strip())
        if match is None:
            raise FlowReportError(f"{log_path}: cannot read '{line.strip()}'")
        counts.append(int(match[1]))
    if not counts:
        raise FlowReportError(f"{log_path}: the router reported no violation count")
    if _ROUTED not in (line.strip() for line in lines):
        raise FlowReportError(f"{log_path}: detailed routing did not complete")

    listed = sum(line.lstrip().startswith("violation type:") for line in _lines(drc_path))
    if listed != counts[-1]:
        raise FlowReportError(f"{drc_path} lists {listed} violations but the router's log ends "
                              f"with {counts[-1]}")
    return counts[-1]


def figures(reports, logs):
    """Every figure of the flow bench, in print order."""
    reports, logs = Path(reports), Path(logs)
    result = {"route_violations": route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")}
    for corner in CORNERS:
        setup, hold = corner_slack(reports / f"6_sta_{corner}.rpt", corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m aarlogtune.flowreport REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(*argv)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
