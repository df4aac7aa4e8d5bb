#!/usr/bin/env python3
"""Logic flow bench"""

import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "build" / "flow" / "reports" / "ihp-sg13g2" / "pll_logic" / "base"
LOGS = ROOT / "build" / "flow" / "logs" / "ihp-sg13g2" / "pll_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^== (\w+) (\w+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^(?:Corner|Scene): (\w+)\s*$")
COUNT = re.compile(r"^\s*(\d+)\s*$")


def parse_corner_slacks(text):
    """{(check, corner): worst slack in ns} from the flow's per-corner path report."""
    slacks = {}
    section = None
    path_corner = None
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            section = (heading.group(1), heading.group(2))
            if section in slacks:
                raise ValueError(f"section {section} appears twice")
            slacks[section] = []
            path_corner = None
            continue
        corner = CORNER.match(line)
        if corner:
            path_corner = corner.group(1)
            continue
        found = SLACK.match(line)
        if found:
            if section is None or path_corner != section[1]:
                raise ValueError(f"a slack of corner {path_corner} outside its section {section}")
            value = float(found.group(1))
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise ValueError(f"slack {value} of {section} contradicts its verdict")
            slacks[section].append(value)
            path_corner = None

    # Every check at every corner must be there, worst over its path groups
    for check in CHECKS:
        for corner in CORNERS:
            if not slacks.get((check, corner)):
                raise ValueError(f"no {check} slack for the {corner} corner")
    return {section: min(values) for section, values in slacks.items()}


def worst_slack(slacks, check):
    """The least slack of one check over the corners."""
    return min(slacks[(check, corner)] for corner in CORNERS)


def parse_count(text, name):
    """The one integer of a count report, such as KLayout's DRC count."""
    found = COUNT.match(text)
    if not found:
        raise ValueError(f"the {name} report holds no count")
    return int(found.group(1))


def parse_route_metrics(text):
    """Detailed routing's violations and the antenna check's violating nets, from the route's metrics."""
    metrics = json.loads(text)
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"the route's metrics hold no count {key}")
        counts.append(value)
    return tuple(counts)


def read(path):
    if not path.is_file():
        raise ValueError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text()


def main():
    # Run the flow unless its reports are newer than the logic and the flow files. The lock waits for a
    # flow that is already running in this tree, which CI starts before signoff.
    print("flow bench: make flow", flush=True)
    (ROOT / "build").mkdir(exist_ok=True)
    command = ["flock", str(ROOT / "build" / "flow.lock"), "make", "--no-print-directory", "flow"]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        print("the flow did not finish", flush=True)
        sys.exit(1)

    # Read the flow's own reports
    try:
        slacks = parse_corner_slacks(read(REPORTS / "6_corner_slack.rpt"))
        route_errors, antenna = parse_route_metrics(read(LOGS / "5_2_route.json"))
        drc = parse_count(read(REPORTS / "6_drc_count.rpt"), "DRC")
    except ValueError as error:
        print(f"a flow report is not read: {error}", flush=True)
        sys.exit(1)

    for (check, corner), slack in sorted(slacks.items()):
        print(f"  {check} slack at {corner}: {slack:.3f} ns", flush=True)
    print(f"  routing violations {route_errors}, antenna violations {antenna}, KLayout DRC {drc}", flush=True)
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.3f}")
    print(f"violations = {route_errors + antenna + drc}")


if __name__ == "__main__":
    main()
