import pytest

import pattern

TEXT = """
idle
write 0 5555 ffff
write 1 aaaa ffff
read 0
read 1     # every bit turns over
write 1 0000 00ff
read 1
idle
"""


# PATTERN

def test_expected_reads_follow_the_mask():
    cycles = pattern.parse(TEXT)
    assert pattern.expected_reads(cycles) == [(3, 0x5555), (4, 0xAAAA), (6, 0xAA00)]


def test_read_of_an_unwritten_word_is_refused():
    with pytest.raises(pattern.PatternError):
        pattern.expected_reads(pattern.parse("write 0 1234 00ff\nread 0\n"))


def test_garbled_patterns_are_refused():
    for text in ["write 0 5555\n", "read 16\n", "write 0 12345 ffff\n", "jump 3\n", "write 0 xyz ffff\n", "\n"]:
        with pytest.raises((pattern.PatternError, ValueError)):
            pattern.parse(text)


def _crossings(line):
    """(time in ns, level) of every ramp in a PWL source line, taken at its middle."""
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = [(float(body[i].rstrip("n")), body[i + 1]) for i in range(0, len(body), 2)]
    changes = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and t0 > 0:
            assert t1 - t0 == pytest.approx(pattern.EDGE_NS)
            changes.append((round((t0 + t1) / 2, 4), 1 if v1 == "{vdd}" else 0))
    return changes


def _sources(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}


def test_each_pin_holds_its_value_only_inside_its_window():
    cycles = pattern.parse(TEXT)
    lines = _sources(pattern.stimulus(cycles, "test"))
    levels = pattern.input_levels(cycles)
    for pin in ("CEN", "WE", "ADDR0", "DIN0", "WMASK8"):
        kind = pattern.pin_class(pin)
        changes = _crossings(lines[f"v{pin.lower()}"])
        for index, value in enumerate(levels[pin]):
            clock = pattern.rising_edge_ns(index) + pattern.EDGE_NS / 2
            opens = clock - pattern.SETUP_NS[kind]
            closes = clock + pattern.HOLD_NS[kind]
            # exactly one change at each end of the window, none inside it
            assert (round(opens, 4), value) in changes
            assert (round(closes, 4), 1 - value) in changes
            assert not [t for t, _ in changes if opens + 1e-6 < t < closes - 1e-6]


def test_window_edges_follow_the_stated_figures_in_both_orders():
    cycles = pattern.parse("write 0 ffff ffff\nread 0\n")
    for setup, hold in ((3.0, 0.2), (1.0, -0.1)):
        windows = {"WE": [(setup, hold)] * 2}
        changes = pattern.level_changes(pattern.input_levels(cycles), windows)["WE"]
        clock = pattern.rising_edge_ns(0) + pattern.EDGE_NS / 2
        assert (clock - setup, 1) in changes
        assert (clock + hold, 0) in changes
        clock = pattern.rising_edge_ns(1) + pattern.EDGE_NS / 2
        assert (clock - setup, 0) in changes
        assert (clock + hold, 1) in changes


def test_junk_takes_the_next_value_complement_at_the_falling_clock():
    # WE is 1 in cycle 0 and 0 in cycle 1: after cycle 0's hold it goes to 0,
    # then to 1 (the complement of cycle 1) with CLK falling, crossing with it
    cycles = pattern.parse("write 0 ffff ffff\nread 0\n")
    changes = pattern.level_changes(pattern.input_levels(cycles))["WE"]
    clock = pattern.rising_edge_ns(0) + pattern.EDGE_NS / 2
    closes = clock + pattern.HOLD_NS["WE"]
    opens = pattern.rising_edge_ns(1) + pattern.EDGE_NS / 2 - pattern.SETUP_NS["WE"]
    assert (closes, 0) in changes and (clock + pattern.HIGH_NS, 1) in changes and (opens, 0) in changes
    assert [t for t, _ in changes if closes < t < opens] == [clock + pattern.HIGH_NS]


def test_junk_comes_halfway_where_the_window_covers_the_falling_clock():
    cycles = pattern.parse("write 0 ffff ffff\nread 0\n")
    for hold in (25.0, 24.95):
        windows = {"WE": [(2.0, hold)] * 2}
        changes = pattern.level_changes(pattern.input_levels(cycles), windows)["WE"]
        closes = pattern.rising_edge_ns(0) + pattern.EDGE_NS / 2 + hold
        opens = pattern.rising_edge_ns(1) + pattern.EDGE_NS / 2 - 2.0
        assert (closes, 0) in changes and ((closes + opens) / 2, 1) in changes


