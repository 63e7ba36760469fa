#!/usr/bin/env python3
"""Routed control logic: runs flow/bpf_ctrl.sh and prints its worst slack and its violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2/bpf_ctrl/base")
TOOLS = ("make", "yosys", "openroad", "klayout")

# a slack of OpenSTA's own infinity means that no path was timed
LARGEST_SLACK_NS = 1e6

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout")

# global density and coverage rules hold for the whole chip after its fill, not for this block
CHIP_RULE = re.compile(r"density|coverage", re.I)


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def corner_slack(text):
    """Slack in ns by (corner, setup|hold) from the lines 'CORNER setup|hold SLACK'."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) (setup|hold) (\S+)\s*", line)
        if not match:
            raise FlowError(f"corner slack line {number} unreadable: {line!r}")
        corner, check, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise FlowError(f"corner slack line {number} unreadable: {line!r}")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{corner} {check} slack {value} ns: no path was timed")
        if (corner, check) in slack:
            raise FlowError(f"{corner} {check} slack given twice")
        slack[corner, check] = value
    return slack


def worst_slack(slack, check):
    missing = [corner for corner in CORNERS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slack[corner, check] for corner in CORNERS)


def metric_counts(text, keys, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{source} holds no metrics")
    counts = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{source} has no count {key} (reads {value!r})")
        counts[key] = value
    return counts


def drc_counts(text):
    """KLayout DRC items: (block rules, chip-level density and coverage rules)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not XML: {error}")
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise FlowError("DRC report has no categories or no items")
    described = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name is None:
            raise FlowError("DRC report has a category without a name")
        described[name] = category.findtext("description") or ""
    block = chip = 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in described:
            raise FlowError(f"DRC item of unknown rule {name!r}")
        if CHIP_RULE.search(described[name]):
            chip += 1
        else:
            block += 1
    return block, chip


def figures(out):
    """Figures of one flow run under OUT, or FlowError naming the first that is missing."""
    reports = Path(out) / "reports" / STAGE
    logs = Path(out) / "logs" / STAGE
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    setup = worst_slack(slack, "setup")
    hold = worst_slack(slack, "hold")
    counts = metric_counts(read(logs / "5_2_route.json"), ROUTE_KEYS, "5_2_route.json")
    counts.update(metric_counts(read(logs / "6_report.json"), FINISH_KEYS, "6_report.json"))
    block_drc, chip_drc = drc_counts(read(reports / "6_drc.lyrdb"))
    parts = {
        "route_drc": counts["detailedroute__route__drc_errors"],
        "antenna_nets": counts["detailedroute__antenna__violating__nets"],
        "max_slew": counts["finish__timing__drv__max_slew"],
        "max_cap": counts["finish__timing__drv__max_cap"],
        "max_fanout": counts["finish__timing__drv__max_fanout"],
        "klayout_drc": block_drc,
    }
    return setup, hold, parts, chip_drc


def run_flow(root, out):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    if not Path("/usr/bin/time").is_file():
        raise FlowError("/usr/bin/time is missing")
    script = root / "flow/bpf_ctrl.sh"
    if not script.is_file():
        raise FlowError(f"{script} is missing")
    log = out.parent / "flow.log"
    timing = out.parent / "flow_time.txt"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["/usr/bin/time", "-o", str(timing), "-f", "%e s elapsed, %U s user, %S s system",
             "bash", str(script), str(out)],
            cwd=root, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")
    print(f"flow time: {read(timing).strip()}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", help="read the figures of an earlier run under this folder, run nothing")
    arguments = parser.parse_args()

    if arguments.reports:
        out = Path(arguments.reports)
    else:
        if not os.environ.get("SIGNOFF_DIR"):
            raise FlowError("SIGNOFF_DIR is not set")
        out = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        run_flow(Path.cwd(), out)

    setup, hold, parts, chip_drc = figures(out)
    print("violations counted: " + ", ".join(f"{name} {count}" for name, count in parts.items()))
    print(f"chip-level density and coverage rules left to the chip's fill: {chip_drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(parts.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
