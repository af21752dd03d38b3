#!/usr/bin/env python3
"""Average supply current of a whole-macro pattern run, or standby leakage a bit of the array."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waveform import MeasurementError, average, read_table  # noqa: E402

SOURCE = "i(vsupply)"


def drawn(time, current, start, stop):
    """Average current that the supply delivers from start to stop.

    ngspice gives a source's branch current flowing into its positive node, so a
    supply that delivers shows a negative current."""
    value = -average(time, current, start, stop)
    if value <= 0:
        raise MeasurementError(f"the supply takes in {-value:.4g} A on average instead of delivering")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", type=Path, help="wrdata file (default: supply.dat in $SIGNOFF_DIR)")
    modes = parser.add_subparsers(dest="mode", required=True)
    cycles = modes.add_parser("cycles", help="idd_ua over whole cycles, from the first CLK edge to the end")
    cycles.add_argument("pattern", type=Path)
    standby = modes.add_parser("standby", help="leak_na_per_bit over a window")
    standby.add_argument("--from-ns", type=float, required=True)
    standby.add_argument("--to-ns", type=float, required=True)
    standby.add_argument("--bits", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "supply.dat"
        time, vectors = read_table(data, [SOURCE])
        if args.mode == "cycles":
            run = pattern.load(args.pattern)
            start, stop = pattern.rising_edge_ns(0) * 1e-9, pattern.end_ns(run) * 1e-9
            values = [("idd_ua", round(drawn(time, vectors[SOURCE], start, stop) * 1e6, 4))]
        else:
            if args.bits < 1:
                raise MeasurementError("the array has no bits")
            current = drawn(time, vectors[SOURCE], args.from_ns * 1e-9, args.to_ns * 1e-9)
            values = [("leak_na_per_bit", round(current / args.bits * 1e9, 6))]
    except (KeyError, OSError, ValueError) as error:
        print(f"supply_current: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
