#!/usr/bin/env python3
"""Compare freshly generated sizing tables with the committed ones."""

import argparse
import csv
import math
import sys
from pathlib import Path


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if len(rows) < 2:
        raise ValueError(f"{path}: no rows")
    width = len(rows[0])
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != width:
            raise ValueError(f"{path}: row {number} has {len(row)} fields, the header {width}")
    return rows[0], rows[1:]


def differences(committed, fresh, relative, absolute):
    """Cells of two tables that differ beyond relative or absolute tolerance."""
    header_a, rows_a = read_table(committed)
    header_b, rows_b = read_table(fresh)
    if header_a != header_b:
        return [f"{committed.name}: header {header_a} against {header_b}"]
    if len(rows_a) != len(rows_b):
        return [f"{committed.name}: {len(rows_a)} rows against {len(rows_b)}"]
    found = []
    for number, (row_a, row_b) in enumerate(zip(rows_a, rows_b), start=2):
        for column, a, b in zip(header_a, row_a, row_b):
            try:
                x, y = float(a), float(b)
            except ValueError:
                if a != b:
                    found.append(f"{committed.name} row {number} {column}: {a} against {b}")
                continue
            if not math.isclose(x, y, rel_tol=relative, abs_tol=absolute):
                found.append(f"{committed.name} row {number} {column}: {a} against {b}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("committed", type=Path)
    parser.add_argument("fresh", type=Path)
    parser.add_argument("--relative", type=float, default=1e-3)
    parser.add_argument("--absolute", type=float, default=1e-15)
    args = parser.parse_args(argv)
    names = sorted(path.name for path in args.committed.glob("*.csv"))
    fresh_names = sorted(path.name for path in args.fresh.glob("*.csv"))
    if not names:
        print(f"no tables in {args.committed}", file=sys.stderr)
        return 1
    if names != fresh_names:
        print(f"tables differ in name: {names} against {fresh_names}", file=sys.stderr)
        return 1
    found = []
    for name in names:
        found += differences(args.committed / name, args.fresh / name, args.relative, args.absolute)
    for line in found[:20]:
        print(line, file=sys.stderr)
    if found:
        print(f"{len(found)} values differ", file=sys.stderr)
        return 1
    print(f"{len(names)} tables agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
