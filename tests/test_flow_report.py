"""Figures of the logic's OpenROAD flow"""

import json
import subprocess
import sys

import pytest

from measure.flow_report import ReportError, figures, route_violations, run_time, timing


def report(corner, setup, hold, cells=8123, area=105432.7, extra=""):
    return (f"corner {corner}\n"
            "[WARNING ORD-0039] .openroad ignored with -no_init\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            f"logic cells {cells}\n"
            f"logic area {area}\n"
            f"{extra}"
            "Startpoint: control.state[0]$_DFFE_PN0P_\n"
            "tns max 0.00\n")


@pytest.fixture
def metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__wirelength": 91234,
                                "detailedroute__route__drc_errors": 3}))
    return path


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_corner(tmp_path):
    print("one corner's report")
    found = timing(write(tmp_path, "slow.rpt", report("slow", "0.4120", "0.0810")))
    assert found == {"corner": "slow", "setup": 0.412, "hold": 0.081, "cells": 8123, "area": 105432.7}


def test_known_route_violations(metrics):
    assert route_violations(metrics) == 3


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_the_corners_either_order(tmp_path, metrics, order):
    print(f"reports in the order {order}")
    values = {"slow": ("-0.2500", "0.3000"), "fast": ("1.7500", "-0.0400")}
    paths = [write(tmp_path, f"{name}.rpt", report(name, *values[name])) for name in order]
    result = figures(metrics, paths)
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.04
    assert result["setup_slack_slow_ns"] == -0.25
    assert result["setup_slack_fast_ns"] == 1.75
    assert result["hold_slack_slow_ns"] == 0.3
    assert result["hold_slack_fast_ns"] == -0.04
    assert result["route_violations"] == 3
    assert result["cell_count"] == 8123


def test_setup_and_hold_are_not_swapped(tmp_path, metrics):
    paths = [write(tmp_path, "slow.rpt", report("slow", "2.0", "0.5")),
             write(tmp_path, "fast.rpt", report("fast", "3.0", "0.25"))]
    result = figures(metrics, paths)
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (2.0, 0.25)


def test_two_reports_of_one_corner_fail(tmp_path, metrics):
    paths = [write(tmp_path, "a.rpt", report("slow", "1.0", "0.1")),
             write(tmp_path, "b.rpt", report("slow", "1.0", "0.1"))]
    with pytest.raises(ReportError):
        figures(metrics, paths)


@pytest.mark.parametrize("text", [
    "",
    report("slow", "0.41", "0.08").replace("worst slack min 0.08\n", ""),
    report("slow", "0.41", "0.08").replace("worst slack max 0.41", "worst slack max INF"),
    report("slow", "0.41", "0.08") + "worst slack max 0.10\n",
    report("slow", "0.41", "0.08", cells=0),
    report("slow", "0.41", "0.08", extra="Warning: There are 12 unconstrained endpoints.\n"),
    report("slow", "0.41", "0.08", extra="Warning: There is 1 input port missing set_input_delay.\n"),
])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(ReportError):
        timing(write(tmp_path, "slow.rpt", text))


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__wirelength\": 91234}",
    "{\"detailedroute__route__drc_errors\": \"ERR\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "[1, 2]",
])
def test_garbled_metrics_fail(tmp_path, text):
    with pytest.raises(ReportError):
        route_violations(write(tmp_path, "5_2_route.json", text))


def test_missing_report_fails_from_the_command_line(tmp_path, metrics):
    slow = write(tmp_path, "slow.rpt", report("slow", "0.41", "0.08"))
    result = subprocess.run([sys.executable, "-m", "measure.flow_report", str(metrics), str(slow),
                             str(tmp_path / "fast.rpt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_command_line_prints_figures(tmp_path, metrics):
    paths = [write(tmp_path, "slow.rpt", report("slow", "0.4120", "0.0810")),
             write(tmp_path, "fast.rpt", report("fast", "2.5000", "0.0300"))]
    result = subprocess.run([sys.executable, "-m", "measure.flow_report", str(metrics), *map(str, paths)],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 0.412" in lines
    assert "hold_slack_ns = 0.03" in lines
    assert "route_violations = 3" in lines


def test_known_run_time(tmp_path):
    path = write(tmp_path, "time.txt", "Command exited with non-zero status 0\n330.50 29.50 240.00\n")
    assert run_time(path) == pytest.approx((6.0, 4.0))


@pytest.mark.parametrize("text", ["", "330.5 29.5\n", "330.5 x 240\n"])
def test_garbled_run_time_fails(tmp_path, text):
    with pytest.raises(ReportError):
        run_time(write(tmp_path, "time.txt", text))
