import csv
import statistics

import pytest

from margin_split_table import TableError, collect, main, read_whole, summary

LOG = """seed = {seed}
devices = 1
largest_shift_sigma = 1.2
rbl0_mv = {rbl0}
vref0_mv = 926.00
sense0_ns = {sense}
rbl1_mv = 1283.00
vref1_mv = 934.00
sense1_ns = 3.1600
margin0_mv = {margin0}
margin1_mv = {margin1}
dout_wrong = {wrong}
dout_undecided = 0
ngspice_cpu_s = 30.0
"""

WHOLE_HEADER = "seed,corner,margin0_mv,margin1_mv,offset_mv,dout_right,raw_margin0_mv,raw_margin1_mv,offset_edge_mv,note\n"


def log(seed, margin0, margin1=350.0, sense=3.2, wrong=0):
    return LOG.format(seed=seed, rbl0=926.0 - margin0, sense=sense, margin0=margin0, margin1=margin1, wrong=wrong)


def make_runs(root, group, corner, logs, first=1):
    """Run folders as signoff leaves them, draw first + n; None leaves no command.log."""
    bench = root / group / "spec" / f"split_{group}"
    for index, text in enumerate(logs):
        folder = bench / f"{corner}_draw_{first + index}.0"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return root


def whole_file(path, margins0, margins1=(350.0, 360.0, 340.0), corner="ss"):
    lines = [f"{seed},{corner},{a - 40:.2f},{b + 40:.2f},-40.00,1,{a:.2f},{b:.2f},-30.00,"
             for seed, (a, b) in enumerate(zip(margins0, margins1), 1)]
    path.write_text("# generated\n" + WHOLE_HEADER + "\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_summary_of_known_values(tmp_path):
    selected = [150.0, 120.0, 180.0]
    timer = [160.0, 155.0, 165.0]
    make_runs(tmp_path, "selected", "ss", [log(seed, value) for seed, value in enumerate(selected, 1)])
    make_runs(tmp_path, "timer", "ss", [log(seed, value, sense=3.0 + 0.1 * seed)
                                        for seed, value in enumerate(timer, 1)])
    whole = read_whole(whole_file(tmp_path / "whole.csv", [100.0, 200.0, 300.0]), ("ss",))
    rows = collect(tmp_path, ("selected", "timer"), ("ss",), 3)
    lines = {line["group"]: line for line in summary(rows, whole, ("selected", "timer"), ("ss",))}
    assert lines["selected"]["margin0_mv_mean"] == "150.00"
    assert float(lines["selected"]["margin0_mv_sigma"]) == pytest.approx(30.0)
    assert float(lines["selected"]["rbl0_mv_mean"]) == pytest.approx(776.0)
    assert float(lines["timer"]["sense0_ns_mean"]) == pytest.approx(3.2)
    assert float(lines["timer"]["sense0_ns_sigma"]) == pytest.approx(0.1)
    # variances 900 and 25 against the whole's 10000
    assert float(lines["selected"]["margin0_share"]) == pytest.approx(0.09)
    assert float(lines["timer"]["margin0_share"]) == pytest.approx(0.0025)
    assert float(lines["sum"]["margin0_share"]) == pytest.approx(0.0925)
    assert float(lines["sum"]["margin0_mv_sigma"]) == pytest.approx(925 ** 0.5, abs=0.01)
    assert float(lines["whole"]["margin0_mv_sigma"]) == pytest.approx(100.0)
    assert float(lines["whole"]["offset_mv_mean"]) == pytest.approx(-40.0)
    assert lines["selected"]["runs"] == 3 and lines["selected"]["dout_failing"] == 0


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_either_order(tmp_path, order):
    values = {1: (150.0, 300.0), 2: (90.0, 420.0)}
    make_runs(tmp_path, "slice", "fs", [log(seed, *values[key]) for seed, key in enumerate(order, 1)])
    whole = read_whole(whole_file(tmp_path / "whole.csv", [100.0, 200.0], corner="fs"), ("fs",))
    [line, _, _] = summary(collect(tmp_path, ("slice",), ("fs",), 2), whole, ("slice",), ("fs",))
    assert line["margin0_worst_mv"] == "90.00"
    assert line["margin0_worst_seed"] == order.index(2) + 1
    assert line["margin1_worst_mv"] == "300.00"
    assert line["margin1_worst_seed"] == order.index(1) + 1


def test_failing_reads_listed(tmp_path):
    make_runs(tmp_path, "selected", "ss", [log(1, 150.0), log(2, -20.0, wrong=1), None])
    whole = read_whole(whole_file(tmp_path / "whole.csv", [100.0, 200.0, 300.0]), ("ss",))
    rows = collect(tmp_path, ("selected",), ("ss",), 3)
    [line, _, _] = summary(rows, whole, ("selected",), ("ss",))
    assert line["dout_failing"] == 2
    assert line["dout_failing_seeds"] == "2 3"
    assert line["runs"] == 2
    assert rows[2].note == "no figures"


def test_main_writes_tables(tmp_path):
    for group in ("selected", "slice"):
        make_runs(tmp_path, group, "ss", [log(1, 150.0), log(2, 130.0)])
    whole_file(tmp_path / "whole.csv", [100.0, 200.0])
    table, brief = tmp_path / "out" / "split.csv", tmp_path / "out" / "summary.csv"
    assert main(["margin_split_table.py", str(tmp_path), str(table), str(brief), "--whole",
                 str(tmp_path / "whole.csv"), "--groups", "selected,slice", "--corners", "ss", "--draws", "2"]) == 0
    rows = list(csv.DictReader(line for line in table.read_text().splitlines() if not line.startswith("#")))
    assert [(row["group"], row["seed"], row["margin0_mv"]) for row in rows] == [
        ("selected", "1", "150.00"), ("selected", "2", "130.00"), ("slice", "1", "150.00"), ("slice", "2", "130.00")]
    lines = list(csv.DictReader(line for line in brief.read_text().splitlines() if not line.startswith("#")))
    assert [line["group"] for line in lines] == ["selected", "slice", "sum", "whole"]
    assert float(lines[0]["margin0_mv_sigma"]) == pytest.approx(statistics.stdev([150.0, 130.0]), abs=0.01)


# MISSING OR GARBLED INPUT

def test_missing_group(tmp_path):
    with pytest.raises(TableError):
        collect(tmp_path, ("selected",), ("ss",), 1)


def test_missing_draw(tmp_path):
    make_runs(tmp_path, "selected", "ss", [log(1, 150.0)])
    with pytest.raises(TableError):
        collect(tmp_path, ("selected",), ("ss",), 2)
    with pytest.raises(TableError):
        collect(tmp_path, ("selected",), ("fs",), 1)


@pytest.mark.parametrize("text", [
    log(1, 150.0) + "margin0_mv = 140.00\n",
    log(1, 150.0).replace("margin1_mv = 350.0", "margin1_mv = 3S0.0"),
    log(1, 150.0) + "Error: no such vector\n",
    log(2, 150.0),
])
def test_garbled_log(tmp_path, text):
    make_runs(tmp_path, "selected", "ss", [text])
    with pytest.raises(TableError):
        collect(tmp_path, ("selected",), ("ss",), 1)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("raw_margin0_mv", "margin0_raw"),
    lambda text: text.replace("1,100.00", "1,1OO.00"),
    lambda text: text.replace(",ss,", ",tt,"),
    lambda text: "",
])
def test_garbled_whole(tmp_path, damage):
    path = whole_file(tmp_path / "whole.csv", [100.0, 200.0, 300.0])
    path.write_text(damage(path.read_text()))
    with pytest.raises(TableError):
        read_whole(path, ("ss",))


def test_main_fails_without_runs(tmp_path, capsys):
    whole_file(tmp_path / "whole.csv", [100.0, 200.0])
    assert main(["margin_split_table.py", str(tmp_path), str(tmp_path / "a.csv"), str(tmp_path / "b.csv"),
                 "--whole", str(tmp_path / "whole.csv")]) == 1
    assert not (tmp_path / "a.csv").exists()
    assert "no table written" in capsys.readouterr().out
