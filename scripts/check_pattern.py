#!/usr/bin/env python3
"""Bit errors, access time and precharge interlock of a whole-macro pattern run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.5
LOW_SHARE, HIGH_SHARE = 0.3, 0.7  # a DOUT level between these is no logic level


def vector_names(interlock):
    names = ["v(clk)"] + [f"v(dout{bit})" for bit in range(pattern.BITS)]
    if interlock:
        names += [f"v(wwl{row})" for row in range(pattern.WORDS)] + ["v(pch_b)"]
    return names


def clock_edges(time, clock, vdd, cycles):
    """50% rising edge of CLK for each cycle, matched to the pattern's timing."""
    at, direction = crossings(time, clock, vdd / 2)
    rising = at[direction > 0]
    edges = []
    for index in range(len(cycles)):
        nominal = pattern.rising_edge_ns(index) * 1e-9
        near = rising[np.abs(rising - nominal) < 2e-9]
        if near.size != 1:
            raise MeasurementError(f"cycle {index}: {near.size} CLK rising edges near {nominal * 1e9:g} ns")
        edges.append(float(near[0]))
    return edges


def level(time, value, at, vdd):
    sample = float(np.interp(at, time, value))
    if sample >= HIGH_SHARE * vdd:
        return 1
    if sample <= LOW_SHARE * vdd:
        return 0
    return None


def evaluate(time, vectors, cycles, vdd, initial=None):
    """Bit errors and the worst access over every read, with the cycle and bit where it lies."""
    reads = dict(pattern.expected_reads(cycles, initial))
    if not reads:
        raise MeasurementError("the pattern has no read")
    if time[-1] < pattern.end_ns(cycles) * 1e-9 - SAMPLE_BEFORE_EDGE_NS * 1e-9:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:g} ns, before the pattern")
    edges = clock_edges(time, vectors["v(clk)"], vdd, cycles)
    ends = edges[1:] + [pattern.end_ns(cycles) * 1e-9]
    errors = 0
    worst = None
    previous = [None] * pattern.BITS
    started = False
    for index, cycle in enumerate(cycles):
        start, stop = edges[index], ends[index]
        sample = stop - SAMPLE_BEFORE_EDGE_NS * 1e-9
        started = started or index in reads
        for bit in range(pattern.BITS):
            dout = vectors[f"v(dout{bit})"]
            at, _ = crossings(time, dout, vdd / 2)
            inside = at[(at > start) & (at <= sample)]
            now = level(time, dout, sample, vdd)
            if index in reads:
                want = (reads[index] >> bit) & 1
                if now != want:
                    errors += 1
                elif previous[bit] is not None and previous[bit] != want:
                    if inside.size == 0:
                        raise MeasurementError(f"cycle {index} bit {bit}: DOUT changed with no crossing")
                    access = float(inside[-1]) - start
                    if worst is None or access > worst[0]:
                        worst = (access, index, cycle.address, bit)
            elif started and inside.size:
                errors += 1
            previous[bit] = now
    return errors, worst


def interlock(time, vectors, cycles, vdd):
    """Least time from the selected WWL falling to PCH_B falling, over every write."""
    edges = clock_edges(time, vectors["v(clk)"], vdd, cycles)
    ends = edges[1:] + [pattern.end_ns(cycles) * 1e-9]
    least = None
    for index, cycle in enumerate(cycles):
        if cycle.operation != "write":
            continue
        start, stop = edges[index], ends[index]
        at, direction = crossings(time, vectors[f"v(wwl{cycle.address})"], vdd / 2)
        falls = at[(direction < 0) & (at > start) & (at < stop)]
        rises = at[(direction > 0) & (at > start - 5e-9) & (at < stop)]
        if falls.size != 1 or rises.size != 1:
            raise MeasurementError(f"cycle {index}: WWL{cycle.address} rises {rises.size} and falls {falls.size} times")
        at, direction = crossings(time, vectors["v(pch_b)"], vdd / 2)
        precharge = at[(direction < 0) & (at > start) & (at < stop)]
        if precharge.size != 1:
            raise MeasurementError(f"cycle {index}: PCH_B falls {precharge.size} times")
        gap = float(precharge[0] - falls[0])
        if least is None or gap < least:
            least = gap
    if least is None:
        raise MeasurementError("the pattern has no write")
    return least


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("--data", type=Path, help="wrdata file (default: pattern.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--interlock", action="store_true")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "pattern.dat"
    cycles = pattern.load(args.pattern)
    time, vectors = read_wrdata(data, vector_names(args.interlock))
    errors, worst = evaluate(time, vectors, cycles, vdd, pattern.load_state(args.pattern))
    print(f"bit_errors = {errors}")
    if worst is None:
        raise MeasurementError("no read changed DOUT, so no access time can be measured")
    access, index, address, bit = worst
    print(f"access_ns = {access * 1e9:.4f}")
    print(f"access_cycle = {index}")
    print(f"access_word = {address}")
    print(f"access_bit = {bit}")
    if args.interlock:
        print(f"wwl_to_pch_ns = {interlock(time, vectors, cycles, vdd) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