def test_cen_starts_high_through_the_supply_ramp():
    lines = _sources(pattern.stimulus(pattern.parse(TEXT), "test"))
    assert lines["vcen"].startswith(f"vcen cen_source 0 pwl(0 0 {pattern.RAMP_NS:g}n {{vdd}}")
    first = _crossings(lines["vcen"])[0][0]
    assert first > pattern.rising_edge_ns(-1) + pattern.POWER_UP_HOLD_NS
    assert "rclk clk_source CLK" in pattern.stimulus(pattern.parse(TEXT), "test")


def test_impossible_windows_are_refused():
    cycles = pattern.parse("write 0 ffff ffff\nread 0\n")
    levels = pattern.input_levels(cycles)
    for window in ((30.0, 25.0), (0.05, 0.05)):
        with pytest.raises(pattern.PatternError):
            pattern.level_changes(levels, {"WE": [window] * 2})
    with pytest.raises(pattern.PatternError):
        pattern.level_changes(levels, {"WE": [(2.0, 0.3)]})
    with pytest.raises(pattern.PatternError):
        pattern.pin_class("CLK")


def test_committed_stimulus_is_generated_from_its_pattern():
    root = pattern.Path(__file__).resolve().parent.parent / "benches"
    names = sorted(path.stem for path in (root / "patterns").glob("*.pat"))
    assert names
    for name in names:
        cycles = pattern.load(root / "patterns" / f"{name}.pat")
        initial = pattern.load_state(root / "patterns" / f"{name}.pat")
        timing = pattern.load_timing(root / "patterns" / f"{name}.pat")
        rerun = pattern.load_rerun(root / "patterns" / f"{name}.pat")
        cells, rows = pattern.load_cells(root / "patterns" / f"{name}.pat")
        assert (root / "stimulus" / f"{name}.inc").read_text() == pattern.stimulus(cycles, name, initial, timing, rerun,
                                                                                   cells, rows)


def test_test_mode_cycle_raises_tm_with_the_macro_idle():
    cycles = pattern.parse("write 0 0000 ffff\nidle\ntm 1\nidle\nread 0\n")
    assert cycles[2] == pattern.Cycle("tm", test_mode=1)
    lines = _sources(pattern.stimulus(cycles, "test"))
    change = pattern.rising_edge_ns(2) - pattern.PERIOD_NS + pattern.HIGH_NS + pattern.TM_DELAY_NS
    assert _crossings(lines["vtm"]) == [(round(change + pattern.EDGE_NS / 2, 4), 1)]
    # CEN is high around the edges of cycles 1 to 3
    levels = pattern.input_levels(cycles)["CEN"]
    assert levels == [0, 1, 1, 1, 0]
    with pytest.raises(pattern.PatternError):
        pattern.parse("tm 2\n")


def test_initial_state_feeds_the_reads_and_the_initial_conditions():
    text = "state ffff 0000*15\nread 0\nwrite 0 0f0f 00ff\nread 0\nread 3\n"
    cycles = pattern.parse(text)
    initial = pattern.initial_state(text)
    assert pattern.expected_reads(cycles, initial) == [(0, 0xFFFF), (2, 0xFF0F), (3, 0x0000)]
    stimulus = pattern.stimulus(cycles, "test", initial)
    assert "v(xdut.xarray.xr0c7.q)={vdd}" in stimulus and "v(xdut.xarray.xr1c7.q)=0" in stimulus
    assert pattern.initial_state("read 0\n") is None
    with pytest.raises(pattern.PatternError):
        pattern.parse("read 0\nstate 0000*16\n")
    with pytest.raises(pattern.PatternError):
        pattern.initial_state("state 0000*15\n")


# REGISTERED INPUTS

