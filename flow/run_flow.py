#!/usr/bin/env python3
"""ssadc8_ctrl through the stock OpenROAD flow on ihp-sg13g2, with figures from the flow's reports."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "ssadc8_ctrl"
CORES = 2
DESIGN_FILES = [
    "rtl/ssadc8_ctrl.sv",
    "flow/config.mk",
    "flow/constraint.sdc",
    "flow/make_tracks.tcl",
    "flow/fastroute.tcl",
    "flow/fill_before_route.tcl",
]
FLOW_FOLDERS = ["design", "logs", "objects", "reports", "results"]
LOG_TAIL = 30

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A flow report that is missing or does not read as the flow writes it."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def section(report, title):
    """Body of the report section headed by the line `title`, up to the next rule of equals signs."""
    pattern = re.compile(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
    bodies = pattern.findall(report)
    if len(bodies) != 1:
        raise ReportError(f"{len(bodies)} sections '{title}' in the report, not one")
    return bodies[0]


# timing

def path_slacks(body):
    """Slack of every path in a report_checks section, one per path group."""
    starts = len(re.findall(r"^Startpoint: ", body, re.M))
    slacks = []
    for line in body.splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"slack line does not parse: {line.strip()}")
        slack = float(match.group(1))
        if (match.group(2) == "VIOLATED") != (slack < 0):
            raise ReportError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise ReportError("no path with a slack in the section")
    if len(slacks) != starts:
        raise ReportError(f"{starts} paths but {len(slacks)} slacks in the section")
    return slacks


def worst_slacks(report, stage="finish"):
    """Worst setup and hold slack in ns over the corners that the flow timed."""
    setup = min(path_slacks(section(report, f"{stage} report_checks -path_delay max")))
    hold = min(path_slacks(section(report, f"{stage} report_checks -path_delay min")))
    return setup, hold


# power and area

def leakage_w(report, corner, stage="finish"):
    """Total leakage in W at one corner, from the power section of the report."""
    body = section(report, f"{stage} report_power")
    blocks = re.split(r"^Corner: (\S+)\n", body, flags=re.M)
    tables = {name: table for name, table in zip(blocks[1::2], blocks[2::2])}
    if corner not in tables:
        raise ReportError(f"no power table for corner {corner}")
    lines = tables[corner].splitlines()
    headers = [line.split() for line in lines if line.startswith("Group")]
    if headers != [["Group", "Internal", "Switching", "Leakage", "Total"]]:
        raise ReportError(f"power table of corner {corner} has an unknown heading")
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} Total rows in the power table of corner {corner}")
    match = re.fullmatch(rf"Total((?:\s+{NUMBER}){{4}})\s+{NUMBER}%\s*", totals[0])
    if not match:
        raise ReportError(f"Total row does not parse: {totals[0]}")
    leakage = float(match.group(1).split()[2])
    if leakage < 0:
        raise ReportError(f"negative leakage at corner {corner}")
    return leakage


def design_area_um2(log):
    """Standard-cell area from the last report_design_area line of a stage log."""
    areas = re.findall(rf"^Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.$", log, re.M)
    if not areas:
        raise ReportError("no 'Design area' line in the log")
    area = float(areas[-1])
    if not area > 0:
        raise ReportError("the design area is not positive")
    return area


# routing

def route_violations(drc_report, route_log):
    """Violations left by detailed routing, counted in its DRC report and checked against its log.

    The router writes an empty report when it ends clean, so an empty report counts only where its
    log ends on zero violations too.
    """
    count = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not (re.match(r"\s+srcs: ", line) or re.match(r"\s+bbox = .* on Layer \S+$", line) or not line.strip()):
            raise ReportError(f"DRC report line does not parse: {line.strip()}")
    logged = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not logged:
        raise ReportError("the route log gives no violation count")
    if int(logged[-1]) != count:
        raise ReportError(f"the DRC report lists {count} violations and the route log ends on {logged[-1]}")
    return count


# the flow

def run_flow(run_dir):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # Old reports must never be read as this run's, so the flow's folders start empty.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    design_dir = run_dir / "design"
    design_dir.mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy(ROOT / name, design_dir)

    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={design_dir / 'config.mk'}",
        f"WORK_HOME={run_dir}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    log_path = run_dir / "flow.log"
    start = time.monotonic()
    # The flow is a make of its own: a parallel make check's jobserver and flags must not reach it.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        sys.exit(f"the flow stopped with exit code {result.returncode} after {seconds:.0f} s, see {log_path}")
    print(f"flow finished in {seconds:.0f} s, log in {log_path}")


def figures(run_dir):
    reports = run_dir / "reports" / PLATFORM / DESIGN / "base"
    logs = run_dir / "logs" / PLATFORM / DESIGN / "base"
    final = read(reports / "6_finish.rpt")
    setup, hold = worst_slacks(final)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "slack_ns": min(setup, hold),
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "area_um2": design_area_um2(read(logs / "6_report.log")),
        "leakage_fast_nw": leakage_w(final, "fast") * 1e9,
    }


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: run_flow.py [RUN_FOLDER]")
    if len(sys.argv) == 2:
        run_dir = Path(sys.argv[1])
    else:
        run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    run_flow(run_dir)
    try:
        values = figures(run_dir)
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    for name, value in values.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
