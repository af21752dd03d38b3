#!/usr/bin/env python3
"""Setup and hold of every input class, by whole-macro runs with a window swept on each."""

import argparse
import json
import os
import random
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLASSES = ("CEN", "WE", "ADDR", "DIN", "WMASK")
SCALAR = ("CEN", "WE", "ADDR")
COLUMN = ("DIN", "WMASK")
FULL = (1 << pattern.BITS) - 1

# Window of every pin not under test. The setup is past the latest latch
# opening after a write, the hold past the latch closing at every corner.
SAFE_SETUP_NS = 15.0
SAFE_HOLD_NS = 3.0

ACCESS_LIMIT_NS = 10.0       # stated access time
SAMPLE_BEFORE_EDGE_NS = 0.5
STEP_NS = 1.0                # step limit, as in the other whole-macro benches

# CANDIDATES
# First-pass values of each class, in ns. A second pass sweeps between the last
# failing and the first passing value.
SETUP_GRID = {"CEN": [0.25, 0.5, 0.75, 1.0, 1.5], "WE": [0.25, 0.5, 0.75, 1.0, 1.5],
              "ADDR": [2.0, 4.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0],
              "DIN": [round(-0.5 + 0.2 * k, 2) for k in range(16)],
              "WMASK": [round(-0.5 + 0.2 * k, 2) for k in range(16)]}
HOLD_GRID = {"CEN": [-0.3, 0.0, 0.15, 0.3], "WE": [-0.3, 0.0, 0.15, 0.3], "ADDR": [-0.3, 0.0, 0.15, 0.3],
             "DIN": [round(-1.0 + 0.1 * k, 2) for k in range(16)],
             "WMASK": [round(-1.0 + 0.1 * k, 2) for k in range(16)]}


@dataclass
class Test:
    cycle: int
    kind: str            # "setup" or "hold"
    name: str            # input class
    values: list         # one value, or one a column for DIN and WMASK


@dataclass
class Plan:
    initial: list
    cycles: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    tests: list = field(default_factory=list)


# PLAN

def _pins():
    return (["CEN", "WE"] + [f"ADDR{b}" for b in range(pattern.ADDRESS_BITS)]
            + [f"DIN{b}" for b in range(pattern.BITS)] + [f"WMASK{b}" for b in range(pattern.BITS)])


class Planner:
    """Builds cycles with each pin's level and window, keeping the memory that a passing macro holds."""

    def __init__(self, initial):
        self.plan = Plan(list(initial))
        self.plan.levels = {pin: [] for pin in _pins()}
        self.plan.levels["TM"] = []
        self.plan.windows = {pin: [] for pin in _pins()}
        self.memory = list(initial)
        self.dout = None
        self.address = 0
        self.data = 0
        self.mask = 0

    def cycle(self, operation, address=None, data=None, mask=None, we=None, windows=None):
        """Add a cycle; windows maps an input class or a pin to (setup, hold)."""
        plan, windows = self.plan, windows or {}
        if address is not None:
            self.address = address
        if data is not None:
            self.data = data
        if mask is not None:
            self.mask = mask
        if operation == "write":
            plan.cycles.append(pattern.Cycle("write", self.address, self.data, self.mask))
            row = self.memory[self.address]
            self.memory[self.address] = (row & ~self.mask) | (self.data & self.mask)
        elif operation == "read":
            plan.cycles.append(pattern.Cycle("read", self.address))
            self.dout = self.memory[self.address]
        else:
            plan.cycles.append(pattern.Cycle("idle"))
        write = operation == "write" if we is None else we
        levels = {"CEN": int(operation == "idle"), "WE": int(write), "TM": 0}
        for bit in range(pattern.ADDRESS_BITS):
            levels[f"ADDR{bit}"] = (self.address >> bit) & 1
        for bit in range(pattern.BITS):
            levels[f"DIN{bit}"] = (self.data >> bit) & 1
            levels[f"WMASK{bit}"] = (self.mask >> bit) & 1
        for pin, value in levels.items():
            plan.levels[pin].append(value)
        for pin in _pins():
            window = windows.get(pin) or windows.get(pattern.pin_class(pin)) or (SAFE_SETUP_NS, SAFE_HOLD_NS)
            plan.windows[pin].append(window)
        return len(plan.cycles) - 1

    def read_row(self):
        """A row whose word differs from DOUT in the most bits, so that the read moves DOUT."""
        current = self.dout if self.dout is not None else 0
        return max(range(pattern.WORDS), key=lambda row: (bin(self.memory[row] ^ current).count("1"), -row))

    def other_row(self, row):
        return (row + 5) % pattern.WORDS

    def test(self, cycle, kind, name, values):
        self.plan.tests.append(Test(cycle, kind, name, list(values)))


