"""Segment decoder through the stock flow: slacks and route violations from its final reports."""

import os
import re
import subprocess
import sys
from pathlib import Path

from ladder.waveform import MeasurementError, main_guard, parse_number, print_figures

CORNERS = ("slow", "fast")
DESIGN = "sky130hd/ladder_decoder/base"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def section(text, title, path):
    """Body of the report_metrics section headed `title`."""
    pattern = r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)"
    found = re.findall(pattern, text, re.S | re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} sections '{title}' where one was expected")
    return found[0]


def worst_slack(text, title, delay, path):
    """Worst slack over the paths of one report_checks section, each timed at a known corner."""
    blocks = re.split(r"^Startpoint:", section(text, title, path), flags=re.M)[1:]
    if not blocks:
        raise MeasurementError(f"{path}: no path under '{title}'")
    worst = None
    for block in blocks:
        kinds = re.findall(r"^Path Type:\s*(\S+)\s*$", block, re.M)
        corners = re.findall(r"^Corner:\s*(\S+)\s*$", block, re.M)
        slacks = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if kinds != [delay]:
            raise MeasurementError(f"{path}: a path under '{title}' is not of type {delay}")
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise MeasurementError(f"{path}: a path under '{title}' has corner {corners}")
        if len(slacks) != 1:
            raise MeasurementError(f"{path}: a path under '{title}' has {len(slacks)} slack lines")
        value, verdict = slacks[0]
        slack = parse_number(value, path)
        if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
            raise MeasurementError(f"{path}: slack {value} is marked {verdict}")
        worst = slack if worst is None else min(worst, slack)
    return worst


def timed_corners(text, path):
    """Corners whose Liberty the final report's session read."""
    corners = set(re.findall(r"^read_liberty -corner (\S+) \S+$", text, re.M))
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise MeasurementError(f"{path}: no Liberty read for corner " + ", ".join(missing))
    return corners


def route_violations(drc_text, drc_path, log_text, log_path):
    """Violations left by detailed routing, counted in its report and checked against its last count."""
    counted = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    stated = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.M)
    if not stated:
        raise MeasurementError(f"{log_path}: no count of violations")
    last = parse_number(stated[-1], log_path, int)
    if last != counted:
        raise MeasurementError(f"{log_path} counts {last} violations, {drc_path} lists {counted}")
    return counted


def measure(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN

    final_path = reports / "6_finish.rpt"
    final = read_text(final_path)
    log_path = logs / "6_report.log"
    timed_corners(read_text(log_path), log_path)
    setup = worst_slack(final, "finish report_checks -path_delay max", "max", final_path)
    hold = worst_slack(final, "finish report_checks -path_delay min", "min", final_path)

    drc_path = reports / "5_route_drc.rpt"
    route_path = logs / "5_2_route.log"
    violations = route_violations(read_text(drc_path), drc_path, read_text(route_path), route_path)

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def run_flow(work):
    Path(work).mkdir(parents=True, exist_ok=True)
    log_path = Path(work) / "run.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["bash", "flow/run.sh", str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read_text(log_path).splitlines(keepends=True)[-15:])
        print(tail, file=sys.stderr, end="")
        raise MeasurementError(f"flow/run.sh stopped with status {result.returncode}, see {log_path}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(folder, "flow") if folder else os.path.join("build", "flow")
    run_flow(work)
    print_figures(measure(work))


if __name__ == "__main__":
    main_guard(main)
