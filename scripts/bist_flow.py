#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the March C- controller and prints its slack and routing violations."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = ("sky130hd", "march_bist", "base")
CORNERS = ("slow", "fast")
TIMEOUT_S = 1800

PATH_SLACK = re.compile(r"^(\S+)\s+slack \((?:MET|VIOLATED)\)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)$")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"not a number in {where}: {text!r}") from None
    if value != value or abs(value) == float("inf"):
        raise ReportError(f"not a finite number in {where}: {text!r}")
    return value


def corner_slacks(text):
    """{(corner, 'setup' or 'hold'): worst slack in ns} from the per-corner report."""
    slacks = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        words = line.split()
        if len(words) == 3 and words[0] == "corner" and words[2] in ("setup", "hold"):
            key = (words[1], words[2])
            if key in slacks:
                raise ReportError(f"{' '.join(key)} reported twice")
            slacks[key] = None
        elif not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        elif key is None:
            raise ReportError(f"unread line: {line!r}")
        elif GROUP_ROW.match(line):
            value = number(GROUP_ROW.match(line).group(2), " ".join(key))
            slacks[key] = value if slacks[key] is None else min(slacks[key], value)
        else:
            raise ReportError(f"unread line: {line!r}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if slacks.get((corner, check)) is None:
                raise ReportError(f"no {check} slack at the {corner} corner")
    return slacks


def final_worst(text):
    """Worst setup and hold slack over every corner, from the worst paths of the flow's final report."""
    found = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("finish "):
            section = {"finish report_checks -path_delay max": "setup",
                       "finish report_checks -path_delay min": "hold"}.get(line)
            continue
        match = PATH_SLACK.match(line)
        if section and match:
            if section in found:
                raise ReportError(f"two worst {section} paths in the final report")
            found[section] = number(match.group(1), "the final report")
    for side in ("setup", "hold"):
        if side not in found:
            raise ReportError(f"no worst {side} path in the final report")
    return found


def worst_slacks(corner_text, final_text):
    """Worst setup and hold over the slow and fast corners, checked against the final report."""
    slacks = corner_slacks(corner_text)
    final = final_worst(final_text)
    worst = {}
    for side in ("setup", "hold"):
        worst[side] = min(slacks[(corner, side)] for corner in CORNERS)
        # the final report prints two decimals
        if abs(worst[side] - final[side]) > 0.006:
            raise ReportError(f"worst {side} slack {worst[side]} over the corners, {final[side]} in the final report")
    return worst, slacks


def route_violations(drc_text, route_log):
    """Violations listed in the detailed router's report, which must agree with its log."""
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.", route_log)
    if "Complete detail routing" not in route_log or not counts:
        raise ReportError("the detailed router did not finish")
    if int(counts[-1]) != listed:
        raise ReportError(f"{listed} violations in the report, {counts[-1]} in the router's log")
    return listed


def electrical_violations(text):
    """Slew, capacitance and fanout violations counted in the flow's final report."""
    found = {}
    for kind in ("slew", "cap", "fanout"):
        counts = re.findall(rf"^max {kind} violation count (\d+)$", text, re.MULTILINE)
        if len(counts) != 1:
            raise ReportError(f"no single max {kind} violation count in the final report")
        found[kind] = int(counts[0])
    return found


def synthesised_cells(text):
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.MULTILINE)
    if not match:
        raise ReportError("no cell count in the synthesis report")
    return int(match.group(1))


def read(path):
    try:
        return path.read_text()
    except OSError:
        raise ReportError(f"missing report {path}") from None


def run_flow(work, cores):
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", os.environ.get("FLOW_HOME", ""), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    if not command[2]:
        raise ReportError("FLOW_HOME is not set")
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ReportError(f"the flow took over {TIMEOUT_S} s") from None
    if done.returncode != 0:
        tail = (work / "flow.log").read_text()[-3000:]
        raise ReportError(f"the flow exited with {done.returncode}:\n{tail}")


def figures(work):
    reports = work.joinpath("reports", *DESIGN)
    logs = work.joinpath("logs", *DESIGN)
    final = read(reports / "6_finish.rpt")
    worst, slacks = worst_slacks(read(reports / "6_finish_corners.rpt"), final)
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    electrical = electrical_violations(final)
    cells = synthesised_cells(read(reports / "synth_stat.txt"))
    return worst, slacks, violations, electrical, cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default $SIGNOFF_DIR/orfs, else build/bist_flow)")
    parser.add_argument("--cores", type=int, default=2, choices=(1, 2))
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = args.work or (Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "bist_flow")
    work = work.resolve()

    began = time.monotonic()
    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        worst, slacks, violations, electrical, cells = figures(work)
    except ReportError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.4f}")
    for kind, count in electrical.items():
        print(f"max_{kind}_violations = {count}")
    print(f"synthesised_cells = {cells}")
    if not args.reports_only:
        print(f"flow_s = {time.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
