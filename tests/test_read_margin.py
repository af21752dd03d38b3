from pathlib import Path

import numpy as np
import pytest

import pattern
import read_margin
from synthetic import NS, VDD, macro_run, set_between, write_table
from waveform import MeasurementError

PATTERN = Path(__file__).resolve().parent.parent / "benches" / "patterns" / "read_margin.pat"
WRITTEN, ZERO, ONE = 2, 3, 0
VREF = 0.80


def settle(time, vectors):
    # VDD starts at 0.96 V, as a supply without an initial condition does in a uic
    # run, and settles long before the first cycle
    vectors["v(vdd)"] = VDD - 0.24 * np.exp(-time / (2 * NS))
    vectors["v(xdut.vref)"] = np.full_like(time, VDD)
    for column in range(pattern.BITS):
        vectors[f"v(xdut.rbl{column})"] = np.full_like(time, VDD)


def hold_levels(time, vectors, index, levels, default):
    start = pattern.rising_edge_ns(index)
    vectors["v(xdut.vref)"] = set_between(time, vectors["v(xdut.vref)"], start + 0.5, start + 20, VREF)
    for column in range(pattern.BITS):
        name = f"v(xdut.rbl{column})"
        level = (levels or {}).get(column, default)
        vectors[name] = set_between(time, vectors[name], start + 0.5, start + 20, level)


def bench_run(written=None, zero=None, one=None):
    """read_margin waveforms of both runs with VREF at 0.80 V and the given RBL levels in each read.

    Each argument maps a column to its RBL level; the other columns sit at 0.45 V
    for a 0 and at VDD for a 1. Returns the cycles and the (time, vectors) of the
    first run and of the rerun."""
    cycles = pattern.load(PATTERN)
    count, words = pattern.load_rerun(PATTERN)
    first = macro_run(cycles, pattern.load_state(PATTERN))
    second = macro_run(cycles[:count], words)
    for run in (first, second):
        settle(*run)
    hold_levels(*first, WRITTEN, written, 0.45)
    hold_levels(*first, ZERO, zero, 0.45)
    hold_levels(*second, ONE, one, VDD)
    return cycles, first, second


def figures(cycles, first, second):
    return dict(read_margin.figures(first, second, cycles, pattern.load_state(PATTERN), pattern.load_rerun(PATTERN),
                                    WRITTEN, ZERO, ONE))


def test_known_margins_and_their_columns():
    cycles, first, second = bench_run(written={7: 0.62}, zero={3: 0.70}, one={12: 0.95})
    found = figures(cycles, first, second)
    assert found["written0_mv"] == pytest.approx(180, abs=0.1)
    assert found["margin0_mv"] == pytest.approx(100, abs=0.1)
    assert found["margin1_mv"] == pytest.approx(150, abs=0.1)
    assert (found["written0_column"], found["margin0_column"], found["margin1_column"]) == (7, 3, 12)
    assert found["vdd_v"] == pytest.approx(VDD, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.25, 1.22), (1.22, 1.25)])
def test_highest_one_above_vdd_in_either_order(first, second):
    # VDD is 1.2 V; columns 5 and 10 sit 50 and 20 mV above it, in either order
    cycles, run_first, run_second = bench_run(one={5: first, 10: second})
    found = figures(cycles, run_first, run_second)
    assert found["rbl1_over_vdd_mv"] == pytest.approx(50, abs=0.1)
    assert found["rbl1_over_vdd_column"] == (5 if first > second else 10)


def test_ones_below_vdd_give_a_negative_lift():
    cycles, first, second = bench_run(one={column: VDD - 0.012 for column in range(16)})
    assert figures(cycles, first, second)["rbl1_over_vdd_mv"] == pytest.approx(-12, abs=0.1)


