import math
import os
import statistics
from pathlib import Path

import numpy as np
import pytest

import model_bench
import pattern
from synthetic import write_table
from waveform import MeasurementError

CASES = Path(__file__).parent / "cases" / "model_bench"
VDD = 1.2
NS = 1e-9
STEP_S = 10e-12
EDGE_S = 0.2 * NS


# PIECEWISE-LINEAR WAVEFORMS
# Every edge is a 0.2 ns ramp centred on its stated time, so each crossing of
# the midway level lies exactly there.

def ramps(time, start, edges):
    """A waveform from start that moves to each (time_s, level) with a ramp centred on time_s."""
    value = np.full_like(time, start)
    level = start
    for at, new in sorted(edges):
        share = np.clip((time - (at - EDGE_S / 2)) / EDGE_S, 0, 1)
        value = np.where(time >= at - EDGE_S / 2, level + (new - level) * share, value)
        level = new
    return value


PATH_CYCLES, PATH_STATE = model_bench.path_plan()
READS = dict(pattern.expected_reads(PATH_CYCLES, PATH_STATE))


def path_run(rvg_ns=None, sae_ns=None, dout_ns=None, zero=None, one=None, vref_mv=None):
    """Waveforms of the read path run with known delays and levels.

    rvg_ns and sae_ns map a cycle to its CLK-to-RVG and CLK-to-SAE delays; dout_ns
    maps (cycle, bit) to SAE-to-DOUT; zero and one map (cycle, bit) to the RBL
    level at the sense instant; vref_mv maps a cycle to VREF. Every other read
    has RVG at 1.0 ns, SAE at 2.5 ns, DOUT 1.2 ns after SAE, RBL at 0.45 V for
    a 0 and VDD for a 1, and VREF at 900 mV."""
    rvg_ns, sae_ns, dout_ns = rvg_ns or {}, sae_ns or {}, dout_ns or {}
    zero, one, vref_mv = zero or {}, one or {}, vref_mv or {}
    end = pattern.end_ns(PATH_CYCLES) * NS
    time = np.arange(0, end + STEP_S / 2, STEP_S)
    edges = {index: pattern.rising_edge_ns(index) * NS for index in range(-1, len(PATH_CYCLES) + 1)}
    clock = []
    for index in range(-1, len(PATH_CYCLES) + 1):
        clock += [(edges[index], VDD), (edges[index] + pattern.HIGH_NS * NS, 0.0)]
    vectors = {"v(clk)": ramps(time, 0.0, clock), "v(vdd)": np.full_like(time, VDD)}
    rvg = {row: [] for row in range(model_bench.REAL_ROWS)}
    sae, vref = [], []
    rbl = {bit: [] for bit in range(pattern.BITS)}
    dout = {bit: [] for bit in range(pattern.BITS)}
    previous = 0xffff
    for index, word in sorted(READS.items()):
        edge = edges[index]
        fall = edge + rvg_ns.get(index, 1.0) * NS
        sense = edge + sae_ns.get(index, 2.5) * NS
        row = PATH_CYCLES[index].address
        rvg[row] += [(fall, 0.0), (edge + 6 * NS, VDD)]
        # the ramp is placed so that SAE passes the sense instant's share of VDD at sense
        sae += [(sense + (0.5 - model_bench.check_pattern.SENSE_SHARE) * EDGE_S, VDD), (edge + 26 * NS, 0.0)]
        vref += [(edge + 0.8 * NS, vref_mv.get(index, 900.0) * 1e-3), (edge + 27 * NS, VDD)]
        for bit in range(pattern.BITS):
            stored = (word >> bit) & 1
            level = one.get((index, bit), VDD) if stored else zero.get((index, bit), 0.45)
            rbl[bit] += [(edge + 0.8 * NS, level), (edge + 27 * NS, VDD)]
            if ((previous ^ word) >> bit) & 1:
                dout[bit].append((sense + dout_ns.get((index, bit), 1.2) * NS, VDD * stored))
        previous = word
    vectors["v(xdut.sae)"] = ramps(time, 0.0, sae)
    vectors["v(xdut.vref)"] = ramps(time, VDD, vref)
    for row in range(model_bench.REAL_ROWS):
        vectors[f"v(xdut.rvg{row})"] = ramps(time, VDD, rvg[row])
    for bit in range(pattern.BITS):
        vectors[f"v(xdut.rbl{bit})"] = ramps(time, VDD, rbl[bit])
        vectors[f"v(dout{bit})"] = ramps(time, VDD, dout[bit])
    return time, vectors


