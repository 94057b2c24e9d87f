"""Spectrum, gain, supply current and hold common mode of the sampling bench."""

import sys

import numpy as np

from measure import (Clock, MeasurementError, held_samples, load_vectors, run, time_average,
                     window)

DISCARDED = 8
RECORDED = 64
FUNDAMENTAL_BIN = 31
INPUT_AMPLITUDE_V = 0.4


def amplitudes(samples):
    """Single-sided amplitude of bins 0 to N/2 of a coherent, unwindowed record."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:count // 2] *= 2
    return spectrum


def spectral_figures(samples, fundamental_bin=FUNDAMENTAL_BIN, amplitude=INPUT_AMPLITUDE_V):
    spectrum = amplitudes(samples)
    fundamental = spectrum[fundamental_bin]
    if fundamental <= 0:
        raise MeasurementError("no signal in the fundamental bin")
    spurs = spectrum.copy()
    spurs[0] = 0
    spurs[fundamental_bin] = 0
    spur_bin = int(np.argmax(spurs))
    return {
        "sfdr_db": 20 * np.log10(fundamental / spurs[spur_bin]),
        "gain_db": 20 * np.log10(fundamental / amplitude),
        "spur_bin": spur_bin,
    }


def first_enabled_fall(time, enable, clock):
    """Falling edge that ends the first whole track phase with enable high."""
    for rise in clock.rising:
        index = np.searchsorted(clock.falling, rise, side="right")
        if index == len(clock.falling):
            break
        fall = clock.falling[index]
        _, level = window(time, enable, rise, fall)
        if level.min() > clock.threshold:
            return fall
    raise MeasurementError("enable is never high over a whole track phase")


def record(vectors, discarded=DISCARDED, recorded=RECORDED):
    """Clock, recorded hold phases and held samples of a sampling run."""
    time = vectors["time"]
    clock = Clock(time, vectors["clk"])

    first_fall = first_enabled_fall(time, vectors["enable"], clock)
    phases = clock.hold_phases(first_fall, discarded + recorded)
    if len(phases) < discarded + recorded:
        raise MeasurementError(
            f"{len(phases)} hold phases after enable, {discarded} + {recorded} needed"
        )
    kept = phases[discarded:]
    return clock, kept, held_samples(time, vectors["held"], kept)


def measure(path):
    vectors = load_vectors(path, ["time", "clk", "held", "bot", "enable", "vdd2_ua"])
    time = vectors["time"]
    clock, recorded, samples = record(vectors)

    record_start = clock.last_rising(recorded[0][0])
    record_stop = recorded[-1][1]
    bot_in_hold = [window(time, vectors["bot"], fall, rise)[1].min() for fall, rise in recorded]

    figures = spectral_figures(samples)
    figures["vdd2_ua"] = time_average(time, vectors["vdd2_ua"], record_start, record_stop)
    figures["bot_min_v"] = float(min(bot_in_hold))
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "sample.raw"))
