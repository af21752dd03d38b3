from pathlib import Path

import numpy as np
import pytest

from waveform import (MeasurementError, average, crossing, crossings, edge_delays, excursion, read_table,
                      read_wrdata, settled, threshold_voltage, value_at)

VDD = 1.2


def ramp_wave(time, edges, slew):
    """0/VDD wave with a 0-100% ramp at each (start, edge) or (start, edge, own slew)."""
    level = 0.0
    points_t, points_v = [time[0]], [0.0]
    for item in edges:
        start, edge = item[0], item[1]
        length = item[2] if len(item) > 2 else slew
        target = VDD if edge == "rise" else 0.0
        points_t += [start, start + length]
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


# CROSSINGS

def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 10001)
    value = ramp_wave(time, [(2e-9, "rise"), (6e-9, "fall")], 1e-9)
    assert crossing(time, value, VDD / 2, "rise") == pytest.approx(2.5e-9, abs=1e-12)
    assert crossing(time, value, VDD / 2, "fall") == pytest.approx(6.5e-9, abs=1e-12)
    assert crossing(time, value, 0.3 * VDD, "fall", after=3e-9) == pytest.approx(6.7e-9, abs=1e-12)


def test_crossing_directions():
    time = np.linspace(0, 10e-9, 1001)
    value = ramp_wave(time, [(2e-9, "rise"), (6e-9, "fall")], 1e-9)
    at, direction = crossings(time, value, VDD / 2)
    assert list(direction) == [1, -1]
    assert at[0] < at[1]


def test_crossing_missing_edge_fails():
    time = np.linspace(0, 10e-9, 101)
    value = ramp_wave(time, [(2e-9, "rise")], 1e-9)
    with pytest.raises(MeasurementError):
        crossing(time, value, VDD / 2, "fall")
    with pytest.raises(MeasurementError):
        crossing(time, value, VDD / 2, "up")


def test_crossing_rejects_garbled_waveform():
    time = np.linspace(0, 1e-9, 11)
    value = np.full(11, np.nan)
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)
    with pytest.raises(MeasurementError):
        crossings(time, value[:5], 0.5)


# EDGE DELAYS

def test_inverting_delays_with_unequal_edges():
    time = np.linspace(0, 40e-9, 40001)
    stimulus = ramp_wave(time, [(2e-9, "rise"), (22e-9, "fall")], 0.1e-9)
    # falls 300 ps after the rising input with a 0.5 ns ramp, rises 900 ps after the falling one with 1 ns
    response = VDD - ramp_wave(time, [(2.1e-9, "rise", 0.5e-9), (22.45e-9, "fall", 1.0e-9)], 0)
    result = {edge: (delay, slew) for edge, delay, slew in edge_delays(time, stimulus, response, 0, VDD)}
    assert result["fall"][0] == pytest.approx(0.3e-9, abs=2e-12)
    assert result["rise"][0] == pytest.approx(0.9e-9, abs=2e-12)
    assert result["fall"][1] == pytest.approx(0.6 * 0.5e-9, abs=2e-12)
    assert result["rise"][1] == pytest.approx(0.6 * 1.0e-9, abs=2e-12)


def test_non_inverting_edges_keep_their_names():
    time = np.linspace(0, 40e-9, 40001)
    stimulus = ramp_wave(time, [(2e-9, "rise"), (22e-9, "fall")], 0.1e-9)
    response = ramp_wave(time, [(2.45e-9, "rise"), (22.25e-9, "fall")], 0.2e-9)
    result = {edge: delay for edge, delay, _ in edge_delays(time, stimulus, response, 0, VDD)}
    assert result["rise"] == pytest.approx(0.5e-9, abs=2e-12)
    assert result["fall"] == pytest.approx(0.3e-9, abs=2e-12)


def test_response_that_never_moves_fails():
    time = np.linspace(0, 40e-9, 4001)
    stimulus = ramp_wave(time, [(2e-9, "rise"), (22e-9, "fall")], 0.1e-9)
    with pytest.raises(MeasurementError):
        edge_delays(time, stimulus, np.zeros_like(time), 0, VDD)


def test_response_that_does_not_finish_fails():
    time = np.linspace(0, 40e-9, 4001)
    stimulus = ramp_wave(time, [(2e-9, "rise"), (22e-9, "fall")], 0.1e-9)
    # crosses the midpoint before the next input edge but reaches 80% only after it
    response = ramp_wave(time, [(19e-9, "rise", 4e-9)], 0)
    with pytest.raises(MeasurementError):
        edge_delays(time, stimulus, response, 0, VDD)


# THRESHOLD

def test_threshold_of_an_exponential_device():
    vgs = np.arange(0, 1.2001, 0.02)
    # 1 uA at 0.55 V, 80 mV a decade
    current = 1e-6 * 10 ** ((vgs - 0.55) / 0.08)
    assert threshold_voltage(vgs, current, 1e-6) == pytest.approx(0.55, abs=1e-6)
    assert threshold_voltage(vgs, current, 1e-7) == pytest.approx(0.47, abs=1e-6)
    assert threshold_voltage(vgs, -current, 1e-7) == pytest.approx(0.47, abs=1e-6)


