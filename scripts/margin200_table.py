#!/usr/bin/env python3
"""Per-seed table and per-corner summary of the margin200 runs that signoff leaves."""

import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

BENCH = "margin200"
SIGMAS = 4  # least mean over sigma of each margin less offset
FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MESSAGE = "margin200: "
FIGURES = ("margin0_mv", "margin1_mv", "dout_wrong", "dout_undecided", "fight_kohm",
           "offset_mv", "resolution_mv", "net0_mv", "net1_mv")
HEADER = ("seed", "corner", "margin0_mv", "margin1_mv", "offset_mv", "dout_right",
          "raw_margin0_mv", "raw_margin1_mv", "note")
SUMMARY = ("corner", "samples", "margin0_worst_mv", "margin0_mean_mv", "margin0_sigma_mv", "margin0_sigmas",
           "margin1_worst_mv", "margin1_mean_mv", "margin1_sigma_mv", "margin1_sigmas", "offset_mean_mv",
           "offset_sigma_mv", "dout_failing", "failing", "failing_seeds", "met")


class TableError(ValueError):
    pass


@dataclass
class Row:
    seed: int
    corner: str
    figures: dict = field(default_factory=dict)
    messages: list = field(default_factory=list)

    @property
    def dout_right(self):
        if "dout_wrong" not in self.figures or "dout_undecided" not in self.figures:
            return None
        return self.figures["dout_wrong"] == 0 and self.figures["dout_undecided"] == 0

    @property
    def failing(self):
        net = [self.figures.get(name) for name in ("net0_mv", "net1_mv")]
        return not self.dout_right or None in net or min(net) <= 0

    @property
    def note(self):
        if not self.figures and not self.messages:
            return "no figures"
        notes = list(self.messages)
        if self.figures.get("dout_undecided", 0) > 0:
            notes.insert(0, "undecided")
        if self.dout_right and None not in (self.figures.get("net0_mv"), self.figures.get("net1_mv")) \
                and min(self.figures["net0_mv"], self.figures["net1_mv"]) <= 0:
            notes.append("DOUT right with a margin less offset at or below 0")
        return "; ".join(notes)


