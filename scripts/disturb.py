#!/usr/bin/env python3
"""Largest storage-node excursion of half-selected cells in the disturb bench, as a share of VDD."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from check_pattern import cycle_bounds, settled_vdd  # noqa: E402
from waveform import MeasurementError, excursion, read_table  # noqa: E402

NODES = ("q", "qb")


def node_name(row, column, node):
    return f"v(xdut.xarray.xr{row}c{column}.{node})"


def half_selected(cycle):
    """Cells a write disturbs: other rows of each written column, and the unwritten bits of its row."""
    column, row = [], []
    for bit in range(pattern.BITS):
        if (cycle.mask >> bit) & 1:
            column += [(other, bit) for other in range(pattern.WORDS) if other != cycle.address]
        else:
            row.append((cycle.address, bit))
    return column, row


def vector_names(cycles):
    cells = set()
    for cycle in cycles:
        if cycle.operation == "write":
            column, row = half_selected(cycle)
            cells.update(column + row)
    return ["v(clk)", "v(vdd)"] + [node_name(r, c, node) for r, c in sorted(cells) for node in NODES]


def worst(time, vectors, cycles, vdd):
    """Largest excursion and its place for the column and the row half-selects, over every write cycle.

    A node's excursion is its largest move either way from where it stood when the
    cycle's CLK edge came."""
    bounds = cycle_bounds(time, vectors, cycles, vdd)
    found = {"column": None, "row": None}
    for index, cycle in enumerate(cycles):
        if cycle.operation != "write":
            continue
        start, stop = bounds[index]
        for kind, cells in zip(("column", "row"), half_selected(cycle)):
            for row, column in cells:
                for node in NODES:
                    move = excursion(time, vectors[node_name(row, column, node)], start, stop)
                    if found[kind] is None or move > found[kind][0]:
                        found[kind] = (move, index, f"xr{row}c{column}.{node}")
    for kind, value in found.items():
        if value is None:
            raise MeasurementError(f"no write of the pattern half-selects a cell in its {kind}")
    return found


def figures(time, vectors, cycles):
    vdd = settled_vdd(time, vectors["v(vdd)"])
    found = worst(time, vectors, cycles, vdd)
    values = [("vdd_v", round(vdd, 5))]
    for kind in ("column", "row"):
        values.append((f"{kind}_frac", round(found[kind][0] / vdd, 6)))
    return values, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("--data", type=Path, help="wrdata file (default: disturb.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "disturb.dat"
        cycles = pattern.load(args.pattern)
        time, vectors = read_table(data, vector_names(cycles))
        values, found = figures(time, vectors, cycles)
    except (KeyError, OSError, ValueError) as error:
        print(f"disturb: {error}", file=sys.stderr)
        return 1
    for kind, (move, index, node) in found.items():
        print(f"worst {kind} half-select: {node} in cycle {index}, {move * 1e3:.2f} mV", file=sys.stderr)
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
