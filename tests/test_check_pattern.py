import numpy as np
import pytest

import check_pattern
import pattern
from synthetic import NS, VDD, macro_run, set_between, smooth, write_table
from waveform import MeasurementError

TEXT = """
idle
write 0 5555 ffff
write 1 aaaa ffff
read 0
read 1     # every bit turns over
write 1 0000 00ff
read 1
read 1     # every bit holds
idle
"""
HOLDING_READ = 7


def run(**options):
    cycles = pattern.parse(TEXT)
    time, vectors = macro_run(cycles, **options)
    return cycles, time, vectors


def at_ns(index, offset):
    return pattern.rising_edge_ns(index) + offset


def add_interlock(time, vectors, cycles, gaps, falls=None):
    """WWL pulses in write cycles and a PCH_B fall gaps[k] after the k-th write's WWL passes VDD/2.

    The k-th WWL falls linearly from VDD to 0 in falls[k] (default 0.1 ns)."""
    for row in range(pattern.WORDS):
        vectors[f"v(xdut.wwl{row})"] = np.zeros_like(time)
    precharge = np.zeros_like(time)
    writes = 0
    for index, cycle in enumerate(cycles):
        rise = pattern.rising_edge_ns(index) * NS
        fall = rise + pattern.HIGH_NS * NS
        precharge[(time >= rise + 0.5 * NS) & (time < fall + 1 * NS)] = VDD
        if cycle.operation == "write":
            length = falls[writes] if falls else 0.1 * NS
            middle = fall + 2 * NS
            line = np.interp(time, [rise + 1 * NS, rise + 1.1 * NS, middle - length / 2, middle + length / 2],
                             [0, VDD, VDD, 0], left=0, right=0)
            vectors[f"v(xdut.wwl{cycle.address})"] += line
            precharge[time >= fall] = 0
            precharge[(time >= rise + 0.5 * NS) & (time < middle + gaps[writes])] = VDD
            writes += 1
    vectors["v(xdut.pch_b)"] = smooth(time, precharge)


# BIT ERRORS AND ACCESS

def test_clean_run_gives_no_errors_and_the_slowest_bit():
    cycles, time, vectors = run(delays={(4, 3): 3.0 * NS, (6, 7): 4.5 * NS})
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert (result.errors, result.sae_faults) == (0, 0)
    assert result.worst[0] == pytest.approx(4.5 * NS, abs=0.1 * NS)
    assert result.worst[1:] == (6, 1, 7)


def test_slowest_bit_is_found_in_either_order():
    for delays in ({(4, 3): 3.0 * NS, (6, 7): 1.5 * NS}, {(4, 3): 1.5 * NS, (6, 7): 3.0 * NS}):
        cycles, time, vectors = run(delays=delays)
        worst = check_pattern.evaluate(time, vectors, cycles, VDD).worst
        slow = max(delays, key=delays.get)
        assert worst[0] == pytest.approx(3.0 * NS, abs=0.1 * NS)
        assert (worst[1], worst[3]) == slow


def test_wrong_bits_and_a_glitch_in_a_write_are_counted():
    cycles, time, vectors = run(flips=[(3, 0), (6, 15)])
    assert check_pattern.evaluate(time, vectors, cycles, VDD).errors == 2
    cycles, time, vectors = run()
    vectors["v(dout7)"] = set_between(time, vectors["v(dout7)"], at_ns(5, 3), at_ns(5, 4), 0.0)
    assert check_pattern.evaluate(time, vectors, cycles, VDD).errors == 1


def test_a_bit_that_holds_and_dips_in_a_read_is_an_error():
    # DOUT0 of word 1 is 0 in both reads; it is wrong from 2 to 30 ns of the second
    cycles, time, vectors = run()
    vectors["v(dout0)"] = set_between(time, vectors["v(dout0)"], at_ns(HOLDING_READ, 2), at_ns(HOLDING_READ, 30), VDD)
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert result.errors == 1
    assert result.faults[0][:2] == (HOLDING_READ, 0)


def test_a_short_dip_that_recovers_before_any_sample_is_an_error():
    cycles, time, vectors = run()
    vectors["v(dout9)"] = set_between(time, vectors["v(dout9)"], at_ns(HOLDING_READ, 2), at_ns(HOLDING_READ, 4), 0.0)
    assert check_pattern.evaluate(time, vectors, cycles, VDD).errors == 1


def test_data_after_the_access_limit_is_an_error_and_its_access_is_kept():
    cycles, time, vectors = run(delays={(4, 2): 12.0 * NS})
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert result.errors == 1
    assert result.worst[0] == pytest.approx(12.0 * NS, abs=0.1 * NS)


def test_a_holding_bit_without_a_logic_level_at_the_access_limit_is_an_error():
    # bit 9 of word 1 holds 1; it sags to 0.6 VDD, above VDD/2, until 15 ns
    cycles, time, vectors = run()
    vectors["v(dout9)"] = set_between(time, vectors["v(dout9)"], at_ns(HOLDING_READ, 1), at_ns(HOLDING_READ, 15), 0.6 * VDD)
    assert check_pattern.evaluate(time, vectors, cycles, VDD).errors == 1


def test_a_held_bit_that_leaves_its_logic_level_in_a_write_is_an_error():
    cycles, time, vectors = run()
    vectors["v(dout1)"] = set_between(time, vectors["v(dout1)"], at_ns(5, 20), at_ns(6, 0), 0.6 * VDD)
    assert check_pattern.evaluate(time, vectors, cycles, VDD).errors == 1


def test_a_read_that_turns_over_twice_is_an_error():
    cycles, time, vectors = run()
    vectors["v(dout4)"] = set_between(time, vectors["v(dout4)"], at_ns(4, 4), at_ns(4, 6), VDD)
    assert check_pattern.evaluate(time, vectors, cycles, VDD).errors == 1


def test_dout_before_the_first_read_is_free():
    cycles, time, vectors = run()
    for bit in range(pattern.BITS):
        vectors[f"v(dout{bit})"] = set_between(time, vectors[f"v(dout{bit})"], 0, at_ns(3, 0), 0.5 * VDD)
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert result.errors == 0


# SENSE ENABLE

def test_a_read_without_sae_is_an_error_on_every_bit():
    # the read holds every bit, so DOUT alone would pass
    cycles, time, vectors = run()
    vectors["v(xdut.sae)"] = set_between(time, vectors["v(xdut.sae)"], at_ns(HOLDING_READ, 0), at_ns(HOLDING_READ, 30), 0.0)
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert (result.errors, result.sae_faults) == (pattern.BITS, 1)


def test_two_sae_pulses_in_a_read_are_an_error():
    cycles, time, vectors = run()
    vectors["v(xdut.sae)"] = set_between(time, vectors["v(xdut.sae)"], at_ns(HOLDING_READ, 5), at_ns(HOLDING_READ, 6), 0.0)
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert (result.errors, result.sae_faults) == (pattern.BITS, 1)


def test_sae_in_a_write_or_an_idle_cycle_is_an_error():
    for index in (5, 0, 8):
        cycles, time, vectors = run()
        vectors["v(xdut.sae)"] = set_between(time, vectors["v(xdut.sae)"], at_ns(index, 2), at_ns(index, 26), VDD)
        result = check_pattern.evaluate(time, vectors, cycles, VDD)
        assert result.sae_faults == 1
        assert result.errors == pattern.BITS


def test_sae_held_high_through_a_cycle_is_an_error():
    cycles, time, vectors = run()
    vectors["v(xdut.sae)"] = set_between(time, vectors["v(xdut.sae)"], at_ns(4, 1.5), at_ns(6, 26), VDD)
    result = check_pattern.evaluate(time, vectors, cycles, VDD)
    assert result.sae_faults == 3


# BROKEN RUNS

def test_truncated_run_fails():
    cycles, time, vectors = run()
    keep = time < pattern.rising_edge_ns(5) * NS
    with pytest.raises(MeasurementError):
        check_pattern.evaluate(time[keep], {k: v[keep] for k, v in vectors.items()}, cycles, VDD)


def test_missing_clock_edge_fails():
    cycles, time, vectors = run()
    vectors["v(clk)"] = set_between(time, vectors["v(clk)"], at_ns(2, -10), at_ns(2, 10), 0.0)
    with pytest.raises(MeasurementError):
        check_pattern.evaluate(time, vectors, cycles, VDD)


# INTERLOCK

def test_interlock_takes_the_least_gap_in_either_order():
    for gaps in ([1.0 * NS, 2.5 * NS, 3.0 * NS], [3.0 * NS, 2.5 * NS, 1.0 * NS]):
        cycles, time, vectors = run()
        add_interlock(time, vectors, cycles, gaps)
        gap, _ = check_pattern.interlock(time, vectors, cycles, VDD)
        assert gap == pytest.approx(1.0 * NS, abs=0.1 * NS)


def test_precharge_before_the_word_line_falls_is_negative():
    cycles, time, vectors = run()
    add_interlock(time, vectors, cycles, [-1.5 * NS, 2 * NS, 2 * NS])
    gap, _ = check_pattern.interlock(time, vectors, cycles, VDD)
    assert gap == pytest.approx(-1.5 * NS, abs=0.1 * NS)


def test_longest_word_line_fall_in_either_order():
    # a linear fall of 1 ns takes 0.4 ns from VDD/2 to 0.1 VDD
    for falls in ([1.0 * NS, 0.2 * NS, 0.5 * NS], [0.5 * NS, 0.2 * NS, 1.0 * NS]):
        cycles, time, vectors = run()
        add_interlock(time, vectors, cycles, [3 * NS] * 3, falls)
        _, fall = check_pattern.interlock(time, vectors, cycles, VDD)
        assert fall == pytest.approx(0.4 * NS, abs=0.01 * NS)


