#!/usr/bin/env python3
"""The datasheet's plots, each drawn from the runs named on the command line."""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
import read_margin  # noqa: E402
import slice_noise  # noqa: E402
import vref_shift  # noqa: E402
from check_pattern import cycle_bounds, sense_instant, settled_vdd  # noqa: E402
from waveform import MeasurementError, read_table, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PATTERNS = ROOT / "benches" / "patterns"

# reads that the read_margin and vref benches measure, as their post lines name them
READ_MARGIN = {"written": 2, "zero": 3, "one": 0}  # the read of 1s is in the rerun
VREF_READS = {"off": 0, "on": 5}

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MARGIN_CORNERS = ("ss", "fs", "fs_cold_passives_high", "tt", "ff", "sf")  # 200 seeds at the first three, 40 at the others
BIN_MV = 20.0
BEFORE_NS, AFTER_NS = 2.0, 1.5
TITLE = re.compile(r"^\*\s*run at (?P<corner>[^,]+), (?P<vdd>[\d.]+) V, (?P<temp>-?[\d.]+) C")

WHOLE_MACRO = "Whole macro, sense slice and VREF replica extracted, other blocks schematic"


class PlotError(ValueError):
    pass


# RUNS

def run_label(folder):
    """Corner, supply and temperature from the title of a run's deck, and the run's date."""
    deck = Path(folder) / "run.sp"
    try:
        first = deck.read_text().splitlines()[0]
        stamp = datetime.date.fromtimestamp(deck.stat().st_mtime).isoformat()
    except (OSError, IndexError) as error:
        raise PlotError(f"{deck}: {error}") from None
    match = TITLE.match(first)
    if not match:
        raise PlotError(f"{deck}: no corner in its title line")
    return f"{match['corner']}, {match['vdd']} V, {match['temp']} C", stamp


def sense_levels(time, vectors, cycles, initial, index, stored):
    """Sense instant of a read, its worst column, and VREF and that column's RBL there.

    The worst column is the one with the least margin, as the read_margin bench takes it."""
    vdd = settled_vdd(time, vectors["v(vdd)"])
    start, stop = cycle_bounds(time, vectors, cycles, vdd)[index]
    instant = sense_instant(time, vectors["v(xdut.sae)"], start, stop, vdd)
    margin, column = read_margin.worst_column(time, vectors, instant, stored)
    vref = value_at(time, vectors["v(xdut.vref)"], instant)
    rbl = value_at(time, vectors[f"v(xdut.rbl{column})"], instant)
    return {"instant": instant, "column": column, "margin": margin, "vref": vref, "rbl": rbl}


def read_margin_run(folder):
    """The read of 0s from the first run and the read of 1s from the rerun, each with its waveforms."""
    path = PATTERNS / "read_margin.pat"
    cycles, initial, rerun = pattern.load(path), pattern.load_state(path), pattern.load_rerun(path)
    read_margin.check_reads(cycles, initial, rerun, READ_MARGIN["written"], READ_MARGIN["zero"], READ_MARGIN["one"])
    first = read_table(Path(folder) / "margin.dat", read_margin.vector_names())
    second = read_table(Path(folder) / "margin_rerun.dat", read_margin.vector_names())
    reads = {0: sense_levels(*first, cycles, initial, READ_MARGIN["zero"], 0),
             1: sense_levels(*second, cycles[:rerun[0]], rerun[1], READ_MARGIN["one"], 1)}
    reads[0]["run"], reads[1]["run"] = first, second
    return reads


def tm_levels(time, vectors, cycles):
    """VREF at the sense instant of the TM 0 and TM 1 reads, each read's CLK edge, and the shift."""
    vref_shift.check_reads(cycles, VREF_READS["off"], VREF_READS["on"])
    vdd = settled_vdd(time, vectors["v(vdd)"])
    bounds = cycle_bounds(time, vectors, cycles, vdd)
    reads = {}
    for mode, name in ((0, "off"), (1, "on")):
        start, stop = bounds[VREF_READS[name]]
        instant = sense_instant(time, vectors["v(xdut.sae)"], start, stop, vdd)
        reads[mode] = {"edge": start, "instant": instant, "vref": value_at(time, vectors["v(xdut.vref)"], instant)}
    return reads, reads[1]["vref"] - reads[0]["vref"]


def vref_run(folder):
    cycles = pattern.load(PATTERNS / "vref.pat")
    time, vectors = read_table(Path(folder) / "vref.dat", vref_shift.vector_names())
    reads, shift = tm_levels(time, vectors, cycles)
    return time, vectors, reads, shift