def path(**changes):
    time, vectors = path_run(**changes)
    return model_bench.path_figures(time, vectors, PATH_CYCLES, PATH_STATE)


# READ PATH PARAMETERS

def test_the_pattern_reads_rows_0_and_1_with_tm_0_then_row_0_with_tm_1():
    reads = [(index, PATH_CYCLES[index].address, model_bench.tm_levels(PATH_CYCLES)[index]) for index in READS]
    assert reads == [(0, 0, 0), (1, 1, 0), (3, 0, 1)]
    assert READS[0] ^ READS[1] == 0xffff


def test_known_delays_and_levels():
    found = path(vref_mv={0: 902.0, 1: 915.0, 3: 931.0})
    assert found["t_clk_rvg"] == pytest.approx(1.0 * NS, abs=2e-12)
    assert found["t_rvg_sense"] == pytest.approx(1.5 * NS, abs=2e-12)
    assert found["t_sae_dout"] == pytest.approx(1.2 * NS, abs=2e-12)
    assert found["rbl0"] == pytest.approx(0.45, abs=1e-9)
    assert found["rbl1"] == pytest.approx(VDD, abs=1e-9)
    # VREF with TM 0 comes from the read of the same row, not from the read of row 1
    assert found["vref_tm0"] == pytest.approx(0.902, abs=1e-9)
    assert found["vref_tm1"] == pytest.approx(0.931, abs=1e-9)
    assert found["vdd"] == pytest.approx(VDD)
    assert found["bit_errors"] == 0


def test_each_stage_follows_its_own_edge():
    # RVG later by 0.4 ns moves only the first stage; SAE later moves the second
    found = path(rvg_ns={0: 1.4}, sae_ns={1: 3.1})
    assert found["t_clk_rvg"] == pytest.approx(1.4 * NS, abs=2e-12)
    assert found["t_rvg_sense"] == pytest.approx(2.1 * NS, abs=2e-12)


def test_a_read_with_tm_1_does_not_set_the_delays():
    found = path(rvg_ns={3: 2.0}, sae_ns={3: 4.0}, dout_ns={(3, 4): 2.5})
    assert found["t_clk_rvg"] == pytest.approx(1.0 * NS, abs=2e-12)
    assert found["t_rvg_sense"] == pytest.approx(1.5 * NS, abs=2e-12)
    assert found["t_sae_dout"] == pytest.approx(1.2 * NS, abs=2e-12)


@pytest.mark.parametrize("first, second", [(1.7, 1.4), (1.4, 1.7)])
def test_slowest_dout_in_either_order(first, second):
    # bit 3 rises in read 0 and bit 6 falls in read 1
    found = path(dout_ns={(0, 3): first, (1, 6): second})
    assert found["t_sae_dout"] == pytest.approx(max(first, second) * NS, abs=2e-12)


@pytest.mark.parametrize("first, second", [(0.52, 0.49), (0.49, 0.52)])
def test_highest_zero_and_lowest_one_in_either_order(first, second):
    # row 0 holds 5555 and row 1 aaaa: bit 1 is a 0 in read 0, bit 2 a 0 in read 1
    found = path(zero={(0, 1): first, (1, 2): second}, one={(0, 4): first + 0.6, (1, 7): second + 0.6})
    assert found["rbl0"] == pytest.approx(max(first, second), abs=1e-9)
    assert found["rbl1"] == pytest.approx(min(first, second) + 0.6, abs=1e-9)


def test_a_wrong_dout_counts_as_errors():
    time, vectors = path_run()
    vectors["v(dout5)"] = np.full_like(time, VDD)
    assert model_bench.path_figures(time, vectors, PATH_CYCLES, PATH_STATE)["bit_errors"] > 0


def test_a_read_with_no_dout_edge_fails():
    time, vectors = path_run()
    for bit in range(pattern.BITS):
        vectors[f"v(dout{bit})"] = np.full_like(time, VDD)
    with pytest.raises(MeasurementError, match="t_sae_dout"):
        model_bench.path_figures(time, vectors, PATH_CYCLES, PATH_STATE)


