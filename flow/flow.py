#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  routing and timing figures of the flowed controller
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "flow/run.sh"
WORK    = ROOT / "build/flow/run"
REPORTS = Path("reports/sky130hd/stage1_ctrl/base")
CORNERS = ("slow", "fast")

# figure suffix and clock period in ns, in the order they are printed
PERIODS = [("", 5.0), ("_400mhz", 2.5)]

SECTION   = re.compile(r"^=+\n(.+)\n-+\n", re.M)
GROUP_ROW = re.compile(r"(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
BBOX      = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\) - \(\s*[-\d.]+,\s*[-\d.]+\) on Layer \S+")


class BadReport(Exception):
    pass


def timing_report(period):
    return REPORTS / f"timing_{period}ns.rpt"


# ---------------------------------------------------------------------------
# Detailed-route violations
# ---------------------------------------------------------------------------
def route_violations(text):
    """Number of entries in the detailed router's violation report.

    The router writes three lines for each violation and an empty file when
    the route is clean.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise BadReport("violation report has a partial entry")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not re.fullmatch(r"violation type: \S.*", kind):
            raise BadReport(f"unread violation line: {kind!r}")
        if not sources.startswith("srcs:"):
            raise BadReport(f"unread source line: {sources!r}")
        if not BBOX.fullmatch(box):
            raise BadReport(f"unread box line: {box!r}")
    return len(lines) // 3


# ---------------------------------------------------------------------------
# Slack report
# ---------------------------------------------------------------------------
def sections(text):
    marks = list(SECTION.finditer(text))
    found = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        title = mark.group(1).strip()
        if title in found:
            raise BadReport(f"two sections '{title}'")
        found[title] = text[mark.end():end]
    return found


def group_slack(body, title):
    """Worst slack over the path groups of one report_checks slack table."""
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise BadReport(f"'{title}' has no slack table")
    slacks = []
    for line in lines[2:]:
        row = GROUP_ROW.fullmatch(line)
        if not row:
            raise BadReport(f"'{title}': unread line {line!r}")
        slack = float(row.group(2))
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise BadReport(f"'{title}': slack {slack} is no timed path")
        slacks.append(slack)
    return min(slacks)


def worst_slacks(text, period):
    """Worst setup and hold slack over the corners, from timing.tcl's report."""
    first = text.strip().splitlines()[0] if text.strip() else ""
    stated = re.fullmatch(r"clock period (\S+) ns", first)
    if not stated:
        raise BadReport("report does not state its clock period")
    try:
        stated_period = float(stated.group(1))
    except ValueError:
        raise BadReport(f"unread clock period {stated.group(1)!r}") from None
    if not math.isclose(stated_period, period, rel_tol=1e-6):
        raise BadReport(f"report is timed at {stated_period} ns, not {period} ns")

    found = sections(text)
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            title = f"{check} {corner}"
            if title not in found:
                raise BadReport(f"no section '{title}'")
            values.append(group_slack(found[title], title))
        worst[check] = min(values)
    return worst


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise BadReport(f"{path} is missing")
    return path.read_text()


def figures(work):
    lines = [f"route_violations = {route_violations(read(work / REPORTS / '5_route_drc.rpt'))}"]
    for suffix, period in PERIODS:
        worst = worst_slacks(read(work / timing_report(period)), period)
        lines.append(f"setup_slack{suffix}_ns = {worst['setup']:.4f}")
        lines.append(f"hold_slack{suffix}_ns = {worst['hold']:.4f}")
    return lines


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # the flow talks a lot, and none of it may reach stdout, where each
    # "name = value" line is taken as a figure
    log = work / "flow.log"
    with log.open("w") as output:
        status = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.exit("\n".join(tail) + f"\nflow.py: the flow failed with status {status}, see {log}")

    try:
        lines = figures(work)
    except BadReport as error:
        sys.exit(f"flow.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
