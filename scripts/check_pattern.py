#!/usr/bin/env python3
"""Bit errors, access time and precharge interlock of a whole-macro pattern run."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waveform import MeasurementError, crossing, crossings, read_table, settled  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.5
ACCESS_LIMIT_NS = 10.0  # every read bit is sampled here too
LOW_SHARE, HIGH_SHARE = 0.3, 0.7  # a DOUT level between these is no logic level
# The sense instant is SAE through a tenth of VDD. HOLD has stopped VREF by then,
# the latch's threshold is the VREF of that instant (the offset testbench takes
# its split there), and the slice's own dummies have not yet moved its inputs.
SENSE_SHARE = 0.1
EDGE_WINDOW_NS = 2.0  # a CLK edge this close to its nominal time belongs to the cycle
VDD_SETTLED_V = 1e-3
WWL_OFF_SHARE = 0.1


def vector_names(interlock=False):
    names = ["v(clk)", "v(xdut.sae)"] + [f"v(dout{bit})" for bit in range(pattern.BITS)]
    if interlock:
        names += [f"v(xdut.wwl{row})" for row in range(pattern.WORDS)] + ["v(xdut.pch_b)"]
    return names


@dataclass
class Result:
    errors: int = 0
    sae_faults: int = 0
    worst: tuple = None  # (access, cycle, word, bit)
    faults: list = field(default_factory=list)


def clock_edges(time, clock, vdd, cycles):
    """50% rising edge of CLK for each cycle, matched to the pattern's timing."""
    at, direction = crossings(time, clock, vdd / 2)
    rising = at[direction > 0]
    edges = []
    for index in range(len(cycles)):
        nominal = pattern.rising_edge_ns(index) * 1e-9
        near = rising[np.abs(rising - nominal) < EDGE_WINDOW_NS * 1e-9]
        if near.size != 1:
            raise MeasurementError(f"cycle {index}: {near.size} CLK rising edges near {nominal * 1e9:g} ns")
        edges.append(float(near[0]))
    return edges


def cycle_bounds(time, vectors, cycles, vdd):
    """Start and end of every cycle: its CLK edge and the next one, or the pattern's end."""
    edges = clock_edges(time, vectors["v(clk)"], vdd, cycles)
    ends = edges[1:] + [pattern.end_ns(cycles) * 1e-9]
    return list(zip(edges, ends))


def level(time, value, at, vdd):
    sample = float(np.interp(at, time, value))
    if sample >= HIGH_SHARE * vdd:
        return 1
    if sample <= LOW_SHARE * vdd:
        return 0
    return None


def sense_fault(time, sae, start, stop, vdd, read):
    """A read cycle needs exactly one SAE pulse, low at both ends; any other cycle leaves SAE low."""
    at, direction = crossings(time, sae, vdd / 2)
    inside = (at > start) & (at <= stop)
    wanted = [1, -1] if read else []
    return list(direction[inside]) != wanted or level(time, sae, start, vdd) != 0


def evaluate(time, vectors, cycles, vdd, initial=None):
    """Every read bit and every held DOUT after the first read, and the SAE pulse of every cycle.

    A bit of a cycle is in error when its level at CLK plus the access limit or just
    before the next edge is not the expected one, when it crosses VDD/2 in a cycle in
    which it should hold, or crosses other than once in a read that turns it over. A
    cycle whose SAE pulse is missing, repeated or unwanted makes all its bits errors,
    before the first read too."""
    reads = dict(pattern.expected_reads(cycles, initial))
    if not reads:
        raise MeasurementError("the pattern has no read")
    if time[-1] < pattern.end_ns(cycles) * 1e-9 - 1e-12:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:g} ns, before the pattern")
    bounds = cycle_bounds(time, vectors, cycles, vdd)
    first_read = min(reads)
    result = Result()

    # DOUT before the first read may be anything, even no logic level. After that
    # a bit is expected to hold what it last showed, so one wrong read is one error.
    before = bounds[first_read][0] - SAMPLE_BEFORE_EDGE_NS * 1e-9
    held = [level(time, vectors[f"v(dout{bit})"], before, vdd) for bit in range(pattern.BITS)]

    for index, cycle in enumerate(cycles):
        start, stop = bounds[index]
        read = index in reads
        sae_fault = sense_fault(time, vectors["v(xdut.sae)"], start, stop, vdd, read)
        if sae_fault:
            result.sae_faults += 1
            result.faults.append((index, None, "SAE is not one pulse in a read and none elsewhere"))
        if index < first_read:
            result.errors += pattern.BITS if sae_fault else 0
            continue
        samples = (start + ACCESS_LIMIT_NS * 1e-9, stop - SAMPLE_BEFORE_EDGE_NS * 1e-9)
        for bit in range(pattern.BITS):
            dout = vectors[f"v(dout{bit})"]
            at, _ = crossings(time, dout, vdd / 2)
            inside = at[(at > start) & (at <= stop)]
            levels = [level(time, dout, sample, vdd) for sample in samples]
            want = (reads[index] >> bit) & 1 if read else held[bit]
            reasons = []
            if sae_fault:
                reasons.append("no clean SAE pulse")
            if None in levels or (want is not None and any(value != want for value in levels)):
                reasons.append("wrong or no logic level at a sample")
            if held[bit] is None:
                if inside.size > 1:
                    reasons.append(f"{inside.size} crossings after no logic level")
            elif read and held[bit] != want:
                if inside.size != 1:
                    reasons.append(f"{inside.size} crossings in a read that turns it over")
                else:
                    access = float(inside[0]) - start
                    if result.worst is None or access > result.worst[0]:
                        result.worst = (access, index, cycle.address, bit)
            elif inside.size:
                reasons.append(f"{inside.size} crossings while it should hold")
            if reasons:
                result.errors += 1
                result.faults.append((index, bit, "; ".join(reasons)))
            held[bit] = levels[-1]
    return result