def test_a_bit_that_settles_after_a_glitch_is_timed_at_its_last_crossing():
    time, vectors = path_run()
    sense = pattern.rising_edge_ns(1) * NS + 2.5 * NS
    # bit 0 reads 0 in cycle 1: it dips at 1.2 ns, comes back and falls for good at 1.9 ns
    vectors["v(dout0)"] = ramps(time, VDD, [(sense + 1.2 * NS, 0.0), (sense + 1.5 * NS, VDD),
                                            (sense + 1.9 * NS, 0.0)])
    assert model_bench.path_figures(time, vectors, PATH_CYCLES, PATH_STATE)["t_sae_dout"] == pytest.approx(
        1.9 * NS, abs=2e-12)


def test_a_missing_rvg_fall_fails():
    time, vectors = path_run()
    vectors["v(xdut.rvg1)"] = np.full_like(time, VDD)
    with pytest.raises(MeasurementError, match="RVG falls 0 times"):
        model_bench.path_figures(time, vectors, PATH_CYCLES, PATH_STATE)


def test_path_data_file_round_trip(tmp_path):
    time, vectors = path_run(rvg_ns={1: 1.3})
    write_table(tmp_path / "path.dat", time, vectors, model_bench.path_vectors())
    found = model_bench.path_result(tmp_path, PATH_CYCLES, PATH_STATE)
    assert found["t_clk_rvg"] == pytest.approx(1.3 * NS, abs=2e-12)


@pytest.mark.parametrize("case", ["missing", "garbled", "short_column"])
def test_a_missing_or_garbled_path_file_fails(tmp_path, case):
    time, vectors = path_run()
    if case == "garbled":
        (tmp_path / "path.dat").write_text((CASES / "garbled.dat").read_text())
    elif case == "short_column":
        names = model_bench.path_vectors()[:-1]
        write_table(tmp_path / "path.dat", time, vectors, names)
    with pytest.raises(MeasurementError):
        model_bench.path_result(tmp_path, PATH_CYCLES, PATH_STATE)


def test_the_read_path_pattern_must_keep_the_lumped_rows_at_0(tmp_path):
    text = (model_bench.PATH_PATTERN).read_text().replace("state 5555 aaaa 0000*14", "state 5555 aaaa 0001 0000*13")
    (tmp_path / "bad.pat").write_text(text)
    with pytest.raises(MeasurementError, match="must hold 0s"):
        model_bench.path_plan(tmp_path / "bad.pat")


def test_stimulus_sets_rows_0_and_1_and_a_window_for_every_read():
    text = model_bench.path_stimulus(PATH_CYCLES, PATH_STATE)
    assert "v(xdut.xr0c0.q)={vdd} v(xdut.xr0c0.qb)=0" in text
    assert "v(xdut.xr1c0.q)=0 v(xdut.xr1c0.qb)={vdd}" in text
    assert "xr2c" not in text
    windows = [line for line in text.splitlines() if line.startswith("vwindow")]
    assert [line.split()[0] for line in windows] == ["vwindow0", "vwindow1", "vwindow3"]
    first = text[text.index("vwindow0"):text.index("rwindow0")]
    corners = first.split("pwl(")[1].replace("+", " ").replace(")", " ").split()[::2]
    times = [float(corner.rstrip("p")) / 1000 for corner in corners][1:]
    assert times[0] == pytest.approx(150.6) and times[-1] == pytest.approx(154.2)
    assert np.diff(times) == pytest.approx(0.08)



def test_each_read_window_is_cut_after_its_sense_instant():
    lines = model_bench.path_cuts(PATH_CYCLES)
    stops = [line for line in lines if line.startswith("stop when time")]
    assert stops == ["stop when time > 150.6n", "stop when time > 200.6n", "stop when time > 300.6n"]
    assert [line for line in lines if line.startswith("alter")] == [
        f"alter @vwindow{index}[pwl] = [ 0 0 1 0 ]" for index in (0, 1, 3)]
    text = model_bench.deck(model_bench.PATH_DECK, "header.spice", "cells.spice", lines)
    control = text[text.index(".control"):]
    assert control.index("stop when time > 150.6n") < control.index("run\n") < control.index("wrdata path.dat")


def test_a_deck_without_its_cut_mark_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.control\nrun\n.endc\n")
    assert model_bench.deck(template, "h", "n").startswith("* title\n.include h\n.include n\n")
    with pytest.raises(MeasurementError):
        model_bench.deck(template, "h", "n", ["run"])


# OFFSETS