def parse_post(text, where):
    """Figures and messages of one run's post.log; anything else is an error."""
    figures, messages = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith(MESSAGE):
            messages.append(line[len(MESSAGE):])
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise TableError(f"{where}, line {number}: unknown line '{line}'")
        name, value = match.groups()
        if name in figures:
            raise TableError(f"{where}, line {number}: '{name}' printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise TableError(f"{where}, line {number}: '{value}' is not a number") from None
    return figures, messages


def read_run(folder, corner):
    run_deck = folder / "run.sp"
    if not run_deck.is_file():
        raise TableError(f"{folder}: no run.sp")
    seeds = SEED.findall(run_deck.read_text())
    if len(seeds) != 1:
        raise TableError(f"{run_deck}: {len(seeds)} seed options, expected one")
    row = Row(int(seeds[0]), corner)
    post = folder / "post.log"
    if post.is_file():
        row.figures, row.messages = parse_post(post.read_text(), post)
    return row


def collect(spec, corners, samples):
    """Every expected run, in corner and seed order. A missing run folder is an error."""
    bench = Path(spec) / BENCH
    if not bench.is_dir():
        raise TableError(f"{bench}: no such folder")
    found = {}
    for folder in bench.iterdir():
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found[match.group("corner"), int(match.group("sample"))] = folder
    rows = []
    for corner in corners:
        missing = [sample for sample in range(1, samples + 1) if (corner, sample) not in found]
        if missing:
            raise TableError(f"{bench}: {len(missing)} of {samples} runs at {corner} missing, first sample {missing[0]}")
        corner_rows = [read_run(found[corner, sample], corner) for sample in range(1, samples + 1)]
        seeds = [row.seed for row in corner_rows]
        if len(set(seeds)) != len(seeds):
            raise TableError(f"{bench}: repeated seeds at {corner}")
        rows.extend(sorted(corner_rows, key=lambda row: row.seed))
    return rows


def _number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def table_rows(rows):
    for row in rows:
        right = row.dout_right
        yield {
            "seed": row.seed,
            "corner": row.corner,
            "margin0_mv": _number(row.figures.get("net0_mv")),
            "margin1_mv": _number(row.figures.get("net1_mv")),
            "offset_mv": _number(row.figures.get("offset_mv")),
            "dout_right": "" if right is None else int(right),
            "raw_margin0_mv": _number(row.figures.get("margin0_mv")),
            "raw_margin1_mv": _number(row.figures.get("margin1_mv")),
            "note": row.note,
        }


def _statistics(values):
    if not values:
        return None, None, None
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return min(values), statistics.fmean(values), sigma


def summary(rows, corners):
    """One line a corner. A corner meets the record when no seed fails and each margin's mean is at
    least SIGMAS times its sigma over the seeds."""
    for corner in corners:
        corner_rows = [row for row in rows if row.corner == corner]
        line = {"corner": corner, "samples": len(corner_rows)}
        ratios = []
        for name, figure in (("margin0", "net0_mv"), ("margin1", "net1_mv")):
            worst, mean, sigma = _statistics([row.figures[figure] for row in corner_rows if figure in row.figures])
            line[f"{name}_worst_mv"], line[f"{name}_mean_mv"], line[f"{name}_sigma_mv"] = \
                _number(worst), _number(mean), _number(sigma)
            ratio = None if mean is None or not sigma else mean / sigma
            ratios.append(ratio)
            line[f"{name}_sigmas"] = _number(ratio)
        _, mean, sigma = _statistics([row.figures["offset_mv"] for row in corner_rows if "offset_mv" in row.figures])
        line["offset_mean_mv"], line["offset_sigma_mv"] = _number(mean), _number(sigma)
        failing = [row.seed for row in corner_rows if row.failing]
        line["dout_failing"] = sum(not row.dout_right for row in corner_rows)
        line["failing"] = len(failing)
        line["failing_seeds"] = " ".join(str(seed) for seed in failing)
        line["met"] = int(not failing and None not in ratios and min(ratios) >= SIGMAS)
        yield line


def write_csv(path, fields, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/margin200_table.py from the runs of make margin200, do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def point(text):
    """SPEC:CORNER,CORNER:SAMPLES, one signoff run folder with its corners and sample count."""
    try:
        spec, corners, samples = text.rsplit(":", 2)
        samples = int(samples)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not SPEC:CORNERS:SAMPLES") from None
    corners = tuple(corner for corner in corners.split(",") if corner)
    if not spec or not corners or samples < 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not SPEC:CORNERS:SAMPLES")
    return spec, corners, samples


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("summary")
    parser.add_argument("points", nargs="+", type=point, help="SPEC:CORNERS:SAMPLES")
    options = parser.parse_args(argv[1:])
    rows, corners = [], []
    try:
        for spec, point_corners, samples in options.points:
            rows += collect(spec, point_corners, samples)
            corners += point_corners
    except (OSError, TableError) as error:
        print(f"margin200_table: {error}; no table written")
        return 1
    if len(set(corners)) != len(corners):
        print("margin200_table: a corner named twice; no table written")
        return 1
    write_csv(options.table, HEADER, table_rows(rows))
    lines = list(summary(rows, corners))
    write_csv(options.summary, SUMMARY, lines)
    for line in lines:
        print(f"{line['corner']}: {line['samples']} samples, margin 0 less offset worst {line['margin0_worst_mv']} mV, "
              f"mean {line['margin0_mean_mv']}, sigma {line['margin0_sigma_mv']} ({line['margin0_sigmas']} sigma); "
              f"margin 1 less offset worst {line['margin1_worst_mv']} mV, mean {line['margin1_mean_mv']}, "
              f"sigma {line['margin1_sigma_mv']} ({line['margin1_sigmas']} sigma); offset mean "
              f"{line['offset_mean_mv']} mV, sigma {line['offset_sigma_mv']}; {line['failing']} failing, "
              f"{line['dout_failing']} of them with DOUT wrong or undecided; "
              f"{'met' if line['met'] else 'not met'}: {line['failing_seeds']}".rstrip(": "))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
