#!/usr/bin/env python3
"""Cycle patterns for the whole-macro benches, and the ngspice stimulus they drive."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from array_state import initial_conditions, parse_words  # noqa: E402

WORDS = 16
BITS = 16
ADDRESS_BITS = 4

# TIMING
PERIOD_NS = 50.0        # 20 MHz
HIGH_NS = 25.0          # CLK high for the first half of a cycle
RAMP_NS = 50.0          # supply ramp from 0 to VDD
FIRST_EDGE_NS = 150.0   # first CLK rising edge
TM_DELAY_NS = 2.0       # TM changes this long after CLK falls in its idle cycle
EDGE_NS = 0.2           # 0-100% edge of every pin source
SOURCE_OHMS = 500       # source impedance of every input pin
CLOCK_SOURCE_OHMS = 100

# INPUT TIMING
# Setup and hold of each input class as the port table states them, from the
# CLK crossing to the pin's crossing. Every pin holds its cycle's value only
# inside that window and is driven to the complement outside it.
SETUP_NS = {"CEN": 2.0, "WE": 2.0, "ADDR": 8.0, "DIN": 1.0, "WMASK": 1.0}
HOLD_NS = {"CEN": 0.3, "WE": 0.3, "ADDR": 0.3, "DIN": 0.3, "WMASK": 0.3}
IDLE_LEVELS = {"CEN": 1}  # power-up level of a pin, 0 unless given
POWER_UP_HOLD_NS = 2.0    # the idle cycle before the first one holds its levels this long


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    operation: str          # "write", "read", "idle" or "tm" (an idle cycle that sets TM)
    address: int = 0
    data: int = 0
    mask: int = 0
    test_mode: int = 0


def parse(text, name="pattern"):
    """Cycles of a pattern: one a line, 'write A DATA MASK', 'read A', 'idle' or 'tm 0|1', hex data and mask."""
    cycles = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        where = f"{name}:{number}"
        try:
            if fields[0] == "state":
                if cycles:
                    raise PatternError(f"{where}: the state must come before the first cycle")
                continue
            if fields[0] == "rerun":
                if cycles:
                    raise PatternError(f"{where}: the rerun must come before the first cycle")
                continue
            if fields[0] == "cells":
                if cycles:
                    raise PatternError(f"{where}: the cells line must come before the first cycle")
                continue
            if fields[0] == "inputs":
                if cycles:
                    raise PatternError(f"{where}: the input timing must come before the first cycle")
                if fields[1:] not in (["windowed"], ["registered"]):
                    raise PatternError(f"{where}: cannot read {raw.strip()!r}")
                continue
            if fields[0] == "idle" and len(fields) == 1:
                cycles.append(Cycle("idle"))
            elif fields[0] == "tm" and len(fields) == 2 and fields[1] in ("0", "1"):
                cycles.append(Cycle("tm", test_mode=int(fields[1])))
            elif fields[0] == "read" and len(fields) == 2:
                cycles.append(Cycle("read", _address(fields[1], where)))
            elif fields[0] == "write" and len(fields) == 4:
                cycles.append(Cycle("write", _address(fields[1], where), _word(fields[2], where),
                                    _word(fields[3], where)))
            else:
                raise PatternError(f"{where}: cannot read {raw.strip()!r}")
        except IndexError:
            raise PatternError(f"{where}: cannot read {raw.strip()!r}") from None
    if not cycles:
        raise PatternError(f"{name}: no cycles")
    return cycles


def _address(text, where):
    value = int(text, 0)
    if not 0 <= value < WORDS:
        raise PatternError(f"{where}: address {text} out of range")
    return value


def _word(text, where):
    if not re.fullmatch(r"[0-9a-fA-F]{1,4}", text):
        raise PatternError(f"{where}: {text!r} is not a 16-bit hex word")
    return int(text, 16)


def initial_state(text, name="pattern"):
    """Words that a 'state' line gives the array before the first cycle, or None for a run from power-up."""
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if line.startswith("state"):
            try:
                return parse_words(line[len("state"):])
            except ValueError as error:
                raise PatternError(f"{name}: {error}") from None
    return None


def rerun_state(text, name="pattern"):
    """The count of leading cycles that the deck runs a second time and the words it starts
    them from, given as 'rerun COUNT WORDS', or None."""
    for raw in text.splitlines():
        fields = raw.split("#", 1)[0].split()
        if fields and fields[0] == "rerun":
            try:
                count = int(fields[1])
                words = parse_words(" ".join(fields[2:]))
            except (IndexError, ValueError) as error:
                raise PatternError(f"{name}: cannot read {raw.strip()!r}: {error}") from None
            if count < 1:
                raise PatternError(f"{name}: a rerun needs at least one cycle")
            return count, words
    return None


def input_timing(text, name="pattern"):
    """How the pins are driven: 'windowed' (the default) or 'registered'.

    windowed: each pin holds its cycle's value only inside its stated setup and
    hold, and the complement outside it. registered: each pin changes once a
    cycle, at its stated hold after the rising edge, to the next cycle's value,
    as a register clocked on the same edge drives it."""
    timing = "windowed"
    for raw in text.splitlines():
        fields = raw.split("#", 1)[0].split()
        if fields and fields[0] == "inputs":
            if fields[1:] not in (["windowed"], ["registered"]):
                raise PatternError(f"{name}: cannot read {raw.strip()!r}")
            timing = fields[1]
    return timing


def cell_rows(text, name="pattern"):
    """Instance path of the array's cells and how many rows, from row 0, are simulated as cells,
    given as 'cells PATH ROWS'; the whole macro's array by default."""
    for raw in text.splitlines():
        fields = raw.split("#", 1)[0].split()
        if fields and fields[0] == "cells":
            if len(fields) != 3 or not fields[2].isdigit() or not 1 <= int(fields[2]) <= WORDS:
                raise PatternError(f"{name}: cannot read {raw.strip()!r}")
            return fields[1], int(fields[2])
    return "xdut.xarray", WORDS


