"""Figures of the calibration logic's flow run"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


TIME_UNIT_S = 1e-9
MARKED = ("corner", "worst slack", "time unit", "setup issues")


def corner_slacks(text):
    """Worst setup and hold slack of each corner from the report's log, in ns."""
    slacks = {}
    corner = None
    unit = None
    checked = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(MARKED):
            continue
        heading = re.fullmatch(r"corner (slow|fast)", line)
        slack = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", line)
        scale = re.fullmatch(r"time unit (\S+)", line)
        issues = re.fullmatch(r"setup issues (\d+)", line)
        if heading:
            corner = heading.group(1)
        elif slack:
            if corner is None:
                raise FlowError(f"slack line before any corner: {line!r}")
            kind = "setup" if slack.group(1) == "max" else "hold"
            if (corner, kind) in slacks:
                raise FlowError(f"{kind} slack of corner {corner} given twice")
            slacks[(corner, kind)] = float(slack.group(2))
        elif scale and unit is None:
            try:
                unit = float(scale.group(1))
            except ValueError:
                raise FlowError(f"unreadable time unit: {line!r}") from None
        elif issues and checked is None:
            checked = int(issues.group(1))
        else:
            raise FlowError(f"unparsed report line: {line!r}")

    # every register clocked and every endpoint constrained, then each corner's two figures in ns
    if checked is None:
        raise FlowError("the report lacks its count of setup issues")
    if checked:
        raise FlowError(f"check_setup found {checked} lines of unclocked or unconstrained pins, see the report")
    if unit is None or not math.isclose(unit, TIME_UNIT_S, rel_tol=1e-6):
        raise FlowError(f"report time unit is {unit}, not 1 ns")
    missing = [f"{kind} at {corner}" for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, kind):
    return min(slacks[(corner, kind)] for corner in CORNERS)


def route_violations(metrics):
    """The router's own count of rule violations, and of nets that break the antenna rule."""
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"the router's metrics lack {key}")
        count = metrics[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise FlowError(f"{key} is {count!r}")
        total += count
    return total


def main(argv):
    if len(argv) != 2:
        raise FlowError("usage: flow_figures.py REPORT_LOG ROUTE_JSON")
    report, route = (Path(name) for name in argv)
    for path in (report, route):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    slacks = corner_slacks(report.read_text())
    try:
        metrics = json.loads(route.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{route}: {error}") from None

    violations = route_violations(metrics)

    # print each corner, then the worst of both
    for (corner, kind), value in sorted(slacks.items()):
        print(f"{kind}_slack_{corner}_ns = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"fsm_flow: {error}", file=sys.stderr)
        sys.exit(1)
