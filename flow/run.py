#!/usr/bin/env python3
"""Stock OpenROAD flow for pll_ctrl on ihp-sg13g2; prints route_violations, setup_slack_ns and hold_slack_ns."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Worst setup and hold slack (ns) over the slow and fast corners of 6_corner_slack.rpt."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise ReportError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in found:
            raise ReportError(f"repeated slack line: {line!r}")
        found[(corner, check)] = float(value)
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in found]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    setup = min(found[(c, "setup")] for c in CORNERS)
    hold = min(found[(c, "hold")] for c in CORNERS)
    return setup, hold, found


def route_violations(route_log):
    """Detailed-route violations after the last iteration plus antenna nets, from 5_2_route.log."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not drc:
        raise ReportError("no violation count from the detailed router")
    if not antenna:
        raise ReportError("no antenna check after routing")
    return int(drc[-1]) + int(antenna[-1])


def stdcell_count(synth_stat):
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", synth_stat, re.MULTILINE)
    if not match:
        raise ReportError("no cell count in synth_stat.txt")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()
    work = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.stderr.write("FLOW_HOME is not set\n")
        return 1

    # every run starts from synthesis
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={args.threads}", "finish"],
            stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        sys.stderr.write(f"flow stopped (exit {done.returncode}), see {work / 'flow.log'}\n")
        return 1

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        setup, hold, found = corner_slacks((reports / "6_corner_slack.rpt").read_text())
        violations = route_violations((logs / "5_2_route.log").read_text())
        cells = stdcell_count((reports / "synth_stat.txt").read_text())
    except (OSError, ReportError) as error:
        sys.stderr.write(f"flow reports: {error}\n")
        return 1

    print(f"synth_cells = {cells}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {found[(corner, 'hold')]:.4f}")
    print(f"flow_seconds = {seconds:.0f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