def load(path):
    path = Path(path)
    return parse(path.read_text(), path.name)


def load_state(path):
    path = Path(path)
    return initial_state(path.read_text(), path.name)


def load_rerun(path):
    path = Path(path)
    return rerun_state(path.read_text(), path.name)


def load_cells(path):
    path = Path(path)
    return cell_rows(path.read_text(), path.name)


def load_timing(path):
    path = Path(path)
    return input_timing(path.read_text(), path.name)


def expected_reads(cycles, initial=None):
    """Data that each read returns, by a memory that writes only the bits whose mask is set."""
    memory = list(initial) if initial else [0] * WORDS
    written = [(1 << BITS) - 1 if initial else 0] * WORDS
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.operation == "write":
            memory[cycle.address] = (memory[cycle.address] & ~cycle.mask) | (cycle.data & cycle.mask)
            written[cycle.address] |= cycle.mask
        elif cycle.operation == "read":
            if written[cycle.address] != (1 << BITS) - 1:
                raise PatternError(f"cycle {index} reads word {cycle.address}, not every bit of which was written")
            reads.append((index, memory[cycle.address]))
    return reads


def rising_edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def end_ns(cycles):
    return rising_edge_ns(len(cycles))


# STIMULUS

def pin_class(pin):
    """Input class of a pin (CEN, WE, ADDR, DIN, WMASK or TM)."""
    name = pin.rstrip("0123456789")
    if name not in SETUP_NS and name != "TM":
        raise PatternError(f"{pin} is no input pin")
    return name


def input_levels(cycles):
    """Logic level of every input pin in every cycle."""
    pins = {"CEN": [], "WE": [], "TM": []}
    for bit in range(ADDRESS_BITS):
        pins[f"ADDR{bit}"] = []
    for bit in range(BITS):
        pins[f"DIN{bit}"] = []
        pins[f"WMASK{bit}"] = []
    address, data, mask, test_mode = 0, 0, 0, 0
    for cycle in cycles:
        # a bus holds its last value through the cycles that don't use it
        if cycle.operation in ("read", "write"):
            address = cycle.address
        if cycle.operation == "tm":
            test_mode = cycle.test_mode
        if cycle.operation == "write":
            data, mask = cycle.data, cycle.mask
        pins["CEN"].append(1 if cycle.operation in ("idle", "tm") else 0)
        pins["TM"].append(test_mode)
        pins["WE"].append(1 if cycle.operation == "write" else 0)
        for bit in range(ADDRESS_BITS):
            pins[f"ADDR{bit}"].append((address >> bit) & 1)
        for bit in range(BITS):
            pins[f"DIN{bit}"].append((data >> bit) & 1)
            pins[f"WMASK{bit}"].append((mask >> bit) & 1)
    return pins