def test_threshold_outside_the_sweep_fails():
    vgs = np.arange(0, 1.2001, 0.02)
    current = 1e-12 * np.ones_like(vgs)
    with pytest.raises(MeasurementError):
        threshold_voltage(vgs, current, 1e-7)
    with pytest.raises(MeasurementError):
        threshold_voltage(vgs[::-1], current, 1e-13)


# WRDATA

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" 0 1 0 5\n 1 2 1 6\n 2 3 2 7\n")
    sweep, values = read_wrdata(path, ["a", "b"])
    assert list(sweep) == [0, 1, 2]
    assert list(values["a"]) == [1, 2, 3]
    assert list(values["b"]) == [5, 6, 7]


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" 0 1 0\n 1 2 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])
    path.write_text(" 0 1 0 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "missing.dat", ["a"])
    path.write_text(" 0 1 0 5\n 1 2 9 6\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


# NAMED TABLES

CASES = Path(__file__).resolve().parent / "cases"


def test_read_table_by_name_in_any_order():
    sweep, values = read_table(CASES / "wrdata_named.dat", ["i(vsupply)", "v(xdut.sae)", "V(CLK)"])
    assert list(sweep) == pytest.approx([0, 1e-9, 2.5e-9, 4e-9])
    assert list(values["v(xdut.sae)"]) == pytest.approx([0, 0.1, 1.1, 1.2])
    assert list(values["V(CLK)"]) == pytest.approx([0, 1.2, 1.2, 0])
    assert values["i(vsupply)"][1] == pytest.approx(-2.5e-5)


def test_read_table_of_a_frequency_sweep():
    sweep, values = read_table(CASES / "wrdata_spectrum.dat", ["inoise_spectrum"], sweep="frequency")
    assert list(sweep) == pytest.approx([1e3, 1e6, 1e9])
    assert list(values["inoise_spectrum"]) == pytest.approx([2e-8, 1e-8, 1e-8])
    with pytest.raises(MeasurementError):
        read_table(CASES / "wrdata_spectrum.dat", ["inoise_spectrum"])
    with pytest.raises(MeasurementError):
        read_table(CASES / "wrdata_named.dat", ["v(clk)"], sweep="frequency")


def test_read_table_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(CASES / "wrdata_named.dat", ["v(dout0)"])
    for case in ("wrdata_pairs.dat", "wrdata_short_row.dat", "wrdata_backwards.dat", "wrdata_text.dat", "wrdata_nan.dat",
                 "wrdata_twice.dat"):
        with pytest.raises(MeasurementError):
            read_table(CASES / case, ["v(clk)"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "missing.dat", ["v(clk)"])


# REDUCTIONS

def test_value_at_interpolates_and_refuses_outside_the_sweep():
    time = np.array([0, 1e-9, 3e-9])
    value = np.array([0.0, 1.0, 0.0])
    assert value_at(time, value, 2e-9) == pytest.approx(0.5)
    assert value_at(time, value, 3e-9 + 1e-16) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        value_at(time, value, 4e-9)


def test_average_weights_uneven_steps_by_time():
    # 1 for 1 ns in two samples, then 3 for 3 ns in one step: mean (1 + 9) / 4
    time = np.array([0, 0.5e-9, 1e-9, 1e-9 + 1e-15, 4e-9])
    value = np.array([1.0, 1.0, 1.0, 3.0, 3.0])
    assert average(time, value, 0, 4e-9) == pytest.approx(2.5, rel=1e-5)
    assert average(time, value, 2e-9, 4e-9) == pytest.approx(3.0)
    assert average(time, -value, 0, 1e-9) == pytest.approx(-1.0)
    with pytest.raises(MeasurementError):
        average(time, value, 3e-9, 2e-9)
    with pytest.raises(MeasurementError):
        average(time, value, 0, 5e-9)


def test_excursion_is_taken_either_way_from_the_start():
    time = np.linspace(0, 10e-9, 101)
    rise = np.interp(time, [0, 2e-9, 3e-9, 4e-9, 10e-9], [0.1, 0.1, 0.35, 0.1, 0.1])
    fall = np.interp(time, [0, 2e-9, 3e-9, 4e-9, 10e-9], [1.2, 1.2, 0.8, 1.2, 1.2])
    assert excursion(time, rise, 1e-9, 8e-9) == pytest.approx(0.25)
    assert excursion(time, fall, 1e-9, 8e-9) == pytest.approx(0.4)
    # a node that starts inside its disturbance counts from where it stands
    assert excursion(time, rise, 3e-9, 8e-9) == pytest.approx(0.25)
    assert excursion(time, rise, 5e-9, 8e-9) == 0


def test_settled_level_and_a_level_still_moving():
    time = np.linspace(0, 100e-9, 1001)
    charging = 1.2 - 0.24 * np.exp(-time / 10e-9)
    assert settled(time, charging, 80e-9, 90e-9, 1e-3) == pytest.approx(1.2, abs=1e-4)
    with pytest.raises(MeasurementError):
        settled(time, charging, 0, 10e-9, 1e-3)
