#!/usr/bin/env python3
"""Margin 0 of the path_margin bench: VREF less the highest RBL of a word of 0s at the sense instant."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from read_margin import instant, vector_names, worst_column  # noqa: E402
from waveform import MeasurementError, read_table  # noqa: E402


def figures(run, cycles, initial, zero):
    """Margin 0 of the read in cycle zero, which must return a word of 0s, its column and CLK to SAE."""
    if dict(pattern.expected_reads(cycles, initial)).get(zero) != 0:
        raise MeasurementError(f"cycle {zero} is not a read of 0000")
    at, start, vdd = instant(run, cycles, zero)
    margin, column = worst_column(*run, at, 0)
    return [("vdd_v", round(vdd, 5)), ("clk_to_sae_ns", round((at - start) * 1e9, 4)),
            ("margin0_mv", round(margin * 1e3, 2)), ("margin0_column", column)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("--zero", type=int, required=True, help="cycle that reads 0s")
    parser.add_argument("--data", type=Path, help="wrdata file of the run (default: margin.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "margin.dat"
        cycles = pattern.load(args.pattern)
        values = figures(read_table(data, vector_names()), cycles, pattern.load_state(args.pattern), args.zero)
    except (KeyError, OSError, ValueError) as error:
        print(f"path_margin: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