def test_registered_pins_change_once_a_cycle_at_their_hold():
    text = "inputs registered\n" + TEXT
    assert pattern.input_timing(text) == "registered"
    assert pattern.input_timing(TEXT) == "windowed"
    cycles = pattern.parse(text)
    lines = _sources(pattern.stimulus(cycles, "test", timing="registered"))
    levels = pattern.input_levels(cycles)
    for pin in ("CEN", "WE", "ADDR0", "DIN0", "WMASK8"):
        hold = pattern.HOLD_NS[pattern.pin_class(pin)]
        expected = []
        previous = pattern.IDLE_LEVELS.get(pin, 0)
        for index, value in enumerate(levels[pin]):
            edge = pattern.rising_edge_ns(index - 1) + pattern.EDGE_NS / 2
            if value != previous:
                expected.append((round(edge + (pattern.POWER_UP_HOLD_NS if index == 0 else hold), 4), value))
            previous = value
        assert _crossings(lines[f"v{pin.lower()}"]) == expected


def test_registered_known_answer():
    # WE: 0 (idle), 1, 1, 0: it rises at the power-up hold before cycle 1's
    # edge, not before, and falls 0.3 ns after cycle 2's edge
    levels = {"WE": [0, 1, 1, 0]}
    changes = pattern.level_changes(levels, timing="registered")["WE"]
    edge = [pattern.rising_edge_ns(k) + pattern.EDGE_NS / 2 for k in range(4)]
    assert changes == [(0.0, 0), (edge[0] + pattern.HOLD_NS["WE"], 1), (edge[2] + pattern.HOLD_NS["WE"], 0)]
    # the reverse sequence falls and rises at the same instants
    changes = pattern.level_changes({"WE": [1, 0, 0, 1]}, timing="registered")["WE"]
    power_up = pattern.rising_edge_ns(-1) + pattern.EDGE_NS / 2 + pattern.POWER_UP_HOLD_NS
    assert power_up == pytest.approx(102.1)
    assert changes == [(0.0, 0), (power_up, 1),
                       (edge[0] + pattern.HOLD_NS["WE"], 0), (edge[2] + pattern.HOLD_NS["WE"], 1)]


def test_registered_timing_is_refused_when_garbled_or_late():
    for text in ("inputs sometimes\nread 0\n", "inputs\nread 0\n", "read 0\ninputs registered\n"):
        with pytest.raises(pattern.PatternError):
            pattern.parse(text)
    with pytest.raises(pattern.PatternError):
        pattern.input_timing("inputs late\n")
    with pytest.raises(pattern.PatternError):
        pattern.level_changes({"WE": [0, 1]}, timing="late")
    with pytest.raises(pattern.PatternError):
        pattern.registered_levels([0, 1], -0.1, 0)


def test_rerun_sets_the_differing_cells_from_its_parameter():
    text = "state ffff 0000*15\nrerun 1 ffff*15 0000\nread 1\nread 0\n"
    count, words = pattern.rerun_state(text)
    assert count == 1 and words == [0xffff] * 15 + [0]
    lines = pattern.stimulus(pattern.parse(text), "test", pattern.initial_state(text), rerun=(count, words))
    assert ".param rerun=0\n" in lines
    # word 0 holds 1 in both, word 1 turns from 0 to 1, word 15 from 0 to 0
    assert "v(xdut.xarray.xr0c3.q)={vdd} v(xdut.xarray.xr0c3.qb)=0" in lines
    assert "v(xdut.xarray.xr1c3.q)={vdd*rerun} v(xdut.xarray.xr1c3.qb)={vdd*(1-rerun)}" in lines
    assert "v(xdut.xarray.xr15c3.q)=0 v(xdut.xarray.xr15c3.qb)={vdd}" in lines
    flipped = pattern.initial_conditions([0xffff] * 16, "x", rerun=[0] * 16)
    assert "v(x.xr4c9.q)={vdd*(1-rerun)} v(x.xr4c9.qb)={vdd*rerun}" in flipped


def test_rerun_that_cannot_be_read_fails():
    for text in ("rerun 0 ffff*16\nread 0\n", "rerun 1 ffff*15\nread 0\n", "rerun ffff*16\nread 0\n",
                 "rerun\nread 0\n"):
        with pytest.raises(pattern.PatternError):
            pattern.rerun_state(text)
    with pytest.raises(pattern.PatternError):
        pattern.parse("read 0\nrerun 1 ffff*16\n")
    with pytest.raises(pattern.PatternError):
        pattern.stimulus(pattern.parse("read 0\n"), "test", None, rerun=(1, [0xffff] * 16))
    assert pattern.rerun_state("state 0000*16\nread 0\n") is None
