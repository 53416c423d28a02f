#!/usr/bin/env python3
"""Runs the test controller through the kit's stock OpenROAD flow and prints its violations and slack."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "testctl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
METRIC_TOLERANCE_NS = 0.002


class ReportError(Exception):
    pass


def read_metrics(path, keys):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics object")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no number for {key}")
        values[key] = value
    return values


def route_violations(path):
    # The router writes the antenna metrics once for every check it makes; json keeps the last, which
    # is the check after the final routing pass.
    metrics = read_metrics(path, ["detailedroute__route__drc_errors",
                                  "detailedroute__antenna__violating__nets"])
    return (int(metrics["detailedroute__route__drc_errors"]),
            int(metrics["detailedroute__antenna__violating__nets"]))


def is_density_rule(description):
    text = description.lower()
    return "density" in text or "coverage ratio" in text


def drc_markers(path):
    """Counts the markers of the flow's KLayout DRC, returning the chip-level density rules apart."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path}: not a KLayout report database")
    if root.findtext("top-cell") != DESIGN:
        raise ReportError(f"{path}: top cell is not {DESIGN}")

    descriptions = {}
    for category in root.iter("category"):
        descriptions[category.findtext("name")] = category.findtext("description") or ""

    markers = 0
    density_markers = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"{path}: marker of unknown rule {name!r}")
        if is_density_rule(descriptions[name]):
            density_markers += 1
        else:
            markers += 1
    return markers, density_markers


def corner_slack(path):
    """Worst slack over the path groups, by (corner, check), from the per-corner report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None

    slacks = {}
    section = None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        heading = re.fullmatch(r"finish (\S+) (setup|hold)", line)
        row = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?)", line)
        if heading:
            section = (heading.group(1), heading.group(2))
            if section in slacks:
                raise ReportError(f"{path}:{number}: second {section[0]} {section[1]} section")
            slacks[section] = None
        elif not line or set(line) <= {"=", "-"} or re.fullmatch(r"Group\s+Slack", line):
            continue
        elif row and section:
            slack = float(row.group(2))
            if slacks[section] is None or slack < slacks[section]:
                slacks[section] = slack
        else:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")

    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def check_against_metrics(slacks, metrics_path):
    # The flow's own metrics hold the worst over both corners; the per-corner report must agree.
    metrics = read_metrics(metrics_path, [f"finish__timing__{check}__ws" for check in CHECKS])
    for check in CHECKS:
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        flow_figure = metrics[f"finish__timing__{check}__ws"]
        if abs(worst - flow_figure) > METRIC_TOLERANCE_NS:
            raise ReportError(f"worst {check} slack {worst} ns differs from the flow's {flow_figure} ns")


def collect(work_home):
    """Every figure that the bench prints, from a finished flow under work_home."""
    base = Path(work_home)
    logs = base / "logs" / PLATFORM / DESIGN / "base"
    reports = base / "reports" / PLATFORM / DESIGN / "base"

    route_drc, antenna = route_violations(logs / "5_2_route.json")
    markers, density_markers = drc_markers(reports / "6_drc.lyrdb")
    slacks = corner_slack(reports / "6_finish_corners.rpt")
    check_against_metrics(slacks, logs / "6_report.json")
    design = read_metrics(logs / "6_report.json", ["finish__design__instance__count__stdcell",
                                                    "finish__design__instance__area__stdcell",
                                                    "finish__design__die__area"])

    figures = {
        "violations": route_drc + antenna + markers,
        "worst_slack_ns": min(slacks.values()),
        "route_drc": route_drc,
        "antenna_nets": antenna,
        "drc_markers": markers,
        "drc_density_markers": density_markers,
    }
    for (corner, check), slack in slacks.items():
        figures[f"{check}_slack_{corner}_ns"] = slack
    figures["cells"] = int(design["finish__design__instance__count__stdcell"])
    figures["cell_area_um2"] = round(design["finish__design__instance__area__stdcell"], 1)
    figures["die_area_um2"] = round(design["finish__design__die__area"], 1)
    return figures


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not run_dir or not flow_home:
        print("error: SIGNOFF_DIR and FLOW_HOME must be set", file=sys.stderr)
        return 1

    work_home = Path(run_dir).resolve() / "orfs"
    work_home.mkdir(parents=True, exist_ok=True)
    config = Path(__file__).resolve().parent / "config.mk"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work_home}", "finish", "drc"]

    # flow, then the flow's own DRC on its GDS
    log = work_home / "make.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work_home, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"error: the flow failed (make exit {result.returncode}), log in {log}", file=sys.stderr)
        return 1

    try:
        figures = collect(work_home)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
