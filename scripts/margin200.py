#!/usr/bin/env python3
"""Read margins of one column less its own slice offset, from what benches/margin200.sp writes."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from sa_offset import Bisection, OffsetError, Step, decision, numbers, offset

STEPS_FILE = "margin_steps.txt"
LATCH_LOW = 0.5  # share of VDD below which the losing latch output of a decided search step lies
LATCH_HIGH = 0.7  # and above which the winning one lies
FIELDS = {"fight": 2, "read0": 12, "read1": 12, "range": 3}
STEP_FIELDS = 8


class MarginError(ValueError):
    pass


@dataclass
class Read:
    vdd: float
    edge_s: float
    vref_edge: float
    rbl_edge: float
    sense_s: float
    vref: float
    rbl: float
    rvg_low_until_s: float
    end_s: float
    dout: float
    outn: float
    outp: float


@dataclass
class Sample:
    fight_v: float
    fight_ohm: float
    reads: dict
    low: float
    high: float
    count: int
    steps: list


@dataclass
class Result:
    margin0: float
    margin1: float
    read_errors: list
    undecided: int = 0
    offset: float = None
    resolution: float = None
    offset_error: str = None

    @property
    def net0(self):
        return None if self.offset is None else self.margin0 + self.offset

    @property
    def net1(self):
        return None if self.offset is None else self.margin1 - self.offset

    @property
    def dout_wrong(self):
        return len(self.read_errors)


def _numbers(words, count, line_number):
    return numbers(words, count, line_number, MarginError)


def parse(text):
    """The fight, the two reads, the range and the search steps, in that order."""
    found = {}
    steps = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "step":
            if "range" not in found:
                raise MarginError(f"line {number}: a step before the 'range' line")
            steps.append(Step(*_numbers(words, STEP_FIELDS, number)))
        elif kind in FIELDS:
            if kind in found:
                raise MarginError(f"line {number}: a second '{kind}' line")
            if steps:
                raise MarginError(f"line {number}: '{kind}' after the first step")
            found[kind] = _numbers(words, FIELDS[kind], number)
        else:
            raise MarginError(f"line {number}: unknown line '{line.strip()}'")
    for kind in FIELDS:
        if kind not in found:
            raise MarginError(f"no '{kind}' line")
    low, high, count = found["range"]
    if not low < high or count != int(count) or count < 1:
        raise MarginError(f"bad range {low} to {high} in {count} steps")
    if len(steps) != count:
        raise MarginError(f"{len(steps)} steps written, {int(count)} expected")
    reads = {bit: Read(*found[f"read{bit}"]) for bit in (0, 1)}
    for bit, read in reads.items():
        if not read.vdd > 0:
            raise MarginError(f"read of {bit}: VDD of {read.vdd} V")
    return Sample(*found["fight"], reads, low, high, int(count), steps)


def read_error(read, bit):
    """None if DOUT took the stored bit after the read pulse had ended, else what went wrong and
    whether the read was undecided."""
    if not read.rvg_low_until_s < read.end_s:
        return f"read of {bit}: the read pulse had not ended when the run stopped at {read.end_s * 1e9:.2f} ns", True
    step = Step(0, 0, read.sense_s, 0, read.end_s, read.dout, read.outn, read.outp)
    try:
        value = decision(step, read.vdd)
    except OffsetError as error:
        return f"read of {bit}: {error}", True
    if value != bit:
        return f"read of {bit}: DOUT gave {value}", False
    return None, False


def step_decision(step, vdd):
    """1 if the latch of a search step took RBL as above VREF, 0 if below; OffsetError if it had not
    decided. DOUT is not read, because the step stops before it moves."""
    low, high = LATCH_LOW * vdd, LATCH_HIGH * vdd
    if step.outn < low and step.outp > high:
        return 1
    if step.outp < low and step.outn > high:
        return 0
    raise OffsetError(f"latch undecided at the deadline: outn {step.outn:.3f} V, outp {step.outp:.3f} V "
                      f"with VDD {vdd:.3f} V")


def evaluate(sample):
    first, second = sample.reads[0], sample.reads[1]
    checks = [read_error(first, 0), read_error(second, 1)]
    result = Result(margin0=first.vref_edge - first.rbl_edge, margin1=second.rbl_edge - second.vref_edge,
                    read_errors=[error for error, _ in checks if error],
                    undecided=sum(undecided for _, undecided in checks))
    bisection = Bisection(sample.low, sample.high, sample.count, sample.fight_v, sample.fight_ohm,
                          second.vdd, second.edge_s, second.vref_edge, sample.steps)
    try:
        result.offset, result.resolution = offset(bisection, step_decision)
    except OffsetError as error:
        result.offset = None
        result.offset_error = str(error)
    return result


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / STEPS_FILE
    try:
        sample = parse(path.read_text())
    except (OSError, MarginError) as error:
        print(f"margin200: {path}: {error}; no figures")
        return 1
    result = evaluate(sample)
    print(f"margin0_mv = {result.margin0 * 1e3:.2f}")
    print(f"margin1_mv = {result.margin1 * 1e3:.2f}")
    print(f"dout_wrong = {result.dout_wrong}")
    print(f"dout_undecided = {result.undecided}")
    for error in result.read_errors:
        print(f"margin200: {error}")
    print(f"fight_kohm = {sample.fight_ohm * 1e-3:.3f}")
    if result.offset is None:
        print(f"margin200: no offset, {result.offset_error}")
        return 1
    print(f"offset_mv = {result.offset * 1e3:.2f}")
    print(f"resolution_mv = {result.resolution * 1e3:.2f}")
    print(f"net0_mv = {result.net0 * 1e3:.2f}")
    print(f"net1_mv = {result.net1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
