#!/usr/bin/env python3
"""Compiles and runs the March C- testbench in Icarus and prints its figures."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/sram16x16.sv", "rtl/march_bist.sv", "benches/march_bist_tb.sv")
TOP = "march_bist_tb"
PREFIX = "march:"
FIGURES = ("test_cycles", "failures", "reset_unknowns", "faults_injected", "faults_flagged")
CLOCK_NS = 20.0
TIMEOUT_S = 300


class LogError(Exception):
    pass


def parse(text):
    """Figures, fault names and failure lines of the testbench's log."""
    figures = {}
    flagged, missed, details = [], [], []
    ended = False
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        if ended:
            raise LogError(f"line after the end: {line!r}")
        words = line[len(PREFIX):].split()
        if words == ["end"]:
            ended = True
        elif words[:1] == ["failure"]:
            details.append(" ".join(words[1:]))
        elif words[:2] == ["fault", "flagged"] and len(words) == 3:
            flagged.append(words[2])
        elif words[:2] == ["fault", "missed"] and len(words) == 3:
            missed.append(words[2])
        elif len(words) == 2 and words[0] in FIGURES:
            if words[0] in figures:
                raise LogError(f"{words[0]} printed twice")
            try:
                figures[words[0]] = int(words[1])
            except ValueError:
                raise LogError(f"not a count: {line!r}") from None
        else:
            raise LogError(f"unread line: {line!r}")

    if not ended:
        raise LogError("the testbench did not reach its end")
    absent = [name for name in FIGURES if name not in figures]
    if absent:
        raise LogError("missing: " + ", ".join(absent))
    if any(figures[name] < 0 for name in FIGURES if name != "test_cycles"):
        raise LogError("a negative count")
    if figures["faults_injected"] != len(flagged) + len(missed):
        raise LogError(f"{figures['faults_injected']} faults injected, {len(flagged) + len(missed)} named")
    if figures["faults_flagged"] != len(flagged):
        raise LogError(f"{figures['faults_flagged']} faults flagged, {len(flagged)} named")
    if len(details) > figures["failures"] or (figures["failures"] > 0) != bool(details):
        raise LogError(f"{figures['failures']} failures against {len(details)} failure lines")
    return {"figures": figures, "flagged": flagged, "missed": missed, "details": details}


def simulate(folder):
    """Compiles and runs the testbench in folder and returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "march_bist_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image),
                       *(str(ROOT / source) for source in SOURCES)]
    steps = (("compile", compile_command), ("simulation", ["vvp", "-n", str(image)]))
    for name, command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise LogError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise LogError(f"{name} took over {TIMEOUT_S} s") from None
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogError(f"{name} exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/bist)")
    parser.add_argument("--log", type=Path, help="read this log instead of simulating")
    args = parser.parse_args(argv)
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    try:
        text = args.log.read_text() if args.log else simulate(folder)
        result = parse(text)
    except (LogError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    figures = result["figures"]
    for line in result["details"]:
        print(f"failure: {line}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if figures["test_cycles"] > 0:
        print(f"test_us = {figures['test_cycles'] * CLOCK_NS / 1000:.2f}")
    for name in result["missed"]:
        print(f"missed fault: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
