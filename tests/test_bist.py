from pathlib import Path

import pytest

import bist

CASES = Path(__file__).resolve().parent / "cases" / "bist"


def good():
    return (CASES / "good.log").read_text()


def test_good_log():
    result = bist.parse(good())
    assert result["figures"] == {"test_cycles": 641, "failures": 0, "reset_unknowns": 0,
                                 "faults_injected": 3, "faults_flagged": 2}
    assert result["flagged"] == ["stuck0_w5b3", "transition_up_w9b6"]
    assert result["missed"] == ["force0_up_w6b4_w6b5"]
    assert result["details"] == []


def test_failing_log_keeps_the_counts_of_the_summary():
    result = bist.parse((CASES / "failing.log").read_text())
    assert result["figures"]["failures"] == 37
    assert result["figures"]["reset_unknowns"] == 4
    assert result["figures"]["faults_flagged"] == 1
    assert result["missed"] == ["stuck1_w5b3", "force1_up_w6b4_w6b6"]
    assert len(result["details"]) == 2


def test_main_prints_figures_and_missed_faults(capsys):
    assert bist.main(["--log", str(CASES / "failing.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["failures"] == "37"
    assert figures["reset_unknowns"] == "4"
    assert figures["faults_injected"] == "3"
    assert figures["faults_flagged"] == "1"
    # 641 cycles of 20 ns
    assert figures["test_us"] == "12.82"
    missed = [line for line in lines if "=" not in line and line.startswith("missed")]
    assert missed == ["missed fault: stuck1_w5b3", "missed fault: force1_up_w6b4_w6b6"]


@pytest.mark.parametrize("old, new", [
    ("march: end\n", ""),
    ("march: failures 0\n", ""),
    ("march: failures 0\n", "march: failures 0\nmarch: failures 0\n"),
    ("march: failures 0", "march: failures none"),
    ("march: reset_unknowns 0", "march: reset_unknowns -1"),
    ("march: faults_flagged 2", "march: faults_flagged 3"),
    ("march: faults_injected 3", "march: faults_injected 4"),
    ("march: fault missed force0_up_w6b4_w6b5", "march: fault lost force0_up_w6b4_w6b5"),
    ("march: test_cycles 641", "march: test cycles 641"),
    ("march: failures 0", "march: failures 2"),
    ("march: end\n", "march: end\nmarch: failures 0\n"),
])
def test_garbled_log_fails(old, new, tmp_path, capsys):
    text = good()
    assert old in text
    with pytest.raises(bist.LogError):
        bist.parse(text.replace(old, new, 1))
    (tmp_path / "bad.log").write_text(text.replace(old, new, 1))
    assert bist.main(["--log", str(tmp_path / "bad.log")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_log_fails(tmp_path):
    assert bist.main(["--log", str(tmp_path / "absent.log")]) == 1


def fake_project(root, bench):
    for source in bist.SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text("")
    (root / "benches" / "march_bist_tb.sv").write_text(bench)


# a missing semicolon, $fatal, and a bench that stops before its end
@pytest.mark.parametrize("bench", [
    "module march_bist_tb; initial begin $display(\"march: end\") end endmodule\n",
    "module march_bist_tb; initial begin $display(\"march: failures 0\"); $fatal(1, \"crash\"); end endmodule\n",
    "module march_bist_tb; initial begin $display(\"march: failures 0\"); $finish; end endmodule\n",
])
def test_compile_error_crash_or_short_log_fails(bench, tmp_path, monkeypatch, capsys):
    fake_project(tmp_path / "project", bench)
    monkeypatch.setattr(bist, "ROOT", tmp_path / "project")
    assert bist.main(["--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bist.main(["--out", str(tmp_path / "run")]) == 1
