#!/usr/bin/env python3
"""Input offset of a sense slice from the bisection steps that benches/sa_offset.sp writes."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

STEPS_FILE = "offset_steps.txt"
LATCH_RAIL = 0.2  # share of VDD within which a decided latch output lies of its rail
DOUT_RAIL = 0.1
TARGET_TOLERANCE = 1e-6  # V, well above the printed precision


class OffsetError(ValueError):
    pass


@dataclass
class Step:
    target: float
    level: float
    sense_s: float
    split: float
    end_s: float
    dout: float
    outn: float
    outp: float


@dataclass
class Bisection:
    low: float
    high: float
    count: int
    fight_v: float
    fight_ohm: float
    vdd: float
    sense_s: float
    vref: float
    steps: list


def numbers(words, count, line_number, error=None):
    """The count numbers after the line's first word, or the error (OffsetError unless given)."""
    error = error or OffsetError
    if len(words) != count + 1:
        raise error(f"line {line_number}: expected {count} numbers after '{words[0]}', got {len(words) - 1}")
    try:
        return [float(word) for word in words[1:]]
    except ValueError as failure:
        raise error(f"line {line_number}: {failure}") from None


def parse(text):
    """The bisection as the deck wrote it: range, fight, VREF at the sense instant, then the steps."""
    found = {}
    steps = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "step":
            steps.append(Step(*numbers(words, 8, number)))
        elif kind in ("range", "fight", "vref"):
            if kind in found:
                raise OffsetError(f"line {number}: a second '{kind}' line")
            if steps:
                raise OffsetError(f"line {number}: '{kind}' after the first step")
            found[kind] = numbers(words, {"range": 3, "fight": 2, "vref": 4}[kind], number)
        else:
            raise OffsetError(f"line {number}: unknown line '{line.strip()}'")
    for kind in ("range", "fight", "vref"):
        if kind not in found:
            raise OffsetError(f"no '{kind}' line")
    low, high, count = found["range"]
    if not low < high or count != int(count) or count < 1:
        raise OffsetError(f"bad range {low} to {high} in {count} steps")
    if len(steps) != count:
        raise OffsetError(f"{len(steps)} steps written, {int(count)} expected")
    vdd, sense_s, vref, _ = found["vref"]
    if not vdd > 0:
        raise OffsetError(f"VDD of {vdd} V")
    return Bisection(low, high, int(count), *found["fight"], vdd, sense_s, vref, steps)


def decision(step, vdd):
    """1 if the slice took RBL as above VREF, 0 if below; OffsetError if it had not decided."""
    low, high = LATCH_RAIL * vdd, (1 - LATCH_RAIL) * vdd
    dout_low, dout_high = DOUT_RAIL * vdd, (1 - DOUT_RAIL) * vdd
    if step.outn <= low and step.outp >= high and step.dout >= dout_high:
        return 1
    if step.outp <= low and step.outn >= high and step.dout <= dout_low:
        return 0
    raise OffsetError(f"undecided at the deadline: DOUT {step.dout:.3f} V, outn {step.outn:.3f} V, "
                      f"outp {step.outp:.3f} V with VDD {vdd:.3f} V")


def offset(bisection, decide=decision):
    """Offset in volts: the middle of the last bracket of splits, replaying the deck's bisection.

    A 1 narrows the bracket from above and a 0 from below, each to the split measured at the
    sense instant. A step whose target is not the middle of the bracket, a decision that
    contradicts an earlier one, and a bracket that still touches the range all raise OffsetError.
    decide(step, vdd) gives a step's decision.
    """
    low, high = bisection.low, bisection.high
    for index, step in enumerate(bisection.steps):
        middle = (low + high) / 2
        if abs(step.target - middle) > TARGET_TOLERANCE:
            raise OffsetError(f"step {index}: target {step.target} V, but the bracket's middle is {middle} V")
        try:
            value = decide(step, bisection.vdd)
        except OffsetError as error:
            raise OffsetError(f"step {index}: {error}") from None
        if value == 1:
            if step.split <= low:
                raise OffsetError(f"step {index}: a 1 at {step.split} V, below a 0 at {low} V")
            high = min(high, step.split)
        else:
            if step.split >= high:
                raise OffsetError(f"step {index}: a 0 at {step.split} V, above a 1 at {high} V")
            low = max(low, step.split)
    if low == bisection.low or high == bisection.high:
        raise OffsetError(f"the offset lies outside {bisection.low * 1e3:g} to {bisection.high * 1e3:g} mV")
    return (low + high) / 2, high - low


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / STEPS_FILE
    try:
        bisection = parse(path.read_text())
        value, width = offset(bisection)
    except (OSError, OffsetError) as error:
        print(f"sa_offset: {path}: {error}; no offset figure")
        return 1
    slowest = max(step.end_s - step.sense_s for step in bisection.steps)
    print(f"offset_mv = {value * 1e3:.4f}")
    print(f"resolution_mv = {width * 1e3:.4f}")
    print(f"slowest_decision_ns = {slowest * 1e9:.3f}")
    print(f"vref_sense_mv = {bisection.vref * 1e3:.2f}")
    print(f"fight_kohm = {bisection.fight_ohm * 1e-3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
