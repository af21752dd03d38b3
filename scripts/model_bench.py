#!/usr/bin/env python3
"""Parameters of the macro model from block runs, its access time in Icarus, and its error against the whole macro."""

import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_pattern  # noqa: E402
import pattern  # noqa: E402
import sense_window  # noqa: E402
from array_state import initial_conditions  # noqa: E402
from waveform import MeasurementError, crossings, read_table, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
PATH_DECK = BENCHES / "read_path.sp"
PATH_PATTERN = BENCHES / "read_path.pat"
OFFSET_DECK = BENCHES / "offset.sp"
MACRO_DECK = BENCHES / "macro_read.sp"
MACRO_PATTERN = ROOT / "benches" / "patterns" / "model_read.pat"
MODEL = ROOT / "model" / "sram16x16.sv"
TESTBENCH = BENCHES / "tb_access.sv"

REAL_ROWS = 2  # rows simulated as cells in the read path run; the others are lumped at 0

# SENSE WINDOWS
# VREF and RBL move by up to 2 mV/ps as SAE rises, so each read gets a PWL
# source whose corners, every 80 ps from 0.6 to 4.2 ns after the edge, are
# breakpoints. That span holds the sense instant at every corner. ngspice
# takes four or five points between two breakpoints. Each window is cut once
# SAE has passed the sense instant.
WINDOW = {"start_ns": 0.6, "length_ns": 3.6, "step_ps": 80}
CUT_MARK = "* WINDOW CUTS\n"

# OFFSET RAMP
SLICES = 40
SPLIT_LOW_V, SPLIT_HIGH_V = -0.040, 0.040
SAE_PERIOD_NS = 10.0
SAE_HIGH_NS = 4.8
SAE_FIRST_NS = 20.0     # the first SAE rise, after the inputs have settled
RAMP_CYCLES = 40        # SAE cycles from one end of the ramp to the other, 2 mV apart
# Corners every 0.5 ns from 0.5 ns before each SAE rise to 2.5 ns after it, four
# or five points between two, take the place of a 0.1 ns step limit over the
# whole run. The split and the decision are made there, and SAE's fall and the
# reset need no more than the 1 ns limit elsewhere.
OFFSET_WINDOW = {"start_ns": -0.5, "length_ns": 3.0, "step_ps": 500}
SPLIT_SAE_SHARE = 0.1   # the split is taken as SAE starts to rise, before the MIM step
DOUT_RAIL_SHARE = 0.1   # a decided DOUT lies this close to a rail before the next SAE rise
DECISION_BEFORE_NS = 0.3
MIXED_SPAN_V = 0.010    # widest span of splits with mixed decisions that still counts as one turnover

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
LOG_FAILURES = re.compile(r"error|aborted|timestep too small|singular matrix|no such vector", re.IGNORECASE)

PARAMETERS = ("T_CLK_RVG_NS", "T_RVG_SENSE_NS", "T_SAE_DOUT_NS", "RBL0_MV", "RBL1_MV",
              "VREF_TM0_MV", "VREF_TM1_MV", "OFFSET_SIGMA_MV")


# NGSPICE

def deck(template, header, netlist, cuts=None):
    """A runnable deck: the template's title line, the corner's header and netlist, then the template.

    cuts are control lines that take the place of the template's line '* WINDOW CUTS'."""
    lines = Path(template).read_text().splitlines(keepends=True)
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{template}: no title line")
    body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
    if cuts is not None:
        if body.count(CUT_MARK) != 1:
            raise MeasurementError(f"{template}: no single line '{CUT_MARK.strip()}' for the window cuts")
        body = body.replace(CUT_MARK, CUT_MARK + "".join(line + "\n" for line in cuts))
    return lines[0] + f".include {header}\n.include {netlist}\n" + body