def sense_instant(time, sae, start, stop, vdd):
    """SAE rising through SENSE_SHARE of VDD inside a cycle, which must happen exactly once."""
    at, direction = crossings(time, sae, SENSE_SHARE * vdd)
    rises = at[(direction > 0) & (at > start) & (at <= stop)]
    if rises.size != 1:
        raise MeasurementError(f"SAE rises {rises.size} times between {start * 1e9:g} and {stop * 1e9:g} ns")
    return float(rises[0])


def settled_vdd(time, supply):
    """VDD over the 10 ns before the first CLK edge, where it must have settled to 1 mV."""
    edge = pattern.rising_edge_ns(0) * 1e-9
    try:
        return settled(time, supply, edge - 10.5e-9, edge - 0.5e-9, VDD_SETTLED_V)
    except MeasurementError as error:
        raise MeasurementError(f"VDD before the first cycle: {error}") from None


def interlock(time, vectors, cycles, vdd):
    """Least time from the selected WWL falling to PCH_B falling, and longest WWL fall, over every write.

    The fall runs from VDD/2 to WWL_OFF_SHARE of VDD, where the write virtual-ground
    switch is off; the interlock must leave at least that much."""
    bounds = cycle_bounds(time, vectors, cycles, vdd)
    least = longest = None
    for index, cycle in enumerate(cycles):
        if cycle.operation != "write":
            continue
        start, stop = bounds[index]
        line = vectors[f"v(xdut.wwl{cycle.address})"]
        at, direction = crossings(time, line, vdd / 2)
        falls = at[(direction < 0) & (at > start) & (at < stop)]
        rises = at[(direction > 0) & (at > start - 5e-9) & (at < stop)]
        if falls.size != 1 or rises.size != 1:
            raise MeasurementError(f"cycle {index}: WWL{cycle.address} rises {rises.size} and falls {falls.size} times")
        off = crossing(time, line, WWL_OFF_SHARE * vdd, "fall", after=falls[0])
        at, direction = crossings(time, vectors["v(xdut.pch_b)"], vdd / 2)
        precharge = at[(direction < 0) & (at > start) & (at < stop)]
        if precharge.size != 1:
            raise MeasurementError(f"cycle {index}: PCH_B falls {precharge.size} times")
        gap = float(precharge[0] - falls[0])
        fall = off - float(falls[0])
        least = gap if least is None else min(least, gap)
        longest = fall if longest is None else max(longest, fall)
    if least is None:
        raise MeasurementError("the pattern has no write")
    return least, longest


def figures(time, vectors, cycles, vdd, initial=None, with_interlock=False):
    """Every figure of a pattern run, as (name, value) in print order."""
    result = evaluate(time, vectors, cycles, vdd, initial)
    if result.worst is None:
        raise MeasurementError("no read turned a DOUT over, so no access time can be measured")
    access, index, address, bit = result.worst
    values = [("bit_errors", result.errors), ("sae_faults", result.sae_faults),
              ("access_ns", round(access * 1e9, 4)), ("access_cycle", index), ("access_word", address),
              ("access_bit", bit)]
    if with_interlock:
        gap, fall = interlock(time, vectors, cycles, vdd)
        values += [("wwl_to_pch_ns", round(gap * 1e9, 4)), ("wwl_fall_ns", round(fall * 1e9, 4))]
    return values, result.faults


def rerun_figures(time, vectors, cycles, vdd, initial):
    """Bit errors and SAE faults of a deck's rerun, under their own names. DOUT comes up high in
    a uic run, so a rerun that only reads 1s never turns it over and has no access time."""
    result = evaluate(time, vectors, cycles, vdd, initial)
    values = [("rerun_bit_errors", result.errors), ("rerun_sae_faults", result.sae_faults)]
    if result.worst is not None:
        values.append(("rerun_access_ns", round(result.worst[0] * 1e9, 4)))
    return values, result.faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("--data", type=Path, help="wrdata file (default: pattern.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--interlock", action="store_true")
    parser.add_argument("--rerun", action="store_true",
                        help="the deck's second run of the pattern's first cycles (default data: pattern_rerun.dat)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        default = "pattern_rerun.dat" if args.rerun else "pattern.dat"
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / default
        cycles = pattern.load(args.pattern)
        initial = pattern.load_state(args.pattern)
        if args.rerun:
            rerun = pattern.load_rerun(args.pattern)
            if rerun is None:
                raise ValueError(f"{args.pattern.name} has no rerun")
            cycles, initial = cycles[:rerun[0]], rerun[1]
        time, vectors = read_table(data, vector_names(args.interlock))
        if args.rerun:
            values, faults = rerun_figures(time, vectors, cycles, vdd, initial)
        else:
            values, faults = figures(time, vectors, cycles, vdd, initial, args.interlock)
    except (KeyError, OSError, ValueError) as error:
        print(f"check_pattern: {error}", file=sys.stderr)
        return 1
    for index, bit, reason in faults[:20]:
        where = f"cycle {index}" + ("" if bit is None else f" bit {bit}")
        print(f"{where}: {reason}", file=sys.stderr)
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
