# ============================================================================
# flow.py   routed layout and slack of the element-select logic
# ============================================================================
"""Usage: python3 -m henna.flow   (a sign-off command bench, in the root)

Runs the stock OpenROAD flow through mk/flow.mk in $SIGNOFF_DIR/orfs and
reads its final reports. The slack comes from the report that the flow's
last step writes at the slow and the fast corner with the SDC's derates,
and the violations from the detailed router. A report that is missing or
cannot be read stops the bench with an error, never with a zero.
"""

import json
import math
import subprocess
import sys
from pathlib import Path

from henna import environment

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "henna_select" / "base"
CHECKS = ("setup", "hold")

# The report prints slack to four decimals, so two figures of one path may
# differ by a unit in the last place, and never by two.
SAME_SLACK_NS = 1.5e-4


class FlowError(Exception):
    """The flow failed, or one of its reports could not be read."""


# ----------------------------------------------------------------------------
# Corner report
# ----------------------------------------------------------------------------
def read_slack(key, value):
    if value == "none":
        raise FlowError(f"{key} is none: the corner has no timed path")
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"{key} of {value!r} is not a number") from None
    if not math.isfinite(slack):
        raise FlowError(f"{key} is {value}: the corner has no timed path")
    return slack


def read_corners(text, corners=CORNERS):
    """{corner: {field: value}} from the report that corners.tcl writes.

    Each corner gives the worst slack of each check and the worst path of
    every path group. The path with the least slack is named, whatever the
    order of the groups, and its slack must be the worst slack.
    """
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, *values = line.split()
        garbled = FlowError(f"line {number} of the corner report is garbled: {line!r}")
        if key == "corner":
            if len(values) != 1:
                raise garbled
            if values[0] in found:
                raise FlowError(f"corner {values[0]} is reported twice")
            current = found[values[0]] = {"paths": {check: [] for check in CHECKS}}
        elif current is None:
            raise garbled
        elif key in (f"{check}_worst_slack_ns" for check in CHECKS):
            if len(values) != 1:
                raise garbled
            if key in current:
                raise FlowError(f"line {number} repeats {key}")
            current[key] = read_slack(key, values[0])
        elif key in (f"{check}_path" for check in CHECKS):
            if len(values) != 2:
                raise garbled
            slack, endpoint = values
            current["paths"][key[:-len("_path")]].append((read_slack(key, slack), endpoint))
        else:
            raise garbled

    return {corner: name_worst(found, corner) for corner in corners}


def name_worst(found, corner):
    """Slack and endpoint of the worst setup and hold path at one corner."""
    if corner not in found:
        raise FlowError(f"the {corner} corner is missing from the report")
    figures = {}
    for check in CHECKS:
        paths = found[corner]["paths"][check]
        if not paths:
            raise FlowError(f"the {corner} corner has no {check} path")
        key = f"{check}_worst_slack_ns"
        if key not in found[corner]:
            raise FlowError(f"the {corner} corner has no {key}")
        slack, endpoint = min(paths, key=lambda path: path[0])
        worst_slack = found[corner][key]
        if abs(slack - worst_slack) > SAME_SLACK_NS:
            raise FlowError(f"the worst {check} path at {corner} ({endpoint}) has "
                            f"{slack:.4f} ns of slack, but the worst {check} slack "
                            f"is {worst_slack:.4f} ns")
        figures[f"{check}_slack_ns"] = slack
        figures[f"{check}_endpoint"] = endpoint
    return figures


def worst(corners, field):
    """(value, corner) of the least slack over the corners."""
    corner = min(corners, key=lambda name: corners[name][field])
    return corners[corner][field], corner


# ----------------------------------------------------------------------------
# Metrics and router
# ----------------------------------------------------------------------------
def read_metric(text, key, source):
    """One number from a step's metrics (JSON)."""
    try:
        value = json.loads(text)[key]
    except (ValueError, TypeError) as error:
        raise FlowError(f"{source} is not readable metrics: {error}") from None
    except KeyError:
        raise FlowError(f"{source} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} in {source} is {value!r}, not a number")
    return value


def route_violations(metrics, report):
    """Violations left by the detailed router.

    The router's metric and its own violation report must agree, because
    an empty report is also what a run that stopped early leaves.
    """
    count = read_metric(metrics, "detailedroute__route__drc_errors", "the route metrics")
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if count != listed:
        raise FlowError(f"the router counts {count} violations, its report lists {listed}")
    return int(count)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run_flow(work, log):
    with open(log, "w") as stream:
        status = subprocess.run(["make", "-f", "mk/flow.mk", "flow", f"FLOW_WORK={work}"],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"the flow stopped with status {status}; end of {log}:\n{tail}")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    run = environment.folder().resolve()
    work = run / "orfs"
    run_flow(work, run / "flow.log")

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    read_file(work / "results" / STAGE / "6_final.gds")
    corners = read_corners(read_file(reports / "6_corners.rpt"))
    violations = route_violations(read_file(logs / "5_2_route.json"),
                                  read_file(reports / "5_route_drc.rpt"))
    final = read_file(logs / "6_report.json")
    cells = read_metric(final, "finish__design__instance__count__stdcell", "the final metrics")
    core = read_metric(final, "finish__design__core__area", "the final metrics")

    setup, _ = worst(corners, "setup_slack_ns")
    hold, _ = worst(corners, "hold_slack_ns")
    for corner, figures in corners.items():
        for check in CHECKS:
            print(f"worst {check} path at {corner}: {figures[check + '_slack_ns']:.4f} ns "
                  f"at {figures[check + '_endpoint']}")
    results = [("setup_slack_ns", setup), ("hold_slack_ns", hold),
               ("route_violations", violations)]
    for corner, figures in corners.items():
        results += [(f"setup_slack_{corner}_ns", figures["setup_slack_ns"]),
                    (f"hold_slack_{corner}_ns", figures["hold_slack_ns"])]
    results += [("cell_count", int(cells)), ("core_area_um2", core)]
    environment.close(results)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
