"""Figures of the logic's OpenROAD flow"""

import argparse
import json
import re
import sys


class ReportError(Exception):
    pass


def route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{key} in {path} is not a count: {value!r}")
    return value


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
PATTERNS = {
    "corner": r"^corner (\S+)$",
    "setup": rf"^worst slack max {NUMBER}$",
    "hold": rf"^worst slack min {NUMBER}$",
    "cells": r"^logic cells (\d+)$",
    "area": rf"^logic area {NUMBER}$",
}


def timing(path):
    """Corner, worst setup and hold slack (ns), cell count and area (um2) of one corner's report."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name, pattern in PATTERNS.items():
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise ReportError(f"{path} has {len(matches)} lines of {name}, need exactly 1")
        found[name] = matches[0]
    for name in ("setup", "hold", "area"):
        found[name] = float(found[name])
    found["cells"] = int(found["cells"])
    if found["cells"] == 0 or found["area"] <= 0:
        raise ReportError(f"{path} reports no logic cells")
    # check_setup reports unclocked pins, unconstrained endpoints, missing port delays and loops alike
    setup_warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if setup_warnings:
        raise ReportError(f"{path}: check_setup is not clean: {setup_warnings[0]}")
    return found


def run_time(path):
    """CPU and wall minutes of the flow, from /usr/bin/time -f '%U %S %e'."""
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ReportError(f"{path} is empty")
    fields = lines[-1].split()
    try:
        user, system, wall = (float(field) for field in fields)
    except ValueError as error:
        raise ReportError(f"{path} ends in {lines[-1]!r}, not user, system and wall seconds") from error
    return (user + system) / 60.0, wall / 60.0


def figures(route_metrics, reports):
    """Figures of the flow from the route metrics and one timing report for each corner."""
    corners = [timing(path) for path in reports]
    names = [corner["corner"] for corner in corners]
    if sorted(names) != ["fast", "slow"]:
        raise ReportError(f"need one report each of the slow and fast corners, got {names}")
    if corners[0]["cells"] != corners[1]["cells"]:
        raise ReportError("the corners' reports count different cells")
    result = {
        "route_violations": route_violations(route_metrics),
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
    }
    for corner in sorted(corners, key=lambda item: item["corner"], reverse=True):
        result[f"setup_slack_{corner['corner']}_ns"] = corner["setup"]
        result[f"hold_slack_{corner['corner']}_ns"] = corner["hold"]
    result["cell_count"] = corners[0]["cells"]
    result["cell_area_um2"] = corners[0]["area"]
    return result


def _main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_metrics", help="the route step's metrics (5_2_route.json)")
    parser.add_argument("reports", nargs=2, help="the slow and fast timing reports")
    parser.add_argument("--time", help="the flow's run time from /usr/bin/time -f '%%U %%S %%e'")
    args = parser.parse_args(argv)
    result = figures(args.route_metrics, args.reports)
    if args.time:
        result["flow_cpu_min"], result["flow_wall_min"] = run_time(args.time)
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ReportError, OSError, ValueError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)