def test_turnover_gives_minus_the_middle_split():
    splits = [-0.004, -0.002, 0.0, 0.002, 0.004]
    assert model_bench.turnover(splits, [0, 0, 0, 1, 1]) == pytest.approx((-0.001, 0.0))
    assert model_bench.turnover(splits, [0, 1, 1, 1, 1]) == pytest.approx((0.003, 0.0))


def test_mixed_decisions_give_the_middle_of_their_span():
    # a 1 at 0 mV, a 0 at 2 mV, then 1s: the turnover lies between -2 and 4 mV
    splits = [-0.004, -0.002, 0.0, 0.002, 0.004, 0.006]
    assert model_bench.turnover(splits, [0, 0, 1, 0, 1, 1]) == pytest.approx((-0.001, 0.002))


@pytest.mark.parametrize("decisions, reason", [
    ([0, 0, 0, 0, 0], "never turns over"),
    ([1, 1, 1, 1, 1], "never turns over"),
    ([1, 0, 0, 1, 1], "never turns over"),
    ([0, 0, 1, 1, 0], "never turns over"),
])
def test_a_slice_without_a_turnover_inside_the_ramp_fails(decisions, reason):
    with pytest.raises(MeasurementError, match=reason):
        model_bench.turnover([-0.004, -0.002, 0.0, 0.002, 0.004], decisions)


def test_decisions_mixed_over_more_than_10_mv_fail():
    splits = [0.002 * k for k in range(10)]
    with pytest.raises(MeasurementError, match="more than once, over 12.0 mV"):
        model_bench.turnover(splits, [0, 1, 1, 1, 1, 1, 1, 0, 1, 1])


def offset_run(offsets, undecided=None, count=3):
    """The offset run's waveforms for slices with the given offsets in volts.

    RBL ramps as the deck drives it and VREF sits at 0.9 V; a slice's DOUT goes
    high 1.5 ns after the first SAE rise at which RBL - VREF + offset > 0."""
    rises = np.array(model_bench.sae_rises_ns()) * NS
    end = rises[-1] + model_bench.SAE_PERIOD_NS * NS
    time = np.arange(0, end + STEP_S / 2, 20e-12)
    edges = []
    for rise in rises:
        edges += [(rise, VDD), (rise + model_bench.SAE_HIGH_NS * NS, 0.0)]
    share = np.clip((time - rises[0]) / (rises[-1] - rises[0]), 0, 1)
    ramp = 0.9 + model_bench.SPLIT_LOW_V + (model_bench.SPLIT_HIGH_V - model_bench.SPLIT_LOW_V) * share
    vectors = {"v(vdd)": np.full_like(time, VDD), "v(sae)": ramps(time, 0.0, edges)}
    for index, offset in enumerate(offsets):
        vectors[f"v(rbl{index})"] = ramp
        vectors[f"v(vref{index})"] = np.full_like(time, 0.9)
        # the split at each rise is read where SAE passes 0.1 VDD, 80 ps before the rise's middle
        splits = np.interp(rises - 0.08 * NS, time, ramp) - 0.9
        first = int(np.argmax(splits + offset > 0)) if np.any(splits + offset > 0) else None
        edges_out = [] if first is None else [(rises[first] + 1.5 * NS, VDD)]
        vectors[f"v(dout{index})"] = ramps(time, 0.0, edges_out)
        if index == undecided:
            vectors[f"v(dout{index})"] = np.full_like(time, 0.5 * VDD)
    return time, vectors, count


def test_offsets_from_a_ramp_within_half_a_step():
    offsets = [0.0071, -0.0124, 0.0003]
    time, vectors, count = offset_run(offsets)
    found, spans = model_bench.offset_figures(time, vectors, count)
    assert spans == [0.0] * count
    step = (model_bench.SPLIT_HIGH_V - model_bench.SPLIT_LOW_V) / (model_bench.RAMP_CYCLES - 1)
    for want, got in zip(offsets, found):
        assert got == pytest.approx(want, abs=step / 2 + 1e-6)
    # a sign error would put the first two 14 and 25 mV away
    assert found[0] > 0 > found[1]


def test_offset_outside_the_ramp_fails():
    time, vectors, count = offset_run([0.0, 0.055, 0.0])
    with pytest.raises(MeasurementError, match="slice 1: the decision never turns over"):
        model_bench.offset_figures(time, vectors, count)


def test_an_undecided_slice_fails():
    time, vectors, count = offset_run([0.0, 0.01, -0.01], undecided=2)
    with pytest.raises(MeasurementError, match="slice 2, cycle 0: DOUT .* has not decided"):
        model_bench.offset_figures(time, vectors, count)