def windowed_levels(levels, windows, start_level):
    """Level changes of a pin that holds each cycle's value only inside its window.

    windows[k] is (setup, hold) of cycle k in ns. The pin holds the cycle's value
    from setup before the edge to hold after it, then the complement of that
    value, then, from the falling CLK edge, the complement of the next value.
    Where a window leaves no room around the falling edge, that change comes
    halfway to the next window. Before the first window it holds start_level as
    the power-up cycle's value. Returns (time of the 50% crossing, level) pairs,
    the first at 0."""
    if len(levels) != len(windows):
        raise PatternError("one window is needed for each cycle")
    edges = [rising_edge_ns(index) + EDGE_NS / 2 for index in range(-1, len(levels))]
    values = [start_level] + list(levels)
    spans = [(0.0, POWER_UP_HOLD_NS)] + list(windows)
    changes = [(0.0, start_level)]

    def move(at, level):
        if level == changes[-1][1]:
            return
        if at < changes[-1][0] + EDGE_NS:
            raise PatternError(f"pin changes at {at:g} ns, too close to its change at {changes[-1][0]:g} ns")
        changes.append((at, level))

    for index in range(len(values)):
        edge, value = edges[index], values[index]
        setup, hold = spans[index]
        if index > 0:
            if setup + hold < EDGE_NS:
                raise PatternError(f"cycle {index - 1}: window of {setup + hold:g} ns is shorter than an edge")
            move(edge - setup, value)
        if index + 1 == len(values):
            move(edge + hold, 1 - value)
            break
        opens = edges[index + 1] - spans[index + 1][0]
        closes = edge + hold
        if opens - closes < 2 * EDGE_NS:
            raise PatternError(f"cycle {index}: windows of {setup:g} and {hold:g} ns leave no junk time")
        move(closes, 1 - value)
        falling = edge + HIGH_NS
        junk = falling if closes + EDGE_NS <= falling <= opens - EDGE_NS else (closes + opens) / 2
        move(junk, 1 - values[index + 1])
    return changes


def registered_levels(levels, hold, start_level):
    """Level changes of a pin driven by a register on the same clock edge.

    The pin takes cycle k's value at hold after edge k - 1 and keeps it until
    hold after edge k; before the first cycle it holds start_level from the
    power-up cycle's edge for POWER_UP_HOLD_NS. Returns (time of the 50%
    crossing, level) pairs, the first at 0."""
    if not 0 <= hold < PERIOD_NS - EDGE_NS:
        raise PatternError(f"a register cannot hold its output {hold:g} ns after the edge")
    changes = [(0.0, start_level)]
    for index, value in enumerate(levels):
        previous_edge = rising_edge_ns(index - 1) + EDGE_NS / 2
        at = previous_edge + (POWER_UP_HOLD_NS if index == 0 else hold)
        if value != changes[-1][1]:
            changes.append((at, value))
    return changes


def _pwl(changes):
    """PWL points from level changes, each ramp centred on its crossing, rising with the supply."""
    def level(value):
        return "{vdd}" if value else "0"

    points = [("0", "0"), (f"{RAMP_NS:g}n", level(changes[0][1]))]
    previous = changes[0][1]
    for at, value in changes[1:]:
        start = at - EDGE_NS / 2
        if start <= RAMP_NS:
            raise PatternError("an input changes during the supply ramp")
        points.append((f"{round(start, 4):g}n", level(previous)))
        points.append((f"{round(start + EDGE_NS, 4):g}n", level(value)))
        previous = value
    return points


