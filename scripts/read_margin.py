#!/usr/bin/env python3
"""Read margins at the latch input gates of the read_margin bench, worst column, at the sense instant."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from check_pattern import cycle_bounds, sense_instant, settled_vdd  # noqa: E402
from waveform import MeasurementError, read_table, value_at  # noqa: E402

ALL_ONES = (1 << pattern.BITS) - 1


def vector_names():
    return (["v(clk)", "v(vdd)", "v(xdut.sae)", "v(xdut.vref)"]
            + [f"v(xdut.rbl{column})" for column in range(pattern.BITS)])


def worst_column(time, vectors, at, stored):
    """Least margin over the 16 columns and its column: VREF less RBL for a 0, RBL less VREF for a 1."""
    vref = value_at(time, vectors["v(xdut.vref)"], at)
    sign = -1 if stored else 1
    margins = [sign * (vref - value_at(time, vectors[f"v(xdut.rbl{column})"], at)) for column in range(pattern.BITS)]
    column = min(range(pattern.BITS), key=margins.__getitem__)
    return margins[column], column


def highest_one(time, vectors, at, vdd):
    """The highest RBL at the sense instant of the read of 1s, less the settled VDD, and its column."""
    levels = [value_at(time, vectors[f"v(xdut.rbl{column})"], at) for column in range(pattern.BITS)]
    column = max(range(pattern.BITS), key=levels.__getitem__)
    return levels[column] - vdd, column


def check_reads(cycles, initial, rerun, written, zero, one):
    """The three reads must be those the figures are named after; the read of 1s is in the rerun."""
    reads = dict(pattern.expected_reads(cycles, initial))
    for name, index, word in (("written", written, 0), ("zero", zero, 0)):
        if reads.get(index) != word:
            raise MeasurementError(f"cycle {index} ({name}) is not a read of {word:04x}")
    if rerun is None:
        raise MeasurementError("the pattern has no rerun for the read of 1s")
    count, words = rerun
    if one >= count or dict(pattern.expected_reads(cycles[:count], words)).get(one) != ALL_ONES:
        raise MeasurementError(f"cycle {one} of the rerun is not a read of {ALL_ONES:04x}")
    if any(word != ALL_ONES for word in words):
        raise MeasurementError("the rerun does not start with every word at 1")
    before = cycles[written - 1] if written > 0 else None
    if (before is None or before.operation != "write" or before.address != cycles[written].address
            or before.mask != ALL_ONES or before.data != 0):
        raise MeasurementError(f"cycle {written} does not read the word that the cycle before wrote to 0")
    address = cycles[written].address
    earlier = [cycle for cycle in cycles[:written - 1] if cycle.operation == "write" and cycle.address == address]
    if initial is None or initial[address] != ALL_ONES or earlier:
        raise MeasurementError(f"the word read in cycle {written} did not hold 1s before its write")


def instant(run, cycles, index):
    """Sense instant of a cycle, its start, and the settled supply of the run."""
    time, vectors = run
    vdd = settled_vdd(time, vectors["v(vdd)"])
    bounds = cycle_bounds(time, vectors, cycles, vdd)
    return sense_instant(time, vectors["v(xdut.sae)"], *bounds[index], vdd), bounds[index][0], vdd


def figures(first, second, cycles, initial, rerun, written, zero, one):
    """Margins from the first run (written 0, 0) and the rerun (1), each a (time, vectors) pair."""
    check_reads(cycles, initial, rerun, written, zero, one)
    written_at, _, vdd = instant(first, cycles, written)
    zero_at, zero_start, _ = instant(first, cycles, zero)
    one_at, _, _ = instant(second, cycles[:rerun[0]], one)
    margin0, column0 = worst_column(*first, zero_at, 0)
    written0, column_written = worst_column(*first, written_at, 0)
    margin1, column1 = worst_column(*second, one_at, 1)
    lift, column_lift = highest_one(*second, one_at, vdd)
    return [("vdd_v", round(vdd, 5)),
            ("clk_to_sae_ns", round((zero_at - zero_start) * 1e9, 4)),
            ("margin0_mv", round(margin0 * 1e3, 2)), ("margin0_column", column0),
            ("margin1_mv", round(margin1 * 1e3, 2)), ("margin1_column", column1),
            ("written0_mv", round(written0 * 1e3, 2)), ("written0_column", column_written),
            ("rbl1_over_vdd_mv", round(lift * 1e3, 2)), ("rbl1_over_vdd_column", column_lift)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("--written", type=int, required=True, help="cycle that reads the word just written to 0")
    parser.add_argument("--zero", type=int, required=True, help="cycle that reads 0s, every other row at 0")
    parser.add_argument("--one", type=int, required=True, help="cycle of the rerun that reads 1s, every other row at 1")
    parser.add_argument("--data", type=Path, help="wrdata file of the first run (default: margin.dat in $SIGNOFF_DIR)")
    parser.add_argument("--rerun-data", type=Path, help="wrdata file of the rerun (default: margin_rerun.dat)")
    args = parser.parse_args(argv)
    try:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "margin.dat"
        rerun_data = args.rerun_data or Path(os.environ["SIGNOFF_DIR"]) / "margin_rerun.dat"
        cycles = pattern.load(args.pattern)
        initial = pattern.load_state(args.pattern)
        rerun = pattern.load_rerun(args.pattern)
        first = read_table(data, vector_names())
        second = read_table(rerun_data, vector_names())
        values = figures(first, second, cycles, initial, rerun, args.written, args.zero, args.one)
    except (KeyError, OSError, ValueError) as error:
        print(f"read_margin: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
