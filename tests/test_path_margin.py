from pathlib import Path

import numpy as np
import pytest

import path_margin
import pattern
import read_margin
from synthetic import VDD, macro_run, set_between, write_table
from waveform import MeasurementError

PATTERN = Path(__file__).resolve().parent.parent / "benches" / "patterns" / "path_margin.pat"
VREF = 0.80


def bench_run(levels=None, default=0.45):
    """path_margin waveforms with VREF at 0.80 V in the read and the given RBL levels of its columns."""
    cycles = pattern.load(PATTERN)
    time, vectors = macro_run(cycles, pattern.load_state(PATTERN))
    vectors["v(vdd)"] = np.full_like(time, VDD)
    start = pattern.rising_edge_ns(0)
    vectors["v(xdut.vref)"] = set_between(time, np.full_like(time, VDD), start + 0.5, start + 20, VREF)
    for column in range(pattern.BITS):
        level = (levels or {}).get(column, default)
        vectors[f"v(xdut.rbl{column})"] = set_between(time, np.full_like(time, VDD), start + 0.5, start + 20, level)
    return cycles, (time, vectors)


def figures(cycles, run):
    return dict(path_margin.figures(run, cycles, pattern.load_state(PATTERN), 0))


def test_known_margin_and_its_column():
    cycles, run = bench_run({6: 0.71})
    found = figures(cycles, run)
    assert found["margin0_mv"] == pytest.approx(90, abs=0.1)
    assert found["margin0_column"] == 6
    assert found["clk_to_sae_ns"] == pytest.approx(1.5, abs=0.06)


def test_worst_column_in_either_order():
    for low, high in ((0.70, 0.65), (0.65, 0.70)):
        found = figures(*bench_run({2: low, 13: high}))
        assert found["margin0_mv"] == pytest.approx(100, abs=0.1)
        assert found["margin0_column"] == (2 if low > high else 13)


def test_rbl_above_vref_gives_a_negative_margin():
    assert figures(*bench_run({9: 0.83}))["margin0_mv"] == pytest.approx(-30, abs=0.1)


def test_a_cycle_that_reads_no_zeros_fails():
    cycles, run = bench_run()
    with pytest.raises(MeasurementError):
        path_margin.figures(run, cycles, [0xFFFF] + [0] * 15, 0)
    with pytest.raises(MeasurementError):
        path_margin.figures(run, cycles, pattern.load_state(PATTERN), 1)


def test_main_prints_the_figures_and_fails_on_bad_data(tmp_path, capsys):
    cycles, (time, vectors) = bench_run({4: 0.72})
    good = tmp_path / "margin.dat"
    write_table(good, time, vectors, read_margin.vector_names())
    assert path_margin.main([str(PATTERN), "--zero", "0", "--data", str(good)]) == 0
    assert "margin0_mv = 80.0" in capsys.readouterr().out
    missing = tmp_path / "none.dat"
    assert path_margin.main([str(PATTERN), "--zero", "0", "--data", str(missing)]) == 1
    short = tmp_path / "short.dat"
    write_table(short, time, vectors, read_margin.vector_names()[:-1])
    assert path_margin.main([str(PATTERN), "--zero", "0", "--data", str(short)]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("e-", "x-", 40))
    assert path_margin.main([str(PATTERN), "--zero", "0", "--data", str(garbled)]) == 1
