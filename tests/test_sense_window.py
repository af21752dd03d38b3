import re
import shlex
import tomllib
from pathlib import Path

import pytest

import pattern
import sense_window

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "sram16x16.toml").read_text())["bench"]}


def test_a_corner_every_40_ps_through_the_window():
    points = sense_window.corners(250.0)
    assert points[0] == (0, 0)
    times = [time for time, _ in points[1:]]
    assert times[0] == 250_300 and abs(times[-1] - 253_800) <= sense_window.STEP_PS
    assert {later - earlier for earlier, later in zip(times, times[1:])} == {40}
    assert [level for _, level in points[1:5]] == [0, 1, 0, 1]


def test_edges_out_of_order_or_missing_fail(tmp_path):
    for edges in ([], [300.0, 250.0], [250.0, 252.0]):
        with pytest.raises(ValueError):
            sense_window.include(edges, "test")
    assert sense_window.main([str(tmp_path / "x.inc"), "300", "250"]) == 1
    assert not (tmp_path / "x.inc").exists()


def windows(path):
    """Start of each window source in an include, ns."""
    text = path.read_text()
    return [int(match) / 1000 for match in re.findall(r"pwl\(\n\+ 0p 0 (\d+)p 0", text)]


@pytest.mark.parametrize("name, options", [("read_margin", ("--written", "--zero")), ("vref", ("--off", "--on")),
                                           ("path_margin", ("--zero",))])
def test_committed_windows_open_on_the_measured_cycles(name, options):
    words = shlex.split(BENCHES[name]["post"].split("&&")[-1])
    cycles = [int(words[words.index(option) + 1]) for option in options]
    if name == "read_margin":
        cycles.append(int(words[words.index("--one") + 1]))
    edges = sorted(pattern.rising_edge_ns(index) for index in set(cycles))
    include = ROOT / "benches" / "stimulus" / f"{name}_window.inc"
    assert windows(include) == [edge + sense_window.START_NS for edge in edges]
    assert include.read_text() == sense_window.include(edges, include.stem)
    assert f".include $ROOT/benches/stimulus/{name}_window.inc" in (ROOT / BENCHES[name]["deck"]).read_text()


def test_cut_commands_stop_at_each_window_and_after_sae():
    lines = sense_window.cut_commands({3: 300.6, 0: 150.3})
    assert lines == ["stop when time > 150.3n", "run", "delete all", "stop when v(xdut.sae) > 0.9", "resume",
                     "delete all", "alter @vwindow0[pwl] = [ 0 0 1 0 ]",
                     "stop when time > 300.6n", "resume", "delete all", "stop when v(xdut.sae) > 0.9", "resume",
                     "delete all", "alter @vwindow3[pwl] = [ 0 0 1 0 ]", "resume"]
    assert sense_window.cut_commands({0: 150.3}, first="tran 2n 200n uic")[:2] == ["stop when time > 150.3n",
                                                                                  "tran 2n 200n uic"]


def test_cut_commands_refuse_no_window_or_two_at_once():
    for starts in ({}, {0: 150.3, 1: 150.3}):
        with pytest.raises(ValueError):
            sense_window.cut_commands(starts)


def control(deck):
    """The lines of a deck's control section, without comments and blank lines."""
    text = deck.read_text()
    body = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
    return [line.strip() for line in body if line.strip() and not line.startswith(("*", "+"))]


@pytest.mark.parametrize("name", ["read_margin", "vref", "path_margin"])
def test_every_window_is_cut_after_its_sense_instant(name):
    include = ROOT / "benches" / "stimulus" / f"{name}_window.inc"
    starts = dict(enumerate(windows(include)))
    lines = control(ROOT / BENCHES[name]["deck"])
    cuts = sense_window.cut_commands(starts)
    start = lines.index(cuts[0])
    assert lines[start:start + len(cuts)] == cuts
    if name == "read_margin":
        # the rerun reads word 0 again inside the first window
        rerun = sense_window.cut_commands({0: starts[0]}, first="tran 2n 200n uic")
        start = lines.index("reset") + 1
        assert lines[start:start + len(rerun)] == rerun
