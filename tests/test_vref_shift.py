from pathlib import Path

import numpy as np
import pytest

import pattern
import vref_shift
from synthetic import NS, VDD, macro_run, write_table
from waveform import MeasurementError

PATTERN = Path(__file__).resolve().parent.parent / "benches" / "patterns" / "vref.pat"
OFF, ON = 0, 5


def bench_run(level_off=0.860, level_on=0.888):
    """vref waveforms: in each read RVGR falls from 0.8 to 0.9 ns after CLK, and VREF
    from VDD at 0.9 ns to its level at 1.2 ns, before SAE at 1.5 ns.

    VDD starts at 0.96 V, as a supply without an initial condition does in a uic run."""
    cycles = pattern.load(PATTERN)
    time, vectors = macro_run(cycles, pattern.load_state(PATTERN))
    vectors["v(vdd)"] = VDD - 0.24 * np.exp(-time / (2 * NS))
    levels = {OFF: level_off, ON: level_on, 1: level_off}
    vref_points, rvgr_points = [(0, VDD)], [(0, VDD)]
    for index, level in sorted(levels.items()):
        edge = pattern.rising_edge_ns(index) * NS
        vref_points += [(edge + 0.9 * NS, VDD), (edge + 1.2 * NS, level), (edge + 20 * NS, level),
                        (edge + 21 * NS, VDD)]
        rvgr_points += [(edge + 0.8 * NS, VDD), (edge + 0.9 * NS, 0), (edge + 20 * NS, 0), (edge + 21 * NS, VDD)]
    vectors["v(xdut.vref)"] = np.interp(time, *zip(*vref_points))
    vectors["v(xdut.rvgr)"] = np.interp(time, *zip(*rvgr_points))
    return cycles, time, vectors


def test_known_shift_level_and_fall_time():
    cycles, time, vectors = bench_run()
    found = dict(vref_shift.figures(time, vectors, cycles, OFF, ON))
    assert found["shift_mv"] == pytest.approx(28.0, abs=0.01)
    assert found["vref_mv"] == pytest.approx(860.0, abs=0.01)
    assert found["vref_tm_mv"] == pytest.approx(888.0, abs=0.01)
    # VREF loses 0.1 V of its 0.34 V step 88 ps after it starts, RVGR is at VDD/2 at 0.85 ns
    assert found["fall100_ns"] == pytest.approx(0.9 + 0.3 * 0.1 / 0.34 - 0.85, abs=1e-3)
    assert found["vdd_v"] == pytest.approx(VDD, abs=1e-4)


def test_a_shift_away_from_the_one_level_is_negative():
    cycles, time, vectors = bench_run(level_off=0.888, level_on=0.860)
    assert dict(vref_shift.figures(time, vectors, cycles, OFF, ON))["shift_mv"] == pytest.approx(-28.0, abs=0.01)


def test_reads_with_the_wrong_test_mode_or_word_fail():
    cycles, time, vectors = bench_run()
    for off, on in ((ON, OFF), (OFF, 1), (1, ON), (OFF, 3), (OFF, 9)):
        with pytest.raises(MeasurementError):
            vref_shift.figures(time, vectors, cycles, off, on)


def test_vref_that_never_falls_100_mv_fails():
    cycles, time, vectors = bench_run(level_off=1.15)
    with pytest.raises(MeasurementError):
        vref_shift.figures(time, vectors, cycles, OFF, ON)


def test_main_prints_figures_or_nothing(tmp_path, capsys):
    cycles, time, vectors = bench_run()
    write_table(tmp_path / "vref.dat", time, vectors, vref_shift.vector_names())
    options = ["--off", str(OFF), "--on", str(ON)]
    assert vref_shift.main([str(PATTERN), "--data", str(tmp_path / "vref.dat"), *options]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shift_mv"]) == pytest.approx(28.0, abs=0.01)

    write_table(tmp_path / "partial.dat", time, vectors, vref_shift.vector_names()[:-1])
    (tmp_path / "garbled.dat").write_text((tmp_path / "vref.dat").read_text().replace("e-0", "e-O", 7))
    for data in ("partial.dat", "garbled.dat", "missing.dat"):
        assert vref_shift.main([str(PATTERN), "--data", str(tmp_path / data), *options]) == 1
        assert capsys.readouterr().out == ""
