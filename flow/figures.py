#!/usr/bin/env python3
# ==============================================================================
# figures.py -- figures of the routed trim decoder
# ==============================================================================
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
SLACK = re.compile(r"(setup|hold)_slack_ns (\S+)")

# OpenSTA reports a slack of 1e30 where no constrained path exists.
NO_PATH_NS = 1e20


class FlowError(Exception):
    pass


def metric(metrics, key, path):
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives {key} as {value!r}")
    return value


def slacks(text, corner):
    """Worst setup and hold slack from timing.tcl's output at one corner."""
    found = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"two {kind} slacks at the {corner} corner")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack {value!r} at the {corner} corner") from None
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack at the {corner} corner")
        if not math.isfinite(found[kind]) or abs(found[kind]) >= NO_PATH_NS:
            raise FlowError(f"no constrained {kind} path at the {corner} corner")
    return found["setup"], found["hold"]


def figures(route, report, timing):
    """Figures from the route and final metrics and each corner's timing text."""
    violations = metric(route, "detailedroute__route__drc_errors", "route metrics")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"route metrics give {violations} violations")
    cells = metric(report, "finish__design__instance__count__stdcell", "final metrics")
    area = metric(report, "finish__design__instance__area__stdcell", "final metrics")
    if cells < 1 or cells != int(cells) or area <= 0:
        raise FlowError(f"final metrics give {cells} cells on {area} um2")

    result = {"drc_violations": int(violations)}
    for corner in CORNERS:
        if corner not in timing:
            raise FlowError(f"no timing at the {corner} corner")
        setup, hold = slacks(timing[corner], corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["cells"] = int(cells)
    result["area_um2"] = area
    return result


def main(arguments):
    if len(arguments) != 2 + len(CORNERS):
        print("usage: figures.py ROUTE_JSON FINAL_JSON TIMING_SLOW TIMING_FAST", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            route = json.load(handle)
        with open(arguments[1]) as handle:
            report = json.load(handle)
        timing = {}
        for corner, path in zip(CORNERS, arguments[2:]):
            with open(path) as handle:
                timing[corner] = handle.read()
        result = figures(route, report, timing)
    except (OSError, ValueError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
