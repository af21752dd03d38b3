from pathlib import Path

import numpy as np
import pytest

import datasheet_plots
import pattern
from datasheet_plots import PlotError
from synthetic import NS, VDD, write_table
from test_read_margin import ONE, ZERO, bench_run
from test_slice_noise import write_run
from test_vref_shift import bench_run as vref_bench_run

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_levels_at_the_sense_instant_of_the_worst_column():
    cycles, first, second = bench_run(zero={3: 0.62, 12: 0.70}, one={5: 1.10, 9: 1.05})
    initial = pattern.load_state(datasheet_plots.PATTERNS / "read_margin.pat")
    count, words = pattern.load_rerun(datasheet_plots.PATTERNS / "read_margin.pat")
    zero = datasheet_plots.sense_levels(*first, cycles, initial, ZERO, 0)
    assert zero["column"] == 12
    assert zero["vref"] == pytest.approx(0.80, abs=1e-6)
    assert zero["rbl"] == pytest.approx(0.70, abs=1e-6)
    assert zero["margin"] == pytest.approx(0.10, abs=1e-6)
    # the sense instant is SAE through VDD/2, 1.5 ns after CLK
    assert zero["instant"] == pytest.approx((pattern.rising_edge_ns(ZERO) + 1.5) * NS, abs=0.05 * NS)
    one = datasheet_plots.sense_levels(*second, cycles[:count], words, ONE, 1)
    assert (one["column"], one["rbl"]) == (9, pytest.approx(1.05, abs=1e-6))
    assert one["margin"] == pytest.approx(0.25, abs=1e-6)


def test_worst_column_in_the_other_order():
    cycles, first, _ = bench_run(zero={3: 0.70, 12: 0.62})
    initial = pattern.load_state(datasheet_plots.PATTERNS / "read_margin.pat")
    assert datasheet_plots.sense_levels(*first, cycles, initial, ZERO, 0)["column"] == 3


def write_margin_run(folder, first, second):
    names = ["v(clk)", "v(vdd)", "v(xdut.sae)", "v(xdut.vref)"] + [f"v(xdut.rbl{column})" for column in range(16)]
    write_table(folder / "margin.dat", *first, names)
    write_table(folder / "margin_rerun.dat", *second, names)


def test_read_margin_run_reads_its_folder(tmp_path):
    _, first, second = bench_run(zero={7: 0.65}, one={2: 0.90})
    write_margin_run(tmp_path, first, second)
    reads = datasheet_plots.read_margin_run(tmp_path)
    assert reads[0]["column"] == 7 and reads[0]["margin"] == pytest.approx(0.15, abs=1e-6)
    assert reads[1]["column"] == 2 and reads[1]["margin"] == pytest.approx(0.10, abs=1e-6)
    for name in ("margin.dat", "margin_rerun.dat"):
        write_margin_run(tmp_path, first, second)
        (tmp_path / name).write_text(" time v(clk)\n 0 0\n 1e-9 1.2\n")
        with pytest.raises(ValueError):
            datasheet_plots.read_margin_run(tmp_path)


def test_tm_shift_and_its_sign():
    cycles, time, vectors = vref_bench_run(level_off=0.860, level_on=0.888)
    reads, shift = datasheet_plots.tm_levels(time, vectors, cycles)
    assert shift == pytest.approx(0.028, abs=1e-6)
    assert reads[0]["vref"] == pytest.approx(0.860, abs=1e-6)
    assert reads[1]["edge"] == pytest.approx(pattern.rising_edge_ns(5) * NS, abs=0.01 * NS)
    cycles, time, vectors = vref_bench_run(level_off=0.888, level_on=0.860)
    assert datasheet_plots.tm_levels(time, vectors, cycles)[1] == pytest.approx(-0.028, abs=1e-6)


def test_access_table():
    access, source = datasheet_plots.read_access(CASES / "access.csv")
    assert access == {"tt": 3.12, "ss": 5.59, "ff": 2.22, "sf": 5.33, "fs": 4.44}
    assert source.startswith("typed for the tests")
    for case in ("access_four_corners.csv", "access_no_source.csv", "access_garbled.csv", "missing.csv"):
        with pytest.raises(PlotError):
            datasheet_plots.read_access(CASES / case)


