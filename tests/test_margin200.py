from pathlib import Path

import pytest

import margin200
from margin200 import MarginError, evaluate, main, parse

CASES = Path(__file__).parent / "cases" / "margin200"
VDD = 1.08
VREF = 0.93


def read_line(bit, margin, vdd=VDD, dout=None, latch=None, pulse_end=9.0e-9, end=9.6e-9):
    """A read as the deck writes it, with VREF at VREF and RBL the margin away on the bit's side."""
    rbl = VREF - margin if bit == 0 else VREF + margin
    value = bit if dout is None else dout
    dout_v = vdd * value
    outn, outp = (0.0, vdd) if value else (vdd, 0.0)
    if latch is not None:
        outn, outp = latch
    return (f"read{bit} {vdd} 3.3e-09 0.87 {rbl - 0.02} 3.55e-09 {VREF} {rbl} {pulse_end} {end} "
            f"{dout_v} {outn} {outp}")


def sample_text(threshold, drift=-0.035, margin0=0.2, margin1=0.35, steps=8, low=-0.12, high=0.12,
                miss=0.0004, vdd=VDD, reads=None, undecided_at=None):
    """A search on a comparator that decides 1 above the threshold at SAE through 0.1 VDD, and
    whose splits at the sense instant lie the drift away from those."""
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
        lines.append(f"step {target} 0.83 3.29e-09 {split} {5e-9 + 1e-10 * index} {dout} {outn} {outp} "
                     f"3.52e-09 {split + drift}")
        if decided:
            high = min(high, split)
        else:
            low = max(low, split)
    return "\n".join(lines) + "\n"


def figures_of(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


# KNOWN ANSWERS

@pytest.mark.parametrize("threshold, drift", [(0.0173, -0.035), (0.05, -0.01), (-0.0632, -0.041)])
def test_margins_less_offset(threshold, drift):
    result = evaluate(parse(sample_text(threshold, drift)))
    assert result.margin0 == pytest.approx(0.2, abs=1e-9)
    assert result.margin1 == pytest.approx(0.35, abs=1e-9)
    assert result.resolution < 2e-3
    assert result.offset == pytest.approx(threshold + drift, abs=result.resolution / 2 + 1e-9)
    assert result.offset_edge == pytest.approx(threshold, abs=1e-3)
    # a 0 needs RBL below VREF by the offset's negative, a 1 above it by the offset
    assert result.net0 == pytest.approx(0.2 + threshold + drift, abs=1e-3)
    assert result.net1 == pytest.approx(0.35 - threshold - drift, abs=1e-3)
    assert result.dout_wrong == 0


def test_captured_run():
    # tt without mismatch: at the sense instant the last 1 is at -96.064 mV and the last 0
    # at -96.761 mV; at SAE through 0.1 VDD they are at -64.080 and -64.778 mV
    result = evaluate(parse((CASES / "tt_nominal.txt").read_text()))
    assert result.margin0 == pytest.approx(0.387626, abs=1e-6)
    assert result.margin1 == pytest.approx(0.462249, abs=1e-6)
    assert result.offset == pytest.approx(-0.0964125, abs=1e-6)
    assert result.resolution == pytest.approx(0.000697, abs=1e-6)
    assert result.offset_edge == pytest.approx(-0.06442885, abs=1e-6)
    assert result.net0 == pytest.approx(0.2912135, abs=1e-6)
    assert result.net1 == pytest.approx(0.5586615, abs=1e-6)
    assert result.read_errors == []


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / margin200.STEPS_FILE).write_text(sample_text(0.0173))
    assert main(["margin200.py", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["margin0_mv"] == pytest.approx(200.0)
    assert figures["margin1_mv"] == pytest.approx(350.0)
    assert figures["offset_mv"] == pytest.approx(-17.7, abs=0.6)
    assert figures["net0_mv"] == pytest.approx(182.3, abs=0.6)
    assert figures["net1_mv"] == pytest.approx(367.7, abs=0.6)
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


def test_order_lost_at_the_sense_instant():
    # the third step's split at the sense instant is moved above a later 1
    lines = sample_text(0.0173).splitlines()
    step_lines = [index for index, line in enumerate(lines) if line.startswith("step")]
    words = lines[step_lines[1]].split()
    assert float(words[6]) == pytest.approx(VDD)  # the second step decides 1
    zero = next(index for index in step_lines if float(lines[index].split()[6]) == 0.0)
    words = lines[zero].split()
    words[10] = "0.5"
    lines[zero] = " ".join(words)
    result = evaluate(parse("\n".join(lines)))
    assert result.offset is None
    assert "lies above a 1" in result.offset_error


# MISSING OR GARBLED INPUT

def test_missing_file(tmp_path, capsys):
    assert main(["margin200.py", str(tmp_path)]) == 1
    assert "margin0_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("read1", "read_1", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fight")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("read0")),
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("3.52e-09", "3.52e-0x", 1),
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
    assert result.offset_edge == pytest.approx(0.0173, abs=1e-3)
    assert result.offset == pytest.approx(0.0173 - 0.035, abs=result.resolution / 2 + 1e-9)
