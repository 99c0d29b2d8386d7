# ------------------------------------------------------------------------------
# flow_reports.py  route violations and slack read from flow reports
# ------------------------------------------------------------------------------
import json
import math
import re

DRC_METRIC = "detailedroute__route__drc_errors"

# a slack this large is the timer's infinity: no path reached the check
NO_PATH_NS = 1e6

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
VIOLATION_LINE = re.compile(r"^\s*violation type\s*:", re.IGNORECASE)


class FlowReportError(Exception):
    pass


def route_violations(metrics_text, drc_report_text):
    """Violations after detailed routing, from the route step's metrics and its
    DRC report, which must agree (the report is empty when routing is clean)."""
    if metrics_text is None:
        raise FlowReportError("route metrics missing")
    if drc_report_text is None:
        raise FlowReportError("route DRC report missing")

    try:
        metrics = json.loads(metrics_text)
    except ValueError as err:
        raise FlowReportError(f"route metrics unreadable: {err}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowReportError(f"route metrics lack {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{DRC_METRIC} is not a count: {count!r}")

    listed = sum(1 for line in drc_report_text.splitlines() if VIOLATION_LINE.match(line))
    if listed != count:
        raise FlowReportError(f"route DRC report lists {listed} violations, metrics say {count}")
    return count


def read_figures(text, names):
    """Each name's value from 'name = number' lines; every line must be one."""
    if text is None:
        raise FlowReportError("timing report missing")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise FlowReportError(f"line {number} garbled: {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FlowReportError(f"line {number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowReportError(f"line {number}: {name} = {word}, no timed path")
        if name in values:
            raise FlowReportError(f"line {number}: {name} given twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise FlowReportError(f"timing report lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def result_lines(violations, slack):
    """The bench's figures; slack maps slow and fast to their read figures."""
    lines = [f"route_violations = {violations}"]
    for corner in ("slow", "fast"):
        lines.append(f"setup_slack_{corner}_ns = {slack[corner]['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slack[corner]['hold_slack_ns']:.4f}")
    return lines