def _window(kind, value):
    return (value, SAFE_HOLD_NS) if kind == "setup" else (SAFE_SETUP_NS, value)


def add_scalar(planner, kind, name, value, row):
    """Cycles that show a late or early change of one scalar input class."""
    window = {name: _window(kind, value)}
    cycles = []
    if name == "ADDR":
        cycles.append(planner.cycle("write", row, ~planner.memory[row] & FULL, FULL, windows=window))
        if kind == "setup":
            cycles.append(planner.cycle("read", planner.read_row(), windows=window))
    elif name == "WE":
        cycles.append(planner.cycle("write", row, ~planner.memory[row] & FULL, FULL, windows=window))
        # a write pulse started by WE still high would store this data
        target = planner.read_row()
        planner.data, planner.mask = ~planner.memory[target] & FULL, FULL
        cycles.append(planner.cycle("read", target, windows=window))
    else:
        cycles.append(planner.cycle("read", planner.read_row(), windows=window))
        # an access started in an idle cycle would move DOUT or store this data
        if kind == "setup":
            target = planner.read_row()
            cycles.append(planner.cycle("idle", target, we=False, windows=window))
        target = planner.other_row(row)
        cycles.append(planner.cycle("idle", target, ~planner.memory[target] & FULL, FULL, we=True, windows=window))
    for cycle in cycles:
        planner.test(cycle, kind, name, [value])


def add_columns(planner, kind, name, values, row):
    """Two writes in which column c of DIN or WMASK has window values[c]."""
    windows = {f"{name}{c}": _window(kind, values[c]) for c in range(pattern.BITS)}
    for mask in ((FULL, FULL) if name == "DIN" else (FULL, 0)):
        cycle = planner.cycle("write", row, ~planner.memory[row] & FULL, mask, windows=windows)
        planner.test(cycle, kind, name, values)


def build(setup_grid, hold_grid, seed=1):
    """The sweep's cycles: a lead-in, then every class at every value of its grid."""
    rng = random.Random(seed)
    initial = [rng.randrange(1 << pattern.BITS) for _ in range(pattern.WORDS)]
    planner = Planner(initial)
    planner.cycle("idle")
    planner.cycle("write", 0, ~initial[0] & FULL, FULL)
    planner.cycle("read", planner.read_row())
    row = 1
    for kind, grid in (("setup", setup_grid), ("hold", hold_grid)):
        for name in SCALAR:
            for value in grid.get(name, []):
                add_scalar(planner, kind, name, value, row)
                row = (row + 3) % pattern.WORDS
        for name in COLUMN:
            if grid.get(name):
                if len(grid[name]) != pattern.BITS:
                    raise MeasurementError(f"{name} needs one {kind} value a column")
                add_columns(planner, kind, name, grid[name], row)
                row = (row + 3) % pattern.WORDS
    planner.cycle("read", planner.read_row())
    return planner.plan


# DECK

def cell_names():
    return [f"xdut.xarray.xr{r}c{c}" for r in range(pattern.WORDS) for c in range(pattern.BITS)]