def run_ngspice(folder, name, text):
    """Runs one deck in the folder and returns its log; any sign of a failed run raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = os.times()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {name}.sp, see {folder / name}.log")
    check_log(log_text, f"{name}.log")
    return log_text, cpu


def check_log(text, name):
    for line in text.splitlines():
        if LOG_FAILURES.search(line):
            raise MeasurementError(f"{name}: {line.strip()}")


# READ PATH RUN

def path_plan(path=PATH_PATTERN):
    cycles = pattern.load(path)
    initial = pattern.load_state(path)
    if initial is None:
        raise MeasurementError(f"{path}: no state line")
    if any(initial[REAL_ROWS:]):
        raise MeasurementError(f"{path}: rows {REAL_ROWS} to 15 must hold 0s, as their lumped read ports do")
    for cycle in cycles:
        if cycle.operation == "write" or (cycle.operation == "read" and cycle.address >= REAL_ROWS):
            raise MeasurementError(f"{path}: only reads of rows 0 to {REAL_ROWS - 1} run on the read path")
    pattern.expected_reads(cycles, initial)
    return cycles, initial


def path_stimulus(cycles, initial):
    lines = ["* read path stimulus: generated by scripts/model_bench.py, do not edit\n"]
    lines.append(initial_conditions(initial[:REAL_ROWS], "xdut"))
    lines += pattern.pin_sources(pattern.level_changes(pattern.input_levels(cycles)))
    for index, cycle in enumerate(cycles):
        if cycle.operation == "read":
            lines.append(sense_window.source(index, pattern.rising_edge_ns(index), **WINDOW))
    return "".join(lines)


def path_cuts(cycles):
    """Control lines that run the read path deck and cut each read's window after its sense instant."""
    starts = {index: pattern.rising_edge_ns(index) + WINDOW["start_ns"]
              for index, cycle in enumerate(cycles) if cycle.operation == "read"}
    return sense_window.cut_commands(starts)


def path_vectors():
    return (["v(clk)", "v(vdd)", "v(xdut.sae)", "v(xdut.vref)"]
            + [f"v(xdut.rvg{row})" for row in range(REAL_ROWS)]
            + [f"v(xdut.rbl{column})" for column in range(pattern.BITS)]
            + [f"v(dout{bit})" for bit in range(pattern.BITS)])


def tm_levels(cycles):
    """TM in every cycle, as the pattern sets it in its tm cycles."""
    modes, mode = [], 0
    for cycle in cycles:
        if cycle.operation == "tm":
            mode = cycle.test_mode
        modes.append(mode)
    return modes


def row_fall(time, rvg, start, stop, vdd):
    """The selected RVG falling through VDD/2, once inside the cycle."""
    at, direction = crossings(time, rvg, vdd / 2)
    falls = at[(direction < 0) & (at > start) & (at <= stop)]
    if falls.size != 1:
        raise MeasurementError(f"RVG falls {falls.size} times between {start * 1e9:g} and {stop * 1e9:g} ns")
    return float(falls[0])


def path_figures(time, vectors, cycles, initial):
    """Model parameters from the read path run, in volts and seconds, and its DOUT check.

    Every read with TM 0 gives its CLK to RVG and RVG to SAE delays, the last
    DOUT crossing of each bit after SAE, and its RBL levels at the sense
    instant; the slowest and the worst bit are taken over them. A bit that
    reads wrong is counted by the pattern check, not timed apart. VREF with
    TM 1 is taken in the last read with TM 1, and VREF with TM 0 in the last
    read of the same row before it."""
    vdd = check_pattern.settled_vdd(time, vectors["v(vdd)"])
    bounds = check_pattern.cycle_bounds(time, vectors, cycles, vdd)
    reads = dict(pattern.expected_reads(cycles, initial))
    modes = tm_levels(cycles)
    found = {"t_clk_rvg": [], "t_rvg_sense": [], "t_sae_dout": [], "rbl0": [], "rbl1": []}
    instants = {}
    for index in sorted(reads):
        start, stop = bounds[index]
        address = cycles[index].address
        sense = check_pattern.sense_instant(time, vectors["v(xdut.sae)"], start, stop, vdd)
        instants[index] = sense
        word = reads[index]
        if modes[index] == 0:
            fall = row_fall(time, vectors[f"v(xdut.rvg{address})"], start, stop, vdd)
            found["t_clk_rvg"].append(fall - start)
            found["t_rvg_sense"].append(sense - fall)
            for bit in range(pattern.BITS):
                level = value_at(time, vectors[f"v(xdut.rbl{bit})"], sense)
                found["rbl1" if (word >> bit) & 1 else "rbl0"].append(level)
                at, _ = crossings(time, vectors[f"v(dout{bit})"], vdd / 2)
                moved = at[(at > sense) & (at <= stop)]
                if moved.size:
                    found["t_sae_dout"].append(float(moved[-1]) - sense)
    for name, values in found.items():
        if not values:
            raise MeasurementError(f"no read with TM 0 gives {name}")
    tm_reads = [index for index in sorted(reads) if modes[index] == 1]
    if not tm_reads:
        raise MeasurementError("no read with TM 1")
    last = tm_reads[-1]
    before = [index for index in sorted(reads)
              if index < last and modes[index] == 0 and cycles[index].address == cycles[last].address]
    if not before:
        raise MeasurementError(f"no read with TM 0 of word {cycles[last].address} before cycle {last}")
    vref0 = value_at(time, vectors["v(xdut.vref)"], instants[before[-1]])
    vref1 = value_at(time, vectors["v(xdut.vref)"], instants[last])
    result = check_pattern.evaluate(time, vectors, cycles, vdd, initial)
    return {"vdd": vdd, "t_clk_rvg": max(found["t_clk_rvg"]), "t_rvg_sense": max(found["t_rvg_sense"]),
            "t_sae_dout": max(found["t_sae_dout"]), "rbl0": max(found["rbl0"]), "rbl1": min(found["rbl1"]),
            "vref_tm0": vref0, "vref_tm1": vref1, "bit_errors": result.errors}


