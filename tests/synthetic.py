"""Waveforms of an ideal macro running a pattern, for the measurement tests."""

import numpy as np

import pattern

VDD = 1.2
NS = 1e-9
STEP = 0.05 * NS
SAE_RISE_NS = 1.5   # after the CLK edge
SAE_FALL_NS = 26.0  # after CLK falls, when precharge resets it
ACCESS_NS = 2.0


def smooth(time, value):
    # 100 ps linear edges, so that crossings fall between samples
    width = max(1, int(round(0.1 * NS / (time[1] - time[0]))))
    kernel = np.ones(width) / width
    return np.convolve(np.concatenate([np.full(width - 1, value[0]), value]), kernel, mode="valid")


def macro_run(cycles, initial=None, delays=None, flips=(), step=STEP):
    """CLK, SAE and DOUT of a macro that reads every bit right, ACCESS_NS after CLK.

    delays maps (cycle, bit) to another clock-to-DOUT delay; flips lists (cycle, bit)
    reads that return the wrong value."""
    delays = delays or {}
    end = pattern.end_ns(cycles) * NS
    time = np.arange(0, end + step / 2, step)
    clock = np.zeros_like(time)
    sae = np.zeros_like(time)
    for index in range(-1, len(cycles)):
        rise = pattern.rising_edge_ns(index) * NS
        clock[(time >= rise) & (time < rise + pattern.HIGH_NS * NS)] = VDD
    reads = dict(pattern.expected_reads(cycles, initial))
    for index in reads:
        rise = pattern.rising_edge_ns(index) * NS
        sae[(time >= rise + SAE_RISE_NS * NS) & (time < rise + SAE_FALL_NS * NS)] = VDD
    vectors = {"v(clk)": smooth(time, clock), "v(xdut.sae)": smooth(time, sae)}
    for bit in range(pattern.BITS):
        value = np.zeros_like(time)
        for index, word in reads.items():
            want = (word >> bit) & 1
            if (index, bit) in flips:
                want ^= 1
            at = pattern.rising_edge_ns(index) * NS + delays.get((index, bit), ACCESS_NS * NS)
            value[time >= at] = VDD * want
        vectors[f"v(dout{bit})"] = smooth(time, value)
    return time, vectors


def set_between(time, wave, start_ns, stop_ns, level):
    """wave held at level from start_ns to stop_ns, with 100 ps edges."""
    inside = smooth(time, ((time >= start_ns * NS) & (time < stop_ns * NS)).astype(float))
    return wave * (1 - inside) + level * inside


def write_table(path, time, vectors, names=None):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = names or list(vectors)
    columns = np.column_stack([time] + [vectors[name] for name in names])
    header = " time " + " ".join(names)
    np.savetxt(path, columns, fmt="% .10e", header=header, comments="")
