import shutil
from pathlib import Path

import pytest

import bist_flow

CASES = Path(__file__).resolve().parent / "cases" / "bist_flow"


def text(name):
    return (CASES / name).read_text()


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    blocks = {
        "slow": f"corner slow setup\nGroup Slack\n-----\nclk {slow_setup}\n\ncorner slow hold\nGroup Slack\n-----\nclk {slow_hold}\n",
        "fast": f"corner fast setup\nGroup Slack\n-----\nclk {fast_setup}\n\ncorner fast hold\nGroup Slack\n-----\nclk {fast_hold}\n",
    }
    order = ("fast", "slow") if fast_first else ("slow", "fast")
    return "\n".join(blocks[corner] for corner in order)


def final_report(setup, hold):
    return (f"finish report_checks -path_delay min\n-----\n   {hold:.2f}   slack (MET)\n"
            f"finish report_checks -path_delay max\n-----\n   {setup:.2f}   slack (MET)\n")


def test_corner_report_of_the_flow():
    slacks = bist_flow.corner_slacks(text("6_finish_corners.rpt"))
    assert slacks == {("slow", "setup"): 3.3994, ("slow", "hold"): 2.2897,
                      ("fast", "setup"): 9.1252, ("fast", "hold"): 0.1733}
    worst, _ = bist_flow.worst_slacks(text("6_finish_corners.rpt"), text("6_finish.rpt"))
    assert worst == {"setup": 3.3994, "hold": 0.1733}


@pytest.mark.parametrize("fast_first", [False, True])
@pytest.mark.parametrize("values, setup, hold", [
    ((1.5, 0.8, 4.0, 0.2), 1.5, 0.2),     # slow worse in setup, fast in hold
    ((4.0, 0.2, 1.5, 0.8), 1.5, 0.2),     # fast worse in setup, slow in hold
    ((-0.3, 0.5, 2.0, -0.1), -0.3, -0.1),  # negative slack stays negative
])
def test_worst_of_slow_and_fast_in_both_orders(values, setup, hold, fast_first):
    corners = corner_report(*values, fast_first=fast_first)
    worst, slacks = bist_flow.worst_slacks(corners, final_report(setup, hold))
    assert worst == {"setup": setup, "hold": hold}
    assert slacks[("slow", "setup")] == values[0]
    assert slacks[("fast", "hold")] == values[3]


def test_several_path_groups_give_their_worst():
    corners = corner_report(3.0, 1.0, 5.0, 0.4).replace("clk 3.0\n", "clk 3.0\nasync -1.25\n")
    assert bist_flow.corner_slacks(corners)[("slow", "setup")] == -1.25


def test_final_report_that_disagrees_fails():
    with pytest.raises(bist_flow.ReportError):
        bist_flow.worst_slacks(corner_report(1.5, 0.8, 4.0, 0.2), final_report(1.5, 0.3))
    with pytest.raises(bist_flow.ReportError):
        bist_flow.worst_slacks(corner_report(1.5, 0.8, 4.0, 0.2), final_report(4.0, 0.2))


@pytest.mark.parametrize("old, new", [
    ("corner fast hold\n", "corner fast\n"),
    ("clk                                     0.1733", "clk                                     nan"),
    ("clk                                     0.1733", "clk                                     0.17 ns"),
    ("clk                                     9.1252", "clk                                     9,1252"),
    ("corner slow setup", "corner typical setup"),
    ("corner fast hold\n", "corner fast setup\n"),
])
def test_garbled_corner_report_fails(old, new):
    report = text("6_finish_corners.rpt")
    assert old in report
    with pytest.raises(bist_flow.ReportError):
        bist_flow.corner_slacks(report.replace(old, new, 1))


def test_final_report_without_a_worst_path_fails():
    report = text("6_finish.rpt").replace("0.17   slack (MET)", "0.17   slack")
    with pytest.raises(bist_flow.ReportError):
        bist_flow.final_worst(report)


def test_route_violations_counted_from_the_report():
    assert bist_flow.route_violations(text("5_route_drc.rpt"), text("5_2_route.log")) == 2
    clean_log = text("5_2_route.log").replace("violations = 2.", "violations = 0.")
    assert bist_flow.route_violations("", clean_log) == 0


@pytest.mark.parametrize("log", [
    "[INFO DRT-0199]   Number of violations = 2.\n",                 # router did not finish
    "[INFO DRT-0198] Complete detail routing.\n",                      # no count
    "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_report_without_a_finished_router_or_agreeing_count_fails(log):
    with pytest.raises(bist_flow.ReportError):
        bist_flow.route_violations(text("5_route_drc.rpt"), log)


def test_electrical_violations():
    assert bist_flow.electrical_violations(text("6_finish.rpt")) == {"slew": 0, "cap": 2, "fanout": 0}
    with pytest.raises(bist_flow.ReportError):
        bist_flow.electrical_violations(text("6_finish.rpt").replace("max slew violation count 0", ""))


def test_cell_count():
    assert bist_flow.synthesised_cells(text("synth_stat.txt")) == 209
    with pytest.raises(bist_flow.ReportError):
        bist_flow.synthesised_cells("=== march_bist ===\n")


def flow_folder(root):
    reports = root.joinpath("reports", *bist_flow.DESIGN)
    logs = root.joinpath("logs", *bist_flow.DESIGN)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("6_finish_corners.rpt", "6_finish.rpt", "5_route_drc.rpt", "synth_stat.txt"):
        shutil.copy(CASES / name, reports / name)
    shutil.copy(CASES / "5_2_route.log", logs / "5_2_route.log")
    return reports


def test_main_reads_a_finished_run(tmp_path, capsys):
    flow_folder(tmp_path)
    assert bist_flow.main(["--reports-only", "--work", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["setup_slack_ns"] == "3.3994"
    assert figures["hold_slack_ns"] == "0.1733"
    assert figures["route_violations"] == "2"
    assert figures["hold_slack_slow_ns"] == "2.2897"
    assert figures["max_cap_violations"] == "2"


@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "6_finish.rpt", "5_route_drc.rpt", "synth_stat.txt"])
def test_main_fails_on_a_missing_report(name, tmp_path, capsys):
    reports = flow_folder(tmp_path)
    (reports / name).unlink()
    assert bist_flow.main(["--reports-only", "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_garbled_report(tmp_path, capsys):
    reports = flow_folder(tmp_path)
    (reports / "6_finish_corners.rpt").write_text("corner slow setup\nclk 3.4\nsegmentation fault\n")
    assert bist_flow.main(["--reports-only", "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_flow_that_fails_or_is_missing_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert bist_flow.main(["--work", str(tmp_path / "work")]) == 1
    monkeypatch.delenv("FLOW_HOME")
    assert bist_flow.main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
