import numpy as np
import pytest

import pattern
import setup_hold
from waveform import MeasurementError

VDD = 1.2
NS = 1e-9


def small_plan():
    """Lead-in, an ADDR setup write and read at 2 ns, and a DIN hold pair."""
    return setup_hold.build({"ADDR": [2.0]}, {"DIN": [round(0.1 * c, 2) for c in range(16)]})


def synthetic(plan, wrong_bits=None, late=None, glitch=None, step=0.1 * NS):
    """CLK, DOUT and the cell nodes of a macro that does what the plan expects.

    wrong_bits maps a cycle to a (row, column) left unwritten; late maps a read
    cycle to its DOUT delay; glitch is a non-read cycle in which DOUT0 pulses."""
    wrong_bits, late = wrong_bits or {}, late or {}
    cycles = plan.cycles
    end = pattern.end_ns(cycles) * NS
    time = np.arange(0, end + step, step)
    clock = np.zeros_like(time)
    for k in range(-1, len(cycles)):
        rise = pattern.rising_edge_ns(k) * NS
        clock[(time >= rise) & (time < rise + pattern.HIGH_NS * NS)] = VDD
    vectors = {"v(clk)": clock}
    memory = list(plan.initial)
    words = [list(memory)]
    douts = np.zeros((pattern.BITS, time.size))
    current = 0
    for k, cycle in enumerate(cycles):
        rise = pattern.rising_edge_ns(k) * NS
        if cycle.operation == "write":
            row = memory[cycle.address]
            memory[cycle.address] = (row & ~cycle.mask) | (cycle.data & cycle.mask)
            if k in wrong_bits:
                bad_row, column = wrong_bits[k]
                memory[bad_row] ^= 1 << column
        elif cycle.operation == "read":
            current = memory[cycle.address]
            at = rise + late.get(k, 3 * NS)
            for bit in range(pattern.BITS):
                douts[bit, time >= at] = VDD * ((current >> bit) & 1)
        if glitch == k:
            window = (time >= rise + 5 * NS) & (time < rise + 6 * NS)
            douts[0, window] = VDD - douts[0, window]
        words.append(list(memory))
    for bit in range(pattern.BITS):
        vectors[f"v(dout{bit})"] = douts[bit]
    cell_time = np.arange(0, end + NS, NS)
    sampled = {}
    for row in range(pattern.WORDS):
        for column in range(pattern.BITS):
            q = np.zeros_like(cell_time)
            for k in range(len(cycles) + 1):
                # the word after cycle k - 1 is written 10 ns into that cycle
                start = (pattern.rising_edge_ns(k - 1) + 10) * NS if k else 0.0
                stop = (pattern.rising_edge_ns(k) + 10) * NS if k < len(cycles) else end + NS
                if (words[k][row] >> column) & 1:
                    q[(cell_time >= start) & (cell_time < stop)] = VDD
            name = f"xdut.xarray.xr{row}c{column}"
            sampled[f"v({name}.q)"] = q
            sampled[f"v({name}.qb)"] = VDD - q
    return time, vectors, cell_time, sampled


def faults_of(plan, **kwargs):
    time, vectors, cell_time, sampled = synthetic(plan, **kwargs)
    states = setup_hold.array_states(cell_time, sampled, plan)
    return setup_hold.cycle_faults(plan, time, vectors, states, VDD)


def planned(plan, kind, name):
    return [test for test in plan.tests if test.kind == kind and test.name == name]


# THRESHOLD

def test_threshold_takes_the_least_value_above_the_last_failure():
    results = [(1.0, False), (2.0, True), (3.0, False), (4.0, True), (5.0, True)]
    assert setup_hold.threshold(results) == (4.0, True)
    assert setup_hold.threshold(list(reversed(results))) == (4.0, True)


def test_threshold_flags_a_range_with_no_failure_and_refuses_a_failing_top():
    assert setup_hold.threshold([(0.5, True), (-0.5, True)]) == (-0.5, False)
    with pytest.raises(MeasurementError):
        setup_hold.threshold([(1.0, True), (2.0, False)])
    with pytest.raises(MeasurementError):
        setup_hold.threshold([])


def test_refine_sweeps_between_the_failure_and_the_pass():
    assert setup_hold.refine([(1.0, False), (3.0, True), (5.0, True)], 3) == [1.5, 2.0, 2.5]
    assert setup_hold.refine([(1.0, True), (3.0, True)], 3) == []


# PLAN

def test_only_the_class_under_test_has_the_swept_window():
    plan = small_plan()
    setup_tests = planned(plan, "setup", "ADDR")
    assert len(setup_tests) == 2
    for test in setup_tests:
        assert plan.windows["ADDR2"][test.cycle] == (2.0, setup_hold.SAFE_HOLD_NS)
        assert plan.windows["WE"][test.cycle] == (setup_hold.SAFE_SETUP_NS, setup_hold.SAFE_HOLD_NS)
    hold_tests = planned(plan, "hold", "DIN")
    assert len(hold_tests) == 2
    for test in hold_tests:
        for column in (0, 7, 15):
            assert plan.windows[f"DIN{column}"][test.cycle] == (setup_hold.SAFE_SETUP_NS, round(0.1 * column, 2))
        assert plan.cycles[test.cycle].operation == "write"


