"""Edge, delay and threshold measurements on sampled waveforms."""

from pathlib import Path

import numpy as np


ROUNDING_S = 1e-15


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written as (time, value) column pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    sweep = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], sweep):
            raise MeasurementError(f"{path}: column {column} has another sweep")
    return sweep, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_table(path, names, sweep="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the sweep (named in the header's first column) and the vectors asked
    for, by their names in the header."""
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not header or header[0] != sweep:
        raise MeasurementError(f"{path}: no header of vector names starting with {sweep}")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: {sweep} does not rise through the file")
    vectors = {}
    for name in names:
        columns = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if len(columns) != 1:
            raise MeasurementError(f"{path}: {len(columns)} columns named {name}")
        vectors[name] = data[:, columns[0]]
    return data[:, 0], vectors


def _inside(time, at):
    # times given in ns and scaled miss the sweep's own end points by rounding
    if time[0] - ROUNDING_S <= at <= time[-1] + ROUNDING_S:
        return min(max(at, time[0]), time[-1])
    raise MeasurementError(f"{at:g} s lies outside the sweep {time[0]:g} to {time[-1]:g} s")


def value_at(time, value, at):
    """Linear interpolation of value at one instant inside the sweep."""
    return float(np.interp(_inside(time, at), time, value))


def window(time, value, start, stop):
    """Samples of value from start to stop, with both ends interpolated."""
    start, stop = _inside(time, start), _inside(time, stop)
    if not start < stop:
        raise MeasurementError(f"empty window from {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[value_at(time, value, start)], value[inside], [value_at(time, value, stop)]])
    return times, values


def average(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal, for unevenly spaced samples."""
    times, values = window(time, value, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def excursion(time, value, start, stop):
    """Largest distance, either way, of value from where it stood at start."""
    _, values = window(time, value, start, stop)
    return float(np.max(np.abs(values - values[0])))


def settled(time, value, start, stop, tolerance):
    """Mean of value from start to stop, which must stay within tolerance from end to end."""
    _, values = window(time, value, start, stop)
    spread = float(np.max(values) - np.min(values))
    if spread > tolerance:
        raise MeasurementError(f"not settled between {start} and {stop}: moves by {spread:.4g}")
    return average(time, value, start, stop)


def crossings(time, value, level):
    """Times and directions (+1 rising, -1 falling) at which value crosses level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite value")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = np.where(v1 > v0, 1, -1)
    return at, direction


def crossing(time, value, level, edge, after=-np.inf):
    """First crossing of level in the given edge ('rise' or 'fall') after a time."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    at, direction = crossings(time, value, level)
    wanted = 1 if edge == "rise" else -1
    hits = at[(direction == wanted) & (at > after)]
    if hits.size == 0:
        raise MeasurementError(f"no {edge} through {level} after {after}")
    return float(hits[0])


def edge_delays(time, stimulus, response, low, high):
    """Delay and 20-80% transition of each response edge that follows a stimulus edge.

    Returns a list of (edge, delay, slew), edge being the response's direction.
    The response must move once for each stimulus edge, to a full swing."""
    middle = 0.5 * (low + high)
    swing = high - low
    input_times, _ = crossings(time, stimulus, middle)
    if input_times.size == 0:
        raise MeasurementError("stimulus never crosses its midpoint")
    output_times, output_directions = crossings(time, response, middle)
    results = []
    bounds = list(input_times[1:]) + [np.inf]
    for start, stop in zip(input_times, bounds):
        inside = (output_times > start) & (output_times < stop)
        if np.count_nonzero(inside) != 1:
            raise MeasurementError(
                f"response crosses its midpoint {np.count_nonzero(inside)} times after the edge at {start}")
        at = float(output_times[inside][0])
        edge = "rise" if output_directions[inside][0] > 0 else "fall"
        first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        begin = _last_crossing_before(time, response, low + first * swing, at, start)
        end = crossing(time, response, low + last * swing, edge, after=at)
        if end > stop:
            raise MeasurementError(f"response edge at {at} does not finish before the next stimulus edge")
        results.append((edge, at - start, end - begin))
    return results


def _last_crossing_before(time, value, level, before, after):
    at, _ = crossings(time, value, level)
    hits = at[(at <= before) & (at >= after)]
    if hits.size == 0:
        raise MeasurementError(f"no crossing of {level} between {after} and {before}")
    return float(hits[-1])


def threshold_voltage(vgs, current, target):
    """Gate voltage at which a monotonic current first reaches target, by log interpolation."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.shape != current.shape or vgs.size < 2:
        raise MeasurementError("vgs and current must be equal arrays of two or more points")
    if target <= 0:
        raise MeasurementError("target current must be positive")
    if not np.all(np.diff(vgs) > 0):
        raise MeasurementError("vgs must rise through the sweep")
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"current does not cross {target} inside the sweep")
    k = above[0]
    low, high = np.log(max(current[k - 1], 1e-30)), np.log(current[k])
    return float(vgs[k - 1] + (np.log(target) - low) * (vgs[k] - vgs[k - 1]) / (high - low))
