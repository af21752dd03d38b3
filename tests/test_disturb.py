from pathlib import Path

import numpy as np
import pytest

import disturb
import pattern
from synthetic import NS, VDD, macro_run, set_between, write_table
from waveform import MeasurementError

PATTERN = Path(__file__).resolve().parent.parent / "benches" / "patterns" / "disturb.pat"


def bench_run(bumps=(), text=None):
    """Storage nodes at their stored levels, with bumps (row, column, node, cycle, move in V).

    A bump moves the node by its amount from 5 to 8 ns after the cycle's CLK edge."""
    if text is None:
        cycles = pattern.load(PATTERN)
        initial = pattern.load_state(PATTERN)
    else:
        cycles = pattern.parse(text)
        initial = pattern.initial_state(text)
    time, vectors = macro_run(cycles, initial)
    vectors["v(vdd)"] = VDD - 0.24 * np.exp(-time / (2 * NS))
    for row in range(pattern.WORDS):
        for column in range(pattern.BITS):
            high = (initial[row] >> column) & 1
            vectors[disturb.node_name(row, column, "q")] = np.full_like(time, VDD * high)
            vectors[disturb.node_name(row, column, "qb")] = np.full_like(time, VDD * (1 - high))
    for row, column, node, index, move in bumps:
        name = disturb.node_name(row, column, node)
        start = pattern.rising_edge_ns(index)
        vectors[name] = set_between(time, vectors[name], start + 5, start + 8, vectors[name][0] + move)
    return cycles, time, vectors


def test_half_selects_of_a_one_bit_write():
    column, row = disturb.half_selected(pattern.Cycle("write", 5, 0xFFFF, 0x0001))
    assert sorted(column) == [(other, 0) for other in range(16) if other != 5]
    assert sorted(row) == [(5, bit) for bit in range(1, 16)]
    column, row = disturb.half_selected(pattern.Cycle("write", 2, 0, 0xFFFF))
    assert len(column) == 15 * 16 and row == []


def test_known_excursions_as_a_share_of_the_settled_supply():
    # xr2c0.q holds 0 and rises 0.30 V in the one-bit write; xr5c3.qb holds 1 and dips 0.06 V
    cycles, time, vectors = bench_run([(2, 0, "q", 1, 0.30), (5, 3, "qb", 0, -0.06)])
    found = dict(disturb.figures(time, vectors, cycles)[0])
    assert found["column_frac"] == pytest.approx(0.25, abs=1e-4)
    assert found["row_frac"] == pytest.approx(0.05, abs=1e-4)
    assert found["vdd_v"] == pytest.approx(VDD, abs=1e-4)


def test_the_largest_excursion_wins_in_either_order():
    for first, second in ((0.18, 0.24), (0.24, 0.18)):
        cycles, time, vectors = bench_run([(0, 0, "q", 0, first), (9, 12, "q", 3, -second), (5, 1, "q", 1, first),
                                           (5, 14, "qb", 0, second)])
        found = dict(disturb.figures(time, vectors, cycles)[0])
        assert found["column_frac"] == pytest.approx(0.20, abs=1e-4)
        assert found["row_frac"] == pytest.approx(0.20, abs=1e-4)


def test_written_and_unselected_cells_are_not_counted():
    # the written cell itself, row 5 in a full-word write, and a cell in neither the row nor the column
    cycles, time, vectors = bench_run([(5, 0, "q", 1, -0.9), (5, 3, "q", 2, 0.9), (7, 3, "qb", 0, 0.9),
                                       (1, 0, "q", 0, 0.012), (5, 9, "q", 0, 0.024)])
    found = dict(disturb.figures(time, vectors, cycles)[0])
    assert found["column_frac"] == pytest.approx(0.01, abs=1e-4)
    assert found["row_frac"] == pytest.approx(0.02, abs=1e-4)


def test_a_pattern_without_a_row_half_select_fails():
    text = "state 0000*16\nwrite 5 ffff ffff\nread 5\n"
    cycles, time, vectors = bench_run(text=text)
    with pytest.raises(MeasurementError):
        disturb.figures(time, vectors, cycles)


def test_deck_saves_exactly_what_is_judged():
    cycles = pattern.load(PATTERN)
    nodes = [name for name in disturb.vector_names(cycles) if "xarray" in name]
    assert len(nodes) == 2 * (15 * 16 + 15)
    assert "v(xdut.xarray.xr5c0.q)" not in nodes


def test_main_prints_figures_or_nothing(tmp_path, capsys):
    cycles, time, vectors = bench_run([(2, 0, "q", 1, 0.30), (5, 3, "qb", 0, -0.06)])
    names = disturb.vector_names(cycles)
    write_table(tmp_path / "disturb.dat", time, vectors, names)
    assert disturb.main([str(PATTERN), "--data", str(tmp_path / "disturb.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["column_frac"]) == pytest.approx(0.25, abs=1e-4)

    write_table(tmp_path / "partial.dat", time, vectors, [name for name in names if "xr14c3" not in name])
    for data in ("partial.dat", "missing.dat"):
        assert disturb.main([str(PATTERN), "--data", str(tmp_path / data)]) == 1
        assert capsys.readouterr().out == ""
