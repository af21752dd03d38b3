import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sram16x16.sv"
BENCH = ROOT / "tests" / "cases" / "model_timing_tb.sv"



def run(tmp_path, scenario, **parameters):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    binary = tmp_path / "model.vvp"
    overrides = [f"-Pmodel_timing_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(binary), str(MODEL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+{scenario}"], check=True,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert "done" in lines
    after = lines[lines.index("scenario") + 1:lines.index("done")]
    changes = [line.split()[1:] for line in after if line.startswith("dout ")]
    messages = [line for line in after if line.startswith("sram16x16 model:")]
    return [(float(time), word) for time, word in changes], messages


def test_good_read_holds_then_settles_at_the_sum_of_the_stages(tmp_path):
    changes, messages = run(tmp_path, "good")
    assert messages == []
    assert changes == [(1.35, "xxxx"), (5.842, "5a5a")]


def test_access_follows_each_stage_parameter(tmp_path):
    changes, _ = run(tmp_path, "good", T_CLK_RVG_NS=3.0)
    assert changes[-1] == (pytest.approx(6.889), "5a5a")


@pytest.mark.parametrize("scenario, reason", [
    ("addr_setup", "CEN, WE or ADDR broke its setup"),
    ("addr_hold", "input changed inside the hold window"),
    ("din_setup_write", "DIN broke its setup"),
    ("short_high", "CLK high phase too short"),
    ("tm_active", "TM changed while CEN was low"),
])
def test_a_broken_window_leaves_dout_unknown(tmp_path, scenario, reason):
    changes, messages = run(tmp_path, scenario)
    assert len(messages) == 1 and messages[0].endswith(reason)
    assert changes and changes[-1][1] == "xxxx"


def test_write_with_late_data_leaves_the_word_unknown(tmp_path):
    changes, _ = run(tmp_path, "din_setup_write")
    assert all(word == "xxxx" for _, word in changes)


def test_a_zero_above_vref_reads_as_one(tmp_path):
    # word 3 holds 5a5a; with RBL0 above VREF (830.4 mV) every 0 reads as 1
    changes, _ = run(tmp_path, "good", RBL0_MV=840.0, OFFSET_SIGMA_MV=0.0)
    assert changes[-1][1] == "ffff"


def test_offset_turns_only_bits_with_margin_under_it(tmp_path):
    # 4 mV of 0 margin against an 8.35 mV sigma: some zeros, never the ones, read wrong
    changes, _ = run(tmp_path, "good", RBL0_MV=826.4, OFFSET_SIGMA_MV=8.35)
    word = int(changes[-1][1], 16)
    assert word & 0x5a5a == 0x5a5a
    assert word != 0x5a5a
    assert word != 0xffff
