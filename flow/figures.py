#!/usr/bin/env python3
"""Logic flow figures"""

import argparse
import json
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "halsum_logic"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?)$")
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


class ReportError(RuntimeError):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def corner_slacks(text):
    """Slack of each corner and check from the flow's corner report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"line {number} of the corner report is not a slack: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise ReportError(f"{check} slack of the {corner} corner is given twice")
        slacks[(corner, check)] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ReportError(f"no {check} slack for the {corner} corner")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def route_violations(text):
    """Violations left by the last iteration of the detailed router."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATION_LINE.search(line)
            if not match:
                raise ReportError(f"unreadable violation count: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the routing log gives no violation count")
    return counts[-1]


PHYSICAL_CLASSES = ("fill_cell", "tap_cell", "endcap_cell", "antenna_cell")
POWER_TOTAL = re.compile(r"^Total(\s+\S+){3}\s+(\S+)\s+100\.0%$")


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"the final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} is not a number: {value!r}")
    return value


def final_metrics(text):
    """Logic cells, flip-flops, core area and the worst slacks from the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError("the final metrics are not a table")

    # Count every cell that is not physical only
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: metric(metrics, key) for key in metrics if key.startswith(prefix)}
    if "sequential_cell" not in classes:
        raise ReportError("the final metrics count no sequential cells")

    return {
        "cells": sum(count for name, count in classes.items() if name not in PHYSICAL_CLASSES),
        "flip_flops": classes["sequential_cell"],
        "core_area_um2": metric(metrics, "finish__design__core__area"),
        "setup_ws_ns": metric(metrics, "finish__timing__setup__ws"),
        "hold_ws_ns": metric(metrics, "finish__timing__hold__ws"),
    }


def corner_power(text):
    """Total power in watts of each corner from the final report's report_power."""
    power = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif corner is not None and line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match:
                raise ReportError(f"unreadable power total at the {corner} corner: {line!r}")
            try:
                power[corner] = float(match.group(2))
            except ValueError as error:
                raise ReportError(
                    f"unreadable power total at the {corner} corner: {line!r}") from error
            corner = None
    for name in CORNERS:
        if name not in power:
            raise ReportError(f"the final report gives no power at the {name} corner")
    return power


def check_agreement(slacks, metrics):
    """The corner report must give the flow's own worst slacks, to a rounding."""
    for check in CHECKS:
        ours = worst_slack(slacks, check)
        flow = metrics[f"{check}_ws_ns"]
        if abs(ours - flow) > 0.001:
            raise ReportError(f"worst {check} slack {ours:g} ns of the corner report differs "
                              f"from the flow's {flow:g} ns")


def report_paths(work):
    return {
        "slack": work / "reports" / PLATFORM / DESIGN / "base" / "6_corner_slack.rpt",
        "route": work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log",
        "metrics": work / "logs" / PLATFORM / DESIGN / "base" / "6_report.json",
        "final": work / "reports" / PLATFORM / DESIGN / "base" / "6_finish.rpt",
    }


def figures_of(work):
    """Every figure of a finished run, or ReportError naming what is missing."""
    paths = report_paths(work)
    slacks = corner_slacks(read_text(paths["slack"]))
    metrics = final_metrics(read_text(paths["metrics"]))
    check_agreement(slacks, metrics)
    power = corner_power(read_text(paths["final"]))

    figures = {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": route_violations(read_text(paths["route"])),
    }
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    for name in ("cells", "flip_flops", "core_area_um2"):
        figures[name] = metrics[name]
    for corner in CORNERS:
        figures[f"power_{corner}_mw"] = power[corner] * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="WORK_HOME of a finished flow run")
    args = parser.parse_args()

    progress(f"reading the reports in {args.work}")
    try:
        figures = figures_of(args.work)
    except ReportError as error:
        progress(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