def read_access(path):
    """Access time at each of the five corners from a CSV whose first line names its source."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: the first line must name the source")
    access = {}
    for row in csv.DictReader(lines[1:]):
        try:
            corner, value = row["corner"], float(row["access_ns"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: cannot read {row}") from None
        if corner not in CORNERS or corner in access or not 0 < value < 50:
            raise PlotError(f"{path}: bad row {row}")
        access[corner] = value
    if set(access) != set(CORNERS):
        raise PlotError(f"{path}: corners {sorted(access)}, not the five")
    return access, lines[0].lstrip("# ")


def read_margins(path):
    """Margins less offset and the DOUT verdict of every seed at each point of the margin200 table."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    table = {corner: {"margin0_mv": [], "margin1_mv": [], "dout_right": []} for corner in MARGIN_CORNERS}
    for row in csv.DictReader(line for line in lines if not line.startswith("#")):
        try:
            entry = table[row["corner"]]
            for name in ("margin0_mv", "margin1_mv"):
                entry[name].append(float(row[name]))
            if row["dout_right"] not in ("0", "1"):
                raise ValueError(row["dout_right"])
            entry["dout_right"].append(row["dout_right"] == "1")
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: cannot read {row}") from None
    for corner, entry in table.items():
        if not entry["margin0_mv"] or not all(map(math.isfinite, entry["margin0_mv"] + entry["margin1_mv"])):
            raise PlotError(f"{path}: no figures at {corner}")
    return table