def deck(plan, header, netlist, title="sram16x16 setup and hold sweep"):
    changes = pattern.level_changes(plan.levels, plan.windows)
    lines = [f"* {title}\n", f".include {header}\n", f".include {netlist}\n"]
    for name in ("cells/array16x16.spice", "cells/decoder.spice", "cells/control.spice",
                 "cells/sram16x16.spice", "benches/harness/macro.inc"):
        lines.append(f".include {ROOT / name}\n")
    lines.append("vsupply supply 0 {vdd}\nvuser user_vdd 0 {vdd}\n")
    lines.append(pattern.initial_conditions(plan.initial, "xdut.xarray"))
    lines += pattern.pin_sources(changes)
    outputs = ["v(clk)"] + [f"v(dout{b})" for b in range(pattern.BITS)]
    cells = [f"v({name}.{node})" for name in cell_names() for node in ("q", "qb")]
    lines.append(".save " + " ".join(outputs) + "\n")
    for start in range(0, len(cells), 16):
        lines.append(".save " + " ".join(cells[start:start + 16]) + "\n")
    stop = pattern.end_ns(plan.cycles)
    lines.append(f".tran {STEP_NS:g}n {stop:g}n uic\n")
    lines.append(".control\nrun\n")
    lines.append("wrdata outputs.dat " + " ".join(outputs) + "\n")
    lines.append("linearize\n")
    for start in range(0, len(cells), 64):
        lines.append(f"wrdata cells{start // 64}.dat " + " ".join(cells[start:start + 64]) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def run(plan, folder, header, netlist):
    folder = Path(folder)
    (folder / "sweep.sp").write_text(deck(plan, header, netlist))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
                                       "set norefvalue\nset numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "sweep.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {folder / 'sweep.log'}")
    return load_run(folder)


def load_run(folder):
    folder = Path(folder)
    outputs = ["v(clk)"] + [f"v(dout{b})" for b in range(pattern.BITS)]
    time, vectors = read_wrdata(folder / "outputs.dat", outputs)
    cells = [f"v({name}.{node})" for name in cell_names() for node in ("q", "qb")]
    sampled = {}
    cell_time = None
    for index, start in enumerate(range(0, len(cells), 64)):
        part_time, part = read_wrdata(folder / f"cells{index}.dat", cells[start:start + 64])
        if cell_time is not None and not np.array_equal(part_time, cell_time):
            raise MeasurementError(f"cells{index}.dat has another time axis")
        cell_time = part_time
        sampled.update(part)
    return time, vectors, cell_time, sampled


# JUDGEMENT

def array_states(cell_time, sampled, plan):
    """Words held at the end of each cycle (Q above QB), the initial words first."""
    times = [pattern.rising_edge_ns(0) - SAMPLE_BEFORE_EDGE_NS]
    times += [pattern.rising_edge_ns(k + 1) - SAMPLE_BEFORE_EDGE_NS for k in range(len(plan.cycles))]
    if cell_time[-1] < times[-1] * 1e-9:
        raise MeasurementError(f"the run ends at {cell_time[-1] * 1e9:g} ns, before the sweep")
    states = []
    for at in times:
        words = []
        for row in range(pattern.WORDS):
            word = 0
            for column in range(pattern.BITS):
                name = f"xdut.xarray.xr{row}c{column}"
                q = np.interp(at * 1e-9, cell_time, sampled[f"v({name}.q)"])
                qb = np.interp(at * 1e-9, cell_time, sampled[f"v({name}.qb)"])
                word |= int(q > qb) << column
            words.append(word)
        states.append(words)
    return states


def cycle_faults(plan, time, vectors, states, vdd):
    """For every cycle, a mask of the columns that went wrong, and the latest and earliest DOUT change of a read."""
    edges = [pattern.rising_edge_ns(k) * 1e-9 for k in range(len(plan.cycles) + 1)]
    at, direction = crossings(time, vectors["v(clk)"], vdd / 2)
    rising = at[direction > 0]
    for k, edge in enumerate(edges[:-1]):
        near = rising[np.abs(rising - edge) < 2e-9]
        if near.size != 1:
            raise MeasurementError(f"cycle {k}: {near.size} CLK rising edges near {edge * 1e9:g} ns")
        edges[k] = float(near[0])
    douts = [crossings(time, vectors[f"v(dout{b})"], vdd / 2)[0] for b in range(pattern.BITS)]
    results = []
    previous_dout = None
    for k, cycle in enumerate(plan.cycles):
        before, after = states[k], states[k + 1]
        expected = list(before)
        if cycle.operation == "write":
            row = expected[cycle.address]
            expected[cycle.address] = (row & ~cycle.mask) | (cycle.data & cycle.mask)
        wrong = 0
        for row in range(pattern.WORDS):
            wrong |= expected[row] ^ after[row]
        sample = edges[k + 1] - SAMPLE_BEFORE_EDGE_NS * 1e-9
        dout = 0
        for bit in range(pattern.BITS):
            level = np.interp(sample, time, vectors[f"v(dout{bit})"])
            if 0.3 * vdd < level < 0.7 * vdd:
                wrong |= 1 << bit
            dout |= int(level > vdd / 2) << bit
        access = earliest = None
        for bit in range(pattern.BITS):
            moved = douts[bit][(douts[bit] > edges[k]) & (douts[bit] <= sample)]
            if cycle.operation != "read":
                if moved.size and previous_dout is not None:
                    wrong |= 1 << bit
            elif moved.size:
                delay = float(moved[-1] - edges[k])
                access = delay if access is None else max(access, delay)
                first = float(moved[0] - edges[k])
                earliest = first if earliest is None else min(earliest, first)
                if delay > ACCESS_LIMIT_NS * 1e-9:
                    wrong |= 1 << bit
        if cycle.operation == "read":
            wrong |= dout ^ before[cycle.address]
            previous_dout = dout
        results.append((wrong, access, earliest))
    return results


def outcomes(plan, faults):
    """(kind, class) -> list of (value, passed), a column each for DIN and WMASK."""
    table = {}
    for test in plan.tests:
        wrong = faults[test.cycle][0]
        entry = table.setdefault((test.kind, test.name), {})
        if test.name in COLUMN:
            for column, value in enumerate(test.values):
                entry[value] = entry.get(value, True) and not (wrong >> column) & 1
        else:
            value = test.values[0]
            entry[value] = entry.get(value, True) and wrong == 0
    return {key: sorted(entry.items()) for key, entry in table.items()}


def threshold(results):
    """Least value from which every larger value passed, and whether a smaller one failed."""
    if not results:
        raise MeasurementError("no value was tested")
    ordered = sorted(results)
    if not ordered[-1][1]:
        raise MeasurementError(f"the largest value, {ordered[-1][0]:g} ns, failed")
    least = ordered[-1][0]
    for value, passed in reversed(ordered):
        if not passed:
            return least, True
        least = value
    return least, False


def refine(results, count):
    """Values between the last failing and the first passing value, for a finer pass."""
    least, bounded = threshold(results)
    if not bounded:
        return []
    below = max(value for value, passed in results if not passed and value < least)
    step = (least - below) / (count + 1)
    return [round(below + step * (k + 1), 3) for k in range(count)]


# MAIN

def measure(folder, header, netlist, vdd, passes, names=CLASSES, log=print):
    """Outcomes of the named classes over the passes, and the latest and earliest DOUT change of any read."""
    setup_grid = {name: SETUP_GRID[name] for name in names}
    hold_grid = {name: HOLD_GRID[name] for name in names}
    merged = {}
    latest, earliest = [], []
    for number in range(passes):
        plan = build(setup_grid, hold_grid)
        sub = Path(folder) / f"pass{number + 1}"
        sub.mkdir(parents=True, exist_ok=True)
        time, vectors, cell_time, sampled = run(plan, sub, header, netlist)
        faults = cycle_faults(plan, time, vectors, array_states(cell_time, sampled, plan), vdd)
        for key, results in outcomes(plan, faults).items():
            merged.setdefault(key, {}).update(dict(results))
        # access and DOUT hold of the reads that went right
        latest += [fault[1] for fault in faults if fault[1] is not None and fault[0] == 0]
        earliest += [fault[2] for fault in faults if fault[2] is not None and fault[0] == 0]
        log(f"pass {number + 1}: {len(plan.cycles)} cycles")
        setup_grid, hold_grid = {}, {}
        for (kind, name), results in merged.items():
            grid = setup_grid if kind == "setup" else hold_grid
            count = pattern.BITS if name in COLUMN else 3
            values = refine(sorted(results.items()), count)
            if values:
                grid[name] = values
        if not setup_grid and not hold_grid:
            break
    if not latest:
        raise MeasurementError("no read that went right moved DOUT")
    table = {key: sorted(results.items()) for key, results in merged.items()}
    return table, max(latest), min(earliest)


def report(table, names=CLASSES):
    """Figure lines: setup and hold of the named classes, and a flag where no tested value failed."""
    lines = []
    for kind in ("setup", "hold"):
        for name in names:
            results = table.get((kind, name))
            if results is None:
                raise MeasurementError(f"no {kind} result for {name}")
            value, bounded = threshold(results)
            lines.append(f"{kind}_{name.lower()}_ns = {value:.3f}")
            if not bounded:
                lines.append(f"{kind}_{name.lower()}_unbounded = 1")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--passes", type=int, default=int(os.environ.get("SETUP_HOLD_PASSES", "2")))
    parser.add_argument("--classes", default=os.environ.get("SETUP_HOLD_CLASSES", " ".join(CLASSES)),
                        help="input classes to sweep, separated by spaces")
    args = parser.parse_args(argv)
    names = args.classes.split()
    if not names or any(name not in CLASSES for name in names):
        raise MeasurementError(f"unknown input class in {args.classes!r}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table, latest, earliest = measure(folder, header, netlist, vdd, args.passes, names)
    for line in report(table, names):
        print(line)
    print(f"sweep_access_ns = {latest * 1e9:.4f}")
    print(f"dout_change_ns = {earliest * 1e9:.4f}")
    with open(folder / "outcomes.json", "w") as handle:
        json.dump({f"{kind}_{name}": results for (kind, name), results in table.items()}, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