def test_worst_column_in_either_order():
    for low, high in ((0.70, 0.65), (0.65, 0.70)):
        cycles, first, second = bench_run(zero={4: low, 11: high}, one={2: 0.85 + low - 0.6, 9: 0.85 + high - 0.6})
        found = figures(cycles, first, second)
        assert found["margin0_mv"] == pytest.approx(100, abs=0.1)
        assert found["margin0_column"] == (4 if low > high else 11)
        assert found["margin1_mv"] == pytest.approx(100, abs=0.1)
        assert found["margin1_column"] == (2 if low < high else 9)


def test_a_one_below_vref_gives_a_negative_margin():
    cycles, first, second = bench_run(one={5: 0.75})
    assert figures(cycles, first, second)["margin1_mv"] == pytest.approx(-50, abs=0.1)


def test_sense_instant_uses_the_settled_supply():
    # SAE rises linearly over 2 ns from 1 ns after CLK, so it passes a tenth of
    # 1.2 V 0.2 ns after it starts, and a tenth of the 0.96 V of the first point
    # 0.04 ns earlier
    cycles, first, second = bench_run()
    time, vectors = first
    start = pattern.rising_edge_ns(ZERO) * NS
    ramp = np.clip((time - start - 1 * NS) / (2 * NS), 0, 1) * VDD
    inside = (time > start) & (time < start + 25 * NS)
    vectors["v(xdut.sae)"] = np.where(inside, ramp, vectors["v(xdut.sae)"])
    assert figures(cycles, first, second)["clk_to_sae_ns"] == pytest.approx(1.2, abs=0.005)


def test_supply_that_has_not_settled_fails():
    cycles, first, second = bench_run()
    time, vectors = first
    vectors["v(vdd)"] = VDD - 0.24 * np.exp(-time / (60 * NS))
    with pytest.raises(MeasurementError):
        figures(cycles, first, second)


def test_reads_that_are_not_the_named_ones_fail():
    cycles, first, second = bench_run()
    initial = pattern.load_state(PATTERN)
    rerun = pattern.load_rerun(PATTERN)
    for written, zero, one in ((3, 3, 0), (2, 1, 0), (2, 3, 1), (0, 3, 0), (2, 3, 2)):
        with pytest.raises(MeasurementError):
            read_margin.figures(first, second, cycles, initial, rerun, written, zero, one)
    with pytest.raises(MeasurementError):
        read_margin.figures(first, second, cycles, initial, None, WRITTEN, ZERO, ONE)
    with pytest.raises(MeasurementError):
        read_margin.figures(first, second, cycles, initial, (1, [0] * 16), WRITTEN, ZERO, ONE)


def test_a_read_without_sae_fails():
    cycles, first, second = bench_run()
    time, vectors = second
    start = pattern.rising_edge_ns(ONE)
    vectors["v(xdut.sae)"] = set_between(time, vectors["v(xdut.sae)"], start, start + 30, 0.0)
    with pytest.raises(MeasurementError):
        figures(cycles, first, second)


def test_main_prints_figures_or_nothing(tmp_path, capsys):
    cycles, first, second = bench_run(zero={3: 0.70}, one={6: 0.90})
    write_table(tmp_path / "margin.dat", *first, read_margin.vector_names())
    write_table(tmp_path / "margin_rerun.dat", *second, read_margin.vector_names())
    options = ["--written", "2", "--zero", "3", "--one", "0"]
    files = ["--data", str(tmp_path / "margin.dat"), "--rerun-data", str(tmp_path / "margin_rerun.dat")]
    assert read_margin.main([str(PATTERN), *files, *options]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["margin0_mv"]) == pytest.approx(100, abs=0.1)
    assert float(printed["margin1_mv"]) == pytest.approx(100, abs=0.1)

    names = [name for name in read_margin.vector_names() if name != "v(xdut.rbl15)"]
    write_table(tmp_path / "partial.dat", *first, names)
    (tmp_path / "garbled.dat").write_text((tmp_path / "margin.dat").read_text()[:-300])
    for data in ("partial.dat", "garbled.dat", "missing.dat"):
        for which in (1, 3):
            broken = list(files)
            broken[which] = str(tmp_path / data)
            assert read_margin.main([str(PATTERN), *broken, *options]) == 1
            assert capsys.readouterr().out == ""