def test_missing_sae_edges_fail():
    time, vectors, count = offset_run([0.0, 0.01, -0.01])
    vectors["v(sae)"] = np.where(time > 200 * NS, 0.0, vectors["v(sae)"])
    with pytest.raises(MeasurementError, match="SAE rises"):
        model_bench.offset_figures(time, vectors, count)


def test_a_missing_offset_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.offset_result(tmp_path)


def test_sigma_is_the_sample_deviation_and_needs_a_spread():
    assert model_bench.sigma([0.001, 0.003, 0.008]) == pytest.approx(statistics.stdev([0.001, 0.003, 0.008]))
    with pytest.raises(MeasurementError, match="not switched on"):
        model_bench.sigma([0.002] * 40)


def test_offset_window_sets_corners_around_every_sae_rise():
    text = model_bench.offset_include(0.9)
    assert ".tran 1n 420n" in text
    body = text[text.index("vwindow window 0 pwl("):text.index("rwindow")]
    corners = body.split("pwl(")[1].replace("+", " ").replace(")", " ").split()[::2]
    times = [float(corner.rstrip("p")) / 1000 for corner in corners][1:]
    rises = model_bench.sae_rises_ns()
    assert times[0] == pytest.approx(rises[0] - 0.5) and times[-1] == pytest.approx(rises[-1] + 2.5)
    per_rise = [[time for time in times if rise - 1 < time < rise + 3] for rise in rises]
    assert all(len(group) == len(per_rise[0]) for group in per_rise)
    assert np.diff(per_rise[7]) == pytest.approx(0.5)



def test_mismatch_header_switches_on_the_kit_mismatch_only():
    header = "* ss\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 0\n"
    changed = model_bench.mismatch_header(header)
    assert ".param MC_MM_SWITCH=1\n" in changed and ".param MC_PR_SWITCH=0\n" in changed
    assert changed.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0") == header


@pytest.mark.parametrize("header", [
    "* ss\n.param MC_PR_SWITCH=0\n.option seed=1\n",
    "* ss\n.param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n.option seed=1\n",
    "* ss\n.param MC_MM_SWITCH=0\n",
])
def test_a_header_without_one_switch_or_a_seed_fails(header):
    with pytest.raises(MeasurementError):
        model_bench.mismatch_header(header)


# MODEL RUN

GOOD_LOG = (CASES / "icarus_good.log").read_text()


def test_icarus_log_gives_the_slowest_turning_read():
    access, errors = model_bench.icarus_figures(GOOD_LOG, 3)
    assert access == pytest.approx(5.497)
    assert errors == 0


def test_a_read_that_does_not_turn_dout_over_does_not_set_the_access():
    log = GOOD_LOG.replace("turned 0 settled_ns 5.4970", "turned 0 settled_ns 9.0000")
    assert model_bench.icarus_figures(log, 3)[0] == pytest.approx(5.497)
    log = GOOD_LOG.replace("turned 1 settled_ns 5.4970\nread 2", "turned 1 settled_ns 6.1000\nread 2")
    assert model_bench.icarus_figures(log, 3)[0] == pytest.approx(6.1)


def test_a_wrong_known_bit_counts_as_an_error():
    log = GOOD_LOG.replace("dout aaaa expected aaaa", "dout aaab expected aaaa")
    assert model_bench.icarus_figures(log, 3)[1] == 1


