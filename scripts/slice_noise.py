#!/usr/bin/env python3
"""Input-referred noise of the sense slice over the band that its decision time sets."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasurementError, crossing, crossings, read_table, settled, value_at  # noqa: E402

DECISION_VECTORS = ["v(vdd)", "v(sae)", "v(xsa.outn)", "v(xsa.outp)"]
SPECTRUM = "inoise_spectrum"
LOW_HZ = 1e3
DENSITY_HZ = 1e8
SUPPLY_FLAT_V = 2e-3


def decision_time(time, vectors, value):
    """SAE through VDD/2 to the falling latch output through VDD/2, for a read of value.

    A 1 pulls outn low and a 0 outp; the other output must stay above VDD/2."""
    vdd = settled(time, vectors["v(vdd)"], time[0], time[-1], SUPPLY_FLAT_V)
    fires = crossing(time, vectors["v(sae)"], vdd / 2, "rise")
    losing, winning = ("v(xsa.outn)", "v(xsa.outp)") if value else ("v(xsa.outp)", "v(xsa.outn)")
    decided = crossing(time, vectors[losing], vdd / 2, "fall", after=fires)
    at, _ = crossings(time, vectors[winning], vdd / 2)
    if np.any(at > fires) or value_at(time, vectors[winning], time[-1]) < vdd / 2:
        raise MeasurementError(f"{winning} does not hold high in the read of {value}")
    return decided - fires


def band_rms(frequency, density, low, high):
    """Root of the integral of density squared from low to high, trapezoidal, ends interpolated."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the sweep {frequency[0]:g} to "
                               f"{frequency[-1]:g} Hz")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[np.interp(low, frequency, power)], power[inside], [np.interp(high, frequency, power)]])
    return float(np.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))


def figures(folder, low):
    one = decision_time(*read_table(folder / "decision_one.dat", DECISION_VECTORS), 1)
    zero = decision_time(*read_table(folder / "decision_zero.dat", DECISION_VECTORS), 0)

    # A decision integrates its input for at most the shorter time, and an
    # integration over T passes noise as a band of 1/(2T).
    high = 1 / (2 * min(one, zero))
    frequency, vectors = read_table(folder / "spectrum.dat", [SPECTRUM], sweep="frequency")
    density = vectors[SPECTRUM]
    noise = band_rms(frequency, density, low, high)
    return [("decide1_ns", round(one * 1e9, 4)), ("decide0_ns", round(zero * 1e9, 4)),
            ("band_ghz", round(high * 1e-9, 4)),
            ("density_nv", round(value_at(frequency, density, DENSITY_HZ) * 1e9, 3)),
            ("noise_uv", round(noise * 1e6, 2))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--from-hz", type=float, default=LOW_HZ, help="lower edge of the band")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or Path(os.environ["SIGNOFF_DIR"])
        values = figures(folder, args.from_hz)
    except (KeyError, OSError, ValueError) as error:
        print(f"slice_noise: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
