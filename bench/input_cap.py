"""Pad capacitance at the test tone's frequency, with the clock stopped in track and in hold."""

import sys

import numpy as np

from measure import MeasurementError, crossings, high_level, load_vectors, run

TONE_HZ = 10e6
SETTLE_S = 100e-9
MARGIN_S = 50e-9
MIN_PERIODS = 3
MIN_TONE_V = 1e-3


def longest_static(time, clk, high):
    """Start and end of the longest stretch with the clock held high, or held low."""
    threshold = 0.5 * high_level(clk)
    edges = np.sort(np.concatenate([crossings(time, clk, threshold, rising=True),
                                    crossings(time, clk, threshold, rising=False)]))
    bounds = np.concatenate(([time[0]], edges, [time[-1]]))
    best = None
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = np.interp(0.5 * (start + stop), time, clk)
        if (middle > threshold) == high and (best is None or stop - start > best[1] - best[0]):
            best = (start, stop)
    if best is None:
        raise MeasurementError(f"the clock is never {'high' if high else 'low'}")
    return best


def phasor(time, values, start, periods):
    """Complex amplitude of the tone over whole periods from start, by trapezoidal integration."""
    stop = start + periods / TONE_HZ
    grid = np.linspace(start, stop, periods * 2000 + 1)
    samples = np.interp(grid, time, values) * np.exp(-2j * np.pi * TONE_HZ * grid)
    return 2 * np.trapezoid(samples, grid) / (stop - start)


def capacitance(vectors, high):
    """Capacitance into the pad over the longest track (high) or hold (low) stretch of the clock."""
    time = vectors["time"]
    start, stop = longest_static(time, vectors["clk"], high)
    periods = int(np.floor((stop - start - SETTLE_S - MARGIN_S) * TONE_HZ))
    phase = "track" if high else "hold"
    if periods < MIN_PERIODS:
        raise MeasurementError(f"the clock stays in {phase} for fewer than {MIN_PERIODS} tone periods")

    voltage = phasor(time, vectors["pad"], start + SETTLE_S, periods)
    current = phasor(time, vectors["pad_current"], start + SETTLE_S, periods)
    if abs(voltage) < MIN_TONE_V:
        raise MeasurementError(f"no test tone at the pad in {phase}")
    farads = (current / voltage).imag / (2 * np.pi * TONE_HZ)
    if farads <= 0:
        raise MeasurementError(f"the pad current lags its voltage in {phase}; its sign is swapped")
    return farads


def measure(path):
    vectors = load_vectors(path, ["time", "clk", "pad", "pad_current"])
    return {
        "track_pf": capacitance(vectors, high=True) * 1e12,
        "hold_pf": capacitance(vectors, high=False) * 1e12,
    }


if __name__ == "__main__":
    sys.exit(run(measure, "input_cap.raw"))
