#!/usr/bin/env python3
"""Average supply current of a whole-macro pattern run, standby leakage a bit of the array, or the
whole macro's standby current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waveform import MeasurementError, average, read_table, settled, window  # noqa: E402

SOURCE = "i(vsupply)"
OUTPUTS = [f"v(dout{bit})" for bit in range(pattern.BITS)]
SUPPLY_FLAT_V = 1e-3
SETTLED_SHARE = 0.01
OUTPUT_BAND = 0.1


def drawn(time, current, start, stop):
    """Average current that the supply delivers from start to stop.

    ngspice gives a source's branch current flowing into its positive node, so a
    supply that delivers shows a negative current."""
    value = -average(time, current, start, stop)
    if value <= 0:
        raise MeasurementError(f"the supply takes in {-value:.4g} A on average instead of delivering")
    return value


def idle(time, vectors, start, stop):
    """Standby current from start to stop, and the number of DOUT held low.

    Every DOUT must hold within OUTPUT_BAND of a rail, and the current must have
    settled: its means over the two halves of the window agree within SETTLED_SHARE."""
    vdd = settled(time, vectors["v(vdd)"], start, stop, SUPPLY_FLAT_V)
    low = 0
    for name in OUTPUTS:
        _, values = window(time, vectors[name], start, stop)
        if np.max(values) < OUTPUT_BAND * vdd:
            low += 1
        elif np.min(values) <= (1 - OUTPUT_BAND) * vdd:
            raise MeasurementError(f"{name} does not hold within {OUTPUT_BAND:g} VDD of a rail")
    middle = 0.5 * (start + stop)
    first, second = drawn(time, vectors[SOURCE], start, middle), drawn(time, vectors[SOURCE], middle, stop)
    if abs(second - first) > SETTLED_SHARE * max(first, second):
        raise MeasurementError(f"not settled: {first:.5g} A, then {second:.5g} A")
    return drawn(time, vectors[SOURCE], start, stop), low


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
    macro = modes.add_parser("idle", help="standby_ua of the whole macro over a window, and dout_low")
    macro.add_argument("--from-ns", type=float, required=True)
    macro.add_argument("--to-ns", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "supply.dat"
        names = [SOURCE, "v(vdd)", *OUTPUTS] if args.mode == "idle" else [SOURCE]
        time, vectors = read_table(data, names)
        if args.mode == "idle":
            current, low = idle(time, vectors, args.from_ns * 1e-9, args.to_ns * 1e-9)
            values = [("standby_ua", round(current * 1e6, 4)), ("dout_low", low)]
        elif args.mode == "cycles":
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