def histogram(values, width=BIN_MV):
    """Counts in bins of the given width, their edges on multiples of it."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or width <= 0:
        raise PlotError("nothing to bin")
    low = math.floor(values.min() / width) * width
    high = math.floor(values.max() / width) * width + width
    edges = np.arange(low, high + width / 2, width)
    counts, _ = np.histogram(values, edges)
    return edges, counts


def spread(values):
    """Mean and sample sigma, as the 200-seed summary gives them."""
    if len(values) < 2:
        raise PlotError("a sigma needs two values")
    return statistics.fmean(values), statistics.stdev(values)


# PLOTS

def _figure(plt, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom", ha="left")
    return figure, axes


def _save(figure, out, name):
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    path = Path(out) / f"datasheet_{name}.png"
    figure.savefig(path, metadata={"Description": "generated by scripts/datasheet_plots.py from the runs in its caption"})
    return path


def plot_read_margin(plt, folder, reads, out):
    corner, stamp = run_label(folder)
    figure, axes = _figure(plt, f"Run: {folder}, {stamp} (read_margin bench).\n{WHOLE_MACRO}.\n"
                           "Dots are the time points that the run saved.")
    colours = {0: "tab:blue", 1: "tab:red"}
    for stored, read in reads.items():
        time, vectors = read["run"]
        window = (time > read["instant"] - BEFORE_NS * 1e-9) & (time < read["instant"] + AFTER_NS * 1e-9)
        shifted = (time[window] - read["instant"]) * 1e9
        rbl = vectors[f"v(xdut.rbl{read['column']})"][window]
        axes.plot(shifted, rbl, color=colours[stored], marker=".", markersize=3,
                  label=f"RBL{read['column']}, reading {stored}")
        axes.plot(shifted, vectors["v(xdut.vref)"][window], color=colours[stored], linestyle="--", marker=".",
                  markersize=3, label=f"VREF, reading {stored}")
        axes.annotate(f"margin {read['margin'] * 1e3:.0f} mV", (0, read["rbl"]), xytext=(6, -12 if stored == 0 else 6),
                      textcoords="offset points", fontsize=8, color=colours[stored])
    axes.axvline(0, color="grey", linewidth=0.8)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.1)
    axes.set_xlabel("time from the sense instant (SAE through VDD/2), ns")
    axes.set_ylabel("V")
    axes.set_title(f"RBL and VREF around the sense instant, worst column, {corner}", fontsize=10)
    axes.legend(fontsize=7, loc="lower left")
    return _save(figure, out, "read_margin")


def plot_vref(plt, folder, run, out):
    time, vectors, reads, shift = run
    corner, stamp = run_label(folder)
    figure, axes = _figure(plt, f"Run: {folder}, {stamp} (vref bench).\n{WHOLE_MACRO}.\n"
                           "Dots are the time points that the run saved, circles the sense instants.")
    for mode, colour in ((0, "tab:blue"), (1, "tab:orange")):
        read = reads[mode]
        window = (time > read["edge"]) & (time < read["edge"] + 8e-9)
        axes.plot((time[window] - read["edge"]) * 1e9, vectors["v(xdut.vref)"][window], color=colour,
                  marker=".", markersize=3, label=f"TM {mode}")
        axes.plot((read["instant"] - read["edge"]) * 1e9, read["vref"], "o", color=colour, markersize=6,
                  fillstyle="none")
    axes.set_xlabel("time from CLK rising, ns")
    axes.set_ylabel("VREF, V")
    axes.set_title(f"VREF with TM 0 and 1, {corner}: shift {shift * 1e3:.1f} mV at the sense instant", fontsize=10)
    axes.legend(fontsize=8)
    return _save(figure, out, "vref_tm")


def plot_access(plt, path, table, out):
    access, source = table
    figure, axes = _figure(plt, f"Figures: {path}, {source}.\n{WHOLE_MACRO}.")
    values = [access[corner] for corner in CORNERS]
    axes.bar(CORNERS, values, color="tab:blue", width=0.5)
    for index, value in enumerate(values):
        axes.text(index, value + 0.15, f"{value:.2f}", ha="center", fontsize=8)
    axes.axhline(10, color="tab:red", linewidth=1)
    axes.text(4.3, 10.15, "limit, ss", color="tab:red", fontsize=8, ha="right")
    axes.set_ylim(0, 11.5)
    axes.set_ylabel("CLK to DOUT, ns")
    axes.set_title("Read access time of the checkerboard at each corner", fontsize=10)
    return _save(figure, out, "access")


def plot_margin200(plt, path, table, out):
    figure, (zero_axes, one_axes) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100, sharey=True)
    figure.text(0.01, 0.01, f"Table: {path} (make margin200: 200 seeds at ss, fs, fs_cold_passives_high; 40 at tt, "
                "ff, sf).\nOne column's read path "
                "with mismatch on every device, sense slice and VREF replica extracted, other blocks schematic.",
                fontsize=6.5)
    colours = {"tt": "tab:green", "ss": "tab:blue", "fs": "tab:orange", "fs_cold_passives_high": "tab:red",
               "ff": "tab:purple", "sf": "tab:brown"}
    for axes, name, label in ((zero_axes, "margin0_mv", "0"), (one_axes, "margin1_mv", "1")):
        for corner in MARGIN_CORNERS:
            values = table[corner][name]
            edges, counts = histogram(values)
            mean, sigma = spread(values)
            axes.stairs(counts, edges, color=colours[corner],
                        label=f"{corner} ({len(values)}): mean {mean:.0f}, sigma {sigma:.0f}")
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.set_xlabel(f"margin {label} less offset, mV")
        axes.legend(fontsize=6)
    failing = {corner: [value for value, right in zip(table[corner]["margin0_mv"], table[corner]["dout_right"])
                        if not right] for corner in MARGIN_CORNERS}
    counts = ", ".join(f"{corner} {len(values)}" for corner, values in failing.items())
    for corner, values in failing.items():
        zero_axes.plot(values, [1.5] * len(values), "x", color=colours[corner], markersize=4)
    zero_axes.plot([], [], "x", color="black", markersize=4, label=f"read of 0 wrong or undecided: {counts}")
    zero_axes.legend(fontsize=6)
    zero_axes.set_ylabel(f"seeds in {BIN_MV:.0f} mV bins")
    figure.suptitle("Read margins less the slice's own offset over the mismatch seeds", fontsize=10)
    return _save(figure, out, "margin200")


def noise_run(folder):
    """Input-referred spectrum of a slice_noise run and the figures of its band."""
    frequency, vectors = read_table(Path(folder) / "spectrum.dat", [slice_noise.SPECTRUM], sweep="frequency")
    return frequency, vectors[slice_noise.SPECTRUM], dict(slice_noise.figures(Path(folder), slice_noise.LOW_HZ))


def plot_noise(plt, folders, runs, out):
    names = "\n".join(f"Run: {folder}, {run_label(folder)[1]} (slice_noise bench)." for folder in folders)
    figure, axes = _figure(plt, f"{names}\nExtracted sense slice, SAE high, latch outputs held near VDD. "
                           "Dotted lines are the band edges.")
    for folder, (frequency, density, figures) in zip(folders, runs):
        corner, _ = run_label(folder)
        line, = axes.loglog(frequency, density * 1e9,
                            label=f"{corner}: {figures['noise_uv']:.0f} uV rms to {figures['band_ghz']:.2f} GHz")
        axes.axvline(figures["band_ghz"] * 1e9, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input-referred noise, nV/rtHz")
    axes.set_title("Input-referred noise density of the sense slice (.noise estimate)", fontsize=10)
    axes.legend(fontsize=7)
    return _save(figure, out, "noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--read-margin", type=Path, required=True, help="run folder of read_margin at ss")
    parser.add_argument("--vref", type=Path, required=True, help="run folder of vref")
    parser.add_argument("--access", type=Path, required=True, help="CSV of the access time at the five corners")
    parser.add_argument("--margin200", type=Path, required=True, help="per-seed table of make margin200")
    parser.add_argument("--noise", type=Path, nargs="+", required=True, help="run folders of slice_noise")
    args = parser.parse_args(argv)

    # every input is read before any plot is written
    try:
        for folder in [args.read_margin, args.vref, *args.noise]:
            run_label(folder)
        margin_run, tm_run = read_margin_run(args.read_margin), vref_run(args.vref)
        access, margins = read_access(args.access), read_margins(args.margin200)
        noise_runs = [noise_run(folder) for folder in args.noise]
    except (KeyError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        written = [plot_read_margin(plt, args.read_margin, margin_run, args.out),
                   plot_vref(plt, args.vref, tm_run, args.out),
                   plot_access(plt, args.access, access, args.out),
                   plot_margin200(plt, args.margin200, margins, args.out),
                   plot_noise(plt, args.noise, noise_runs, args.out)]
    finally:
        plt.close("all")
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
