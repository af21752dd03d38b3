#!/usr/bin/env python3
"""Reads of column 15 of the margin200 testbench with seeded Vt shifts on one group of devices."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from margin200 import FIELDS, MarginError, Read, evaluate, parse, read_error
from sa_offset import numbers

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "margin200.sp"
DECK_FILE = "split.sp"
LOG_FILE = "split.log"
STEPS_FILE = "margin_steps.txt"
SHIFTS_FILE = "split_shifts.txt"
CLOCK_FILE = "split_clock.txt"
SEARCH_MARK = "* OFFSET SEARCH"
READ_ECHO = re.compile(r'^echo "read([01]) ')
SHIFT_TOLERANCE = 1e-5  # share of the shift, which ngspice prints to six digits
NOMINAL_TOLERANCE = 1e-6  # V

# KIT MISMATCH
# sw_mm_vth0 of the kit's global model parameters, in V um. The nfet_01v8 term
# is scaled by the device's geometry factor, the pMOS terms are not.
VTH0_MISMATCH = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
}
NFET_FACTOR = "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"
KIT_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
KIT_FET = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# GROUPS
# Each group lists (instance, cell, devices), and None takes every MOSFET of the cell.
GROUPS = {
    "selected": [("xr0c15", "bitcell", ["xmr"])],
    "unselected": [(f"xr{row}c15", "bitcell", ["xmr"]) for row in range(1, 16)],
    "replicas": [(f"xrep{index}", "vref_replica", None) for index in range(16)],
    "slice": [("xsa15", "sense_slice", None)],
    "timer": [("xtimer", "sae_timer", None)],
}
GROUP_NUMBERS = {name: number for number, name in enumerate(GROUPS, 1)}
SEARCHED = {"slice"}


class SplitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    mult: float = 1.0


@dataclass
class Shift:
    path: str
    model: str
    sigma: float
    value: float

    @property
    def vector(self):
        return f"@m.{self.path}.m{self.model}[delvto]"


# SIGMA

def geometry_factor(model, w, l):
    if model == "sky130_fd_pr__nfet_01v8":
        return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    return 1.0


def vt_sigma(model, w, l, mult=1.0):
    """Threshold sigma in volts of one kit device, W and L in um, as the kit's mismatch gives it."""
    if model not in VTH0_MISMATCH:
        raise SplitError(f"no mismatch figure for {model}")
    if not (w > 0 and l > 0 and mult > 0):
        raise SplitError(f"{model}: W {w}, L {l}, mult {mult}")
    return VTH0_MISMATCH[model] / math.sqrt(w * l * mult) * geometry_factor(model, w, l)


