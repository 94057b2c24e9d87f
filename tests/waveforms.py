"""Synthetic bench waveforms and a small ngspice raw-file writer for the tests."""

import subprocess
import sys

import numpy as np

PERIOD = 100e-9
HALF = 50e-9
EDGE = 100e-12
STEP = 50e-12
VDD = 1.2


def write_raw(path, vectors, binary=True, flags="real", declared_points=None):
    """Write vectors (time first) as ngspice does, with clk spelled v(clk) as its write command spells it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test waveform",
        "Date: Thu Jan  1 00:00:00  2026",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if declared_points is None else declared_points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        spelled = "v(clk)" if name == "clk" else name
        lines.append(f"\t{index}\t{spelled}\t{'time' if name == 'time' else 'voltage'}")
    table = np.column_stack([np.asarray(vectors[name], dtype=np.float64) for name in names])

    if binary:
        lines.append("Binary:")
        data = ("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        for number, row in enumerate(table):
            lines.append(f" {number}\t{row[0]:.15e}")
            lines.extend(f"\t{value:.15e}" for value in row[1:])
            lines.append("")
        data = ("\n".join(lines) + "\n").encode()
    path.write_bytes(data)
    return path


def time_axis(periods):
    return np.arange(int(round(periods * PERIOD / STEP)) + 1) * STEP


def clock(time):
    """High for track, rising at each period start, 100 ps edges."""
    phase = np.mod(time, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - HALF) / EDGE, 0, 1)
    return VDD * (rising - falling)


def rising_edge(period):
    return period * PERIOD + EDGE / 2


def falling_edge(period):
    return period * PERIOD + HALF + EDGE / 2


def step(time, at, low=0.0, high=VDD):
    return low + (high - low) * np.clip((time - at) / EDGE, 0, 1)


def held(time, hold_values, track=None, droop_v_per_s=0.0):
    """hold_values[n] from the falling edge of period n, tracking track(t) while CLK is high."""
    period = np.minimum((time // PERIOD).astype(int), len(hold_values) - 1)
    in_hold = np.mod(time, PERIOD) >= HALF + EDGE / 2
    since_fall = time - (period * PERIOD + HALF + EDGE / 2)
    holding = np.asarray(hold_values)[period] + droop_v_per_s * since_fall
    tracking = track(time) if track is not None else np.full_like(time, 0.6)
    return np.where(in_hold, holding, tracking)



def run_measurement(script, raw):
    """Run a measurement script on a raw file, with its name = value lines as figures."""
    result = subprocess.run([sys.executable, str(script), str(raw)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures
