"""Held samples to settle after reset release in the start-up bench."""

import sys

import numpy as np

from measure import Clock, MeasurementError, crossings, held_samples, load_vectors, run

MINIMUM_SAMPLES = 16
SETTLED_V = 1e-3
INPUT_V = 1.0
FINAL_TOLERANCE_V = 20e-3


def settle_index(samples):
    """1-based index of the first sample after which all stay within SETTLED_V of the last."""
    outside = np.flatnonzero(np.abs(samples - samples[-1]) > SETTLED_V)
    return int(outside[-1]) + 2 if len(outside) else 1


def measure(path):
    vectors = load_vectors(path, ["time", "clk", "held", "rst_n"])
    time = vectors["time"]
    clock = Clock(time, vectors["clk"])

    release = crossings(time, vectors["rst_n"], clock.threshold, rising=True)
    if len(release) == 0:
        raise MeasurementError("RST_N never rises")
    phases = clock.hold_phases(release[0], len(clock.falling))
    if len(phases) < MINIMUM_SAMPLES:
        raise MeasurementError(f"{len(phases)} samples after reset release, {MINIMUM_SAMPLES} needed")
    samples = held_samples(time, vectors["held"], phases)

    # A bootstrap that never starts holds a wrong constant, which would count as settled at once.
    final = samples[-1]
    if abs(final - INPUT_V) > FINAL_TOLERANCE_V:
        raise MeasurementError(
            f"final held value {final:.4f} V is not within {FINAL_TOLERANCE_V * 1e3:.0f} mV "
            f"of the {INPUT_V} V input"
        )
    return {"settle_samples": settle_index(samples)}


if __name__ == "__main__":
    sys.exit(run(measure, "startup.raw"))
