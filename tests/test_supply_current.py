import numpy as np
import pytest

import pattern
import supply_current
from synthetic import NS, write_table
from waveform import MeasurementError

TEXT = "write 0 0000 ffff\nread 0\nwrite 1 ffff ffff\nread 1\n"


def pulsed_supply(cycles, peak_ua=100.0, inrush_ma=5.0):
    """i(vsupply) as ngspice gives it: 1 ns of peak_ua at each CLK edge, sampled every 10 ps
    there and every 5 ns elsewhere, and an inrush during the supply ramp before the first edge."""
    end = pattern.end_ns(cycles)
    points = {0.0: -inrush_ma * 1e-3, 40.0: -inrush_ma * 1e-3, 41.0: 0.0}
    points.update({float(t): 0.0 for t in np.arange(45, end + 1, 5.0)})
    for index in range(len(cycles)):
        edge = pattern.rising_edge_ns(index)
        for t in np.arange(edge + 0.01, edge + 0.995, 0.01):
            points[round(float(t), 3)] = -peak_ua * 1e-6
        points[edge + 1.0] = 0.0
    times = np.array(sorted(points))
    return times * NS, np.array([points[t] for t in sorted(points)])


def test_cycle_current_is_a_time_average_over_whole_cycles_only():
    cycles = pattern.parse(TEXT)
    time, current = pulsed_supply(cycles)
    start, stop = pattern.rising_edge_ns(0) * NS, pattern.end_ns(cycles) * NS
    # 100 uA for 1 ns of every 50 ns cycle
    assert supply_current.drawn(time, current, start, stop) * 1e6 == pytest.approx(2.0, rel=0.02)


def test_a_supply_that_takes_in_current_fails():
    time = np.linspace(0, 100 * NS, 11)
    with pytest.raises(MeasurementError):
        supply_current.drawn(time, np.full_like(time, 1e-6), 0, 100 * NS)


def test_main_cycles_and_standby(tmp_path, capsys):
    cycles = pattern.parse(TEXT)
    (tmp_path / "p.pat").write_text(TEXT)
    time, current = pulsed_supply(cycles)
    write_table(tmp_path / "supply.dat", time, {"i(vsupply)": current})
    assert supply_current.main(["--data", str(tmp_path / "supply.dat"), "cycles", str(tmp_path / "p.pat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_ua"]) == pytest.approx(2.0, rel=0.02)

    # 7.585 nA over 256 bits
    time = np.linspace(0, 300 * NS, 31)
    write_table(tmp_path / "leak.dat", time, {"i(vsupply)": np.full_like(time, -7.585e-9)})
    options = ["standby", "--from-ns", "150", "--to-ns", "300", "--bits", "256"]
    assert supply_current.main(["--data", str(tmp_path / "leak.dat"), *options]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["leak_na_per_bit"]) == pytest.approx(0.029629, abs=1e-6)


def test_main_fails_and_prints_nothing_on_bad_input(tmp_path, capsys):
    time = np.linspace(0, 300 * NS, 31)
    write_table(tmp_path / "leak.dat", time, {"i(vsupply)": np.full_like(time, -7.585e-9)})
    write_table(tmp_path / "other.dat", time, {"i(vuser)": np.full_like(time, -7.585e-9)})
    cases = [
        ["--data", str(tmp_path / "leak.dat"), "standby", "--from-ns", "150", "--to-ns", "400", "--bits", "256"],
        ["--data", str(tmp_path / "leak.dat"), "standby", "--from-ns", "150", "--to-ns", "300", "--bits", "0"],
        ["--data", str(tmp_path / "other.dat"), "standby", "--from-ns", "150", "--to-ns", "300", "--bits", "256"],
        ["--data", str(tmp_path / "missing.dat"), "standby", "--from-ns", "150", "--to-ns", "300", "--bits", "256"],
    ]
    for argv in cases:
        assert supply_current.main(argv) == 1
        assert capsys.readouterr().out == ""


def standby_run(current_ua=35.5, low=(), drift=0.0, wander=None):
    """i(vsupply), VDD and DOUT of a macro at rest, sampled every 1 ns over 300 ns.

    The current falls linearly by drift (a share of it) over the run, and the DOUT
    bits in low sit at 0 V, the others at VDD. wander moves DOUT0 to VDD/2 at 200 ns."""
    time = np.arange(0, 301) * NS
    current = current_ua * 1e-6 * (1 + drift * (0.5 - time / time[-1]))
    vectors = {"i(vsupply)": -current, "v(vdd)": np.full_like(time, 1.32)}
    for bit in range(16):
        vectors[f"v(dout{bit})"] = np.full_like(time, 0.0 if bit in low else 1.32)
    if wander is not None:
        vectors["v(dout0)"] = np.where(time >= 200 * NS, 0.66, vectors["v(dout0)"])
    return time, vectors


def test_idle_current_and_the_outputs_held_low():
    time, vectors = standby_run(35.5, low=range(16))
    current, low = supply_current.idle(time, vectors, 100 * NS, 300 * NS)
    assert current * 1e6 == pytest.approx(35.5, rel=1e-6)
    assert low == 16
    time, vectors = standby_run(2.0, low=(3, 9))
    current, low = supply_current.idle(time, vectors, 100 * NS, 300 * NS)
    assert current * 1e6 == pytest.approx(2.0, rel=1e-6)
    assert low == 2


def test_idle_refuses_a_current_still_moving_and_an_output_between_rails():
    # 6% over the run is 2% between the halves of the window, 0.5% is 0.17%
    time, vectors = standby_run(35.5, drift=0.06)
    with pytest.raises(MeasurementError):
        supply_current.idle(time, vectors, 100 * NS, 300 * NS)
    time, vectors = standby_run(35.5, drift=0.005)
    assert supply_current.idle(time, vectors, 100 * NS, 300 * NS)[0] * 1e6 == pytest.approx(35.5, rel=0.01)
    time, vectors = standby_run(35.5, wander=True)
    with pytest.raises(MeasurementError):
        supply_current.idle(time, vectors, 100 * NS, 300 * NS)


def test_main_idle(tmp_path, capsys):
    time, vectors = standby_run(35.5, low=range(8))
    write_table(tmp_path / "supply.dat", time, vectors)
    options = ["idle", "--from-ns", "100", "--to-ns", "300"]
    assert supply_current.main(["--data", str(tmp_path / "supply.dat"), *options]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["standby_ua"]) == pytest.approx(35.5, abs=1e-4)
    assert printed["dout_low"] == "8"

    # a file without the DOUT vectors, a window past the run, and a supply that takes in current
    del vectors["v(dout15)"]
    write_table(tmp_path / "short.dat", time, vectors)
    time, vectors = standby_run(-35.5)
    write_table(tmp_path / "backwards.dat", time, vectors)
    cases = [
        ["--data", str(tmp_path / "short.dat"), *options],
        ["--data", str(tmp_path / "supply.dat"), "idle", "--from-ns", "100", "--to-ns", "400"],
        ["--data", str(tmp_path / "backwards.dat"), *options],
        ["--data", str(tmp_path / "missing.dat"), *options],
    ]
    for argv in cases:
        assert supply_current.main(argv) == 1
        assert capsys.readouterr().out == ""
