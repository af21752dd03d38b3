#!/usr/bin/env python3
"""Per-run table and per-group summary of the margin-split runs, against the full-mismatch margin200 table."""

import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

GROUPS = ("selected", "unselected", "replicas", "slice", "timer")
CORNERS = ("ss", "fs")
DRAWS = 40
FOLDER = re.compile(r"^(?P<corner>\w+?)_draw_(?P<draw>\d+)(\.0)?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MESSAGE = "margin_split: "
LOG = "command.log"
FIGURES = ("seed", "devices", "largest_shift_sigma", "rbl0_mv", "vref0_mv", "sense0_ns", "rbl1_mv",
           "vref1_mv", "sense1_ns", "margin0_mv", "margin1_mv", "dout_wrong", "dout_undecided",
           "offset_mv", "offset_edge_mv", "resolution_mv", "net0_mv", "net1_mv", "ngspice_cpu_s")
COLUMNS = ("rbl0_mv", "vref0_mv", "sense0_ns", "rbl1_mv", "vref1_mv", "sense1_ns", "margin0_mv", "margin1_mv",
           "offset_mv", "net0_mv", "net1_mv")
HEADER = ("group", "corner", "seed") + COLUMNS + ("dout_right", "largest_shift_sigma", "cpu_s", "note")
STATISTICS = ("rbl0_mv", "rbl1_mv", "vref0_mv", "sense0_ns", "margin0_mv", "margin1_mv", "offset_mv",
              "net0_mv", "net1_mv")
SUMMARY = (("group", "corner", "runs")
           + tuple(f"{name}_{kind}" for name in STATISTICS for kind in ("mean", "sigma"))
           + ("margin0_worst_mv", "margin0_worst_seed", "margin1_worst_mv", "margin1_worst_seed",
              "margin0_share", "margin1_share", "dout_failing", "dout_failing_seeds", "cpu_mean_s"))
# columns of the margin200 table that stand for this table's figures
WHOLE = {"margin0_mv": "raw_margin0_mv", "margin1_mv": "raw_margin1_mv", "offset_mv": "offset_mv",
         "net0_mv": "margin0_mv", "net1_mv": "margin1_mv"}


class TableError(ValueError):
    pass


@dataclass
class Row:
    group: str
    corner: str
    seed: int
    figures: dict = field(default_factory=dict)
    messages: list = field(default_factory=list)

    @property
    def dout_right(self):
        if "dout_wrong" not in self.figures or "dout_undecided" not in self.figures:
            return None
        return self.figures["dout_wrong"] == 0 and self.figures["dout_undecided"] == 0

    @property
    def note(self):
        if not self.figures:
            return "; ".join(["no figures"] + self.messages)
        notes = list(self.messages)
        if self.figures.get("dout_undecided", 0) > 0:
            notes.insert(0, "undecided")
        return "; ".join(notes)


def parse_log(text, where):
    """Figures and messages of one run's command.log; anything else is an error."""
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


def read_run(folder, group, corner, draw):
    row = Row(group, corner, draw)
    log = folder / LOG
    if log.is_file():
        row.figures, row.messages = parse_log(log.read_text(), log)
    if row.figures and row.figures.get("seed") != draw:
        raise TableError(f"{log}: seed {row.figures.get('seed')} in the folder of draw {draw}")
    return row


def collect(root, groups=GROUPS, corners=CORNERS, draws=DRAWS):
    """Every expected run, in group, corner and seed order. A missing run folder is an error."""
    rows = []
    for group in groups:
        bench = Path(root) / group / "spec" / f"split_{group}"
        if not bench.is_dir():
            raise TableError(f"{bench}: no such folder")
        found = {}
        for folder in bench.iterdir():
            match = FOLDER.match(folder.name)
            if folder.is_dir() and match:
                key = match.group("corner"), int(match.group("draw"))
                if key in found:
                    raise TableError(f"{bench}: two folders for draw {key[1]} at {key[0]}")
                found[key] = folder
        for corner in corners:
            missing = [draw for draw in range(1, draws + 1) if (corner, draw) not in found]
            if missing:
                raise TableError(f"{bench}: {len(missing)} of {draws} runs at {corner} missing, first draw {missing[0]}")
            rows += [read_run(found[corner, draw], group, corner, draw) for draw in range(1, draws + 1)]
    return rows


def read_whole(path, corners=CORNERS):
    """Figures of the full-mismatch table by corner, under this table's names."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in list(WHOLE.values()) + ["corner", "dout_right"]
               if column not in (reader.fieldnames or [])]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    whole = {corner: {name: [] for name in WHOLE} | {"dout_failing": 0, "runs": 0} for corner in corners}
    for number, line in enumerate(reader, 2):
        if line["corner"] not in whole:
            continue
        entry = whole[line["corner"]]
        entry["runs"] += 1
        entry["dout_failing"] += line["dout_right"] != "1"
        for name, column in WHOLE.items():
            if line[column] == "":
                continue
            try:
                entry[name].append(float(line[column]))
            except ValueError:
                raise TableError(f"{path}, row {number}: '{line[column]}' is not a number") from None
    for corner, entry in whole.items():
        if entry["runs"] < 2:
            raise TableError(f"{path}: {entry['runs']} runs at {corner}")
    return whole


def _number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def table_rows(rows):
    for row in rows:
        right = row.dout_right
        line = {"group": row.group, "corner": row.corner, "seed": row.seed,
                "dout_right": "" if right is None else int(right),
                "largest_shift_sigma": _number(row.figures.get("largest_shift_sigma"), 3),
                "cpu_s": _number(row.figures.get("ngspice_cpu_s"), 1), "note": row.note}
        for name in COLUMNS:
            line[name] = _number(row.figures.get(name), 4 if name.endswith("_ns") else 2)
        yield line


def _mean_sigma(values):
    if len(values) < 2:
        return None, None
    return statistics.fmean(values), statistics.stdev(values)


def _worst(rows, name):
    """Least value and its seed; the first seed on a tie."""
    present = [row for row in rows if name in row.figures]
    if not present:
        return None, None
    worst = min(present, key=lambda row: (row.figures[name], row.seed))
    return worst.figures[name], worst.seed


def summary(rows, whole, groups=GROUPS, corners=CORNERS):
    """A line for each group and corner, then for each corner the sum of the groups' variances and the
    full-mismatch figures. A share is a group's variance over the full-mismatch variance."""
    for corner in corners:
        total = {name: 0.0 for name in ("margin0_mv", "margin1_mv")}
        for group in groups:
            group_rows = [row for row in rows if row.group == group and row.corner == corner]
            line = {"group": group, "corner": corner, "runs": sum(bool(row.figures) for row in group_rows)}
            for name in STATISTICS:
                mean, sigma = _mean_sigma([row.figures[name] for row in group_rows if name in row.figures])
                digits = 4 if name.endswith("_ns") else 2
                line[f"{name}_mean"], line[f"{name}_sigma"] = _number(mean, digits), _number(sigma, digits)
                if name in total:
                    whole_sigma = _mean_sigma(whole[corner][name])[1]
                    if sigma is None:
                        line[name.replace("_mv", "_share")] = ""
                        total[name] = None
                    else:
                        line[name.replace("_mv", "_share")] = _number(sigma ** 2 / whole_sigma ** 2, 4)
                        if total[name] is not None:
                            total[name] += sigma ** 2
            for name in ("margin0", "margin1"):
                value, seed = _worst(group_rows, f"{name}_mv")
                line[f"{name}_worst_mv"], line[f"{name}_worst_seed"] = _number(value), "" if seed is None else seed
            failing = [row.seed for row in group_rows if not row.dout_right]
            line["dout_failing"] = len(failing)
            line["dout_failing_seeds"] = " ".join(str(seed) for seed in failing)
            cpu_values = [row.figures["ngspice_cpu_s"] for row in group_rows if "ngspice_cpu_s" in row.figures]
            line["cpu_mean_s"] = _number(statistics.fmean(cpu_values), 1) if cpu_values else ""
            yield line
        entry = whole[corner]
        line = {"group": "sum", "corner": corner}
        for name, variance in total.items():
            if variance is not None:
                line[f"{name}_sigma"] = _number(variance ** 0.5)
                line[name.replace("_mv", "_share")] = _number(variance / _mean_sigma(entry[name])[1] ** 2, 4)
        yield line
        line = {"group": "whole", "corner": corner, "runs": entry["runs"], "dout_failing": entry["dout_failing"]}
        for name in WHOLE:
            mean, sigma = _mean_sigma(entry[name])
            line[f"{name}_mean"], line[f"{name}_sigma"] = _number(mean), _number(sigma)
        for name in ("margin0", "margin1"):
            line[f"{name}_worst_mv"] = _number(min(entry[f"{name}_mv"]))
            line[f"{name}_share"] = "1.0000"
        yield line


def write_csv(path, fields, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# generated by scripts/margin_split_table.py from the runs of make margin-split, do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n", restval="")
        writer.writeheader()
        writer.writerows(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("root", help="the folder that holds one signoff run folder a group")
    parser.add_argument("table")
    parser.add_argument("summary")
    parser.add_argument("--whole", required=True, help="the margin200 per-seed table")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--draws", type=int, default=DRAWS)
    options = parser.parse_args(argv[1:])
    groups, corners = tuple(options.groups.split(",")), tuple(options.corners.split(","))
    try:
        rows = collect(options.root, groups, corners, options.draws)
        whole = read_whole(options.whole, corners)
    except (OSError, TableError) as error:
        print(f"margin_split_table: {error}; no table written")
        return 1
    lines = list(summary(rows, whole, groups, corners))
    write_csv(options.table, HEADER, table_rows(rows))
    write_csv(options.summary, SUMMARY, lines)
    for line in lines:
        print(f"{line['corner']} {line['group']}: margin 0 sigma {line.get('margin0_mv_sigma', '')} mV "
              f"(share {line.get('margin0_share', '')}), margin 1 sigma {line.get('margin1_mv_sigma', '')} mV "
              f"(share {line.get('margin1_share', '')}), DOUT failing {line.get('dout_failing', '')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