def test_word_line_that_stays_up_or_never_rises_fails():
    cycles, time, vectors = run()
    add_interlock(time, vectors, cycles, [2 * NS] * 3)
    vectors["v(xdut.wwl1)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        check_pattern.interlock(time, vectors, cycles, VDD)
    cycles, time, vectors = run()
    add_interlock(time, vectors, cycles, [2 * NS] * 3)
    vectors["v(xdut.wwl0)"] = set_between(time, vectors["v(xdut.wwl0)"], at_ns(1, 26), at_ns(len(cycles), 1), 0.3 * VDD)
    with pytest.raises(MeasurementError):
        check_pattern.interlock(time, vectors, cycles, VDD)


# COMMAND

def main(tmp_path, data, *options):
    (tmp_path / "p.pat").write_text(TEXT)
    return check_pattern.main([str(tmp_path / "p.pat"), "--data", str(data), "--vdd", str(VDD), *options])


def test_main_prints_every_figure(tmp_path, capsys):
    cycles, time, vectors = run(delays={(6, 3): 3.5 * NS})
    add_interlock(time, vectors, cycles, [1.0 * NS, 1.5 * NS, 1.2 * NS], [0.5 * NS, 0.25 * NS, 0.5 * NS])
    write_table(tmp_path / "pattern.dat", time, vectors, check_pattern.vector_names(interlock=True))
    assert main(tmp_path, tmp_path / "pattern.dat", "--interlock") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["bit_errors"] == "0" and printed["sae_faults"] == "0"
    assert float(printed["access_ns"]) == pytest.approx(3.5, abs=0.1)
    assert (printed["access_cycle"], printed["access_bit"]) == ("6", "3")
    assert float(printed["wwl_to_pch_ns"]) == pytest.approx(1.0, abs=0.1)
    assert float(printed["wwl_fall_ns"]) == pytest.approx(0.2, abs=0.01)


def test_main_fails_and_prints_nothing_on_bad_data(tmp_path, capsys):
    cycles, time, vectors = run()
    names = check_pattern.vector_names()
    write_table(tmp_path / "no_sae.dat", time, vectors, [name for name in names if name != "v(xdut.sae)"])
    half = len(time) // 2
    write_table(tmp_path / "short.dat", time[:half], {name: wave[:half] for name, wave in vectors.items()}, names)
    (tmp_path / "garbled.dat").write_text(" time v(clk)\n 0 1\n 1e-9 x\n")
    for data in ("no_sae.dat", "short.dat", "garbled.dat", "missing.dat"):
        assert main(tmp_path, tmp_path / data) == 1
        assert capsys.readouterr().out == ""


def test_main_fails_when_no_read_turns_dout_over(tmp_path, capsys):
    text = "write 0 0000 ffff\nread 0\nread 0\n"
    (tmp_path / "p.pat").write_text(text)
    time, vectors = macro_run(pattern.parse(text))
    for bit in range(pattern.BITS):
        vectors[f"v(dout{bit})"] = np.zeros_like(time)
    write_table(tmp_path / "pattern.dat", time, vectors, check_pattern.vector_names())
    assert check_pattern.main([str(tmp_path / "p.pat"), "--data", str(tmp_path / "pattern.dat"), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_rerun_is_judged_on_its_own_cycles_and_state(tmp_path, capsys):
    # the rerun reads word 1 as ffff from its own state, where the first run reads 0000
    text = "state ffff 0000*15\nrerun 1 ffff*16\nread 1\nwrite 0 0000 ffff\nread 0\n"
    (tmp_path / "p.pat").write_text(text)
    cycles = pattern.parse(text)
    time, vectors = macro_run(cycles[:1], [0xffff] * 16, delays={(0, 5): 2.5 * NS})
    write_table(tmp_path / "pattern_rerun.dat", time, vectors, check_pattern.vector_names())
    command = [str(tmp_path / "p.pat"), "--data", str(tmp_path / "pattern_rerun.dat"), "--vdd", str(VDD)]
    assert check_pattern.main([*command, "--rerun"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["rerun_bit_errors"] == "0" and printed["rerun_sae_faults"] == "0"
    assert float(printed["rerun_access_ns"]) == pytest.approx(2.5, abs=0.1)
    # the same data is too short for the first run's three cycles
    assert check_pattern.main(command) == 1
    capsys.readouterr()
    (tmp_path / "p.pat").write_text("state ffff 0000*15\nread 1\n")
    assert check_pattern.main([*command, "--rerun"]) == 1
    assert capsys.readouterr().out == ""


def test_rerun_that_holds_dout_high_counts_a_wrong_bit(tmp_path, capsys):
    # DOUT starts high and stays there through the rerun's read of 1s, except bit 7, read as 0
    text = "state ffff 0000*15\nrerun 1 ffff*16\nread 1\n"
    (tmp_path / "p.pat").write_text(text)
    cycles = pattern.parse(text)
    time, vectors = macro_run(cycles, [0xffff] * 16, flips=[(0, 7)])
    for bit in range(pattern.BITS):
        vectors[f"v(dout{bit})"] = np.full_like(time, VDD if bit != 7 else 0.0)
    write_table(tmp_path / "pattern_rerun.dat", time, vectors, check_pattern.vector_names())
    command = [str(tmp_path / "p.pat"), "--data", str(tmp_path / "pattern_rerun.dat"), "--vdd", str(VDD), "--rerun"]
    assert check_pattern.main(command) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["rerun_bit_errors"] == "1"
    assert "rerun_access_ns" not in printed
