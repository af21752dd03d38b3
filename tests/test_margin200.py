from pathlib import Path

import pytest

import margin200
from margin200 import MarginError, evaluate, main, parse

CASES = Path(__file__).parent / "cases" / "margin200"
VDD = 1.08
VREF = 0.93


def read_line(bit, margin, vdd=VDD, dout=None, latch=None, pulse_end=9.0e-9, end=9.6e-9):
    """A read as the deck writes it: at the sense instant (SAE through 0.1 VDD) VREF is at VREF and
    RBL the margin away on the bit's side; at SAE through VDD/2, which must not count, VREF is
    60 mV higher and RBL 30 mV lower."""
    rbl = VREF - margin if bit == 0 else VREF + margin
    value = bit if dout is None else dout
    dout_v = vdd * value
    outn, outp = (0.0, vdd) if value else (vdd, 0.0)
    if latch is not None:
        outn, outp = latch
    return (f"read{bit} {vdd} 3.3e-09 {VREF} {rbl} 3.55e-09 {VREF + 0.06} {rbl - 0.03} {pulse_end} {end} "
            f"{dout_v} {outn} {outp}")


def sample_text(threshold, margin0=0.2, margin1=0.35, steps=8, low=-0.12, high=0.12,
                miss=0.0004, vdd=VDD, reads=None, undecided_at=None):
    """A search on a comparator that decides 1 above the threshold at SAE through 0.1 VDD."""
    lines = ["fight 0.232 2858"]
    lines += reads or [read_line(0, margin0, vdd), read_line(1, margin1, vdd)]
    lines.append(f"range {low} {high} {steps}")
    for index in range(steps):
        target = (low + high) / 2
        split = target + (miss if index % 2 else -miss)
        decided = split > threshold
        dout, outn, outp = (vdd, 0.0, vdd) if decided else (0.0, vdd, 0.0)
        if index == undecided_at:
            dout, outn, outp = 0.5 * vdd, 0.4 * vdd, 0.6 * vdd
        lines.append(f"step {target} 0.83 3.29e-09 {split} {5e-9 + 1e-10 * index} {dout} {outn} {outp}")
        if decided:
            high = min(high, split)
        else:
            low = max(low, split)
    return "\n".join(lines) + "\n"