# OFFSET RUN

def sae_rises_ns():
    return [SAE_FIRST_NS + k * SAE_PERIOD_NS for k in range(RAMP_CYCLES)]


def offset_window(rises_ns):
    """A PWL source with corners around every SAE rise, which drives nothing but its own resistor."""
    points = [(0, 0)]
    for rise in rises_ns:
        points += sense_window.corners(rise, **OFFSET_WINDOW)[1:]
    words = " ".join(f"{time}p {level}" for time, level in points).split()
    lines = ["vwindow window 0 pwl("]
    for start in range(0, len(words), 16):
        lines.append("+ " + " ".join(words[start:start + 16]))
    lines += ["+ )", "rwindow window 0 1k"]
    return "\n".join(lines) + "\n"


def offset_include(vref_level):
    rises = sae_rises_ns()
    end = rises[-1] + SAE_PERIOD_NS
    return ("* offset run settings: generated by scripts/model_bench.py, do not edit\n"
            f".param vref_level={vref_level:.6f} split_low={SPLIT_LOW_V:g} split_high={SPLIT_HIGH_V:g}\n"
            f".param ramp_start={rises[0]:g}n ramp_end={rises[-1]:g}n\n"
            f".param sae_first={rises[0] - 0.1:g}n sae_high={SAE_HIGH_NS:g}n period={SAE_PERIOD_NS:g}n\n"
            + offset_window(rises) + f".tran 1n {end:g}n\n")


def mismatch_header(text):
    """The corner's header with the kit's mismatch switched on, and its fixed seed kept."""
    switch = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text, re.MULTILINE)
    if len(switch) != 1:
        raise MeasurementError("the header has no single '.param MC_MM_SWITCH=0' line to switch on")
    if not re.search(r"^\.option\s+seed\s*=\s*\d+", text, re.MULTILINE):
        raise MeasurementError("the header sets no fixed seed")
    return re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", r"\g<1>1", text, flags=re.MULTILINE)


def offset_vectors(count=SLICES):
    names = ["v(vdd)", "v(sae)"]
    for slice_ in range(count):
        names += [f"v(rbl{slice_})", f"v(vref{slice_})", f"v(dout{slice_})"]
    return names


def turnover(splits, decisions):
    """Offset of one slice from its decisions along a rising split, and the span of mixed decisions, in volts.

    The slice reads 1 when RBL - VREF + offset > 0. The decisions must start at
    0 and end at 1. Between the first 1 and the last 0 they may mix, because a
    slice that has just read 1 can need a little more split to read 1 again;
    the offset is minus the middle of the splits from the last one before the
    first 1 to the first one after the last 0. A mix wider than MIXED_SPAN_V
    is no single turnover."""
    if len(splits) != len(decisions) or len(splits) < 2:
        raise MeasurementError("one decision is needed for each split, and two or more of them")
    if any(b <= a for a, b in zip(splits, splits[1:])):
        raise MeasurementError("the split does not rise from cycle to cycle")
    if decisions[0] or not decisions[-1]:
        raise MeasurementError(f"the decision never turns over between {splits[0] * 1e3:.1f} and "
                               f"{splits[-1] * 1e3:.1f} mV")
    first_one = decisions.index(1)
    last_zero = len(decisions) - 1 - decisions[::-1].index(0)
    span = max(0.0, splits[last_zero] - splits[first_one])
    if span > MIXED_SPAN_V:
        raise MeasurementError(f"the decision turns over more than once, over {span * 1e3:.1f} mV")
    return -0.5 * (splits[first_one - 1] + splits[last_zero + 1]), span


