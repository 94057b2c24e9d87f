"""Spectrum, gain, supply current and phase gaps of the differential sampling bench."""

import sys

import numpy as np

from measure import MeasurementError, crossings, held_samples, load_vectors, run, time_average
from sample_metrics import record, spectral_figures

DISCARDED = 8
RECORDED = 32
FUNDAMENTAL_BIN = 15
INPUT_AMPLITUDE_V = 0.8
SIDES = ("p", "n")


def harmonic_dbc(samples, harmonic, fundamental_bin=FUNDAMENTAL_BIN):
    """Level of one harmonic against the fundamental, folded into the first Nyquist zone."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples))
    folded = (harmonic * fundamental_bin) % count
    folded = min(folded, count - folded)
    return 20 * np.log10(spectrum[folded] / spectrum[fundamental_bin])


def edges(time, values, threshold, start, stop, rising):
    found = crossings(time, values, threshold, rising)
    return found[(found > start) & (found < stop)]


def following(later, earlier):
    """For each earlier edge, the time to the first later edge after it."""
    gaps = []
    for edge in earlier:
        index = np.searchsorted(later, edge, side="right")
        if index == len(later):
            raise MeasurementError(f"no following edge after {edge:.4g} s")
        gaps.append(later[index] - edge)
    return np.array(gaps)


def phase_gaps(vectors, threshold, start, stop):
    """Early and non-overlap gaps of each side's phases, smallest over the record."""
    time = vectors["time"]
    early, overlap = [], []
    for side in SIDES:
        phi1_fall = edges(time, vectors[f"phi1_{side}"], threshold, start, stop, rising=False)
        phi1_rise = edges(time, vectors[f"phi1_{side}"], threshold, start, stop, rising=True)
        phi1b_fall = edges(time, vectors[f"phi1b_{side}"], threshold, start, stop, rising=False)
        phi1e_fall = edges(time, vectors[f"phi1e_{side}"], threshold, start, stop, rising=False)
        if min(len(phi1_fall), len(phi1_rise), len(phi1b_fall), len(phi1e_fall)) == 0:
            raise MeasurementError(f"side {side}: a phase does not toggle in the record")
        early.append(following(phi1_fall, phi1e_fall).min())
        overlap.append(following(phi1_rise, phi1b_fall).min())
        phi1b_rise = edges(time, vectors[f"phi1b_{side}"], threshold, start, stop, rising=True)
        overlap.append(following(phi1b_rise, phi1_fall[phi1_fall < phi1b_rise.max()]).min())
    return min(early), min(overlap)


def side_records(vectors):
    """Clock, recorded hold phases and each side's held samples of a run."""
    clock, recorded, held_p = record(dict(vectors, held=vectors["held_p"]), DISCARDED, RECORDED)
    return clock, recorded, held_p, held_samples(vectors["time"], vectors["held_n"], recorded)


def measure(path):
    names = ["time", "clk", "enable", "vdd2_ua"] + [f"held_{side}" for side in SIDES]
    names += [f"{phase}_{side}" for phase in ("phi1", "phi1b", "phi1e") for side in SIDES]
    vectors = load_vectors(path, names)
    time = vectors["time"]
    clock, recorded, held_p, held_n = side_records(vectors)
    differential = held_p - held_n
    record_start = clock.last_rising(recorded[0][0])
    record_stop = recorded[-1][1]

    figures = spectral_figures(differential, FUNDAMENTAL_BIN, INPUT_AMPLITUDE_V)
    figures["hd2_dbc"] = harmonic_dbc(differential, 2)
    figures["hd3_dbc"] = harmonic_dbc(differential, 3)
    figures["side_hd2_dbc"] = max(harmonic_dbc(held_p, 2), harmonic_dbc(held_n, 2))
    figures["common_mode_v"] = float(np.mean(0.5 * (held_p + held_n)))
    figures["vdd2_ua"] = time_average(time, vectors["vdd2_ua"], record_start, record_stop)
    early, overlap = phase_gaps(vectors, clock.threshold, record_start, record_stop)
    figures["early_gap_ns"] = early * 1e9
    figures["overlap_gap_ns"] = overlap * 1e9
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "diff_sample.raw"))
