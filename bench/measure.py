"""Waveform measurements shared by the bench post-processing scripts."""

import os
import sys
from pathlib import Path

import numpy as np

from rawfile import RawFileError, read_raw

SAMPLE_LEAD_S = 1e-9


class MeasurementError(Exception):
    pass


def raw_path(default_name, argv):
    """The raw file named on the command line, else the one in the run folder."""
    if len(argv) > 2:
        raise MeasurementError(f"usage: {Path(argv[0]).name} [RAW_FILE]")
    if len(argv) == 2:
        return Path(argv[1])
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasurementError("SIGNOFF_DIR is not set and no raw file was given")
    return Path(run_dir) / default_name


def load_vectors(path, names):
    """Read the named vectors, accepting ngspice's v(NAME) and i(NAME) spellings."""
    vectors = read_raw(path)
    found = {}
    for name in names:
        for spelling in (name, f"v({name})", f"i({name})"):
            if spelling in vectors:
                found[name] = vectors[spelling]
                break
        else:
            raise MeasurementError(f"{path}: no vector {name!r} (has {', '.join(vectors)})")

    time = found.get("time")
    if time is not None:
        if len(time) < 2 or np.any(np.diff(time) < 0):
            raise MeasurementError(f"{path}: time is not increasing")
    return found


def high_level(values):
    """Level of the upper plateau of a two-level signal."""
    middle = 0.5 * (values.min() + values.max())
    return float(np.median(values[values > middle]))


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold in one direction, linearly interpolated."""
    above = values >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


class Clock:
    """Rising and falling edges of the sampling clock at half its high level."""

    def __init__(self, time, clk):
        if clk.max() - clk.min() <= 0:
            raise MeasurementError("the clock never toggles")
        self.threshold = 0.5 * high_level(clk)
        self.rising = crossings(time, clk, self.threshold, rising=True)
        self.falling = crossings(time, clk, self.threshold, rising=False)
        if len(self.rising) < 2 or len(self.falling) < 2:
            raise MeasurementError("the clock has fewer than two edges of each kind")

    def next_rising(self, after):
        index = np.searchsorted(self.rising, after, side="right")
        return self.rising[index] if index < len(self.rising) else None

    def last_rising(self, before):
        index = np.searchsorted(self.rising, before, side="left") - 1
        return self.rising[index] if index >= 0 else None

    def hold_phases(self, first_fall, count):
        """The first count hold phases from the falling edge at first_fall, as (fall, rise) pairs."""
        start = np.searchsorted(self.falling, first_fall, side="left")
        phases = []
        for fall in self.falling[start:start + count]:
            rise = self.next_rising(fall)
            if rise is None:
                break
            phases.append((fall, rise))
        return phases


def held_samples(time, held, phases):
    """Held value SAMPLE_LEAD_S before the rising edge that ends each hold phase."""
    instants = np.array([rise - SAMPLE_LEAD_S for _, rise in phases])
    for (fall, rise), instant in zip(phases, instants):
        if instant <= fall:
            raise MeasurementError(f"hold phase at {fall:.4g} s is shorter than the sampling lead")
    return np.interp(instants, time, held)


def window(time, values, start, stop):
    """Samples within [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def time_average(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window lies outside the record")
    t, v = window(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def peak(time, values):
    """Largest value and its time; the first one on a tie."""
    if len(values) == 0:
        raise MeasurementError("peak search on an empty vector")
    index = int(np.argmax(values))
    return float(values[index]), float(time[index])


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def run(measure, default_raw):
    """Run a measurement on the raw file, print its figures, and exit non-zero on bad input."""
    script = Path(sys.argv[0]).name
    try:
        path = raw_path(default_raw, sys.argv)
        figures = measure(path)
    except (MeasurementError, RawFileError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