def offset_figures(time, vectors, count=SLICES):
    """Offsets of the slices and their spans of mixed decisions in volts, from the split at each SAE
    rise and the DOUT that it left."""
    vdd = float(np.median(vectors["v(vdd)"]))
    at, direction = crossings(time, vectors["v(sae)"], SPLIT_SAE_SHARE * vdd)
    rises = at[direction > 0]
    nominal = np.array(sae_rises_ns()) * 1e-9
    if rises.size != nominal.size or np.max(np.abs(rises - nominal)) > 1e-9:
        raise MeasurementError(f"SAE rises {rises.size} times, {nominal.size} expected near their nominal times")
    samples = list(rises[1:] - DECISION_BEFORE_NS * 1e-9) + [time[-1]]
    offsets, spans = [], []
    for slice_ in range(count):
        splits = [value_at(time, vectors[f"v(rbl{slice_})"], rise) - value_at(time, vectors[f"v(vref{slice_})"], rise)
                  for rise in rises]
        decisions = []
        for cycle, sample in enumerate(samples):
            level = value_at(time, vectors[f"v(dout{slice_})"], sample)
            if level >= (1 - DOUT_RAIL_SHARE) * vdd:
                decisions.append(1)
            elif level <= DOUT_RAIL_SHARE * vdd:
                decisions.append(0)
            else:
                raise MeasurementError(f"slice {slice_}, cycle {cycle}: DOUT at {level:.3f} V has not decided")
        try:
            offset, span = turnover(splits, decisions)
        except MeasurementError as error:
            raise MeasurementError(f"slice {slice_}: {error}") from None
        offsets.append(offset)
        spans.append(span)
    return offsets, spans


def sigma(offsets):
    """Sample standard deviation; offsets that are all alike mean that no mismatch was drawn."""
    if len(offsets) < 2:
        raise MeasurementError("fewer than two offsets")
    if max(offsets) - min(offsets) < 1e-6:
        raise MeasurementError("every slice has the same offset, so the mismatch is not switched on")
    return statistics.stdev(offsets)


# MODEL RUN

def parameter_include(values):
    """The model's parameters as SystemVerilog macros, one a line."""
    lines = ["// model parameters: generated by scripts/model_bench.py, do not edit\n"]
    for name in PARAMETERS:
        value = values[name]
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        lines.append(f"`define {name} {value:.6f}\n")
    return "".join(lines)