def check_kit(global_text, fet_text):
    """Raise SplitError unless the kit's files hold the figures that vt_sigma uses."""
    for model, value in VTH0_MISMATCH.items():
        found = re.findall(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*(\S+)", global_text, re.MULTILINE)
        if len(found) != 1:
            raise SplitError(f"{len(found)} definitions of sw_mm_vth0_{model} in the kit")
        try:
            kit_value = float(found[0])
        except ValueError:
            raise SplitError(f"sw_mm_vth0_{model} = {found[0]}") from None
        if kit_value != value:
            raise SplitError(f"sw_mm_vth0_{model} is {kit_value} in the kit, {value} here")
    body = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", fet_text, re.MULTILINE | re.DOTALL)
    if not body:
        raise SplitError("no nfet_01v8 subcircuit in the kit")
    delvto = [line for line in body.group(0).splitlines() if line.startswith("+ delvto")]
    if len(delvto) != 1 or NFET_FACTOR not in delvto[0].replace(" ", ""):
        raise SplitError("the kit's nfet_01v8 delvto has another geometry factor")


def read_kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SplitError("PDK_ROOT is not set")
    try:
        check_kit((Path(pdk) / KIT_GLOBAL).read_text(), (Path(pdk) / KIT_FET).read_text())
    except OSError as error:
        raise SplitError(str(error)) from None


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SplitError(f"continuation with nothing before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def cell_devices(netlist, cell):
    """The kit MOSFETs of one subcircuit, in netlist order."""
    devices = []
    inside = False
    found = False
    for line in _logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            if len(models) > 1:
                raise SplitError(f"{cell}: two kit models on '{line}'")
            continue
        model = models[0]
        if "fet" not in model:
            continue
        if model not in VTH0_MISMATCH:
            raise SplitError(f"{cell}: {words[0]} is a {model}, which has no mismatch figure here")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = float(parameters["w"]), float(parameters["l"])
            mult = float(parameters.get("mult", parameters.get("m", 1)))
        except (KeyError, ValueError):
            raise SplitError(f"{cell}: no W and L on '{line}'") from None
        devices.append(Device(words[0].lower(), model, w, l, mult))
    if not found:
        raise SplitError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise SplitError(f"{cell} holds no kit MOSFET")
    return devices


def instance_cells(deck_text):
    """Instance name to subcircuit name for every X line of the deck."""
    cells = {}
    for line in _logical_lines(deck_text):
        words = line.split()
        if words[0].lower().startswith("x"):
            cells[words[0].lower()] = [word for word in words if "=" not in word][-1]
    return cells


def group_devices(group, deck_text, netlist):
    """(path, Device) for every device of the group, in a fixed order."""
    if group not in GROUPS:
        raise SplitError(f"unknown group '{group}'")
    cells = instance_cells(deck_text)
    chosen = []
    for instance, cell, names in GROUPS[group]:
        if cells.get(instance) != cell:
            raise SplitError(f"{instance} is {cells.get(instance)} in the deck, not {cell}")
        devices = cell_devices(netlist, cell)
        if names is not None:
            by_name = {device.name: device for device in devices}
            missing = [name for name in names if name not in by_name]
            if missing:
                raise SplitError(f"{cell} has no {', '.join(missing)}")
            devices = [by_name[name] for name in names]
        chosen += [(f"{instance}.{device.name}", device) for device in devices]
    return chosen


def draw(group, seed, devices):
    """One Gaussian Vt shift for each device at its own sigma, repeatable from the group and seed."""
    generator = np.random.default_rng([GROUP_NUMBERS[group], seed])
    shifts = []
    for path, device in devices:
        sigma = vt_sigma(device.model, device.w, device.l, device.mult)
        shifts.append(Shift(path, device.model, sigma, float(generator.standard_normal()) * sigma))
    return shifts


# DECK

def split_deck(text):
    """Title, netlist lines and control lines of the margin200 deck."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise SplitError("the deck needs exactly one .control block")
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise SplitError("the deck has no title line")
    netlist = [line.split(";")[0].rstrip() for line in lines[1:starts[0]]]
    return lines[0], netlist, lines[starts[0] + 1:ends[0]]


def shift_block(shifts, apply):
    lines = [f"* VT SHIFTS, PASS {apply}"]
    for shift in shifts:
        lines += [
            f"let nominal = {shift.vector}",
            f"alter {shift.vector} = nominal + {shift.value:.9e}",
            f"let moved = {shift.vector} - nominal",
            f'echo "shift {apply} {shift.path} $&nominal $&moved" >> {SHIFTS_FILE}',
        ]
    return lines


def control(lines, shifts, search):
    """The margin200 control with the shifts applied before the first analysis and after every
    reset, CLK timed in each read, and the offset search kept only if asked for."""
    lines = [line.strip() for line in lines]
    if SEARCH_MARK not in lines:
        raise SplitError(f"no '{SEARCH_MARK}' in the control block")
    if not search:
        lines = lines[:lines.index(SEARCH_MARK)]
    resets = lines.count("reset")
    if resets != 1:
        raise SplitError(f"{resets} resets in the reads, expected one")
    out = shift_block(shifts, 1)
    reads = 0
    for line in lines:
        out.append(line)
        if line == "reset":
            out += shift_block(shifts, 2)
        read = READ_ECHO.match(line)
        if read:
            out += ["meas tran t_clock when v(clk)=$&half rise=1",
                    f'echo "clock{read.group(1)} $&t_clock" >> {CLOCK_FILE}']
            reads += 1
    if reads != 2:
        raise SplitError(f"{reads} reads written in the control block, expected two")
    return out


def deck(group, seed, header, netlist_path, template=None, netlist=None):
    """The split deck and its shifts."""
    template = DECK.read_text() if template is None else template
    netlist = Path(netlist_path).read_text() if netlist is None else netlist
    title, circuit, control_lines = split_deck(template)
    shifts = draw(group, seed, group_devices(group, template, netlist))
    lines = [f"{title.strip()}, Vt shifts on the {group} group, seed {seed}",
             f".include {header}", f".include {netlist_path}"]
    lines += circuit
    lines += [".save v(clk)", ".control"]
    lines += control(control_lines, shifts, group in SEARCHED)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), shifts


# RESULTS

def parse_shifts(text, shifts):
    """Check that each device took its shift in both passes, from the same nominal delvto."""
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] != "shift" or len(words) != 5 or words[1] not in ("1", "2"):
            raise SplitError(f"{SHIFTS_FILE}, line {number}: unknown line '{line.strip()}'")
        try:
            nominal, moved = float(words[3]), float(words[4])
        except ValueError:
            raise SplitError(f"{SHIFTS_FILE}, line {number}: '{line.strip()}' holds no numbers") from None
        key = (int(words[1]), words[2])
        if key in seen:
            raise SplitError(f"{SHIFTS_FILE}, line {number}: {words[2]} shifted twice in pass {words[1]}")
        seen[key] = nominal, moved
    for shift in shifts:
        for apply in (1, 2):
            if (apply, shift.path) not in seen:
                raise SplitError(f"{shift.path} has no shift in pass {apply}")
            moved = seen[apply, shift.path][1]
            if abs(moved - shift.value) > SHIFT_TOLERANCE * abs(shift.value) + 1e-12:
                raise SplitError(f"{shift.path} took {moved:.6g} V in pass {apply}, {shift.value:.6g} V drawn")
        if abs(seen[1, shift.path][0] - seen[2, shift.path][0]) > NOMINAL_TOLERANCE:
            raise SplitError(f"{shift.path} started pass 2 from another delvto, so the reset kept a shift")
    if len(seen) != 2 * len(shifts):
        raise SplitError(f"{len(seen)} shifts written, {2 * len(shifts)} expected")


def parse_clock(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in ("clock0", "clock1"):
            raise SplitError(f"{CLOCK_FILE}, line {number}: unknown line '{line.strip()}'")
        if words[0] in found:
            raise SplitError(f"{CLOCK_FILE}, line {number}: a second '{words[0]}' line")
        found[words[0]] = numbers(words, 1, number, SplitError)[0]
    for bit in (0, 1):
        if f"clock{bit}" not in found:
            raise SplitError(f"no 'clock{bit}' line")
    return found["clock0"], found["clock1"]


def parse_reads(text):
    """The fight and both reads of a run without the offset search."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in ("fight", "read0", "read1"):
            raise SplitError(f"{STEPS_FILE}, line {number}: unknown line '{line.strip()}'")
        if kind in found:
            raise SplitError(f"{STEPS_FILE}, line {number}: a second '{kind}' line")
        found[kind] = numbers(words, FIELDS[kind], number, SplitError)
    for kind in ("fight", "read0", "read1"):
        if kind not in found:
            raise SplitError(f"no '{kind}' line")
    reads = {bit: Read(*found[f"read{bit}"]) for bit in (0, 1)}
    for bit, read in reads.items():
        if not read.vdd > 0:
            raise SplitError(f"read of {bit}: VDD of {read.vdd} V")
    return reads


def figures(folder, shifts, search):
    """Printed lines of one run, from the files its deck wrote."""
    folder = Path(folder)
    try:
        parse_shifts((folder / SHIFTS_FILE).read_text(), shifts)
        clock = parse_clock((folder / CLOCK_FILE).read_text())
        steps = (folder / STEPS_FILE).read_text()
    except OSError as error:
        raise SplitError(str(error)) from None
    if search:
        try:
            sample = parse(steps)
        except MarginError as error:
            raise SplitError(str(error)) from None
        reads = sample.reads
        result = evaluate(sample)
    else:
        reads = parse_reads(steps)
        result = None
    lines = []
    errors = []
    undecided = 0
    for bit in (0, 1):
        read = reads[bit]
        if not read.edge_s > clock[bit]:
            raise SplitError(f"read of {bit}: SAE at {read.edge_s} s, before CLK at {clock[bit]} s")
        lines += [f"rbl{bit}_mv = {read.rbl_edge * 1e3:.2f}", f"vref{bit}_mv = {read.vref_edge * 1e3:.2f}",
                  f"sense{bit}_ns = {(read.edge_s - clock[bit]) * 1e9:.4f}"]
        error, was_undecided = read_error(read, bit)
        if error:
            errors.append(error)
        undecided += was_undecided
    lines += [f"margin0_mv = {(reads[0].vref_edge - reads[0].rbl_edge) * 1e3:.2f}",
              f"margin1_mv = {(reads[1].rbl_edge - reads[1].vref_edge) * 1e3:.2f}",
              f"dout_wrong = {len(errors)}", f"dout_undecided = {undecided}"]
    lines += [f"margin_split: {error}" for error in errors]
    if result is not None:
        if result.offset is None:
            lines.append(f"margin_split: no offset, {result.offset_error}")
        else:
            lines += [f"offset_mv = {result.offset * 1e3:.2f}",
                      f"resolution_mv = {result.resolution * 1e3:.2f}",
                      f"net0_mv = {result.net0 * 1e3:.2f}", f"net1_mv = {result.net1 * 1e3:.2f}"]
    return lines, result is None or result.offset is not None


# RUN

def seed_of(value):
    try:
        seed = float(value)
    except (TypeError, ValueError):
        raise SplitError(f"draw '{value}' is not a number") from None
    if seed != int(seed) or seed < 1:
        raise SplitError(f"draw {value} is not a whole number from 1")
    return int(seed)


def run(group, folder, header, netlist_path, seed):
    folder = Path(folder)
    read_kit()
    text, shifts = deck(group, seed, header, netlist_path)
    for name in (SHIFTS_FILE, CLOCK_FILE, STEPS_FILE):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK_FILE).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
                                       "set norefvalue\nset numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / LOG_FILE, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise SplitError(f"ngspice exited with {done.returncode}, see {folder / LOG_FILE}")
    lines, complete = figures(folder, shifts, group in SEARCHED)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    largest = max(abs(shift.value) / shift.sigma for shift in shifts)
    lines = [f"seed = {seed}", f"devices = {len(shifts)}", f"largest_shift_sigma = {largest:.3f}"] + lines
    lines.append(f"ngspice_cpu_s = {cpu:.1f}")
    return lines, complete


def main(argv):
    if len(argv) != 2 or argv[1] not in GROUPS:
        print(f"usage: margin_split.py {'|'.join(GROUPS)}")
        return 2
    try:
        seed = seed_of(os.environ.get("SIGNOFF_DRAW"))
        folder = Path(os.environ["SIGNOFF_DIR"])
        lines, complete = run(argv[1], folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], seed)
    except KeyError as error:
        print(f"margin_split: {error.args[0]} is not set; no figures")
        return 1
    except SplitError as error:
        print(f"margin_split: {error}; no figures")
        return 1
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
