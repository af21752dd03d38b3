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


def test_stimulus_moves_each_pin_before_its_cycle():
    cycles = pattern.parse(TEXT)
    text = pattern.stimulus(cycles, "test")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    # WE rises for cycle 1 (a write) 2 ns after CLK falls in cycle 0
    change = pattern.rising_edge_ns(1) - pattern.PERIOD_NS + pattern.HIGH_NS + pattern.INPUT_DELAY_NS
    assert f"{change:g}n 0 {change + pattern.EDGE_NS:g}n {{vdd}}" in lines["vwe"]
    # CEN starts high through the supply ramp and falls for cycle 1
    assert lines["vcen"].startswith(f"vcen cen_source 0 pwl(0 0 {pattern.RAMP_NS:g}n {{vdd}}")
    assert f"{change:g}n {{vdd}} {change + pattern.EDGE_NS:g}n 0" in lines["vcen"]
    # DIN0 is 1 for 0x5555 and 0 for 0xaaaa
    assert lines["vdin0"].count("{vdd}") == 2
    assert "rclk clk_source CLK" in text


def test_committed_stimulus_is_generated_from_its_pattern():
    root = pattern.Path(__file__).resolve().parent.parent / "benches"
    names = sorted(path.stem for path in (root / "patterns").glob("*.pat"))
    assert names
    for name in names:
        cycles = pattern.load(root / "patterns" / f"{name}.pat")
        initial = pattern.load_state(root / "patterns" / f"{name}.pat")
        assert (root / "stimulus" / f"{name}.inc").read_text() == pattern.stimulus(cycles, name, initial)


def test_test_mode_cycle_raises_tm_with_the_macro_idle():
    cycles = pattern.parse("write 0 0000 ffff\nidle\ntm 1\nidle\nread 0\n")
    assert cycles[2] == pattern.Cycle("tm", test_mode=1)
    text = pattern.stimulus(cycles, "test")
    line = next(line for line in text.splitlines() if line.startswith("vtm "))
    change = pattern.rising_edge_ns(2) - pattern.PERIOD_NS + pattern.HIGH_NS + pattern.INPUT_DELAY_NS
    assert f"{change:g}n 0 {change + pattern.EDGE_NS:g}n {{vdd}}" in line
    cen = next(line for line in text.splitlines() if line.startswith("vcen "))
    rise = pattern.rising_edge_ns(1) - pattern.PERIOD_NS + pattern.HIGH_NS + pattern.INPUT_DELAY_NS
    assert f"{rise:g}n 0 {rise + pattern.EDGE_NS:g}n {{vdd}}" in cen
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