ACCESS_LINE = re.compile(r"^read (\d+) word (\d+) dout ([0-9a-fA-FxXzZ]{4}) expected ([0-9a-fA-F]{4}) "
                         r"turned ([01]) settled_ns (-?[0-9]+\.[0-9]+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


def icarus_figures(log, reads):
    """Access time of the model and its bit errors, from the testbench's log.

    Every read must print one line, in order, before a single 'done', and no
    other line may appear but vvp's own note of $finish after it.
    An unknown DOUT bit fails the run; a wrong known bit counts as an error."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if lines.count("done") != 1:
        raise MeasurementError("icarus log has no single 'done' line")
    found = []
    for line in lines[:lines.index("done")]:
        if line.startswith("read "):
            match = ACCESS_LINE.match(line)
            if not match:
                raise MeasurementError(f"icarus log: cannot read {line!r}")
            found.append(match.groups())
        else:
            raise MeasurementError(f"icarus log: unexpected line {line!r}")
    for line in lines[lines.index("done") + 1:]:
        if not FINISH_LINE.match(line):
            raise MeasurementError(f"icarus log: unexpected line {line!r} after 'done'")
    if len(found) != reads:
        raise MeasurementError(f"icarus log has {len(found)} reads, {reads} expected")
    access, errors = None, 0
    for number, (index, word, dout, expected, turned, settled) in enumerate(found):
        if int(index) != number:
            raise MeasurementError(f"icarus log: read {index} in place of read {number}")
        if re.search(r"[xXzZ]", dout):
            raise MeasurementError(f"icarus log: read {index} of word {word} leaves DOUT at {dout}")
        errors += bin(int(dout, 16) ^ int(expected, 16)).count("1")
        if turned == "1":
            value = float(settled)
            access = value if access is None else max(access, value)
    if access is None:
        raise MeasurementError("icarus log: no read turned DOUT over")
    return access, errors


MODEL_READS = 3  # reads that the testbench makes


def run_icarus(folder, values):
    folder = Path(folder)
    for path in (MODEL, TESTBENCH):
        if not path.exists():
            raise MeasurementError(f"{path} is missing")
    (folder / "model_params.svh").write_text(parameter_include(values))
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "tb_access.vvp"),
                               str(TESTBENCH), str(MODEL)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog exited with {compiled.returncode}, see {folder / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", str(folder / "tb_access.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "icarus.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp exited with {ran.returncode}, see {folder / 'icarus.log'}")
    return icarus_figures(ran.stdout, MODEL_READS)


# COMPARISON

def access_error(model_ns, transistor_ns):
    """Signed and absolute error of the model's access time, in percent of the transistors' figure."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise MeasurementError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    signed = 100.0 * (model_ns - transistor_ns) / transistor_ns
    return signed, abs(signed)


# MAIN

def model_values(path, offset_sigma):
    return {"T_CLK_RVG_NS": path["t_clk_rvg"] * 1e9, "T_RVG_SENSE_NS": path["t_rvg_sense"] * 1e9,
            "T_SAE_DOUT_NS": path["t_sae_dout"] * 1e9, "RBL0_MV": path["rbl0"] * 1e3,
            "RBL1_MV": path["rbl1"] * 1e3, "VREF_TM0_MV": path["vref_tm0"] * 1e3,
            "VREF_TM1_MV": path["vref_tm1"] * 1e3, "OFFSET_SIGMA_MV": offset_sigma * 1e3}


def report(values, path, offsets, spans, model_ns, model_errors, macro, signed, error, times):
    lines = [("model_access_ns", model_ns), ("transistor_access_ns", macro["access_ns"]),
             ("access_error_pct", error), ("access_error_signed_pct", signed),
             ("model_t_clk_rvg_ns", values["T_CLK_RVG_NS"]), ("model_t_rvg_sense_ns", values["T_RVG_SENSE_NS"]),
             ("model_t_sae_dout_ns", values["T_SAE_DOUT_NS"]), ("model_rbl0_mv", values["RBL0_MV"]),
             ("model_rbl1_mv", values["RBL1_MV"]), ("model_vref_tm0_mv", values["VREF_TM0_MV"]),
             ("model_vref_tm1_mv", values["VREF_TM1_MV"]),
             ("model_tm_shift_mv", values["VREF_TM1_MV"] - values["VREF_TM0_MV"]),
             ("model_offset_sigma_mv", values["OFFSET_SIGMA_MV"]),
             ("model_margin0_mv", values["VREF_TM0_MV"] - values["RBL0_MV"]),
             ("model_margin1_mv", values["RBL1_MV"] - values["VREF_TM0_MV"]),
             ("model_offset_mean_mv", statistics.mean(offsets) * 1e3),
             ("model_offset_mixed_span_mv", max(spans) * 1e3),
             ("model_bit_errors", model_errors), ("path_bit_errors", path["bit_errors"]),
             ("transistor_bit_errors", macro["bit_errors"])]
    lines += [(f"{name}_cpu_s", seconds) for name, seconds in times.items()]
    return [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}" for name, value in lines]


def path_result(folder, cycles, initial):
    time, vectors = read_table(Path(folder) / "path.dat", path_vectors())
    return path_figures(time, vectors, cycles, initial)


def offset_result(folder):
    time, vectors = read_table(Path(folder) / "offset.dat", offset_vectors())
    return offset_figures(time, vectors)


def macro_result(folder, vdd):
    cycles = pattern.load(MACRO_PATTERN)
    initial = pattern.load_state(MACRO_PATTERN)
    time, vectors = read_table(Path(folder) / "pattern.dat", check_pattern.vector_names())
    figures, _ = check_pattern.figures(time, vectors, cycles, vdd, initial)
    return dict(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        times = {}

        # READ PATH
        cycles, initial = path_plan()
        (folder / "read_path.inc").write_text(path_stimulus(cycles, initial))
        _, times["path"] = run_ngspice(folder, "read_path", deck(PATH_DECK, header, netlist, path_cuts(cycles)))
        path = path_result(folder, cycles, initial)

        # OFFSETS
        (folder / "header_mismatch.spice").write_text(mismatch_header(header.read_text()))
        (folder / "offset.inc").write_text(offset_include(path["vref_tm0"]))
        _, times["offset"] = run_ngspice(folder, "offset",
                                         deck(OFFSET_DECK, folder / "header_mismatch.spice", netlist))
        offsets, spans = offset_result(folder)
        values = model_values(path, sigma(offsets))

        # MODEL
        model_ns, model_errors = run_icarus(folder, values)

        # WHOLE MACRO
        _, times["macro"] = run_ngspice(folder, "macro_read", deck(MACRO_DECK, header, netlist))
        macro = macro_result(folder, vdd)
        signed, error = access_error(model_ns, macro["access_ns"])
    except (KeyError, OSError, ValueError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1
    for line in report(values, path, offsets, spans, model_ns, model_errors, macro, signed, error, times):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