def figures_of(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


# KNOWN ANSWERS

@pytest.mark.parametrize("threshold", [0.0173, 0.05, -0.0632])
def test_margins_less_offset(threshold):
    result = evaluate(parse(sample_text(threshold)))
    assert result.margin0 == pytest.approx(0.2, abs=1e-9)
    assert result.margin1 == pytest.approx(0.35, abs=1e-9)
    assert result.resolution < 2e-3
    assert result.offset == pytest.approx(threshold, abs=result.resolution / 2 + 1e-9)
    # a 0 needs RBL below VREF by the offset's negative, a 1 above it by the offset
    assert result.net0 == pytest.approx(0.2 + threshold, abs=1e-3)
    assert result.net1 == pytest.approx(0.35 - threshold, abs=1e-3)
    assert result.dout_wrong == 0


def test_run_of_the_earlier_deck_is_refused():
    # its steps carried the split at SAE through VDD/2 too, ten numbers a line
    with pytest.raises(MarginError):
        parse((CASES / "tt_nominal.txt").read_text())


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / margin200.STEPS_FILE).write_text(sample_text(0.0173))
    assert main(["margin200.py", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["margin0_mv"] == pytest.approx(200.0)
    assert figures["margin1_mv"] == pytest.approx(350.0)
    assert figures["offset_mv"] == pytest.approx(17.3, abs=0.6)
    assert figures["net0_mv"] == pytest.approx(217.3, abs=0.6)
    assert figures["net1_mv"] == pytest.approx(332.7, abs=0.6)
    assert figures["dout_wrong"] == 0
    assert figures["dout_undecided"] == 0


# READS

def test_wrong_read_is_counted(tmp_path, capsys):
    reads = [read_line(0, 0.2, dout=1), read_line(1, 0.35)]
    (tmp_path / margin200.STEPS_FILE).write_text(sample_text(0.0173, reads=reads))
    assert main(["margin200.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figures_of(out)["dout_wrong"] == 1
    assert figures_of(out)["dout_undecided"] == 0
    assert "read of 0: DOUT gave 1" in out


@pytest.mark.parametrize("reads", [
    [read_line(0, 0.2), read_line(1, 0.35, latch=(0.5 * VDD, 0.5 * VDD))],
    [read_line(0, 0.2, latch=(0.3 * VDD, 0.0)), read_line(1, 0.35)],
    [read_line(0, 0.2), read_line(1, 0.35, pulse_end=9.6e-9, end=9.6e-9)],
])
def test_undecided_read_is_no_pass(reads):
    result = evaluate(parse(sample_text(0.0173, reads=reads)))
    assert result.dout_wrong == 1
    assert result.undecided == 1


# OFFSET NOT FOUND

def test_undecided_step_gives_no_offset(tmp_path, capsys):
    (tmp_path / margin200.STEPS_FILE).write_text(sample_text(0.0173, undecided_at=4))
    assert main(["margin200.py", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "no offset" in out and "undecided" in out
    assert "net0_mv" not in out and "offset_mv" not in out
    assert figures_of(out)["dout_wrong"] == 0


def test_offset_outside_range():
    result = evaluate(parse(sample_text(0.2)))
    assert result.offset is None and result.net0 is None and result.net1 is None
    assert "outside" in result.offset_error


# MISSING OR GARBLED INPUT

def test_missing_file(tmp_path, capsys):
    assert main(["margin200.py", str(tmp_path)]) == 1
    assert "margin0_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("read1", "read_1", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fight")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("read0")),
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("3.29e-09", "3.29e-0x", 1),
    lambda text: text.replace("3.29e-09", "3.29e-09 3.5e-09", 1),
    lambda text: text + "step 0 0.8\n",
    lambda text: text.replace("range -0.12 0.12 8", "range 0.12 -0.12 8"),
    lambda text: text + "fight 0.2 2000\n",
    lambda text: text.replace("range -0.12 0.12 8\n", "") + "range -0.12 0.12 8\n",
    lambda text: text.replace(f"read0 {VDD}", "read0 0.0", 1),
    lambda text: "",
])
def test_garbled(damage):
    with pytest.raises(MarginError):
        parse(damage(sample_text(0.0173)))


# SEARCH STEP DECISIONS
# A step stops once the latch has decided, before DOUT moves.

@pytest.mark.parametrize("outn, outp, value", [(0.45, 0.80, 1), (0.80, 0.45, 0), (0.0, VDD, 1), (VDD, 0.0, 0)])
def test_step_decided_by_the_latch(outn, outp, value):
    step = margin200.Step(0, 0.83, 3.3e-9, 0.01, 5e-9, 0.0 if value else VDD, outn, outp)
    assert margin200.step_decision(step, VDD) == value


@pytest.mark.parametrize("outn, outp, dout", [(0.60, 0.80, VDD), (0.45, 0.70, 0.0), (0.80, 0.60, 0.0),
                                              (0.3 * VDD, 0.3 * VDD, VDD)])
def test_step_undecided(outn, outp, dout):
    step = margin200.Step(0, 0.83, 3.3e-9, 0.01, 5e-9, dout, outn, outp)
    with pytest.raises(margin200.OffsetError):
        margin200.step_decision(step, VDD)


def test_search_on_latch_decisions():
    # every step stopped with the losing output at 0.45 V and DOUT still where it started
    lines = []
    for line in sample_text(0.0173).splitlines():
        words = line.split()
        if words[0] == "step":
            one = float(words[6]) > VDD / 2
            words[6:9] = ["0.0", "0.45", "0.8"] if one else [str(VDD), "0.8", "0.45"]
        lines.append(" ".join(words))
    result = evaluate(parse("\n".join(lines)))
    assert result.offset == pytest.approx(0.0173, abs=result.resolution / 2 + 1e-9)


def test_captured_seed_of_the_six_step_deck(tmp_path, capsys):
    # seed 1 at ss of make margin200, 2026-12-23: margin 0 568.07, margin 1
    # 249.05 and offset -9.98 mV at SAE through 0.1 VDD, both reads right
    (tmp_path / margin200.STEPS_FILE).write_text((CASES / "ss_seed1.txt").read_text())
    assert main(["margin200.py", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["margin0_mv"] == pytest.approx(568.07)
    assert figures["margin1_mv"] == pytest.approx(249.05)
    assert figures["offset_mv"] == pytest.approx(-9.98)
    assert figures["resolution_mv"] == pytest.approx(1.96)
    assert figures["net0_mv"] == pytest.approx(558.08)
    assert figures["net1_mv"] == pytest.approx(259.03)
    assert figures["dout_wrong"] == 0 and figures["dout_undecided"] == 0
