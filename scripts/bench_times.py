#!/usr/bin/env python3
"""Wall time of every ngspice run of a signoff run, from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_times(spec):
    """Seconds from writing run.sp to the last line of run.log, for each bench and run folder."""
    times = defaultdict(dict)
    folders = sorted(path.parent for path in Path(spec).glob("*/*/run.sp"))
    if not folders:
        raise ValueError(f"no run folders under {spec}")
    for folder in folders:
        log = folder / "run.log"
        if not log.exists():
            raise ValueError(f"{folder} has a deck and no log")
        seconds = log.stat().st_mtime - (folder / "run.sp").stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{folder}: log older than its deck")
        times[folder.parent.name][folder.name] = seconds
    return times


def table(times):
    lines = ["| Bench | Runs | Longest run, s | All runs, s |", "|---|---|---|---|"]
    for bench in sorted(times, key=lambda name: -max(times[name].values())):
        runs = times[bench]
        longest = max(runs, key=runs.get)
        lines.append(f"| {bench} | {len(runs)} | {runs[longest]:.0f} ({longest}) | {sum(runs.values()):.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="?", default=Path("build/signoff/sram16x16/spec"))
    args = parser.parse_args(argv)
    print(table(run_times(args.spec)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