def test_writes_under_test_store_the_inverse_word():
    plan = small_plan()
    memory = list(plan.initial)
    for index, cycle in enumerate(plan.cycles):
        if cycle.operation == "write":
            if any(test.cycle == index for test in plan.tests) and cycle.mask == setup_hold.FULL:
                assert cycle.data == ~memory[cycle.address] & setup_hold.FULL
            row = memory[cycle.address]
            memory[cycle.address] = (row & ~cycle.mask) | (cycle.data & cycle.mask)


def test_columns_need_one_value_each():
    with pytest.raises(MeasurementError):
        setup_hold.build({"DIN": [0.5, 1.0]}, {})


def test_deck_sweeps_the_windows_and_saves_every_cell():
    plan = small_plan()
    text = setup_hold.deck(plan, "header.spice", "cells.spice")
    assert text.startswith("* ")
    assert ".include header.spice" in text and "v(xdut.xarray.xr15c15.qb)" in text
    assert f".tran 1n {pattern.end_ns(plan.cycles):g}n uic" in text
    assert "vaddr2 addr2_source" in text and "vclk clk_source" in text


# JUDGEMENT

def test_clean_run_has_no_faults_and_reads_its_access():
    plan = small_plan()
    faults = faults_of(plan)
    assert all(wrong == 0 for wrong, _, _ in faults)
    reads = [access for _, access, _ in faults if access is not None]
    assert reads and max(reads) == pytest.approx(3 * NS, abs=0.15 * NS)


def test_unwritten_bit_fails_only_its_column_and_its_value():
    plan = small_plan()
    test = planned(plan, "hold", "DIN")[1]
    row = plan.cycles[test.cycle].address
    faults = faults_of(plan, wrong_bits={test.cycle: (row, 9)})
    assert faults[test.cycle][0] == 1 << 9
    table = setup_hold.outcomes(plan, faults)
    results = dict(table[("hold", "DIN")])
    assert not results[0.9] and all(passed for value, passed in results.items() if value != 0.9)
    assert setup_hold.threshold(table[("hold", "DIN")]) == (1.0, True)


def test_word_written_to_another_row_fails_the_scalar_test():
    plan = small_plan()
    test = planned(plan, "setup", "ADDR")[0]
    row = (plan.cycles[test.cycle].address + 1) % pattern.WORDS
    faults = faults_of(plan, wrong_bits={test.cycle: (row, 3)})
    assert faults[test.cycle][0] == 1 << 3
    assert setup_hold.outcomes(plan, faults)[("setup", "ADDR")] == [(2.0, False)]


def test_late_read_and_a_dout_glitch_are_faults():
    plan = small_plan()
    read = planned(plan, "setup", "ADDR")[1]
    faults = faults_of(plan, late={read.cycle: 12 * NS})
    assert faults[read.cycle][0] != 0
    assert faults[read.cycle][1] == pytest.approx(12 * NS, abs=0.15 * NS)
    write = planned(plan, "setup", "ADDR")[0]
    faults = faults_of(plan, glitch=write.cycle)
    assert faults[write.cycle][0] == 1


def test_truncated_or_garbled_runs_fail(tmp_path):
    plan = small_plan()
    time, vectors, cell_time, sampled = synthetic(plan)
    keep = cell_time < pattern.rising_edge_ns(3) * NS
    with pytest.raises(MeasurementError):
        setup_hold.array_states(cell_time[keep], {k: v[keep] for k, v in sampled.items()}, plan)
    vectors["v(clk)"] = np.zeros_like(time)
    states = setup_hold.array_states(cell_time, sampled, plan)
    with pytest.raises(MeasurementError):
        setup_hold.cycle_faults(plan, time, vectors, states, VDD)
    with pytest.raises(MeasurementError):
        setup_hold.load_run(tmp_path)
    (tmp_path / "outputs.dat").write_text("0 0\n1 1\n")
    with pytest.raises(MeasurementError):
        setup_hold.load_run(tmp_path)


def test_report_names_every_class_and_flags_an_unbounded_one():
    table = {}
    for name in setup_hold.CLASSES:
        table[("setup", name)] = [(0.5, False), (1.0, True)]
        table[("hold", name)] = [(-0.2, True), (0.1, True)]
    lines = setup_hold.report(table)
    assert "setup_addr_ns = 1.000" in lines and "hold_wmask_ns = -0.200" in lines
    assert "hold_cen_unbounded = 1" in lines and "setup_cen_unbounded = 1" not in lines
    del table[("hold", "WE")]
    with pytest.raises(MeasurementError):
        setup_hold.report(table)
