from pathlib import Path

import pytest

import sa_offset
from sa_offset import OffsetError, main, offset, parse

CASES = Path(__file__).parent / "cases" / "sa_offset"
VDD = 1.2


def bisection_text(threshold, steps=8, low=-0.16, high=0.16, miss=0.0004, vdd=VDD, undecided_at=None):
    """Steps of a comparator that decides 1 above the threshold, as the deck writes them."""
    lines = [f"range {low} {high} {steps}", "fight 0.36 1220", f"vref {vdd} 1.86e-09 0.877 0.865"]
    for index in range(steps):
        target = (low + high) / 2
        split = target + (miss if index % 2 else -miss)
        decided = split > threshold
        dout, outn, outp = (vdd, 0.0, vdd) if decided else (0.0, vdd, 0.0)
        if index == undecided_at:
            dout, outn, outp = 0.0, 0.4 * vdd, 0.6 * vdd
        lines.append(f"step {target} 0.8 1.75e-09 {split} {1.75e-09 + 1e-9 * (index + 1)} {dout} {outn} {outp}")
        if decided:
            high = min(high, split)
        else:
            low = max(low, split)
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS

@pytest.mark.parametrize("threshold", [0.0073, -0.0632, 0.1412])
def test_synthetic_threshold(threshold):
    value, width = offset(parse(bisection_text(threshold)))
    assert abs(value - threshold) <= width / 2
    assert width < 2e-3


def test_captured_run():
    # tt without mismatch: the last 1 is at -59.5522 mV and the last 0 at -60.8785 mV
    value, width = offset(parse((CASES / "tt_nominal.txt").read_text()))
    assert value == pytest.approx(-60.2154e-3, abs=1e-6)
    assert width == pytest.approx(1.3263e-3, abs=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / sa_offset.STEPS_FILE).write_text(bisection_text(0.0073))
    assert main(["sa_offset.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert abs(float(figures["offset_mv"]) - 7.3) < 0.7
    assert float(figures["vref_sense_mv"]) == pytest.approx(877.0)
    assert float(figures["slowest_decision_ns"]) == pytest.approx(8.0, abs=1e-3)


def test_slowest_decision_in_either_order(tmp_path, capsys):
    lines = bisection_text(0.0073).splitlines()
    steps = lines[3:]
    for order in (steps, steps[::-1]):
        # reordered steps no longer replay, so only the slowest time is compared
        bisection = parse("\n".join(lines[:3] + order))
        assert max(step.end_s - step.sense_s for step in bisection.steps) == pytest.approx(8e-9)


# UNDECIDED AND INCONSISTENT STEPS

def test_undecided_step_gives_no_figure(tmp_path, capsys):
    (tmp_path / sa_offset.STEPS_FILE).write_text(bisection_text(0.0073, undecided_at=5))
    assert main(["sa_offset.py", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "undecided" in out
    assert "offset_mv" not in out


def test_dout_against_latch_is_undecided():
    text = bisection_text(0.0073).replace(f"{VDD} 0.0 {VDD}", f"0.0 0.0 {VDD}", 1)
    with pytest.raises(OffsetError, match="undecided"):
        offset(parse(text))


def test_outside_range():
    with pytest.raises(OffsetError, match="outside"):
        offset(parse(bisection_text(0.2)))
    with pytest.raises(OffsetError, match="outside"):
        offset(parse(bisection_text(-0.2)))


def test_contradicting_decision():
    # the last step decides 1 at -150 mV, below the 0 of the first step
    lines = bisection_text(0.0073).splitlines()
    words = lines[-1].split()
    words[4] = "-0.15"
    words[6:9] = [str(VDD), "0.0", str(VDD)]
    lines[-1] = " ".join(words)
    with pytest.raises(OffsetError, match="below a 0"):
        offset(parse("\n".join(lines)))


def test_target_off_the_bracket_middle():
    lines = bisection_text(0.0073).splitlines()
    words = lines[5].split()
    words[1] = str(float(words[1]) + 0.01)
    lines[5] = " ".join(words)
    with pytest.raises(OffsetError, match="middle"):
        offset(parse("\n".join(lines)))


# MISSING OR GARBLED INPUT

def test_missing_file(tmp_path, capsys):
    assert main(["sa_offset.py", str(tmp_path)]) == 1
    assert "offset_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("vref", "vref_x", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fight")),
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("1.75e-09", "1.75e-0x", 1),
    lambda text: text + "step 0 0.8\n",
    lambda text: text.replace("range -0.16 0.16 8", "range 0.16 -0.16 8"),
    lambda text: text + "vref 1.2 1e-9 0.8 0.8\n",
    lambda text: "",
])
def test_garbled(damage):
    with pytest.raises(OffsetError):
        offset(parse(damage(bisection_text(0.0073))))


def test_latch_output_within_a_fifth_of_vdd():
    # a 0 whose low latch output rests at 0.15 VDD is decided; at 0.25 VDD it is not
    lines = bisection_text(0.0073).splitlines()
    words = lines[3].split()  # the first step decides 0
    assert float(words[8]) == 0.0
    words[8] = str(0.15 * VDD)
    lines[3] = " ".join(words)
    assert offset(parse("\n".join(lines)))[0] == pytest.approx(0.0073, abs=1e-3)
    words[8] = str(0.25 * VDD)
    lines[3] = " ".join(words)
    with pytest.raises(OffsetError, match="undecided"):
        offset(parse("\n".join(lines)))