def test_margin_table_bins_and_spread():
    table = datasheet_plots.read_margins(CASES / "margins.csv")
    assert table["ss"]["dout_right"] == [False, True, True, True]
    mean, sigma = datasheet_plots.spread(table["tt"]["margin0_mv"])
    assert mean == pytest.approx(130.0)
    # the sample sigma, as the 200-seed summary gives it, not the population's 22.36
    assert sigma == pytest.approx(25.82, abs=0.01)
    edges, counts = datasheet_plots.histogram(table["ss"]["margin0_mv"])
    assert list(edges) == [-60, -40, -20, 0, 20, 40, 60]
    assert list(counts) == [1, 0, 0, 1, 1, 1]
    edges, counts = datasheet_plots.histogram(table["fs"]["margin1_mv"])
    assert list(edges) == [300, 320, 340] and list(counts) == [2, 2]


def test_margin_table_refuses_broken_files():
    for case in ("margins_garbled.csv", "margins_no_fs.csv", "missing.csv"):
        with pytest.raises(PlotError):
            datasheet_plots.read_margins(CASES / case)
    with pytest.raises(PlotError):
        datasheet_plots.histogram([])
    with pytest.raises(PlotError):
        datasheet_plots.spread([1.0])


def test_run_label_from_the_deck_title(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss, 1.08 V, 0 C, res high, cap high\n.end\n")
    label, stamp = datasheet_plots.run_label(tmp_path)
    assert label == "ss, 1.08 V, 0 C" and len(stamp) == 10
    (tmp_path / "run.sp").write_text("* something else\n")
    with pytest.raises(PlotError):
        datasheet_plots.run_label(tmp_path)
    with pytest.raises(PlotError):
        datasheet_plots.run_label(tmp_path / "nowhere")


def synthetic_runs(folder):
    """Run folders of read_margin, vref and slice_noise as signoff leaves them, with known waveforms."""
    runs = {name: folder / name for name in ("read_margin", "vref", "noise")}
    for name, path in runs.items():
        path.mkdir()
        corner = "tt, 1.2 V, 27 C" if name == "noise" else "ss, 1.08 V, 0 C"
        (path / "run.sp").write_text(f"* run at {corner}, res high, cap high\n.end\n")
    _, first, second = bench_run(zero={7: 0.65})
    write_margin_run(runs["read_margin"], first, second)
    _, time, vectors = vref_bench_run()
    write_table(runs["vref"] / "vref.dat", time, vectors, ["v(clk)", "v(vdd)", "v(xdut.sae)", "v(xdut.vref)",
                                                            "v(xdut.rvgr)"])
    write_run(runs["noise"], 0.3, 0.4)
    return runs


def arguments(out, runs, access="access.csv", margins="margins.csv"):
    return ["--out", str(out), "--read-margin", str(runs["read_margin"]), "--vref", str(runs["vref"]),
            "--access", str(CASES / access), "--margin200", str(CASES / margins), "--noise", str(runs["noise"])]


def test_main_draws_five_small_plots_and_refuses_a_garbled_input(tmp_path, capsys):
    runs = synthetic_runs(tmp_path)
    out = tmp_path / "plots"
    out.mkdir()
    assert datasheet_plots.main(arguments(out, runs)) == 0
    plots = sorted(path.name for path in out.glob("*.png"))
    assert plots == ["datasheet_access.png", "datasheet_margin200.png", "datasheet_noise.png",
                     "datasheet_read_margin.png", "datasheet_vref_tm.png"]
    assert all((out / name).stat().st_size < 100_000 for name in plots)
    capsys.readouterr()
    for access, margins in (("access_garbled.csv", "margins.csv"), ("access.csv", "margins_garbled.csv")):
        empty = tmp_path / f"empty_{access}_{margins}"
        empty.mkdir()
        assert datasheet_plots.main(arguments(empty, runs, access, margins)) == 1
        assert capsys.readouterr().out == ""
        assert not list(empty.glob("*.png"))


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    argv = ["--out", str(tmp_path), "--read-margin", str(tmp_path / "none"), "--vref", str(tmp_path / "none"),
            "--access", str(CASES / "access.csv"), "--margin200", str(CASES / "margins.csv"),
            "--noise", str(tmp_path / "none")]
    assert datasheet_plots.main(argv) == 1
    assert capsys.readouterr().out == ""
    assert not list(tmp_path.glob("*.png"))