@pytest.mark.parametrize("name, reason", [
    ("icarus_unknown.log", "leaves DOUT at"),
    ("icarus_no_done.log", "single 'done'"),
    ("icarus_short.log", "2 reads, 3 expected"),
    ("icarus_garbled.log", "cannot read"),
    ("icarus_stray.log", "unexpected line"),
])
def test_a_bad_icarus_log_fails(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        model_bench.icarus_figures((CASES / name).read_text(), 3)


def test_parameter_include_has_every_parameter_and_no_nan():
    values = {name: 1.5 for name in model_bench.PARAMETERS}
    text = model_bench.parameter_include(values)
    assert [line.split()[1] for line in text.splitlines()[1:]] == list(model_bench.PARAMETERS)
    values["RBL0_MV"] = math.nan
    with pytest.raises(MeasurementError, match="RBL0_MV"):
        model_bench.parameter_include(values)


# COMPARISON

@pytest.mark.parametrize("model, transistors, signed", [(5.5, 5.0, 10.0), (4.5, 5.0, -10.0), (3.0, 3.0, 0.0)])
def test_access_error_in_percent_of_the_transistors(model, transistors, signed):
    assert model_bench.access_error(model, transistors) == pytest.approx((signed, abs(signed)))


def test_access_error_needs_positive_times():
    with pytest.raises(MeasurementError):
        model_bench.access_error(5.0, 0.0)
    with pytest.raises(MeasurementError):
        model_bench.access_error(-1.0, 5.0)


def test_missing_tools_make_the_command_exit_non_zero(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert model_bench.main([]) == 1
    assert "model_bench:" in capsys.readouterr().err


# THE WHOLE COMMAND
# ngspice is replaced by a stub that writes known waveforms, and the offsets by
# a known list, so that the command runs its reductions, the real model in
# Icarus and the comparison.

def stub_runs(monkeypatch):
    from synthetic import ACCESS_NS, macro_run

    def run(folder, name, text):
        folder = Path(folder)
        if name == "read_path":
            time, vectors = path_run()
            write_table(folder / "path.dat", time, vectors, model_bench.path_vectors())
        elif name == "macro_read":
            cycles = pattern.load(model_bench.MACRO_PATTERN)
            time, vectors = macro_run(cycles, pattern.load_state(model_bench.MACRO_PATTERN))
            write_table(folder / "pattern.dat", time, vectors)
        return "", 1.0

    monkeypatch.setattr(model_bench, "run_ngspice", run)
    monkeypatch.setattr(model_bench, "offset_result",
                        lambda folder: ([0.002 * (k % 5 - 2) for k in range(40)], [0.0] * 40))
    return ACCESS_NS


def command_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_the_command_prints_the_model_and_transistor_figures(tmp_path, monkeypatch, capsys):
    command_env(tmp_path, monkeypatch)
    transistor_ns = stub_runs(monkeypatch)
    assert model_bench.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 1.0 + 1.5 + 1.2 ns in the read path waveforms
    assert float(figures["model_access_ns"]) == pytest.approx(3.7, abs=1e-3)
    assert float(figures["transistor_access_ns"]) == pytest.approx(transistor_ns, abs=0.06)
    signed = 100 * (3.7 - float(figures["transistor_access_ns"])) / float(figures["transistor_access_ns"])
    assert float(figures["access_error_signed_pct"]) == pytest.approx(signed, abs=1e-3)
    assert float(figures["access_error_pct"]) == pytest.approx(abs(signed), abs=1e-3)
    assert float(figures["model_tm_shift_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["model_margin0_mv"]) == pytest.approx(450.0, abs=1e-3)
    assert float(figures["model_margin1_mv"]) == pytest.approx(300.0, abs=1e-3)
    assert float(figures["model_offset_sigma_mv"]) == pytest.approx(
        1e3 * statistics.stdev([0.002 * (k % 5 - 2) for k in range(40)]), abs=1e-3)
    assert int(figures["model_bit_errors"]) == 0
    assert "model_offset_mixed_span_mv" in figures


def test_a_garbled_icarus_log_makes_the_command_exit_non_zero(tmp_path, monkeypatch, capsys):
    command_env(tmp_path, monkeypatch)
    stub_runs(monkeypatch)
    tools = tmp_path / "bin"
    tools.mkdir()
    vvp = tools / "vvp"
    vvp.write_text("#!/bin/sh\necho 'read 0 word 0 dout 5555 expected 5555 turned 0'\necho done\n")
    vvp.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    assert model_bench.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_model_that_does_not_compile_makes_the_command_exit_non_zero(tmp_path, monkeypatch, capsys):
    command_env(tmp_path, monkeypatch)
    stub_runs(monkeypatch)
    broken = tmp_path / "sram16x16.sv"
    broken.write_text(model_bench.MODEL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(model_bench, "MODEL", broken)
    assert model_bench.main([]) == 1
    assert "iverilog exited" in capsys.readouterr().err


def test_a_garbled_path_file_makes_the_command_exit_non_zero(tmp_path, monkeypatch, capsys):
    command_env(tmp_path, monkeypatch)
    stub_runs(monkeypatch)
    monkeypatch.setattr(model_bench, "run_ngspice", lambda folder, name, text: (
        (Path(folder) / "path.dat").write_text((CASES / "garbled.dat").read_text()), 1.0))
    assert model_bench.main([]) == 1
    assert "path.dat" in capsys.readouterr().err
