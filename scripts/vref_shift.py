#!/usr/bin/env python3
"""VREF at the sense instant with TM 0 and TM 1, and its first 100 mV fall, in the vref bench."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from check_pattern import cycle_bounds, sense_instant, settled_vdd  # noqa: E402
from waveform import MeasurementError, crossing, read_table, value_at  # noqa: E402

FALL_V = 0.1


def vector_names():
    return ["v(clk)", "v(vdd)", "v(xdut.sae)", "v(xdut.vref)", "v(xdut.rvgr)"]


def tm_state(cycles, index):
    """TM as the last tm cycle before a cycle left it, 0 from power-up."""
    state = 0
    for cycle in cycles[:index]:
        if cycle.operation == "tm":
            state = cycle.test_mode
    return state


def check_reads(cycles, off, on):
    for index, want in ((off, 0), (on, 1)):
        if not 0 <= index < len(cycles) or cycles[index].operation != "read":
            raise MeasurementError(f"cycle {index} is not a read")
        if tm_state(cycles, index) != want:
            raise MeasurementError(f"cycle {index} reads with TM {tm_state(cycles, index)}, not {want}")
    if cycles[off].address != cycles[on].address:
        raise MeasurementError(f"cycles {off} and {on} read different words")


def figures(time, vectors, cycles, off, on):
    check_reads(cycles, off, on)
    vdd = settled_vdd(time, vectors["v(vdd)"])
    bounds = cycle_bounds(time, vectors, cycles, vdd)
    sae = vectors["v(xdut.sae)"]
    vref = vectors["v(xdut.vref)"]
    instant_off = sense_instant(time, sae, *bounds[off], vdd)
    instant_on = sense_instant(time, sae, *bounds[on], vdd)
    level_off = value_at(time, vref, instant_off)
    level_on = value_at(time, vref, instant_on)

    # first 100 mV of the TM 0 read, from the replica ground's fall
    start, stop = bounds[off]
    released = crossing(time, vectors["v(xdut.rvgr)"], vdd / 2, "fall", after=start)
    fallen = crossing(time, vref, vdd - FALL_V, "fall", after=released)
    if not released < fallen <= stop:
        raise MeasurementError(f"RVGR or VREF falls outside cycle {off}")
    return [("vdd_v", round(vdd, 5)), ("shift_mv", round((level_on - level_off) * 1e3, 3)),
            ("vref_mv", round(level_off * 1e3, 2)), ("vref_tm_mv", round(level_on * 1e3, 2)),
            ("fall100_ns", round((fallen - released) * 1e9, 4))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("--off", type=int, required=True, help="cycle that reads with TM 0")
    parser.add_argument("--on", type=int, required=True, help="cycle that reads the same word with TM 1")
    parser.add_argument("--data", type=Path, help="wrdata file (default: vref.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "vref.dat"
        cycles = pattern.load(args.pattern)
        time, vectors = read_table(data, vector_names())
        values = figures(time, vectors, cycles, args.off, args.on)
    except (KeyError, OSError, ValueError) as error:
        print(f"vref_shift: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