def _test_mode_changes(levels):
    """TM is static and changes only in its own idle cycle, after CLK falls."""
    changes = [(0.0, 0)]
    for index, value in enumerate(levels):
        if value != changes[-1][1]:
            changes.append((rising_edge_ns(index) - PERIOD_NS + HIGH_NS + TM_DELAY_NS + EDGE_NS / 2, value))
    return changes


def stated_windows(cycles, pin):
    """The port table's setup and hold of a pin, for every cycle."""
    kind = pin_class(pin)
    return [(SETUP_NS[kind], HOLD_NS[kind])] * len(cycles)


def pin_sources(changes_by_pin):
    """ngspice pin sources from each pin's level changes, and the clock."""
    lines = []
    for pin, changes in changes_by_pin.items():
        body = " ".join(f"{t} {v}" for t, v in _pwl(changes))
        lines.append(f"v{pin.lower()} {pin.lower()}_source 0 pwl({body})\n")
        lines.append(f"r{pin.lower()} {pin.lower()}_source {pin} {SOURCE_OHMS}\n")
    first = FIRST_EDGE_NS - PERIOD_NS
    lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {first:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{HIGH_NS - EDGE_NS:g}n {PERIOD_NS:g}n)\n")
    lines.append(f"rclk clk_source CLK {CLOCK_SOURCE_OHMS}\n")
    return lines


def level_changes(levels, windows=None, timing="windowed"):
    """Level changes of every pin: TM as set in its idle cycle, the others inside their windows.

    windows maps a pin to its (setup, hold) in every cycle, in place of the
    stated figures. With timing 'registered' every pin but TM changes once a
    cycle, at its stated hold."""
    if timing not in ("windowed", "registered"):
        raise PatternError(f"unknown input timing {timing!r}")
    windows = windows or {}
    changes = {}
    for pin, values in levels.items():
        if pin == "TM":
            changes[pin] = _test_mode_changes(values)
        elif timing == "registered" and pin not in windows:
            changes[pin] = registered_levels(values, HOLD_NS[pin_class(pin)], IDLE_LEVELS.get(pin, 0))
        else:
            timing = windows.get(pin) or stated_windows(values, pin)
            changes[pin] = windowed_levels(values, timing, IDLE_LEVELS.get(pin, 0))
    return changes


def stimulus(cycles, title, initial=None, timing="windowed", rerun=None, cells="xdut.xarray", rows=WORDS):
    """ngspice lines for the pin sources of a pattern, and the initial state of the array's first
    rows if it has one. cells is the instance path of the rows' cells."""
    lines = [f"* {title}: generated by scripts/pattern.py, do not edit\n"]
    if timing == "registered":
        lines.append("* inputs registered: each pin changes once a cycle, at its stated hold\n")
    if rerun:
        if not initial:
            raise PatternError(f"{title}: a rerun needs a state for the first run")
        count, words = rerun
        cycle_word = "cycle" if count == 1 else f"{count} cycles"
        lines.append(f"* rerun=1 starts the array from the second state, for the first {cycle_word}\n")
        lines.append(".param rerun=0\n")
        if rows < WORDS:
            raise PatternError(f"{title}: a rerun needs every row simulated as cells")
        lines.append(initial_conditions(initial, cells, rerun=words))
    elif initial:
        if any(initial[rows:]):
            raise PatternError(f"{title}: rows {rows} to {WORDS - 1} are not simulated as cells and must hold 0s")
        lines.append(initial_conditions(initial[:rows], cells))
    lines += pin_sources(level_changes(input_levels(cycles), timing=timing))
    lines.append(f"* {len(cycles)} cycles, first CLK rise at {FIRST_EDGE_NS:g} ns, end at {end_ns(cycles):g} ns\n")
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    cycles = load(args.pattern)
    initial = load_state(args.pattern)
    expected_reads(cycles, initial)
    timing = load_timing(args.pattern)
    rerun = load_rerun(args.pattern)
    if rerun:
        expected_reads(cycles[:rerun[0]], rerun[1])
    cells, rows = load_cells(args.pattern)
    args.output.write_text(stimulus(cycles, args.pattern.stem, initial, timing, rerun, cells, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
