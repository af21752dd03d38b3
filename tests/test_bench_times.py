import os

import pytest

from bench_times import run_times, table


def make_run(root, bench, corner, seconds):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_times_and_the_longest_run_in_either_order(tmp_path):
    make_run(tmp_path, "checkerboard", "tt", 900)
    make_run(tmp_path, "checkerboard", "ss", 1200)
    make_run(tmp_path, "vref", "ss", 60)
    make_run(tmp_path, "vref", "tt", 90)
    times = run_times(tmp_path)
    assert times["checkerboard"] == {"ss": 1200, "tt": 900}
    text = table(times)
    assert "| checkerboard | 2 | 1200 (ss) | 2100 |" in text
    assert "| vref | 2 | 90 (tt) | 150 |" in text
    assert text.index("checkerboard") < text.index("vref")


def test_missing_or_broken_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        run_times(tmp_path)
    make_run(tmp_path, "vref", "tt", 90)
    (tmp_path / "vref" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        run_times(tmp_path)
    make_run(tmp_path, "disturb", "tt", -5)
    (tmp_path / "vref" / "tt" / "run.log").write_text("")
    os.utime(tmp_path / "vref" / "tt" / "run.log", (2000, 2000))
    with pytest.raises(ValueError):
        run_times(tmp_path)
